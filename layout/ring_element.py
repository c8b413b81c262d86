#!/usr/bin/env python3
# ============================================================================
# ring_element.py : tuned-ring element layout, pair, bank and varactors
# ============================================================================

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

DEVICES = Path("build/layout/devices.gds")
OUTPUT = Path("build/gds/ring_element.gds")
TOP = "ring_element"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

DIFF, TAP = (65, 20), (65, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# cut, space, enclosures below and above, layers below and above, cut layer
VIAS = {
    "mcon": (0.17, 0.19, 0.0, 0.06, LI, MET1, MCON),
    "via1": (0.15, 0.17, 0.085, 0.085, MET1, MET2, VIA1),
    "via2": (0.20, 0.20, 0.085, 0.065, MET2, MET3, VIA2),
    "via3": (0.20, 0.20, 0.09, 0.065, MET3, MET4, VIA3),
}
MIN_AREA = {MET1: 0.083, MET2: 0.0676, MET3: 0.24, MET4: 0.24}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Boxes and placement
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @staticmethod
    def of(a, b, c, d):
        return Box(min(a, c), min(b, d), max(a, c), max(b, d))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


@dataclass
class Frame:
    """Quarter turns clockwise, then a mirror in x, then the offset."""

    dx: float = 0.0
    dy: float = 0.0
    turns: int = 0
    mirror: bool = False

    def point(self, x, y):
        for _ in range(self.turns % 4):
            x, y = y, -x
        if self.mirror:
            x = -x
        return x + self.dx, y + self.dy

    def box(self, box):
        a = self.point(box.x0, box.y0)
        b = self.point(box.x1, box.y1)
        return Box.of(*a, *b)


class Canvas:
    """The top cell; with mirror set, everything drawn is reflected about x = 0."""

    def __init__(self, cell):
        self.cell = cell
        self.mirror = False

    def box(self, box):
        return Box(-box.x1, box.y0, -box.x0, box.y1) if self.mirror else box

    def rect(self, layer, box):
        box = self.box(box)
        self.cell.add(gdstk.rectangle((snap(box.x0), snap(box.y0)), (snap(box.x1), snap(box.y1)),
                                      layer=layer[0], datatype=layer[1]))

    def metal(self, layer, box):
        need = MIN_AREA.get(layer, 0)
        if box.w * box.h < need:
            grow = (math.sqrt(need) - min(box.w, box.h)) / 2 + GRID
            box = box.grow(max(0.0, grow))
        self.rect(layer, box)

    def via(self, kind, box, narrow=None):
        """Cuts centred over box, and both metals. narrow ('x' or 'y') is the 0.055 side."""
        cut, space, low, high, below, above, layer = VIAS[kind]
        columns = max(1, int((box.w + space) // (cut + space)))
        rows = max(1, int((box.h + space) // (cut + space)))
        width = columns * cut + (columns - 1) * space
        height = rows * cut + (rows - 1) * space
        x0 = snap(box.cx - width / 2)
        y0 = snap(box.cy - height / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (cut + space)
                y = y0 + j * (cut + space)
                self.rect(layer, Box(x, y, x + cut, y + cut))
        cuts = Box(x0, y0, x0 + width, y0 + height)
        if narrow:
            grown = cuts.grow(0.055, 0.085) if narrow == "x" else cuts.grow(0.085, 0.055)
            self.metal(below, grown)
            self.metal(above, grown)
            return cuts
        if below != LI:
            self.metal(below, cuts.grow(low))
        self.metal(above, cuts.grow(high))
        return cuts

    def stack(self, low, high, box):
        for level in range(low, high):
            self.via(f"via{level}", box)

    def wire(self, layer, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, Box.of(xa, ya, xb, yb).grow(half))

    def place(self, cell, frame):
        x, mirror = frame.dx, frame.mirror
        if self.mirror:
            x, mirror = -x, not mirror
        turn = -frame.turns * math.pi / 2
        # gdstk reflects about the x axis before it rotates; a mirror in x is that turned by pi
        if mirror:
            reference = gdstk.Reference(cell, (x, frame.dy), rotation=math.pi - turn, x_reflection=True)
        else:
            reference = gdstk.Reference(cell, (x, frame.dy), rotation=turn)
        self.cell.add(reference)
        return frame

    def label(self, layer, text, x, y):
        if self.mirror:
            x = -x
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ----------------------------------------------------------------------------
# Terminals measured from the generated polygons
# ----------------------------------------------------------------------------

def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Box(x0, y0, x1, y1))
    return found


def bound(found):
    return Box(min(b.x0 for b in found), min(b.y0 for b in found),
               max(b.x1 for b in found), max(b.y1 for b in found))


@dataclass
class Mos:
    cell: object
    diff: Box
    ring: Box
    south: Box
    north: Box
    stripes: list
    pads: list
    low_pads: list

    @staticmethod
    def of(cell):
        diff = boxes(cell, DIFF)[0]
        ring = bound(boxes(cell, TAP))
        metal = boxes(cell, MET1)
        stripes = sorted((b for b in metal if b.y1 <= diff.y1 + 0.01 and b.y0 >= diff.y0 - 0.01), key=lambda b: b.x0)
        pads = sorted((b for b in metal if b.y0 > diff.y1), key=lambda b: b.x0)
        low_pads = sorted((b for b in metal if b.y1 < diff.y0), key=lambda b: b.x0)
        south = [b for b in boxes(cell, LI) if b.y1 < diff.y0 and b.w > diff.w]
        north = [b for b in boxes(cell, LI) if b.y0 > pads[0].y1 and b.w > diff.w] if pads else []
        if len(stripes) < 2 or not pads or len(south) != 1 or len(north) != 1:
            raise ValueError(f"{cell.name}: cannot find the stripes, gate contacts or ring")
        return Mos(cell, diff, ring, south[0], north[0], stripes, pads, low_pads)

    @property
    def pitch(self):
        return self.stripes[1].cx - self.stripes[0].cx


@dataclass
class Mim:
    cell: object
    capm: Box
    plate: Box
    top: Box
    bottom: Box

    @staticmethod
    def of(cell):
        capm = boxes(cell, CAPM)[0]
        plate = boxes(cell, MET3)[0]
        fours = boxes(cell, MET4)
        top = next(b for b in fours if b.x0 > capm.x0 and b.x1 < capm.x1)
        bottom = next(b for b in fours if b.x0 > capm.x1)
        return Mim(cell, capm, plate, top, bottom)


@dataclass
class Res:
    cell: object
    low: Box
    high: Box

    @staticmethod
    def of(cell):
        ends = sorted(boxes(cell, MET1), key=lambda b: b.y0)
        if len(ends) != 2:
            raise ValueError(f"{cell.name}: expected two end contacts")
        return Res(cell, ends[0], ends[1])


# ----------------------------------------------------------------------------
# Placed devices and their stubs
# ----------------------------------------------------------------------------

@dataclass
class Placed:
    """Terminal boxes in the coordinates of the half that placed the device."""

    frame: Frame
    ports: dict = field(default_factory=dict)


def transistor(canvas, mos, frame, gates="w", bus=0.6, gap=0.45, joined=False, widen=False):
    """Even stripes leave south on met2 to bus 'a', odd ones north to bus 'b' (joined: all south).

    The gate bar leaves the ring on met1 at 'gw' or 'ge'.
    """
    canvas.place(mos.cell, frame)
    out = Placed(frame)

    def draw(layer, box):
        canvas.rect(layer, frame.box(box))

    ring, pitch = mos.ring, mos.pitch
    length = mos.stripes[0].h
    apart = length >= 1.3 and len(mos.stripes) > 2
    wide = max(0.26, min(2 * pitch - 0.3, 1.0) if apart and not joined else min(pitch - 0.18, 0.5))
    south_y, north_y = ring.y0 - gap, ring.y1 + gap

    # stripes widened for the enable's current, as far as the pitch allows
    widened = min(0.34, pitch - 0.18)
    for stripe in mos.stripes if widen and widened > mos.stripes[0].w else []:
        draw(MET1, Box(stripe.cx - widened / 2, stripe.y0, stripe.cx + widened / 2, stripe.y1))

    # stripes to the buses
    # Via1 windows sit on the lower part of south stripes and the upper part of
    # north ones, so each met2 strip may be nearly two pitches wide.
    ends = {"a": [], "b": []}
    for index, stripe in enumerate(mos.stripes):
        south = joined or index % 2 == 0
        reach = length * 0.42 if apart else length
        if south:
            window = Box(stripe.x0, stripe.y0, stripe.x1, stripe.y0 + reach)
        else:
            window = Box(stripe.x0, stripe.y1 - reach, stripe.x1, stripe.y1)
        if not apart:
            window = Box(stripe.x0, stripe.cy - 0.16, stripe.x1, stripe.cy + 0.16)
        pad = Box(stripe.cx - 0.13, window.y0, stripe.cx + 0.13, window.y1)
        draw(MET1, pad)
        canvas.via("via1", frame.box(Box(stripe.cx - 0.075, pad.y0 + 0.09, stripe.cx + 0.075, pad.y1 - 0.09)),
                   narrow="y" if frame.turns % 2 else "x")
        if south:
            draw(MET2, Box(stripe.cx - wide / 2, south_y - bus, stripe.cx + wide / 2, window.y1))
            ends["a"].append(stripe.cx)
        else:
            draw(MET2, Box(stripe.cx - wide / 2, window.y0, stripe.cx + wide / 2, north_y + bus))
            ends["b"].append(stripe.cx)
    for name, (y0, y1) in (("a", (south_y - bus, south_y)), ("b", (north_y, north_y + bus))):
        if ends[name]:
            local = Box(min(ends[name]) - wide / 2, y0, max(ends[name]) + wide / 2, y1)
            draw(MET2, local)
            out.ports[name] = frame.box(local)

    # gate bar over every contact, leaving through the ring on met1
    pads = mos.pads + mos.low_pads
    left, right = min(p.x0 for p in pads), max(p.x1 for p in pads)
    west = ring.x0 - 0.9 if "w" in gates else left
    east = ring.x1 + 0.9 if "e" in gates else right
    top = Box(west, mos.pads[0].y0, east, mos.pads[0].y0 + 0.4)
    draw(MET1, top)
    out.ports["bar"] = top
    if mos.low_pads:
        # second bar for the kit's alternating contacts, joined beyond the ring
        low = mos.low_pads[0]
        draw(MET1, Box(west, low.y0, east, low.y1))
        for side, x in (("w", ring.x0 - 0.9), ("e", ring.x1 + 0.45)):
            if side in gates:
                draw(MET1, Box(x, low.y0, x + 0.45, top.y1))
    out.ports["gw"] = frame.box(Box(ring.x0 - 0.9, top.y0, ring.x0 - 0.45, top.y1))
    out.ports["ge"] = frame.box(Box(ring.x1 + 0.45, top.y0, ring.x1 + 0.9, top.y1))
    out.ports["ring"] = frame.box(ring)
    out.ports["mos"] = mos
    return out


def ring_tie(canvas, placed, side, span, to_y):
    """Tap ring to the met2 bus or rail at to_y: mcons along one side within span, met1, via1."""
    mos, frame = placed.ports["mos"], placed.frame
    li = mos.south if side == "s" else mos.north
    x0, x1 = span
    count = max(1, int((x1 - x0 + 0.19) // 0.36))
    width = count * 0.17 + (count - 1) * 0.19
    start = (x0 + x1) / 2 - width / 2
    for n in range(count):
        x = start + n * 0.36
        canvas.rect(MCON, frame.box(Box(x, li.y0, x + 0.17, li.y1)))
    left, right = start - 0.06, start + width + 0.06
    if right - left < 0.32:
        left, right = (left + right) / 2 - 0.16, (left + right) / 2 + 0.16
    y0, y1 = (to_y - 0.2, li.y1 + 0.06) if side == "s" else (li.y0 - 0.06, to_y + 0.2)
    canvas.rect(MET1, frame.box(Box(left, y0, right, y1)))
    canvas.via("via1", frame.box(Box(left + 0.085, to_y - 0.075, right - 0.085, to_y + 0.075)))


def strap(canvas, a, b, at, width=0.4):
    """li across the gap between two tap rings, centred on x or y = at."""
    first, second = a.ports["ring"], b.ports["ring"]
    if first.x1 <= second.x0 or second.x1 <= first.x0:
        low, high = (first, second) if first.x1 <= second.x0 else (second, first)
        canvas.rect(LI, Box(low.x1 - 0.17, at - width / 2, high.x0 + 0.17, at + width / 2))
    else:
        low, high = (first, second) if first.y1 <= second.y0 else (second, first)
        canvas.rect(LI, Box(at - width / 2, low.y1 - 0.17, at + width / 2, high.y0 + 0.17))


def capacitor(canvas, mim, frame):
    canvas.place(mim.cell, frame)
    return Placed(frame, {"top": frame.box(mim.top), "bottom": frame.box(mim.bottom),
                          "plate": frame.box(mim.plate), "capm": frame.box(mim.capm)})


def resistor(canvas, res, frame):
    canvas.place(res.cell, frame)
    return Placed(frame, {"low": frame.box(res.low), "high": frame.box(res.high)})


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# per bit 0 to 3
BIT_Y      = (49.0, 57.0, 67.5, 82.0)        # switch and capacitor centres
RES_X      = (-6.0, -7.6, -9.2, -10.8)       # lift resistor columns, p side
LIFT_Y     = (92.0, 92.9, 93.8, 94.7)        # lift lines across the axis
INV_X      = (-4.0, 4.0, -8.8, 8.8)          # inverter columns
SW_X       = (-1.5, 1.5, -0.5, 0.5)          # switch gate lines on met3
SW_JOG_Y   = (96.6, 97.4, 98.2, 99.0)        # their met4 jogs to the inverters

# p side, mirrored for the n side
GATE_RES_X = -12.4                            # low slice, to vbias
MID_RES_X  = -14.0                            # middle slice, to vd2
RES_Y      = 68.0
CAP_EDGE   = -15.5                            # right edge of the bank plates
GATED_X    = -13.0                            # varactor row
MIDDLE_X   = -20.2
LOW_X      = -27.0
SPINE      = Box(-28.5, -5.0, -27.0, 91.0)    # tank node, met4
TRUNK      = Box(-28.5, 17.5, -3.0, 19.0)     # tank node, met4, to the pair

# shared
BIAS_Y     = 95.6
VD2_Y      = 93.0                             # met4, over the lift lines
VCTRL_Y    = -15.5
VSS_RAIL   = Box(-46.0, -15.0, 46.0, -12.0)
EDGE_VSS   = 54.0
EDGE_VDD   = 56.0


def drop(canvas, box, low, high):
    cx, cy = box.cx, box.cy
    canvas.stack(low, high, Box(cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2))


def half(canvas, cells, ports):
    # p side, drawn again through the mirror for the n side
    bank = [Mim.of(cells[f"bit{k}_mim"]) for k in range(4)]
    lift = Res.of(cells["lift_res"])

    # pair, drain bus up to the tank trunk
    # No gate resistors are drawn: without them the wanted-to-reversed gain ratio
    # is already 1.25 or more, and they would cost start-up gain.
    pair = transistor(canvas, Mos.of(cells["pair_fet"]), Frame(-4.5, 10.0), gates="w", bus=1.2)
    drain = pair.ports["b"]
    canvas.rect(MET2, Box(drain.x0, drain.y0, drain.x1, TRUNK.y1))
    canvas.stack(2, 4, Box(drain.x0 + 0.2, TRUNK.y0 + 0.15, drain.x1 - 0.2, TRUNK.y1 - 0.15))
    canvas.rect(MET4, TRUNK)
    canvas.rect(MET4, SPINE)
    ports["in"] = (MET1, pair.ports["gw"])
    ports["out"] = (MET4, Box(-22.0, TRUNK.y0, -21.0, TRUNK.y1))
    ports["pair"] = pair

    # varactors, all three slices to one vctrl bus
    # The low slice sits under the spine, so that its gate can leave west to its coupling capacitor.
    gated = transistor(canvas, Mos.of(cells["gated_var"]), Frame(GATED_X, 10.0), gates="e", joined=True)
    middle = transistor(canvas, Mos.of(cells["middle_var"]), Frame(MIDDLE_X, 10.0), gates="e", joined=True)
    low = transistor(canvas, Mos.of(cells["gated_var"]), Frame(LOW_X, 10.0), gates="w", joined=True)
    strap(canvas, low, middle, 10.0)
    strap(canvas, middle, gated, 10.0)
    strap(canvas, gated, pair, 10.0)
    buses = [low.ports["a"], middle.ports["a"], gated.ports["a"]]
    vctrl_bus = Box(buses[0].x0, min(b.y0 for b in buses), buses[-1].x1, max(b.y1 for b in buses))
    canvas.rect(MET2, vctrl_bus)
    exit_gate = gated.ports["ge"]
    drop(canvas, exit_gate, 1, 4)
    canvas.rect(MET4, Box(exit_gate.cx - 0.4, exit_gate.cy - 0.4, exit_gate.cx + 0.4, TRUNK.y1))
    tap = Box(vctrl_bus.x0 - 1.6, vctrl_bus.y0, vctrl_bus.x0, vctrl_bus.y1)
    canvas.rect(MET2, tap)
    drop(canvas, Box(tap.x0, tap.y0, tap.x0 + 0.8, tap.y1), 2, 3)
    canvas.wire(MET3, [(tap.x0 + 0.4, tap.cy), (tap.x0 + 0.4, VCTRL_Y), (0.0, VCTRL_Y)], 0.8)
    ports["vctrl"] = (MET3, Box(-10.0, VCTRL_Y - 0.4, -9.0, VCTRL_Y + 0.4))

    # low slice coupling capacitor: bottom plate on the spine, top plate to the gate and rgp
    mim = Mim.of(cells["couple_mim"])
    couple = capacitor(canvas, mim, Frame(SPINE.x0 - 1.6 - mim.plate.x1, 30.0))
    strip = couple.ports["bottom"]
    canvas.rect(MET4, Box(strip.x0, strip.cy - 1.0, SPINE.x1, strip.cy + 1.0))
    top = couple.ports["top"]
    gate_x = top.x0 + 1.5
    canvas.rect(MET4, Box(gate_x - 0.5, 13.0, gate_x + 0.5, top.y0 + 0.5))
    canvas.rect(MET4, Box(gate_x - 0.5, top.y1 - 0.5, gate_x + 0.5, 44.9))
    drop(canvas, Box(gate_x - 0.5, 12.6, gate_x + 0.5, 13.6), 1, 4)
    gate = low.ports["gw"]
    canvas.wire(MET1, [(gate_x, 13.1), (gate.cx, 13.1), (gate.cx, gate.cy)], 0.4)
    drop(canvas, Box(gate_x - 0.5, 43.9, gate_x + 0.5, 44.9), 2, 4)

    # middle slice coupling capacitor above the trunk, mirrored so that its bottom plate faces the spine
    # The gate crosses the trunk on met3 and meets the top plate past the plate's edge.
    mim = Mim.of(cells["middle_mim"])
    couple = capacitor(canvas, mim, Frame(-18.5, 28.5, mirror=True))
    strip = couple.ports["bottom"]
    canvas.rect(MET4, Box(SPINE.x0, strip.cy - 1.0, strip.x1, strip.cy + 1.0))
    top = couple.ports["top"]
    gate = middle.ports["ge"]
    riser_y = 20.0
    drop(canvas, gate, 1, 3)
    canvas.wire(MET3, [(gate.cx, gate.cy), (gate.cx, riser_y)], 0.5)
    drop(canvas, Box(gate.cx - 0.3, riser_y - 0.3, gate.cx + 0.3, riser_y + 0.3), 3, 4)
    canvas.rect(MET4, Box(gate.cx - 0.5, riser_y - 0.4, gate.cx + 0.5, top.y0 + 0.5))
    hp_y = 37.0
    canvas.rect(MET4, Box(MID_RES_X - 0.5, top.y1 - 0.5, MID_RES_X + 0.5, hp_y + 0.4))
    drop(canvas, Box(MID_RES_X - 0.3, hp_y - 0.3, MID_RES_X + 0.3, hp_y + 0.3), 3, 4)

    # fixed capacitor to vss, mirrored so that its bottom contact faces away from the spine
    fixed = capacitor(canvas, Mim.of(cells["fix_mim"]), Frame(-37.5, -3.0, mirror=True))
    top = fixed.ports["top"]
    canvas.rect(MET4, Box(top.x1 - 1.0, top.cy - 1.0, SPINE.x1, top.cy + 1.0))
    plate = fixed.ports["plate"]
    canvas.rect(MET3, Box(plate.x0 + 0.6, VSS_RAIL.y0, plate.x0 + 1.6, plate.y0 + 0.3))
    drop(canvas, Box(plate.x0 + 0.6, VSS_RAIL.y0, plate.x0 + 1.6, VSS_RAIL.y1), 2, 3)

    # band bank: plates to the switch line of each bit, tops to the spine
    for k, mim in enumerate(bank):
        cap = capacitor(canvas, mim, Frame(CAP_EDGE - mim.plate.x1, BIT_Y[k]))
        top = cap.ports["top"]
        canvas.rect(MET4, Box(SPINE.x0, top.cy - 1.0, top.x0 + 1.0, top.cy + 1.0))
        x = cap.ports["capm"].x1 + 0.9
        canvas.wire(MET2, [(x, BIT_Y[k]), (-4.4, BIT_Y[k])], 0.5)
        drop(canvas, Box(x - 0.3, BIT_Y[k] - 0.3, x + 0.3, BIT_Y[k] + 0.3), 2, 3)

    # lift resistors: low end to the bit's line, high end to its lift line
    for k, x in enumerate(RES_X):
        res = resistor(canvas, lift, Frame(x, RES_Y))
        low, high = res.ports["low"], res.ports["high"]
        drop(canvas, Box(x - 0.3, low.y0 + 0.2, x + 0.3, low.y0 + 0.8), 1, 3)
        canvas.wire(MET3, [(x, low.y0 + 0.5), (x, BIT_Y[k])], 0.5)
        drop(canvas, Box(x - 0.3, BIT_Y[k] - 0.3, x + 0.3, BIT_Y[k] + 0.3), 2, 3)
        drop(canvas, Box(x - 0.3, high.y1 - 0.8, x + 0.3, high.y1 - 0.2), 1, 3)
        canvas.wire(MET3, [(x, high.y1 - 0.5), (x, LIFT_Y[k])], 0.5)
        drop(canvas, Box(x - 0.3, LIFT_Y[k] - 0.3, x + 0.3, LIFT_Y[k] + 0.3), 2, 3)
        canvas.wire(MET2, [(x, LIFT_Y[k]), (0.0, LIFT_Y[k])], 0.5)

    # gate resistor of the low slice: low end gp, high end vbias
    res = resistor(canvas, lift, Frame(GATE_RES_X, RES_Y))
    low, high = res.ports["low"], res.ports["high"]
    drop(canvas, Box(GATE_RES_X - 0.3, low.y0 + 0.2, GATE_RES_X + 0.3, low.y0 + 0.8), 1, 2)
    canvas.wire(MET2, [(GATE_RES_X, low.y0 + 0.5), (GATE_RES_X, 44.4), (gate_x, 44.4)], 0.5)
    drop(canvas, Box(GATE_RES_X - 0.3, high.y1 - 0.8, GATE_RES_X + 0.3, high.y1 - 0.2), 1, 3)
    canvas.wire(MET3, [(GATE_RES_X, high.y1 - 0.5), (GATE_RES_X, BIAS_Y)], 0.5)
    drop(canvas, Box(GATE_RES_X - 0.3, BIAS_Y - 0.3, GATE_RES_X + 0.3, BIAS_Y + 0.3), 2, 3)
    canvas.wire(MET2, [(GATE_RES_X, BIAS_Y), (0.0, BIAS_Y)], 0.5)

    # gate resistor of the middle slice: low end hp, high end vd2, both on met3 past the bank plates
    res = resistor(canvas, lift, Frame(MID_RES_X, RES_Y))
    low, high = res.ports["low"], res.ports["high"]
    drop(canvas, Box(MID_RES_X - 0.3, low.y0 + 0.2, MID_RES_X + 0.3, low.y0 + 0.8), 1, 3)
    canvas.wire(MET3, [(MID_RES_X, low.y0 + 0.5), (MID_RES_X, hp_y)], 0.5)
    drop(canvas, Box(MID_RES_X - 0.3, high.y1 - 0.8, MID_RES_X + 0.3, high.y1 - 0.2), 1, 3)
    canvas.wire(MET3, [(MID_RES_X, high.y1 - 0.5), (MID_RES_X, VD2_Y)], 0.5)
    drop(canvas, Box(MID_RES_X - 0.3, VD2_Y - 0.3, MID_RES_X + 0.3, VD2_Y + 0.3), 3, 4)
    canvas.wire(MET4, [(MID_RES_X, VD2_Y), (0.0, VD2_Y)], 0.5)


def centre(canvas, cells, ports):
    # shared devices on and near the axis
    tail = transistor(canvas, Mos.of(cells["tail_fet"]), Frame(0.0, 0.0), gates="e", bus=1.2)
    enable = transistor(canvas, Mos.of(cells["en_fet"]), Frame(0.0, -7.5), gates="w", widen=True)
    source = Box(tail.ports["a"].x0, enable.ports["b"].y0, tail.ports["a"].x1, tail.ports["a"].y1)
    canvas.rect(MET2, source)
    pair = ports["left"]["pair"].ports["a"]
    canvas.rect(MET2, Box(pair.x0, tail.ports["b"].y0, -pair.x0, pair.y1))
    ports["en"] = (MET1, enable.ports["gw"])

    # tap rings: one li chain from the enable, whose ring is tied to its vss bus, to both halves
    mos = enable.ports["mos"]
    ring_tie(canvas, enable, "s", (mos.south.x0 + 0.6, mos.south.x1 - 0.6), mos.ring.y0 - 0.75)
    strap(canvas, enable, tail, 0.0)
    left = ports["left"]["pair"]
    ring = left.ports["ring"]
    right = Placed(left.frame, {"ring": Box(-ring.x1, ring.y0, -ring.x0, ring.y1)})
    for pair in (left, right):
        strap(canvas, tail, pair, pair.ports["ring"].cx)

    # vss rail under everything, the enable's source bus on it
    canvas.rect(MET2, VSS_RAIL)
    low = enable.ports["a"]
    canvas.rect(MET2, Box(low.x0, VSS_RAIL.y1 - 0.1, low.x1, low.y1))
    ports["vss"] = (MET2, Box(-40.0, VSS_RAIL.y0, -39.0, VSS_RAIL.y1))

    # tail mirror diode, its gate tied to its drain strip through the bar
    diode = transistor(canvas, Mos.of(cells["diode_fet"]), Frame(16.5, -6.0), gates="we")
    mos = diode.ports["mos"]
    stripe = mos.stripes[1]
    bar = diode.ports["bar"]
    canvas.via("via1", diode.frame.box(Box(stripe.cx - 0.075, bar.cy - 0.075, stripe.cx + 0.075, bar.cy + 0.075)))

    # always-on replica of the enable, source north to the rail
    replica = transistor(canvas, Mos.of(cells["dsw_fet"]), Frame(20.5, -6.0), gates="e")
    a, b = diode.ports["a"], replica.ports["a"]
    canvas.rect(MET2, Box(a.x0, min(a.y0, b.y0), b.x1, min(a.y0, b.y0) + 0.6))
    canvas.rect(MET2, Box(b.x0, min(a.y0, b.y0), b.x1, b.y1))
    north = replica.ports["b"]
    canvas.wire(MET2, [(north.cx, north.cy), (23.0, north.cy), (23.0, VSS_RAIL.cy)], 0.6)
    mos = replica.ports["mos"]
    canvas.rect(MET2, Box(replica.frame.dx + mos.south.x0 + 0.1, north.y0, north.x1, north.y1))
    ring_tie(canvas, replica, "n", (mos.north.x0 + 0.25, mos.pads[0].x0 - 0.25), mos.ring.y1 + 0.75)
    strap(canvas, diode, replica, -6.0)
    gate = replica.ports["ge"]
    canvas.wire(MET1, [(gate.cx, gate.cy), (EDGE_VDD, gate.cy)], 0.4)
    drop(canvas, Box(EDGE_VDD - 0.4, gate.cy - 0.4, EDGE_VDD + 0.4, gate.cy + 0.4), 1, 3)

    # ib: tail gate, diode gate and the filter capacitor
    tail_gate, gate = tail.ports["ge"], diode.ports["gw"]
    ib_x = 14.0
    canvas.wire(MET1, [(tail_gate.cx, tail_gate.cy), (ib_x, tail_gate.cy), (ib_x, gate.cy), (gate.cx, gate.cy)], 0.4)
    ports["ib"] = (MET1, Box(tail_gate.x1, tail_gate.y0, tail_gate.x1 + 0.4, tail_gate.y1))
    filter_cap = capacitor(canvas, Mim.of(cells["cib_mim"]), Frame(0.0, -26.0, mirror=True))
    top = filter_cap.ports["top"]
    canvas.rect(MET4, Box(top.x1 - 1.0, top.y1 - 2.0, ib_x + 0.5, top.y1 - 1.0))
    drop(canvas, Box(ib_x - 0.5, top.y1 - 2.0, ib_x + 0.5, top.y1 - 1.0), 1, 4)
    canvas.wire(MET1, [(ib_x, top.y1 - 1.5), (ib_x, gate.cy)], 0.4)
    plate = filter_cap.ports["plate"]
    drop(canvas, Box(plate.x0 + 0.4, plate.y1 - 1.0, plate.x0 + 1.0, plate.y1 - 0.4), 2, 3)
    canvas.rect(MET2, Box(plate.x0 + 0.3, plate.y1 - 1.0, plate.x0 + 1.1, VSS_RAIL.y1))

    # cross capacitors on the axis, one plate of each to either tank
    first = capacitor(canvas, Mim.of(cells["cross_mim"]), Frame(0.0, 25.0))
    top, strip = first.ports["top"], first.ports["bottom"]
    canvas.rect(MET4, Box(top.x0 + 0.3, TRUNK.y0, top.x0 + 1.8, top.y0 + 1.0))
    canvas.rect(MET4, Box(strip.x0, TRUNK.y0, strip.x1, strip.y0 + 0.5))
    second = capacitor(canvas, Mim.of(cells["cross_mim"]), Frame(0.0, 36.5, mirror=True))
    top, strip = second.ports["top"], second.ports["bottom"]
    canvas.rect(MET4, Box(-8.0, strip.cy - 0.5, strip.x1, strip.cy + 0.5))
    canvas.rect(MET4, Box(-8.0, TRUNK.y0, -7.0, strip.cy + 0.5))
    canvas.rect(MET4, Box(top.x1 - 1.0, top.cy - 0.5, 8.0, top.cy + 0.5))
    canvas.rect(MET4, Box(7.0, TRUNK.y0, 8.0, top.cy + 0.5))

    # bank switches, turned so that bp leaves west and bn east; gates leave north
    for k in range(4):
        switch = transistor(canvas, Mos.of(cells[f"switch{k}_fet"]), Frame(0.0, BIT_Y[k], turns=1), gates="w")
        gate = switch.ports["gw"]
        y = gate.y1 + 0.6
        canvas.wire(MET1, [(gate.cx, gate.cy), (gate.cx, y), (SW_X[k], y)], 0.4)
        drop(canvas, Box(SW_X[k] - 0.3, y - 0.3, SW_X[k] + 0.3, y + 0.3), 1, 3)
        canvas.wire(MET3, [(SW_X[k], y), (SW_X[k], SW_JOG_Y[k])], 0.4)
        ports[f"switch{k}"] = switch
        if k:
            strap(canvas, ports[f"switch{k - 1}"], switch, -2.0)
    strap(canvas, ports["left"]["pair"], ports["switch0"], -2.0)


# ----------------------------------------------------------------------------
# Bit inverters, bias divider and supplies
# ----------------------------------------------------------------------------

LOGIC_Y    = 103.5                            # lift inverter pfets
DIVIDER_X  = 16.0
DIVIDER_Y  = 112.0
VD2_CAP_Y  = 97.0


def logic(canvas, cells, ports):
    # per bit, bottom up: lift pfet (vmid well), lift nfet, b nfet, b pfet (vdd well)
    nfet, pfet = Mos.of(cells["inv_nfet"]), Mos.of(cells["inv_pfet"])
    rows = [LOGIC_Y, LOGIC_Y + 4.235, LOGIC_Y + 8.065, LOGIC_Y + 12.3]
    rails = {}
    for k, x in enumerate(INV_X):
        lift_p = transistor(canvas, pfet, Frame(x, rows[0]), gates="w")
        lift_n = transistor(canvas, nfet, Frame(x, rows[1]), gates="w")
        bit_n = transistor(canvas, nfet, Frame(x, rows[2]), gates="e")
        bit_p = transistor(canvas, pfet, Frame(x, rows[3]), gates="e")
        rails["vmid"] = lift_p.ports["a"]
        rails["vss"] = bit_n.ports["a"]
        rails["vdd"] = bit_p.ports["b"]
        strap(canvas, lift_n, bit_n, x - 0.5)

        # wells and substrate
        ring_tie(canvas, lift_p, "s", (0.4, 0.85), pfet.ring.y0 - 0.75)
        ring_tie(canvas, bit_n, "s", (0.4, 0.8), nfet.ring.y0 - 0.75)
        ring_tie(canvas, bit_p, "n", (-0.85, -0.4), pfet.ring.y1 + 0.75)

        # lift output down to its line across the bank
        lift = Box(x - 0.4, lift_p.ports["b"].y0, x + 0.4, lift_p.ports["b"].y1)
        canvas.rect(MET2, lift)
        drop(canvas, lift, 2, 3)
        canvas.wire(MET3, [(x, lift.cy), (x, LIFT_Y[k])], 0.4)
        drop(canvas, Box(x - 0.3, LIFT_Y[k] - 0.3, x + 0.3, LIFT_Y[k] + 0.3), 2, 3)

        # sw: b inverter output, lift inverter gates and the switch gate from below
        west = x - 1.6
        output = Box(west - 0.3, bit_n.ports["b"].y0, x + 0.4, bit_n.ports["b"].y1)
        canvas.rect(MET2, output)
        canvas.via("via1", Box(west - 0.15, output.y0 + 0.1, west + 0.15, output.y1 - 0.1))
        canvas.wire(MET1, [(west, SW_JOG_Y[k]), (west, output.cy)], 0.4)
        canvas.wire(MET4, [(SW_X[k], SW_JOG_Y[k]), (west, SW_JOG_Y[k])], 0.5)
        drop(canvas, Box(SW_X[k] - 0.3, SW_JOG_Y[k] - 0.3, SW_X[k] + 0.3, SW_JOG_Y[k] + 0.3), 3, 4)
        drop(canvas, Box(west - 0.3, SW_JOG_Y[k] - 0.3, west + 0.3, SW_JOG_Y[k] + 0.3), 1, 4)

        # band bit input to both gates of its inverter
        east = x + 1.6
        low, high = bit_n.ports["ge"], bit_p.ports["ge"]
        canvas.wire(MET1, [(low.cx, low.cy), (east, low.cy), (east, high.cy), (high.cx, high.cy)], 0.4)
        ports[f"b{k}"] = (MET1, Box(east - 0.2, low.cy + 0.5, east + 0.2, high.cy - 0.5))

    # rails along the block
    for rail in rails.values():
        canvas.rect(MET2, Box(INV_X[2] - 3.0, rail.y0, DIVIDER_X + 11.0, rail.y1))
    return rails


def divider(canvas, cells, rails):
    # seven units side by side, joined alternately at the low and high ends
    unit = Res.of(cells["div_res"])
    pitch = 1.6
    placed = [resistor(canvas, unit, Frame(DIVIDER_X + n * pitch, DIVIDER_Y)) for n in range(7)]
    rpm = boxes(cells["div_res"], (86, 20))[0]
    canvas.rect((86, 20), Box(DIVIDER_X + rpm.x0, DIVIDER_Y + rpm.y0, DIVIDER_X + 6 * pitch + rpm.x1, DIVIDER_Y + rpm.y1))

    # chain: vdd at the first unit's low end, vss at the last one's high end
    for n in range(6):
        end = "high" if n % 2 == 0 else "low"
        a, b = placed[n].ports[end], placed[n + 1].ports[end]
        canvas.rect(MET1, Box(a.x0, a.y0, b.x1, a.y0 + 0.6) if end == "low" else Box(a.x0, a.y1 - 0.6, b.x1, a.y1))

    def tap(n, end, to_y):
        pad = placed[n].ports[end]
        x = pad.cx
        y = pad.y1 - 0.5 if end == "high" else pad.y0 + 0.5
        drop(canvas, Box(x - 0.3, y - 0.3, x + 0.3, y + 0.3), 1, 3)
        canvas.wire(MET3, [(x, y), (x, to_y)], 0.5)
        drop(canvas, Box(x - 0.3, to_y - 0.3, x + 0.3, to_y + 0.3), 2, 3)
        return x

    tap(0, "low", rails["vdd"].cy)
    tap(6, "high", rails["vss"].cy)
    tap(3, "low", rails["vmid"].cy)
    x = tap(2, "high", BIAS_Y)
    canvas.wire(MET2, [(GATE_RES_X * -1, BIAS_Y), (x, BIAS_Y)], 0.5)

    # filter capacitor on vbias, bottom plate to vss
    cap = capacitor(canvas, Mim.of(cells["bias_mim"]), Frame(DIVIDER_X + 17.0, DIVIDER_Y))
    top, plate, capm = cap.ports["top"], cap.ports["plate"], cap.ports["capm"]
    pad = placed[2].ports["high"]
    canvas.rect(MET4, Box(pad.cx - 0.5, top.y1 - 2.0, top.x0 + 1.0, top.y1 - 1.0))
    drop(canvas, Box(pad.cx - 0.4, top.y1 - 1.9, pad.cx + 0.4, top.y1 - 1.1), 3, 4)
    canvas.rect(MET3, Box(pad.cx - 0.25, top.y1 - 1.9, pad.cx + 0.25, pad.y1 - 0.5))
    drop(canvas, Box(capm.x1 + 0.5, rails["vss"].y0, plate.x1 - 0.3, rails["vss"].y1), 2, 3)

    # vd2 to the middle slice's resistors on met4, and its filter capacitor below the vbias one
    # Met3 must stop 1.2 um short of the bank plates, so the tap turns to met4 above them.
    pad = placed[1].ports["low"]
    x, y = pad.cx, pad.y0 + 0.5
    drop(canvas, Box(x - 0.3, y - 0.3, x + 0.3, y + 0.3), 1, 3)
    canvas.wire(MET3, [(x, y), (x, VD2_Y)], 0.5)
    drop(canvas, Box(x - 0.3, VD2_Y - 0.3, x + 0.3, VD2_Y + 0.3), 3, 4)
    cap = capacitor(canvas, Mim.of(cells["bias_mim"]), Frame(DIVIDER_X + 17.0, VD2_CAP_Y))
    top, plate, capm = cap.ports["top"], cap.ports["plate"], cap.ports["capm"]
    canvas.wire(MET4, [(MID_RES_X * -1, VD2_Y), (top.x0 + 1.0, VD2_Y)], 0.5)
    drop(canvas, Box(capm.x1 + 0.5, plate.y1 - 1.5, plate.x1 - 0.3, plate.y1 - 0.7), 2, 3)
    canvas.rect(MET2, Box(capm.x1 + 0.5, plate.y1 - 1.5, plate.x1 - 0.3, rails["vss"].y1))


def supplies(canvas, rails):
    # vss and vdd up the right edge on met3
    canvas.rect(MET2, Box(VSS_RAIL.x1 - 1.0, VSS_RAIL.y0, EDGE_VSS + 0.5, VSS_RAIL.y1))
    drop(canvas, Box(EDGE_VSS - 0.4, VSS_RAIL.y0, EDGE_VSS + 0.4, VSS_RAIL.y1), 2, 3)
    for name, x in (("vss", EDGE_VSS), ("vdd", EDGE_VDD)):
        rail = rails[name]
        canvas.rect(MET2, Box(rail.x0, rail.y0, x + 0.4, rail.y1))
        drop(canvas, Box(x - 0.4, rail.y0, x + 0.4, rail.y1), 2, 3)
    canvas.rect(MET3, Box(EDGE_VSS - 0.5, VSS_RAIL.y0, EDGE_VSS + 0.5, rails["vss"].y1))
    canvas.rect(MET3, Box(EDGE_VDD - 0.5, -6.5, EDGE_VDD + 0.5, rails["vdd"].y1))


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build():
    library = gdstk.read_gds(str(DEVICES))
    cells = {cell.name: cell for cell in library.cells}
    top = gdstk.Cell(TOP)
    canvas = Canvas(top)

    ports = {"left": {}, "right": {}}
    for side, mirror in (("left", False), ("right", True)):
        canvas.mirror = mirror
        half(canvas, cells, ports[side])
    canvas.mirror = False

    # One rpm covers each resistor bank: separate ones at 1.6 um pitch would
    # break the rpm spacing rule.
    rpm = boxes(cells["lift_res"], (86, 20))[0]
    for sign in (-1, 1):
        xs = [sign * x for x in (*RES_X, GATE_RES_X, MID_RES_X)]
        canvas.rect((86, 20), Box(min(xs) + rpm.x0, RES_Y + rpm.y0, max(xs) + rpm.x1, RES_Y + rpm.y1))

    centre(canvas, cells, ports)
    rails = logic(canvas, cells, ports)
    divider(canvas, cells, rails)
    supplies(canvas, rails)

    # port labels
    layer, box = ports["right"]["in"]
    names = {"inn": ports["left"]["in"], "inp": (layer, Box(-box.x1, box.y0, -box.x0, box.y1))}
    names["outp"] = ports["left"]["out"]
    names["outn"] = (MET4, Box(-ports["left"]["out"][1].x1, TRUNK.y0, -ports["left"]["out"][1].x0, TRUNK.y1))
    names["vctrl"] = ports["left"]["vctrl"]
    names |= {name: ports[name] for name in ("b0", "b1", "b2", "b3", "ib", "en", "vss")}
    names["vdd"] = (MET3, Box(EDGE_VDD - 0.5, 0.0, EDGE_VDD + 0.5, 1.0))
    for name, (layer, box) in names.items():
        canvas.label(layer, name, box.cx, box.cy)

    used = {top, *top.dependencies(True)}
    out = gdstk.Library(TOP)
    out.add(*used)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    sys.exit(build())
