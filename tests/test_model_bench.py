"""Tests of the model bench's measurements and comparison."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402
import write_params  # noqa: E402

TRANSISTORS = [0.224, 0.296, 0.368, 0.440, 0.512]

BLOCKS = {
    "integ": {"vos_int": 0.0, "i_leak": 0.0, "gbw_int": 5e6, "gbw_amp": 13e6, "c_int": 10e-12},
    "trim": {"vos_32_mv": 0.12, "vos_31_mv": -0.12, "vos_0_mv": -7.8, "vos_63_mv": 7.95, "vos_half_mv": -0.005},
    "comparator": {"vos_cmp": -50e-6},
}

IDEAL = {
    "VCM_INT": 0.6, "V_SENSE": 0.5, "C_INT": 10e-12, "VOS_INT": 0.0, "GBW_INT": 5e6, "GBW_AMP": 1e15,
    "I_LEAK": 0.0, "D_SAMPLE": 200e-9, "VOS_OTA": 0.0, "TRIM_STEP": 0.25e-3, "TRIM_HALF": 0.125e-3,
    **{f"GAIN{code}": 3.0 + code for code in range(8)},
    "A_OPEN": 700.0, "VOS_CMP": 0.0, "VOUT_MAX": 0.9,
}
TIMING = {"tstart": 3e-6, "tsel": 0.25e-6}


def pga_run(gains, vos, d_sample1=240e-9, d_sample2=242e-9, errors=(0.002, 0.02, 0.08)):
    """A PGA block run whose outputs follow Vout = G dv + (1 + G) Vos.

    The levels at code 7 lie below that line by the given shares, and the
    open loop reaches a gain of 680 on a 0.2 mV step.
    """
    run = {"d_sample1": d_sample1, "d_sample2": d_sample2,
           "open_ref": -2.5e-3, "open_stepped": -2.5e-3 + 680 * 0.2e-3, "open_step": 0.2e-3}
    for code, gain in enumerate(gains):
        step = 0.45 / (3 + code)
        run[f"step_{code}"] = step
        run[f"vout_{code}"] = gain * step + (1 + gain) * vos
    for level, (output, error) in enumerate(zip((0.75, 0.95, 1.15), errors)):
        step = output / 10
        run[f"level_step_{level}"] = step
        run[f"level_{level}"] = (gains[7] * step + (1 + gains[7]) * vos) * (1 - error)
    return run


def parameters(pga):
    return bench.model_parameters(BLOCKS["integ"], BLOCKS["trim"], pga, BLOCKS["comparator"])


def model_outputs(tmp_path, params, conversions):
    """Held outputs of the model in Icarus for a list of conversions."""
    bench.write_model_params(params, TIMING, tmp_path)
    plan = bench.write_plan(conversions, tmp_path)
    return bench.run_model(tmp_path, plan, len(conversions))


def test_error_known_answer():
    print("one point off by 1.44 mV over a 288 mV span reads 0.5 %")
    model = list(TRANSISTORS)
    model[2] += 0.00144
    assert bench.error_pct_span(model, TRANSISTORS) == pytest.approx(0.5, rel=1e-9)


def test_error_doubles_with_the_difference():
    print("twice the difference gives twice the figure")
    model = [value + 0.001 for value in TRANSISTORS]
    doubled = [value + 0.002 for value in TRANSISTORS]
    assert bench.error_pct_span(doubled, TRANSISTORS) == pytest.approx(2 * bench.error_pct_span(model, TRANSISTORS))


def test_error_takes_the_worst_in_either_order():
    print("the worst point is found first or last, above or below")
    for offsets in ([0.003, 0.001, 0, 0, 0], [0, 0, 0, -0.001, -0.003], [-0.001, 0, 0, 0, 0.003]):
        model = [value + offset for value, offset in zip(TRANSISTORS, offsets)]
        assert bench.error_pct_span(model, TRANSISTORS) == pytest.approx(100 * 0.003 / 0.288)
        assert bench.error_pct_span(model[::-1], TRANSISTORS[::-1]) == pytest.approx(100 * 0.003 / 0.288)


def test_error_span_is_that_of_the_transistors():
    print("the span is the transistor outputs' max - min, not the model's")
    model = [0.224, 0.296, 0.368, 0.440, 0.600]
    assert bench.error_pct_span(model, TRANSISTORS) == pytest.approx(100 * 0.088 / 0.288)


def test_error_needs_matching_outputs():
    print("a missing output or a flat transistor run fails")
    with pytest.raises(bench.BenchError):
        bench.error_pct_span(TRANSISTORS[:4], TRANSISTORS)
    with pytest.raises(bench.BenchError):
        bench.error_pct_span(TRANSISTORS, [0.3] * 5)


def test_gain_known_answer_with_offset():
    print("the gain of each code is recovered with the OTA offset taken out")
    gains = [2.9986, 3.9975, 4.9961, 5.9943, 6.9918, 7.9869, 8.9817, 9.9716]
    params = parameters(pga_run(gains, 0.12e-3))
    for code, gain in enumerate(gains):
        assert params[f"GAIN{code}"] == pytest.approx(gain, rel=1e-9)


def test_trim_and_delay_known_answer():
    print("trim step over the whole range, half step at code 32, mean delay")
    params = parameters(pga_run([3.0] * 8, 0.12e-3))
    assert params["VOS_OTA"] == pytest.approx(0.12e-3)
    assert params["TRIM_STEP"] == pytest.approx(15.75e-3 / 63)
    assert params["TRIM_HALF"] == pytest.approx(0.125e-3)
    assert params["D_SAMPLE"] == pytest.approx(241e-9)


def test_negative_step_fails():
    print("a PGA run that stepped the wrong way fails")
    run = pga_run([3.0] * 8, 0.0)
    run["step_3"] = -run["step_3"]
    with pytest.raises(bench.BenchError):
        parameters(run)


def test_open_loop_and_comparator_known_answer():
    print("the open-loop gain is the output change over the step, the comparator offset passes through")
    params = parameters(pga_run([3.0] * 7 + [10.0], 0.12e-3))
    assert params["A_OPEN"] == pytest.approx(680.0)
    assert params["VOS_CMP"] == pytest.approx(-50e-6)


@pytest.mark.parametrize("stepped, step", [(-2.5e-3, 0.2e-3), (-0.1, 0.2e-3), (0.1, 0.0), (0.1, -0.2e-3)])
def test_open_loop_without_gain_fails(stepped, step):
    print(f"an open loop that moves to {stepped} V on a step of {step} V fails")
    run = pga_run([3.0] * 7 + [10.0], 0.12e-3)
    run["open_stepped"], run["open_step"] = stepped, step
    with pytest.raises(bench.BenchError):
        parameters(run)


def test_output_swing_known_answer():
    print("0.2 % low at 0.75 V and 2 % low at 0.95 V put the 1 % point 0.4 of the way up")
    gain = 9.98
    run = pga_run([3.0] * 7 + [gain], 0.12e-3)
    params = parameters(run)
    share = (0.01 - 0.002) / (0.02 - 0.002)
    expected = run["level_0"] + share * (run["level_1"] - run["level_0"])
    assert params["VOUT_MAX"] == pytest.approx(expected, rel=1e-9)
    assert 0.75 < params["VOUT_MAX"] < 0.95


def test_output_swing_below_the_first_level():
    print("a level already 3 % low is interpolated against the code-7 conversion")
    run = pga_run([3.0] * 7 + [10.0], 0.12e-3, errors=(0.03, 0.05, 0.1))
    share = 0.01 / 0.03
    expected = run["vout_7"] + share * (run["level_0"] - run["vout_7"])
    assert parameters(run)["VOUT_MAX"] == pytest.approx(expected, rel=1e-9)


def test_output_swing_needs_a_level_outside_the_band():
    print("levels that all stay within 1 % fail, as do levels that do not rise")
    with pytest.raises(bench.BenchError, match="lies above"):
        parameters(pga_run([3.0] * 7 + [10.0], 0.12e-3, errors=(0.001, 0.002, 0.005)))
    run = pga_run([3.0] * 7 + [10.0], 0.12e-3)
    run["level_step_1"] = run["level_step_0"]
    with pytest.raises(bench.BenchError, match="do not rise"):
        parameters(run)


def test_log_values_and_failures():
    print("a log gives its values, and a failed or short log raises")
    good = "vout1               =  2.24308e-01\nc_int = 1.0e-11\n"
    assert bench.check_log(good, ["vout1", "c_int"]) == {"vout1": 0.224308, "c_int": 1e-11}
    for text in ("vout1 = 0.2\ndoAnalyses: TRAN:  Timestep too small; time = 3.06e-05\n",
                 "Error: measure  vout1  :  out of interval\nvout1 = 0.2\n",
                 "vout1 = nan\n",
                 "vout1 = abc\n",
                 "c_int = 1e-11\n"):
        with pytest.raises(bench.BenchError):
            bench.check_log(text, ["vout1"])


def test_failing_simulator_fails(tmp_path, monkeypatch):
    print("a simulator that stops with an error code fails the run")
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\necho 'vout1 = 0.2'\nexit 1\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_spice(deck, ["vout1"])


def test_cells_of_signoff_are_left_out(tmp_path):
    print("includes of cells that the sign-off netlist brings are dropped, others written out")
    (tmp_path / "netlist.spice").write_text(".subckt amp a b\n.subckt inner x\n.ends inner\n.ends amp\n")
    (tmp_path / "amp.spice").write_text(".subckt amp a b\nr1 a b 1\n.ends amp\n")
    (tmp_path / "gates.spice").write_text(".subckt inv a y\n.ends inv\n")
    (tmp_path / "top.spice").write_text(".include amp.spice\n.include gates.spice\n.subckt top a\n.ends top\n")
    assert bench.top_subckts(tmp_path / "netlist.spice") == {"amp"}
    lines = bench.expand(tmp_path / "top.spice", {"amp"})
    assert ".subckt inv a y" in lines and ".subckt top a" in lines
    assert not any("amp" in line for line in lines)
    with pytest.raises(bench.BenchError):
        bench.expand(tmp_path / "missing.spice", set())


def test_deck_needs_a_title(tmp_path):
    print("a deck without a title line is refused")
    deck = tmp_path / "untitled.sp"
    deck.write_text("* comment first\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.write_deck(deck, tmp_path, "h", "n", "b")


def test_deck_params():
    print("the channel deck's timing is read as numbers")
    timing = bench.deck_params(ROOT / "model" / "channel.sp", ["tint", "tsel"])
    assert timing == {"tint": pytest.approx(6e-6), "tsel": pytest.approx(0.25e-6)}
    assert bench.spice_number("1meg") == 1e6 and bench.spice_number("2.5u") == pytest.approx(2.5e-6)
    with pytest.raises(bench.BenchError):
        bench.spice_number("fast")


def test_model_ideal_answer(tmp_path):
    print("the model's ideal output: G (V_CM,INT - V_SENSE) T_INT / (R C_INT)")
    out = model_outputs(tmp_path, IDEAL, [(0, 800e3, 0, 1e-6, 6e-6, 0.8e-6), (2, 400e3, 7, 1e-6, 3e-6, 0.8e-6)])
    assert out[0] == pytest.approx(3 * 0.1 * 6e-6 / (800e3 * 10e-12), rel=1e-4)
    assert out[1] == pytest.approx(10 * 0.1 * 3e-6 / (400e3 * 10e-12), rel=1e-4)


def test_model_lag_leakage_and_offset(tmp_path):
    print("R_LAG, the leakage and the OTA offset move the output by known amounts")
    params = dict(IDEAL, GBW_AMP=1 / (2 * math.pi * 200e3 * 10e-12), I_LEAK=10e-9, VOS_OTA=1e-3)
    out = model_outputs(tmp_path, params, [(1, 800e3, 0, 1e-6, 6e-6, 0.8e-6)])
    current = 0.1 / (800e3 + 200e3) - 10e-9
    assert out[0] == pytest.approx(3 * current * 6e-6 / 10e-12 + 4 * 1e-3, rel=1e-4)


def test_garbled_plan_fails(tmp_path):
    print("a plan line that does not parse fails the model run")
    bench.write_model_params(IDEAL, TIMING, tmp_path)
    plan = tmp_path / "conversions.txt"
    plan.write_text("0 800000 0 1000 6000 800\n1 x 0 1000 6000 800\n")
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, plan, 2)
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, tmp_path / "missing.txt", 1)


def test_bench_outside_signoff_fails(tmp_path):
    print("the bench run without signoff's files exits non-zero and prints no figure")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], env=environment,
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "error_pct_span" not in done.stdout


# corner files


def bench_run(tmp_path, corners):
    """A run folder laid out as signoff sim leaves it, with the bench's parameter file of each corner."""
    for corner in corners:
        folder = tmp_path / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        bench.write_model_params(IDEAL, TIMING, folder)
    return tmp_path / "run"


def test_corner_files_known_answer(tmp_path):
    print("each corner's file names its command and keeps every declaration of the bench")
    run = bench_run(tmp_path, ["tt", "slow"])
    assert write_params.main(["--run", str(run), "--out", str(tmp_path / "params"), "tt", "slow"]) == 0
    text = (tmp_path / "params" / "slow.svh").read_text()
    lines = text.splitlines()
    assert lines[0] == "// Generated by make model-params from the model bench at the slow corner; do not edit by hand."
    assert "localparam real P_A_OPEN = 7.0000000000e+02;" in lines
    assert "localparam int P_TRIM_CODE = 32;" in lines
    assert len(lines) == 1 + len(write_params.NAMES)
    out = model_outputs(tmp_path / "params", IDEAL, [(0, 800e3, 0, 1e-6, 6e-6, 0.8e-6)])
    assert out[0] == pytest.approx(3 * 0.1 * 6e-6 / (800e3 * 10e-12), rel=1e-4)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "doubled", "nan"])
def test_corner_files_refuse_a_bad_run(tmp_path, damage):
    print(f"a {damage} parameter file fails and writes no corner")
    run = bench_run(tmp_path, ["tt", "fast"])
    path = run / "spec" / "model" / "fast" / "model_params.svh"
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(text.replace("P_GAIN3 = ", "P_GAIN3 == "))
    elif damage == "short":
        path.write_text("\n".join(line for line in text.splitlines() if "P_VOUT_MAX" not in line))
    elif damage == "doubled":
        path.write_text(text + "localparam real P_GAIN3 = 6.0;\n")
    else:
        path.write_text(re.sub(r"P_VOS_CMP = \S+;", "P_VOS_CMP = nan;", text))
    assert write_params.main(["--run", str(run), "--out", str(tmp_path / "params"), "tt", "fast"]) == 1
    assert not (tmp_path / "params").exists()
