#==============================================================================
# input_stage.py  PCell layout of the four-pair input stage
#==============================================================================
import math
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

#------------------------------------------------------------------------------
# Device sizes (spice/input_stage.spice)
#------------------------------------------------------------------------------
#            kind       w        l       ng
SIZES = {
    "XMNA":  ("nmosHV", 48.0,    1.5,    6),
    "XMNB":  ("nmosHV", 48.0,    1.5,    6),
    "XMNT":  ("nmosHV", 30.0,    1.0,    12),
    "XMPA":  ("pmosHV", 96.0,    1.0,    12),
    "XMPB":  ("pmosHV", 96.0,    1.0,    12),
    "XMPT":  ("pmosHV", 60.0,    1.0,    12),
    "XAPA":  ("pmosHV", 66.0,    0.5,    12),
    "XAPB":  ("pmosHV", 66.0,    0.5,    12),
    "XAPT":  ("pmosHV", 60.0,    1.0,    12),
    "XANA":  ("nmosHV", 50.0,    1.0,    10),
    "XANB":  ("nmosHV", 50.0,    1.0,    10),
    "XANT":  ("nmosHV", 30.0,    1.0,    12),
    "XFPA":  ("pmosHV", 120.0,   1.0,    12),
    "XFPB":  ("pmosHV", 120.0,   1.0,    12),
    "XIFPA": ("pmosHV", 30.0,    1.0,    6),
    "XIFPB": ("pmosHV", 30.0,    1.0,    6),
    "XSNPA": ("nmosHV", 45.0,    2.0,    6),
    "XSNPB": ("nmosHV", 45.0,    2.0,    6),
    "XSPPA": ("pmosHV", 60.0,    2.0,    6),
    "XSPPB": ("pmosHV", 60.0,    2.0,    6),
    "XSCPA": ("nmosHV", 5.0,     4.0,    1),
    "XSCPB": ("nmosHV", 5.0,     4.0,    1),
    "XFNA":  ("nmosHV", 60.0,    1.0,    6),
    "XFNB":  ("nmosHV", 60.0,    1.0,    6),
    "XIFNA": ("nmosHV", 15.0,    1.0,    6),
    "XIFNB": ("nmosHV", 15.0,    1.0,    6),
    "XSPNA": ("pmosHV", 90.0,    2.0,    12),
    "XSPNB": ("pmosHV", 90.0,    2.0,    12),
    "XSNNA": ("nmosHV", 30.0,    2.0,    6),
    "XSNNB": ("nmosHV", 30.0,    2.0,    6),
    "XSCNA": ("pmosHV", 10.0,    4.0,    1),
    "XSCNB": ("pmosHV", 10.0,    4.0,    1),
    "XBNA":  ("isolbox", 16.0,   12.5,   0),
    "XBNB":  ("isolbox", 16.0,   12.5,   0),
    "XRPA":  ("rppd",   1.0,     61.2,   0),
    "XRPB":  ("rppd",   1.0,     61.2,   0),
    "XRNA":  ("rppd",   1.0,     61.2,   0),
    "XRNB":  ("rppd",   1.0,     61.2,   0),
    "XPRR1": ("rppd",   1.0,     61.2,   0),
    "XPRR2": ("rppd",   1.0,     61.2,   0),
    "XNRR1": ("rppd",   1.0,     61.2,   0),
    "XNRR2": ("rppd",   1.0,     61.2,   0),
    "XCPA":  ("cmim",   18.3,    18.3,   0),
    "XCPB":  ("cmim",   18.3,    18.3,   0),
    "XCNA":  ("cmim",   20.0,    20.0,   0),
    "XCNB":  ("cmim",   20.0,    20.0,   0),
}

#------------------------------------------------------------------------------
# Layers and grid
#------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "psd": (14, 0),
    "nwell": (31, 0),  "tgo": (44, 0),
    "m1": (8, 0),      "via1": (19, 0),   "m2": (10, 0),     "via2": (29, 0),
    "m3": (30, 0),     "via3": (49, 0),   "m4": (50, 0),     "via4": (66, 0),
    "m5": (67, 0),     "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS   = ["via1", "via2", "via3", "via4"]
PINS   = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}
TEXTS  = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

GRID       = 0.005
TRACK      = 0.5      # riser grid
PHASES     = 4        # one riser phase a row, so risers of two rows never meet
RISER      = 0.26
STRAP      = 0.40
CUT        = 0.19
TRUNK      = 0.28
TRUNK_PITCH = 0.60


def snap(value):
    return round(value / GRID) * GRID


def microns(value):
    return f"{snap(value):g}u"


#------------------------------------------------------------------------------
# Drawing primitives
#------------------------------------------------------------------------------
class Sheet:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def shapes(self, key):
        spec = LAYERS[key] if isinstance(key, str) else key
        return self.top.shapes(self.layout.layer(*spec))

    def box(self, key, x0, y0, x1, y1):
        self.shapes(key).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                         snap(max(x0, x1)), snap(max(y0, y1))))

    def vline(self, key, x, y0, y1, width=RISER, extend=0.2):
        low, high = min(y0, y1) - extend, max(y0, y1) + extend
        self.box(key, x - width / 2, low, x + width / 2, high)

    def hline(self, key, y, x0, x1, width=STRAP, extend=0.2):
        low, high = min(x0, x1) - extend, max(x0, x1) + extend
        self.box(key, low, y - width / 2, high, y + width / 2)

    def via(self, x, y, low, high, pads=True, skip=()):
        for level in range(low, high):
            half = CUT / 2
            self.box(VIAS[level - 1], x - half, y - half, x + half, y + half)
        if pads:
            for level in range(low, high + 1):
                if level not in skip:
                    self.box(METALS[level - 1], x - 0.13, y - 0.30, x + 0.13, y + 0.30)

    def pin(self, metal, x0, y0, x1, y1, text):
        self.box(PINS[metal], x0, y0, x1, y1)
        at = pya.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        for layer in (PINS[metal], TEXTS[metal]):
            self.shapes(layer).insert(pya.DText(text, at))

    def pcell(self, kind, params, x, y, rotation=0):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(),
                                           pya.DTrans(rotation, False, snap(x), snap(y))))
        return cell

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def boxes(sheet, cell, key):
    layer = sheet.layout.layer(*LAYERS[key])
    found = []
    for shape in cell.each_shape(layer):
        found.append(shape.dbbox())
    iterator = cell.begin_shapes_rec(layer)
    if not found:
        while not iterator.at_end():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


#------------------------------------------------------------------------------
# Transistor with gate bar and strap levels
#------------------------------------------------------------------------------
class Mos:
    """One kit MOS PCell; straps run at y0 + 0.75, 1.75, 2.75."""

    def __init__(self, sheet, name, x, y, gate="top", w=None, ng=None):
        kind, width, length, fingers = SIZES[name]
        self.sheet, self.name, self.kind = sheet, name, kind
        self.w = width if w is None else w
        self.ng = fingers if ng is None else ng
        self.l = length
        cell = sheet.pcell(kind, {"w": microns(self.w), "l": microns(length), "ng": self.ng}, x, y)
        activ = boxes(sheet, cell, "activ")
        self.x0 = x + min(b.left for b in activ)
        self.x1 = x + max(b.right for b in activ)
        self.y0 = y
        self.y1 = y + self.w / self.ng
        self.columns = [x + b.center().x for b in boxes(sheet, cell, "m1")]
        gates = boxes(sheet, cell, "poly")
        self.g0 = x + gates[0].left
        self.g1 = x + gates[-1].right
        self.gate_side = gate
        self.bar_y = self.y1 + 0.40 if gate == "top" else self.y0 - 0.40
        sheet.box("poly", self.g0, self.bar_y - 0.30, self.g1, self.bar_y + 0.30)
        sheet.box("m1", self.g0, self.bar_y - 0.15, self.g1, self.bar_y + 0.15)
        for g in gates:
            cx = x + g.center().x
            sheet.box("cont", cx - 0.08, self.bar_y - 0.08, cx + 0.08, self.bar_y + 0.08)
        if gate == "top":
            self.tgo = pya.DBox(self.x0 - 0.27, self.y0 - 0.55, self.x1 + 0.27, self.bar_y + 0.35)
        else:
            self.tgo = pya.DBox(self.x0 - 0.27, self.bar_y - 0.35, self.x1 + 0.27, self.y1 + 0.55)

    @property
    def sources(self):
        return self.columns[0::2]

    @property
    def drains(self):
        return self.columns[1::2]

    def strap_y(self, level):
        return self.y0 + 0.75 + 1.0 * (level - 1)

    def tap(self, columns, level):
        """Via1 from the given columns onto strap level."""
        y = self.strap_y(level)
        for cx in columns:
            self.sheet.via(cx, y, 1, 2, skip=(2,))

    def extend(self, columns, y):
        """Metal1 from the given columns to height y (rail or tie)."""
        for cx in columns:
            self.sheet.box("m1", cx - 0.08, self.y1 if y > self.y1 else self.y0, cx + 0.08, y)

    def tracks(self, phase, low=None, high=None):
        low = self.g0 + 0.3 if low is None else low
        high = self.g1 - 0.3 if high is None else high
        k = math.ceil(low / TRACK - 1e-6)
        found = []
        while k * TRACK <= high + 1e-6:
            if k % PHASES == phase:
                found.append(k * TRACK)
            k += 1
        return found

    def spare(self, phase, used, level):
        """A riser track for a strap, past the active area when the gate took the only one."""
        for track in self.tracks(phase, self.x0 + 0.15, self.x1 + 1.6):
            if track not in used:
                if track > self.x1 - 0.2:
                    self.sheet.hline("m2", self.strap_y(level), self.x1 - 0.2, track, extend=0.2)
                used.append(track)
                return track
        raise ValueError(f"{self.name}: no riser track left")


def strap(sheet, devices, level, x0=None, x1=None):
    left = min(d.x0 for d in devices) if x0 is None else x0
    right = max(d.x1 for d in devices) if x1 is None else x1
    y = devices[0].strap_y(level)
    sheet.hline("m2", y, left, right, extend=0.0)
    return y


def tgo_cover(sheet, devices, margin=0.0):
    sheet.box("tgo", min(d.tgo.left for d in devices) - margin, min(d.tgo.bottom for d in devices),
              max(d.tgo.right for d in devices) + margin, max(d.tgo.top for d in devices))


#------------------------------------------------------------------------------
# Block: rows, band of trunks and risers
#------------------------------------------------------------------------------
class Block:
    """Trunks are drawn last, each as far as its own or its twin's risers reach.

    A supply named again after its rail trunk is a shield, drawn over the
    whole width and tied to the rail by the caller.
    """

    def __init__(self, sheet, trunks, band_y, left, right):
        self.sheet = sheet
        self.left, self.right = left, right
        self.trunk_y, self.width, self.reach, self.ports = {}, {}, {}, []
        self.shields, self.twins, self.rows, self.risers = [], [], [], []
        y = band_y
        for nets, width in trunks:
            keys = []
            for net in (nets,) if isinstance(nets, str) else nets:
                key = net
                if net in self.trunk_y:
                    key = f"{net}.{len(self.shields) + 1}"
                    self.shields.append(key)
                keys.append(key)
                self.trunk_y[key] = y + width / 2
                self.width[key] = width
                self.reach[key] = []
            self.rows.append(keys)
            y += width + (TRUNK_PITCH - TRUNK)
        self.band_top = y

    def shields_of(self, net):
        return [key for key in self.shields if key.split(".")[0] == net]

    def riser(self, x, y, net, low=2):
        """From metal `low` at (x, y) up to M3, then along M3 to the net's trunk."""
        target = self.trunk_y[net]
        self.sheet.via(x, y, low, 3, skip=(1,) if low == 1 else (2,))
        self.sheet.vline("m3", x, y, target)
        self.sheet.via(x, target, 3, 4, skip=(4,))
        self.reach[net].append(x)
        self.risers.append((x, min(y, target), max(y, target), net.split(".")[0]))

    def link(self, x, y0, y1):
        """M2 strap to M2 strap along M3."""
        self.sheet.via(x, y0, 2, 3, skip=(2,))
        self.sheet.via(x, y1, 2, 3, skip=(2,))
        self.sheet.vline("m3", x, y0, y1)
        self.risers.append((x, min(y0, y1), max(y0, y1), "link"))

    def quiet(self, tracks, y, net, keep=1.9):
        """The first track for a riser to `net` with no other signal riser beside it."""
        target = self.trunk_y[net]
        low, high = min(y, target), max(y, target)
        best, room = tracks[0], -1.0
        for track in tracks:
            near = [abs(x - track) for x, y0, y1, other in self.risers
                    if other not in (net, "vss", "vdd") and min(y1, high) - max(y0, low) > 0.5]
            gap = min(near, default=keep)
            if gap >= keep:
                return track
            if gap > room:
                best, room = track, gap
        return best

    def gate(self, device, track, net):
        self.riser(track, device.bar_y, net, low=1)

    def label(self, net):
        self.ports.append(net)

    def twin(self, a, b):
        self.twins.append((a, b))

    def extent(self, key):
        if not self.reach[key]:
            raise ValueError(f"trunk {key} has no riser")
        x0 = min(self.reach[key]) - 0.4
        return x0, max(max(self.reach[key]) + 0.4, x0 + 2.6)

    def finish(self):
        extents = {key: self.extent(key) for key in self.trunk_y}

        # twins share one length, so each sees the same stretch of band
        for a, b in self.twins:
            x0 = min(extents[a][0], extents[b][0])
            x1 = max(extents[a][1], extents[b][1])
            extents[a] = extents[b] = (x0, x1)

        # shields run the whole width
        for key in self.shields:
            extents[key] = (self.left, self.right)

        # nets that share a row must keep clear of each other
        for keys in self.rows:
            spans = sorted(extents[key] + (key,) for key in keys)
            for (_, end, key), (start, _, other) in zip(spans, spans[1:]):
                if start - end < 1.0:
                    raise ValueError(f"trunks {key} and {other} meet in their row")

        for key, y in self.trunk_y.items():
            x0, x1 = extents[key]
            self.sheet.hline("m4", y, x0, x1, width=self.width[key], extend=0.0)
            if key in self.ports:
                half = min(0.12, self.width[key] / 2 - 0.02)
                self.sheet.pin("m4", x0 + 0.2, y - half, x0 + 2.2, y + half, key)


#------------------------------------------------------------------------------
# Isolated N follower with its p-well tie
#------------------------------------------------------------------------------
def n_follower(sheet, block, name, box_name, x, y0, gate_net, source_net, phase):
    """XFN in its isolbox; the p-well is tied to the source by Metal1."""
    kind, box_w, box_l, _ = SIZES[box_name]
    hole_x, hole_y = x + 1.05, y0 - 1.2
    sheet.pcell("isolbox", {"w": microns(box_w), "l": microns(box_l), "cont_ring": "O"},
                hole_x, hole_y)
    follower = Mos(sheet, name, hole_x + 0.9, y0, gate="bottom")
    tgo_cover(sheet, [follower])

    tie_y = follower.y1 + 0.9
    sheet.pcell("ptap1", {"w": microns(follower.x1 - follower.x0), "l": "1u"}, follower.x0, tie_y)
    follower.extend(follower.sources, tie_y + 0.5)

    follower.tap(follower.sources, 1)
    follower.tap(follower.drains, 2)
    strap(sheet, [follower], 1)
    strap(sheet, [follower], 2)
    # The gate riser sits between the source and vdd risers, away from the
    # nbias riser of the sink in the far row.
    tracks = follower.tracks(phase)
    block.riser(tracks[0], follower.strap_y(1), source_net)
    block.gate(follower, tracks[1], gate_net)
    block.riser(tracks[2], follower.strap_y(2), "vdd")

    ring_y = hole_y + (box_w - 2.1) + 0.54
    ring = [t for t in follower.tracks(phase, hole_x + 0.3, hole_x + box_l - 2.4)
            if t not in tracks[:3]]
    block.riser(ring[-1], ring_y, "vdd", low=1)
    return follower


#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
Y_RAIL_VSS = 1.0      # centre of the vss rail and its substrate tie
Y_N2       = 3.2      # active bottom of the far N row
Y_N1       = 12.0     # active bottom of the near N row
Y_TIE_N1   = 26.0     # substrate tie above the near N row
Y_BAND     = 27.6
Y_P1       = 43.4     # active bottom of the near P row, 2.16 um above the band
Y_TIE_P1   = 54.3
Y_P2       = 60.2
Y_TIE_P2   = 71.1
Y_TOP      = 78.6

# The two N rows, and the two P rows, take phases 1 um apart, so risers that
# come from the same side never run on neighbouring tracks.
PHASE_N1, PHASE_N2, PHASE_P1, PHASE_P2 = 0, 2, 1, 3

# band of trunks, bottom to top
# The a nets lie below the middle and the b nets above it in mirrored order,
# so each twin has the same neighbours, and the bias lines stay beyond a
# supply shield at either end. Each gate trunk lies between its follower and
# its input, which move with it at signal frequencies and so load it little.
# A P-side and an N-side net share a row, one on either side of the resistor
# array.
SIGNALS = ["nbias", ("nshift", "ndrop"), ("ptop", "ntop"), ("pbot", "nbot"),
           "vss",
           "sum_pa", "sum_na", ("follow_pa", "follow_na"), ("gate_pa", "gate_na"), "inn",
           "inp", ("gate_pb", "gate_nb"), ("follow_pb", "follow_nb"), "sum_nb", "sum_pb",
           "vdd",
           ("plift", "pshift"), "pbias"]
TWINS = [("sum_pa", "sum_pb"), ("sum_na", "sum_nb"), ("gate_pa", "gate_pb"),
         ("gate_na", "gate_nb"), ("follow_pa", "follow_pb"), ("follow_na", "follow_nb"),
         ("inn", "inp")]
PORTS = ["vdd", "vss", "inp", "inn", "nbias", "pbias", "nshift", "pshift", "plift", "ndrop",
         "ptop", "pbot", "ntop", "nbot", "sum_pa", "sum_pb", "sum_na", "sum_nb"]


def pair_row(sheet, names, x, y, gate, gap=0.6):
    """Dummy, A, B, B, A, dummy; each half has half the fingers."""
    a_name, b_name = names
    kind, width, length, fingers = SIZES[a_name]
    row = []
    cursor = x
    for role in ["dummy", "a", "b", "b", "a", "dummy"]:
        if role == "dummy":
            device = Mos(sheet, a_name, cursor, y, gate=gate, w=width / fingers, ng=1)
        else:
            device = Mos(sheet, a_name if role == "a" else b_name, cursor, y, gate=gate,
                         w=width / 2, ng=fingers // 2)
        device.role = role
        row.append(device)
        cursor = device.x1 + gap
    return row


def single(sheet, block, device, phase, gate_net, drain_net, supply_y):
    """A transistor with its source on a rail and its drain on a trunk."""
    device.extend(device.sources, supply_y)
    device.tap(device.drains, 2)
    strap(sheet, [device], 2)
    used = [block.quiet(device.tracks(phase), device.bar_y, gate_net)]
    block.gate(device, used[0], gate_net)
    if drain_net is not None:
        block.riser(device.spare(phase, used, 2), device.strap_y(2), drain_net)
    return used


def own_well(sheet, devices, tie_y):
    x0 = min(d.x0 for d in devices) - 1.0
    x1 = max(d.x1 for d in devices) + 1.0
    sheet.box("nwell", x0, Y_P1 - 1.2, x1, tie_y + 1.3)
    sheet.pcell("ntap1", {"w": microns(x1 - x0 - 1.0), "l": "1u"}, x0 + 0.5, tie_y)


#------------------------------------------------------------------------------
# Pairs with their tails
#------------------------------------------------------------------------------
# The tail strap lies between the two drain straps, so each drain strap has
# the same neighbours.
LEVEL = {"a": 1, "tail": 2, "b": 3}


def n_pair_column(sheet, block, x, names, gates):
    """Common-centroid pair in the near N row, with its gate risers."""
    row = pair_row(sheet, names, x, Y_N1, "top")
    for level in (1, 2, 3):
        strap(sheet, row, level)
    for device in row:
        if device.role == "dummy":
            sheet.box("m1", device.x0 + 0.07, device.y1 - 0.3, device.x1 - 0.07, device.bar_y + 0.15)
            middle = (device.g0 + device.g1) / 2
            sheet.box("m1", middle - 0.15, device.bar_y, middle + 0.15, Y_TIE_N1 + 0.5)
            continue
        device.tap(device.sources, LEVEL["tail"])
        device.tap(device.drains, LEVEL[device.role])
        block.gate(device, device.tracks(PHASE_N1)[0], gates[device.role == "b"])
    tgo_cover(sheet, row)
    return row


def p_pair_column(sheet, block, x, names, gates):
    """Common-centroid pair in the tail's own well in the near P row."""
    row = pair_row(sheet, names, x, Y_P1, "bottom")
    for level in (1, 2, 3):
        strap(sheet, row, level)
    for device in row:
        device.tap(device.sources, LEVEL["tail"])
        device.extend(device.sources, Y_TIE_P1 + 0.5)
        if device.role == "dummy":
            sheet.box("m1", device.x0 + 0.07, device.bar_y - 0.15, device.x1 - 0.07, device.y0 + 1.05)
            continue
        device.tap(device.drains, LEVEL[device.role])
        block.gate(device, device.tracks(PHASE_P1)[0], gates[device.role == "b"])
    own_well(sheet, row, Y_TIE_P1)
    tgo_cover(sheet, row)
    sheet.box("psd", row[0].x0 - 0.18, row[0].y0 - 0.4, row[-1].x1 + 0.18, row[0].y1 + 0.4)
    return row


def pair_tail(sheet, block, x, row, tail_name, sums, kind):
    """Drain risers of the pair, and its tail in the far row of its type."""
    pair_phase, tail_phase, tail_y, gate, bias, supply_y = {
        "n": (PHASE_N1, PHASE_N2, Y_N2, "top", "nbias", Y_RAIL_VSS),
        "p": (PHASE_P1, PHASE_P2, Y_P2, "bottom", "pbias", Y_TIE_P2 + 0.5),
    }[kind]
    for half, role, net in ((row[1], "a", sums[0]), (row[4], "b", sums[1])):
        y = half.strap_y(LEVEL[role])
        block.riser(block.quiet(half.tracks(pair_phase)[1:], y, net), y, net)

    tail = Mos(sheet, tail_name, x + 3.0, tail_y, gate=gate)
    link = [t for t in tail.tracks(tail_phase) if row[1].x0 < t < row[4].x1]
    block.link(link[-1], tail.strap_y(2), row[1].strap_y(LEVEL["tail"]))
    single(sheet, block, tail, tail_phase, bias, None, supply_y)
    tgo_cover(sheet, [tail])


#------------------------------------------------------------------------------
# Shift chains
#------------------------------------------------------------------------------
def p_chain(sheet, block, x, side):
    gate_in = "inn" if side == "A" else "inp"
    gate_net = "gate_p" + side.lower()
    follow = "follow_p" + side.lower()

    copy = Mos(sheet, "XSCP" + side, x, Y_N2, gate="top")
    sink = Mos(sheet, "XSNP" + side, copy.x1 + 2.5, Y_N2, gate="top")
    single(sheet, block, copy, PHASE_N2, "nbias", gate_net, Y_RAIL_VSS)
    single(sheet, block, sink, PHASE_N2, "nshift", follow, Y_RAIL_VSS)

    follower = Mos(sheet, "XFP" + side, x + 2.0, Y_P1, gate="bottom")
    follower.tap(follower.sources, 1)
    follower.tap(follower.drains, 2)
    strap(sheet, [follower], 1)
    strap(sheet, [follower], 2)
    follower.extend(follower.sources, Y_TIE_P1 + 0.5)
    tracks = follower.tracks(PHASE_P1)
    block.gate(follower, tracks[0], gate_in)
    block.riser(tracks[1], follower.strap_y(1), follow)
    block.riser(tracks[2], follower.strap_y(2), "vss")
    own_well(sheet, [follower], Y_TIE_P1)

    source = Mos(sheet, "XIFP" + side, x, Y_P2, gate="bottom")
    lift = Mos(sheet, "XSPP" + side, source.x1 + 2.5, Y_P2, gate="bottom")
    single(sheet, block, source, PHASE_P2, "pbias", follow, Y_TIE_P2 + 0.5)
    single(sheet, block, lift, PHASE_P2, "plift", gate_net, Y_TIE_P2 + 0.5)

    for device in (copy, sink, follower, source, lift):
        tgo_cover(sheet, [device])


def n_chain(sheet, block, x, side):
    gate_in = "inn" if side == "A" else "inp"
    gate_net = "gate_n" + side.lower()
    follow = "follow_n" + side.lower()

    n_follower(sheet, block, "XFN" + side, "XBN" + side, x, Y_N1, gate_in, follow, PHASE_N1)

    source = Mos(sheet, "XIFN" + side, x, Y_N2, gate="top")
    drop = Mos(sheet, "XSNN" + side, source.x1 + 2.5, Y_N2, gate="top")
    single(sheet, block, source, PHASE_N2, "nbias", follow, Y_RAIL_VSS)
    single(sheet, block, drop, PHASE_N2, "ndrop", gate_net, Y_RAIL_VSS)

    copy = Mos(sheet, "XSCN" + side, x, Y_P1, gate="bottom")
    used = single(sheet, block, copy, PHASE_P1, "pbias", gate_net, Y_TIE_P1 + 0.5)
    copy.tap(copy.sources, 1)
    strap(sheet, [copy], 1)
    block.riser(copy.spare(PHASE_P1, used, 1), copy.strap_y(1), "vdd")
    sheet.pcell("ntap1", {"w": microns(copy.x1 - copy.x0 + 1.0), "l": "1u"},
                copy.x0 - 0.5, Y_TIE_P1)

    shift = Mos(sheet, "XSPN" + side, x, Y_P2, gate="bottom")
    single(sheet, block, shift, PHASE_P2, "pshift", follow, Y_TIE_P2 + 0.5)

    for device in (source, drop, copy, shift):
        tgo_cover(sheet, [device])


#------------------------------------------------------------------------------
# Input stage
#------------------------------------------------------------------------------
# Columns, left to right: P chains, main N under auxiliary P, resistor array,
# auxiliary N under main P, N chains. Each gate and follower net then runs
# from its chain over its pair to the resistor array and no further.
def draw_input_stage():
    sheet = Sheet("input_stage")
    draw = sheet.box
    x_left = 0.0

    # The chain pitches are whole periods of the riser phases, so each b chain
    # repeats its a chain track for track.
    p_chain_x = [4.0, 32.0]
    p_pair_x = 60.0
    res_x = p_pair_x + 35.0
    n_pair_x = res_x + 23.0
    n_chain_x = [n_pair_x + 46.5, n_pair_x + 46.5 + 34.0]
    x_right = n_chain_x[1] + 31.0
    res_gap = (res_x - 2.0, res_x + 21.0)

    trunks = [("vss", 1.0)] + [(net, TRUNK) for net in SIGNALS] + [("vdd", 1.2)]
    block = Block(sheet, trunks, Y_BAND, x_left, x_right)
    if block.band_top > Y_P1 - 2.16 + 1e-6:
        raise ValueError(f"band reaches {block.band_top:.2f} um, too close to the P rows")
    for net in PORTS:
        block.label(net)
    for a, b in TWINS:
        block.twin(a, b)

    # rails and ties; ties and wells stop short of the resistor array
    for layer in ("m1", "m2"):
        draw(layer, x_left, Y_RAIL_VSS - 0.9, x_right, Y_RAIL_VSS + 0.9)
        draw(layer, x_left, Y_TIE_P2 - 0.3, x_right, Y_TIE_P2 + 1.3)
    draw("m1", x_left, Y_TIE_N1 + 0.1, x_right, Y_TIE_N1 + 0.9)
    draw("m2", x_left, Y_TIE_N1 + 0.1, x_left + 2.0, Y_TIE_N1 + 0.9)
    for x0, x1 in ((p_chain_x[0] - 1.0, res_gap[0]), (res_gap[1], x_right - 1.0)):
        for tie_y in (Y_RAIL_VSS - 0.5, Y_TIE_N1):
            sheet.pcell("ptap1", {"w": microns(x1 - x0), "l": "1u"}, x0, tie_y)
        sheet.pcell("ntap1", {"w": microns(x1 - x0), "l": "1u"}, x0, Y_TIE_P2)
        draw("nwell", x0 - 0.5, Y_P2 - 1.4, x1 + 0.5, Y_TIE_P2 + 1.3)

    # supply straps at the left edge, up to the shields of their rails
    vss_trunks = ["vss"] + block.shields_of("vss")
    vdd_trunks = ["vdd"] + block.shields_of("vdd")
    draw("m3", x_left, Y_RAIL_VSS - 0.9, x_left + 2.0,
         max(block.trunk_y[key] for key in vss_trunks) + 0.5)
    draw("m3", x_left, min(block.trunk_y[key] for key in vdd_trunks) - 0.6, x_left + 2.0,
         Y_TIE_P2 + 1.3)
    for k in range(3):
        cx = x_left + 0.5 + 0.5 * k
        sheet.via(cx, Y_RAIL_VSS, 1, 3, pads=False)
        sheet.via(cx, Y_TIE_N1 + 0.5, 1, 3, pads=False)
        sheet.via(cx, Y_TIE_P2 + 0.5, 1, 3, pads=False)
        for key in vss_trunks + vdd_trunks:
            sheet.via(cx, block.trunk_y[key], 3, 4, pads=False)
            block.reach[key].append(cx)

    # transistors
    for side, x in zip("AB", p_chain_x):
        p_chain(sheet, block, x, side)
    # The pairs and their gate risers come first, so that the drain and tail
    # risers can keep clear of them.
    main_n = n_pair_column(sheet, block, p_pair_x, ("XMNA", "XMNB"), ("inn", "inp"))
    aux_p = p_pair_column(sheet, block, p_pair_x, ("XAPA", "XAPB"), ("gate_pa", "gate_pb"))
    aux_n = n_pair_column(sheet, block, n_pair_x, ("XANA", "XANB"), ("gate_na", "gate_nb"))
    main_p = p_pair_column(sheet, block, n_pair_x, ("XMPA", "XMPB"), ("inn", "inp"))
    pair_tail(sheet, block, p_pair_x, main_n, "XMNT", ("sum_pa", "sum_pb"), "n")
    pair_tail(sheet, block, p_pair_x, aux_p, "XAPT", ("sum_na", "sum_nb"), "p")
    pair_tail(sheet, block, n_pair_x, aux_n, "XANT", ("sum_pa", "sum_pb"), "n")
    pair_tail(sheet, block, n_pair_x, main_p, "XMPT", ("sum_na", "sum_nb"), "p")
    for side, x in zip("AB", n_chain_x):
        n_chain(sheet, block, x, side)

    # vdd well under the P1 copies of the N chains
    draw("nwell", n_chain_x[0] - 1.0, Y_P1 - 1.2, x_right - 0.5, Y_P2)

    #--------------------------------------------------------------------------
    # Resistor array
    #--------------------------------------------------------------------------
    # Each replica's two strips flank the two shift strips it copies, so the
    # replica and its shift resistors share one centroid and a gradient along
    # the array moves them together. The replica strips meet at their tops.
    order = [("dummy", "vss", "vss"),
             ("XPRR1", "pmid", "ptop"), ("XRPA", "gate_pa", "follow_pa"),
             ("XRPB", "gate_pb", "follow_pb"), ("XPRR2", "pmid", "pbot"),
             ("XNRR1", "nmid", "ntop"), ("XRNB", "follow_nb", "gate_nb"),
             ("XRNA", "follow_na", "gate_na"), ("XNRR2", "nmid", "nbot"),
             ("dummy", "vss", "vss")]
    length = SIZES["XRPA"][2]
    res_y = Y_RAIL_VSS + 1.9
    top_y = res_y + length + 0.28
    middle = {}
    for k, (name, top_net, bottom_net) in enumerate(order):
        x = res_x + 2.0 * k
        sheet.pcell("rppd", {"w": "1u", "l": microns(length)}, x, res_y)
        if top_net in ("pmid", "nmid"):
            sheet.via(x + 0.25, top_y, 1, 3, skip=(1,))
            sheet.vline("m3", x + 0.25, top_y, top_y + 1.0)
            middle.setdefault(top_net, []).append(x + 0.25)
        else:
            block.riser(x + 0.25, top_y, top_net, low=1)
        block.riser(x + 0.75, res_y - 0.28, bottom_net, low=1)
    for ends in middle.values():
        sheet.hline("m3", top_y + 1.0, min(ends), max(ends))

    #--------------------------------------------------------------------------
    # Bypass capacitors over their chains
    #--------------------------------------------------------------------------
    # top plate first, as in the schematic
    for name, x, top_net, bottom_net in [("XCPA", p_chain_x[0], "gate_pa", "follow_pa"),
                                         ("XCPB", p_chain_x[1], "gate_pb", "follow_pb"),
                                         ("XCNA", n_chain_x[0], "follow_na", "gate_na"),
                                         ("XCNB", n_chain_x[1], "follow_nb", "gate_nb")]:
        side = SIZES[name][1]
        cap_y = Y_TOP - 2.0 - side
        sheet.pcell("cmim", {"w": microns(side), "l": microns(side)}, x, cap_y)
        bottom_x = x + 2.0
        draw("m5", bottom_x - 0.5, block.trunk_y[bottom_net] - 0.3, bottom_x + 0.5, cap_y)
        sheet.via(bottom_x, block.trunk_y[bottom_net], 4, 5, pads=False)
        top_x = x + side - 3.0
        draw("tm1", top_x - 1.0, cap_y - 3.0, top_x + 1.0, cap_y + 1.0)
        draw("topvia1", top_x - 0.21, cap_y - 2.5, top_x + 0.21, cap_y - 2.08)
        draw("m5", top_x - 0.5, block.trunk_y[top_net] - 0.3, top_x + 0.5, cap_y - 1.4)
        sheet.via(top_x, block.trunk_y[top_net], 4, 5, pads=False)
        block.reach[bottom_net].append(bottom_x)
        block.reach[top_net].append(top_x)

    block.finish()
    return sheet


if __name__ == "__main__":
    draw_input_stage().save("build/gds/input_stage.gds")
