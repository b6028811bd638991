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
    "XSNPA": ("nmosHV", 63.0,    2.8,    6),
    "XSNPB": ("nmosHV", 63.0,    2.8,    6),
    "XSPPA": ("pmosHV", 84.0,    2.8,    12),
    "XSPPB": ("pmosHV", 84.0,    2.8,    12),
    "XSCPA": ("nmosHV", 5.0,     4.0,    1),
    "XSCPB": ("nmosHV", 5.0,     4.0,    1),
    "XFNA":  ("nmosHV", 60.0,    1.0,    6),
    "XFNB":  ("nmosHV", 60.0,    1.0,    6),
    "XIFNA": ("nmosHV", 15.0,    1.0,    6),
    "XIFNB": ("nmosHV", 15.0,    1.0,    6),
    "XSPNA": ("pmosHV", 90.0,    2.0,    12),
    "XSPNB": ("pmosHV", 90.0,    2.0,    12),
    "XSNNA": ("nmosHV", 60.0,    4.0,    6),
    "XSNNB": ("nmosHV", 60.0,    4.0,    6),
    "XSCNA": ("pmosHV", 10.0,    4.0,    1),
    "XSCNB": ("pmosHV", 10.0,    4.0,    1),
    "XBNA":  ("isolbox", 16.0,   12.5,   0),
    "XBNB":  ("isolbox", 16.0,   12.5,   0),
    "XRPA":  ("rppd",   1.4,     85.7,   0),
    "XRPB":  ("rppd",   1.4,     85.7,   0),
    "XRNA":  ("rppd",   2.0,     122.4,  0),
    "XRNB":  ("rppd",   2.0,     122.4,  0),
    "XPRR1": ("rppd",   1.4,     85.7,   0),
    "XPRR2": ("rppd",   1.4,     85.7,   0),
    "XNRR1": ("rppd",   2.0,     122.4,  0),
    "XNRR2": ("rppd",   2.0,     122.4,  0),
    "XRDNA": ("rppd",   8.0,     38.5,   0),
    "XRDNB": ("rppd",   8.0,     38.5,   0),
    "XRDN1": ("rppd",   8.0,     38.5,   0),
    "XRDN2": ("rppd",   8.0,     38.5,   0),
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
Y_N2       = 3.2      # active bottom of the far N row, fingers up to 10.5 um
Y_N1       = 15.0     # active bottom of the near N row
Y_TIE_N1   = 29.0     # substrate tie above the near N row
Y_BAND     = 30.6
Y_P1       = 46.4     # active bottom of the near P row, 2.16 um above the band
Y_TIE_P1   = 57.3
Y_P2       = 63.2
Y_TIE_P2   = 74.1
Y_TOP      = 81.6
Y_TIE_FP   = 14.9     # well tie of the P followers, which sit in the near N row
Y_FP       = 16.8
Y_DROP     = 15.4     # lower tier of the drop degeneration
Y_BOX      = 16.3     # N followers, their isolboxes clear of the drop sinks under them
SINK_LANE  = 7.0      # riser lane left of the drop sinks

# The two N rows, and the two P rows, take phases 1 um apart, so risers that
# come from the same side never run on neighbouring tracks. Twins stand a
# whole number of phase periods apart, so each repeats the other's tracks.
PHASE_N1, PHASE_N2, PHASE_P1, PHASE_P2 = 0, 2, 1, 3
TWIN_PITCH = PHASES * TRACK

# band of trunks, bottom to top
# The a nets lie below the middle and the b nets above it in mirrored order,
# so each twin has the same neighbours, and the bias lines stay beyond a
# supply shield at either end. Each gate trunk lies between its follower and
# its input, which move with it at signal frequencies and so load it little.
# A P-side and an N-side net share a row, one left and one right of the pair
# columns; ndeg shares the row of ptop and ntop beyond the N shift resistors.
SIGNALS = ["nbias", ("nshift", "ndrop"), ("ptop", "ntop", "ndeg"), ("pbot", "nbot"),
           "vss",
           "sum_pa", "sum_na", ("follow_pa", "follow_na"), ("gate_pa", "gate_na"), "inn",
           "inp", ("gate_pb", "gate_nb"), ("follow_pb", "follow_nb"), "sum_nb", "sum_pb",
           "vdd",
           ("plift", "pshift"), "pbias"]
TWINS = [("sum_pa", "sum_pb"), ("sum_na", "sum_nb"), ("gate_pa", "gate_pb"),
         ("gate_na", "gate_nb"), ("follow_pa", "follow_pb"), ("follow_na", "follow_nb"),
         ("inn", "inp")]
PORTS = ["vdd", "vss", "inp", "inn", "nbias", "pbias", "nshift", "pshift", "plift", "ndrop",
         "ptop", "pbot", "ntop", "nbot", "ndeg", "sum_pa", "sum_pb", "sum_na", "sum_nb"]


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


def p_implant(sheet, row):
    sheet.box("psd", row[0].x0 - 0.18, row[0].y0 - 0.4, row[-1].x1 + 0.18, row[0].y1 + 0.4)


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
    p_implant(sheet, row)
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

    # A P tail is centred under its pair, so the bypass capacitors over it see
    # the same; an N tail leaves room beside it for follower sinks.
    tail_x = x + 3.0
    if kind == "p":
        tail_x = (row[0].x0 + row[-1].x1 - half_width(sheet, tail_name, parts=1)) / 2
    tail = Mos(sheet, tail_name, tail_x, tail_y, gate=gate)
    link = [t for t in tail.tracks(tail_phase) if row[1].x0 < t < row[4].x1]
    block.link(link[-1], tail.strap_y(2), row[1].strap_y(LEVEL["tail"]))
    single(sheet, block, tail, tail_phase, bias, None, supply_y)
    tgo_cover(sheet, [tail])


#------------------------------------------------------------------------------
# Twin rows of the shift chains
#------------------------------------------------------------------------------
def twin_row(sheet, names, x, y, gate, roles="abba", gap=0.6):
    """Halves of a twin pair side by side on one gate bar."""
    row = []
    cursor = x
    for role in roles:
        name = names[role == "b"]
        kind, width, length, fingers = SIZES[name]
        device = Mos(sheet, name, cursor, y, gate=gate, w=width / 2, ng=fingers // 2)
        device.role = role
        row.append(device)
        cursor = device.x1 + gap
    bar_y = row[0].bar_y
    sheet.box("poly", row[0].g0, bar_y - 0.30, row[-1].g1, bar_y + 0.30)
    sheet.box("m1", row[0].g0, bar_y - 0.15, row[-1].g1, bar_y + 0.15)
    tgo_cover(sheet, row)
    if row[0].kind == "pmosHV":
        p_implant(sheet, row)
    return row


def half_width(sheet, name, parts=2):
    """Active width of one part of a device, before it is placed."""
    kind, width, length, fingers = SIZES[name]
    params = {"w": microns(width / parts), "l": microns(length), "ng": fingers // parts}
    activ = boxes(sheet, sheet.layout.create_cell(kind, "SG13_dev", params), "activ")
    return max(b.right for b in activ) - min(b.left for b in activ)


class Tracks:
    """Riser tracks over some devices, nearest first to one side."""

    def __init__(self, block, devices, phase, toward):
        found = [t for device in devices for t in device.tracks(phase)]
        self.block = block
        self.free = sorted(found, reverse=(toward == "right"))

    def take(self, y, net):
        track = self.block.quiet(self.free, y, net)
        self.free.remove(track)
        return track


def rail_twin(sheet, block, row, phase, gate_net, drain_nets, supply_y, toward, levels=(1, 3)):
    """Sources on the rail, each twin's drains on a strap the length of the row."""
    for device in row:
        device.extend(device.sources, supply_y)
        device.tap(device.drains, levels[device.role == "b"])
    for level in levels:
        strap(sheet, row, level)
    tracks = Tracks(block, row, phase, toward)
    block.gate(row[0], tracks.take(row[0].bar_y, gate_net), gate_net)
    for net, level in zip(drain_nets, levels):
        y = row[0].strap_y(level)
        block.riser(tracks.take(y, net), y, net)


#------------------------------------------------------------------------------
# P-side shift chains
#------------------------------------------------------------------------------
# The followers sit in the near N row, each in its own well with its tie below
# it, so that the near P row is free for one half of the lift sources.
def p_follower(sheet, block, name, x, gate_net, source_net):
    follower = Mos(sheet, name, x, Y_FP, gate="top")
    follower.tap(follower.sources, 1)
    follower.tap(follower.drains, 2)
    strap(sheet, [follower], 1)
    strap(sheet, [follower], 2)
    follower.extend(follower.sources, Y_TIE_FP + 0.5)
    tracks = follower.tracks(PHASE_N1)
    block.gate(follower, tracks[0], gate_net)
    block.riser(tracks[1], follower.strap_y(1), source_net)
    block.riser(tracks[2], follower.strap_y(2), "vss")
    sheet.box("nwell", follower.x0 - 1.0, Y_TIE_FP - 0.5, follower.x1 + 1.0, follower.bar_y + 0.8)
    sheet.pcell("ntap1", {"w": microns(follower.x1 - follower.x0 + 1.0), "l": "1u"},
                follower.x0 - 0.5, Y_TIE_FP)
    tgo_cover(sheet, [follower])
    return follower


def lift_sources(sheet, block, x):
    """XSPPA/B in two rows, A beside B in the near P row and B beside A in the far one."""
    gap = TWIN_PITCH - half_width(sheet, "XSPPA") % TWIN_PITCH
    near = twin_row(sheet, ("XSPPA", "XSPPB"), x, Y_P1, "bottom", roles="ab", gap=gap)
    far = twin_row(sheet, ("XSPPA", "XSPPB"), x, Y_P2, "bottom", roles="ba", gap=gap)

    # near row: own vdd well, sources on its tie and on a strap down to vdd
    near_tracks = Tracks(block, near, PHASE_P1, "right")
    for device in near:
        device.extend(device.sources, Y_TIE_P1 + 0.5)
        device.tap(device.sources, 1)
    strap(sheet, near, 1)
    own_well(sheet, near, Y_TIE_P1)
    block.gate(near[0], near_tracks.take(near[0].bar_y, "plift"), "plift")
    block.riser(near_tracks.take(near[0].strap_y(1), "vdd"), near[0].strap_y(1), "vdd")

    # far row: sources on the vdd rail; its risers pass the near row's drain
    # stacks and keep off them
    far_tracks = Tracks(block, far, PHASE_P2, "right")
    stacks = [c for device in near for c in device.drains]
    far_tracks.free = [t for t in far_tracks.free if min(abs(t - c) for c in stacks) > 0.5]
    for device in far:
        device.extend(device.sources, Y_TIE_P2 + 0.5)
    block.gate(far[0], far_tracks.take(far[0].bar_y, "plift"), "plift")

    # each half drives its gate line from a Metal4 strap of its own, clear of
    # the gates and the source strap
    for device, tracks in [(d, near_tracks) for d in near] + [(d, far_tracks) for d in far]:
        net = "gate_p" + device.role
        y = device.strap_y(2)
        for cx in device.drains:
            sheet.via(cx, y, 1, 4)
        sheet.hline("m4", y, device.x0, device.x1, extend=0.0)
        track = block.quiet([t for t in tracks.free if device.x0 < t < device.x1], y, net)
        tracks.free.remove(track)
        sheet.via(track, y, 3, 4, skip=(4,))
        block.riser(track, y, net, low=3)
    return near, far


def p_side(sheet, block, x):
    """Both P-side shift chains; the devices on the gate lines lie nearest the resistors."""
    sinks = twin_row(sheet, ("XSNPA", "XSNPB"), x + 0.5, Y_N2, "top")
    rail_twin(sheet, block, sinks, PHASE_N2, "nshift", ("follow_pa", "follow_pb"), Y_RAIL_VSS,
              "right")

    p_follower(sheet, block, "XFPA", x + 1.0, "inn", "follow_pa")
    p_follower(sheet, block, "XFPB", x + 1.0 + 11 * TWIN_PITCH, "inp", "follow_pb")

    sources = twin_row(sheet, ("XIFPA", "XIFPB"), x + 1.0, Y_P2, "bottom")
    rail_twin(sheet, block, sources, PHASE_P2, "pbias", ("follow_pa", "follow_pb"),
              Y_TIE_P2 + 0.5, "right")

    near, far = lift_sources(sheet, block, sources[-1].x1 + 2.5)

    # shift return copies under the lift sources, beside the sinks
    middle = (sinks[-1].x1 + 2.5 + near[-1].x1) / 2
    half = half_width(sheet, "XSCPA", parts=1) / 2
    for side, x_copy in (("A", middle - 5.0 - half), ("B", middle + 5.0 - half)):
        copy = Mos(sheet, "XSCP" + side, x_copy, Y_N2, gate="top")
        single(sheet, block, copy, PHASE_N2, "nbias", "gate_p" + side.lower(), Y_RAIL_VSS)
        tgo_cover(sheet, [copy])
    return max(near[-1].x1, far[-1].x1) + 1.0


#------------------------------------------------------------------------------
# N-side shift chains
#------------------------------------------------------------------------------
def drop_sinks(sheet, block, x):
    """XSNNA/B with each twin's drains and sources on straps the length of the row.

    The drain straps are on Metal4, well above the 4 um gates and the source
    straps, so that the gate lines carry little of either. They and the gate
    bar run on into a lane left of the row, where the risers go up clear of
    the isolboxes over the row.
    """
    row = twin_row(sheet, ("XSNNA", "XSNNB"), x, Y_N2, "top")
    levels = {"a": (2, 4), "b": (8, 6)}
    for device in row:
        drain, source = levels[device.role]
        device.tap(device.sources, source)
        for cx in device.drains:
            sheet.via(cx, device.strap_y(drain), 1, 4)
    lane = row[0].x0 - SINK_LANE
    for level in (4, 6):
        strap(sheet, row, level)
    for level in (2, 8):
        sheet.hline("m4", row[0].strap_y(level), lane, row[-1].x1, extend=0.0)
    bar_y = row[0].bar_y
    sheet.box("poly", lane, bar_y - 0.30, row[0].g0, bar_y + 0.30)
    sheet.box("m1", lane, bar_y - 0.15, row[0].g0, bar_y + 0.15)

    tracks = [k * TRACK for k in range(math.ceil((lane + 0.3) / TRACK), int(x / TRACK))
              if k % PHASES == PHASE_N2 and k * TRACK < row[0].x0 - 0.3]
    if len(tracks) < 3:
        raise ValueError("drop sinks: lane too narrow for its risers")
    block.riser(tracks[0], bar_y, "ndrop", low=1)
    for track, (net, level) in zip(tracks[1:], (("gate_na", 2), ("gate_nb", 8))):
        y = row[0].strap_y(level)
        sheet.via(track, y, 3, 4, skip=(4,))
        block.riser(track, y, net, low=3)
    return row


def degeneration(sheet, block, x, sinks):
    """XRDNA/B and the two units of XRDN1/2, each drawn as two halves in two tiers.

    Lower tier M A B M, upper tier M B A M, so A, B and the master share one
    centroid; a dummy strip at either end gives every unit the same neighbours.
    """
    kind, width, length, _ = SIZES["XRDNA"]
    half = length / 2
    pitch = width + 1.0
    low_y, high_y = Y_DROP, Y_DROP + half + 2.2
    low_bottom, low_top = low_y - 0.28, low_y + half + 0.28
    high_bottom, high_top = high_y - 0.28, high_y + half + 0.28
    gap_y = (low_top + high_bottom) / 2
    columns = [x + 3.0 + pitch * k for k in range(4)]
    for cx in columns:
        for y in (low_y, high_y):
            sheet.pcell("rppd", {"w": microns(width), "l": microns(half)}, cx, y)

    # dummies, whole height, on vss at both ends
    shield = block.shields_of("vss")[0]
    for dx in (x, columns[-1] + pitch):
        sheet.pcell("rppd", {"w": "2u", "l": microns(high_y + half - low_y)}, dx, low_y)
        block.riser(dx + 1.0, low_bottom, "vss", low=1)
        block.riser(dx + 1.0, high_top, shield, low=1)

    # master: ndeg, lower and upper unit of the left column, ndeg_m over the
    # top, upper and lower unit of the right column, vss
    left, right = columns[0], columns[-1]
    block.riser(left + 4.0, low_bottom, "ndeg", low=1)
    block.riser(right + 4.0, low_bottom, "vss", low=1)
    for cx in (left, right):
        sheet.box("m1", cx + 0.5, low_top, cx + 7.5, high_bottom)
        sheet.via(cx + 4.0, high_top, 1, 2, skip=(1,))
        sheet.vline("m2", cx + 4.0, high_top, high_top + 0.9, extend=0.0)
    sheet.hline("m2", high_top + 0.9, left + 4.0, right + 4.0, extend=0.13)

    # A: lower unit of column 1 to the upper unit of column 2 on Metal1,
    # B: lower unit of column 2 to the upper unit of column 1 on Metal2
    a_col, b_col = columns[1], columns[2]
    sheet.box("m1", a_col + 6.6, low_top, a_col + 7.6, gap_y + 0.15)
    sheet.box("m1", a_col + 6.6, gap_y - 0.15, b_col + 1.4, gap_y + 0.15)
    sheet.box("m1", b_col + 0.4, gap_y - 0.15, b_col + 1.4, high_bottom)
    sheet.via(b_col + 4.0, low_top, 1, 2, skip=(1,))
    sheet.via(a_col + 4.0, high_bottom, 1, 2, skip=(1,))
    sheet.vline("m2", b_col + 4.0, low_top, gap_y, extend=0.0)
    sheet.hline("m2", gap_y, a_col + 4.0, b_col + 4.0, width=RISER, extend=0.13)
    sheet.vline("m2", a_col + 4.0, gap_y, high_bottom, extend=0.0)

    # copies end on vss at the top
    sheet.box("m1", a_col, high_top - 0.15, b_col + width, high_top + 0.15)
    block.riser(b_col - 0.5, high_top, shield, low=1)

    # sources of the drop sinks into the lower tier
    drains = [c for device in sinks for c in device.drains]
    for cx, level in ((a_col, 4), (b_col, 6)):
        track = cx + 2.0
        while min(abs(track - c) for c in drains) < 0.6:
            track += 0.5
        sheet.via(track, low_bottom, 1, 3, skip=(1,))
        sheet.vline("m3", track, low_bottom, sinks[0].strap_y(level))
        sheet.via(track, sinks[0].strap_y(level), 2, 3, skip=(2,))
    return columns[-1] + pitch + 2.0


def n_returns(sheet, block, x):
    """XSCNA/B side by side in one vdd well of the near P row, riser for riser alike."""
    copies = []
    for side in "AB":
        copy = Mos(sheet, "XSCN" + side, x + TWIN_PITCH * 4 * len(copies), Y_P1, gate="bottom")
        copy.extend(copy.sources, Y_TIE_P1 + 0.5)
        copy.tap(copy.sources, 1)
        copy.tap(copy.drains, 2)
        strap(sheet, [copy], 1)
        strap(sheet, [copy], 2)
        used = [copy.tracks(PHASE_P1)[0]]
        block.gate(copy, used[0], "pbias")
        net = "gate_n" + side.lower()
        block.riser(copy.spare(PHASE_P1, used, 2), copy.strap_y(2), net)
        block.riser(copy.spare(PHASE_P1, used, 1), copy.strap_y(1), "vdd")
        copies.append(copy)
    own_well(sheet, copies, Y_TIE_P1)
    tgo_cover(sheet, copies)
    return copies[-1].x1 + 1.0


def n_side(sheet, block, x):
    """Both N-side shift chains; the devices on the gate lines lie nearest the resistors.

    The isolboxes stand over the left end of the drop sinks, raised clear of
    their 10 um fingers, and the degeneration over the right end.
    """
    sinks = drop_sinks(sheet, block, x + 0.5)
    box_pitch = 14.0
    for k, side, gate_net in ((0, "A", "inn"), (1, "B", "inp")):
        n_follower(sheet, block, "XFN" + side, "XBN" + side, x + 0.5 + k * box_pitch, Y_BOX,
                   gate_net, "follow_n" + side.lower(), PHASE_N1)
    n_returns(sheet, block, x + 1.0)

    deg_x = x + 0.5 + box_pitch + SIZES["XBNB"][2] + 2.0
    deg_end = degeneration(sheet, block, deg_x, sinks)

    shifts = twin_row(sheet, ("XSPNA", "XSPNB"), x + 0.5, Y_P2, "bottom")
    rail_twin(sheet, block, shifts, PHASE_P2, "pshift", ("follow_na", "follow_nb"),
              Y_TIE_P2 + 0.5, "left")
    return max(deg_end, sinks[-1].x1) + 1.5


#------------------------------------------------------------------------------
# Shift and replica resistors
#------------------------------------------------------------------------------
# Every strip is drawn as two series halves joined at the bottom, so each
# twin, and each replica, has one half on either side of its array's centre.
# The replica halves flank the shift halves, the replica strips meet at the
# top, and a dummy closes either end.
#            name     top net      joined at the bottom
P_STRIPS = [("dummy", "vss",       None),
            ("XPRR1", "ptop",      "p1"), ("XRPA",  "gate_pa",   "pa"),
            ("XRPB",  "gate_pb",   "pb"), ("XPRR2", "pbot",      "p2"),
            ("XPRR2", "pmid",      "p2"), ("XRPB",  "follow_pb", "pb"),
            ("XRPA",  "follow_pa", "pa"), ("XPRR1", "pmid",      "p1"),
            ("dummy", "vss",       None)]
N_STRIPS = [("dummy", "vss",       None),
            ("XNRR1", "ntop",      "n1"), ("XRNA",  "gate_na",   "na"),
            ("XRNB",  "gate_nb",   "nb"), ("XNRR2", "nbot",      "n2"),
            ("XNRR2", "nmid",      "n2"), ("XRNB",  "follow_nb", "nb"),
            ("XRNA",  "follow_na", "na"), ("XNRR1", "nmid",      "n1"),
            ("dummy", "vss",       None)]
RES_Y = Y_RAIL_VSS + 1.9


def array_width(shape, strips):
    return len(strips) * (SIZES[shape][1] + 1.0) - 1.0


def shift_array(sheet, block, x, shape, strips):
    kind, width, length, _ = SIZES[shape]
    half = length / 2
    top_y, bottom_y = RES_Y + half + 0.28, RES_Y - 0.28
    ends, middle = {}, []
    for k, (name, top_net, bottom_net) in enumerate(strips):
        left = x + k * (width + 1.0)
        centre = left + width / 2
        sheet.pcell("rppd", {"w": microns(width), "l": microns(half)}, left, RES_Y)
        if top_net in ("pmid", "nmid"):
            sheet.via(centre, top_y, 1, 3, skip=(1,))
            sheet.vline("m3", centre, top_y, top_y + 1.0)
            middle.append(centre)
        else:
            block.riser(centre, top_y, top_net, low=1)
        if bottom_net is None:
            sheet.box("m1", left + 0.02, Y_RAIL_VSS + 0.5, left + width - 0.02, RES_Y - 0.13)
        else:
            ends.setdefault(bottom_net, []).append((k, centre))
    sheet.hline("m3", top_y + 1.0, middle[0], middle[1], width=RISER, extend=0.13)

    # halves joined at the bottom, the outer pairs lower, so no link crosses another
    # and each clears the pads of the strips it passes
    for (k0, x0), (k1, x1) in ends.values():
        level = (k1 - k0 - 1) // 2
        y = bottom_y - 0.6 * level - (0.1 if level else 0.0)
        for cx in (x0, x1):
            sheet.via(cx, bottom_y, 1, 3, skip=(1,))
            sheet.vline("m3", cx, bottom_y, y, extend=0.13)
        sheet.hline("m3", y, x0, x1, width=RISER, extend=0.13)


#------------------------------------------------------------------------------
# Bypass capacitors
#------------------------------------------------------------------------------
# Each twin pair sits over the middle of its pair column, mirrored, so that
# the drops of both top plates lie next to the axis.
def bypass_pair(sheet, block, axis, names, plates):
    side = SIZES[names[0]][1]
    cap_y = Y_TOP - 2.0 - side
    for (top_net, bottom_net), mirror in zip(plates, (False, True)):
        x = axis - 1.25 - side if not mirror else axis + 1.25
        sheet.pcell("cmim", {"w": microns(side), "l": microns(side)}, x, cap_y)
        bottom_x = x + 2.0 if not mirror else x + side - 2.0
        top_x = x + side - 3.0 if not mirror else x + 3.0
        sheet.box("m5", bottom_x - 0.5, block.trunk_y[bottom_net] - 0.3, bottom_x + 0.5, cap_y)
        sheet.via(bottom_x, block.trunk_y[bottom_net], 4, 5, pads=False)
        sheet.box("tm1", top_x - 1.0, cap_y - 3.0, top_x + 1.0, cap_y + 1.0)
        sheet.box("topvia1", top_x - 0.21, cap_y - 2.5, top_x + 0.21, cap_y - 2.08)
        sheet.box("m5", top_x - 0.5, block.trunk_y[top_net] - 0.3, top_x + 0.5, cap_y - 1.4)
        sheet.via(top_x, block.trunk_y[top_net], 4, 5, pads=False)
        block.reach[bottom_net].append(bottom_x)
        block.reach[top_net].append(top_x)


#------------------------------------------------------------------------------
# Input stage
#------------------------------------------------------------------------------
# Columns, left to right: P chains, P shift resistors, main N under
# auxiliary P, auxiliary N under main P, N shift resistors, N chains. Each
# gate and follower net then runs from its chain past its resistors to its
# pair and no further, and the summing nets span only the two pair columns.
def draw_input_stage():
    sheet = Sheet("input_stage")
    draw = sheet.box
    x_left = 0.0
    p_width = array_width("XRPA", P_STRIPS)
    n_width = array_width("XRNA", N_STRIPS)

    trunks = [("vss", 1.0)] + [(net, TRUNK) for net in SIGNALS] + [("vdd", 1.2)]
    block = Block(sheet, trunks, Y_BAND, x_left, None)
    if block.band_top > Y_P1 - 2.16 + 1e-6:
        raise ValueError(f"band reaches {block.band_top:.2f} um, too close to the P rows")
    for net in PORTS:
        block.label(net)
    for a, b in TWINS:
        block.twin(a, b)

    # transistors
    p_side_x = 4.0
    p_res_x = p_side(sheet, block, p_side_x) + 2.5
    p_pair_x = p_res_x + p_width + 3.6
    # The pairs and their gate risers come first, so that the drain and tail
    # risers can keep clear of them. The pair columns stand as close as their
    # bypass capacitors allow.
    n_pair_x = p_pair_x + 37.5
    main_n = n_pair_column(sheet, block, p_pair_x, ("XMNA", "XMNB"), ("inn", "inp"))
    aux_p = p_pair_column(sheet, block, p_pair_x, ("XAPA", "XAPB"), ("gate_pa", "gate_pb"))
    aux_n = n_pair_column(sheet, block, n_pair_x, ("XANA", "XANB"), ("gate_na", "gate_nb"))
    main_p = p_pair_column(sheet, block, n_pair_x, ("XMPA", "XMPB"), ("inn", "inp"))
    pair_tail(sheet, block, p_pair_x, main_n, "XMNT", ("sum_pa", "sum_pb"), "n")
    pair_tail(sheet, block, p_pair_x, aux_p, "XAPT", ("sum_na", "sum_nb"), "p")
    pair_tail(sheet, block, n_pair_x, aux_n, "XANT", ("sum_pa", "sum_pb"), "n")
    pair_tail(sheet, block, n_pair_x, main_p, "XMPT", ("sum_na", "sum_nb"), "p")

    # follower sinks of the N chains beside the auxiliary N tail
    sources = twin_row(sheet, ("XIFNA", "XIFNB"), n_pair_x + 22.0, Y_N2, "top")
    rail_twin(sheet, block, sources, PHASE_N2, "nbias", ("follow_na", "follow_nb"), Y_RAIL_VSS,
              "right", levels=(1, 2))
    n_res_x = max(aux_n[-1].x1, main_p[-1].x1, sources[-1].x1) + 3.6
    n_side_x = n_res_x + n_width + SINK_LANE + 1.0
    x_right = n_side(sheet, block, n_side_x)
    block.right = x_right

    shift_array(sheet, block, p_res_x, "XRPA", P_STRIPS)
    shift_array(sheet, block, n_res_x, "XRNA", N_STRIPS)
    bypass_pair(sheet, block, (aux_p[0].x0 + aux_p[-1].x1) / 2, ("XCPA", "XCPB"),
                (("gate_pa", "follow_pa"), ("gate_pb", "follow_pb")))
    bypass_pair(sheet, block, (main_p[0].x0 + main_p[-1].x1) / 2, ("XCNA", "XCNB"),
                (("follow_na", "gate_na"), ("follow_nb", "gate_nb")))

    # rails and ties; ties and wells stop short of the resistors, and the near
    # N tie ends before the N chains, whose isolboxes reach its row
    gaps = [(p_res_x - 2.0, p_res_x + p_width + 2.0), (n_res_x - 2.0, n_res_x + n_width + 2.0)]
    spans = [(p_side_x - 1.0, gaps[0][0]), (gaps[0][1], gaps[1][0]), (gaps[1][1], x_right - 1.0)]
    for layer in ("m1", "m2"):
        draw(layer, x_left, Y_RAIL_VSS - 0.9, x_right, Y_RAIL_VSS + 0.9)
        draw(layer, x_left, Y_TIE_P2 - 0.3, x_right, Y_TIE_P2 + 1.3)
    draw("m1", x_left, Y_TIE_N1 + 0.1, n_side_x, Y_TIE_N1 + 0.9)
    for x0, x1 in spans:
        sheet.pcell("ptap1", {"w": microns(x1 - x0), "l": "1u"}, x0, Y_RAIL_VSS - 0.5)
        sheet.pcell("ntap1", {"w": microns(x1 - x0), "l": "1u"}, x0, Y_TIE_P2)
        draw("nwell", x0 - 0.5, Y_P2 - 1.4, x1 + 0.5, Y_TIE_P2 + 1.3)
    for x0, x1 in spans[:2]:
        sheet.pcell("ptap1", {"w": microns(x1 - x0), "l": "1u"}, x0, Y_TIE_N1)

    # supply straps at both edges, up to the shields of their rails; only the
    # left one meets the near N tie
    vss_trunks = ["vss"] + block.shields_of("vss")
    vdd_trunks = ["vdd"] + block.shields_of("vdd")
    for edge in (x_left, x_right - 2.0):
        near_tie = edge == x_left
        if near_tie:
            draw("m2", edge, Y_TIE_N1 + 0.1, edge + 2.0, Y_TIE_N1 + 0.9)
        draw("m3", edge, Y_RAIL_VSS - 0.9, edge + 2.0,
             max(block.trunk_y[key] for key in vss_trunks) + 0.5)
        draw("m3", edge, min(block.trunk_y[key] for key in vdd_trunks) - 0.6, edge + 2.0,
             Y_TIE_P2 + 1.3)
        for k in range(3):
            cx = edge + 0.5 + 0.5 * k
            sheet.via(cx, Y_RAIL_VSS, 1, 3, pads=False)
            if near_tie:
                sheet.via(cx, Y_TIE_N1 + 0.5, 1, 3, pads=False)
            sheet.via(cx, Y_TIE_P2 + 0.5, 1, 3, pads=False)
            for key in vss_trunks + vdd_trunks:
                sheet.via(cx, block.trunk_y[key], 3, 4, pads=False)
                block.reach[key].append(cx)

    block.finish()
    return sheet


if __name__ == "__main__":
    draw_input_stage().save("build/gds/input_stage.gds")
