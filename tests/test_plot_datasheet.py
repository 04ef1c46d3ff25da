"""Tests of the datasheet curve readers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
from measures import MeasureError  # noqa: E402
from plot_datasheet import crossover, read_columns, trim_code  # noqa: E402


def write_columns(path, scale, signals):
    columns = []
    for signal in signals:
        columns += [scale, signal]
    np.savetxt(path, np.column_stack(columns))


def test_trim_code_reads_msb_first():
    print("bits 100001 and 011110 read as 33 and 30")
    ones, zeros = np.array([1.2, 0.0]), np.array([0.0, 1.2])
    bits = [ones, zeros, zeros, zeros, zeros, ones]
    assert list(trim_code(bits, 1.2)) == [33, 30]


def test_crossover_of_an_integrator():
    print("a pure integrator crossing at 1 MHz has 90 degrees of margin")
    frequency = np.logspace(5, 8, 301)
    gain_db = 20 * np.log10(1e6 / frequency)
    phase = np.full_like(frequency, -90.0)
    fc, margin = crossover(frequency, gain_db, phase)
    assert fc == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90.0)


def test_crossover_takes_the_first_fall():
    print("a gain that falls through 0 dB twice gives the first crossing, in both orders")
    frequency = np.logspace(5, 8, 4)
    gain_db = np.array([10.0, -10.0, 10.0, -30.0])
    fc, margin = crossover(frequency, gain_db, np.array([-100.0, -100.0, -150.0, -150.0]))
    assert fc == pytest.approx(10 ** 5.5, rel=1e-6)
    assert margin == pytest.approx(80.0)
    gain_db = np.array([10.0, 10.0, -10.0, -30.0])
    fc, margin = crossover(frequency, gain_db, np.array([-100.0, -100.0, -150.0, -150.0]))
    assert fc == pytest.approx(10 ** 6.5, rel=1e-6)
    assert margin == pytest.approx(55.0)


def test_no_crossover_fails():
    print("a loop gain that never reaches 0 dB must fail")
    frequency = np.logspace(5, 8, 10)
    with pytest.raises(MeasureError):
        crossover(frequency, np.full(10, 20.0), np.full(10, -90.0))


def test_columns_read_back(tmp_path):
    print("two signals come back in their order")
    path = tmp_path / "waves.txt"
    scale = np.linspace(0, 1e-6, 5)
    write_columns(path, scale, [scale * 2, -scale])
    time, (first, second) = read_columns(path, 2)
    assert np.allclose(first, 2 * time) and np.allclose(second, -time)


def test_missing_file_fails(tmp_path):
    print("a missing waveform file must fail")
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", 2)


def test_garbled_file_fails(tmp_path):
    print("a garbled or short waveform file must fail")
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(MeasureError):
        read_columns(path, 2)
    write_columns(path, np.linspace(0, 1, 5), [np.zeros(5)])
    with pytest.raises(MeasureError):
        read_columns(path, 2)


def test_conductance_points_in_order():
    print("the five points come back in their order, transistors apart from the model")
    from plot_datasheet import conductance_points
    values = {}
    for point in range(1, 6):
        values[f"dbg_vout{point}_transistors"] = 0.1 * point
        values[f"dbg_vout{point}_model"] = -0.1 * point
    transistors, model = conductance_points(values)
    assert np.allclose(transistors, [0.1, 0.2, 0.3, 0.4, 0.5])
    assert np.allclose(model, [-0.1, -0.2, -0.3, -0.4, -0.5])


def test_conductance_point_missing_fails():
    print("a model run without its fifth point must fail")
    from plot_datasheet import conductance_points
    values = {f"dbg_vout{point}_{half}": 0.2 for point in range(1, 5) for half in ("transistors", "model")}
    with pytest.raises(MeasureError):
        conductance_points(values)
