import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "hvi": (75, 20), "hvntm": (125, 20), "psdm": (94, 20), "nsdm": (93, 44),
    "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
    "met2.pin": (69, 16), "met3.pin": (70, 16), "met4.pin": (71, 16),
}

# pass and sense units
UNIT_W = 3.5
UNIT_L = 7.0
SENSE_L = 7.0

# 29 rows of 69 active units, the sense unit in the middle of the middle row
ROWS = 29
COLUMNS = 69
CENTRE_ROW = ROWS // 2
CENTRE_COLUMN = COLUMNS // 2

# Every row is one diffusion: an end dummy, 34 units, an off finger, the centre unit, an off
# finger, 34 units and an end dummy. The off fingers keep the sense drain apart from the next
# pass drain, and with one on each side the centre unit stays at the middle of the row.
OFF_L = 0.5
FINGERS = ["end"] + ["unit"] * CENTRE_COLUMN + ["off", "centre", "off"] + ["unit"] * CENTRE_COLUMN + ["end"]

STRIP = 0.29
ROW_PITCH = UNIT_W + 1.2
HEAD = 0.485
TAIL = 0.2
CUT = 0.17
PITCH = 0.36
TRACK = 0.8
SPINE = 1.2

# well tap bands below the rows listed, symmetric about the middle row and clear of its
# neighbours, keep every unit within 15 um of a tap
BANDS = (3, 8, 13, 18, 23, 28)
BAND = 1.25

# substrate ring round the array well
RING_GAP = 1.0
RING = 0.6


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2, size=CUT, pitch=PITCH):
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def stack(self, x1, y1, x2, y2, lowest, highest):
        for level in range(lowest, highest):
            name, size = ("via1", 0.15) if level == 1 else ("via%d" % level, 0.2)
            self.cuts(name, x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09, size, 0.4)
        for level in range(lowest, highest + 1):
            self.rect("met%d" % level, x1, y1, x2, y2)

    def label(self, metal, text, x1, y1, x2, y2):
        self.rect(metal + ".pin", x1, y1, x2, y2)
        self.cell.shapes(self.index[metal + ".label"]).insert(
            db.DText(text, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))

    def bbox(self):
        return self.cell.dbbox()


# One diffusion of fingers, each gate contacted on a head above it. A gate shorter than its slot
# is centred in it, so the strips beside it widen and the fingers after it keep their places.
# Open gates get no head and are tied elsewhere.
def island(canvas, x0, y0, width, lengths, implant, slots=None, open_gates=()):
    strips, gates = [], []
    x = x0
    for length, slot in zip(lengths, slots or lengths):
        strips.append(x + STRIP / 2)
        left = x + STRIP + (slot - length) / 2
        gates.append((left, left + length))
        x += STRIP + slot
    strips.append(x + STRIP / 2)
    canvas.rect("diff", x0, y0, x + STRIP, y0 + width)
    canvas.rect(implant, x0 - 0.125, y0 - 0.125, x + STRIP + 0.125, y0 + width + 0.125)
    if implant == "nsdm":
        canvas.rect("hvntm", x0 - 0.185, y0 - 0.185, x + STRIP + 0.185, y0 + width + 0.185)

    count = int((width - 0.24 + PITCH - CUT) / PITCH + 1e-6)
    bottom = y0 + snap((width - (count - 1) * PITCH - CUT) / 2)
    top = bottom + (count - 1) * PITCH + CUT
    for centre in strips:
        canvas.cuts("licon", centre - CUT / 2, bottom, centre + CUT / 2, top)
        canvas.cuts("mcon", centre - CUT / 2, bottom, centre + CUT / 2, top)
        canvas.rect("li", centre - CUT / 2, bottom - 0.08, centre + CUT / 2, top + 0.08)
        canvas.rect("met1", centre - 0.16, bottom - 0.06, centre + 0.16, top + 0.06)

    head = y0 + width + 0.235
    heads = []
    for k, (left, right) in enumerate(gates):
        canvas.rect("poly", left, y0 - TAIL, right, y0 + width + HEAD)
        if k in open_gates:
            heads.append(None)
            continue
        count = max(1, int((right - left - 0.4 - CUT) / PITCH + 1e-6) + 1)
        span = (count - 1) * PITCH + CUT
        start = snap((left + right - span) / 2)
        canvas.cuts("licon", start, head, start + span, head + CUT)
        canvas.rect("npc", start - 0.1, head - 0.1, start + span + 0.1, head + CUT + 0.1)
        canvas.rect("li", start - 0.08, head, start + span + 0.08, head + CUT)
        heads.append((start, start + span))
    return strips, gates, x + STRIP, heads


def tap(canvas, x1, y1, x2, y2, implant, metal=True):
    canvas.rect("tap", x1, y1, x2, y2)
    canvas.rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.cuts("licon", x1 + 0.14, y1 + 0.14, x2 - 0.14, y2 - 0.14)
    canvas.rect("li", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    if metal:
        canvas.cuts("mcon", x1 + 0.14, y1 + 0.14, x2 - 0.14, y2 - 0.14)
        canvas.rect("met1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)


# a tap band across the array, broken where the off-gate stripes cross it
def band_tap(canvas, x1, y1, x2, y2, stripes):
    edges = [x1]
    for left, right in stripes:
        edges += [left - 0.3, right + 0.3]
    edges.append(x2)
    for k in range(0, len(edges), 2):
        tap(canvas, edges[k], y1, edges[k + 1], y2, "nsdm")


# Every fourth unit in row-major order is A, and the pattern is point-symmetric about the sense
# unit, so the centroids of A, of B and of the whole array all fall on it.
def segment_of(row, column):
    index = row * COLUMNS + column
    middle = CENTRE_ROW * COLUMNS + CENTRE_COLUMN
    if index == middle:
        return "S"
    if index > middle:
        index = 2 * middle - index
    return "A" if index % 4 == 0 else "B"


# Nets of the strips of a unit row, left to right. Units alternate in direction, so each strip
# is shared by two fingers, and an end dummy or off finger repeats the net of its inner strip.
def strip_nets(sense_row):
    nets = ["VIN"]
    for kind in FINGERS:
        if kind in ("end", "off") and nets[-1] != "SENSE":
            nets.append(nets[-1])
        elif kind == "off":
            nets.append("BAT")
        elif kind == "centre":
            nets.append("SENSE" if sense_row else "BAT")
        else:
            nets.append("BAT" if nets[-1] == "VIN" else "VIN")
    assert nets[FINGERS.index("centre")] == "VIN" and nets[-1] == "BAT"
    return nets


# pass rows between a dummy row above and below, each row one diffusion
def draw_array(canvas, x0, spines):
    lengths = [OFF_L if kind == "off" else UNIT_L for kind in FINGERS]
    offs = [k for k, kind in enumerate(FINGERS) if kind == "off"]
    centre = FINGERS.index("centre")
    rows = ROWS + 2
    lanes = []
    sense = None
    stripes = []

    y = 0.0
    for r in range(rows):
        if r in BANDS:
            band_tap(canvas, x0 - 0.65, y + 0.05, x_last + 0.65, y + 0.65, stripes)
            canvas.rect("li", x0 - 1.19, y + 0.11, x_last + 1.19, y + 0.59)
            canvas.rect("met1", x0 - 0.57, y + 0.13, x_last + 1.17, y + 0.57)
            y += BAND
        dummy = r in (0, rows - 1)
        row = r - 1
        lane = {"BAT": (y + 0.1, y + 1.65), "VIN": (y + 1.85, y + 3.4)}
        lanes.append(lane)
        line_a = (y + UNIT_W + 0.15, y + UNIT_W + 0.49)
        line_b = (y + UNIT_W + 0.63, y + UNIT_W + 0.97)
        head = y + UNIT_W + 0.235
        sense_row = row == CENTRE_ROW
        row_lengths = list(lengths)
        if sense_row:
            row_lengths[centre] = SENSE_L
        strips, gates, x_last, heads = island(canvas, x0, y, UNIT_W, row_lengths, "psdm", lengths,
                                              () if dummy else offs)
        if not stripes:
            stripes = [gates[k] for k in offs]

        # strips: sources on VIN, drains on BAT, the sense drain on its own pad
        nets = strip_nets(sense_row)
        for k, middle_x in enumerate(strips):
            if dummy:
                strip_lanes = ["BAT", "VIN"]
            elif nets[k] == "SENSE":
                sense = (middle_x, y)
                strip_lanes = ["BAT"]
            else:
                strip_lanes = [nets[k]]
            for net in strip_lanes:
                middle = sum(lane[net]) / 2
                canvas.via1(middle_x, middle - 0.3)
                canvas.via1(middle_x, middle + 0.3)

        # gates: A on the lower line, B through a tab to the upper one, end dummies tied to their
        # outer strips, off fingers on the poly stripes
        column = 0
        for k, (left, right) in enumerate(gates):
            middle_x = (left + right) / 2
            if dummy:
                kind = "A"
            elif FINGERS[k] == "end":
                kind = "tie"
            elif FINGERS[k] == "off":
                continue
            else:
                kind = segment_of(row, column)
                column += 1
            if kind == "tie":
                outer = strips[0] if k == 0 else strips[-1]
                canvas.rect("li", min(outer - CUT / 2, left), head, max(outer + CUT / 2, right), head + CUT)
                canvas.rect("li", outer - CUT / 2, y + UNIT_W - 0.4, outer + CUT / 2, head + CUT)
            elif kind in ("A", "S"):
                start, end = heads[k]
                canvas.cuts("mcon", max(start, middle_x - 1.0), head, min(end, middle_x + 1.0), head + CUT)
            else:
                canvas.rect("li", middle_x - 0.165, head, middle_x + 0.165, y + UNIT_W + 0.965)
                canvas.cuts("mcon", middle_x - 0.085, y + UNIT_W + 0.715, middle_x + 0.085, y + UNIT_W + 0.885)
        assert dummy or column == COLUMNS

        # gate lines to the spines at the left edge
        for span, net in ((line_a, "GA"), (line_b, "GB")):
            net = "VHI" if dummy else net
            canvas.rect("met1", spines["GA"][0], span[0], x_last, span[1])
            canvas.cuts("via1", spines[net][0] + 0.1, span[0], spines[net][1] - 0.1, span[1], 0.15, 0.32)

        # The middle row's drain lane is cut around the sense drain, which lies only one off gate
        # (0.5 um) from the next drain strip.
        for net in ("BAT", "VIN"):
            low, high = lane[net]
            left_end = spines["VHI"][0] if dummy else x0
            if sense_row and net == "BAT":
                canvas.rect("met2", left_end, low, sense[0] - 2.0, high)
                canvas.rect("met2", sense[0] + 0.6, low, x_last, high)
            else:
                canvas.rect("met2", left_end, low, x_last, high)
        canvas.rect("psdm", x0 - 0.125, y - 0.125, x_last + 0.125, y + UNIT_W + 0.125)
        y += ROW_PITCH

    # The off gates of every row are one poly stripe each, tied to VHI at the dummy rows, so no
    # gate line has to be cut for them.
    for left, right in stripes:
        canvas.rect("poly", left, -TAIL, right, y - ROW_PITCH + UNIT_W + HEAD)
    return lanes, sense, x_last


# Sources and drains drop to tracks below the row and gates rise to tracks above it. Every
# track runs right to the spine of its net.
def device_row(canvas, x0, base, width, islands, implant, spine_x):
    drain_nets = []
    gate_nets = []
    for _, gate_list, strip_list in islands:
        drain_nets += [net for net in strip_list if net not in drain_nets]
        gate_nets += [net for net in gate_list if net not in gate_nets]
    y0 = base + len(drain_nets) * TRACK + 0.4
    head = y0 + width + 0.235
    below = {net: y0 - 0.6 - k * TRACK - 0.4 for k, net in enumerate(drain_nets)}
    above = {net: y0 + width + HEAD + 0.5 + k * TRACK for k, net in enumerate(gate_nets)}

    x = x0
    for lengths, gate_list, strip_list in islands:
        strips, gates, x_end, _ = island(canvas, x, y0, width, lengths, implant)
        for centre, net in zip(strips, strip_list):
            canvas.rect("met1", centre - 0.16, below[net], centre + 0.16, y0 + 0.3)
            canvas.via1(centre, below[net] + 0.2)
        for (left, right), net in zip(gates, gate_list):
            centre = (left + right) / 2
            canvas.rect("mcon", centre - CUT / 2, head, centre + CUT / 2, head + CUT)
            canvas.rect("met1", centre - 0.145, head - 0.06, centre + 0.145, above[net] + 0.4)
            canvas.via1(centre, above[net] + 0.2)
        x = x_end + 1.5
    for net, low in list(below.items()) + list(above.items()):
        canvas.rect("met2", x0 - 0.3, low, spine_x[net] + 0.3, low + 0.4)
        canvas.via2(spine_x[net], low + 0.2)
    return y0 + width + HEAD + 0.5 + len(gate_nets) * TRACK


def tap_row(canvas, x1, x2, base, implant, net, spine_x):
    tap(canvas, x1, base, x2, base + 0.45, implant)
    canvas.cuts("via1", x1 + 0.2, base + 0.15, x2 - 0.2, base + 0.3, 0.15, 0.32)
    canvas.rect("met2", x1, base + 0.025, spine_x[net] + 0.3, base + 0.425)
    canvas.via2(spine_x[net], base + 0.225)
    return base + 0.45


def main():
    canvas = Canvas("chg_core")

    # gate and well spines left of the array
    spines = {"GA": (0.0, 1.2), "GB": (1.8, 3.0), "VHI": (3.6, 4.8)}
    x0 = 7.1
    lanes, sense, x_last = draw_array(canvas, x0, spines)
    top = lanes[-1]["BAT"][0] - 0.1 + UNIT_W + 0.97
    for net, (left, right) in spines.items():
        canvas.rect("met2", left, -1.25, right, top + 1.2)
        canvas.label("met2", net, left, top - 5.0, right, top - 4.0)

    # Well ring. Its left side has no metal 1 because the gate lines cross it.
    ring = (x0 - 1.25, -1.25, x_last + 1.25, top + 1.2)
    tap(canvas, ring[0], ring[1] + 0.6, ring[0] + 0.6, ring[3] - 0.6, "nsdm", metal=False)
    tap(canvas, ring[2] - 0.6, ring[1] + 0.6, ring[2], ring[3] - 0.6, "nsdm")
    tap(canvas, ring[0], ring[1], ring[2], ring[1] + 0.6, "nsdm")
    tap(canvas, ring[0], ring[3] - 0.6, ring[2], ring[3], "nsdm")
    canvas.rect("li", ring[0] + 0.06, ring[1] + 0.06, ring[0] + 0.54, ring[3] - 0.06)
    canvas.rect("li", ring[2] - 0.54, ring[1] + 0.06, ring[2] - 0.06, ring[3] - 0.06)
    canvas.rect("met1", ring[2] - 0.52, ring[1] + 0.08, ring[2] - 0.08, ring[3] - 0.08)
    canvas.rect("met1", spines["VHI"][0], ring[1] + 0.08, ring[2], ring[1] + 0.52)
    canvas.cuts("via1", spines["VHI"][0] + 0.1, ring[1] + 0.2, spines["VHI"][1] - 0.1, ring[1] + 0.4, 0.15, 0.32)
    canvas.rect("nwell", ring[0] - 0.33, ring[1] - 0.33, ring[2] + 0.33, ring[3] + 0.33)

    # Substrate ring of p tap round the well, strapped on li and metal 1 all round and tied to the
    # equaliser's ground spine. It takes the hole current of p diffusion that forward-biases at an
    # input cut. The spines lie inside it on the left, so only metal 2 crosses it.
    well_edge = (ring[0] - 0.33, ring[1] - 0.33, ring[2] + 0.33, ring[3] + 0.33)
    outer = (-RING_GAP - RING, well_edge[1] - RING_GAP - RING, well_edge[2] + RING_GAP + RING,
             well_edge[3] + RING_GAP + RING)
    substrate = [(outer[0], outer[1] + RING, outer[0] + RING, outer[3] - RING),
                 (outer[2] - RING, outer[1] + RING, outer[2], outer[3] - RING),
                 (outer[0], outer[1], outer[2], outer[1] + RING),
                 (outer[0], outer[3] - RING, outer[2], outer[3])]
    for x1, y1, x2, y2 in substrate:
        tap(canvas, x1, y1, x2, y2, "psdm")
    canvas.rect("li", outer[0] + 0.06, outer[1] + 0.06, outer[0] + RING - 0.06, outer[3] - 0.06)
    canvas.rect("li", outer[2] - RING + 0.06, outer[1] + 0.06, outer[2] - 0.06, outer[3] - 0.06)
    canvas.rect("met1", outer[0] + 0.08, outer[1] + 0.08, outer[0] + RING - 0.08, outer[3] - 0.08)
    canvas.rect("met1", outer[2] - RING + 0.08, outer[1] + 0.08, outer[2] - 0.08, outer[3] - 0.08)

    # Six source and six drain straps of metal 3 are collected on metal 4 over the top rows (VIN)
    # and the bottom rows (BAT). At 10 mA each strap carries about 1.7 mA, fed evenly along 142 um
    # of 4 um metal 3 (0.047 ohm/sq), and drops about 1.4 mV to its far end. A collector is 14 um
    # of metal 4 fed at the middle of its 520 um, with three straps on each half, and its
    # outermost strap lies about 1.8 mV (VIN) or 2.6 mV (BAT) from the middle, because the BAT
    # straps sit half a pitch further out. The farthest unit thus loses about 3.2 mV on VIN and
    # 3.9 mV on BAT.
    pitch = (x_last - x0) / 12
    low = lanes[1]["BAT"][0]
    high = lanes[ROWS]["VIN"][1]
    straps = {"VIN": [], "BAT": []}
    for k in range(12):
        net = "VIN" if k % 2 else "BAT"
        centre = x0 + (k + 0.5) * pitch
        straps[net].append(centre)
        canvas.rect("met3", centre - 2.0, low, centre + 2.0, high)
        for r in range(1, ROWS + 1):
            canvas.cuts("via2", centre - 1.9, lanes[r][net][0] + 0.09, centre + 1.9, lanes[r][net][1] - 0.09, 0.2, 0.4)
    collectors = {"BAT": (lanes[1]["BAT"][0], lanes[3]["VIN"][1]),
                  "VIN": (lanes[ROWS - 2]["BAT"][0], lanes[ROWS]["VIN"][1])}
    for net, (bottom, upper) in collectors.items():
        for centre in straps[net]:
            canvas.cuts("via3", centre - 1.9, bottom + 0.09, centre + 1.9, upper - 0.09, 0.2, 0.4)

    # equaliser column right of the array, spines right of its rows
    # The equaliser's NMOS keep 10 um from the array well, outside the substrate ring.
    x_ota = well_edge[2] + 10.0
    order = ["GND", "OUT", "VIN", "IBEQ", "TAIL", "PBIAS", "PCASC", "FOLD1", "FOLD2", "MIRROR",
             "BAT", "SENSE", "ISNS"]
    spine_x = {net: x_ota + 36.0 + k * SPINE for k, net in enumerate(order)}
    for net, x in spine_x.items():
        canvas.rect("met3", x - 0.3, 0.0, x + 0.3, top)

    # substrate ring to the ground spine
    gnd = spine_x["GND"]
    canvas.rect("met1", outer[2] - RING + 0.08, outer[1] + 0.08, gnd + 0.5, outer[1] + RING - 0.08)
    canvas.rect("met2", gnd - 0.5, outer[1] + 0.05, gnd + 0.5, outer[1] + RING - 0.05)
    canvas.rect("met3", gnd - 0.3, outer[1] + 0.05, gnd + 0.3, 0.0)
    canvas.via1(gnd - 0.2, outer[1] + RING / 2)
    canvas.via1(gnd + 0.2, outer[1] + RING / 2)
    canvas.via2(gnd, outer[1] + RING / 2)
    for net in ("GND", "IBEQ", "ISNS"):
        canvas.label("met3", net, spine_x[net] - 0.3, top - 5.0, spine_x[net] + 0.3, top - 4.0)

    canvas.rect("met4", x0, collectors["BAT"][0], x_last, collectors["BAT"][1])
    canvas.rect("met4", x0, collectors["VIN"][0], spine_x["VIN"] + 0.5, collectors["VIN"][1])
    canvas.cuts("via3", spine_x["VIN"] - 0.15, collectors["VIN"][0] + 0.1, spine_x["VIN"] + 0.15,
                collectors["VIN"][1] - 0.1, 0.2, 0.4)
    middle = (x0 + x_last) / 2
    canvas.label("met4", "VIN", middle - 2, collectors["VIN"][0] + 1, middle + 2, collectors["VIN"][1] - 1)
    canvas.label("met4", "BAT", middle - 2, collectors["BAT"][0] + 1, middle + 2, collectors["BAT"][1] - 1)

    # Kelvin lines from the sense drain and from the drain lane beside it
    xs, ys = sense
    canvas.stack(xs - 0.9, ys + 0.1, xs + 0.42, ys + 1.5, 2, 4)
    canvas.rect("met4", xs - 0.9, ys + 0.1, spine_x["SENSE"] + 0.5, ys + 1.5)
    canvas.cuts("via3", spine_x["SENSE"] - 0.15, ys + 0.2, spine_x["SENSE"] + 0.15, ys + 1.4, 0.2, 0.4)
    xk = xs + 3.5
    canvas.stack(xk, ys + 0.1, xk + 1.6, ys + 1.65, 2, 3)
    canvas.stack(xk, ys + 1.85, xk + 1.6, ys + 3.4, 3, 4)
    canvas.rect("met3", xk, ys + 0.1, xk + 1.6, ys + 3.4)
    canvas.rect("met4", xk, ys + 1.85, spine_x["BAT"] + 0.5, ys + 3.4)
    canvas.cuts("via3", spine_x["BAT"] - 0.15, ys + 1.95, spine_x["BAT"] + 0.15, ys + 3.3, 0.2, 0.4)

    # compensation capacitor, two 25 um squares on a ground plate
    canvas.rect("met3", x_ota, 0.5, spine_x["GND"] + 0.3, 53.5)
    for bottom in (1.0, 28.0):
        canvas.rect("capm", x_ota + 0.5, bottom, x_ota + 25.5, bottom + 25.0)
        canvas.rect("met4", x_ota + 0.7, bottom + 0.2, x_ota + 25.3, bottom + 24.8)
        canvas.cuts("via3", x_ota + 0.9, bottom + 0.4, x_ota + 25.1, bottom + 24.6, 0.2, 0.4)
    canvas.rect("met4", x_ota + 0.7, 25.0, spine_x["OUT"] + 0.5, 29.0)
    canvas.cuts("via3", spine_x["OUT"] - 0.15, 25.2, spine_x["OUT"] + 0.15, 28.8, 0.2, 0.4)

    # Equaliser: bias, input pair and output mirror on the substrate. The mirror is a quad of two
    # rows and the input pair two mirrored islands, each with a shorted dummy at either end, so
    # both halves share their centroid and see the same diffusion lengths.
    base = 56.0
    right = x_ota + 34.0
    base = tap_row(canvas, x_ota, right, base, "psdm", "GND", spine_x) + 1.0
    base = device_row(canvas, x_ota, base, 1.0, [
        ([8.0] * 4, ["GND", "MIRROR", "MIRROR", "GND"], ["MIRROR", "MIRROR", "GND", "OUT", "OUT"])],
        "nsdm", spine_x)
    base = tap_row(canvas, x_ota, right, base + 0.6, "psdm", "GND", spine_x) + 0.6
    base = device_row(canvas, x_ota, base + 0.4, 1.0, [
        ([8.0] * 4, ["GND", "MIRROR", "MIRROR", "GND"], ["OUT", "OUT", "GND", "MIRROR", "MIRROR"])],
        "nsdm", spine_x)
    base = tap_row(canvas, x_ota, right, base + 0.6, "psdm", "GND", spine_x) + 0.6
    base = device_row(canvas, x_ota, base + 0.4, 5.0, [
        ([2.0] * 4, ["GND", "BAT", "SENSE", "GND"], ["FOLD1", "FOLD1", "TAIL", "FOLD2", "FOLD2"]),
        ([2.0] * 4, ["GND", "SENSE", "BAT", "GND"], ["FOLD2", "FOLD2", "TAIL", "FOLD1", "FOLD1"])],
        "nsdm", spine_x)
    base = tap_row(canvas, x_ota, right, base + 0.6, "psdm", "GND", spine_x) + 0.6
    base = device_row(canvas, x_ota, base + 0.4, 2.0, [
        ([4.0] * 2, ["IBEQ"] * 2, ["PCASC", "GND", "IBEQ"]),
        ([4.0] * 4, ["IBEQ"] * 4, ["PBIAS", "GND", "TAIL", "GND", "TAIL"])], "nsdm", spine_x)
    base = tap_row(canvas, x_ota, right, base + 0.6, "psdm", "GND", spine_x)

    # folding sources, cascodes and cascode bias in a VIN well
    well = base + 1.5
    base = tap_row(canvas, x_ota, right, well + 0.5, "nsdm", "VIN", spine_x) + 0.6
    base = device_row(canvas, x_ota, base, 2.0, [
        ([4.0], ["PBIAS"], ["PBIAS", "VIN"]),
        ([4.0] * 6, ["PBIAS"] * 6, ["FOLD1", "VIN", "FOLD2", "VIN", "FOLD1", "VIN", "FOLD2"])],
        "psdm", spine_x)
    base = device_row(canvas, x_ota, base + 0.4, 4.0, [
        ([2.0], ["PCASC"], ["MIRROR", "FOLD1"]), ([2.0], ["PCASC"], ["FOLD2", "OUT"])], "psdm", spine_x)
    base = device_row(canvas, x_ota, base + 0.4, 1.0, [
        ([16.0], ["PCASC"], ["PCASC", "VIN"])], "psdm", spine_x)
    base = tap_row(canvas, x_ota, right, base + 0.4, "nsdm", "VIN", spine_x)
    canvas.rect("nwell", x_ota - 0.5, well, right + 0.5, base + 0.5)

    # cascode MC in a VHI well of its own, tied to the array ring
    well = base + 3.0
    base = device_row(canvas, x_ota, well + 0.5, 4.0, [
        ([1.0], ["OUT"], ["ISNS", "SENSE"])], "psdm", spine_x)
    tap(canvas, x_ota, base + 0.4, right, base + 0.85, "nsdm")
    canvas.cuts("via1", x_ota + 0.2, base + 0.55, right - 0.2, base + 0.7, 0.15, 0.32)
    canvas.rect("met2", ring[2] - 0.6, base + 0.425, right, base + 0.825)
    canvas.cuts("via1", ring[2] - 0.45, base + 0.5, ring[2] - 0.15, base + 0.75, 0.15, 0.32)
    canvas.rect("nwell", x_ota - 0.5, well, right + 0.5, base + 1.35)

    # thick-oxide marker over the whole core
    box = canvas.bbox()
    canvas.rect("hvi", box.left - 1.0, box.bottom - 1.0, box.right + 1.0, box.top + 1.0)

    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/chg_core.gds"
    os.makedirs(os.path.dirname(path), exist_ok=True)
    canvas.layout.write(path)


if __name__ == "__main__":
    main()
