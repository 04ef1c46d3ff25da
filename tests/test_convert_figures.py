"""Tests of the convert bench's figures."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
from convert_figures import figures, read_times  # noqa: E402
from measures import MeasureError, read_log  # noqa: E402

SCRIPT = Path(__file__).parents[1] / "scripts" / "convert_figures.py"


def values(outputs, ideals):
    found = {}
    for channel, (output, ideal) in enumerate(zip(outputs, ideals), 1):
        found[f"vout{channel}"] = output
        found[f"videal{channel}"] = ideal
    return found


def test_known_errors():
    print("known errors of 10, 5, 1 and 2 %")
    result = figures(values([0.54, 0.475, 0.505, 0.49], [0.6, 0.5, 0.5, 0.5]))
    assert result["error_pct"] == pytest.approx(10.0)
    assert result["error2_pct"] == pytest.approx(5.0)


def test_factor_of_two_is_caught():
    print("an output at half its ideal reads as 50 %")
    result = figures(values([0.3, 0.5, 0.5, 0.5], [0.6, 0.5, 0.5, 0.5]))
    assert result["error_pct"] == pytest.approx(50.0)


def test_sign_is_caught():
    print("an inverted output reads as 200 %")
    result = figures(values([-0.6, 0.5, 0.5, 0.5], [0.6, 0.5, 0.5, 0.5]))
    assert result["error_pct"] == pytest.approx(200.0)


def test_worst_in_either_order():
    print("the worst channel wins wherever it stands")
    first = figures(values([0.6, 0.5, 0.5, 0.45], [0.6, 0.5, 0.5, 0.5]))
    last = figures(values([0.45, 0.5, 0.5, 0.5], [0.5, 0.5, 0.5, 0.5]))
    assert first["error_pct"] == pytest.approx(10.0)
    assert last["error_pct"] == pytest.approx(10.0)


def test_missing_channel_fails():
    print("a missing channel fails")
    partial = values([0.6, 0.5, 0.5, 0.5], [0.6, 0.5, 0.5, 0.5])
    del partial["vout3"]
    with pytest.raises(MeasureError):
        figures(partial)


def test_garbled_log_fails(tmp_path):
    print("a garbled log gives no figure and a non-zero exit")
    (tmp_path / "run.log").write_text("vout1 = 0.6\nvideal1 = garbage\n")
    assert "videal1" not in read_log(tmp_path / "run.log")
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_pct" not in done.stdout


def test_missing_log_fails(tmp_path):
    print("a missing log fails")
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0


def conversions(finals, delays, taus, period=10e-6, step=1e-9):
    """Waveforms of conversions whose outputs settle as exponentials a delay after each fall of intg."""
    time = np.arange(0, period * len(finals), step)
    output, intg, rst = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for index, (final, delay, tau) in enumerate(zip(finals, delays, taus)):
        start = index * period
        fall = start + 4e-6
        intg[(time >= start + 1e-6) & (time < fall)] = 1.2
        rst[(time >= start) & (time < start + 2e-6)] = 1.2
        after = (time >= fall + delay) & (time < start + period)
        output[after] = final * (1 - np.exp(-(time[after] - fall - delay) / tau))
    return time, output, intg, rst


def expected_read(final, delay, tau):
    return delay + tau * np.log(final / 1e-3)


def test_known_read_time():
    print("an exponential of 100 ns after 200 ns settles to 1 mV of 0.5 V at 821 ns")
    time, output, intg, rst = conversions([0.5], [200e-9], [100e-9])
    finals = [output[np.searchsorted(time, 10e-6 - 50e-9)]]
    read, = read_times(time, output, intg, rst, finals)
    assert read == pytest.approx(expected_read(0.5, 200e-9, 100e-9), abs=3e-9)


def test_read_time_doubles_with_tau():
    print("twice the time constant reads as nearly twice the settling")
    time, output, intg, rst = conversions([0.5, 0.5], [200e-9, 200e-9], [100e-9, 200e-9])
    finals = [output[np.searchsorted(time, k * 10e-6 - 50e-9)] for k in (1, 2)]
    first, second = read_times(time, output, intg, rst, finals)
    assert second == pytest.approx(expected_read(0.5, 200e-9, 200e-9), abs=3e-9)
    assert second - 200e-9 == pytest.approx(2 * (first - 200e-9), rel=0.01)


def test_read_time_from_the_falling_edge():
    print("the time runs from the fall of intg, not its rise")
    time, output, intg, rst = conversions([0.5], [200e-9], [100e-9])
    finals = [output[np.searchsorted(time, 10e-6 - 50e-9)]]
    read, = read_times(time, output, intg, rst, finals)
    assert read < 1e-6


def test_worst_read_in_either_order(tmp_path):
    print("the slowest conversion sets read_ns wherever it stands")
    for taus in ([100e-9, 100e-9, 100e-9, 300e-9], [300e-9, 100e-9, 100e-9, 100e-9]):
        write_run(tmp_path, taus)
        done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        found = read_log_text(done.stdout)
        assert found["read_ns"] == pytest.approx(1e9 * expected_read(0.5, 200e-9, 300e-9), abs=3)


def test_unsettled_output_fails():
    print("an output still moving when it is read fails")
    time, output, intg, rst = conversions([0.5], [200e-9], [2e-6])
    with pytest.raises(MeasureError):
        read_times(time, output, intg, rst, [0.5])


def read_log_text(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def write_run(folder, taus):
    finals = [0.5] * 4
    time, output, intg, rst = conversions(finals, [200e-9] * 4, taus)
    held = [output[np.searchsorted(time, k * 10e-6 - 50e-9)] for k in range(1, 5)]
    lines = [f"vout{k} = {v:.9f}" for k, v in enumerate(held, 1)]
    lines += [f"videal{k} = 0.5" for k in range(1, 5)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    columns = []
    for wave in (output / 2, -output / 2, output, np.zeros_like(time), rst, intg):
        columns += [time, wave]
    np.savetxt(folder / "convert_waves.txt", np.column_stack(columns))


def test_missing_waves_fail(tmp_path):
    print("a run without its waveform file fails")
    write_run(tmp_path, [100e-9] * 4)
    (tmp_path / "convert_waves.txt").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0


def test_whole_run(tmp_path):
    print("a whole run prints the error and the read time")
    write_run(tmp_path, [100e-9] * 4)
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "error_pct = " in done.stdout
    assert "read_ns = " in done.stdout
