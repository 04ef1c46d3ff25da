"""Tests of the records summary script."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

TRANSCRIPT = """cal fast mismatch: offset_mv=0.0026..0.234(sigma 0.0946)
row offset_cal, met on the schematic: 0.234092 mV (at most 0.5) at fast sample 7; 8 values from 0.0026 to 0.23409
Not a sign-off. Schematic of bias, comparator; runs in build/cal30/spec
"""


def run(tmp_path, *names):
    print(f"running record.py on {', '.join(names)}")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "record.py"), "--title", "test",
                           *(str(tmp_path / name) for name in names)], capture_output=True, text=True)


def test_keeps_rows_and_figures(tmp_path):
    (tmp_path / "a.txt").write_text("progress line\n" + TRANSCRIPT)
    done = run(tmp_path, "a.txt")
    assert done.returncode == 0, done.stderr
    assert "row offset_cal, met on the schematic: 0.234092 mV" in done.stdout
    assert "cal fast mismatch: offset_mv=" in done.stdout
    assert "progress line" not in done.stdout


def test_bench_without_rows(tmp_path):
    (tmp_path / "a.txt").write_text(
        "cal_supply fast vdd=1.08 vdd_convert=1.32 mismatch: offset_mv=0.01..0.2(sigma 0.07)\n"
        "Not a sign-off. Schematic of bias, comparator; runs in build/cal_supply_up/spec\n")
    done = run(tmp_path, "a.txt")
    assert done.returncode == 0, done.stderr
    assert "cal_supply fast vdd=1.08 vdd_convert=1.32 mismatch: offset_mv=" in done.stdout


def test_missing_transcript_fails(tmp_path):
    (tmp_path / "a.txt").write_text(TRANSCRIPT)
    done = run(tmp_path, "a.txt", "missing.txt")
    assert done.returncode != 0
    assert done.stdout == ""


def test_unfinished_transcript_fails(tmp_path):
    (tmp_path / "a.txt").write_text("Traceback (most recent call last):\n  garbled\n")
    done = run(tmp_path, "a.txt")
    assert done.returncode != 0
