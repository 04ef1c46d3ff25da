"""Tests of the logic test scripts."""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "arrayramp_ctrl.sv"
MODEL = ROOT / "model" / "arrayramp_model.sv"
FAULTS = ROOT / "tests" / "faults" / "logic"
CORNERS = ("tt", "slow", "fast")
PARAMS = [ROOT / "model" / "params" / f"{corner}.svh" for corner in CORNERS]

# The benches that must catch each planted error in tests/faults/logic.
CATCHES = {
    "cal_done_without_reset": {"reset", "search", "channel"},
    "comparator_inverted": {"search", "channel"},
    "cmp_clk_early": {"search"},
    "pshort_early": {"search"},
    "half_unit_off": {"search", "channel"},
    "first_conversion_on_level": {"search", "channel"},
    "a2_ignores_intg": {"search", "channel"},
    "sel_not_parked": {"search", "channel"},
    "channel_not_held": {"search", "channel"},
    "channel_taken_after_rst_fall": {"search", "channel"},
    "rst_low_without_reset": {"channel"},
}

# Planted errors that no bench catches, kept as listed misses.
UNCAUGHT = {
    "rst_low_without_reset": "the search writes the flag at every step, so its missing reset shows at no output",
}


def run_script(name, tmp_path, *arguments):
    print(f"running {name} {' '.join(map(str, arguments))}")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / name), "--build", str(tmp_path / "build"),
                           *map(str, arguments)], capture_output=True, text=True)
    return done


def figure(done, name):
    found = re.findall(rf"^{name} = (\d+)$", done.stdout, re.M)
    assert len(found) == 1, done.stdout + done.stderr
    return int(found[0])


def missed_cases(done):
    """Failed checks of each corner and case that the channel bench lists at its end."""
    missed, corner = {}, None
    for line in done.stdout.splitlines():
        if match := re.fullmatch(r"corner (\w+): model parameters from .*", line):
            corner = match[1]
        elif match := re.fullmatch(r"vvp:   (.+): (\d+) failed checks", line):
            missed[(corner, match[1])] = int(match[2])
    return missed


def patched(tmp_path, name):
    """A copy of the RTL with one planted error applied."""
    patch = FAULTS / f"{name}.patch"
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl" / RTL.name)
    done = subprocess.run(["patch", "-p1", "--batch", "--silent", "-d", str(copy), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "rtl" / RTL.name


@pytest.fixture(scope="module")
def clean_channel(tmp_path_factory):
    """The channel bench on the clean logic, against which a planted error is judged."""
    done = run_script("logic_bench.py", tmp_path_factory.mktemp("clean"))
    assert done.returncode == 0, done.stderr
    return done


# clean runs
def test_reset_has_no_unknowns(tmp_path):
    done = run_script("logic_reset.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done, "reset_unknowns") == 0


def test_search_has_no_failures(tmp_path):
    done = run_script("logic_search.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done, "failures") == 0
    assert "balance  41.60 gives code 42" in done.stdout
    assert "balance  -3.00 gives code 0" in done.stdout


def test_bench_prints_both_figures(clean_channel):
    assert figure(clean_channel, "reset_unknowns") == 0
    total = figure(clean_channel, "failures")
    assert sum(figure(clean_channel, f"dbg_failures_{corner}") for corner in CORNERS) == total


def test_channel_bench_runs_every_corner(clean_channel):
    for corner in CORNERS:
        assert f"corner {corner}: model parameters from {ROOT / 'model' / 'params' / corner}.svh" \
            in clean_channel.stdout
    assert len(re.findall(r"^vvp: failures = \d+$", clean_channel.stdout, re.M)) == len(CORNERS)


def corner_runs(done):
    """The channel bench's output at each corner."""
    parts = re.split(r"^corner (\w+): model parameters from .*$", done.stdout, flags=re.M)
    return dict(zip(parts[1::2], parts[2::2]))


def test_channel_bench_runs_every_case(clean_channel):
    runs = corner_runs(clean_channel)
    assert list(runs) == list(CORNERS)
    for corner, text in runs.items():
        print(f"checking the cases at {corner}")
        for channel in range(4):
            for code in range(8):
                assert f"vvp:   channel {channel} gain {code}, " in text
        calibrations = re.findall(r"^vvp:   offset .* code +(\d+) \(expected +(\d+)\)", text, re.M)
        assert len(calibrations) == 55
        for case in ("rst, intg, ch and gain moving during the search",
                     "rst held high through the end of the search", "rst rises 200 ns after cal_done",
                     "channel and gain moved during integration and hold", "rst_n low during integration"):
            assert case in text


def test_channel_bench_has_no_failures(clean_channel):
    assert figure(clean_channel, "failures") == 0


def test_corner_files_say_how_they_were_made():
    for path in PARAMS:
        first = path.read_text().splitlines()[0]
        assert first.startswith("// Generated by make model-params"), first


def test_channel_bench_sums_the_corners(tmp_path):
    print("the same parameter file under three corner names gives three times its failures")
    copies = []
    for corner in CORNERS:
        copy = tmp_path / f"{corner}_copy.svh"
        copy.write_text(PARAMS[0].read_text().replace("P_A_OPEN = ", "P_A_OPEN = -"))
        copies.append(copy)
    done = run_script("logic_bench.py", tmp_path, "--params", *copies)
    assert done.returncode == 0, done.stderr
    each = [figure(done, f"dbg_failures_{corner}_copy") for corner in CORNERS]
    assert each[0] > 0 and each == [each[0]] * len(CORNERS)
    assert figure(done, "failures") == sum(each)


# inputs that must fail
@pytest.mark.parametrize("script", ["logic_bench.py", "logic_calibration.py"])
def test_missing_parameters_fail(tmp_path, script):
    done = run_script(script, tmp_path, "--params", PARAMS[0], tmp_path / "absent.svh")
    assert done.returncode != 0
    assert "missing model parameters" in done.stderr
    assert not re.search(r"^failures = ", done.stdout, re.M)


@pytest.mark.parametrize("script", ["logic_bench.py", "logic_calibration.py"])
def test_garbled_parameters_fail(tmp_path, script):
    garbled = tmp_path / "tt.svh"
    garbled.write_text("\n".join(line for line in PARAMS[0].read_text().splitlines() if "P_VOUT_MAX" not in line))
    done = run_script(script, tmp_path, "--params", garbled)
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr
    assert not re.search(r"^failures = ", done.stdout, re.M)


def test_doubled_corner_fails(tmp_path):
    done = run_script("logic_bench.py", tmp_path, "--params", PARAMS[0], PARAMS[0])
    assert done.returncode != 0
    assert "two parameter files" in done.stderr


@pytest.mark.parametrize("script, option, lost", [
    ("logic_reset.py", "--rtl", ["reset_unknowns"]),
    ("logic_search.py", "--rtl", ["failures"]),
    ("logic_bench.py", "--rtl", ["reset_unknowns", "failures"]),
    ("logic_bench.py", "--model", ["failures"]),
    ("logic_bench.py", "--reset-bench", ["reset_unknowns"]),
    ("logic_bench.py", "--channel-bench", ["failures"]),
])
def test_missing_source_fails(tmp_path, script, option, lost):
    done = run_script(script, tmp_path, option, tmp_path / "absent.sv")
    assert done.returncode != 0
    assert "missing source" in done.stderr
    for name in lost:
        assert not re.search(rf"^{name} = ", done.stdout, re.M)


@pytest.mark.parametrize("script, option, source, lost", [
    ("logic_reset.py", "--rtl", RTL, ["reset_unknowns"]),
    ("logic_search.py", "--rtl", RTL, ["failures"]),
    ("logic_bench.py", "--rtl", RTL, ["reset_unknowns", "failures"]),
    ("logic_bench.py", "--model", MODEL, ["failures"]),
])
def test_garbled_source_fails(tmp_path, script, option, source, lost):
    text = source.read_text()
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(text[: len(text) // 2])
    done = run_script(script, tmp_path, option, garbled)
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr
    for name in lost:
        assert not re.search(rf"^{name} = ", done.stdout, re.M)


BENCH_OPTIONS = [
    ("logic_search.py", "--bench", "failures"),
    ("logic_bench.py", "--reset-bench", "reset_unknowns"),
    ("logic_bench.py", "--channel-bench", "failures"),
]


@pytest.mark.parametrize("script, option, name", BENCH_OPTIONS)
def test_silent_bench_fails(tmp_path, script, option, name):
    bench = tmp_path / "silent_tb.sv"
    bench.write_text("`timescale 1ns / 1ps\nmodule silent_tb;\n  initial #10 $finish;\nendmodule\n")
    done = run_script(script, tmp_path, option, bench)
    assert done.returncode != 0
    assert "not one" in done.stderr
    assert not re.search(rf"^{name} = ", done.stdout, re.M)


@pytest.mark.parametrize("script, option, name", BENCH_OPTIONS)
def test_doubled_figure_fails(tmp_path, script, option, name):
    bench = tmp_path / "double_tb.sv"
    bench.write_text("`timescale 1ns / 1ps\nmodule double_tb;\n"
                     f"  initial begin $display(\"{name} = 0\"); $display(\"{name} = 0\"); $finish; end\n"
                     "endmodule\n")
    done = run_script(script, tmp_path, option, bench)
    assert done.returncode != 0
    assert not re.search(rf"^{name} = ", done.stdout, re.M)


# planted design errors
def test_every_planted_error_is_listed():
    assert {path.stem for path in FAULTS.glob("*.patch")} == set(CATCHES)


@pytest.mark.parametrize("name", sorted(CATCHES))
def test_planted_error_says_so(name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=UNCAUGHT[name]))
                                  if name in UNCAUGHT else name for name in sorted(CATCHES)])
def test_benches_catch_planted_error(tmp_path, clean_channel, name):
    rtl = patched(tmp_path, name)
    caught = set()

    # reset test and search test
    done = run_script("logic_reset.py", tmp_path, "--rtl", rtl)
    assert done.returncode == 0, done.stderr
    if figure(done, "reset_unknowns") > 0:
        caught.add("reset")
    done = run_script("logic_search.py", tmp_path, "--rtl", rtl)
    assert done.returncode == 0, done.stderr
    if figure(done, "failures") > 0:
        caught.add("search")

    # The channel bench catches an error when a case misses more checks at a
    # corner than on the clean logic. The clean logic misses none (logic_bench
    # is met); its counts are still taken, so that a check that it would miss
    # later is not taken for a catch.
    done = run_script("logic_bench.py", tmp_path, "--rtl", rtl)
    assert done.returncode == 0, done.stderr
    clean = missed_cases(clean_channel)
    if any(count > clean.get(case, 0) for case, count in missed_cases(done).items()):
        caught.add("channel")

    print(f"{name}: caught by {', '.join(sorted(caught)) or 'no bench'}")
    assert CATCHES[name] <= caught


# calibration record
sys.path.insert(0, str(ROOT / "scripts"))
import logic_calibration  # noqa: E402

CONSTANTS = {"step_V": 0.25e-3, "half_V": 0.12e-3, "comparator_V": 0.0}


def test_calibration_summary_known_answer():
    print("with a half unit 5 uV short of half a step a residual may reach 0.130 mV")
    runs = [
        (0, 0.1e-3, 32, 32, 0.128e-3, 48000.0, 6),
        (1, 0.3e-3, 31, 31, -0.131e-3, 48250.0, 6),
        (2, 9.0e-3, 0, 0, 1.0e-3, 48500.0, 6),
        (3, -9.0e-3, 40, 63, -1.0e-3, 48000.0, 6),
        (4, 1.0e-3, 28, 27, 0.0, 61000.0, 5),
    ]
    lines, misses = logic_calibration.summary(CONSTANTS, runs)
    text = "\n".join(lines)
    print(text)
    assert "may reach 0.1300 mV" in text
    assert "| inside the trim range | 3 | 0.1310 | 2 | 0 |" in text
    assert "| beyond the trim range | 2 | 1.0000 | 2 | 1 |" in text
    assert misses == 6
    for miss in ("run 1: residual -0.1310 mV", "run 3: offset -9.0000 mV beyond the range left code 40",
                 "run 3: offset -9.0000 mV, code 40, reference 63", "run 4: offset +1.0000 mV, code 28, reference 27",
                 "run 4: cal_done 61.00 us", "run 4: 5 decisions"):
        assert miss in text


def test_calibration_data_that_fails(tmp_path):
    print("a data file without constants, with a garbled line or short of runs fails")
    good = ["# step_V 2.5e-04 half_V 1.2e-04 comparator_V 0.0"]
    good += [f"{run} 1.0e-04 32 32 1.0e-04 48000.0 6" for run in range(logic_calibration.RUNS)]
    path = tmp_path / "runs.txt"
    path.write_text("\n".join(good) + "\n")
    constants, runs = logic_calibration.read_runs(path)
    assert constants == CONSTANTS | {"half_V": 1.2e-4} and len(runs) == logic_calibration.RUNS
    for lines in (good[1:], good[:5] + ["5 1.0e-04 32 x"] + good[7:], good[:-1]):
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(logic_calibration.LogicError):
            logic_calibration.read_runs(path)


def test_calibration_writes_the_record_of_its_corner(tmp_path):
    done = run_script("logic_calibration.py", tmp_path, "--params", PARAMS[1], "--records", tmp_path / "records")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    record = (tmp_path / "records" / "calibration_slow.txt").read_text()
    assert record.startswith("# Calibration of arrayramp_ctrl around the channel model over 1000 offsets,"
                             " slow corner (make calibration)")
    assert "slow.svh" in record.splitlines()[1]
    assert record == (ROOT / "records" / "calibration_slow.txt").read_text()
    assert not (tmp_path / "records" / "calibration_tt.txt").exists()
