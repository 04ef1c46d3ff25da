"""Tests of the LU.b and wide-line space measurements."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import rules  # noqa: E402

SCRIPT = Path(__file__).parents[1] / "scripts" / "rules.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def draw(path, shapes, cell="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0, y0, x1, y1))]


def n_plus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


@pytest.fixture
def measure(tmp_path, capsys):
    def run(shapes, *options):
        gds = draw(tmp_path / "case.gds", shapes)
        code = rules.main([str(gds), *options])
        out = capsys.readouterr().out
        figures = {}
        for line in out.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = None if match[2] == "none" else float(match[2])
        return code, figures
    return run


def lines(layer, width, space, run, length=20.0, other_width=0.2, wide_first=True):
    """A wide line and a neighbour of the given run, in either order from left to right."""
    neighbour_x = width + space if wide_first else 0.0
    wide_x = 0.0 if wide_first else other_width + space
    return [
        (layer, (wide_x, 0.0, wide_x + width, length)),
        (layer, (neighbour_x, 2.0, neighbour_x + other_width, 2.0 + run)),
    ]


# LU.b

@pytest.mark.parametrize("reach, passes", [(19.9, True), (20.1, False)])
def test_lu_b_beside_tie(measure, reach, passes):
    print(f"LU.b: N+ reaching {reach} um from a tie beside it")
    code, figures = measure(tie(-2.0, 0.0, -1.0, 2.0) + n_plus(0.0, 0.0, reach - 1.0, 2.0))
    assert figures["lu_b_worst_um"] == pytest.approx(reach, abs=0.002)
    assert (code == 0) == passes


@pytest.mark.parametrize("corner, passes", [(15.0, True), (15.2, False)])
def test_lu_b_diagonal(measure, corner, passes):
    print(f"LU.b: far corner of N+ at ({corner}, {corner}) from a tie at the origin")
    code, figures = measure(tie(0.0, 0.0, 1.0, 1.0) + n_plus(10.0, 10.0, corner, corner))
    expected = np.hypot(corner - 1.0, corner - 1.0)
    assert figures["lu_b_worst_um"] == pytest.approx(expected, abs=0.002)
    assert (code == 0) == passes


@pytest.mark.parametrize("length, passes", [(39.9, True), (40.2, False)])
def test_lu_b_between_two_ties(measure, length, passes):
    print(f"LU.b: {length} um N+ strip between two ties, worst in the middle")
    shapes = tie(-1.0, 0.0, 0.0, 1.0) + tie(length, 0.0, length + 1.0, 1.0) + n_plus(0.0, 0.0, length, 1.0)
    code, figures = measure(shapes)
    assert figures["lu_b_worst_um"] == pytest.approx(length / 2, abs=0.002)
    assert (code == 0) == passes


@pytest.mark.parametrize("far_first", [True, False])
def test_lu_b_picks_worst_area(measure, far_first):
    print(f"LU.b: two N+ areas at 5 and 12 um, far one drawn {'first' if far_first else 'last'}")
    near = n_plus(0.0, 2.0, 3.0, 5.0)
    far = n_plus(9.0, -3.0, 12.0, -1.0)
    areas = far + near if far_first else near + far
    code, figures = measure(tie(-1.0, -1.0, 0.0, 1.0) + areas)
    assert figures["lu_b_worst_um"] == pytest.approx(np.hypot(12.0, 2.0), abs=0.002)
    assert code == 0


def test_lu_b_gate_counts_as_n_plus(measure):
    print("LU.b: GatPoly over the far end of N+ leaves the figure alone")
    shapes = tie(-2.0, 0.0, -1.0, 2.0) + n_plus(0.0, 0.0, 18.0, 2.0) + [(GATPOLY, (17.0, -0.5, 18.5, 2.5))]
    code, figures = measure(shapes)
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)
    assert code == 0


def test_lu_b_ignores_nwell(measure):
    print("LU.b: N+ inside NWell is no case, P+ inside NWell is no tie")
    shapes = tie(-2.0, 0.0, -1.0, 2.0) + n_plus(0.0, 0.0, 5.0, 2.0)
    shapes += n_plus(50.0, 0.0, 55.0, 2.0) + [(NWELL, (48.0, -2.0, 57.0, 4.0))]
    code, figures = measure(shapes)
    assert figures["lu_b_worst_um"] == pytest.approx(6.0, abs=0.002)
    assert code == 0

    shapes = tie(-2.0, 0.0, -1.0, 2.0) + n_plus(0.0, 0.0, 5.0, 2.0) + [(NWELL, (-3.0, -1.0, -0.5, 3.0))]
    code, figures = measure(shapes)
    assert figures["lu_b_worst_um"] == float("inf")
    assert code == 1


def test_lu_b_none_without_n_plus(measure):
    print("LU.b: no N+ prints none")
    code, figures = measure(tie(0.0, 0.0, 1.0, 1.0))
    assert figures["lu_b_worst_um"] is None
    assert code == 0


# space beside wide lines

@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("space, passes", [(0.22, True), (0.21, False)])
def test_metal1_wide_against_narrow(measure, wide_first, space, passes):
    print(f"M1.e: 0.31 um line, narrow neighbour at {space} um, wide drawn {'left' if wide_first else 'right'}")
    code, figures = measure(lines(METAL1, 0.31, space, 5.0, wide_first=wide_first))
    assert figures["wide_space_metal1_um"] == pytest.approx(space, abs=0.0005)
    assert figures["wide_space_metal2_um"] is None
    assert (code == 0) == passes


def test_metal1_width_limit(measure):
    print("M1.e: a 0.30 um line is not wide, a 0.31 um line is")
    code, figures = measure(lines(METAL1, 0.30, 0.2, 5.0))
    assert figures["wide_space_metal1_um"] is None
    assert code == 0
    code, figures = measure(lines(METAL1, 0.31, 0.2, 5.0))
    assert figures["wide_space_metal1_um"] == pytest.approx(0.2, abs=0.0005)
    assert code == 1


@pytest.mark.parametrize("run, counted", [(0.99, False), (1.01, True)])
def test_metal2_parallel_run(measure, run, counted):
    print(f"M2.e: neighbour at 0.23 um over a run of {run} um")
    code, figures = measure(lines(METAL2, 0.5, 0.23, run))
    if counted:
        assert figures["wide_space_metal2_um"] == pytest.approx(0.23, abs=0.0005)
        assert code == 1
    else:
        assert figures["wide_space_metal2_um"] is None
        assert code == 0


@pytest.mark.parametrize("space, passes", [(0.24, True), (0.23, False)])
def test_metal2_wide_against_wide(measure, space, passes):
    print(f"M2.e: two 0.4 um lines at {space} um")
    shapes = [(METAL2, (0.0, 0.0, 0.4, 10.0)), (METAL2, (0.4 + space, 0.0, 0.8 + space, 10.0))]
    code, figures = measure(shapes)
    assert figures["wide_space_metal2_um"] == pytest.approx(space, abs=0.0005)
    assert (code == 0) == passes


def u_shape(layer, gap, width=0.5, length=3.0):
    """Two arms of one polygon, joined by a 0.5 um base under them."""
    right = width + gap
    return [
        (layer, (0.0, 0.0, right + width, 0.5)),
        (layer, (0.0, 0.5, width, 0.5 + length)),
        (layer, (right, 0.5, right + width, 0.5 + length)),
    ]


@pytest.mark.parametrize("gap, passes", [(0.2, False), (0.23, False), (0.24, True), (0.3, True)])
def test_metal2_notch(measure, gap, passes):
    print(f"M2.e: U with 0.5 um arms {gap} um apart over 3 um")
    code, figures = measure(u_shape(METAL2, gap))
    assert figures["wide_space_metal2_um"] == pytest.approx(gap, abs=0.0005)
    assert (code == 0) == passes


def test_metal2_notch_needs_run_and_width(measure):
    print("M2.e: a notch over 0.9 um, or between 0.3 um arms, is no case")
    code, figures = measure(u_shape(METAL2, 0.2, length=0.9))
    assert figures["wide_space_metal2_um"] is None
    assert code == 0
    code, figures = measure(u_shape(METAL2, 0.2, width=0.3))
    assert figures["wide_space_metal2_um"] is None
    assert code == 0


def test_width_limit_depends_on_layer(measure):
    print("M1.e and M2.e: a 0.35 um line is wide on Metal1 only")
    code, figures = measure(lines(METAL1, 0.35, 0.23, 5.0) + lines(METAL2, 0.35, 0.23, 5.0))
    assert figures["wide_space_metal1_um"] == pytest.approx(0.23, abs=0.0005)
    assert figures["wide_space_metal2_um"] is None
    assert code == 0


@pytest.mark.parametrize("number, layer", [(3, METAL3), (4, METAL4), (5, METAL5)])
def test_upper_metal_layers(measure, number, layer):
    print(f"M{number}.e: 0.5 um line at 0.235 um lands on Metal{number} only")
    code, figures = measure(lines(layer, 0.5, 0.235, 5.0))
    for other in range(1, 6):
        expected = pytest.approx(0.235, abs=0.0005) if other == number else None
        assert figures[f"wide_space_metal{other}_um"] == expected
    assert code == 1


@pytest.mark.parametrize("width, run, space, tier, passes", [
    (10.5, 12.0, 0.5, 0.5, False),
    (10.5, 12.0, 0.6, 0.6, True),
    (10.5, 9.5, 0.5, None, True),
    (9.9, 12.0, 0.5, None, True),
])
def test_ten_micron_tier(measure, width, run, space, tier, passes):
    print(f"M1.f: {width} um line, neighbour at {space} um over {run} um")
    code, figures = measure(lines(METAL1, width, space, run, length=30.0))
    assert figures["wide_space_metal1_um"] == pytest.approx(space, abs=0.0005)
    if tier is None:
        assert figures["wide10_space_metal1_um"] is None
    else:
        assert figures["wide10_space_metal1_um"] == pytest.approx(tier, abs=0.0005)
    assert (code == 0) == passes


def test_ten_micron_tier_metal4(measure):
    print("M4.f: 11 um line with a neighbour at 0.55 um over 15 um")
    code, figures = measure(lines(METAL4, 11.0, 0.55, 15.0, length=30.0))
    assert figures["wide10_space_metal4_um"] == pytest.approx(0.55, abs=0.0005)
    assert figures["wide10_space_metal1_um"] is None
    assert code == 1


@pytest.mark.parametrize("width, run, space, figure, passes", [
    (5.5, 60.0, 5.0, 5.0, True),
    (5.5, 60.0, 4.9, 4.9, False),
    (5.5, 45.0, 4.9, None, True),
    (4.9, 60.0, 4.9, None, True),
])
def test_topmetal2(measure, width, run, space, figure, passes):
    print(f"TM2.bR: {width} um line, neighbour at {space} um over {run} um")
    code, figures = measure(lines(TOPMETAL2, width, space, run, length=80.0, other_width=2.0))
    if figure is None:
        assert figures["wide_space_topmetal2_um"] is None
    else:
        assert figures["wide_space_topmetal2_um"] == pytest.approx(figure, abs=0.0005)
    assert (code == 0) == passes


def test_topmetal2_inside_inductor(measure):
    print("TM2.bR: a wide line under IND is no case")
    shapes = lines(TOPMETAL2, 5.5, 4.9, 60.0, length=80.0, other_width=2.0)
    code, figures = measure(shapes + [(IND, (-1.0, -1.0, 6.0, 81.0))])
    assert figures["wide_space_topmetal2_um"] is None
    assert code == 0


# inputs that cannot be measured

def test_missing_file(tmp_path, capsys):
    print("a missing GDS fails")
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "cannot run" in capsys.readouterr().out


def test_garbled_file(tmp_path, capsys):
    print("random bytes fail")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(np.random.default_rng(7).integers(0, 256, 4096, dtype=np.uint8).tobytes())
    assert rules.main([str(garbled)]) == 2
    assert "cannot run" in capsys.readouterr().out


def test_missing_cell(tmp_path, capsys):
    print("an unknown cell name fails")
    gds = draw(tmp_path / "case.gds", n_plus(0.0, 0.0, 1.0, 1.0))
    assert rules.main([str(gds), "--cell", "ota_core"]) == 2
    assert rules.main([str(gds), "--cell", "block"]) == 1


def test_empty_cell(tmp_path):
    print("a cell without shapes fails")
    gds = draw(tmp_path / "empty.gds", [])
    assert rules.main([str(gds)]) == 2


def test_command_line(tmp_path):
    print("the script runs from the shell and reports its figures")
    gds = draw(tmp_path / "case.gds", tie(-2.0, 0.0, -1.0, 2.0) + n_plus(0.0, 0.0, 12.0, 2.0)
               + lines(METAL2, 0.5, 0.3, 5.0))
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--cell", "block"],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0
    assert "lu_b_worst_um = 13.000" in result.stdout
    assert "wide_space_metal2_um = 0.300" in result.stdout
    assert "wide_space_topmetal2_um = none" in result.stdout

    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
