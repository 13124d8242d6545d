"""Layout of baulo_core (bias and error amplifier), drawn with gdstk from the sizes in baulo/sizes."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from baulo import sizing  # noqa: E402

SCHEMATIC = ROOT / "spice" / "baulo_core.sp"
CELLS = {"bias": "baulo_bias", "ea": "baulo_ea"}
PORTS = ["VIN", "VSS", "VREF", "FB", "OUT", "BIAS_EN_H", "BIAS_EN_HB", "AMP_EN_H", "AMP_EN_HB",
         "VBP", "VBPC", "VBNC", "ILIM_BIAS"]
GRID = 0.005

# GDS layers
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, HVI, HVNTM, RPM = (93, 44), (94, 20), (75, 20), (125, 20), (86, 20)
MET3_LABEL = (70, 5)

# transistor rows, in um from the bottom of the diffusion
SD = 0.29            # source or drain strip, one licon and its gate spacing
ISLAND_GAP = 1.0
TAP_WIDTH = 0.29
RING_SIDE = 0.55     # diffusion to the inner edge of the ring
RING_BOTTOM = -0.8   # below the gate contacts
RING_TOP = 0.55      # above the diffusion
GATE_CONTACT = (-0.405, -0.235)
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.32
CHANNEL_MARGIN = 0.6
WELL_GAP = 3.0       # ring to ring between rows on different wells
SPINE_PITCH = 1.0
SPINE_WIDTH = 0.4

# poly resistors
BAR_PITCH = 2.0
HEAD = 2.08


def snap(value):
    return round(value / GRID) * GRID


# Row contents: each island is one diffusion strip, fingers left to right.
# "dummy" is a finger whose gate, source and drain sit on its neighbour's net.
@dataclass
class Island:
    tokens: list


@dataclass
class Row:
    name: str
    kind: str
    well: str
    islands: list


def island(*tokens):
    return Island(list(tokens))


# rows bottom to top: the folding nodes, LEFT and OUT stay short between the
# cascodes, the sinks and the input pair
ROWS = [
    # K = 4 around its unit, symmetric about XMN1
    Row("core", "n", "VSS", [
        island("dummy", "bias.XMN2A:2", "bias.XMN2B:2", "dummy"),
        island("dummy", "bias.XMN1:2", "dummy"),
        island("dummy", "bias.XMN2C:2", "bias.XMN2D:2", "dummy"),
    ]),
    Row("nmos", "n", "VSS", [
        island("ea.XMCA:2"), island("ea.XMCB:2"), island("ea.XMSWN:2"), island("bias.XMSD:2"),
        island("bias.XMNC:2"), island("bias.XMNCB:2"), island("bias.XMSK:2"), island("bias.XMSR:2"),
        island("bias.XMKN1:2"), island("bias.XMKN2:2"),
    ]),
    # folding sinks interdigitated, replica sink at the end
    Row("sinks", "n", "VSS", [
        island("dummy", "ea.XMSA:2", "ea.XMSB:2", "ea.XMSA:2", "ea.XMSB:2", "ea.XMSA:2", "ea.XMSB:2",
               "ea.XMRS:1", "dummy"),
    ]),
    # input pair, two by two common centroid in its own well on CS
    Row("pair_low", "p", "CS", [island("dummy", "ea.XMINA:8", "ea.XMINB:8", "dummy")]),
    Row("pair_high", "p", "CS", [island("dummy", "ea.XMINB:8", "ea.XMINA:8", "dummy")]),
    Row("replica", "p", "RD1", [island("ea.XMRD2:2")]),
    # VBP family, load sources interdigitated
    Row("mirrors", "p", "VIN", [
        island("dummy", "ea.XMPLA:2", "ea.XMPLB:2", "ea.XMPLA:2", "ea.XMPLB:2", "bias.XMP1:2", "bias.XMP2:2",
               "bias.XMPN:2", "bias.XMPIL:4", "dummy"),
    ]),
    Row("tail", "p", "VIN", [island("dummy", "ea.XMTAIL:16", "dummy")]),
    Row("cascodes", "p", "VIN", [
        island("bias.XMPILC:4"), island("ea.XMPCA:4"), island("ea.XMPCB:4"), island("ea.XMSWT:2"),
        island("ea.XMRD1:2"), island("bias.XMPCB:2"), island("bias.XMKP1:2"), island("bias.XMKP2:2"),
    ]),
    Row("pullup_low", "p", "VIN", [island("bias.XMSU1:1", "bias.XMSU2:1")]),
    Row("pullup_high", "p", "VIN", [island("bias.XMSU3:1", "bias.XMSU4:1")]),
]

# resistor strings, each between dummies, stood upright left of the rows with their heads down
STRINGS = [
    ("ea", ["XRL1", "XRL2", "XRL3", "XRL4", "XRL5", "XRL6", "XRL7", "XRL8"]),
    ("bias", ["XR1", "XR2"]),
]


@dataclass
class Device:
    key: str
    kind: str
    nets: dict
    width: float
    length: float
    fingers: int = 0
    finger_width: float = 0.0


def read_schematic(path=SCHEMATIC):
    """Terminals of every kit device of baulo_bias and baulo_ea, on the nets of baulo_core."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    bodies, ports, current = {}, {}, None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            ports[current] = words[2:]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            bodies[current].append(words)
    top = {}
    for words in bodies["baulo_core"]:
        if words[-1] in CELLS.values():
            top[words[-1]] = dict(zip(ports[words[-1]], words[1:-1]))
    devices = {}
    for tag, cell in CELLS.items():
        for words in bodies[cell]:
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
            if not model:
                continue
            nets = [top[cell].get(net, net) for net in words[1:words.index(model)]]
            roles = ("d", "g", "s", "b") if "fet" in model else ("a", "b", "body")
            devices[f"{tag}.{words[0].upper()}"] = dict(zip(roles, nets)) | {"model": model}
    return devices


def load_devices():
    sizes = {(row.cell, row.name): row for row in sizing.rows()}
    devices = {}
    for key, nets in read_schematic().items():
        tag, name = key.split(".")
        row = sizes[(CELLS[tag], name)]
        devices[key] = Device(key, row.kind, nets, row.width, row.length)
    return devices


@dataclass
class Finger:
    device: str
    gate: str
    left: str
    right: str


@dataclass
class Placed:
    """A transistor row in its own frame: diffusion bottom at y = 0, left diffusion edge at x = 0."""

    row: Row
    fingers: list = field(default_factory=list)   # (x centre, Finger, island width)
    drains: list = field(default_factory=list)    # (x centre, net, island width, outer)
    islands: list = field(default_factory=list)   # (x left, x right, width, length)
    height: float = 0.0
    right: float = 0.0


def chain(isl, devices):
    """Fingers of one island, each turned so that it shares its left strip with the finger before."""
    fingers, net = [], None
    for token in isl.tokens:
        if token == "dummy":
            fingers.append(None)
            continue
        key, count = token.split(":")
        nets = devices[key].nets
        for _ in range(int(count)):
            if net in (None, nets["s"]):
                left, right = nets["s"], nets["d"]
            elif net == nets["d"]:
                left, right = nets["d"], nets["s"]
            else:
                raise ValueError(f"{key} cannot follow net {net} in one diffusion")
            fingers.append(Finger(key, nets["g"], left, right))
            net = right
    for index, finger in enumerate(fingers):
        if finger is None:
            net = fingers[index + 1].left if index == 0 else fingers[index - 1].right
            fingers[index] = Finger(None, net, net, net)
    return fingers


def place_row(row, devices):
    placed, x = Placed(row), 0.0
    for isl in row.islands:
        fingers = chain(isl, devices)
        real = [devices[f.device] for f in fingers if f.device]
        width = real[0].finger_width
        length = real[0].length
        # one strip has one width: fingers that differ by up to 0.5% take the first one's
        if any(abs(d.finger_width / width - 1) > 0.005 or d.length != length for d in real):
            raise ValueError(f"row {row.name}: one island mixes finger widths or lengths")
        left = x
        for index, finger in enumerate(fingers):
            placed.drains.append((x + SD / 2, finger.left, width, index == 0))
            x += SD
            placed.fingers.append((x + length / 2, finger, width, length))
            x += length
        placed.drains.append((x + SD / 2, fingers[-1].right, width, True))
        x += SD
        placed.islands.append((left, x, width, length))
        placed.height = max(placed.height, width)
        x += ISLAND_GAP
    placed.right = x - ISLAND_GAP
    return placed


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        # centre on the grid first, so that every cut keeps its exact size
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(MET1, x, y, 0.32)
        self.square(VIA1, x, y, 0.15)
        self.square(MET2, x, y, 0.32)

    def via2(self, x, y):
        self.square(MET2, x, y, 0.37)
        self.square(VIA2, x, y, 0.2)
        self.square(MET3, x, y, 0.37)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.square(MET1, x, y, 0.29)

    def ring(self, x0, y0, x1, y1, implant, metal=False):
        """Tap ring whose inner edge is the box given."""
        t = TAP_WIDTH
        sides = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
                 (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]
        for sx0, sy0, sx1, sy1 in sides:
            self.box(TAP, sx0, sy0, sx1, sy1)
            self.box(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        centre = [(x0 - t / 2, y0 - t / 2), (x1 + t / 2, y1 + t / 2)]
        (cx0, cy0), (cx1, cy1) = centre
        for sx0, sy0, sx1, sy1 in [(cx0, cy0, cx1, cy0), (cx0, cy1, cx1, cy1), (cx0, cy0, cx0, cy1), (cx1, cy0, cx1, cy1)]:
            self.box(LI, sx0 - 0.085, sy0 - 0.085, sx1 + 0.085, sy1 + 0.085)
            if metal:
                self.box(MET1, sx0 - 0.145, sy0 - 0.145, sx1 + 0.145, sy1 + 0.145)
            span = max(sx1 - sx0, sy1 - sy0)
            count = int((span - 0.8) / 0.34) + 1
            start = snap((span - (count - 1) * 0.34) / 2)
            for k in range(count):
                along = start + k * 0.34
                px, py = (sx0 + along, sy0) if sy0 == sy1 else (sx0, sy0 + along)
                self.square(LICON, px, py, 0.17)
                if metal and k % 2 == 0:
                    self.square(MCON, px, py, 0.17)
        return centre


def contacts_along(bottom, top, size, pitch, margin):
    """Centres of cuts of one size at one pitch, centred between bottom and top with a margin."""
    count = max(1, int((top - bottom - 2 * margin - size) / pitch + 1e-9) + 1)
    first = snap((bottom + top) / 2 - (count - 1) / 2 * pitch)
    return [first + k * pitch for k in range(count)]


@dataclass
class Wiring:
    """Where each net is reached: tracks of the rows and the vertical spines on metal 3."""

    spines: dict = field(default_factory=dict)      # net: x
    reach: dict = field(default_factory=dict)       # net: [y]
    tracks: list = field(default_factory=list)      # (net, y, x of the far end)


def route_plan(placed_rows, string_ends):
    """Nets that need a spine: ports, wells, string ends, and nets that leave their row or join its two channels."""
    rows_of, both = {}, set()
    for placed in placed_rows:
        top = {net for _, net, _, _ in placed.drains}
        bottom = {f.gate for _, f, _, _ in placed.fingers if f.device}
        both |= top & bottom
        for net in top | bottom | {placed.row.well}:
            rows_of.setdefault(net, set()).add(placed.row.name)
    spines = set(PORTS) | both | set(string_ends) | {placed.row.well for placed in placed_rows}
    spines |= {net for net, rows in rows_of.items() if len(rows) > 1}
    return spines


def draw_row(drawing, placed, y0, spines, wiring, channels):
    row, h = placed.row, placed.height
    p = row.kind == "p"
    top_nets, bottom_nets = channels
    ring_bottom_outer = y0 + RING_BOTTOM - TAP_WIDTH
    ring_top_outer = y0 + h + RING_TOP + TAP_WIDTH
    top_y = {net: ring_top_outer + CHANNEL_MARGIN + TRACK_WIDTH / 2 + k * TRACK_PITCH for k, net in enumerate(top_nets)}
    bottom_y = {net: ring_bottom_outer - CHANNEL_MARGIN - TRACK_WIDTH / 2 - k * TRACK_PITCH
                for k, net in enumerate(bottom_nets)}
    reach = {}

    # diffusion, implants and contacts of the sources and drains
    for left, right, width, length in placed.islands:
        drawing.box(DIFF, left, y0, right, y0 + width)
        drawing.box(PSDM if p else NSDM, left - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
        drawing.box(NPC, left, y0 + GATE_CONTACT[0] - 0.1, right, y0 + GATE_CONTACT[1] + 0.1)
    if not p:
        first, last = placed.islands[0], placed.islands[-1]
        drawing.box(HVNTM, first[0] - 0.185, y0 - 0.185, last[1] + 0.185, y0 + h + 0.185)

    for x, net, width, outer in placed.drains:
        licons = contacts_along(y0, y0 + width, 0.17, 0.34, 0.08)
        li_bottom, li_top = licons[0] - 0.165, licons[-1] + 0.165
        if li_top - li_bottom < 0.34:
            li_bottom, li_top = (li_bottom + li_top) / 2 - 0.17, (li_bottom + li_top) / 2 + 0.17
        for y in licons:
            drawing.square(LICON, x, y, 0.17)
        drawing.box(LI, x - 0.085, li_bottom, x + 0.085, li_top)
        if net not in top_y:
            continue
        mcons = contacts_along(li_bottom, li_top, 0.17, 0.36, 0.0)
        for y in mcons:
            drawing.square(MCON, x, y, 0.17)
        drawing.box(MET1, x - 0.115, mcons[0] - 0.145, x + 0.115, top_y[net])
        drawing.via1(x, top_y[net])
        reach.setdefault(("top", net), []).append(x)

    # gates, contacted below the diffusion
    contact_y = y0 + sum(GATE_CONTACT) / 2
    for x, finger, width, length in placed.fingers:
        drawing.box(POLY, x - length / 2, y0 + GATE_CONTACT[0] - 0.08, x + length / 2, y0 + width + 0.13)
        drawing.square(LICON, x, contact_y, 0.17)
        drawing.square(LI, x, contact_y, 0.33)
        drawing.square(MCON, x, contact_y, 0.17)
        drawing.box(MET1, x - 0.145, contact_y - 0.145, x + 0.145, contact_y + 0.145)
        if finger.device:
            drawing.box(MET1, x - 0.115, bottom_y[finger.gate], x + 0.115, contact_y)
            drawing.via1(x, bottom_y[finger.gate])
            reach.setdefault(("bottom", finger.gate), []).append(x)
        else:
            # a dummy's gate joins the outer source or drain beside it
            outer = [d for d in placed.drains if d[3] and abs(d[0] - x) < length / 2 + SD]
            sx = outer[0][0]
            drawing.box(MET1, sx - 0.115, contact_y - 0.145, sx + 0.115, y0 + 0.3)
            drawing.box(MET1, min(sx, x) - 0.115, contact_y - 0.145, max(sx, x) + 0.115, contact_y + 0.145)

    # guard ring on the row's body net
    ring_left, ring_right = -RING_SIDE, placed.right + RING_SIDE
    implant = NSDM if p else PSDM
    drawing.ring(ring_left, y0 + RING_BOTTOM, ring_right, y0 + h + RING_TOP, implant)
    stub_x, stub_y = ring_right + TAP_WIDTH / 2, y0 + h / 2
    drawing.mcon(stub_x, stub_y)
    drawing.via1(stub_x, stub_y)
    wiring.tracks.append((row.well, stub_y, stub_x))

    # tracks: to the spine, or between the row's own contacts
    for side, ys in (("top", top_y), ("bottom", bottom_y)):
        for net, y in ys.items():
            xs = reach.get((side, net), [])
            if net in spines:
                wiring.tracks.append((net, y, min(xs)))
            else:
                drawing.box(MET2, min(xs) - 0.16, y - TRACK_WIDTH / 2, max(xs) + 0.16, y + TRACK_WIDTH / 2)
    return ring_bottom_outer - CHANNEL_MARGIN - len(bottom_nets) * TRACK_PITCH, \
        ring_top_outer + CHANNEL_MARGIN + len(top_nets) * TRACK_PITCH, ring_top_outer


def channel_nets(placed, spines):
    counts = {}
    for _, net, _, _ in placed.drains:
        counts.setdefault(("top", net), 0)
        counts[("top", net)] += 1
    for _, finger, _, _ in placed.fingers:
        if finger.device:
            counts.setdefault(("bottom", finger.gate), 0)
            counts[("bottom", finger.gate)] += 1
    top = sorted(net for (side, net), n in counts.items() if side == "top" and (net in spines or n > 1))
    bottom = sorted(net for (side, net), n in counts.items() if side == "bottom" and (net in spines or n > 1))
    return top, bottom


def string_sides(devices, tag, names):
    """Left and right net of each bar of a string drawn as a serpentine, the first bar entering on the right."""
    ends = [(devices[f"{tag}.{name}"].nets["a"], devices[f"{tag}.{name}"].nets["b"]) for name in names]
    first = ends[0][0] if ends[0][0] not in ends[1] else ends[0][1]
    nets = [first]
    for a, b in ends:
        nets.append(b if a == nets[-1] else a)
    return [(nets[i + 1], nets[i]) if i % 2 == 0 else (nets[i], nets[i + 1]) for i in range(len(names))]


def draw_strings(drawing, devices):
    """Resistor bars along x with right heads aligned at x = 0, each string between dummies, in one tap ring on VSS.

    Returns the ring's corner centres and the string ends left for the spines, as (net, x, y).
    """
    x_right, y_bottom = 0.0, 0.0
    bars, y, groups, ends = [], y_bottom, [], []
    for tag, names in STRINGS:
        length = devices[f"{tag}.{names[0]}"].length
        first = y
        sides = [("VSS", "VSS"), *string_sides(devices, tag, names), ("VSS", "VSS")]
        for left, right in sides:
            bars.append((y, length, left, right))
            y += BAR_PITCH
        groups.append((first, y - BAR_PITCH, length))
        y += 2.0
    top = y - 2.0 - BAR_PITCH
    x_left = x_right - max(length for _, length, _, _ in bars) - 2 * HEAD
    for first, last, length in groups:
        xa = x_right - HEAD - length
        drawing.box(RPM, xa - HEAD - 0.2, first - 0.7, x_right + 0.2, last + 0.7)
        drawing.box(PSDM, xa - HEAD - 0.11, first - 0.61, x_right + 0.11, last + 0.61)
        drawing.box(NPC, xa - HEAD - 0.095, first - 0.595, x_right + 0.095, last + 0.595)
    centres = drawing.ring(x_left - 1.2, y_bottom - 1.7, x_right + 1.2, top + 1.7, PSDM, metal=True)
    (cx0, cy0), (cx1, cy1) = centres

    for index, (yc, length, left, right) in enumerate(bars):
        xb = x_right - HEAD
        xa = xb - length
        drawing.box(POLY, xa - HEAD, yc - 0.5, x_right, yc + 0.5)
        drawing.box(POLYRES, xa, yc - 0.5, xb, yc + 0.5)
        for sign, edge, net in ((-1, xa, left), (1, xb, right)):
            far = edge + sign * HEAD
            middle = edge + sign * HEAD / 2
            drawing.box(LICON, edge, yc - 0.095, edge + sign * 2.0, yc + 0.095)
            drawing.box(LI, edge - sign * 0.08, yc - 0.5, far, yc + 0.5)
            for k in range(6):
                mx = far - sign * (0.185 + 0.36 * k)
                drawing.square(MCON, mx, yc - 0.18, 0.17)
                drawing.square(MCON, mx, yc + 0.18, 0.17)
            drawing.box(MET1, edge - sign * 0.055, yc - 0.45, far - sign * 0.03, yc + 0.45)

            # VSS ends onto the ring, joined ends to the bar above, string ends to their spines
            above = bars[index + 1] if index + 1 < len(bars) else None
            below = bars[index - 1] if index else None
            joined_above = above and above[1] == length and (above[2] if sign < 0 else above[3]) == net
            joined_below = below and below[1] == length and (below[2] if sign < 0 else below[3]) == net
            if net == "VSS":
                ring_x = cx0 if sign < 0 else cx1
                drawing.box(MET1, ring_x, yc - 0.2, middle, yc + 0.2)
            elif joined_above:
                drawing.box(MET1, middle - 0.45, yc, middle + 0.45, above[0])
            elif joined_below:
                pass
            elif sign < 0:
                raise ValueError(f"string end {net} on a left head")
            else:
                # string ends stagger along their heads, so that their wires to the spines stay apart
                along = edge + 0.35 + 0.7 * len(ends)
                drawing.via1(along, yc)
                ends.append((net, along, yc))
    return centres, ends


def build(devices):
    finger_counts = {}
    for row in ROWS:
        for isl in row.islands:
            for token in isl.tokens:
                if token != "dummy":
                    key, count = token.split(":")
                    finger_counts[key] = finger_counts.get(key, 0) + int(count)
    for key, device in devices.items():
        if device.kind == "res":
            continue
        if key not in finger_counts:
            raise ValueError(f"{key} is not placed")
        device.fingers = finger_counts[key]
        device.finger_width = snap(device.width / device.fingers)
        if abs(device.finger_width * device.fingers / device.width - 1) > 0.005:
            raise ValueError(f"{key}: {device.fingers} fingers cannot make W = {device.width}")

    placed_rows = [place_row(row, devices) for row in ROWS]
    drawing = Drawing("baulo_core")
    wiring = Wiring()

    # resistor strings left of the rows, drawn along x and turned upright with their heads
    # down, so that the string ends reach the spines below the rows
    bank = Drawing("baulo_core_strings")
    (local_low, local_high), ends = draw_strings(bank, devices)
    (bx0, by0), (bx1, by1) = bank.cell.bounding_box()
    rows_left = -RING_SIDE - TAP_WIDTH - 0.33
    origin = (snap(rows_left - 2.0 - by1), snap(bx1))

    def upright(x, y):
        return origin[0] + y, origin[1] - x

    drawing.cell.add(gdstk.Reference(bank.cell, origin, rotation=-math.pi / 2))
    for net, x, yl in ends:
        ex, ey = upright(x, yl)
        wiring.tracks.append((net, ey, ex))
    spines = route_plan(placed_rows, [net for net, _, _ in ends])

    # rows bottom to top, above the string ends' wires
    y, previous = snap(max(track[1] for track in wiring.tracks) + TRACK_WIDTH / 2 + 1.0), None
    row_extent = []
    for placed in placed_rows:
        channels = channel_nets(placed, spines)
        below = RING_BOTTOM - TAP_WIDTH - CHANNEL_MARGIN - len(channels[1]) * TRACK_PITCH
        y0 = y - below
        if previous and previous[0] != (placed.row.kind, placed.row.well):
            ring_gap = (y0 + RING_BOTTOM - TAP_WIDTH) - previous[1]
            if ring_gap < WELL_GAP:
                y0 += WELL_GAP - ring_gap
        bottom, top, ring_top = draw_row(drawing, placed, y0, spines, wiring, channels)
        row_extent.append((placed, y0))
        previous = ((placed.row.kind, placed.row.well), ring_top)
        y = top

    # one nwell over each run of rows on the same well
    groups = []
    for placed, y0 in row_extent:
        if placed.row.kind != "p":
            continue
        bottom = y0 + RING_BOTTOM - TAP_WIDTH - 0.33
        top = y0 + placed.height + RING_TOP + TAP_WIDTH + 0.33
        right = placed.right + RING_SIDE + TAP_WIDTH + 0.33
        if groups and groups[-1][0] == placed.row.well:
            groups[-1][2] = top
            groups[-1][3] = max(groups[-1][3], right)
        else:
            groups.append([placed.row.well, bottom, top, right])
    for well, bottom, top, right in groups:
        drawing.box(NWELL, -RING_SIDE - TAP_WIDTH - 0.33, bottom, right, top)

    # spines right of the rows
    rows_right = max(p.right for p in placed_rows) + RING_SIDE + TAP_WIDTH + 0.33 + 2.0
    order = [net for net in PORTS if net in spines] + sorted(spines - set(PORTS))
    for index, net in enumerate(order):
        wiring.spines[net] = rows_right + index * SPINE_PITCH
    spines_right = rows_right + (len(order) - 1) * SPINE_PITCH

    # tracks and stubs onto their spines
    for net, ty, x0 in wiring.tracks:
        sx = wiring.spines[net]
        drawing.box(MET2, x0 - 0.16, ty - TRACK_WIDTH / 2, sx + 0.185, ty + TRACK_WIDTH / 2)
        drawing.via2(sx, ty)
        wiring.reach.setdefault(net, []).append(ty)

    # outer guard ring on VSS, joined where the VSS spine crosses it and strapped to the strings' ring
    (sx0, sy0), (sx1, sy1) = upright(*local_high), upright(*local_low)
    strings_left, strings_top = min(sx0, sx1), max(sy0, sy1)
    x_low = strings_left - 0.145 - 2.0
    y_low = -2.0
    x_high = max(wiring.spines.values()) + 2.0
    y_high = max(strings_top + 0.145, y) + 2.0
    (ox0, oy0), (ox1, oy1) = drawing.ring(x_low, y_low, x_high, y_high, PSDM, metal=True)
    strap_y = (min(sy0, sy1) + strings_top) / 2
    drawing.box(MET1, ox0, strap_y - 0.5, strings_left, strap_y + 0.5)
    vss_x = wiring.spines["VSS"]
    drawing.via1(vss_x, oy0)
    drawing.via2(vss_x, oy0)
    wiring.reach["VSS"].append(oy0)

    for net, x in wiring.spines.items():
        ys = wiring.reach.get(net, [])
        if not ys:
            raise ValueError(f"spine {net} reaches nothing")
        drawing.box(MET3, x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3)
        if net in PORTS:
            middle = (min(ys) + max(ys)) / 2
            drawing.cell.add(gdstk.Label(net, (x, snap(middle)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    drawing.box(HVI, ox0 - TAP_WIDTH / 2 - 0.185, oy0 - TAP_WIDTH / 2 - 0.185,
                ox1 + TAP_WIDTH / 2 + 0.185, oy1 + TAP_WIDTH / 2 + 0.185)
    missing = set(PORTS) - set(wiring.spines)
    if missing:
        raise ValueError(f"ports without a spine: {sorted(missing)}")
    drawing.cell.flatten()
    return drawing.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/baulo_core.gds")
    args = parser.parse_args()
    devices = load_devices()
    cell = build(devices)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
