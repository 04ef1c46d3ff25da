"""Tests of the flow script's report parsing."""

import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 24 violations.
[INFO DRT-0199]   Number of violations = 24.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {final}.
Took 4 seconds: detailed_route -output_drc 5_route_drc.rpt
"""

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:VDD net:clk
\tbbox = (118.1600, 29.9200) - (118.4600, 30.1400) on Layer Metal3
violation type: Short
\tsrcs: net:_012_ net:_013_
\tbbox = (40.0000, 12.0000) - (40.2000, 12.1600) on Layer Metal2
"""

CORNER = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
== annotation
Found {unannotated} unannotated drivers.
Found 0 partially unannotated drivers.
== check_setup
{warnings}== end
== slack
worst slack max {setup}
worst slack min {hold}
== design rules
{rules}== end
Startpoint: rst (input port clocked by clk)
          47.650   slack (MET)
"""

FINAL_REPORT = """Cell type report:                       Count       Area
  Fill cell                              1102    3899.15
  Clock buffer                              9     130.64
  Sequential cell                          32    1567.64
  Total                                  1288    6985.44
Report metrics stage 6, finish...
Total power      : 5.61e-06 W
Design area 3086 um^2 44% utilization.
"""


# Violators of report_check_types as OpenSTA prints them, cut from a run of
# corner_timing.tcl on the routed block with the limits tightened to 0.27 ns,
# 0.045 pF and a fanout of 7
RULES = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
cal_done$_DFF_PN0_/RESET_B              0.27    0.29   -0.02 (VIOLATED)
cal$_DFF_PN1_/RESET_B                   0.27    0.29   -0.02 (VIOLATED)
place50/X                               0.27    0.29   -0.02 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
clkbuf_0_clk/X                            7      8        (VIOLATED)
place48/X                                 7      8        (VIOLATED)
place50/X                                 7      8        (VIOLATED)
place51/X                                 7      8        (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
clkbuf_0_clk/X                          0.05    0.05   -0.00 (VIOLATED)

place50/X                               0.05    0.05   -0.00 (VIOLATED)

"""


def corner(setup="47.650", hold="0.373", unannotated="0", warnings="", rules=""):
    return CORNER.format(setup=setup, hold=hold, unannotated=unannotated, warnings=warnings, rules=rules)


def test_drc_count_from_report_and_log():
    print("checking the routing violation count")
    assert run_flow.drc_violations(DRC_REPORT, ROUTE_LOG.format(final=2)) == 2
    assert run_flow.drc_violations("", ROUTE_LOG.format(final=0)) == 0


def test_drc_count_disagreeing_with_log_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.drc_violations("", ROUTE_LOG.format(final=1))


def test_drc_log_without_count_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.drc_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_corner_figures():
    print("reading one corner's timing report")
    figures = run_flow.corner_figures(corner(setup="47.650", hold="-0.012"))
    assert figures == {"setup": 47.65, "hold": -0.012, "slew": 0, "cap": 0, "fanout": 0}


def test_rule_violators_counted_by_kind():
    print("3 slew, 4 fanout and 2 capacitance violators")
    figures = run_flow.corner_figures(corner(rules=RULES))
    assert (figures["slew"], figures["fanout"], figures["cap"]) == (3, 4, 2)


def test_rule_violators_of_one_kind():
    print("a section with only its capacitance violators")
    rules = RULES[RULES.index("max capacitance"):]
    assert run_flow.rule_violators(rules) == {"slew": 0, "cap": 2, "fanout": 0}


@pytest.mark.parametrize("rules", [
    RULES[RULES.index("cal_done"):],
    RULES.replace("max fanout", "min fanout"),
    RULES.replace("max slew", "max transition"),
])
def test_unattributed_violators_fail(rules):
    print("a violator under no heading or an unknown heading fails")
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_figures(corner(rules=rules))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_most_violators_of_either_corner(order):
    reports = {
        "slow": run_flow.corner_figures(corner(rules=RULES)),
        "fast": run_flow.corner_figures(corner(rules=RULES[RULES.index("max fanout"):].replace(
            "place51/X                                 7      8        (VIOLATED)\n", ""))),
    }
    counts = run_flow.most_violators({name: reports[name] for name in order})
    assert counts == {"slew": 3, "cap": 2, "fanout": 4}
    with pytest.raises(run_flow.FlowError):
        run_flow.most_violators({})


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_picked_in_either_order(order):
    print(f"corners in the order {order}")
    reports = {
        "slow": run_flow.corner_figures(corner(setup="47.650", hold="0.373")),
        "fast": run_flow.corner_figures(corner(setup="48.440", hold="0.129")),
    }
    setup, hold = run_flow.worst({name: reports[name] for name in order})
    assert setup == pytest.approx(47.65)
    assert hold == pytest.approx(0.129)


@pytest.mark.parametrize("setup,hold", [("INF", "0.1"), ("1.0", "nan"), ("abc", "0.1"), ("1.0", "")])
def test_garbled_slack_fails(setup, hold):
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_figures(corner(setup=setup, hold=hold))


@pytest.mark.parametrize("text", [
    "",
    corner().replace("worst slack min 0.373\n", ""),
    corner().replace("== slack\n", ""),
    corner().replace("worst slack max 47.650\n", "worst slack max 47.650\nworst slack max 1.0\n"),
    corner().replace("Found 0 partially unannotated drivers.\n", ""),
])
def test_incomplete_corner_report_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_figures(text)


def test_unannotated_nets_fail():
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_figures(corner(unannotated="3"))


def test_constraint_warnings_fail():
    warnings = "Warning: There is 1 unconstrained endpoint.\n  cal_done\n"
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_figures(corner(warnings=warnings))


def test_no_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst({})


def test_block_size():
    assert run_flow.block_size(FINAL_REPORT) == (186, 3086.0)
    with pytest.raises(run_flow.FlowError):
        run_flow.block_size(FINAL_REPORT.replace("Design area", "Core area"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read(tmp_path / "5_route_drc.rpt")


def script(tmp_path, make_status):
    """Run the script with a stand-in make that leaves no results."""
    tools = tmp_path / "bin"
    tools.mkdir()
    make = tools / "make"
    make.write_text(f"#!/bin/sh\nexit {make_status}\n")
    make.chmod(0o755)
    env = dict(os.environ, FLOW_HOME=str(tmp_path), PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    print(f"running run_flow.py with a make that exits {make_status}")
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), str(tmp_path / "work")],
                          env=env, capture_output=True, text=True)


@pytest.mark.parametrize("make_status", [0, 2])
def test_failed_or_empty_flow_prints_no_figure(tmp_path, make_status):
    done = script(tmp_path, make_status)
    assert done.returncode != 0
    assert "FAILED" in done.stdout
    assert " = " not in done.stdout
