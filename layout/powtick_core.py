import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# DEVICE SIZES
# These must equal the sizes in cells/*.spice, which the core's LVS compares
RES_W, RES_L = 1.0, 4.32
PAIR_W, PAIR_L = 30.0, 0.25
LATCH_W, LATCH_L = 64.0, 0.25
HOLD_W, HOLD_L = 4.0, 0.15
UNIT_W, UNIT_L = 0.42, 4.0
FIXED_LATCH, FIXED_PAIR = 63, 74
CASC_L = 0.5
CASC_LATCH_W, CASC_PAIR_W, CASC_NF = 26.46, 31.08, 4
SWITCH_L = 0.15
INV_P_W, INV_N_W = 0.84, 0.42
COARSE_BITS = 5
BIT_UNITS = (1, 2, 4, 8, 16)  # unit sources steered by each COARSE bit
BIT_SWITCH_W = (0.42, 0.84, 1.68, 3.36, 6.72)  # each of the bit's two switches
BIT_SWITCH_NF = (1, 1, 1, 1, 2)
MIM_W = 1.1
BANK_FIXED = 27
FINE_BITS = 4
UNIT_SWITCH_W, UNIT_SWITCH_L = 0.42, 0.15
KEEPER_W, KEEPER_L = 0.42, 0.5
KEEPER_BIAS_W, KEEPER_BIAS_FINGERS = 8.4, 10
KEEPER_SOURCE_L = 16

# DRAWING CHOICES
PATTERN = "ABBAABBA"  # pairs of fingers of the input pair and of the latch, A and B the two devices
FINGERS = 2 * PATTERN.count("A")
GRID = 5  # nm

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = ["li", "m1", "m2", "m3", "m4"]


class DrawingError(Exception):
    pass


# PRIMITIVES

def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


def snap(value):
    return nm(value) / 1000


# cut, its size, the pad below, the pad above
CUTS = {
    "li": ("mcon", 0.17, 0.33, 0.29),
    "m1": ("via1", 0.15, 0.32, 0.32),
    "m2": ("via2", 0.20, 0.37, 0.50),
    "m3": ("via3", 0.20, 0.50, 0.50),
}


def column(low, high, size, space):
    """Lower edges of the cuts that fit between low and high, centred, on the grid."""
    count = max(1, int((high - low + space + 1e-9) // (size + space)))
    start = snap((low + high - count * size - (count - 1) * space) / 2)
    return [round(start + k * (size + space), 3) for k in range(count)]


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*pair) for key, pair in LAYERS.items()}
        self.texts = {key: layout.layer(*pair) for key, pair in LABELS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((nm(x1), nm(x2)))
        y1, y2 = sorted((nm(y1), nm(y2)))
        if x2 > x1 and y2 > y1:
            self.cell.shapes(self.layers[layer]).insert(db.Box(x1, y1, x2, y2))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.texts[metal]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def hwire(self, layer, x1, x2, y, width):
        # Ends reach half the width past x1 and x2
        x1, x2 = sorted((x1, x2))
        self.rect(layer, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        y1, y2 = sorted((y1, y2))
        self.rect(layer, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)

    def via(self, x, y, bottom, top):
        for lower, upper in zip(METALS[METALS.index(bottom):METALS.index(top)], METALS[METALS.index(bottom) + 1:METALS.index(top) + 1]):
            cut, size, pad_low, pad_up = CUTS[lower]
            self.square(cut, x, y, size)
            self.square(lower, x, y, pad_low)
            self.square(upper, x, y, pad_up)

    def via_rows(self, x1, y1, x2, y2, bottom, top):
        for lower, upper in zip(METALS[METALS.index(bottom):METALS.index(top)], METALS[METALS.index(bottom) + 1:METALS.index(top) + 1]):
            cut, size, _, pad_up = CUTS[lower]
            margin = (pad_up - size) / 2
            space = {"mcon": 0.19, "via1": 0.17, "via2": 0.2, "via3": 0.2}[cut]
            for x in column(x1 + margin, x2 - margin, size, space):
                for y in column(y1 + margin, y2 - margin, size, space):
                    self.rect(cut, x, y, x + size, y + size)
            self.rect(lower, x1, y1, x2, y2)
            self.rect(upper, x1, y1, x2, y2)

    def poly_contact(self, x, y):
        # The caller draws the npc
        self.square("poly", x, y, 0.33)
        self.square("licon", x, y, 0.17)
        self.square("li", x, y, 0.33, 0.17)
        self.square("mcon", x, y, 0.17)
        self.square("m1", x, y, 0.29, 0.23)

    def contact_strip(self, x, low, high):
        cuts = column(low + 0.08, high - 0.08, 0.17, 0.17)
        for y in cuts:
            self.rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
        li_low, li_high = cuts[0] - 0.08, cuts[-1] + 0.17 + 0.08
        self.rect("li", x - 0.085, li_low, x + 0.085, li_high)
        mcons = column(li_low, li_high, 0.17, 0.19)
        for y in mcons:
            self.rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)
        self.rect("m1", x - 0.115, min(low, mcons[0] - 0.06), x + 0.115, max(high, mcons[-1] + 0.17 + 0.06))

    def tap(self, x1, y1, x2, y2, well=False):
        self.rect("tap", x1, y1, x2, y2)
        self.rect("nsdm" if well else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        if x2 - x1 >= y2 - y1:
            yc = snap((y1 + y2) / 2)
            for x in column(x1 + 0.12, x2 - 0.12, 0.17, 0.17):
                self.rect("licon", x, yc - 0.085, x + 0.17, yc + 0.085)
            self.rect("li", x1, yc - 0.085, x2, yc + 0.085)
        else:
            xc = snap((x1 + x2) / 2)
            for y in column(y1 + 0.12, y2 - 0.12, 0.17, 0.17):
                self.rect("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
            self.rect("li", xc - 0.085, y1, xc + 0.085, y2)

    def tap_ring(self, x1, y1, x2, y2, width=0.34):
        self.tap(x1 - width, y1 - width, x2 + width, y1)
        self.tap(x1 - width, y2, x2 + width, y2 + width)
        self.tap(x1 - width, y1 + 0.1, x1, y2 - 0.1)
        self.tap(x2, y1 + 0.1, x2 + width, y2 - 0.1)
        for x in (x1 - width / 2, x2 + width / 2):
            self.rect("tap", x - width / 2, y1 - 0.1, x + width / 2, y2 + 0.1)
            self.rect("li", x - 0.085, y1 - width / 2, x + 0.085, y2 + width / 2)


class Row:
    """NMOS fingers on one diffusion, each gate contacted below the row (pads=-1) or above it (+1)."""

    def __init__(self, canvas, x0, y0, w, l, strips, gates, pads=-1, strip_width=0.29, implant="nsdm", pad_gap=0.275):
        assert len(strips) == len(gates) + 1
        self.canvas, self.w, self.l, self.pads, self.y0 = canvas, w, l, pads, y0
        self.strip_width = max(strip_width, 0.54 - l)
        pitch = l + self.strip_width
        self.width = len(gates) * pitch + self.strip_width
        self.x0, self.x1 = x0, x0 + self.width
        canvas.rect("diff", x0, y0, self.x1, y0 + w)
        canvas.rect(implant, x0 - 0.125, y0 - 0.125, self.x1 + 0.125, y0 + w + 0.125)
        self.strips = [(snap(x0 + self.strip_width / 2 + j * pitch), net) for j, net in enumerate(strips)]
        for x, _ in self.strips:
            canvas.contact_strip(x, y0, y0 + w)
        self.pad_y = snap(y0 - pad_gap if pads < 0 else y0 + w + pad_gap)
        self.gates = []
        for i, net in enumerate(gates):
            left = x0 + self.strip_width + i * pitch
            x = snap(left + l / 2)
            if pads < 0:
                canvas.rect("poly", left, self.pad_y, left + l, y0 + w + 0.13)
            else:
                canvas.rect("poly", left, y0 - 0.13, left + l, self.pad_y)
            canvas.poly_contact(x, self.pad_y)
            self.gates.append((x, net))
        canvas.rect("npc", self.gates[0][0] - 0.185, self.pad_y - 0.185, self.gates[-1][0] + 0.185, self.pad_y + 0.185)

    @property
    def top(self):
        return self.y0 + self.w

    def strip_to(self, index, y):
        x = self.strips[index][0]
        edge = self.top if y > self.top else self.y0
        self.canvas.vwire("m1", x, edge - 0.1 if y > self.top else edge + 0.1, y, 0.23)
        self.canvas.via(x, y, "m1", "m2")

    def gate_to(self, index, y):
        x = self.gates[index][0]
        self.canvas.vwire("m1", x, self.pad_y, y, 0.23)
        self.canvas.via(x, y, "m1", "m2")


def interdigitated(source, drain_a, drain_b, gate_a, gate_b, pattern=PATTERN):
    """Two devices on one source, in pairs of fingers, with a shorted dummy at each end."""
    drains, gates_of = {"A": drain_a, "B": drain_b}, {"A": gate_a, "B": gate_b}
    strips, gates = [source, source], [source]
    for letter in pattern:
        strips += [drains[letter], source]
        gates += [gates_of[letter], gates_of[letter]]
    return strips + [source], gates + [source]


def resistor(canvas, x, y, w, body):
    """res_high_po upwards from (x, y); returns the centres of its two head contacts."""
    head = 2.08
    top = y + 2 * head + body
    canvas.rect("poly", x - w / 2, y, x + w / 2, top)
    canvas.rect("polyres", x - w / 2, y + head, x + w / 2, y + head + body)
    canvas.rect("rpm", x - w / 2 - 0.2, y - 0.2, x + w / 2 + 0.2, top + 0.2)
    canvas.rect("psdm", x - w / 2 - 0.11, y - 0.11, x + w / 2 + 0.11, top + 0.11)
    canvas.rect("npc", x - w / 2 - 0.095, y - 0.095, x + w / 2 + 0.095, top + 0.095)
    ends = []
    for low in (y + 0.08, top - head):
        high = low + 2.0
        slots = column(x - w / 2 + 0.08, x + w / 2 - 0.08, 0.19, 0.35)
        for left in slots:
            canvas.rect("licon", left, low, left + 0.19, high)
        canvas.rect("li", x - w / 2, low - 0.08, x + w / 2, high + 0.08)
        for left in column(x - w / 2 + 0.06, x + w / 2 - 0.06, 0.17, 0.19):
            for bottom in column(low, high, 0.17, 0.19):
                canvas.rect("mcon", left, bottom, left + 0.17, bottom + 0.17)
        canvas.rect("m1", x - w / 2, low - 0.05, x + w / 2, high + 0.05)
        ends.append((x, snap((low + high) / 2)))
    return ends


# STAGE

def draw_stage(canvas, x0, y0):
    c = canvas
    finger_pair, finger_latch = PAIR_W / FINGERS, LATCH_W / FINGERS
    bus_b, bus_a = y0 + 0.5, y0 + 1.0
    pair_y = y0 + 2.0
    pair = Row(c, x0, pair_y, finger_pair, PAIR_L, *interdigitated("TP", "OUTN", "OUTP", "INP", "INN"), pads=-1)
    tp, outn, outp, tl = (snap(pair.top + 0.7 + 0.5 * k) for k in range(4))
    latch = Row(c, x0, tl + 0.7, finger_latch, LATCH_L, *interdigitated("TL", "OUTN", "OUTP", "OUTP", "OUTN"), pads=+1)
    lg_a, lg_b = snap(latch.pad_y + 0.65), snap(latch.pad_y + 1.15)
    hold = Row(c, pair.x1 + 0.8, pair_y, HOLD_W, HOLD_L, ["OUTN", "TP", "OUTP"], ["HOLD", "VSS"], pads=-1)
    hold_bus, vss_bus = y0 - 0.7, y0 - 1.2

    # CHANNEL
    buses = {"TP": tp, "OUTN": outn, "OUTP": outp, "TL": tl}
    for row in (pair, latch, hold):
        for j, (_, net) in enumerate(row.strips):
            if net in buses:
                row.strip_to(j, buses[net])
    left, right = x0 - 1.2, hold.x1 + 1.3
    edge_left, edge_right = left - 0.6, right + 0.6
    for net, y in buses.items():
        xs = [x for row in (pair, latch, hold) for x, each in row.strips if each == net]
        if net == "OUTN":
            c.hwire("m2", left, max(xs), y, 0.3)
        elif net == "OUTP":
            c.hwire("m2", min(xs), right, y, 0.3)
        else:
            c.hwire("m2", edge_left, edge_right, y, 0.3)

    # GATES
    for row, wiring in ((pair, {"INP": bus_a, "INN": bus_b}), (hold, {"HOLD": hold_bus, "VSS": vss_bus}),
                        (latch, {"OUTP": lg_a, "OUTN": lg_b})):
        for i, (x, net) in enumerate(row.gates):
            if net in wiring:
                row.gate_to(i, wiring[net])
    for row in (pair, latch):
        for i in (0, len(row.gates) - 1):
            # The dummy's gate joins its outer strip, so the dummy is shorted.
            strip = 0 if i == 0 else len(row.strips) - 1
            xs, xg = row.strips[strip][0], row.gates[i][0]
            c.vwire("m1", xs, row.pad_y, row.y0 if row.pads < 0 else row.top, 0.23)
            c.hwire("m1", xs, xg, row.pad_y, 0.23)
    # Both inputs reach both sides, so that either neighbour can feed them from its own side.
    c.hwire("m2", edge_left, edge_right, bus_a, 0.3)
    c.hwire("m2", edge_left, edge_right, bus_b, 0.3)
    c.hwire("m2", hold.gates[0][0], edge_right, hold_bus, 0.3)
    c.hwire("m2", hold.gates[1][0], edge_right, vss_bus, 0.3)
    c.hwire("m2", left, max(x for x, net in latch.gates if net == "OUTN"), lg_b, 0.3)
    c.hwire("m2", min(x for x, net in latch.gates if net == "OUTP"), right, lg_a, 0.3)

    # TAPS
    ring = (x0 - 0.5, y0 + 0.1, hold.x1 + 0.5, lg_b + 0.5)
    c.tap_ring(*ring)
    tie = snap(hold.x1 + 0.4)
    c.square("mcon", tie, ring[1] - 0.17, 0.17)
    c.vwire("m1", tie, ring[1] - 0.17, vss_bus, 0.29)
    c.via(tie, vss_bus, "m1", "m2")

    # LOADS
    res_y = ring[3] + 0.34 + 0.9
    rn = resistor(c, x0 + 2.0, res_y, RES_W, RES_L)
    rp = resistor(c, pair.x1 - 2.0, res_y, RES_W, RES_L)
    for (bottom, top), strap in ((rn, left), (rp, right)):
        c.via(*bottom, "m1", "m2")
        c.hwire("m2", bottom[0], strap, bottom[1], 0.3)
        c.via(*top, "m1", "m2")
    vdd = rn[1][1]
    c.hwire("m2", edge_left, edge_right, vdd, 0.5)

    # OUTPUT STRAPS
    for strap, ys in ((left, (outn, lg_b, rn[0][1])), (right, (outp, lg_a, rp[0][1]))):
        c.vwire("m3", strap, min(ys), max(ys), 0.5)
        for y in ys:
            c.via(strap, y, "m2", "m3")

    return {"INP": (edge_left, bus_a, edge_right), "INN": (edge_left, bus_b, edge_right), "HOLD": (edge_right, hold_bus),
            "VSS": (edge_right, vss_bus),
            "TP": (edge_left, tp, edge_right), "TL": (edge_left, tl, edge_right), "VDD": (edge_left, vdd, edge_right),
            "OUTN": (left, outn, rn[0][1]), "OUTP": (right, outp, rp[0][1]),
            "box": (edge_left, y0 - 1.5, edge_right, rn[1][1] + 2.5)}


# CAPACITOR BANK

UNIT_PITCH_X, UNIT_PITCH_Y = 2.58, 2.93  # bottom plates 1.2 apart (capm.2b)
BANK_COLS = 2 ** FINE_BITS - 1  # the switched row holds every switched unit
# Switched row from left to right, symmetric about the centre, with each bit's second moment near
# its count's share
SWITCHED_ROW = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]


def bank_plan(fixed):
    """Rows of fixed units above the switched row, and the places in them left empty."""
    rows = -(-fixed // BANK_COLS)
    spare = rows * BANK_COLS - fixed
    if sorted(SWITCHED_ROW) != sorted(bit for bit in range(FINE_BITS) for _ in range(2 ** bit)):
        raise DrawingError("the switched row does not hold 2^k units of every bit k")
    middle = BANK_COLS // 2
    empty = ([middle] if spare % 2 else []) + [middle + side * k for k in range(1, spare // 2 + 1) for side in (-1, 1)]
    return rows, sorted(empty)


def draw_unit_switch(canvas, xc, y, gate_x):
    """Switch of one unit, drain strip on xc, gate pad above and led on m1 to gate_x."""
    c = canvas
    c.rect("diff", xc - 0.145, y, xc + 0.58, y + UNIT_SWITCH_W)
    c.rect("nsdm", xc - 0.27, y - 0.125, xc + 0.705, y + UNIT_SWITCH_W + 0.125)
    for x in (xc, xc + 0.435):
        c.contact_strip(x, y, y + UNIT_SWITCH_W)
    gate = xc + 0.22
    pad_y = snap(y + UNIT_SWITCH_W + 0.275)
    c.rect("poly", gate - UNIT_SWITCH_L / 2, y - 0.13, gate + UNIT_SWITCH_L / 2, pad_y)
    c.poly_contact(gate, pad_y)
    c.square("npc", gate, pad_y, 0.37)
    c.hwire("m1", gate, gate_x, pad_y, 0.23)
    return {"source": xc + 0.435, "pad_y": pad_y}


def draw_unit_keeper(canvas, xc, y):
    """Keeper of one unit, drain strip on xc, gate pad below."""
    c = canvas
    c.rect("diff", xc - 0.145, y, xc + 0.93, y + KEEPER_W)
    c.rect("psdm", xc - 0.27, y - 0.125, xc + 1.055, y + KEEPER_W + 0.125)
    for x in (xc, xc + 0.785):
        c.contact_strip(x, y, y + KEEPER_W)
    gate = xc + 0.395
    pad_y = snap(y - 0.36)  # poly contact to p diffusion 0.235 (licon.9)
    c.rect("poly", gate - KEEPER_L / 2, pad_y, gate + KEEPER_L / 2, y + KEEPER_W + 0.13)
    c.poly_contact(gate, pad_y)
    c.square("npc", gate, pad_y, 0.37)
    return {"source": xc + 0.785, "pad_y": pad_y}


def draw_bank(canvas, x0, y0):
    c = canvas
    rows, empty = bank_plan(BANK_FIXED)
    f_y = {f"F{bit}": snap(y0 + 0.4 + 0.5 * bit) for bit in range(FINE_BITS)}
    tap_y = snap(max(f_y.values()) + 0.75)
    switch_y = snap(tap_y + 0.17 + 0.3)
    keeper_y = snap(switch_y + UNIT_SWITCH_W + 1.3)
    well_low = snap(keeper_y - 0.18 - 0.45)
    ntap_y = snap(keeper_y + KEEPER_W + 0.3 + 0.17)
    well_high = snap(ntap_y + 0.17 + 0.18)
    ay = snap(well_high + 1.1)  # lowest capm
    ax = snap(x0 + 3.2)
    cx = [snap(ax + col * UNIT_PITCH_X) for col in range(BANK_COLS)]
    cy = [snap(ay + r * UNIT_PITCH_Y) for r in range(rows + 1)]
    left, right = cx[0] - 0.14, cx[-1] + MIM_W + 0.14
    box_right = snap(right + 3.2)

    # PLATES
    # Each switched unit has its own bottom plate. The fixed units share one sheet of third metal,
    # which comes down both sides, clear of the switched row, to the VSS line.
    for col, x in enumerate(cx):
        c.rect("m3", x - 0.14, ay - 0.49, x + MIM_W + 0.14, ay + MIM_W + 0.14)
    legs = (snap(left - 1.6), snap(right + 1.6))  # capm to unrelated third metal 1.34 (capm.11)
    c.rect("m3", legs[0] - 0.25, cy[1] - 0.14, legs[1] + 0.25, cy[-1] + MIM_W + 0.14)
    for x in legs:
        c.vwire("m3", x, tap_y, cy[1], 0.5)
        c.via(x, tap_y, "m2", "m3")
    for r, y in enumerate(cy):
        for col, x in enumerate(cx):
            if r == rows and col in empty:
                continue
            c.rect("capm", x, y, x + MIM_W, y + MIM_W)
            for vx in column(x + 0.14, x + MIM_W - 0.14, 0.2, 0.2):
                for vy in column(y + 0.14, y + MIM_W - 0.14, 0.2, 0.2):
                    c.rect("via3", vx, vy, vx + 0.2, vy + 0.2)

    # SWITCHES, KEEPERS AND PLATE LINES
    # Every unit's line drops straight from its plate through its keeper's drain to its switch's
    # drain, so each unit sees the same wiring and no line passes another bit's plate. A VSS
    # shield runs between every two lines.
    for col, bit in enumerate(SWITCHED_ROW):
        xc = snap(cx[col] + MIM_W / 2)
        gate_x = snap(xc + 0.85)
        switch = draw_unit_switch(c, xc, switch_y, gate_x)
        keeper = draw_unit_keeper(c, xc, keeper_y)
        c.via(xc, ay - 0.3, "m2", "m3")
        c.vwire("m2", xc, switch_y + UNIT_SWITCH_W / 2, ay - 0.3, 0.3)
        for y in (switch_y + UNIT_SWITCH_W / 2, keeper_y + KEEPER_W / 2):
            c.via(xc, y, "m1", "m2")
        c.rect("li", switch["source"] - 0.085, tap_y, switch["source"] + 0.085, switch_y + 0.1)
        c.rect("li", keeper["source"] - 0.085, keeper_y + KEEPER_W - 0.1, keeper["source"] + 0.085, ntap_y)
        c.vwire("m1", gate_x, f_y[f"F{bit}"], switch["pad_y"], 0.23)
        c.via(gate_x, f_y[f"F{bit}"], "m1", "m2")
        vbk_y = keeper["pad_y"]
    for col in range(BANK_COLS + 1):
        x = snap(cx[0] - 0.74 + col * UNIT_PITCH_X)
        c.vwire("m2", x, tap_y, ay - 0.6, 0.14)
        c.via(x, tap_y, "li", "m2")

    # WELL, TAPS AND BIAS LINES
    c.rect("nwell", legs[0] - 1.0, well_low, legs[1] + 1.0, well_high)
    c.tap(legs[0] - 0.6, ntap_y - 0.17, legs[1] + 0.6, ntap_y + 0.17, well=True)
    c.tap(legs[0] - 0.6, tap_y - 0.17, legs[1] + 0.6, tap_y + 0.17)
    c.hwire("m1", legs[0] - 0.6, legs[1] + 0.6, vbk_y, 0.23)
    c.hwire("m2", x0, box_right, tap_y, 0.3)
    ends = (snap(legs[0] - 0.6), snap(legs[1] + 0.6))
    for x in ends:
        c.via(x, ntap_y, "li", "m2")
        c.via(x, vbk_y, "m1", "m2")
    c.hwire("m2", x0, ends[0], ntap_y, 0.3)
    c.hwire("m2", ends[1], box_right, ntap_y, 0.3)
    c.hwire("m2", x0, ends[0], vbk_y, 0.3)
    c.hwire("m2", ends[1], box_right, vbk_y, 0.3)

    # NODE
    node_y = snap(cy[-1] + MIM_W + 1.2)
    for x in cx:
        c.rect("m4", x + 0.185, ay + 0.185, x + MIM_W - 0.185, node_y)
    c.hwire("m4", cx[0] + 0.55, cx[-1] + 0.55, node_y, 0.8)
    for net, y in f_y.items():
        c.hwire("m2", x0, box_right, y, 0.3)
    return {"node": (cx[0] + 0.55, node_y, cx[-1] + 0.55), "F": f_y, "vss": (x0, tap_y, box_right),
            "vdd": (x0, ntap_y, box_right), "vbk": (x0, vbk_y, box_right),
            "box": (x0, y0, box_right, node_y + 0.6), "rows": rows + 1, "cols": BANK_COLS}


# CURRENT STEERING

STRIPE = 0.69  # unit source pitch: 0.42 of diffusion and 0.27 of space
RP_HEIGHT = 8.87  # drain, gate, shared source, gate, drain
TRACK = 0.44  # tracks 0.3 wide, so that a via2 fits one without a wider pad


def steer_groups():
    groups = {"FL": FIXED_LATCH, "FP": FIXED_PAIR}
    groups.update({f"S{bit}": BIT_UNITS[bit] for bit in range(COARSE_BITS)})
    return groups


def steer_plan():
    """Groups of the lower and upper row. Column c of one and column n - 1 - c of the other hold the same group,
    so that every group's centroid is the array's centre."""
    groups = steer_groups()
    total = sum(groups.values())
    if total % 2:
        raise DrawingError(f"{total} unit sources in a steering block cannot fill two rows")
    cols = total // 2
    odd = [net for net, units in groups.items() if units % 2]
    if len(odd) not in (0, 2):
        raise DrawingError(f"groups {', '.join(odd)} have odd counts that cannot share a mirrored column")
    lower, upper = [None] * cols, [None] * cols
    mixed = cols // 2
    if odd:
        small, large = sorted(odd, key=lambda net: groups[net])
        lower[mixed], upper[cols - 1 - mixed] = small, large
    wanted = sorted(((k + 0.5) * cols / (units // 2), net) for net, units in groups.items() for k in range(units // 2))
    free = [c for c in range(cols) if not (odd and c == mixed)]
    for c, (_, net) in zip(free, wanted):
        lower[c] = net
        upper[cols - 1 - c] = net
    return lower, upper


def draw_unit_array(canvas, x0, y0):
    c = canvas
    lower, upper = steer_plan()
    cols = len(lower)
    names = list(steer_groups())
    n = len(names)
    # Substrate taps run along every channel, clear of the stubs: below the first block's lower tracks,
    # between the second block's two sets, above the first block's upper tracks.
    taps = [snap(y0 + 0.17)]
    ch0 = [snap(y0 + 0.9 + TRACK * k) for k in range(n)]
    rp0 = snap(ch0[-1] + 0.7)
    ch1 = [snap(rp0 + RP_HEIGHT + 0.7 + TRACK * k + 0.8 * (k >= n)) for k in range(2 * n)]
    taps.append(snap(ch1[n - 1] + 0.6))
    rp1 = snap(ch1[-1] + 0.7)
    ch2 = [snap(rp1 + RP_HEIGHT + 0.7 + TRACK * k) for k in range(n)]
    taps.append(snap(ch2[-1] + 0.6))
    # Bottom to top: first block, second, second, first
    rows = [(rp0, -1, [("T1", net) for net in lower], dict(zip(names, reversed(ch0)))),
            (rp0, +1, [("T2", net) for net in lower], dict(zip(names, ch1[:len(names)]))),
            (rp1, -1, [("T2", net) for net in upper], dict(zip(names, reversed(ch1[len(names):])))),
            (rp1, +1, [("T1", net) for net in upper], dict(zip(names, ch2)))]
    first = x0 + 1.45 + STRIPE  # left edge of the first active stripe's diffusion
    xs = [snap(first + STRIPE * k + 0.21) for k in range(-1, cols + 1)]
    last = xs[-1] + 0.21
    cc_left, cc_right = snap(xs[0] - 0.21 - 0.275), snap(last + 0.275)
    reach = {}

    for rp in (rp0, rp1):
        for x in xs:
            c.rect("diff", x - 0.21, rp, x + 0.21, rp + RP_HEIGHT)
        c.rect("nsdm", xs[0] - 0.335, rp - 0.125, last + 0.125, rp + RP_HEIGHT + 0.125)
        for low, high in ((rp + 0.29, rp + 4.29), (rp + 4.58, rp + 8.58)):
            c.rect("poly", cc_left - 0.165, low, cc_right + 0.165, high)
            for x in (cc_left, cc_right):
                for y in column(low + 0.08, high - 0.08, 0.17, 0.17):
                    c.rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
                c.rect("npc", x - 0.185, low + 0.03, x + 0.185, high - 0.03)
        for x in (cc_left, cc_right):
            c.rect("li", x - 0.085, rp, x + 0.085, rp + RP_HEIGHT)
            for y in column(rp + 0.1, rp + RP_HEIGHT - 0.1, 0.17, 0.19):
                c.rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)
            c.rect("m1", x - 0.115, rp, x + 0.115, rp + RP_HEIGHT)
        contacts = (rp + 0.06, rp + 4.35, rp + RP_HEIGHT - 0.23)
        for x in xs:
            for y in contacts:
                c.rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
        # Dummies at both ends: drains and source tied to the gate, so they are shorted.
        for x, cc in ((xs[0], cc_left), (xs[-1], cc_right)):
            for y in contacts:
                c.rect("li", min(x, cc) - 0.165, y, max(x, cc) + 0.165, y + 0.17)
        source = rp + 4.35
        c.rect("li", xs[1] - 0.165, source, xs[-2] + 0.165, source + 0.17)
        for x in xs[1:-1]:
            c.rect("mcon", x - 0.085, source, x + 0.085, source + 0.17)
        c.rect("m1", xs[1] - 0.2, source - 0.9, xs[-2] + 0.2, source + 1.07)
        for x in (xs[1] - 0.05, xs[-2] + 0.05):
            c.via_rows(x - 0.25, source - 0.4, x + 0.25, source + 0.57, "m1", "m2")

    for rp, side, units, tracks in rows:
        for (block, net), x in zip(units, xs[1:-1]):
            contact = rp + 0.145 if side < 0 else rp + RP_HEIGHT - 0.145
            c.rect("li", x - 0.085, contact - 0.165, x + 0.085, contact + 0.165)
            c.square("mcon", x, contact, 0.17)
            y = tracks[net]
            c.vwire("m1", x, contact - 0.05 * side, y + 0.03 * side, 0.26)
            c.square("via1", x, y, 0.15)
            key = (block, net, y)
            reach[key] = (min(reach.get(key, (x, x))[0], x), max(reach.get(key, (x, x))[1], x))
    for y in taps:
        c.tap(xs[0] - 3.0, y - 0.17, last + 3.0, y + 0.17)
    sources = [snap(rp + 4.435) for rp in (rp0, rp1)]
    return {"reach": reach, "cc": (cc_left, cc_right), "sources": sources, "rp": (rp0, rp1), "top": taps[-1] + 0.5, "taps": taps,
            "left": xs[0] - 0.21, "right": last, "source_x": (xs[1] - 0.05, xs[-2] + 0.05)}


def draw_inverter(canvas, x, y):
    # The caller draws the well
    c = canvas
    top_n, low_p = y + INV_N_W, y + 1.6
    top_p = low_p + INV_P_W
    for low, high, pmos in ((y, top_n, False), (low_p, top_p, True)):
        c.rect("diff", x, low, x + 0.93, high)
        c.rect("psdm" if pmos else "nsdm", x - 0.125, low - 0.125, x + 1.055, high + 0.125)
        for sx in (x + 0.195, x + 0.735):
            c.contact_strip(sx, low, high)
    c.rect("poly", x + 0.39, y - 0.13, x + 0.54, top_p + 0.13)
    gate_y = snap(y + 1.0)
    c.square("poly", x + 0.465, gate_y, 0.33)
    c.square("licon", x + 0.465, gate_y, 0.17)
    c.square("npc", x + 0.465, gate_y, 0.37)
    c.rect("li", x - 0.6, gate_y - 0.085, x + 0.63, gate_y + 0.085)
    c.square("mcon", x - 0.45, gate_y, 0.17)
    c.square("m1", x - 0.45, gate_y, 0.29, 0.23)
    c.vwire("m1", x + 0.735, y, top_p, 0.23)
    tap = top_p + 0.3
    c.tap(x, tap, x + 0.93, tap + 0.34, well=True)
    c.square("mcon", x + 0.195, tap + 0.17, 0.17)
    c.vwire("m1", x + 0.195, top_p - 0.1, tap + 0.17, 0.23)
    return {"gate": (x - 0.45, gate_y), "out": x + 0.735, "vss": x + 0.195, "vdd": x + 0.195,
            "bottom": y, "top_p": top_p, "well": (x - 0.18, low_p - 0.18, x + 1.11, tap + 0.34 + 0.18)}


SLICE = 3.8
CASC_STRIP = 0.35  # cascode strips, so that a drain strip clears the gate pads and vias it passes


def draw_periphery(canvas, x0, y0, buses, flip):
    c = canvas
    groups = list(steer_groups())
    yi = y0
    y_v = snap(yi + 3.6)
    y_n, y_c = y_v + 0.5, y_v + 1.0
    y_sw = snap(y_c + 1.0)
    y_tp = snap(y_sw + max(w / nf for w, nf in zip(BIT_SWITCH_W, BIT_SWITCH_NF)) + 0.7)
    y_tl, y_vbc = y_tp + 0.5, y_tp + 1.0
    y_cas = snap(y_vbc + 1.0)
    tallest = max(CASC_PAIR_W, CASC_LATCH_W) / CASC_NF
    y_g = {net: snap(y_cas + tallest + 0.8 + 0.5 * k) for k, net in enumerate(groups)}
    slots = [("FL", CASC_LATCH_W / CASC_NF, "TL"), ("FP", CASC_PAIR_W / CASC_NF, "TP")]
    slots += [(f"S{bit}", None, bit) for bit in reversed(range(COARSE_BITS))]
    if flip:
        slots.reverse()
    reach = {}

    def extend(net, x):
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    def strip_up(x, low, y):
        c.vwire("m1", x, low, y, 0.23)
        c.via(x, y, "m1", "m2")

    wells = []
    x = x0
    for group, width, what in slots:
        if width is not None:
            strips = [group, what] * (CASC_NF // 2) + [group]
            row = Row(c, x, y_cas, width, CASC_L, strips, ["VBC"] * CASC_NF, pads=-1, strip_width=CASC_STRIP)
            for sx, net in row.strips:
                if net == group:
                    strip_up(sx, row.top - 0.1, y_g[group])
                    extend(group, sx)
                else:
                    strip_up(sx, row.y0 + 0.1, y_tl if net == "TL" else y_tp)
                    extend(net, sx)
            for i in range(CASC_NF):
                row.gate_to(i, y_vbc)
                extend("VBC", row.gates[i][0])
            x = row.x1 + 0.9
            continue
        bit = what
        cascode = Row(c, x, y_cas, UNIT_W * BIT_UNITS[bit], CASC_L, [group, f"D{bit}"], ["VBC"], pads=-1, strip_width=CASC_STRIP)
        strip_up(cascode.strips[0][0], cascode.top - 0.1, y_g[group])
        extend(group, cascode.strips[0][0])
        cascode.gate_to(0, y_vbc)
        extend("VBC", cascode.gates[0][0])
        # One drain strip of the switch pair lies under the cascode's drain strip, and one first-metal line joins them.
        # Two fingers put both tails on inner strips, with the three drain strips joined on second metal.
        drain, on, off = f"D{bit}", f"C{bit}", f"N{bit}"
        if BIT_SWITCH_NF[bit] == 1:
            strips, gates, under = ["TL", drain, "TP"], [on, off], 1
        elif BIT_SWITCH_NF[bit] == 2:
            strips, gates, under = [drain, "TL", drain, "TP", drain], [on, on, off, off], 4
        else:
            raise DrawingError(f"bit {bit}'s switches are drawn with one or two fingers, not {BIT_SWITCH_NF[bit]}")
        height = BIT_SWITCH_W[bit] / BIT_SWITCH_NF[bit]
        offset = snap(cascode.strips[1][0] - x - 0.195 - 0.54 * under)
        switch = Row(c, x + offset, y_sw, height, SWITCH_L, strips, gates, pads=-1)
        for sx, net in switch.strips:
            if net in ("TL", "TP"):
                strip_up(sx, switch.y0 + 0.1, y_tl if net == "TL" else y_tp)
                extend(net, sx)
        drains = [sx for sx, net in switch.strips if net == drain]
        if len(drains) > 1:
            middle = snap(y_sw + height / 2)
            for sx in drains:
                c.via(sx, middle, "m1", "m2")
            c.hwire("m2", drains[0], drains[-1], middle, 0.3)
        c.vwire("m1", switch.strips[under][0], switch.top - 0.1, cascode.y0 + 0.1, 0.23)
        for i, net in enumerate(gates):
            switch.gate_to(i, y_c if net == on else y_n)
        inverter = draw_inverter(c, x + 2.3, yi)
        wells.append(inverter["well"])
        gx = inverter["gate"][0]
        c.vwire("m1", gx, buses[f"C{bit}"], y_c, 0.23)
        c.via(gx, y_c, "m1", "m2")
        c.via(gx, buses[f"C{bit}"], "m1", "m2")
        c.hwire("m2", min(gate_x for gate_x, net in switch.gates if net == on), gx, y_c, 0.3)
        strip_up(inverter["out"], inverter["top_p"], y_n)
        c.hwire("m2", min(gate_x for gate_x, net in switch.gates if net == off), inverter["out"], y_n, 0.3)
        strip_up(inverter["vdd"], inverter["top_p"], y_v)
        extend("VDD", inverter["vdd"])
        c.vwire("m1", inverter["vss"], yi + 0.1, buses["VSS"], 0.23)
        c.via(inverter["vss"], buses["VSS"], "m1", "m2")
        x += SLICE
    c.rect("nwell", min(w[0] for w in wells), min(w[1] for w in wells), max(w[2] for w in wells), max(w[3] for w in wells))
    right = x
    lines = {"VDD": y_v, "VBC": y_vbc, "TL": y_tl, "TP": y_tp, **y_g}
    return {"lines": lines, "reach": reach, "right": right, "top": max(y_g.values()) + 0.5, "taps": (yi - 0.9, y_cas - 0.85)}


PERIPHERY = 2 * (CASC_NF * (CASC_L + CASC_STRIP) + CASC_STRIP + 0.9) + COARSE_BITS * SLICE
# The bias lines run between the supplies. Beside C4, VBC took 11 fF over the core's width, and a toggle
# of bit 4 kicked every cascode gate by 44 mV at ss.
BOTTOM = ["VSS", "VBN", "VBC", "VDD"] + [f"C{bit}" for bit in reversed(range(COARSE_BITS))]


def draw_steering(canvas, x0, y0):
    c = canvas
    buses = {net: snap(y0 + 0.4 + 0.5 * k) for k, net in enumerate(BOTTOM)}
    groups = list(steer_groups())
    xa0 = snap(x0 + 10.3)
    yi = snap(max(buses.values()) + 1.4)
    sides = {}
    left = draw_periphery(c, xa0 - 6.4, yi, buses, flip=False)
    array_y = snap(left["top"] + 0.8)
    array = draw_unit_array(c, xa0, array_y)
    cc_left, cc_right = array["cc"]
    xa1 = snap(array["right"] + 1.45)
    right = draw_periphery(c, xa1 + 6.4 - PERIPHERY, yi, buses, flip=True)
    x_end = snap(xa1 + 10.3)
    for side, periphery, block in ((-1, left, "T1"), (+1, right, "T2")):
        anchor = xa0 if side < 0 else xa1
        vbn = snap(anchor + 0.175) if side < 0 else snap(anchor - 0.175)
        vss = snap(anchor - 0.625) if side < 0 else snap(anchor + 0.625)
        group_x = {net: snap(anchor + side * (1.425 + 0.8 * k)) for k, net in enumerate(groups)}
        outer = {net: snap(anchor + side * (7.4 + 0.8 * k)) for k, net in enumerate(["VDD", "VBC"])}
        cc = cc_left if side < 0 else cc_right

        # ARRAY SIDE
        c.vwire("m3", vbn, buses["VBN"], array["rp"][1] + 1.5, 0.5)
        c.via(vbn, buses["VBN"], "m2", "m3")
        for rp in array["rp"]:
            c.hwire("m1", cc, vbn, rp + 1.5, 0.23)
            c.via(vbn, rp + 1.5, "m1", "m3")
        c.vwire("m3", vss, buses["VSS"], array["taps"][-1], 0.5)
        c.via(vss, buses["VSS"], "m2", "m3")
        for y in array["sources"]:
            sx = array["source_x"][0 if side < 0 else 1]
            c.hwire("m2", sx, vss, y, 0.5)
            c.via(vss, y, "m2", "m3")
        for y in array["taps"]:
            c.via(vss, y, "li", "m3")
        for (owner, net, y), (low, high) in array["reach"].items():
            if owner != block:
                continue
            c.hwire("m2", group_x[net] - 0.05 if side < 0 else low - 0.03, high + 0.03 if side < 0 else group_x[net] + 0.05, y, 0.3)
            c.square("via2", group_x[net], y, 0.2)
        lines = periphery["lines"]
        for net in groups:
            ys = [y for (owner, each, y) in array["reach"] if owner == block and each == net]
            c.vwire("m3", group_x[net], lines[net], max(ys), 0.5)
            c.via(group_x[net], lines[net], "m2", "m3")

        # PERIPHERY LINES
        for net, y in lines.items():
            low, high = periphery["reach"].get(net, (group_x.get(net), group_x.get(net)))
            end = outer.get(net, group_x.get(net, low))
            c.hwire("m2", min(low, end), max(high, end), y, 0.3)
        for net in ("VDD", "VBC"):
            c.vwire("m3", outer[net], buses[net], lines[net], 0.5)
            c.via(outer[net], buses[net], "m2", "m3")
            c.via(outer[net], lines[net], "m2", "m3")
        sides[block] = {net: (lines[net], *periphery["reach"][net]) for net in ("TL", "TP", "VDD")}
        tie = snap(anchor + side * 10.0)
        for y in periphery["taps"]:
            low, high = sorted((tie + side * 0.3, anchor + side * 6.4 - side * PERIPHERY + side * 1.5))
            c.tap(low, y - 0.17, high, y + 0.17)
            c.square("mcon", tie, y, 0.17)
        c.vwire("m1", tie, buses["VSS"], max(periphery["taps"]) + 0.1, 0.23)
        c.via(tie, buses["VSS"], "m1", "m2")

    for net, y in buses.items():
        c.hwire("m2", x0, x_end, y, 0.3)
    return {"buses": buses, "lines": sides, "box": (x0, y0, x_end, array["top"]), "array": array,
            "inner": (snap(xa0 - 6.4 + PERIPHERY), snap(xa1 + 6.4 - PERIPHERY))}


# CORE

PORTS = ["VBN", "VBC", "HOLD", "C4", "C3", "C2", "C1", "C0", "F3", "F2", "F1", "F0", "OUTP", "OUTN", "VDD", "VSS"]


def draw_core(canvas):
    c = canvas
    bottom = {"HOLD": 0.4, **{f"F{bit}": snap(0.9 + 0.5 * k) for k, bit in enumerate(reversed(range(FINE_BITS)))},
              "VBK": snap(0.9 + 0.5 * FINE_BITS)}
    steering = draw_steering(c, 0.0, snap(max(bottom.values()) + 0.3))
    buses, lines = steering["buses"], steering["lines"]
    middle = snap((steering["box"][0] + steering["box"][2]) / 2)
    bank_w = draw_bank_size()[0]

    # ROWS
    stages, banks = {}, {}
    row_y = snap(steering["box"][3] + 3.0)
    for name in ("1", "2"):
        stage = draw_stage(c, snap(middle - 6.19), row_y)
        el, er = stage["box"][0], stage["box"][2]
        stages[name] = stage
        low = stage["box"][1]
        banks[name + "N"] = draw_bank(c, snap(el - 5.4 - bank_w), low)
        banks[name + "P"] = draw_bank(c, snap(er + 5.4), low)
        row_y = snap(stage["box"][3] + 4.0)
    s1, s2 = stages["1"], stages["2"]
    el, er = s1["box"][0], s1["box"][2]
    x = {"TL1": el - 0.6, "TP1": el - 1.4, "VDD": el - 2.2, "S1N": el - 3.0, "OUTN": el - 3.8,
         "HOLD": er + 0.6, "VSS": er + 1.4, "TL2": er + 2.2, "TP2": er + 3.0, "S1P": er + 3.8, "OUTP": er + 4.6}
    x = {net: snap(value) for net, value in x.items()}
    core_top = snap(s2["box"][3] + 1.0)

    def tap(stage_pin, net, side):
        edge = stage_pin[0] if side < 0 else stage_pin[2]
        c.hwire("m2", edge, x[net], stage_pin[1], 0.3)
        c.via(x[net], stage_pin[1], "m2", "m3")

    # TAILS AND SUPPLY
    for name, stage, side in (("1", s1, -1), ("2", s2, +1)):
        block = "T" + name
        for net in ("TL", "TP"):
            y, low, high = lines[block][net]
            c.hwire("m2", min(low, x[net + name]), max(high, x[net + name]), y, 0.3)
            c.via(x[net + name], y, "m2", "m3")
            c.vwire("m3", x[net + name], y, stage[net][1], 0.5)
            tap(stage[net], net + name, side)
    y, low, high = lines["T1"]["VDD"]
    c.hwire("m2", min(low, x["VDD"]), max(high, x["VDD"]), y, 0.3)
    c.via(x["VDD"], y, "m2", "m3")
    c.vwire("m3", x["VDD"], y, s2["VDD"][1], 0.5)
    for stage in (s1, s2):
        tap(stage["VDD"], "VDD", -1)
    array_tap = steering["array"]["taps"][-1]
    c.vwire("m3", x["VSS"], array_tap, s2["VSS"][1], 0.5)
    c.via(x["VSS"], array_tap, "li", "m3")
    for stage in (s1, s2):
        c.hwire("m2", stage["VSS"][0], x["VSS"], stage["VSS"][1], 0.3)
        c.via(x["VSS"], stage["VSS"][1], "m2", "m3")
    # The second stage is never held.
    c.rect("m2", s2["VSS"][0], s2["VSS"][1] - 0.15, s2["VSS"][0] + 0.8, s2["HOLD"][1] + 0.15)
    c.hwire("m2", s1["HOLD"][0], x["HOLD"], s1["HOLD"][1], 0.3)
    c.via(x["HOLD"], s1["HOLD"][1], "m2", "m3")
    c.vwire("m3", x["HOLD"], bottom["HOLD"], s1["HOLD"][1], 0.5)
    c.via(x["HOLD"], bottom["HOLD"], "m2", "m3")

    # RING
    for stage, net, side in ((s1, "S1N", -1), (s1, "S1P", +1), (s2, "OUTN", -1), (s2, "OUTP", +1)):
        strap, _, y = stage["OUTN" if side < 0 else "OUTP"]
        c.via(strap, y, "m3", "m4")
        c.hwire("m4", strap, x[net], y, 0.5)
        c.via(x[net], y, "m3", "m4")
    inputs = [(s1, "INP", "OUTN", -1), (s1, "INN", "OUTP", +1), (s2, "INN", "S1N", -1), (s2, "INP", "S1P", +1)]
    for stage, pin, net, side in inputs:
        tap(stage[pin], net, side)
    for net, bank in (("S1N", "1N"), ("S1P", "1P"), ("OUTN", "2N"), ("OUTP", "2P")):
        x1, y, x2 = banks[bank]["node"]
        c.hwire("m4", min(x1, x[net]), max(x2, x[net]), y, 0.8)
        c.via(x[net], y, "m3", "m4")
    spans = {"S1N": (s1["OUTN"][2], s2["INN"][1]), "S1P": (s1["OUTP"][2], s2["INP"][1]),
             "OUTN": (s1["INP"][1], s2["OUTN"][2]), "OUTP": (s1["INN"][1], s2["OUTP"][2])}
    for net, (low, high) in spans.items():
        ys = [low, high, banks[{"S1N": "1N", "S1P": "1P", "OUTN": "2N", "OUTP": "2P"}[net]]["node"][1]]
        c.vwire("m3", x[net], min(ys), max(ys), 0.5)

    # BANK SUPPLY AND CODES
    for side, pair in ((-1, ("1N", "2N")), (+1, ("1P", "2P"))):
        edge = banks[pair[0]]["box"][0] if side < 0 else banks[pair[0]]["box"][2]
        vss_x = snap(edge + side * 0.7)
        c.vwire("m3", vss_x, buses["VSS"], banks[pair[1]]["vss"][1], 0.5)
        c.via(vss_x, buses["VSS"], "m2", "m3")
        for name in pair:
            bank = banks[name]
            c.hwire("m2", vss_x, bank["vss"][0] if side < 0 else bank["vss"][2], bank["vss"][1], 0.5)
            c.via(vss_x, bank["vss"][1], "m2", "m3")
        feeds = [(net, y) for net, y in sorted(bottom.items()) if net != "HOLD"] + [("VDD", buses["VDD"])]
        if side < 0:
            left_feeds = {"VSS": vss_x, **{net: snap(edge + side * (1.5 + 0.8 * k)) for k, (net, _) in enumerate(feeds)}}
        for k, (net, y) in enumerate(feeds):
            fx = snap(edge + side * (1.5 + 0.8 * k))
            reach = [bank_line(banks[name], net) for name in pair]
            c.vwire("m3", fx, y, max(reach), 0.5)
            c.via(fx, y, "m2", "m3")
            for name, line in zip(pair, reach):
                c.hwire("m2", fx, edge, line, 0.3)
                c.via(fx, line, "m2", "m3")

    draw_keeper_bias(c, -13.0, snap(max(buses.values()) + 0.7), buses["VBN"], left_feeds)

    # BOTTOM
    x_low = snap(min(banks["1N"]["box"][0], 0.0) - 7.0)
    x_high = snap(max(banks["1P"]["box"][2], steering["box"][2]) + 7.0)
    for net, y in list(buses.items()) + list(bottom.items()):
        c.hwire("m2", x_low, x["HOLD"] if net == "HOLD" else x_high, y, 0.3 if net != "VSS" else 0.3)
    c.rect("boundary", x_low - 0.5, 0.0, x_high + 0.5, core_top)

    # PORT LABELS
    for net in ["VBN", "VBC", "VDD", "VSS"] + [f"C{bit}" for bit in range(COARSE_BITS)]:
        c.label("m2", net, x_low, buses[net])
    for net, y in bottom.items():
        c.label("m2", net, x_low, y)
    for net in ("OUTP", "OUTN"):
        c.label("m3", net, x[net], spans[net][1])
    return {"box": (x_low - 0.5, 0.0, x_high + 0.5, core_top), "banks": banks, "stages": stages}


def draw_long_nmos(canvas, x, y, w, l):
    """NMOS with its channel running up: source contact at the bottom, drain at the top, gate pad on the right."""
    c = canvas
    gate_low = snap(y + 0.285)
    top = snap(gate_low + l + 0.285)
    c.rect("diff", x, y, x + w, top)
    c.rect("nsdm", x - 0.125, y - 0.125, x + w + 0.125, top + 0.125)
    c.rect("poly", x - 0.13, gate_low, x + w + 0.13, gate_low + l)
    ends = {}
    for name, cut in (("source", y + 0.06), ("drain", top - 0.23)):
        xc = snap(x + w / 2)
        c.rect("licon", xc - 0.085, cut, xc + 0.085, cut + 0.17)
        c.rect("li", xc - 0.085, cut - 0.09, xc + 0.085, cut + 0.26)
        c.rect("mcon", xc - 0.085, cut, xc + 0.085, cut + 0.17)
        c.square("m1", xc, cut + 0.085, 0.23, 0.29)
        ends[name] = (xc, snap(cut + 0.085))
    pad = (snap(x + w + 0.6), snap(gate_low + 0.4))
    c.rect("poly", x + w, pad[1] - 0.165, pad[0], pad[1] + 0.165)
    c.poly_contact(*pad)
    c.square("npc", pad[0], pad[1], 0.37)
    return {"source": ends["source"], "drain": ends["drain"], "gate": pad, "top": top}


def draw_keeper_bias(canvas, x0, y0, vbn_bus, feeds):
    """VBK: a long unit source on VBN into a PMOS diode, with its supplies taken from the feeds beside it."""
    c = canvas
    vbn_y, vss_y = snap(y0), snap(y0 + 0.5)
    source = draw_long_nmos(c, x0, snap(y0 + 1.0), UNIT_W, KEEPER_SOURCE_L)
    drain_y = snap(source["top"] + 0.6)
    pmos_y = snap(drain_y - 0.6 - 0.36 - 0.3 - KEEPER_BIAS_W)
    vdd_y = snap(pmos_y - 0.7)
    x, y = source["source"]
    c.vwire("m1", x, vss_y, y, 0.23)
    c.via(x, vss_y, "m1", "m2")
    c.tap(x0 - 0.9, vss_y - 0.17, x0 + 0.6, vss_y + 0.17)
    c.via(snap(x0 - 0.4), vss_y, "li", "m2")
    # A second tap at the drain end keeps every point of the long diffusion within 15 um of one (LU.2)
    c.tap(x0 - 0.95, source["top"] - 0.5, x0 - 0.45, source["top"])
    c.square("mcon", x0 - 0.7, source["top"] - 0.25, 0.17)
    c.square("m1", x0 - 0.7, source["top"] - 0.25, 0.29)
    c.vwire("m1", x0 - 0.7, vss_y + 0.6, source["top"] - 0.25, 0.23)
    c.via(x0 - 0.7, vss_y + 0.6, "m1", "m2")
    c.vwire("m2", x0 - 0.7, vss_y, vss_y + 0.6, 0.3)
    x, y = source["drain"]
    c.vwire("m1", x, y, drain_y, 0.23)
    c.via(x, drain_y, "m1", "m2")
    x, y = source["gate"]
    c.vwire("m1", x, vbn_y, y, 0.23)
    c.via(x, vbn_y, "m1", "m2")
    nets = ["VBK" if k % 2 == 0 else "VDD" for k in range(KEEPER_BIAS_FINGERS + 1)]
    diode = Row(c, snap(x0 + 2.5), pmos_y, KEEPER_BIAS_W, KEEPER_L, nets, ["VBK"] * KEEPER_BIAS_FINGERS, pads=+1,
                strip_width=0.4, implant="psdm", pad_gap=0.36)
    for j, net in enumerate(nets):
        diode.strip_to(j, drain_y if net == "VBK" else vdd_y)
    c.hwire("m1", diode.gates[0][0], diode.gates[-1][0], diode.pad_y, 0.23)
    c.tap(diode.x0, vdd_y - 0.17, diode.x1, vdd_y + 0.17, well=True)
    c.via(snap(diode.x1 - 0.3), vdd_y, "li", "m2")
    c.rect("nwell", diode.x0 - 0.5, vdd_y - 0.55, diode.x1 + 0.5, pmos_y + KEEPER_BIAS_W + 0.18)

    # FEEDS
    c.vwire("m3", x0 - 1.0, vbn_bus, vbn_y, 0.5)
    c.via(x0 - 1.0, vbn_bus, "m2", "m3")
    c.via(x0 - 1.0, vbn_y, "m2", "m3")
    c.hwire("m2", x0 - 1.0, source["gate"][0], vbn_y, 0.3)
    for net, y, right in (("VSS", vss_y, source["source"][0]), ("VBK", drain_y, diode.x1), ("VDD", vdd_y, diode.x1)):
        c.via(feeds[net], y, "m2", "m3")
        c.hwire("m2", feeds[net], right, y, 0.3)


def bank_line(bank, net):
    return {"VBK": bank["vbk"][1], "VDD": bank["vdd"][1]}.get(net) or bank["F"][net]


def draw_bank_size():
    scratch = db.Layout()
    scratch.dbu = 0.001
    box = draw_bank(Canvas(scratch, "scratch"), 0.0, 0.0)["box"]
    return box[2] - box[0], box[3] - box[1]


def main(argv):
    output = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "powtick_core.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "powtick_core")
    try:
        box = draw_core(canvas)["box"]
    except DrawingError as error:
        sys.exit(f"powtick_core.py: {error}")
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"wrote {output}: {box[2] - box[0]:.1f} x {box[3] - box[1]:.1f} um")


if __name__ == "__main__":
    main(sys.argv)
