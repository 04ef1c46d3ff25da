#!/usr/bin/env python3
"""Calibration record of arrayramp_ctrl around the channel model over 1000 fixed-seed offsets."""

import argparse
import pathlib
import statistics
import sys

from logic_reset import PARAMS, ROOT, LogicError, run_icarus

RUNS = 1000
NORMAL_RUNS = 800
CAL_LIMIT_NS = 60000.0


def read_runs(path):
    """Model constants and one tuple per calibration from the testbench's data file."""
    constants = None
    runs = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if line.startswith("# step_V"):
            constants = dict(zip(fields[1::2], map(float, fields[2::2])))
        elif line.startswith("#"):
            continue
        elif len(fields) == 7:
            run, offset, code, reference, residual, done_ns, decisions = fields
            runs.append((int(run), float(offset), int(code), int(reference), float(residual), float(done_ns),
                         int(decisions)))
        else:
            raise LogicError(f"{path}:{number}: unreadable line {line!r}")
    if constants is None or set(constants) != {"step_V", "half_V", "comparator_V"}:
        raise LogicError(f"{path} holds no line of model constants")
    if [run[0] for run in runs] != list(range(RUNS)):
        raise LogicError(f"{path} holds {len(runs)} calibrations, not runs 0 to {RUNS - 1}")
    return constants, runs


def summary(constants, runs):
    """Lines of the record, and the number of misses.

    A residual inside the trim range may reach half a step plus the skew of
    the half unit from half a step and the comparator's offset, both at the
    OTA input, since the search rounds at the half unit.
    """
    step = constants["step_V"]
    half = constants["half_V"]
    comparator = constants["comparator_V"]
    limit = 0.5 * step + abs(half - 0.5 * step) + abs(comparator) + 1e-12

    # split by the reach of the trim DAC
    inside, beyond, misses = [], [], []
    for run in runs:
        number, offset, code, reference, residual, done_ns, decisions = run
        balance = 32.0 + (comparator + half - offset) / step
        (inside if 0.0 <= balance < 64.0 else beyond).append(run)
        if code != reference:
            misses.append(f"run {number}: offset {offset * 1e3:+.4f} mV, code {code}, reference {reference}")
        if done_ns < 0.0:
            misses.append(f"run {number}: no cal_done within 70 us")
        elif done_ns > CAL_LIMIT_NS:
            misses.append(f"run {number}: cal_done {done_ns * 1e-3:.2f} us after the release")
        if decisions != 6:
            misses.append(f"run {number}: {decisions} decisions")
        if 0.0 <= balance < 64.0 and abs(residual) > limit:
            misses.append(f"run {number}: residual {residual * 1e3:+.4f} mV inside the trim range")
    for run in beyond:
        if run[2] not in (0, 63):
            misses.append(f"run {run[0]}: offset {run[1] * 1e3:+.4f} mV beyond the range left code {run[2]}")

    def row(name, group):
        if not group:
            return f"| {name} | 0 | | | |"
        worst = max(abs(run[4]) for run in group)
        above = sum(abs(run[4]) > 0.5 * step + 1e-12 for run in group)
        ends = sum(run[2] in (0, 63) for run in group)
        return f"| {name} | {len(group)} | {worst * 1e3:.4f} | {above} | {ends} |"

    normal = [run[1] for run in runs[:NORMAL_RUNS]]
    done = [run[5] for run in runs if run[5] >= 0.0]
    lines = [
        f"Offsets: {NORMAL_RUNS} from a normal distribution (drawn sigma {statistics.pstdev(normal) * 1e3:.3f} mV)"
        f" and {RUNS - NORMAL_RUNS} uniform over +-12 mV, fixed seeds.",
        f"Model: trim step {step * 1e3:.4f} mV, half unit {half * 1e3:.4f} mV, comparator offset at the OTA"
        f" input {comparator * 1e3:.4f} mV.",
        "The residual is the model's OTA input offset at the final code with the half unit off. Inside the"
        f" trim range, from {(comparator + half - 32 * step) * 1e3:+.3f} to {(comparator + half + 32 * step) * 1e3:+.3f}"
        " mV, the search can round to the nearest code.",
        "The search rounds where the half unit puts the boundary, so a residual inside the range may reach"
        f" {limit * 1e3:.4f} mV: half a step, {abs(half - 0.5 * step) * 1e3:.4f} mV by which the half unit"
        f" differs from half a step, and {abs(comparator) * 1e3:.4f} mV of comparator offset.",
        "",
        "| Offsets | Runs | Worst residual (mV) | Above half a step | At an end code |",
        "|---|---|---|---|---|",
        row("inside the trim range", inside),
        row("beyond the trim range", beyond),
        "",
        f"cal_done after the release of rst_n: {min(done) * 1e-3:.2f} to {max(done) * 1e-3:.2f} us"
        f" (mean {statistics.fmean(done) * 1e-3:.2f} us) against {CAL_LIMIT_NS * 1e-3:.0f} us."
        if done else "cal_done never rose.",
        f"Misses: {len(misses)}",
    ]
    lines += [f"  {miss}" for miss in misses]
    return lines, len(misses)


def calibrate(sources, build, params, record):
    """Calibrate over every offset with one corner's parameters and write its record."""
    corner = pathlib.Path(params).stem
    folder = pathlib.Path(build) / corner
    data = folder / "calibration_runs.txt"

    # simulate into a fresh data file
    folder.mkdir(parents=True, exist_ok=True)
    data.unlink(missing_ok=True)
    print(f"corner {corner}: model parameters from {params}", flush=True)
    count = run_icarus(sources, folder / "calibration_tb.vvp", "calibrations", plusargs=[f"+record={data}"],
                       params=params)
    if count != RUNS:
        raise LogicError(f"the testbench ran {count} calibrations, not {RUNS}")
    if not data.is_file():
        raise LogicError(f"the testbench wrote no {data}")
    constants, runs = read_runs(data)

    # write the record
    lines, misses = summary(constants, runs)
    record = pathlib.Path(record)
    record.parent.mkdir(parents=True, exist_ok=True)
    header = [
        f"# Calibration of arrayramp_ctrl around the channel model over 1000 offsets, {corner} corner"
        " (make calibration)",
        "# Written by scripts/logic_calibration.py from an Icarus run of tests/logic/calibration_tb.sv"
        f" with the model parameters of {pathlib.Path(params).name}; do not edit by hand.",
        "",
    ]
    record.write_text("\n".join(header + lines) + "\n")
    print("\n".join(lines))
    print(f"corner {corner}: {misses} misses, wrote {record}", flush=True)
    return misses


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=ROOT / "rtl" / "arrayramp_ctrl.sv")
    parser.add_argument("--model", default=ROOT / "model" / "arrayramp_model.sv")
    parser.add_argument("--bench", default=ROOT / "tests" / "logic" / "calibration_tb.sv")
    parser.add_argument("--params", nargs="+", default=PARAMS, help="model parameter files, one a corner")
    parser.add_argument("--build", default=ROOT / "build" / "calibration")
    parser.add_argument("--records", default=ROOT / "records", help="folder of the records, one a corner")
    options = parser.parse_args(arguments)

    # one record a corner
    sources = [options.rtl, options.model, options.bench]
    corners = [pathlib.Path(params).stem for params in options.params]
    if len(set(corners)) != len(corners):
        print(f"error: two parameter files for one corner in {' '.join(corners)}", file=sys.stderr)
        return 1
    status = 0
    for params, corner in zip(options.params, corners):
        record = pathlib.Path(options.records) / f"calibration_{corner}.txt"
        try:
            misses = calibrate(sources, options.build, params, record)
        except LogicError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue

        # The record is kept either way, but a miss fails the target.
        if misses:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
