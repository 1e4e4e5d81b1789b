import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuit/shaper.spice"
OUTPUT = ROOT / "build/layout/shaper.gds"

NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON = (66, 20), (66, 13), (66, 44)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC, RPM = (89, 44), (93, 44), (94, 20), (95, 20), (86, 20)
MET1_LABEL, MET1_PIN = (68, 5), (68, 16)

ROW_WIDTH = 92.0
STRAP_PITCH = 1.0
GROUP_GAP = 2.0
TRACK_PITCH = 0.5
RAIL_PITCH = 0.45
RES_SEGMENT = 62.0

# placement table, one group an entry, placed left to right and wrapped into rows
PLACEMENT = [
    # pole-zero copies, stage 1 and its replica
    ("array", "XMPZ1", "XMPZ2", "XMPZ3", "XMPZ4", "XMPZ5"),
    ("pair", "XMS1", "XMS2"),
    ("pair", "XMS3", "XMS4"),
    ("pair", "XMR1", "XMR2"),
    ("pair", "XMR3", "XMR4"),
    ("each", "XMS5", "XMR5"),
    ("each", "XMS6", "XMR6"),
    # bias
    ("each", "XMBQ", "XMBQN", "XMBN", "XMBNN"),
    ("each", "XMBQP", "XMBNP"),
    # biquad 1, ota a
    ("centroid", "XMA1", "XMA2"),
    ("pair", "XMA5", "XMA6"),
    ("resistors", "XRA", "XRA5", "XRA6"),
    ("each", "XMA3", "XMA4"),
    # biquad 1, ota d
    ("pair", "XMD1", "XMD2"),
    ("resistors", "XRD1", "XRD2"),
    ("pair", "XMD5", "XMD6"),
    ("each", "XMD3", "XMD4"),
    # biquad 1, ota b
    ("pair", "XMB1", "XMB2"),
    ("resistors", "XRB1", "XRB2"),
    ("pair", "XMB5", "XMB6"),
    ("each", "XMB3", "XMB4"),
    # biquad 1, ota c
    ("pair", "XMC1", "XMC2"),
    ("resistors", "XRC1", "XRC2"),
    ("pair", "XMC5", "XMC6"),
    ("each", "XMC3", "XMC4"),
    # biquad 2, ota e
    ("pair", "XME1", "XME2"),
    ("resistors", "XRE1", "XRE2"),
    ("pair", "XME5", "XME6"),
    ("each", "XME3", "XME4"),
    # biquad 2, ota h
    ("pair", "XMH1", "XMH2"),
    ("resistors", "XRH1", "XRH2"),
    ("pair", "XMH5", "XMH6"),
    ("each", "XMH3", "XMH4"),
    # biquad 2, ota f
    ("pair", "XMF1", "XMF2"),
    ("resistors", "XRF1", "XRF2"),
    ("pair", "XMF5", "XMF6"),
    ("each", "XMF3", "XMF4"),
    # biquad 2, ota g
    ("pair", "XMG1", "XMG2"),
    ("resistors", "XRG1", "XRG2"),
    ("pair", "XMG5", "XMG6"),
    ("each", "XMG3", "XMG4"),
    # stage 1 and replica resistors, the long ones in one tall row
    ("resistors", "XRSZ", "XRRZ"),
    ("resistors", "XRS3", "XRS4", "XRR3", "XRR4", "XRS", "XRDT", "XRDB", "XRRT", "XRRB"),
]

# capacitor shelves over the devices, bottom first and left to right. A tuple is the pole-zero array of cf units.
CAPACITORS = [
    ("XC1",),
    ("XC2",),
    ("XC4",),
    ("XCRC", ("XCPZ1", "XCPZ2", "XCPZ3", "XCPZ4", "XCPZ5"), "XCSC"),
    ("XCRF", "XCS", "XC3"),
]

PORTS = ["vdd", "vss", "csa", "vrep", "vgf", "vcm", "ibn", "ibq", "bq2"]


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    @property
    def kind(self):
        for key, kind in (("nfet_01v8", "n"), ("pfet_01v8", "p"), ("res_high_po", "r"), ("cap_mim_m3_1", "c")):
            if self.model == f"sky130_fd_pr__{key}":
                return kind
        sys.exit(f"shaper.py: {self.name} uses {self.model}, which the layout cannot draw")

    def get(self, key, default=None):
        if key in self.params:
            return float(self.params[key])
        if default is None:
            sys.exit(f"shaper.py: {self.name} has no {key}")
        return default


def read_schematic(path, top="shaper"):
    lines, inside, ports, devices = [], False, [], {}
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == top:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            if not words[0].upper().startswith("X"):
                sys.exit(f"shaper.py: {words[0]} is no kit device, and the layout cannot draw it")
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = Device(words[0], plain[:-1], plain[-1], params)
    if not ports:
        sys.exit(f"shaper.py: no subcircuit {top} in {path}")
    return ports, devices


class Island:
    """One drawn piece: its shapes go into the cell, its stubs are routed up to the row's channel."""

    def __init__(self, width, height):
        self.width, self.height, self.stubs = width, height, []


def box(cell, layer, x0, y0, x1, y1):
    left, bottom = snap(x0), snap(y0)
    corner = (left + snap(x1 - x0), bottom + snap(y1 - y0))
    cell.add(gdstk.rectangle((left, bottom), corner, layer=layer[0], datatype=layer[1]))


def cuts(start, end, size, pitch):
    count = max(1, int((end - start - size) / pitch + 1e-9) + 1)
    first = snap(start + (end - start - size - (count - 1) * pitch) / 2)
    return [first + i * pitch for i in range(count)]


# devices

def mos(cell, x, y, fingers, width, length, nets, kind):
    """Fingers share diffusion, with sources on the even columns and the gate contact at the right end."""
    drain, gate, source = nets
    # a finger width off the 5 nm grid would put the cuts and their li on different grid points
    x, y, width = snap(x), snap(y), snap(width)
    pitch = length + 0.29
    columns = [x + 0.145 + c * pitch for c in range(fingers + 1)]
    right = columns[-1] + 0.145
    box(cell, DIFF, x, y, right, y + width)
    box(cell, NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    island = Island(0, width + 0.47)
    for c, xc in enumerate(columns):
        for yc in cuts(y + 0.06, y + width - 0.06, 0.17, 0.34):
            box(cell, LICON, xc - 0.085, yc, xc + 0.085, yc + 0.17)
        low, high = y + 0.06 - 0.08, y + width - 0.06 + 0.08
        if high - low < 0.35:
            low, high = snap(y + width / 2 - 0.175), snap(y + width / 2 - 0.175) + 0.35
        box(cell, LI, xc - 0.085, low, xc + 0.085, high)
        marks = cuts(low, high, 0.17, 0.36)
        for yc in marks:
            box(cell, MCON, xc - 0.085, yc, xc + 0.085, yc + 0.17)
        box(cell, MET1, xc - 0.13, marks[0] - 0.06, xc + 0.13, marks[-1] + 0.23)
        island.stubs.append((xc, marks[-1] + 0.23, source if c % 2 == 0 else drain))
    contact = columns[-1] + 0.45
    for f in range(fingers):
        box(cell, POLY, columns[f] + 0.145, y - 0.15, columns[f] + 0.145 + length, y + width + 0.45)
    box(cell, POLY, columns[0] + 0.145, y + width + 0.12, contact + 0.165, y + width + 0.45)
    box(cell, LICON, contact - 0.085, y + width + 0.2, contact + 0.085, y + width + 0.37)
    box(cell, NPC, contact - 0.185, y + width + 0.1, contact + 0.185, y + width + 0.47)
    box(cell, LI, contact - 0.165, y + width + 0.2, contact + 0.165, y + width + 0.37)
    box(cell, MCON, contact - 0.085, y + width + 0.2, contact + 0.085, y + width + 0.37)
    box(cell, MET1, contact - 0.13, y + width + 0.14, contact + 0.13, y + width + 0.43)
    island.stubs.append((contact, y + width + 0.43, gate))
    island.width = contact + 0.185 - x
    return island


def resistor(cell, x, y, width, lengths, nets):
    """res_high_po in straight segments joined in series by first metal; both ends come out at the top when it can."""
    first, second = nets
    island = Island(0, 0)
    heads = []
    for i, length in enumerate(lengths):
        left = x + i * (width + 1.3)
        top = y + 4.16 + length
        box(cell, POLY, left, y, left + width, top)
        box(cell, POLYRES, left, y + 2.08, left + width, y + 2.08 + length)
        box(cell, RPM, left - 0.2, y - 0.2, left + width + 0.2, top + 0.2)
        box(cell, NPC, left - 0.095, y - 0.095, left + width + 0.095, top + 0.095)
        box(cell, PSDM, left - 0.2, y - 0.2, left + width + 0.2, top + 0.2)
        slots = cuts(left + 0.155, left + width - 0.155, 0.19, 0.38)
        for base in (y + 0.08, y + 2.08 + length):
            for xs in slots:
                box(cell, LICON, xs, base, xs + 0.19, base + 2.0)
            box(cell, LI, left, base - 0.08, left + width, base + 2.08)
            for xm in cuts(left + 0.11, left + width - 0.11, 0.17, 0.36):
                for ym in cuts(base, base + 2.0, 0.17, 0.36):
                    box(cell, MCON, xm, ym, xm + 0.17, ym + 0.17)
            box(cell, MET1, left + 0.05, base - 0.03, left + width - 0.05, base + 2.03)
        heads.append((left, top))
        island.height = max(island.height, top - y + 0.2)
    count = len(lengths)
    for i in range(count - 1):
        left = heads[i][0]
        if i % 2 == 0:
            box(cell, MET1, left + 0.05, y + 0.05, heads[i + 1][0] + width - 0.05, y + 0.5)
        else:
            top = heads[i][1]
            box(cell, MET1, left + 0.05, top - 2.11, heads[i + 1][0] + width - 0.05, top - 1.66)
    island.stubs.append((heads[0][0] + width / 2, heads[0][1] - 0.05, first))
    last, top = heads[-1]
    if count % 2 == 0:
        island.stubs.append((last + width / 2, top - 0.05, second))
        island.width = last + width + 0.2 - x
    else:
        box(cell, MET1, last + 0.05, y + 0.05, last + width + 0.53, y + 0.5)
        island.stubs.append((last + width + 0.4, y + 0.5, second))
        island.width = last + width + 0.53 - x
    return island


def mim_unit(cell, x, y, size):
    """One cap_mim_m3_1 top plate: capm, its via3 field and its met4. The csa's cf uses the same unit."""
    box(cell, CAPM, x, y, x + size, y + size)
    box(cell, MET4, x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    for xv in cuts(x + 0.34, x + size - 0.34, 0.2, 1.2):
        for yv in cuts(y + 0.34, y + size - 0.34, 0.2, 1.2):
            box(cell, VIA3, xv, yv, xv + 0.2, yv + 0.2)


def mim_array(cell, x, y, size, count, columns, nets):
    """count units on one bottom plate under one met4 top plate; both plates come out at the bottom."""
    top_net, bottom_net = nets
    columns = min(columns, count)
    rows = math.ceil(count / columns)
    pitch = size + 1.0
    width, height = columns * pitch - 1.0 + 0.6, rows * pitch - 1.0 + 1.5
    box(cell, MET3, x, y, x + width, y + height)
    for k in range(count):
        mim_unit(cell, x + 0.3 + (k % columns) * pitch, y + 1.2 + (k // columns) * pitch, size)
    box(cell, MET4, x + 0.5, y + 1.0, x + width - 0.5, y + height - 0.5)
    box(cell, VIA3, x + width - 0.7, y + 0.3, x + width - 0.5, y + 0.5)
    box(cell, MET4, x + width - 0.9, y + 0.2, x + width - 0.3, y + 0.6)
    island = Island(width, height)
    island.stubs.append((x + width - 0.6, y + 0.2, bottom_net))
    island.stubs.append((x + width - 2.0, y + 1.0, top_net))
    return island


def cf_array(cell, x, y, size, count, nets):
    """The pole-zero copies of cf in one column, ringed by dummy units joined on both plates to vss."""
    top_net, bottom_net = nets
    gap = 2.2
    pitch = size + gap
    for row in range(count + 2):
        for column in range(3):
            ux, uy = x + 0.45 + column * pitch, y + 0.45 + row * pitch
            mim_unit(cell, ux, uy, size)
            if column == 1 and 0 < row <= count:
                continue
            box(cell, MET3, ux - 0.45, uy - 0.45, ux + size + 0.45, uy + size + 0.45)
            box(cell, MET4, ux + 0.2, uy + size - 0.2, ux + 0.6, uy + size + 0.45)
            box(cell, VIA3, ux + 0.3, uy + size + 0.15, ux + 0.5, uy + size + 0.35)
            if row in (0, count + 1) and column < 2:
                box(cell, MET3, ux + size, uy + size / 2 - 1.0, ux + pitch, uy + size / 2 + 1.0)
            if column != 1 and row <= count:
                box(cell, MET3, ux + size / 2 - 1.0, uy + size, ux + size / 2 + 1.0, uy + pitch)

    # active column: one bottom plate, top plates bridged down the middle
    left, low = x + 0.45 + pitch, y + 0.45 + pitch
    top = low + (count - 1) * pitch + size
    box(cell, MET3, left - 0.3, low - 0.6, left + size + 0.3, top + 0.3)
    box(cell, MET4, left + size / 2 - 0.5, low + 0.2, left + size / 2 + 0.5, top - 0.2)
    box(cell, VIA3, left + 0.5, low - 0.5, left + 0.7, low - 0.3)
    box(cell, MET4, left - gap / 2 - 0.3, low - 0.6, left + 0.8, low - 0.2)
    box(cell, MET4, left + size - 0.5, low + 0.2, left + size + gap / 2 + 0.3, low + 1.0)
    island = Island(3 * pitch - gap + 0.9, (count + 2) * pitch - gap + 0.9)
    island.stubs.append((x + 0.45 + 2 * pitch + size - 1.0, y + 0.65, "vss"))
    island.stubs.append((left - gap / 2, low - 0.2, bottom_net))
    island.stubs.append((left + size + gap / 2, low + 1.0, top_net))
    return island


# groups

def islands_of(device, chunk):
    """Finger counts of a device's islands, at most chunk fingers each."""
    fingers = int(device.get("nf", 1) * device.get("m", 1))
    counts = [chunk] * (fingers // chunk) + ([fingers % chunk] if fingers % chunk else [])
    return [(device, count) for count in counts]


def interleave(first, second):
    order = []
    while first or second:
        for side in ((first, second) if len(order) % 4 == 0 else (second, first)):
            if side:
                order.append(side.pop(0))
    return order


class Layout:
    def __init__(self, devices):
        self.devices = devices
        self.cell = gdstk.Cell("shaper")
        self.rows = []
        self.start_row()

    def start_row(self):
        self.rows.append({"segments": [], "used": 0.0})

    def segment(self, kind, body, pieces, dummies=False):
        """Pieces are (device, fingers) for transistors and devices for resistors, in drawing order."""
        row = self.rows[-1]
        row["segments"].append({"kind": kind, "body": body, "pieces": list(pieces), "dummies": dummies})

    def group(self, style, names):
        for name in names:
            if name not in self.devices:
                sys.exit(f"shaper.py: the placement table names {name}, which circuit/shaper.spice lacks")
        devices = [self.devices[name] for name in names]
        kinds = {device.kind for device in devices}
        if len(kinds) != 1:
            sys.exit(f"shaper.py: group {names} mixes device kinds")
        kind = kinds.pop()
        if kind in "np":
            for device in devices:
                bulk = device.nodes[3]
                if kind == "n" and bulk != "vss":
                    sys.exit(f"shaper.py: {device.name} has its body on {bulk}, but every nfet sits in the substrate (vss)")
        if style in ("pair", "centroid"):
            first, second = devices
            chunk = 1 if first.get("nf", 1) == 1 and second.get("nf", 1) == 1 else 2
            a, b = islands_of(first, chunk), islands_of(second, chunk)
            half = (len(a) + 1) // 2
            parts = [a + b] if style == "pair" else [a[:half], b, a[half:]]
            width = sum(1.2 + self.estimate(kind, part[0]) * (len(part) + 2) + GROUP_GAP for part in parts)
            row = self.rows[-1]
            if row["used"] and row["used"] + GROUP_GAP + width > ROW_WIDTH >= width:
                self.start_row()
            if style == "pair":
                if first.nodes[3] != second.nodes[3]:
                    sys.exit(f"shaper.py: {first.name} and {second.name} differ in body and cannot share a well")
                self.place(kind, first.nodes[3], interleave(a, b), dummies=True)
            else:
                self.place(kind, first.nodes[3], a[:half], dummies=True)
                self.place(kind, second.nodes[3], b, dummies=True)
                self.place(kind, first.nodes[3], a[half:], dummies=True)
        elif style == "array":
            self.place(kind, "vss" if kind == "n" else "vdd", [piece for device in devices for piece in islands_of(device, 1)], dummies=True)
        elif style == "each":
            for device in devices:
                self.place(kind, device.nodes[3], [(device, int(device.get("nf", 1) * device.get("m", 1)))])
        elif style == "resistors":
            self.place("r", "vss", [device for device in devices for _ in range(int(device.get("m", 1)))])
        else:
            sys.exit(f"shaper.py: unknown placement style {style}")

    def place(self, kind, body, pieces, dummies=False):
        """Fill the current row with pieces and go on in new rows; a single wide transistor is cut to fill a row.
        Resistors that do not all fit start a row of their own, because a long one sets the row's height."""
        pieces = list(pieces)
        while pieces:
            row = self.rows[-1]
            room = ROW_WIDTH - row["used"] - (GROUP_GAP if row["used"] else 0)
            width = 1.2 + (2 * self.estimate(kind, pieces[0]) if dummies else 0)
            taken = []
            for piece in pieces:
                if width + self.estimate(kind, piece) > room:
                    break
                taken.append(piece)
                width += self.estimate(kind, piece)
            rest = pieces[len(taken):]
            if rest and kind == "r" and row["used"]:
                taken = []
            if not taken and kind in "np":
                device, fingers = pieces[0]
                fit = int((room - width - 1.2) / (device.get("l") + 0.29))
                if fit >= min(fingers, 4):
                    taken, rest = [(device, fit)], [(device, fingers - fit)] + pieces[1:]
                    width += self.estimate(kind, taken[0])
            if not taken:
                if not row["used"]:
                    sys.exit(f"shaper.py: {pieces[0]} does not fit in a row of {ROW_WIDTH} um")
                self.start_row()
                continue
            row["used"] += width + (GROUP_GAP if row["used"] else 0)
            self.segment(kind, body, taken, dummies)
            pieces = rest

    def estimate(self, kind, piece):
        if kind in "np":
            device, fingers = piece
            return 0.29 + fingers * (device.get("l") + 0.29) + 0.45 + 0.185 + 0.27
        return len(segments(piece)) * (piece.get("w") + 1.3) + 0.6

    # drawing

    def draw(self, origin):
        y = 1.5
        channels = []
        for row in self.rows:
            if not row["segments"]:
                continue
            x, stubs, top = origin, [], 0.0
            for segment in row["segments"]:
                x, segment_top = self.draw_segment(segment, x, y, stubs)
                top = max(top, segment_top)
                x += GROUP_GAP
            nets = sorted({stub[2] for stub in stubs}, key=lambda net: min(s[0] for s in stubs if s[2] == net))
            base = y + top + 0.3
            rails = {net: base + 0.3 + i * RAIL_PITCH for i, net in enumerate(nets)}
            channels.append((stubs, rails))
            y = base + max(0.6 + (len(nets) - 1) * RAIL_PITCH, 1.3) + 1.3
        return channels, y

    def draw_segment(self, segment, x, y, stubs):
        kind, body, pieces = segment["kind"], segment["body"], segment["pieces"]
        start = x
        if kind in "np":
            x += 0.6
            reference = pieces[0][0]
            if segment["dummies"]:
                pieces = [(None, pieces[0][1])] + pieces + [(None, pieces[-1][1])]
            height = 0.0
            for device, fingers in pieces:
                model = device or reference
                width = model.get("w") / model.get("nf", 1)
                nets = (body, body, body) if device is None else tuple(device.nodes[:3])
                island = mos(self.cell, x, y, fingers, width, model.get("l"), nets, kind)
                stubs.extend(island.stubs)
                height = max(height, island.height)
                x += island.width + 0.27
            x -= 0.27
            self.tap(start, x, y, body, kind, height, stubs)
            return x, height
        if kind == "r":
            x += 0.6
            height = 0.0
            for device in pieces:
                island = resistor(self.cell, x, y + 0.5, device.get("w"), segments(device), device.nodes[:2])
                stubs.extend(island.stubs)
                height = max(height, island.height + 0.5)
                x += island.width + 1.3
            x -= 1.3
            self.tap(start, x, y, "vss", "r", height, stubs)
            return x, height
        sys.exit(f"shaper.py: unknown segment kind {kind}")

    def tap(self, left, right, y, net, kind, height, stubs):
        """Substrate or well tap along the bottom of a segment, with its own stub at the left end."""
        box(self.cell, TAP, left, y - 1.0, right, y - 0.66)
        box(self.cell, NSDM if kind == "p" else PSDM, left - 0.125, y - 1.125, right + 0.125, y - 0.535)
        for xc in cuts(left + 0.15, right - 0.15, 0.17, 0.51):
            box(self.cell, LICON, xc, y - 0.915, xc + 0.17, y - 0.745)
        box(self.cell, LI, left + 0.02, y - 0.915, right - 0.02, y - 0.745)
        for xc in cuts(left + 0.15, right - 0.15, 0.17, 0.51):
            box(self.cell, MCON, xc, y - 0.915, xc + 0.17, y - 0.745)
        box(self.cell, MET1, left, y - 0.96, right, y - 0.70)
        if kind == "p":
            box(self.cell, NWELL, left - 0.3, y - 1.3, right + 0.3, y + height + 0.3)
        stubs.append((left + 0.13, y - 0.70, net))

    def shelves(self, left, right, tracks, rails):
        """Capacitors in shelves over the devices and the tracks. Each terminal drops to a met4 strap in the gap
        below its shelf, and the strap runs left to its net's track, on a level clear of the rails crossing there."""
        y, straps = 0.0, []
        for shelf in CAPACITORS:
            names = [name for entry in shelf for name in (entry if isinstance(entry, tuple) else (entry,))]
            for name in names:
                if name not in self.devices or self.devices[name].kind != "c":
                    sys.exit(f"shaper.py: the capacitor shelves name {name}, which circuit/shaper.spice lacks as a capacitor")
            planned, x = [], left
            for entry in shelf:
                if isinstance(entry, tuple):
                    units = [self.devices[name] for name in entry]
                    nets = {tuple(unit.nodes[:2]) for unit in units}
                    sizes = {(unit.get("w"), unit.get("l"), unit.get("m", 1)) for unit in units}
                    if len(nets) != 1 or len(sizes) != 1 or units[0].get("m", 1) != 1:
                        sys.exit("shaper.py: the pole-zero capacitors must be equal single units on the same nets")
                    planned.append(("cf", x, units))
                    x += (units[0].get("w") + 2.2) * 3 - 2.2 + 0.9 + 1.5
                    continue
                device = self.devices[entry]
                if abs(device.get("l") - device.get("w")) > 1e-6:
                    sys.exit(f"shaper.py: {device.name} must be square (w = l)")
                columns = cap_columns(device, right - left)
                planned.append(("array", x, device))
                x += columns * (device.get("w") + 1.0) - 1.0 + 0.6 + 1.5
            if x - 1.5 > right:
                sys.exit(f"shaper.py: capacitor shelf {names} is {x - 1.5 - left:.1f} um wide, more than {right - left:.1f} um")

            # the straps set the shelf's height, so the terminals come from a trial drawing at zero
            trial = gdstk.Cell("trial")
            stubs = []
            for style, x, what in planned:
                island = cf_array(trial, x, 0.0, what[0].get("w"), len(what), tuple(what[0].nodes[:2])) if style == "cf" else \
                    mim_array(trial, x, 0.0, what.get("w"), int(what.get("m", 1)), cap_columns(what, right - left), what.nodes[:2])
                stubs += island.stubs
            levels, level = [], y + 0.8
            for xs, _, net in sorted(stubs, key=lambda stub: -stub[0]):
                if xs < max(tracks.values()) + 1.0:
                    sys.exit(f"shaper.py: a terminal of shelf {names} lies over the tracks; put its small capacitors to the right")
                while any(abs(rail - level) < 0.6 and low < tracks[net] + 0.2 and high > tracks[net] - 0.2
                          for rail, low, high, other in rails):
                    level += 0.1
                levels.append(level)
                level += STRAP_PITCH
            base = level + 0.4
            top = base
            for style, x, what in planned:
                island = cf_array(self.cell, x, base, what[0].get("w"), len(what), tuple(what[0].nodes[:2])) if style == "cf" else \
                    mim_array(self.cell, x, base, what.get("w"), int(what.get("m", 1)), cap_columns(what, right - left), what.nodes[:2])
                top = max(top, base + island.height)
            for (xs, ys, net), strap in zip(sorted(stubs, key=lambda stub: -stub[0]), levels):
                straps.append((xs, ys + base, net, strap))
            y = top + 1.0
        return straps, y

    def route(self, channels, tracks):
        for stubs, rails in channels:
            for net, rail in rails.items():
                xs = [stub[0] for stub in stubs if stub[2] == net]
                low, high = min(xs) - 0.2, max(xs) + 0.2
                if net in tracks:
                    low = min(low, tracks[net] - 0.2)
                    high = max(high, tracks[net] + 0.2)
                    box(self.cell, VIA1, tracks[net] - 0.075, rail - 0.075, tracks[net] + 0.075, rail + 0.075)
                box(self.cell, MET2, low, rail - 0.13, high, rail + 0.13)
            for x, y, net in stubs:
                rail = rails[net]
                box(self.cell, MET1, x - 0.13, y - 0.1, x + 0.13, rail + 0.2)
                box(self.cell, VIA1, x - 0.075, rail - 0.075, x + 0.075, rail + 0.075)


def segments(device):
    length = device.get("l")
    count = max(1, math.ceil(length / RES_SEGMENT))
    return [length / count] * count


def cap_columns(device, width):
    size, count = device.get("w"), int(device.get("m", 1))
    return max(1, min(count, int((width - 0.6 + 1.0) / (size + 1.0))))


def main():
    ports, devices = read_schematic(SCHEMATIC)
    layout = Layout(devices)
    placed = []
    for entry in PLACEMENT:
        if entry[0] == "row":
            if layout.rows[-1]["segments"]:
                layout.start_row()
            continue
        placed += entry[1:]
        layout.group(entry[0], entry[1:])
    for shelf in CAPACITORS:
        placed += [name for entry in shelf for name in (entry if isinstance(entry, tuple) else (entry,))]
    if missing := sorted(set(devices) - set(placed)):
        sys.exit(f"shaper.py: no place for {', '.join(missing)}; add them to the placement table")
    if twice := sorted({name for name in placed if placed.count(name) > 1}):
        sys.exit(f"shaper.py: placed twice: {', '.join(twice)}")

    # a track for every port and every net that more than one row or shelf uses
    trial = Layout(devices)
    trial.rows = layout.rows
    channels, _ = trial.draw(0.0)
    rows_of = {}
    for index, (stubs, rails) in enumerate(channels):
        for net in rails:
            rows_of.setdefault(net, set()).add(index)
    for index, shelf in enumerate(CAPACITORS):
        for entry in shelf:
            for name in entry if isinstance(entry, tuple) else (entry,):
                for net in devices[name].nodes[:2]:
                    rows_of.setdefault(net, set()).add(("shelf", index))
    shared = ports + sorted(net for net, rows in rows_of.items() if len(rows) > 1 and net not in ports)
    tracks = {net: 0.6 + i * TRACK_PITCH for i, net in enumerate(shared)}
    band = 0.6 + len(shared) * TRACK_PITCH + 2.0

    channels, _ = layout.draw(band)
    crossings = []
    for stubs, rails in channels:
        for net, rail in rails.items():
            if net in tracks:
                crossings.append((rail, tracks[net] - 0.2, band, net))
    straps, _ = layout.shelves(1.5, band + ROW_WIDTH, tracks, crossings)
    layout.route(channels, tracks)
    reach = {}
    for x, y, net, strap in straps:
        track = tracks[net]
        box(layout.cell, MET4, x - 0.3, strap - 0.25, x + 0.3, y + 0.1)
        box(layout.cell, MET4, track - 0.3, strap - 0.25, x + 0.3, strap + 0.25)
        box(layout.cell, VIA3, track - 0.1, strap - 0.1, track + 0.1, strap + 0.1)
        box(layout.cell, MET3, track - 0.3, strap - 0.25, track + 0.3, strap + 0.25)
        box(layout.cell, VIA2, track - 0.1, strap - 0.1, track + 0.1, strap + 0.1)
        box(layout.cell, MET2, track - 0.2, strap - 0.2, track + 0.2, strap + 0.2)
        box(layout.cell, VIA1, track - 0.075, strap - 0.075, track + 0.075, strap + 0.075)
        reach.setdefault(net, []).append(strap)
    for net, x in tracks.items():
        ys = [rails[net] for _, rails in channels if net in rails] + reach.get(net, [])
        if not ys:
            sys.exit(f"shaper.py: port {net} reaches no device")
        low, high = min(ys) - 0.3, max(ys) + 0.3
        if net in ports:
            low = min(low, 0.0)
        box(layout.cell, MET1, x - 0.13, low, x + 0.13, high)
        if net in ports:
            box(layout.cell, MET1_PIN, x - 0.13, low, x + 0.13, low + 1.0)
            layout.cell.add(gdstk.Label(net, (snap(x), snap(low + 0.5)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    library = gdstk.Library("bogstripshaper", unit=1e-6, precision=1e-9)
    library.add(layout.cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {len(devices)} devices, {len(tracks)} tracks")


if __name__ == "__main__":
    main()
