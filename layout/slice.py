import argparse
import math
from pathlib import Path

import gdstk

GRID = 0.005
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

LICON = 0.17
GATE_GAP = 0.08
END = 0.31
INNER = 0.33
TRACK = 0.26
M3 = 0.30
WIDTH = 12.0
SAE_X = 11.75
SENSE_X = 11.015
WEN_X = 11.0
SHIELD = 2.4
OUTPUT_LANE = 3.79
DRAIN_LANE = 4.625
UNDECIDED_LANE = 2.84
TAP_GAP = 0.5
SHIELD_TRACK = 0.14
LATCH_TRACKS = {"LATCH_TOP": 1.95, "UNDECIDED_LOW": 2.35, "DRAIN": 2.75, "DRAIN_SHIELD": 3.09, "SAE": 3.43,
                "SENSE_LOW": 3.88, "OUT_SHIELD": 4.22, "OUT": 4.56, "OUTB": 4.96, "OUTB_SHIELD": 5.3,
                "SENSE_HIGH": 5.64, "GATES": 6.04}


def snap(value):
    return round(math.floor(value / GRID + 0.5) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.shapes = {key: [] for key in LAYER}
        self.origin = 0.0
        self.flip = False

    def place(self, origin=0.0, flip=False):
        self.origin, self.flip = origin, flip

    def x(self, value):
        return self.origin - value if self.flip else self.origin + value

    def box(self, layer, x0, y0, x1, y1):
        a, b = sorted((self.x(x0), self.x(x1)))
        y0, y1 = sorted((y0, y1))
        self.shapes[layer].append((snap(a), snap(y0), snap(b), snap(y1)))

    def centred(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(self.x(x)), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def write(self, path):
        for layer, boxes in self.shapes.items():
            polygons = [gdstk.rectangle((a, b), (c, d)) for a, b, c, d in boxes if c > a and d > b]
            if layer == "npc":
                polygons = [gdstk.rectangle(*box) for box in clusters(polygons, 0.28)]
            if layer in ("nsdm", "psdm"):
                # Fill implant gaps under the 0.38 um spacing rule, as between two strips of one type.
                polygons = gdstk.offset(polygons, 0.19, join="miter", use_union=True)
                polygons = gdstk.offset(polygons, -0.19, join="miter", use_union=True)
            else:
                polygons = gdstk.boolean(polygons, [], "or")
            number, kind = LAYER[layer]
            for polygon in polygons:
                polygon.layer, polygon.datatype = number, kind
                self.cell.add(polygon)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(path)


class Strip:
    """A row of gates on one diffusion, gates vertical, their widths along y."""

    def __init__(self, canvas, x0, y0, items, kind, up=True):
        self.sd, self.gates = [], []
        x = x0
        count = len(items)
        for index, item in enumerate(items):
            if index % 2 == 0:
                name, width, contact = (item + (None, True)[len(item) - 1:])[:3] if isinstance(item, tuple) else (item, None, True)
                if width is None:
                    width = END if index in (0, count - 1) else INNER
                self.sd.append({"net": name, "left": x, "right": x + width, "x": x + width / 2, "contact": contact})
                x += width
            else:
                net, w, length = item
                lo, hi = (y0, y0 + w) if up else (y0 - w, y0)
                self.gates.append({"net": net, "x": x + length / 2, "l": length, "lo": lo, "hi": hi,
                                   "plo": lo - 0.13, "phi": hi + 0.13})
                x += length
        self.left, self.right = x0, x
        for index, gate in enumerate(self.gates):
            left, right = self.sd[index], self.sd[index + 1]
            # Where a neighbour is narrower, the step in the diffusion sits next to it, so this gate keeps
            # the full 0.25 um overhang that Magic asks for.
            a, b = left["left"], right["right"]
            if index > 0 and height(self.gates[index - 1]) < height(gate):
                a += GATE_GAP
            if index < len(self.gates) - 1 and height(self.gates[index + 1]) < height(gate):
                b -= GATE_GAP
            canvas.box("diff", a, gate["lo"], b, gate["hi"])
            canvas.box("poly", gate["x"] - gate["l"] / 2, gate["plo"], gate["x"] + gate["l"] / 2, gate["phi"])
        for index, sd in enumerate(self.sd):
            near = [self.gates[i] for i in (index - 1, index) if 0 <= i < len(self.gates)]
            lo, hi = max(g["lo"] for g in near), min(g["hi"] for g in near)
            sd["dlo"], sd["dhi"] = lo, hi
            if not sd["contact"]:
                continue
            count = max(1, int((hi - lo - 0.12 - LICON) / 0.34 + 1e-6) + 1)
            span = LICON + (count - 1) * 0.34
            start = snap(lo + (hi - lo - span) / 2)
            for n in range(count):
                canvas.centred("licon", sd["x"], start + LICON / 2 + n * 0.34, LICON, LICON)
            sd["lo"], sd["hi"] = start - 0.09, start + span + 0.09
            canvas.box("li", sd["x"] - 0.085, sd["lo"], sd["x"] + 0.085, sd["hi"])
        self.lo = min(g["lo"] for g in self.gates)
        self.hi = max(g["hi"] for g in self.gates)
        canvas.box("psdm" if kind == "p" else "nsdm", self.left - 0.125, self.lo - 0.125, self.right + 0.125, self.hi + 0.125)

    def net(self, name):
        return [sd for sd in self.sd if sd["net"] == name]

    def gate(self, name):
        return [g for g in self.gates if g["net"] == name]


def height(gate):
    return gate["hi"] - gate["lo"]


def clusters(polygons, reach):
    """Bounding boxes of the groups of shapes that lie closer than reach."""
    boxes = [list(map(list, polygon.bounding_box())) for polygon in polygons]
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                (a0, a1), (b0, b1) = boxes[i], boxes[j]
                if a0[0] - reach < b1[0] and b0[0] - reach < a1[0] and a0[1] - reach < b1[1] and b0[1] - reach < a1[1]:
                    boxes[i] = [[min(a0[0], b0[0]), min(a0[1], b0[1])], [max(a1[0], b1[0]), max(a1[1], b1[1])]]
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    return boxes


def poly_to(canvas, gate, y):
    half = gate["l"] / 2
    canvas.box("poly", gate["x"] - half, min(y, gate["plo"]), gate["x"] + half, max(y, gate["phi"]))


def poly_contact(canvas, x, y, mcon=True):
    canvas.centred("poly", x, y, 0.27, 0.33)
    canvas.centred("licon", x, y, LICON, LICON)
    canvas.centred("li", x, y, 0.17, 0.35)
    canvas.centred("npc", x, y, 0.4, 0.4)
    if mcon:
        canvas.centred("mcon", x, y, 0.17, 0.17)


def mcon(canvas, x, y, pad=True):
    canvas.centred("mcon", x, y, 0.17, 0.17)
    if pad:
        canvas.centred("met1", x, y, 0.32, 0.32)


def via(canvas, x, y, pad1=True, pad2=False):
    canvas.centred("via", x, y, 0.15, 0.15)
    if pad1:
        canvas.centred("met1", x, y, 0.32, 0.32)
    if pad2:
        canvas.centred("met2", x, y, 0.26, 0.32)


def via2(canvas, x, y):
    canvas.centred("via2", x, y, 0.2, 0.2)
    canvas.centred("met2", x, y, 0.37, 0.37)
    # Pad the via in metal 3, since the 0.30 um crossing lines alone enclose it by less than 0.065 um.
    canvas.centred("met3", x, y, 0.34, 0.34)


def stack(canvas, x, y):
    """li to met2 at one point, on an S/D strap or a contact pad."""
    mcon(canvas, x, y)
    via(canvas, x, y, pad1=False, pad2=True)


def hline(canvas, layer, x0, x1, y, width):
    canvas.box(layer, x0, y - width / 2, x1, y + width / 2)


def vline(canvas, layer, x, y0, y1, width):
    canvas.box(layer, x - width / 2, y0, x + width / 2, y1)


def track(canvas, x0, x1, y):
    lo, hi = sorted((x0, x1))
    hline(canvas, "met1", lo - 0.16, hi + 0.16, y, TRACK)


def lane(canvas, x, y0, y1, width=0.26):
    lo, hi = sorted((y0, y1))
    vline(canvas, "met2", x, lo - 0.16, hi + 0.16, width)


def strap(canvas, sd, y):
    canvas.box("li", sd["x"] - 0.085, min(y, sd["lo"]), sd["x"] + 0.085, max(y, sd["hi"]))


def rail(canvas, y, kind):
    """A met1 rail over a tap strip, the full slice wide."""
    hline(canvas, "met1", 0, WIDTH, y, 0.48)
    canvas.box("tap", 0.2, y - 0.205, WIDTH - 0.2, y + 0.205)
    canvas.box("li", 0.2, y - 0.165, WIDTH - 0.2, y + 0.165)
    canvas.box("nsdm" if kind == "n" else "psdm", 0.075, y - 0.33, WIDTH - 0.075, y + 0.33)
    count = int((WIDTH - 0.4 - 0.24 - LICON) / 0.5) + 1
    start = (WIDTH - (count - 1) * 0.5) / 2
    for n in range(count):
        canvas.centred("licon", start + n * 0.5, y, LICON, LICON)
        canvas.centred("mcon", start + n * 0.5, y, LICON, LICON)
    if kind == "n":
        canvas.box("nwell", 0, y - 0.42, WIDTH, y + 0.42)


def shared_gates(canvas, lower, upper):
    """Join each gate of the lower strip to the gate of the upper strip at the same x."""
    for gate in lower.gates:
        for other in upper.gates:
            if abs(other["x"] - gate["x"]) < 1e-6:
                poly_to(canvas, gate, other["plo"] + 0.01)


def latch_side(canvas, y0, top, names):
    """One NOR of the output latch, drawn as the STORED side."""
    driver, own, other, stack_net = names
    x0 = 3.635
    n = Strip(canvas, x0, y0 + 0.5, ["VSS", (driver, 0.42, 0.15), own, (other, 0.42, 0.15), "VSS"], "n")
    p = Strip(canvas, x0, top, ["VDD", (driver, 0.84, 0.15), (stack_net, None, False), (other, 0.84, 0.15), own], "p", up=False)
    shared_gates(canvas, n, p)
    return n, p


def output_latch(canvas, y0):
    """Row 5: the two NORs mirrored about the centre line, the Q buffer beside them."""
    tracks = {"OTHER": y0 + 1.38, "OWN": y0 + 1.78, "OUTPUT": y0 + 2.18}
    top = tracks["OUTPUT"] + 1.18
    rail_y = top + 0.5
    canvas.place(0, False)
    set_n, set_p = latch_side(canvas, y0, top, ("OUTB", "STORED", "STORED_B", "STORED_STACK"))
    canvas.place(WIDTH, True)
    reset_n, reset_p = latch_side(canvas, y0, top, ("OUT", "STORED_B", "STORED", "STORED_STACK_B"))
    canvas.place(0, False)
    buffer_n = Strip(canvas, 9.4, y0 + 0.5, ["VSS", ("STORED_B", 0.5, 0.15), "Q", ("STORED_B", 0.5, 0.15), "VSS"], "n")
    buffer_p = Strip(canvas, 9.4, top, ["VDD", ("STORED_B", 1.0, 0.15), "Q", ("STORED_B", 1.0, 0.15), "VDD"], "p", up=False)
    shared_gates(canvas, buffer_n, buffer_p)
    for sd in buffer_n.net("VSS"):
        strap(canvas, sd, y0)
    for sd in buffer_p.net("VDD"):
        strap(canvas, sd, rail_y)
    for side, (n, p) in enumerate(((set_n, set_p), (reset_n, reset_p))):
        canvas.place(*((0, False), (WIDTH, True))[side])
        for sd in n.net("VSS"):
            strap(canvas, sd, y0)
        for sd in p.net("VDD"):
            strap(canvas, sd, rail_y)
        driver, other = n.gates
        poly_contact(canvas, driver["x"], tracks["OUTPUT"])
        canvas.centred("via", OUTPUT_LANE, tracks["OUTPUT"], 0.15, 0.15)
        track(canvas, OUTPUT_LANE, driver["x"], tracks["OUTPUT"])
        lane(canvas, OUTPUT_LANE, tracks["OUTPUT"], rail_y + 0.5)
        poly_contact(canvas, other["x"], tracks["OTHER"])
        for sd in (n.sd[1], p.sd[-1]):
            stack(canvas, sd["x"], mid(sd))
            lane(canvas, sd["x"], mid(sd), tracks["OWN"])
            canvas.centred("via", sd["x"], tracks["OWN"], 0.15, 0.15)
    canvas.place(0, False)
    for g in buffer_n.gates:
        poly_contact(canvas, g["x"], tracks["OWN"])

    # STORED and STORED_B swap tracks at the centre line
    # OUT and OUTB then each sit over their own side's node. STORED runs on past the OUTB
    # contact as far as STORED_B runs to the buffer, so the two tracks stay mirror images.
    low, high = tracks["OTHER"], tracks["OWN"]
    buffer_x = buffer_n.gates[-1]["x"]
    track(canvas, WIDTH - buffer_x, 5.5, high)
    track(canvas, 6.5, WIDTH - 4.5, low)
    canvas.centred("via", 5.5, high, 0.15, 0.15)
    canvas.centred("via", 6.5, low, 0.15, 0.15)
    lane(canvas, 5.5, (low + high) / 2, high)
    hline(canvas, "met2", 5.37, 6.63, (low + high) / 2, 0.26)
    lane(canvas, 6.5, low, (low + high) / 2)
    track(canvas, 4.5, 6.0, low)
    vline(canvas, "met1", 6.0, low, high, TRACK)
    track(canvas, 6.0, buffer_x, high)
    canvas.box("nwell", WIDTH - 11.0, min(set_p.lo, buffer_p.lo) - 0.2, 11.0, rail_y)

    q, qp = buffer_n.net("Q")[0], buffer_p.net("Q")[0]
    stack(canvas, q["x"], mid(q))
    stack(canvas, qp["x"], mid(qp))
    lane(canvas, q["x"], y0 - 0.6, mid(qp))
    return rail_y, {"Q": (q["x"], y0 - 0.5), "STORED": (5.0, high), "STORED_B": (WIDTH - 5.0, high)}


def tap_strip(canvas, x0, x1, y, kind):
    """A short substrate or well tap under a met1 strap."""
    canvas.box("tap", x0, y - 0.205, x1, y + 0.205)
    canvas.box("li", x0, y - 0.165, x1, y + 0.165)
    canvas.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    count = int((x1 - x0 - 0.24 - LICON) / 0.5) + 1
    start = (x0 + x1 - (count - 1) * 0.5) / 2
    for n in range(count):
        canvas.centred("licon", start + n * 0.5, y, LICON, LICON)
        canvas.centred("mcon", start + n * 0.5, y, LICON, LICON)
    hline(canvas, "met1", x0, x1, y, 0.26)


def amplifier_latch(canvas, y0):
    """The drain resets, header, latch and hold stacks over VDD at y0, the UNDECIDED NOR on the centre line."""
    t = {name: y0 + offset for name, offset in LATCH_TRACKS.items()}
    n_top = t["GATES"] + 1.775
    n = Strip(canvas, 3.105, n_top, ["OUT", ("OUTB", 0.5, 0.15), "VSS", ("SENSE_B", 0.42, 0.15), "OUT",
                                     ("DRAIN_L", 1.5, 0.5), ("HOLD_L", 0.33, False), ("UNDECIDED", 1.0, 0.15), "VSS",
                                     ("OUT", 0.42, 0.15), "UNDECIDED", ("OUTB", 0.42, 0.15),
                                     "VSS", ("UNDECIDED", 1.0, 0.15), ("HOLD_R", 0.33, False), ("DRAIN_R", 1.5, 0.5),
                                     "OUTB", ("SENSE_B", 0.42, 0.15), "VSS", ("OUT", 0.5, 0.15), "OUTB"], "n", up=False)
    nor = Strip(canvas, 5.375, y0 + 0.5, ["VDD", ("OUT", 0.84, 0.15), ("UNDECIDED_STACK", None, False),
                                         ("OUTB", 0.84, 0.15), "UNDECIDED"], "p")
    shared_gates(canvas, nor, n)
    half_gates, half_sd = n.gates[:4], n.sd[:5]

    # each half, drawn as the left one and mirrored for the right
    for side, (origin, flip) in enumerate(((0, False), (WIDTH, True))):
        canvas.place(origin, flip)
        own, other, drain = (("OUT", "OUTB", "DRAIN_L"), ("OUTB", "OUT", "DRAIN_R"))[side]
        # LATCH_TOP is widened to 0.48 um, so the latch PMOS contact clears both the SENSE_B poly and the output strap.
        p = Strip(canvas, 2.755, y0 + 0.5, [drain, ("SAE", 1.0, 0.5), "VDD", ("SENSE_B", 2.0, 0.15), ("LATCH_TOP", 0.48),
                                            (other, 2.0, 0.15), own], "p")
        strap(canvas, p.net("VDD")[0], y0)
        g = p.gate("SAE")[0]
        poly_to(canvas, g, t["SAE"])
        poly_contact(canvas, g["x"], t["SAE"])
        sense = p.gate("SENSE_B")[0]
        poly_to(canvas, sense, half_gates[1]["plo"] + 0.01)
        for y in (t["SENSE_LOW"], t["SENSE_HIGH"]):
            poly_contact(canvas, sense["x"], y)
        canvas.centred("mcon", p.net("LATCH_TOP")[0]["x"], t["LATCH_TOP"], 0.17, 0.17)

        # The latch PMOS contact sits off its gate's centre, away from the output strap beside it.
        g = p.gate(other)[0]
        poly_to(canvas, g, t[other])
        poly_contact(canvas, g["x"] - 0.15, t[other])
        sd = p.net(own)[0]
        strap(canvas, sd, max(t["OUT"], t["OUTB"]) + 0.1)
        canvas.centred("mcon", sd["x"], t[own], 0.17, 0.17)

        # drain reset to the hold gate and on up to the pair
        sd = p.net(drain)[0]
        strap(canvas, sd, t["DRAIN"] + 0.1)
        canvas.centred("mcon", sd["x"], t["DRAIN"], 0.17, 0.17)
        track(canvas, sd["x"], DRAIN_LANE, t["DRAIN"])
        via(canvas, DRAIN_LANE, t["DRAIN"], pad1=False)
        poly_to(canvas, half_gates[2], t["GATES"])
        poly_contact(canvas, DRAIN_LANE, t["GATES"])
        via(canvas, DRAIN_LANE, t["GATES"], pad1=False)
        canvas.centred("met1", DRAIN_LANE, t["GATES"], 0.32, 0.26)

        # cross-coupled NMOS gate and the hold stop
        g = half_gates[0]
        poly_to(canvas, g, t[other])
        poly_contact(canvas, g["x"], t[other])
        g = half_gates[3]
        poly_to(canvas, g, t["GATES"])
        poly_contact(canvas, g["x"] + 0.03, t["GATES"])

        # NMOS outputs down to their own track, and the other output on down to the output latch
        for sd in (half_sd[0], half_sd[2]):
            stack(canvas, sd["x"], mid(sd))
            lane(canvas, sd["x"], t["OUT"], mid(sd))
            via(canvas, sd["x"], t[own], pad1=False)
        for sd in (half_sd[1], half_sd[4]):
            strap(canvas, sd, n_top + TAP_GAP)
        via(canvas, OUTPUT_LANE, t[other], pad1=False)
        lane(canvas, OUTPUT_LANE, y0, max(t["OUT"], t["OUTB"]))

    # grounded shields of each half, SAE off its drain track and SENSE_B off its output track
    # The drain shield is grounded through the shield tab beside it. The output shield runs the
    # full width, with a via pad to each shield lane where the output tracks stop short.
    for origin, flip, output in ((0, False, "OUT"), (WIDTH, True, "OUTB")):
        canvas.place(origin, flip)
        hline(canvas, "met1", SHIELD - 0.16, DRAIN_LANE + 0.3, t["DRAIN_SHIELD"], SHIELD_TRACK)
        y = t[output + "_SHIELD"]
        hline(canvas, "met1", SHIELD - 0.16, WIDTH - SHIELD + 0.16, y, SHIELD_TRACK)
        pad = 0.09 if y < t[output] else -0.09
        for x in (SHIELD, WIDTH - SHIELD):
            via(canvas, x, y + pad, pad2=True)
    canvas.place(0, False)

    # NOR output, its two sides joined through the centre lane
    strap(canvas, nor.net("VDD")[0], y0)
    sd = nor.net("UNDECIDED")[0]
    strap(canvas, sd, t["UNDECIDED_LOW"] + 0.1)
    canvas.centred("mcon", sd["x"], t["UNDECIDED_LOW"], 0.17, 0.17)
    poly_contact(canvas, nor.gate("OUT")[0]["x"], t["OUT"])
    poly_contact(canvas, nor.gate("OUTB")[0]["x"], t["OUTB"])
    sd = n.net("UNDECIDED")[0]
    strap(canvas, sd, t["GATES"] - 0.1)
    canvas.centred("mcon", sd["x"], t["GATES"], 0.17, 0.17)
    for y in (t["GATES"], t["UNDECIDED_LOW"]):
        via(canvas, 6.0, y, pad1=False)
    lane(canvas, 6.0, t["UNDECIDED_LOW"], t["GATES"])
    for x in (UNDECIDED_LANE, WIDTH - UNDECIDED_LANE):
        via(canvas, x, t["UNDECIDED_LOW"], pad1=False)

    # tracks across the latch
    # OUT and OUTB lie between their shields, so each has its partner on one side and ground on the other.
    outer = half_sd[0]["x"]
    track(canvas, outer, WIDTH - half_gates[0]["x"], t["OUT"])
    track(canvas, half_gates[0]["x"], WIDTH - outer, t["OUTB"])
    track(canvas, WIDTH - SAE_X, SAE_X, t["SAE"])
    for y in (t["SENSE_LOW"], t["SENSE_HIGH"]):
        track(canvas, WIDTH - SENSE_X, SENSE_X, y)
    x = p.net("LATCH_TOP")[0]["x"]
    track(canvas, x, WIDTH - x, t["LATCH_TOP"])
    track(canvas, UNDECIDED_LANE, WIDTH - UNDECIDED_LANE, t["UNDECIDED_LOW"])
    x = half_gates[3]["x"]
    track(canvas, x, WIDTH - x, t["GATES"])
    canvas.box("nwell", WIDTH - 11.7, y0, 11.7, y0 + 3.7)
    return n_top, t


def sense_inverter(canvas, y0, t):
    """SENSE_B = !SAE beside the right shield, its PMOS in the latch's well."""
    p = Strip(canvas, 10.4, y0 + 0.5, ["VDD", ("SAE", 0.84, 0.15), "SENSE_B"], "p")
    n = Strip(canvas, 10.4, t["SENSE_HIGH"] + 0.45, ["VSS", ("SAE", 0.42, 0.15), "SENSE_B"], "n")
    shared_gates(canvas, p, n)
    strap(canvas, p.net("VDD")[0], y0)
    g = p.gates[0]
    poly_contact(canvas, g["x"] - 0.11, t["SAE"])
    strap(canvas, p.net("SENSE_B")[0], t["SENSE_LOW"] + 0.1)
    canvas.centred("mcon", SENSE_X, t["SENSE_LOW"], 0.17, 0.17)
    strap(canvas, n.net("SENSE_B")[0], t["SENSE_HIGH"] - 0.1)
    canvas.centred("mcon", SENSE_X, t["SENSE_HIGH"], 0.17, 0.17)
    return n.net("VSS")[0]


def sense_amp(canvas, y0):
    """Row 4: the latch over VDD at y0, the input pair, the tail and VSS at the returned y."""
    canvas.place(0, False)
    n_top, t = amplifier_latch(canvas, y0)
    vss = sense_inverter(canvas, y0, t)
    tap_y = n_top + TAP_GAP
    strap(canvas, vss, tap_y)
    tap_strip(canvas, 2.75, 10.75, tap_y, "p")
    q0 = tap_y + 0.6

    # input pair, A B over B A, dummy poly beyond each end
    rows = {
        "top": Strip(canvas, 5.0, q0 + 5.17, ["DRAIN_L", ("DL", 4.0, 0.5), ("TAIL", 0.38), ("DLB", 4.0, 0.5), "DRAIN_R"], "n"),
        "bottom": Strip(canvas, 5.0, q0 + 0.7, ["DRAIN_R", ("DLB", 4.0, 0.5), ("TAIL", 0.38), ("DL", 4.0, 0.5), "DRAIN_L"], "n"),
    }
    for strip in rows.values():
        for left in (4.42, 7.08):
            canvas.box("poly", left, strip.lo - 0.13, left + 0.5, strip.hi + 0.13)
    top_pad, upper, lower = q0 + 9.45, q0 + 0.4, q0
    for g in rows["top"].gates:
        poly_to(canvas, g, top_pad)
        poly_contact(canvas, g["x"], top_pad)
        stack(canvas, g["x"], top_pad)
    # Both bottom gates carry a pad under each bridge, so the two bridges see the same poly and li.
    for g in rows["bottom"].gates:
        poly_to(canvas, g, lower)
        for y in (upper, lower):
            poly_contact(canvas, g["x"], y, mcon=False)
        canvas.box("li", g["x"] - 0.085, lower, g["x"] + 0.085, upper)

    # DL and DLB bridges to the bottom gates
    dl, dlb = rows["top"].gate("DL")[0]["x"], rows["top"].gate("DLB")[0]["x"]
    via(canvas, dl, upper, pad1=False)
    track(canvas, dl, dlb, upper)
    mcon(canvas, dlb, upper, pad=False)
    via(canvas, dlb, lower, pad1=False)
    track(canvas, dl, dlb, lower)
    mcon(canvas, dl, lower, pad=False)

    # drains and tail
    top_row, bottom_row = q0 + 7.17, (q0 + 2.5, q0 + 2.9)
    for x in (DRAIN_LANE, WIDTH - DRAIN_LANE):
        lane(canvas, x, t["DRAIN"], top_row)
    for name, lane_x in (("DRAIN_L", DRAIN_LANE), ("DRAIN_R", WIDTH - DRAIN_LANE)):
        sd = rows["top"].net(name)[0]
        mcon(canvas, sd["x"], top_row, pad=False)
        via(canvas, lane_x, top_row, pad1=False)
        track(canvas, lane_x, sd["x"], top_row)
    for (name, lane_x), y in zip((("DRAIN_L", DRAIN_LANE), ("DRAIN_R", WIDTH - DRAIN_LANE)), bottom_row):
        sd = rows["bottom"].net(name)[0]
        mcon(canvas, sd["x"], y, pad=False)
        via(canvas, lane_x, y, pad1=False)
        track(canvas, lane_x, sd["x"], y)
    stack(canvas, 6.0, top_row)
    for y in (q0 + 1.5, q0 + 3.9):
        stack(canvas, 6.0, y)

    # grounded met1 guards beside the bridges and the bottom-row drain tracks
    # Each of these tracks then has its partner on one side and a guard on the other. The
    # middle guard serves both pairs, and the top one mirrors it about the drain tracks.
    for y in (lower - 0.4, upper + 0.4, sum(bottom_row) - upper - 0.4):
        track(canvas, SHIELD, WIDTH - SHIELD, y)
        for x in (SHIELD, WIDTH - SHIELD):
            via(canvas, x, y, pad1=False, pad2=True)

    # tail stack, TAIL to VSS on PCH_B & READ & UNDECIDED
    # The PCH_B gate is centred between the data lines, and the TAIL, READ and UNDECIDED tracks cross both.
    s = {"TAIL": top_pad + 0.5, "READ": top_pad + 0.9, "UNDECIDED": top_pad + 1.3, "PCH_B": top_pad + 1.75}
    n_top = top_pad + 2.75
    rail_y = n_top + 0.475
    tail = Strip(canvas, 4.105, n_top, ["TAIL", ("UNDECIDED", 1.0, 0.15), ("TAIL_STOP", None, False), ("READ", 0.42, 0.7),
                                       ("TAIL_READ", None, False), ("PCH_B", 0.42, 0.15), "VSS"], "n", up=False)
    strap(canvas, tail.net("VSS")[0], rail_y)
    for g in tail.gates:
        poly_to(canvas, g, s[g["net"]])
        poly_contact(canvas, g["x"], s[g["net"]])
    canvas.centred("met1", 6.0, s["PCH_B"], 0.32, 0.32)
    via(canvas, 6.0, s["PCH_B"], pad1=False, pad2=True)
    sd = tail.net("TAIL")[0]
    stack(canvas, sd["x"], mid(sd))
    lane(canvas, sd["x"], s["TAIL"], mid(sd))
    for x in (sd["x"], 6.0):
        via(canvas, x, s["TAIL"], pad1=False)
    track(canvas, sd["x"], WIDTH - sd["x"], s["TAIL"])
    lane(canvas, 6.0, q0 + 1.5, s["TAIL"])
    lane(canvas, dl, lower, rail_y + 0.6)
    lane(canvas, dlb, lower, rail_y + 0.6)
    for x in (UNDECIDED_LANE, WIDTH - UNDECIDED_LANE):
        lane(canvas, x, t["UNDECIDED_LOW"], s["UNDECIDED"])
        via(canvas, x, s["UNDECIDED"], pad1=False)
    track(canvas, UNDECIDED_LANE, WIDTH - UNDECIDED_LANE, s["UNDECIDED"])

    # READ = !WEN beside the right shield, its PMOS under the NMOS on a well tap of its own
    wen_y = s["PCH_B"] + 0.1
    n_read = Strip(canvas, 10.615, n_top, ["VSS", ("WEN", 0.42, 0.15), "READ"], "n", up=False)
    p_read = Strip(canvas, 10.615, wen_y - 0.35, ["VDD", ("WEN", 0.84, 0.15), "READ"], "p", up=False)
    shared_gates(canvas, p_read, n_read)
    strap(canvas, n_read.net("VSS")[0], rail_y)
    # The WEN contact sits off its gate's centre, away from the READ strap beside it.
    poly_contact(canvas, WEN_X - 0.12, wen_y)
    canvas.box("met1", WEN_X - 0.28, wen_y - 0.16, WEN_X + 0.16, wen_y + 0.16)
    via(canvas, WEN_X, wen_y, pad1=False, pad2=True)
    read = p_read.net("READ")[0]
    strap(canvas, n_read.net("READ")[0], mid(read))
    canvas.centred("mcon", read["x"], s["READ"], 0.17, 0.17)
    track(canvas, WIDTH - read["x"], read["x"], s["READ"])
    tap_y = p_read.lo - 0.515
    tap_strip(canvas, 10.615, 11.385, tap_y, "n")
    strap(canvas, p_read.net("VDD")[0], tap_y)
    hline(canvas, "met1", 10.615, WIDTH + 0.41, tap_y, 0.32)
    via(canvas, WIDTH + 0.25, tap_y, pad1=False, pad2=True)
    canvas.box("nwell", 10.4, tap_y - 0.42, 11.6, p_read.hi + 0.18)

    # SAE lane from the write row to the latch and the SENSE_B inverter
    via(canvas, SAE_X, t["SAE"], pad1=False, pad2=True)
    lane(canvas, SAE_X, t["SAE"], rail_y + 0.3, width=0.14)
    return rail_y, {"PCH_B": s["PCH_B"], "WEN": wen_y, "OUT": t["OUT"], "OUTB": t["OUTB"], "DRAIN": t["DRAIN"]}


def offset_stack(canvas, x_mcon, x_via, y):
    """An mcon on a strap and a via beside it, joined by one met1 pad."""
    canvas.centred("mcon", x_mcon, y, 0.17, 0.17)
    canvas.centred("via", x_via, y, 0.15, 0.15)
    lo, hi = sorted((x_mcon, x_via))
    canvas.box("met1", lo - 0.16, y - 0.16, hi + 0.16, y + 0.16)
    canvas.centred("met2", x_via, y, 0.26, 0.32)


def mid(sd):
    return (sd["lo"] + sd["hi"]) / 2


def write_row(canvas, y0):
    """Row 3: write driver over VSS at y0, data-line precharge and isolation under VDD at the returned y."""
    top = y0 + 9.35
    rail_y = top + 0.5
    t = {"WBL": y0 + 3.8, "D_B": y0 + 4.2, "D": y0 + 5.0, "WEN": y0 + 4.6, "SAE": y0 + 6.55, "PCH_B": y0 + 7.0, "MUX": y0 + 7.8}
    chain = Strip(canvas, 4.895, y0 + 0.5, ["WBL", ("D_B", 3.0, 0.15), ("LOW_L", None, False), ("WEN", 3.0, 0.15), "VSS",
                                            ("WEN", 3.0, 0.15), ("LOW_R", None, False), ("D", 3.0, 0.15), "WBLB"], "n")
    inv_n = Strip(canvas, 1.3, y0 + 0.5, ["VSS", ("D", 0.42, 0.15), "D_B"], "n")
    inv_p = Strip(canvas, 1.3, y0 + 5.35, ["VDD", ("D", 0.84, 0.15), "D_B"], "p")
    iso = Strip(canvas, 4.895, top, ["MUX_L", ("SAE", 2.0, 0.15), "DL", ("PCH_B", 0.5, 0.15), "VDD",
                                     ("PCH_B", 0.5, 0.15), "DLB", ("SAE", 2.0, 0.15), "MUX_R"], "p", up=False)
    eq = Strip(canvas, 5.615, y0 + 5.35, ["DL", ("PCH_B", 0.42, 0.15), "DLB"], "p")
    shared_gates(canvas, inv_n, inv_p)
    for sd in chain.net("VSS") + inv_n.net("VSS"):
        strap(canvas, sd, y0)
    for sd in inv_p.net("VDD") + iso.net("VDD"):
        strap(canvas, sd, rail_y)
    canvas.box("nwell", 0, y0 + 5.1, WIDTH, rail_y)

    # each half, drawn as the left one and mirrored for the right
    for side, (origin, flip) in enumerate(((0, False), (WIDTH, True))):
        canvas.place(origin, flip)
        name = ("WBL", "WBLB")[side]

        # write line precharge and the write line from the mux row drop
        pre = Strip(canvas, 3.4, top, [name, ("PCH_B", 0.42, 0.15), "VDD"], "p", up=False)
        strap(canvas, pre.net("VDD")[0], rail_y)
        g = pre.gates[0]
        poly_to(canvas, g, t["PCH_B"])
        poly_contact(canvas, g["x"], t["PCH_B"])
        for sd in (pre.net(name)[0], chain.net("WBL")[0]):
            stack(canvas, sd["x"], mid(sd))
            lane(canvas, sd["x"], mid(sd), t["WBL"])
            via(canvas, sd["x"], t["WBL"], pad1=False)
        via(canvas, 0.12, t["WBL"], pad1=False)
        track(canvas, 0.12, 5.05, t["WBL"])

        # isolation source to the mux line drop
        canvas.centred("mcon", 5.05, t["MUX"], 0.17, 0.17)
        via(canvas, 3.0, t["MUX"], pad1=False)
        track(canvas, 3.0, 5.05, t["MUX"])

        # data line, its equaliser and its lane down to the pair
        data_line_y = mid(iso.net("DL")[0])
        offset_stack(canvas, 5.52, 5.56, data_line_y)
        offset_stack(canvas, 5.77, 5.56, mid(eq.sd[0]))
        lane(canvas, 5.56, y0, data_line_y, width=0.2)

        # SAE up to metal 3, WEN down from the mux row
        via(canvas, 4.5, t["SAE"], pad1=False)
        via2(canvas, 4.5, t["SAE"])
        via(canvas, 5.0, t["WEN"], pad1=False, pad2=True)
        lane(canvas, 5.0, t["WEN"], rail_y + 2.55, width=0.14)
    canvas.place(0, False)

    # gates of the driver and the inverter
    for g in chain.gate("WEN") + inv_n.gate("D"):
        poly_to(canvas, g, t[g["net"]])
        poly_contact(canvas, g["x"], t[g["net"]])

    # D_B and D gates of the driver, a pad under each track and an mcon on the gate's own
    for g in chain.gate("D_B") + chain.gate("D"):
        poly_to(canvas, g, t["D"])
        for net in ("D_B", "D"):
            poly_contact(canvas, g["x"], t[net], mcon=(net == g["net"]))
    sd_n, sd_p = inv_n.net("D_B")[0], inv_p.net("D_B")[0]
    stack(canvas, sd_n["x"], mid(sd_n))
    stack(canvas, sd_p["x"], mid(sd_p))
    lane(canvas, sd_n["x"], mid(sd_n), mid(sd_p))
    # The D_B and D tracks span the slice evenly about the centre line, so DL and DLB cross them alike.
    via(canvas, sd_n["x"], t["D_B"], pad1=False)
    track(canvas, sd_n["x"], WIDTH - sd_n["x"], t["D_B"])
    via(canvas, 1.0, t["D"], pad1=False, pad2=True)
    track(canvas, 1.0, WIDTH - 1.0, t["D"])
    track(canvas, 5.0, 7.0, t["WEN"])

    # isolation and precharge gates
    for g in iso.gate("SAE"):
        poly_to(canvas, g, t["SAE"])
        poly_contact(canvas, g["x"], t["SAE"])
    track(canvas, 4.5, 7.5, t["SAE"])
    for g in iso.gate("PCH_B") + eq.gates:
        poly_to(canvas, g, t["PCH_B"])
    canvas.box("poly", 5.685, t["PCH_B"] - 0.165, 6.315, t["PCH_B"] + 0.165)
    poly_contact(canvas, 6.0, t["PCH_B"])
    via(canvas, 6.0, t["PCH_B"], pad1=False, pad2=True)
    track(canvas, 3.785, WIDTH - 3.785, t["PCH_B"])
    hline(canvas, "met3", -0.3, WIDTH + 0.3, t["SAE"], M3)
    via2(canvas, 11.4, t["SAE"])
    lane(canvas, 11.4, t["SAE"], y0 + 0.3, width=0.14)
    hline(canvas, "met2", 11.27, SAE_X + 0.13, y0 + 0.3, 0.32)
    return rail_y, t


def mux_column(canvas, y0, k):
    """Row 2 and row 1 of one column in its own coordinates, the column's left edge at 0."""
    c_line = y0 + 3.25 + 0.7 * k
    wen_line, wb = y0 + 2.55, y0 + 1.9
    n_top = y0 + 6.49
    r2 = y0 + 7.0
    p = Strip(canvas, 0.135, y0 + 0.5, ["VDD", ("C", 0.84, 0.15), "SELECT_B", ("WRITE_B", 0.84, 0.15), "VDD",
                                        ("WEN", 0.84, 0.15), "WRITE_B", ("C", 0.84, 0.15), "VDD",
                                        ("WRITE_B", 1.0, 0.15), "WRITE"], "p")
    na = Strip(canvas, 0.135, n_top, ["SELECT_B", ("C", 0.84, 0.15), ("SELECT_STACK", None, False), ("WRITE_B", 0.84, 0.15),
                                      "VSS", ("WEN", 0.84, 0.15), ("STACK", None, False), ("C", 0.84, 0.15), "WRITE_B"],
               "n", up=False)
    # The write inverter's NMOS sits below the NAND stacks, which fill the column's width.
    nb = Strip(canvas, 2.375, n_top - 1.5, ["WRITE", ("WRITE_B", 0.5, 0.15), ("VSS", 0.33)], "n", up=False)
    shared_gates(canvas, p, na)
    for sd in p.net("VDD"):
        strap(canvas, sd, y0)
    for sd in na.net("VSS") + nb.net("VSS"):
        strap(canvas, sd, r2)

    # C and WEN up to their metal 3 lines
    c_first, c_second = p.gate("C")
    for g in (c_first, c_second):
        poly_contact(canvas, g["x"], c_line)
    track(canvas, c_first["x"], c_second["x"], c_line)
    via(canvas, 1.24, c_line, pad1=False)
    via2(canvas, 1.24, c_line)
    enable = p.gate("WEN")[0]["x"]
    poly_contact(canvas, enable, wen_line)
    # The WEN via stays at 1.0, where the write row's WEN lane arrives in columns 1 and 2.
    track(canvas, 1.0, enable, wen_line)
    via(canvas, 1.0, wen_line, pad1=False)
    via2(canvas, 1.0, wen_line)

    # WRITE_B, write NAND output to the inverter gates and the read NAND
    wp, wn = p.gates[-1], nb.gates[0]
    poly_to(canvas, wp, wb)
    poly_to(canvas, wn, wb)
    canvas.box("poly", wp["x"] - 0.075, wb - 0.165, wn["x"] + 0.075, wb + 0.165)
    poly_contact(canvas, 2.6, wb)
    read_write_b = p.gate("WRITE_B")[0]["x"]
    poly_contact(canvas, read_write_b, wb)
    for sd in (p.net("WRITE_B")[0], na.net("WRITE_B")[0]):
        stack(canvas, sd["x"], mid(sd))
        lane(canvas, sd["x"], mid(sd), wb)
        via(canvas, sd["x"], wb, pad1=False)
    track(canvas, read_write_b, 2.6, wb)

    # SELECT_B and WRITE up to the pass gates
    s_p, s_n = p.net("SELECT_B")[0], na.net("SELECT_B")[0]
    select_x = 0.47
    offset_stack(canvas, s_p["x"], select_x, mid(s_p))
    offset_stack(canvas, s_n["x"], select_x, mid(s_n))
    jog = n_top + 0.2
    lane(canvas, select_x, mid(s_p), jog)
    hline(canvas, "met2", select_x - 0.13, 1.63, jog, 0.26)
    w_p, w_n = p.net("WRITE")[0], nb.net("WRITE")[0]
    offset_stack(canvas, w_p["x"], 2.6, mid(w_p))
    offset_stack(canvas, w_n["x"], 2.6, mid(w_n))
    write_gate = r2 + 0.55
    lane(canvas, 2.6, mid(w_p), write_gate)

    # write and read pass devices, bitline precharge
    n_pass = r2 + 0.9
    wl = Strip(canvas, 0.545, n_pass, ["BL", ("WRITE", 2.0, 0.15), "WBL"], "n")
    wr = Strip(canvas, 1.685, n_pass, ["WBLB", ("WRITE", 2.0, 0.15), "BLB"], "n")
    select_gate = n_pass + 2.0 + 0.51
    p_pass = select_gate + 0.32
    rl = Strip(canvas, 0.545, p_pass, ["BL", ("SELECT_B", 1.5, 0.15), "MUX_L"], "p")
    rr = Strip(canvas, 1.685, p_pass, ["MUX_R", ("SELECT_B", 1.5, 0.15), "BLB"], "p")
    pch_gate = p_pass + 1.5 + 0.51
    pre = Strip(canvas, 0.635, pch_gate + 0.33, ["VDD", ("PCH_B", 0.5, 0.15), "BL", ("PCH_B", 0.42, 0.15), "BLB",
                                                  ("PCH_B", 0.5, 0.15), "VDD"], "p")
    r1 = pre.hi + 0.475
    for sd in pre.net("VDD"):
        strap(canvas, sd, r1)
    for strips, y in (((wl, wr), write_gate), ((rl, rr), select_gate), ((pre,), pch_gate)):
        gates = [g for strip in strips for g in strip.gates]
        for g in gates:
            poly_to(canvas, g, y)
        canvas.box("poly", gates[0]["x"] - 0.075, y - 0.165, gates[-1]["x"] + 0.075, y + 0.165)
        poly_contact(canvas, 1.5, y)
    canvas.centred("met1", 1.5, write_gate, 0.32, 0.26)
    track(canvas, 1.5, 2.6, write_gate)
    via(canvas, 2.6, write_gate, pad1=False)
    stack(canvas, 1.5, select_gate)
    lane(canvas, 1.5, jog, select_gate)
    stack(canvas, 1.5, pch_gate)
    via2(canvas, 1.5, pch_gate)

    tracks = {"WBL": n_pass + 0.35, "WBLB": n_pass + 0.75, "MUX_L": p_pass + 0.3, "MUX_R": p_pass + 0.7}
    for strip in (wl, wr, rl, rr):
        for sd in strip.sd:
            if sd["net"] in tracks:
                mcon(canvas, sd["x"], tracks[sd["net"]], pad=False)
    for strip, y in ((wl, n_pass + 1.5), (wr, n_pass + 1.5), (rl, p_pass + 1.2), (rr, p_pass + 1.2)):
        for sd in strip.net("BL") + strip.net("BLB"):
            stack(canvas, sd["x"], y)
    jog_y = mid(pre.net("BL")[0])
    for net, x in (("BL", 0.7), ("BLB", 2.3)):
        sd = pre.net(net)[0]
        offset_stack(canvas, sd["x"], x, jog_y)
        lane(canvas, x, n_pass + 1.5, r1 + 0.6)
    canvas.box("nwell", -0.3, select_gate, 3.3, r1)
    canvas.box("nwell", -0.3, y0, 3.3, y0 + 1.75)
    return {"r2": r2, "r1": r1, "tracks": tracks, "pch": pch_gate, "wen": wen_line}


def mux_rows(canvas, y0):
    """Rows 2 and 1, the four columns mirrored in pairs, VDD at y0."""
    for k in range(4):
        canvas.place(3.0 * k + (3.0 if k % 2 else 0.0), k % 2 == 1)
        info = mux_column(canvas, y0, k)
    canvas.place(0, False)
    tracks = info["tracks"]
    track(canvas, 0.12, WIDTH - 1.16, tracks["WBL"])
    track(canvas, 1.84, WIDTH - 0.12, tracks["WBLB"])
    track(canvas, 1.16, WIDTH - 1.16, tracks["MUX_L"])
    track(canvas, 1.84, WIDTH - 1.84, tracks["MUX_R"])
    for x, net in ((0.12, "WBL"), (WIDTH - 0.12, "WBLB"), (3.0, "MUX_L"), (9.0, "MUX_R")):
        via(canvas, x, tracks[net], pad1=False)
    for y in [info["wen"]] + [y0 + 3.25 + 0.7 * k for k in range(4)] + [info["pch"]]:
        hline(canvas, "met3", -0.3, WIDTH + 0.3, y, M3)
    via2(canvas, 6.0, info["pch"])
    return info


def edge_lane(canvas, x, y0, y1):
    lane(canvas, x, y0, y1, width=0.14)
    for y in (y0, y1):
        canvas.centred("met2", x, y, 0.26, 0.32)


def main():
    parser = argparse.ArgumentParser(description="Draw the BIOLAT 4-column slice.")
    parser.add_argument("--out", default="build/gds/slice.gds")
    args = parser.parse_args()
    canvas = Canvas("slice")

    r6 = 0.0
    r5, ports = output_latch(canvas, r6)
    r4, row4 = sense_amp(canvas, r5)
    r3, row3 = write_row(canvas, r4)
    row2 = mux_rows(canvas, r3)
    r2, r1 = row2["r2"], row2["r1"]
    for y, kind in ((r6, "p"), (r5, "n"), (r4, "p"), (r3, "n"), (r2, "p"), (r1, "n")):
        rail(canvas, y, kind)

    # drops from the mux row to the write row
    tracks = row2["tracks"]
    lane(canvas, 6.0, row4["PCH_B"], row2["pch"], width=0.14)
    lane(canvas, WEN_X, row4["WEN"], row2["wen"], width=0.14)
    lane(canvas, 3.0, row3["MUX"], tracks["MUX_L"])
    lane(canvas, 9.0, row3["MUX"], tracks["MUX_R"])
    edge_lane(canvas, 0.12, row3["WBL"], tracks["WBL"])
    edge_lane(canvas, WIDTH - 0.12, row3["WBL"], tracks["WBLB"])
    lane(canvas, 1.0, r6 - 0.6, row3["D"], width=0.14)

    # grounded shields either side of the data lines, the amplifier and the output latch
    # Where no track crosses a shield it carries met1 and li as well, since fringe from the
    # outer wiring reaches the inner nodes and the data lines past met2 alone.
    drain_shield_top = r5 + LATCH_TRACKS["DRAIN_SHIELD"] + SHIELD_TRACK / 2
    tabs = ((r5 + 0.55, drain_shield_top), (r4 + 0.5, row3["WBL"] - 0.4), (row3["D"] + 0.4, r3 - 0.5))
    for x in (SHIELD, WIDTH - SHIELD):
        edge_lane(canvas, x, r6, r3)
        for y in (r6, r4):
            via(canvas, x, y, pad1=False, pad2=True)
        for low, high in tabs:
            vline(canvas, "met1", x, low, high, TRACK)
            vline(canvas, "li", x, low, high, 0.17)
            for y in (low + 0.2, high - 0.2):
                canvas.centred("mcon", x, y, 0.17, 0.17)
            via(canvas, x, (low + high) / 2, pad1=False, pad2=True)

    # supply spines join the rails of each supply
    for x, ys in ((-0.25, (r6, r4, r2)), (WIDTH + 0.25, (r5, r3, r1))):
        edge_lane(canvas, x, min(ys), max(ys))
        for y in ys:
            via(canvas, x, y, pad1=False, pad2=True)
            hline(canvas, "met1", -0.41, WIDTH + 0.41, y, 0.48)

    # port and probe labels
    top = r1 + 0.6
    for k in range(4):
        bl, blb = (0.7, 2.3) if k % 2 == 0 else (2.3, 0.7)
        canvas.label("met2", f"BL{k}", 3.0 * k + bl, top - 0.1)
        canvas.label("met2", f"BLB{k}", 3.0 * k + blb, top - 0.1)
        canvas.label("met3", f"C{k}", 0.0, r3 + 3.25 + 0.7 * k)
    canvas.label("met3", "PCH_B", 0.0, row2["pch"])
    canvas.label("met3", "WEN", 0.0, row2["wen"])
    canvas.label("met3", "SAE", 0.0, row3["SAE"])
    canvas.label("met2", "D", 1.0, r6 - 0.5)
    canvas.label("met2", "Q", *ports["Q"])
    canvas.label("met1", "VDD", 0.0, r5)
    canvas.label("met1", "VSS", 0.0, r6)
    canvas.label("met2", "DL", 5.56, r4 + 0.3)
    canvas.label("met2", "DLB", WIDTH - 5.56, r4 + 0.3)
    canvas.label("met1", "OUT", 6.0, row4["OUT"])
    canvas.label("met1", "OUTB", 6.0, row4["OUTB"])
    canvas.label("met2", "DRAIN_L", DRAIN_LANE, row4["DRAIN"] + 0.4)
    canvas.label("met2", "DRAIN_R", WIDTH - DRAIN_LANE, row4["DRAIN"] + 0.4)
    canvas.label("met1", "STORED", *ports["STORED"])
    canvas.label("met1", "STORED_B", *ports["STORED_B"])
    canvas.write(args.out)


if __name__ == "__main__":
    main()
