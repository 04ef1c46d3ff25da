"""Latch-up and wide-line space rules."""

import argparse
import sys
import time
from pathlib import Path

import klayout.db as db
import numpy as np

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_LIMIT = 20.0
LU_B_TOLERANCE = 0.001

# key, rule, layer name, layer, wider than, run above, space
WIDE_RULES = [
    ("wide_space_metal1_um", "M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("wide10_space_metal1_um", "M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES += [
        (f"wide_space_metal{number}_um", f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24),
        (f"wide10_space_metal{number}_um", f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("wide_space_topmetal2_um", "TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))

# Spaces are searched out to this many times the rule value. A rule with no
# case inside that reach prints none.
SEARCH_REACH = 5.0

POINTS_PER_CHUNK = 2_000_000


class RuleError(Exception):
    """The GDS cannot be measured."""


def say(text):
    print(f"rules: {text}", flush=True)


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    # pick the named cell or the only top cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} has no shapes")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def distances(points, segments):
    """Distance of each point (x, y) to the nearest segment (x1, y1, x2, y2)."""
    result = np.empty(len(points))
    step = max(1, POINTS_PER_CHUNK // max(1, len(segments)))
    x1, y1, x2, y2 = (segments[:, column] for column in range(4))
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    for start in range(0, len(points), step):
        px = points[start:start + step, 0:1]
        py = points[start:start + step, 1:2]
        t = np.clip(((px - x1) * dx + (py - y1) * dy) / length2, 0.0, 1.0)
        result[start:start + step] = np.hypot(px - x1 - t * dx, py - y1 - t * dy).min(axis=1)
    return result


def trapezoids(region, dbu):
    """Rows (y0, y1, left0, right0, left1, right1) in um, bottom edge then top edge."""
    rows = []
    for polygon in region.decompose_trapezoids_to_region().each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        bottom = min(y for _, y in points)
        top = max(y for _, y in points)
        low = [x for x, y in points if y == bottom]
        high = [x for x, y in points if y == top]
        rows.append((bottom, top, min(low), max(low), min(high), max(high)))
    return np.array(rows, dtype=float).reshape(-1, 6) * dbu


def outline(pieces):
    y0, y1, left0, right0, left1, right1 = pieces.T
    corners = np.stack([
        np.column_stack([left0, y0]), np.column_stack([right0, y0]),
        np.column_stack([right1, y1]), np.column_stack([left1, y1]),
    ], axis=1)
    centres = corners.mean(axis=1)
    radii = np.hypot(*(corners - centres[:, None, :]).transpose(2, 0, 1)).max(axis=1)
    return corners, centres, radii


def split(pieces):
    """Halve each trapezoid across its longer side."""
    y0, y1, left0, right0, left1, right1 = pieces.T
    middle_y = (y0 + y1) / 2
    middle_left = (left0 + left1) / 2
    middle_right = (right0 + right1) / 2
    lower = np.column_stack([y0, middle_y, left0, right0, middle_left, middle_right])
    upper = np.column_stack([middle_y, y1, middle_left, middle_right, left1, right1])

    centre0 = (left0 + right0) / 2
    centre1 = (left1 + right1) / 2
    west = np.column_stack([y0, y1, left0, centre0, left1, centre1])
    east = np.column_stack([y0, y1, centre0, right0, centre1, right1])

    tall = ((y1 - y0) > np.maximum(right0 - left0, right1 - left1))[:, None]
    return np.vstack([np.where(tall, lower, west), np.where(tall, upper, east)])


def near(segments, piece, reach):
    """Segments whose bounding box comes within reach of the piece."""
    y0, y1 = piece[0], piece[1]
    x0, x1 = min(piece[2], piece[4]), max(piece[3], piece[5])
    gap_x = np.maximum.reduce([
        np.minimum(segments[:, 0], segments[:, 2]) - x1,
        x0 - np.maximum(segments[:, 0], segments[:, 2]),
        np.zeros(len(segments)),
    ])
    gap_y = np.maximum.reduce([
        np.minimum(segments[:, 1], segments[:, 3]) - y1,
        y0 - np.maximum(segments[:, 1], segments[:, 3]),
        np.zeros(len(segments)),
    ])
    return segments[np.hypot(gap_x, gap_y) <= reach]


def farthest(pieces, segments):
    """Largest distance from any point of the pieces to the segments, and where.

    The distance to the ties changes no faster than the point moves, so no
    point of a piece lies farther than its centre's distance plus its radius.
    Pieces are halved until that bound is within LU_B_TOLERANCE of the best
    point found, and the figure is always taken at a real point.
    """
    # bound every piece from its corners and centre
    corners, centres, radii = outline(pieces)
    corner_distance = distances(corners.reshape(-1, 2), segments).reshape(-1, 4)
    centre_distance = distances(centres, segments)
    worst_piece, worst_corner = np.unravel_index(corner_distance.argmax(), corner_distance.shape)
    best = corner_distance[worst_piece, worst_corner]
    where = corners[worst_piece, worst_corner]
    bounds = centre_distance + radii

    # refine the pieces that could still hold the worst point
    for index in np.argsort(-bounds):
        if bounds[index] <= best + LU_B_TOLERANCE:
            break
        local = near(segments, pieces[index], bounds[index])
        stack = pieces[index:index + 1]
        for _ in range(200):
            stack = split(stack)
            corners, centres, radii = outline(stack)
            candidates = np.vstack([corners.reshape(-1, 2), centres])
            values = distances(candidates, local)
            top = values.argmax()
            if values[top] > best:
                best, where = values[top], candidates[top]
            keep = values[-len(stack):] + radii > best + LU_B_TOLERANCE
            stack = stack[keep]
            if not len(stack):
                break
        else:
            raise RuleError("LU.b search did not converge")
    return float(best), (float(where[0]), float(where[1]))


def lu_b(layout, cell):
    # N+ is Activ not covered by pSD or nSD:block with the gate areas kept,
    # and a substrate tie is Activ with pSD, both outside NWell and
    # PWell:block. The SG13G2 Layout Rules (section 4.2, derived layers) and
    # the kit's deck agree on this. The deck asks no contact of a tie, so
    # neither does this check.
    say("LU.b: N+ outside NWell against the substrate ties")
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    not_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    n_plus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) - not_pwell
    ties = (activ & psd) - not_pwell
    say(f"LU.b: {n_plus.count()} N+ areas, {ties.count()} substrate ties")

    if n_plus.is_empty():
        return None, None
    if ties.is_empty():
        return float("inf"), None

    # measure against the tie outlines
    dbu = layout.dbu
    segments = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in ties.edges().each()],
                        dtype=float) * dbu
    return farthest(trapezoids(n_plus, dbu), segments)


def wide_space(layout, cell, layer, width, run, space):
    # Every metal edge is measured against the wide part, as in the kit's
    # deck, but with shielding off, so that two wide lines facing each other
    # and the two arms of one polygon (a notch) are both found. The kit's deck
    # shields each metal edge with its own wide part and reports neither case
    # under Mn.e. It flags a notch only under Mn.b, below 0.21 um on Metal2.

    # open the metal by half the width
    dbu = layout.dbu
    metal = shapes(layout, cell, layer)
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if layer == (134, 0):
        wide -= shapes(layout, cell, IND)
    if wide.is_empty():
        return None, 0

    # find facing edges over the run
    pairs = metal.separation_check(wide, round(SEARCH_REACH * space / dbu), False, db.Metrics.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    if pairs.is_empty():
        return None, wide.count()
    return min(pair.distance() for pair in pairs.each()) * dbu, wide.count()


def figure(value):
    return "none" if value is None else f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line space rules of SG13G2 on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    # read the cell
    started = time.monotonic()
    say(f"reading {args.gds}")
    try:
        layout, cell = load(args.gds, args.cell)
        box = cell.dbbox()
        say(f"cell {cell.name}, {box.width():.2f} x {box.height():.2f} um")

        # check latch-up
        failures = []
        worst, where = lu_b(layout, cell)
        print(f"lu_b_worst_um = {figure(worst)}", flush=True)
        if where is not None:
            say(f"LU.b: worst point at ({where[0]:.3f}, {where[1]:.3f}) um")
        if worst is not None and worst > LU_B_LIMIT:
            failures.append(f"LU.b {figure(worst)} um above {LU_B_LIMIT} um")

        # check space beside wide lines
        for key, rule, name, layer, width, run, space in WIDE_RULES:
            worst, lines = wide_space(layout, cell, layer, width, run, space)
            say(f"{rule}: {lines} {name} areas wider than {width} um, run above {run} um, "
                f"searched to {SEARCH_REACH * space:.2f} um")
            print(f"{key} = {figure(worst)}", flush=True)
            if worst is not None and worst < space - 1e-9:
                failures.append(f"{rule} {figure(worst)} um below {space} um")
    except RuleError as error:
        say(f"cannot run: {error}")
        return 2

    # report the verdict
    say(f"done in {time.monotonic() - started:.1f} s")
    if failures:
        for failure in failures:
            say(f"violation: {failure}")
        say("FAIL")
        return 1
    say("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
