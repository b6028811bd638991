#==============================================================================
# summing_stage.py  PCell layout of the folded cascode summing stage
#==============================================================================
import os
import sys

import pya

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

#------------------------------------------------------------------------------
# Device sizes (spice/summing_stage.spice)
#------------------------------------------------------------------------------
#         name    cell       w (um)  l (um)  ng
DEVICES = {
    "XM1":  ("pmosHV",  196.0,  2.0,   28),
    "XM2":  ("pmosHV",  196.0,  2.0,   28),
    "XM3":  ("pmosHV",  120.0,  0.5,   12),
    "XM4":  ("pmosHV",  120.0,  0.5,   12),
    "XM5":  ("pmosHV",   40.0,  0.5,    4),
    "XM6":  ("nmosHV",   40.0,  0.5,    4),
    "XM7":  ("nmosHV",  100.0,  1.0,    8),
    "XM8":  ("nmosHV",  100.0,  1.0,    8),
    "XM9":  ("nmosHV",   54.0,  1.5,    6),
    "XM10": ("nmosHV",   54.0,  1.5,    6),
    "XR1":  ("rppd",      0.5,  8.0,    1),
}

OUTPUT = "build/gds/summing_stage.gds"

#------------------------------------------------------------------------------
# Layers (libs.tech/klayout/tech/sg13g2.lyp)
#------------------------------------------------------------------------------
GATPOLY    = (5, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
METAL2     = (10, 0)
METAL2_PIN = (10, 2)
VIA1       = (19, 0)
VIA2       = (29, 0)
METAL3     = (30, 0)
METAL3_PIN = (30, 2)
NWELL      = (31, 0)
THICKOX    = (44, 0)

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------
GRID        = 0.005
GAP         = 0.8     # active to active between segments
BUS_PITCH   = 1.0
BUS_WIDTH   = 0.5
TRUNK_PITCH = 1.0
SUPPLY_WIDTH = 1.5
RAIL_WIDTH  = 3.0
ROW_SPACE   = 0.6

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("summing_stage")
layers = {}


def snap(value):
    return round(value / GRID) * GRID


def layer(spec):
    if spec not in layers:
        layers[spec] = layout.layer(*spec)
    return layers[spec]


def rect(spec, x0, y0, x1, y1):
    top.shapes(layer(spec)).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                            snap(max(x0, x1)), snap(max(y0, y1))))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def via1(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def pin(spec, net, x0, y0, x1, y1):
    rect(spec, x0, y0, x1, y1)
    text = pya.DText(net, pya.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
    top.shapes(layer(spec)).insert(text)


#------------------------------------------------------------------------------
# Nets: M2 buses in rows, M3 trunks in the left channel
#------------------------------------------------------------------------------
TRUNKS = ["psum", "sum_pa", "sum_pb", "float_hi", "mirror", "sum_na", "sum_nb"]
EDGE_PORTS = ["pcasc", "gate_p", "pab", "nab", "ncasc", "gate_n"]
SUPPLY_X = SUPPLY_WIDTH / 2
TRUNK_X = {net: SUPPLY_WIDTH + 1.0 + i * TRUNK_PITCH for i, net in enumerate(TRUNKS)}
TRUNK_X["vdd"] = TRUNK_X["vss"] = SUPPLY_X
ARRAY_LEFT = SUPPLY_WIDTH + 1.0 + len(TRUNKS) * TRUNK_PITCH + 1.0

taps = {}       # net -> list of trunk y positions


def hook(net, y):
    taps.setdefault(net, []).append(y)


def bus(net, y, x_right, x_left=None, width=BUS_WIDTH):
    if x_left is None:
        x_left = TRUNK_X[net] - 0.25 if net in TRUNK_X else 0.0
    rect(METAL2, x_left, y - width / 2, x_right, y + width / 2)
    if net in TRUNK_X:
        via2(TRUNK_X[net], y)
        hook(net, y)
    elif net in EDGE_PORTS:
        pin(METAL2_PIN, net, 0.0, y - width / 2, 0.5, y + width / 2)


#------------------------------------------------------------------------------
# MOS segments: PCell, gate bar, drain and source strips
#------------------------------------------------------------------------------
def mos_width(l, ng):
    return ng * (l + 0.38) + 0.3


def mos(kind, w_finger, l, ng, x, y, nets, bus_y, dummy_side=None):
    """Place one segment; nets maps strip parity (0 even, 1 odd) to a net."""
    pcell(kind, {"w": f"{w_finger * ng:.3f}u", "l": f"{l:.3f}u", "ng": ng}, x, y)
    pitch = l + 0.38
    strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
    gates = [x + 0.34 + k * pitch + l / 2 for k in range(ng)]

    # gate bar on poly and Metal1 above the active
    rect(GATPOLY, x + 0.34, y + w_finger + 0.10, x + 0.34 + (ng - 1) * pitch + l, y + w_finger + 0.48)
    for xg in gates:
        rect(CONT, xg - 0.08, y + w_finger + 0.25, xg + 0.08, y + w_finger + 0.41)
    rect(METAL1, gates[0] - 0.13, y + w_finger + 0.20, gates[-1] + 0.13, y + w_finger + 0.46)

    # strips down to their buses
    for k, xs in enumerate(strips):
        net = nets[k % 2]
        yb = bus_y[net]
        rect(METAL1, xs - 0.08, yb, xs + 0.08, y + 0.1)
        via1(xs, yb)

    # a dummy ties its gate to its outer strip
    if dummy_side is not None:
        xs = strips[0] if dummy_side == "left" else strips[-1]
        rect(METAL1, xs - 0.08, y, xs + 0.08, y + w_finger + 0.46)
        rect(METAL1, min(xs, gates[0]) - 0.08, y + w_finger + 0.20,
             max(xs, gates[0]) + 0.08, y + w_finger + 0.46)
    return strips, gates


def mos_row(y, segments, buses, gate_nets, centre):
    """segments: (device or 'dummy', kind, finger width, l, ng, even net, odd net, gate net)."""
    bus_y = {net: y - 1.0 - i * BUS_PITCH for i, net in enumerate(buses)}
    total = sum(mos_width(s[3], s[4]) for s in segments) + GAP * (len(segments) - 1)
    x = snap(centre - total / 2)
    w_finger = max(s[2] for s in segments)
    right = {net: x for net in buses}
    gate_vias = {}
    for index, (device, kind, wf, l, ng, even, odd, gate) in enumerate(segments):
        side = None
        if device == "dummy":
            side = "left" if index == 0 else "right"
        strips, gates = mos(kind, wf, l, ng, x, y, {0: even, 1: odd}, bus_y, side)
        for k, xs in enumerate(strips):
            net = (even, odd)[k % 2]
            right[net] = max(right[net], xs + 0.25)
        if side is None:
            gate_vias.setdefault(gate, []).append(gates[len(gates) // 2])
        x += mos_width(l, ng) + GAP
    x_end = x - GAP

    for net in buses:
        bus(net, bus_y[net], right[net])

    # gate buses on Metal2, track 0 over the bar, track 1 one pitch higher
    for track, net in enumerate(gate_nets):
        yg = y + w_finger + 0.33 + track * BUS_PITCH
        xs = gate_vias[net]
        for xv in xs:
            if track:
                rect(METAL1, xv - 0.13, y + w_finger + 0.20, xv + 0.13, yg + 0.145)
            via1(xv, yg)
        bus(net, yg, max(xs) + 0.25)

    # one thick-oxide region over the row
    left = centre - total / 2
    rect(THICKOX, left - 0.7, y - 0.7, x_end + 0.7, y + w_finger + 0.7)
    return {"left": left, "right": x_end, "bottom": bus_y[buses[-1]] - 0.25,
            "top": y + w_finger + 0.58 + (len(gate_nets) - 1) * BUS_PITCH}


#------------------------------------------------------------------------------
# Substrate and well ties
#------------------------------------------------------------------------------
def tie_strip(kind, net, y, x0, x1, height=1.0, rail=BUS_WIDTH):
    """Horizontal ptap1 or ntap1 strip with a Metal2 line to its trunk."""
    pcell(kind, {"w": f"{x1 - x0:.3f}u", "l": f"{height:.3f}u"}, x0, y)
    yc = y + height / 2
    rect(METAL2, TRUNK_X[net] - SUPPLY_WIDTH / 2, yc - rail / 2, x1, yc + rail / 2)
    xv = x0 + 0.5
    rows = [yc] if height < 2 else [yc - 0.4, yc + 0.4]
    while xv < x1 - 0.4:
        for yv in rows:
            rect(VIA1, xv - 0.095, yv - 0.095, xv + 0.095, yv + 0.095)
        xv += 2.0
    for yv in rows:
        for xt in (TRUNK_X[net] - 0.4, TRUNK_X[net] + 0.4):
            rect(VIA2, xt - 0.095, yv - 0.095, xt + 0.095, yv + 0.095)
    hook(net, yc)
    return max(y + height, yc + rail / 2)


#------------------------------------------------------------------------------
# Floor plan, bottom to top
#------------------------------------------------------------------------------
def fingers(name):
    kind, w, l, ng = DEVICES[name]
    return kind, w / ng, l, ng


def quad_rows(left, right, dummy_net, drain_a, drain_b, gate, order, rows=2):
    kind, wf, l, ng = fingers(left)
    half = ng // rows
    devices = {"A": (left, drain_a), "B": (right, drain_b)}
    segments = [("dummy", kind, wf, l, 1, dummy_net, dummy_net, dummy_net)]
    for key in order:
        device, drain = devices[key]
        segments.append((device, kind, wf, l, half, dummy_net, drain, gate))
    segments.append(("dummy", kind, wf, l, 1, dummy_net, dummy_net, dummy_net))
    return segments


def interdigitated(left, right, sources, drains, gate, pattern, dummy_net=None):
    kind, wf, l, ng = fingers(left)
    devices = {"A": left, "B": right}
    segments = []
    for key in pattern:
        index = 0 if key == "A" else 1
        segments.append((devices[key], kind, wf, l, 2, sources[index], drains[index], gate))
    if dummy_net is not None:
        dummy = ("dummy", kind, wf, l, 1, dummy_net, dummy_net, dummy_net)
        segments = [dummy] + segments + [dummy]
    return segments


TOP_CASCODES = "ABBAABBAABBA"
BOTTOM_CASCODES = "ABBAABBA"
SOURCE_ROWS = ["AB", "BA", "BA", "AB"]
width_top = (2 * mos_width(DEVICES["XM1"][2], 1)
             + 2 * mos_width(DEVICES["XM1"][2], DEVICES["XM1"][3] // len(SOURCE_ROWS)) + 3 * GAP)
width_cascodes = (len(BOTTOM_CASCODES) * mos_width(DEVICES["XM7"][2], 2)
                  + 2 * mos_width(DEVICES["XM7"][2], 1) + (len(BOTTOM_CASCODES) + 1) * GAP)
width_array = max(width_top, width_cascodes)
CENTRE = ARRAY_LEFT + width_array / 2
RIGHT = ARRAY_LEFT + width_array + 1.0

# vss rail
y = 0.0
rail_top = tie_strip("ptap1", "vss", y, 0.0, RIGHT, height=2.0, rail=RAIL_WIDTH)
rect(METAL3, 0.0, y, SUPPLY_WIDTH, y + 2.0)
pin(METAL2_PIN, "vss", RIGHT - 1.0, y + 0.5, RIGHT - 0.2, y + 1.5)

# bottom mirror, two rows B A over A B, dummies at both ends
y = rail_top + ROW_SPACE + 0.25 + 3 * BUS_PITCH
row = mos_row(y, quad_rows("XM9", "XM10", "vss", "sum_na", "sum_nb", "mirror", "AB"),
              ["vss", "sum_na", "sum_nb"], ["mirror"], CENTRE)
y = row["top"] + ROW_SPACE + 0.4
y = tie_strip("ptap1", "vss", y, 0.0, RIGHT)
y += ROW_SPACE + 0.25 + 3 * BUS_PITCH
row = mos_row(y, quad_rows("XM9", "XM10", "vss", "sum_na", "sum_nb", "mirror", "BA"),
              ["vss", "sum_na", "sum_nb"], ["mirror"], CENTRE)

# bottom cascodes, interdigitated common-centroid, dummies at both ends
y = row["top"] + ROW_SPACE + 0.25 + 5 * BUS_PITCH
row = mos_row(y, interdigitated("XM7", "XM8", ("sum_na", "sum_nb"), ("mirror", "gate_n"), "ncasc",
                                BOTTOM_CASCODES, "vss"),
              ["vss", "sum_na", "sum_nb", "mirror", "gate_n"], ["ncasc"], CENTRE)
y = row["top"] + ROW_SPACE + 0.4
y = tie_strip("ptap1", "vss", y, 0.0, RIGHT)

# floating source XM6, XM5 in its own n-well, and XR1
kind6, wf6, l6, ng6 = fingers("XM6")
kind5, wf5, l5, ng5 = fingers("XM5")
y += ROW_SPACE + 0.25 + 3 * BUS_PITCH
y4 = y
bus_y = {"float_hi": y4 - 1.0, "float_lo": y4 - 2.0, "mirror": y4 - 3.0}
x6 = snap(CENTRE - 14.0)
_, gates6 = mos(kind6, wf6, l6, ng6, x6, y4, {0: "float_lo", 1: "float_hi"}, bus_y)
xr = snap(CENTRE - 4.0)
_, wr, lr, _ = DEVICES["XR1"]
pcell("rppd", {"w": f"{wr:.3f}u", "l": f"{lr:.3f}u"}, xr, y4)
rect(METAL1, xr + 0.02, y4 - 0.43, xr + 0.48, y4 - 0.13)
rect(METAL1, xr + 0.17, bus_y["mirror"], xr + 0.33, y4 - 0.3)
via1(xr + 0.25, bus_y["mirror"])
rect(METAL1, xr + 0.02, y4 + lr + 0.13, xr + 1.6, y4 + lr + 0.43)
rect(METAL1, xr + 1.44, bus_y["float_lo"], xr + 1.6, y4 + lr + 0.43)
via1(xr + 1.52, bus_y["float_lo"])
x5 = snap(CENTRE + 6.0)
_, gates5 = mos(kind5, wf5, l5, ng5, x5, y4, {0: "float_hi", 1: "float_lo"}, bus_y)
x_tap = snap(x5 + mos_width(l5, ng5) + 1.2)
pcell("ntap1", {"w": "1u", "l": f"{wf5:.3f}u"}, x_tap, y4)
rect(METAL1, x_tap + 0.42, bus_y["float_hi"], x_tap + 0.58, y4 + 0.5)
via1(x_tap + 0.5, bus_y["float_hi"])
rect(NWELL, x5 - 0.8, y4 - 0.8, x_tap + 1.0 + 0.8, y4 + wf5 + 0.8)
rect(THICKOX, x6 - 0.7, y4 - 0.7, x6 + mos_width(l6, ng6) + 0.7, y4 + wf6 + 0.7)
rect(THICKOX, x5 - 0.7, y4 - 0.7, x5 + mos_width(l5, ng5) + 0.7, y4 + wf5 + 0.7)
bus("float_hi", bus_y["float_hi"], x_tap + 0.75)
bus("float_lo", bus_y["float_lo"], x5 + mos_width(l5, ng5), x_left=x6)
bus("mirror", bus_y["mirror"], xr + 0.5)
for net, xg, track in (("nab", gates6[ng6 // 2], 0), ("pab", gates5[ng5 // 2], 1)):
    yg = y4 + wf6 + 0.33 + track * BUS_PITCH
    if track:
        rect(METAL1, xg - 0.13, y4 + wf5 + 0.20, xg + 0.13, yg + 0.145)
    via1(xg, yg)
    bus(net, yg, xg + 0.25)
y = y4 + max(wf5, wf6, lr + 0.43) + 0.58 + BUS_PITCH

# top cascodes, interdigitated, dummies at both ends, in the n-well of the top sources
y += ROW_SPACE + 2.5 + 0.25 + 5 * BUS_PITCH
well_bottom = y - 1.0
row = mos_row(y, interdigitated("XM3", "XM4", ("sum_pa", "sum_pb"), ("float_hi", "gate_p"), "pcasc",
                                TOP_CASCODES, "vdd"),
              ["vdd", "sum_pa", "sum_pb", "float_hi", "gate_p"], ["pcasc"], CENTRE)
y = row["top"] + ROW_SPACE + 0.5
y = tie_strip("ntap1", "vdd", y, 0.0, RIGHT)

# top current sources, four rows common-centroid in both axes, dummies at both
# ends, an n-well tie strip between the middle rows for LU.a
for index, order in enumerate(SOURCE_ROWS):
    if index == len(SOURCE_ROWS) // 2:
        y = row["top"] + ROW_SPACE + 0.5
        y = tie_strip("ntap1", "vdd", y, 0.0, RIGHT)
    elif index:
        y = row["top"]
    y += ROW_SPACE + 0.25 + 3 * BUS_PITCH
    row = mos_row(y, quad_rows("XM1", "XM2", "vdd", "sum_pa", "sum_pb", "psum", order, len(SOURCE_ROWS)),
                  ["vdd", "sum_pa", "sum_pb"], ["psum"], CENTRE)

# vdd rail
y = row["top"] + ROW_SPACE + 0.5
rail_bottom = y
y = tie_strip("ntap1", "vdd", y, 0.0, RIGHT, height=2.0, rail=RAIL_WIDTH)
rect(METAL3, 0.0, rail_bottom, SUPPLY_WIDTH, y)
pin(METAL2_PIN, "vdd", RIGHT - 1.0, rail_bottom + 0.5, RIGHT - 0.2, rail_bottom + 1.5)
rect(NWELL, -0.5, well_bottom, RIGHT + 0.5, y + 0.5)

#------------------------------------------------------------------------------
# Trunks and their port labels
#------------------------------------------------------------------------------
for net, ys in taps.items():
    x = TRUNK_X[net]
    half = SUPPLY_WIDTH / 2 if net in ("vdd", "vss") else 0.25
    rect(METAL3, x - half, min(ys) - 0.25, x + half, max(ys) + 0.25)
    if net in ("vdd", "vss"):
        continue
    if net in ("sum_pa", "sum_pb", "psum", "sum_na", "sum_nb"):
        pin(METAL3_PIN, net, x - 0.25, max(ys) - 0.25, x + 0.25, max(ys) + 0.25)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"summing_stage: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um -> {OUTPUT}")
