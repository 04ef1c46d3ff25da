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
    """Failed checks of each case that the channel bench lists at its end."""
    return {case: int(count) for case, count in re.findall(r"^vvp:   (.+): (\d+) failed checks$", done.stdout, re.M)}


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
    figure(clean_channel, "failures")


def test_channel_bench_runs_every_case(clean_channel):
    for channel in range(4):
        for code in range(8):
            assert f"vvp:   channel {channel} gain {code}, " in clean_channel.stdout
    calibrations = re.findall(r"^vvp:   offset .* code +(\d+) \(expected +(\d+)\)", clean_channel.stdout, re.M)
    assert len(calibrations) == 55
    for case in ("rst, intg, ch and gain moving during the search", "rst held high through the end of the search",
                 "rst rises 200 ns after cal_done", "channel and gain moved during integration and hold",
                 "rst_n low during integration"):
        assert case in clean_channel.stdout


def test_channel_bench_has_no_failures(clean_channel):
    assert figure(clean_channel, "failures") == 0


# inputs that must fail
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

    # The channel bench catches an error when a case misses more checks than
    # on the clean logic, since the clean logic has listed misses of its own.
    done = run_script("logic_bench.py", tmp_path, "--rtl", rtl)
    assert done.returncode == 0, done.stderr
    clean = missed_cases(clean_channel)
    if any(count > clean.get(case, 0) for case, count in missed_cases(done).items()):
        caught.add("channel")

    print(f"{name}: caught by {', '.join(sorted(caught)) or 'no bench'}")
    assert CATCHES[name] <= caught
