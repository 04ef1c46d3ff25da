# ota_core layout

import argparse
import os
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# wiring grid, nm
HALF_CUT = 95
WIRE = 200
TRACK_PITCH = 440
TRACK_SPACE = 300
DROP_SPACE = 460
TRUNK_SPACE = 500
PAIR_APART = 2000
BAR_HALF = 120
BAR_MIN = 420
LEVEL_PITCH = 600
ITEM_GAP = 1400
WELL_GAP = 4600
WELL_SPACE = 1800
DAC_PITCH = 810
CAP_GAP = 800

# Contact each gate of a differential pair on its own side of the diffusion, so that both halves see the same wiring.
SIDES = {"inp": -1, "inn": 1, "xota/gcp": -1, "xota/gcn": 1}


def nm(microns):
    return int(round(microns * 1000))


def snap(length):
    """The nearest point of the 5 nm drawing grid."""
    return int(round(length / 5)) * 5


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    return float(match[1]) * UNITS.get(match[2][:1], 1)


def size(microns):
    return f"{round(microns, 4):g}u"


# schematic

class Device:
    def __init__(self, name, model, nets, w, l, ng):
        self.name, self.model, self.nets = name, model, nets
        self.w, self.l, self.ng = w, l, ng

    @property
    def finger(self):
        return round(self.w / self.ng, 4)

    @property
    def d(self):
        return self.nets[0]

    @property
    def g(self):
        return self.nets[1]

    @property
    def s(self):
        return self.nets[2]

    @property
    def b(self):
        return self.nets[3]


def read_cells(*files):
    cells, current = {}, None
    for file in files:
        lines = []
        for raw in (ROOT / "cells" / file).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                current = cells[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0] == ".ends":
                current = None
            elif not words[0].startswith(".") and current is not None:
                params = dict(word.split("=", 1) for word in words if "=" in word)
                rest = [word for word in words[1:] if "=" not in word]
                current["elements"].append((words[0], rest[:-1], rest[-1], params))
    return cells


def flatten(cells, top):
    devices, loads = {}, []

    def walk(cell, prefix, nets):
        for name, nodes, model, params in cells[cell]["elements"]:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in cells:
                walk(model, prefix + name + "/", dict(zip(cells[model]["ports"], mapped)))
            elif model == "cparasitic":
                loads.append(prefix + name)
            else:
                times = int(value(params.get("m", "1")))
                devices[prefix + name] = Device(prefix + name, model, mapped, value(params["w"]) * 1e6 * times,
                                                value(params["l"]) * 1e6, int(params.get("ng", "1")) * times)

    walk(top, "", {port: port for port in cells[top]["ports"]})
    return devices, loads


# layout database

class Chip:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.pcells = {}
        self.fingers = []  # (model, width, length, strip, gate, strip, body)
        self.capacitors = []  # (top, bottom, area)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, level, x, y):
        self.box(f"via{level}", x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.pcells[key] is None:
                raise SystemExit(f"SG13_dev has no PCell {name}")
        return self.pcells[key]

    def place(self, cell, trans):
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.Text(text, x, y))
        self.top.shapes(self.layout.layer(number, 2)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))


# diffusions, with a net for each source or drain strip and a gate net for each finger

class Item:
    def __init__(self, model, width, length, strips, gates, body, dummies=()):
        assert len(strips) == len(gates) + 1
        self.model, self.width, self.length = model, width, length
        self.strips, self.gates, self.body, self.dummies = strips, gates, body, set(dummies)

    def build(self, chip):
        count = len(self.gates)
        self.cell = chip.pcell(self.model[-4:], w=size(self.width * count), l=size(self.length), ng=str(count))
        active = chip.shapes(self.cell, "activ")
        strips = [box for box in chip.shapes(self.cell, "m1") if box.bottom >= 0]
        poly = chip.shapes(self.cell, "poly")
        contacts = chip.shapes(self.cell, "cont")
        if len(active) != 1 or len(strips) != count + 1 or len(poly) != count:
            raise SystemExit(f"{self.model} w={self.width * count:g}u l={self.length:g}u ng={count}: "
                             f"the PCell drew {len(strips)} strips and {len(poly)} gates")
        if any(not any(strip.contains(contact.center()) for contact in contacts) for strip in strips):
            raise SystemExit(f"{self.model} with {self.width:g} um fingers: the PCell left a strip without contacts")
        self.extent, self.height = active[0].width(), active[0].height()
        self.strip_x = [box.center().x for box in strips]
        self.gate_x = [(box.left, box.right) for box in poly]
        self.poly_top = poly[0].top


def simple(device, rail):
    source, drain = (device.d, device.s) if device.d == rail else (device.s, device.d)
    strips = [source if n % 2 == 0 else drain for n in range(device.ng + 1)]
    return Item(device.model, device.finger, device.l, strips, [device.g] * device.ng, device.b)


def chain(first, second):
    """Two single-finger devices on a shared terminal, in one diffusion."""
    if not (first.ng == second.ng == 1 and (first.finger, first.l, first.b) == (second.finger, second.l, second.b)):
        raise SystemExit(f"{first.name} and {second.name} must be single fingers of one size to share a diffusion")
    shared = ({first.d, first.s} & {second.d, second.s}).pop()
    outer = [first.d if first.s == shared else first.s, second.d if second.s == shared else second.s]
    return Item(first.model, first.finger, first.l, [outer[0], shared, outer[1]], [first.g, second.g], first.b)


def merged(devices):
    first = devices[0]
    if any((one.nets, one.l, one.finger) != (first.nets, first.l, first.finger) for one in devices):
        raise SystemExit(f"{', '.join(one.name for one in devices)} must be equal to share a layout")
    return Device(first.name, first.model, first.nets, sum(one.w for one in devices), first.l, sum(one.ng for one in devices))


def interleave(left, right, pattern):
    """Two-finger units on a common source, each drain between its two fingers, a dummy at each end.

    A dummy has gate, source and drain on the common source, so that LVS drops it."""
    if (left.s, left.l, left.finger, left.b) != (right.s, right.l, right.finger, right.b):
        raise SystemExit(f"{left.name} and {right.name} must share source, size and body to be interleaved")
    source, devices = left.s, {"A": left, "B": right}
    strips, gates = [source, source], [source]
    for letter in pattern:
        strips += [devices[letter].d, source]
        gates += [devices[letter].g] * 2
    return Item(left.model, left.finger, left.l, strips + [source], gates + [source], left.b, (0, len(gates)))


def units(left, right, pattern):
    """Two-finger units with no common terminal, each in its own diffusion."""
    devices = {"A": left, "B": right}
    return [Item(one.model, one.finger, one.l, [one.s, one.d, one.s], [one.g] * 2, one.b)
            for one in (devices[letter] for letter in pattern)]


def abba(count):
    return "".join("ABBA"[n % 4] for n in range(count))


def alternate(count):
    """Alternating units, which look the same after a mirror that swaps the two halves of the differential path."""
    return "AB" * (count // 2)


def pairs_of(device):
    if device.ng % 2:
        raise SystemExit(f"{device.name} needs an even number of fingers for two-finger units")
    return device.ng


# rows of diffusions, each in its own cell, with taps below and gate contacts above

class Row:
    def __init__(self, kind, items):
        self.kind, self.items = kind, items

    def draw(self, chip, name):
        chip.cell = self.cell = chip.layout.create_cell(name)
        for item in self.items:
            item.build(chip)
        x = 0
        for n, item in enumerate(self.items):
            if n:
                x += WELL_GAP if item.body != self.items[n - 1].body else ITEM_GAP
            item.x = x
            x += item.extent
        for item in self.items:
            item.x -= snap(x / 2)
        self.m1, self.m2, self.drops, self.wells = [], [], [], []

        # place a tap for each body net
        segments = []
        for item in self.items:
            if segments and segments[-1][0] == item.body:
                segments[-1][1].append(item)
            else:
                segments.append((item.body, [item]))
        for body, members in segments:
            self.tap(chip, body, members[0].x - 900, members[-1].x + members[-1].extent + 900, max(one.height for one in members))

        # place the devices, then wire their gates
        for item in self.items:
            chip.place(item.cell, db.Trans(item.x, 0))
            self.sources_and_drains(chip, item)
        for item in self.items:
            self.gate_bars(chip, item)
            for n, gate in enumerate(item.gates):
                chip.fingers.append((item.model, item.width, item.length, item.strips[n], gate, item.strips[n + 1], item.body))
        self.top = max(rect[3] for rect in self.m1)
        self.bottom = -1360 if self.kind == "pmos" else -1160
        chip.cell = chip.top

    def tap(self, chip, body, left, right, height):
        chip.box("activ", left, -960, right, -600)
        chip.box("m1", left, -980, right, -580)
        self.m1.append((left, -980, right, -580, body))
        for x in range(left + 100, right - 259, 360):
            chip.box("cont", x, -860, x + 160, -700)
        if self.kind == "pmos":
            chip.box("nwell", left - 400, -1360, right + 400, height + 400)
            self.wells.append((body, left - 400, right + 400, height + 400))
        else:
            chip.box("psd", left - 200, -1160, right + 200, -400)
        for x in (left + 350, right - 350):
            chip.via(1, x, -780)
            self.drop(x, -780, body)

    def drop(self, x, y, net):
        self.m2.append((x, net))
        self.drops.append((x, y - 145, net))

    def free(self, x, net):
        return all(abs(x - other) >= DROP_SPACE or net == name for other, name in self.m2)

    def clear(self, rect, net):
        return all(name == net or rect[0] - other[2] >= 200 or other[0] - rect[2] >= 200 or rect[1] - other[3] >= 200
                   or other[1] - rect[3] >= 200 for *other, name in self.m1)

    def sources_and_drains(self, chip, item):
        for x, net in zip(item.strip_x, item.strips):
            x += item.x
            self.m1.append((x - 80, 0, x + 80, item.height, net))
            if net == item.body:
                chip.box("m1", x - 80, -600, x + 80, 0)
                continue
            top = item.height
            chip.box("m1", x - 105, top - 300, x + 105, top + 150)
            self.m1.append((x - 105, top - 300, x + 105, top + 150, net))
            chip.via(1, x, top - 75)
            self.drop(x, top - 75, net)

    def gate_bars(self, chip, item):
        centres = [item.x + snap((left + right) / 2) for left, right in item.gate_x]
        bars = [{"net": item.gates[n], "fingers": [n], "level": 0, "tie": 0 if n == 0 else len(item.gates)}
                for n in sorted(item.dummies)]
        nets = defaultdict(list)
        for n, net in enumerate(item.gates):
            if n not in item.dummies:
                nets[net].append(n)
        placed = defaultdict(list)
        for net, fingers in sorted(nets.items(), key=lambda pair: (pair[1][0], pair[0])):
            span = (centres[fingers[0]] - 450, centres[fingers[-1]] + 450)
            level = 1 if item.dummies else 0
            while any(span[0] < other[1] and other[0] < span[1] for other in placed[level]):
                level += 1
            placed[level].append(span)
            bars.append({"net": net, "fingers": fingers, "level": level, "tie": None})
        for bar in bars:
            self.gate_bar(chip, item, bar, centres)

    def gate_bar(self, chip, item, bar, centres):
        net = bar["net"]
        y = item.height + 530 + bar["level"] * LEVEL_PITCH
        for n in bar["fingers"]:
            left, right = (item.x + edge for edge in item.gate_x[n])
            chip.box("poly", left, item.poly_top - 10, right, y + 150)
            if right - left < 300:
                chip.box("poly", centres[n] - 150, y - 150, centres[n] + 150, y + 150)
            chip.box("cont", centres[n] - 80, y - 80, centres[n] + 80, y + 80)
        low, high = centres[bar["fingers"][0]] - 130, centres[bar["fingers"][-1]] + 130
        if bar["tie"] is not None:
            x = item.x + item.strip_x[bar["tie"]]
            low, high = min(low, x - 80), max(high, x + 80)
            chip.box("m1", x - 80, item.height, x + 80, y)
            self.m1.append((x - 80, item.height, x + 80, y, net))
        else:
            x = self.gate_contact(item, bar, centres, low, high, y, net)
            low, high = stretched(min(low, x - 145), max(high, x + 145))
            chip.via(1, x, y)
            self.drop(x, y, net)
        chip.box("m1", low, y - BAR_HALF, high, y + BAR_HALF)
        self.m1.append((low, y - BAR_HALF, high, y + BAR_HALF, net))

    def gate_contact(self, item, bar, centres, low, high, y, net):
        """Where a gate bar's via goes up to the channel. Over a finger or a rail strip if there is room, else past the bar's end."""
        middle = (low + high) // 2
        side = SIDES.get(net, 0)
        candidates = [centres[n] for n in bar["fingers"]]
        candidates += [item.x + x for x, strip in zip(item.strip_x, item.strips) if strip == item.body and low < item.x + x < high]
        candidates += [low + 130 - step for step in range(460, 1600, 70)] + [high - 130 + step for step in range(460, 1600, 70)]
        for x in sorted(candidates, key=lambda x: ((x - middle) * side < 0, abs(x - middle), abs(x), x)):
            rect = (*stretched(min(low, x - 145), max(high, x + 145)), y)
            if self.free(x, net) and self.clear((rect[0], y - BAR_HALF, rect[1], y + BAR_HALF), net):
                return x
        raise SystemExit(f"no room for the gate contact of {net}")


def stretched(low, high):
    """A bar long enough for the minimum Metal1 area."""
    if high - low >= BAR_MIN:
        return low, high
    middle = snap((low + high) / 2)
    return middle - BAR_MIN // 2, middle + BAR_MIN // 2


# the trim DAC's unit fingers, turned so that one poly sheet is their common gate

class Array:
    def __init__(self, model, width, length, drains, gate, rail):
        self.model, self.width, self.length = model, width, length
        self.drains, self.gate, self.rail = drains, gate, rail

    def draw(self, chip, name):
        chip.cell = self.cell = chip.layout.create_cell(name)
        finger = chip.pcell(self.model[-4:], w=size(self.width), l=size(self.length), ng="1")
        active, = chip.shapes(finger, "activ")
        bottom, top = [box for box in chip.shapes(finger, "m1") if box.bottom >= 0]
        poly, = chip.shapes(finger, "poly")
        span, width = active.width(), active.height()
        pitch = max(DAC_PITCH, width + 210)
        count = len(self.drains)
        x0 = -snap(((count - 1) * pitch + width) / 2)
        x1 = x0 + (count - 1) * pitch + width
        self.drops = []

        # draw the rail, tap and well
        chip.box("nwell", x0 - 1600, -1400, x1 + 1600, span + 500)
        self.wells = [(self.rail, x0 - 1600, x1 + 1600, span + 500)]
        chip.box("activ", x0 - 1000, -900, x1 + 1000, -500)
        chip.box("m1", x0 - 1200, -1000, x1 + 1200, -150)
        for x in range(x0 - 900, x1 + 741, 360):
            chip.box("cont", x, -780, x + 160, -620)
        for x in (x0 - 900, x1 + 900):
            chip.via(1, x, -575)
            self.drops.append((x, -575 - 145, self.rail))

        # place the fingers on one gate, contacted along the straps of the dummies at both ends
        # The dummies have gate, source and drain on iref, so that LVS drops them.
        chip.box("poly", x0 - 500, poly.left, x1 + 500, poly.right)
        drain_y = top.center().x
        for n, drain in enumerate(self.drains):
            x = x0 + n * pitch
            chip.place(finger, db.Trans(db.Trans.R90, x + width, 0))
            chip.box("m1", x, drain_y - 105, x + width, drain_y + 105)
            chip.via(1, x + width // 2, drain_y)
            self.drops.append((x + width // 2, drain_y - 145, drain))
            dummy = n in (0, count - 1)
            if not dummy:
                chip.box("m1", x, -150, x + width, bottom.right)
            else:
                strap = (x - 420, x - 160) if n == 0 else (x + width + 160, x + width + 420)
                chip.box("m1", strap[0], bottom.left, strap[1], drain_y + 105)
                chip.box("m1", min(strap[0], x), bottom.left, max(strap[1], x + width), bottom.right)
                chip.box("m1", min(strap[0], x), drain_y - 105, max(strap[1], x + width), drain_y + 105)
                middle = (strap[0] + strap[1]) // 2
                for y in range(poly.left + 400, poly.right - 400, 1000):
                    chip.box("cont", middle - 80, y, middle + 80, y + 160)
            source = self.gate if dummy else self.rail
            chip.fingers.append((self.model, self.width, self.length, source, self.gate, drain, self.rail))
        self.top, self.bottom = drain_y + 105, -1400
        chip.cell = chip.top


def spread(counts):
    """The DAC's finger order. Units with an odd count go to the centre, the rest in mirrored pairs spread evenly."""
    total = sum(counts.values())
    order = sorted(range(total), key=lambda n: (abs(2 * n - total + 1), n))
    slots = [None] * total
    left = dict(counts)
    for name, position in zip(sorted((name for name in counts if counts[name] % 2), key=lambda name: (-counts[name], name)), order):
        slots[position] = name
        left[name] -= 1
    free = [n for n in order if slots[n] is None]
    pairs = [(n, total - 1 - n) for n in free if n < total - 1 - n and slots[total - 1 - n] is None]
    wanted = sorted(((k + 0.5) / (left[name] // 2), name) for name in left for k in range(left[name] // 2))
    for (near, far), (_, name) in zip(pairs, wanted):
        slots[near] = slots[far] = name
        left[name] -= 2
    for n in [n for n in free if slots[n] is None]:
        name = max(left, key=lambda key: (left[key], key))
        slots[n] = name
        left[name] -= 1
    assert not any(left.values())
    return slots


# MIM capacitors in two pairs, one on each side of the CMFB rows, each top plate brought down to a Metal5 island

class Capacitors:
    def __init__(self, devices):
        self.devices = devices

    def draw(self, chip, name, opening):
        chip.cell = self.cell = chip.layout.create_cell(name)
        w, l = nm(self.devices[0].w), nm(self.devices[0].l)
        if any((nm(one.w), nm(one.l)) != (w, l) for one in self.devices):
            raise SystemExit("the CMFB capacitors must be of one size")
        pitch = w + 1200 + CAP_GAP
        half = len(self.devices) // 2
        inner = snap(opening / 2) + 600
        places = [-inner - w - (half - 1 - n) * pitch for n in range(half)] + [inner + n * pitch for n in range(half)]
        self.points = []
        for n, (device, x) in enumerate(zip(self.devices, places)):
            top, bottom = device.nets[:2]
            chip.place(chip.pcell("cmim", w=size(device.w), l=size(device.l)), db.Trans(x, 0))
            chip.capacitors.append((top, bottom, device.w * device.l))
            centre = x + w // 2
            chip.box("tm1", centre - 820, -2280, centre + 820, 0)
            chip.box("topvia1", centre - 210, -1860, centre + 210, -1440)
            chip.box("m5", centre - 800, -2900, centre + 800, -1200)
            chip.via(4, centre, -2550)
            self.points.append((centre, -2550, top))
            if n in (half - 1, half) and self.devices[half - 1].nets[1] == self.devices[half].nets[1]:
                continue
            plate = centre + (2000 if centre < 0 else -2000)
            chip.via(4, plate, -300)
            self.points.append((plate, -300, bottom))

        # the two middle capacitors share a bottom plate, joined across the opening
        shared = self.devices[half - 1].nets[1]
        if shared == self.devices[half].nets[1]:
            chip.box("m5", -inner - 600, -600, inner + 600, 1400)
            chip.via(4, 0, -300)
            self.points.append((0, -300, shared))
        self.bottom = -2900
        chip.cell = chip.top


# assembly, with a channel of Metal3 tracks above each row and Metal4 trunks between the channels

def trunks_for(places, pairs):
    """Metal4 columns as [net, x, first row, last row]. A capacitor's plate has its own column up to the first row of its net."""
    rows = {net: sorted({row for row, _ in where if row >= 0}) for net, where in places.items()}
    trunks, taken = [], []

    def free(x, low, high):
        return all(abs(x - other) >= TRUNK_SPACE or high < other_low or other_high < low for other, other_low, other_high in taken)

    def take(net, x, low, high):
        trunks.append([net, x, low, high])
        taken.append((x, low, high))

    def median(net):
        xs = sorted(x for row, x in places[net] if row >= 0)
        return xs[len(xs) // 2]

    for net, where in sorted(places.items()):
        for row, x in where:
            if row < 0:
                if not free(x, -1, rows[net][0]):
                    raise SystemExit(f"the column of {net} at its capacitor collides with another")
                take(net, x, -1, rows[net][0])
    needed = sorted((net for net in rows if len(rows[net]) > 1), key=lambda net: (rows[net][0] - rows[net][-1], net))
    done = set()
    for net in needed:
        if net in done:
            continue
        partner = next((b if a == net else a for a, b in pairs if net in (a, b)), None)
        low, high = rows[net][0], rows[net][-1]
        if partner in needed:
            other = rows[partner][0], rows[partner][-1]
            start = snap((median(net) - median(partner)) / 2)
            x = next(x for step in range(0, 100000, 100) for x in (start + step, start - step)
                     if abs(x) >= PAIR_APART // 2 and free(x, low, high) and free(-x, *other))
            take(net, x, low, high)
            take(partner, -x, *other)
            done |= {net, partner}
        else:
            start = snap(median(net))
            take(net, next(x for step in range(0, 100000, 100) for x in (start + step, start - step) if free(x, low, high)), low, high)
            done.add(net)
    return trunks


def ordered(tracks, spans, pairs):
    """Track order for a channel, with the tracks of each pair mirrored about a supply or the longest other track.

    Pairs come in order of importance, and the first of them lies next to the middle track."""
    count = max(tracks.values()) + 1
    groups = [[net for net, track in tracks.items() if track == n] for n in range(count)]
    links, sides = {}, []
    for a, b in pairs:
        if a in tracks and b in tracks and tracks[a] != tracks[b] and not {tracks[a], tracks[b]} & links.keys():
            links[tracks[a]], links[tracks[b]] = tracks[b], tracks[a]
            sides.insert(0, tracks[a])
    singles = sorted((n for n in range(count) if n not in links),
                     key=lambda n: (not {"vdd", "vss"} & set(groups[n]), -max(spans[net][1] - spans[net][0] for net in groups[n]), n))
    middle, rest = singles[:1], singles[1:]
    order = rest[len(rest) // 2:] + sides + middle + [links[n] for n in reversed(sides)] + rest[:len(rest) // 2]
    return {net: k for k, n in enumerate(order) for net in groups[n]}


def pack(spans):
    """Left-edge channel routing, in which nets whose spans do not overlap share a track."""
    ends, tracks = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda pair: (pair[1][0], pair[0])):
        track = next((n for n, end in enumerate(ends) if end + TRACK_SPACE <= low), len(ends))
        if track == len(ends):
            ends.append(high)
        ends[track] = high
        tracks[net] = track
    return tracks


def assemble(chip, rows, caps, pairs, ports):
    for n, row in enumerate(rows):
        row.draw(chip, f"row{n + 1}")
    caps.draw(chip, "cmfb_caps", max(row.cell.bbox().width() for row in rows[:2]) + 2 * ITEM_GAP)

    # choose the trunk columns from the rows each net reaches
    places = defaultdict(list)
    for n, row in enumerate(rows):
        for x, _, net in row.drops:
            places[net].append((n, x))
    for x, _, net in caps.points:
        places[net].append((-1, x))
    trunks = trunks_for(places, pairs)

    # pack the tracks of each channel
    channels = []
    for n, row in enumerate(rows):
        xs = defaultdict(list)
        for x, _, net in row.drops:
            xs[net].append(x)
        spans = {}
        for net, group in xs.items():
            ends = group + [x for name, x, low, high in trunks if name == net and low <= n <= high]
            low, high = min(ends) - 250, max(ends) + 250
            if high - low < 800:
                low, high = snap((low + high) / 2) - 400, snap((low + high) / 2) + 400
            spans[net] = (low, high)
        channels.append((ordered(pack(spans), spans, pairs), spans))

    # stack the rows, each with its channel above
    cap_y = rows[0].bottom - caps.bottom
    chip.place(caps.cell, db.Trans(0, cap_y))
    y, wells, ys, track_y = 0, [], [], {}
    for n, (row, (tracks, spans)) in enumerate(zip(rows, channels)):
        if n:
            y -= row.bottom
            for net, left, right, top in row.wells:
                for other, other_left, other_right, other_top in wells:
                    if net != other and left < other_right and other_left < right:
                        y = max(y, other_top + WELL_SPACE - row.bottom)
        chip.place(row.cell, db.Trans(0, y))
        ys.append(y)
        wells = [(net, left, right, y + top) for net, left, right, top in row.wells]
        base = y + row.top + 550
        for net, track in tracks.items():
            track_y[n, net] = base + track * TRACK_PITCH
        y = base + (max(tracks.values()) + 1) * TRACK_PITCH + 500

    # draw the drops, tracks and trunks
    for n, row in enumerate(rows):
        for x, bottom, net in row.drops:
            top = track_y[n, net]
            chip.box("m2", x - WIRE // 2, ys[n] + bottom, x + WIRE // 2, top + 145)
            chip.via(2, x, top)
        for net, (low, high) in channels[n][1].items():
            chip.box("m3", low, track_y[n, net] - WIRE // 2, high, track_y[n, net] + WIRE // 2)
    for net, x, low, high in trunks:
        heights = [track_y[n, net] for n in range(max(low, 0), high + 1) if (n, net) in track_y]
        for y in heights:
            chip.via(3, x, y)
        if low < 0:
            heights += [cap_y + y for point_x, y, name in caps.points if name == net and point_x == x]
        low, high = min(heights) - 145, max(heights) + 145
        if high - low < 800:
            low, high = snap((low + high) / 2) - 400, snap((low + high) / 2) + 400
        chip.box("m4", x - WIRE // 2, low, x + WIRE // 2, high)

    # label each port once, on its first track
    for port in ports:
        rows_of = sorted(n for n, net in track_y if net == port)
        if not rows_of:
            raise SystemExit(f"the port {port} reaches no track")
        low, high = channels[rows_of[0]][1][port]
        chip.label("m3", port, snap((low + high) / 2), track_y[rows_of[0], port])
    return trunks


# floorplan, bottom to top

def floorplan(devices):
    ota = {name[5:]: device for name, device in devices.items() if name.startswith("xota/")}
    dac = {name[5:]: device for name, device in devices.items() if name.startswith("xdac/")}

    def buffers(cell, names, kind):
        rail = "vss" if kind == "n" else "vdd"
        return [simple(cell[f"{name}/x{part}/xm{kind}"], rail) for name in names for part in (1, 2)]

    def switches(kind):
        return [chain(ota[f"xs{a}{kind}"], ota[f"xs{b}{kind}"]) for a, b in ((1, 5), (2, 6), (4, 8), (3, 7))]

    def steering(bits):
        return [chain(dac["xhl"], dac["xhd"]) if bit == "h" else chain(dac[f"xl{bit}"], dac[f"xr{bit}"]) for bit in bits]

    # trim DAC mirror, with the reference, the binary units and the half-step unit in one row of fingers
    mirror = {name: dac[name] for name in ["xref", *(f"xu{n}" for n in range(6)), "xh"]}
    reference = mirror["xref"]
    if any((one.finger, one.l, one.g, one.s, one.b) != (reference.finger, reference.l, reference.g, reference.s, reference.b)
           for one in mirror.values()):
        raise SystemExit("the DAC's reference and units must share finger width, length, gate, source and body")
    order = spread({name: one.ng for name, one in mirror.items()})
    drains = [reference.g] + [mirror[name].d for name in order] + [reference.g]

    # input quad, ABBA over BAAB, each side cut into two-finger units
    sides = [merged([one for one in ota.values() if one.g == gate]) for gate in ("inp", "inn")]
    if sides[0].ng % 4:
        raise SystemExit("the input pair needs a multiple of four fingers a side for the quad")
    quad = abba(sides[0].ng)
    bits = [*range(6), "h"]

    # cascodes as two-finger units, alternating so that both outputs see the same wiring
    cascodes = units(ota["xp3"], ota["xp4"], alternate(pairs_of(ota["xp3"])))

    rows = [
        Row("nmos", buffers(ota, ["xb1"], "n") + switches("n") + buffers(ota, ["xb2"], "n")[::-1]),
        Row("pmos", buffers(ota, ["xb1"], "p") + switches("p") + buffers(ota, ["xb2"], "p")[::-1]),
        Row("pmos", cascodes[:len(cascodes) // 2] + [interleave(ota["xp1"], ota["xp2"], abba(pairs_of(ota["xp1"])))]
            + cascodes[len(cascodes) // 2:]),
        Row("nmos", [simple(ota["xl1"], "vss")] + units(ota["xn3"], ota["xn4"], alternate(pairs_of(ota["xn3"])))
            + [simple(ota["xl2"], "vss")]),
        Row("nmos", [interleave(ota["xn1"], ota["xn2"], abba(pairs_of(ota["xn1"])))]),
        Row("pmos", [interleave(*sides, quad[len(quad) // 2:].translate(str.maketrans("AB", "BA")))]),
        Row("pmos", [interleave(*sides, quad[:len(quad) // 2])]),
        Row("pmos", [simple(ota["xtail"], "vdd")] + steering([0, 1, 2, "h"]) + [simple(ota["xlv"], ota["xlv"].b),
            chain(ota["xa1"], ota["xa2"])] + steering([3, 4, 5]) + [simple(ota["xvs"], "vdd")]),
        Row("pmos", buffers(dac, [f"xb{bit}" for bit in bits], "p")),
        Row("nmos", buffers(dac, [f"xb{bit}" for bit in bits], "n")),
        Array(reference.model, reference.finger, reference.l, drains, reference.g, reference.s),
    ]
    caps = Capacitors([ota[name] for name in ("xcs1", "xcc1", "xcc2", "xcs2")])
    pairs = [("foldp", "foldn"), ("outp", "outn"), ("inp", "inn"), ("xota/gcp", "xota/gcn"), ("xota/topp", "xota/topn"),
             ("xota/sp1", "xota/sn1"), ("xota/sp2", "xota/sn2"), ("xota/p1", "xota/p2"), ("xota/p1b", "xota/p2b"), ("c1", "c2")]
    return rows, caps, pairs


def check(chip, devices):
    """The drawn fingers, merged as LVS merges them, against the schematic."""
    drawn, wanted = Counter(), Counter()
    for model, width, length, one, gate, other, body in chip.fingers:
        if not one == other == gate:
            drawn[model, round(length, 4), frozenset((one, other)), gate, body] += width
    for top, bottom, area in chip.capacitors:
        drawn["cap_cmim", top, bottom] += area
    for device in devices.values():
        if device.model != "cap_cmim" and device.d == device.g == device.s:
            continue
        if device.model == "cap_cmim":
            wanted[device.model, device.d, device.g] += device.w * device.l
        else:
            wanted[device.model, round(device.l, 4), frozenset((device.d, device.s)), device.g, device.b] += device.w
    wrong = sorted((key for key in drawn.keys() | wanted.keys() if abs(drawn[key] - wanted[key]) > 1e-6), key=str)
    for key in wrong:
        print(f"  {key}: drawn {drawn[key]:g}, schematic {wanted[key]:g}")
    if wrong:
        raise SystemExit("the drawn devices differ from the schematic")
    print(f"self-check: {len(wanted)} merged devices agree with the schematic")


def picture(path, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 900)


def main():
    parser = argparse.ArgumentParser(description="Draw ota_core from its netlists.")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/ota_core.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()

    # read the netlists
    cells = read_cells("gates.spice", "ota.spice", "trim_dac.spice", "ota_core.spice")
    devices, loads = flatten(cells, "ota_core")
    print(f"schematic: {len(devices)} devices" + (f", {len(loads)} wire loads left out" if loads else ""))
    sizes = [f"{name} {one.w:g}/{one.l:g}" + (f" ng={one.ng}" if one.model != "cap_cmim" else "")
             for name, one in devices.items() if "/x1/" not in name and "/x2/" not in name]
    for start in range(0, len(sizes), 4):
        print("  " + "   ".join(f"{text:28s}" for text in sizes[start:start + 4]).rstrip())

    # draw, route and check
    chip = Chip("ota_core")
    rows, caps, pairs = floorplan(devices)
    assemble(chip, rows, caps, pairs, cells["ota_core"]["ports"])
    check(chip, devices)
    box = chip.top.bbox()
    print(f"ota_core: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {box.area() / 1e6:.0f} um2")

    # write the GDS without time stamps, so that a rerun gives the same file
    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    chip.layout.write(str(gds), options)
    print(f"wrote {gds}")
    if args.png:
        picture(gds, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
