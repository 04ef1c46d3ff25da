#!/usr/bin/env python3
"""OpenROAD flow of arrayramp_ctrl"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "arrayramp_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# headings of report_check_types -violators, and the figure of each
RULES = {"max slew": "slew", "max capacitance": "cap", "max fanout": "fanout"}


class FlowError(Exception):
    pass


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise FlowError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def section(text, name):
    match = re.search(rf"^== {re.escape(name)}\n(.*?)^== ", text, re.M | re.S)
    if not match:
        raise FlowError(f"timing report has no '{name}' section")
    return match.group(1)


def drc_violations(report, log):
    """Count the violations in the detailed router's report and check the count
    against the last iteration in its log."""
    listed = len(re.findall(r"^violation type:", report, re.M))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.M)
    if not counts:
        raise FlowError("detailed routing log has no violation count")
    final = number(counts[-1], "violation count")
    if final != listed:
        raise FlowError(f"detailed routing log ends with {counts[-1]} violations, its report lists {listed}")
    return listed


def rule_violators(text):
    """Count the violators under each heading of the design rules section."""
    counts = dict.fromkeys(RULES.values(), 0)
    kind = None
    for line in text.splitlines():
        heading = line.strip()
        if heading.startswith(("max ", "min ")):
            if heading not in RULES:
                raise FlowError(f"design rules section has an unknown check '{heading}'")
            kind = RULES[heading]
        elif "(VIOLATED)" in line:
            if kind is None:
                raise FlowError(f"violator before any check heading: '{heading}'")
            counts[kind] += 1
    return counts


def corner_figures(text):
    """Read one corner's timing report into setup and hold slack and the
    number of slew, capacitance and fanout violators."""
    annotation = section(text, "annotation")
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\S+) {kind} drivers\.", annotation, re.M)
        if len(found) != 1:
            raise FlowError(f"timing report has no count of {kind} drivers")
        if number(found[0], f"{kind} drivers") != 0:
            raise FlowError(f"{found[0]} {kind} drivers, so the parasitics were not read in full")

    warnings = section(text, "check_setup").strip()
    if warnings:
        raise FlowError(f"check_setup found problems in the constraints:\n{warnings}")

    slack = section(text, "slack")
    figures = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", slack, re.M)
        if len(found) != 1:
            raise FlowError(f"timing report has {len(found)} worst {check} slacks, not one")
        figures[check] = number(found[0], f"worst {check} slack")

    figures.update(rule_violators(section(text, "design rules")))
    return figures


def worst(corners):
    if not corners:
        raise FlowError("no corner was timed")
    return (min(figures["setup"] for figures in corners.values()),
            min(figures["hold"] for figures in corners.values()))


def most_violators(corners):
    """The larger count of each design rule's violators over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    return {kind: max(figures[kind] for figures in corners.values()) for kind in RULES.values()}


def block_size(text):
    """Placed cells other than fill, and their area, from the final report."""
    total = re.findall(r"^\s*Total\s+(\d+)\s+\S+$", text, re.M)
    fill = re.findall(r"^\s*Fill cell\s+(\d+)\s+\S+$", text, re.M)
    area = re.findall(r"^Design area (\S+) um\^2", text, re.M)
    if not total or not area:
        raise FlowError("final report has no cell count or design area")
    cells = int(total[-1]) - (int(fill[-1]) if fill else 0)
    return cells, number(area[-1], "design area")


def need(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read(path):
    return need(path).read_text(errors="replace")


def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} stopped with status {status}, see {log}:\n" + "\n".join(tail))


def run_flow(work, threads):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # Start from an empty work area, because make would keep stale stages.
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Run make from the work area, where the flow leaves files such as the
    # extraction's total capacitance, so nothing lands in FLOW_HOME.
    print(f"flow: ORFS synthesis to GDS in {work}", flush=True)
    run(["make", "-f", str(Path(flow_home) / "Makefile"),
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={threads}", "all"],
        work / "flow.log", cwd=work)
    # The flow's own LVS target (make lvs) fails as installed, so it is not run.


def time_corners(work):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / DESIGN / "base"
    (work / "timing").mkdir(exist_ok=True)

    corners = {}
    for corner, liberty in LIBERTY.items():
        print(f"flow: OpenSTA at the {corner} corner", flush=True)
        env = dict(os.environ,
                   TIMING_LIBERTY=str(platform / "lib" / liberty),
                   TIMING_ODB=str(results / "6_final.odb"),
                   TIMING_SPEF=str(results / "6_final.spef"),
                   TIMING_SDC=str(FLOW / "constraint.sdc"))
        for name in ("TIMING_LIBERTY", "TIMING_ODB", "TIMING_SPEF"):
            need(Path(env[name]))
        report = work / "timing" / f"{corner}.rpt"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
             str(FLOW / "corner_timing.tcl")], report, cwd=work, env=env)
        corners[corner] = corner_figures(read(report))
    return corners


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"),
                        help="folder for the flow's results, logs and reports")
    parser.add_argument("--threads", type=int, default=2)
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        run_flow(work, arguments.threads)
        corners = time_corners(work)

        # read the router's and the final reports
        stem = f"{PLATFORM}/{DESIGN}/base"
        violations = drc_violations(read(work / "reports" / stem / "5_route_drc.rpt"),
                                    read(work / "logs" / stem / "5_2_route.log"))
        cells, area = block_size(read(work / "logs" / stem / "6_report.log"))
        need(work / "results" / stem / "6_final.gds")
    except FlowError as error:
        print(f"flow: FAILED: {error}", flush=True)
        return 1

    setup, hold = worst(corners)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    for kind, count in most_violators(corners).items():
        print(f"{kind}_violations = {count}")
    for corner, figures in corners.items():
        print(f"dbg_setup_slack_{corner}_ns = {figures['setup']:.3f}")
        print(f"dbg_hold_slack_{corner}_ns = {figures['hold']:.3f}")
        for kind in RULES.values():
            print(f"dbg_{kind}_violations_{corner} = {figures[kind]}")
    print(f"dbg_cells = {cells}")
    print(f"dbg_area_um2 = {area:.0f}")
    print(f"dbg_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
