#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# csd_int2_core.py  layout of the shared second integrator core
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes (um), one side of OTA2
# ----------------------------------------------------------------------------

SWITCH_N     = dict(w=0.8,   l=0.25, nf=1,  lvt=True)
SWITCH_P     = dict(w=1.6,   l=0.5,  nf=1,  lvt=True)

OTA_TAIL     = dict(w=9.6,   l=6.0,  nf=12, lvt=False)
OTA_TAILC    = dict(w=9.6,   l=2.0,  nf=8,  lvt=False)
OTA_INPUT    = dict(w=6.0,   l=0.8,  nf=8,  lvt=True)
OTA_SINK     = dict(w=8.0,   l=8.0,  nf=1,  lvt=False)
OTA_CMFB     = dict(w=2.0,   l=2.0,  nf=1,  lvt=False)
OTA_NCASC    = dict(w=6.4,   l=4.0,  nf=4,  lvt=False)
OTA_PCASC    = dict(w=6.4,   l=2.0,  nf=8,  lvt=False)
OTA_PSOURCE  = dict(w=9.6,   l=6.0,  nf=8,  lvt=False)

SINK_UNITS   = 3

# bias legs of OTA2, the PMOS halves mirrored, the NMOS drawn once
BIAS_SOURCE  = dict(w=9.6,   l=6.0,  nf=10, lvt=False)
BIAS_CASC    = dict(w=6.4,   l=2.0,  nf=10, lvt=False)
BIAS_DIODE   = dict(w=8.0,   l=8.0,  nf=1,  lvt=False)
BIAS_DIODEC  = dict(w=2.0,   l=2.0,  nf=1,  lvt=False)
CASC_SOURCE  = dict(w=9.6,   l=6.0,  nf=2,  lvt=False)
CASC_CASC    = dict(w=6.4,   l=2.0,  nf=2,  lvt=False)
CASC_DIODE   = dict(w=6.4,   l=4.0,  nf=2,  lvt=False)
CASC_TRIODE  = dict(w=2.4,   l=16.0, nf=1,  lvt=False)

UNIT_CAP     = 5.0

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li1":   (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "via4":  (71, 44), "met5":  (72, 20),
    "capm":  (89, 44), "nsdm":  (93, 44), "psdm":  (94, 20), "npc":   (95, 20),
    "lvtn":  (125, 44), "met3_pin": (70, 16), "met3_label": (70, 5),
}

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------

SD           = 0.34     # source or drain strip between gates
CONTACT      = 0.17
GATE_PAD_DX  = 0.5      # gate contact beyond the diffusion
STUB_WIDTH   = 0.28     # met2 stubs
M4_WIDTH     = 0.4      # met4 lines
TRACK_WIDTH  = 0.4      # met3 channel tracks
TRACK_PITCH  = 0.7
TRACK_GAP    = 0.8      # between runs that share a track
STUB_SPACE   = 0.45     # least distance between stub centres
SWITCH_GAP   = 0.4
SLOT_MARGIN  = GATE_PAD_DX + 0.4
SEGMENT_END  = 1.6      # taps and their stubs at the outer end of a segment

CAP_ENCLOSE  = 0.5
CAP_PITCH    = 8.0
AXIS_GAP     = 3.0      # half width of the lane between the two halves
AXIS_OVERLAP = 0.3      # shapes of nets shared by both halves run past the axis
CROSS_END    = -0.8     # runs that swap sides at the axis stop here
BAND_GAP     = 1.0


# Coordinates are rounded to the 5 nm grid. Truncating instead left an
# off-grid vertex that the deck reports.
def snap(value):
    return round(value * 200) * 5


class Drawing:

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.one_side = None

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if self.one_side is not None:
            self.one_side.append((layer, box))
            return
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, name, x, y):
        self.box("met3_pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cell.shapes(self.index["met3_label"]).insert(db.Text(name, db.Trans(db.Point(snap(x), snap(y)))))

    def via1(self, x, y):
        self.square("via1", x, y, 0.075)
        self.box("met1", x - 0.16, y - 0.14, x + 0.16, y + 0.14)
        self.box("met2", x - STUB_WIDTH / 2, y - 0.16, x + STUB_WIDTH / 2, y + 0.16)

    def mirror(self):
        flip = db.Trans(db.Trans.M90, 0, 0)
        for key, layer in self.index.items():
            if key == "met3_label":
                continue
            shapes = self.cell.shapes(layer)
            copies = [shape.box.transformed(flip) for shape in shapes.each() if shape.is_box()]
            for box in copies:
                shapes.insert(box)
        for layer, box in self.one_side or []:
            self.cell.shapes(self.index[layer]).insert(box)
        self.one_side = None

    def write(self, path):
        self.layout.write(path)


# ----------------------------------------------------------------------------
# Transistor
# ----------------------------------------------------------------------------

def contacts_along(length, size, pitch, margin):
    count = max(1, int((length - 2 * margin - size) // pitch) + 1)
    span = (count - 1) * pitch + size
    start = (length - span) / 2
    return [start + i * pitch for i in range(count)]


def device_length(spec):
    return spec["nf"] * spec["l"] + (spec["nf"] + 1) * SD


def transistor(d, x0, y0, spec, gate_left, d_x=None):
    w, l, nf = spec["w"], spec["l"], spec["nf"]
    length = device_length(spec)
    d.box("diff", x0, y0, x0 + length, y0 + w)

    # source and drain strips
    columns = [x0 + SD / 2 + i * (l + SD) for i in range(nf + 1)]
    licons = contacts_along(w, CONTACT, 0.34, 0.06)
    li_bottom = y0 + licons[0] - 0.08
    li_top = y0 + licons[-1] + CONTACT + 0.08
    mcons = contacts_along(li_top - li_bottom, CONTACT, 0.36, 0.0)
    s_bar = (y0 - 0.6, y0 - 0.32)
    d_bar = (y0 + w + 0.88, y0 + w + 1.16)
    for i, cx in enumerate(columns):
        for y in licons:
            d.box("licon", cx - 0.085, y0 + y, cx + 0.085, y0 + y + CONTACT)
        d.box("li1", cx - 0.085, li_bottom, cx + 0.085, li_top)
        for y in mcons:
            d.box("mcon", cx - 0.085, li_bottom + y, cx + 0.085, li_bottom + y + CONTACT)
        m_bottom = li_bottom + mcons[0] - 0.06
        m_top = li_bottom + mcons[-1] + CONTACT + 0.06
        if i % 2 == 0:
            d.box("met1", cx - 0.115, s_bar[0], cx + 0.115, m_top)
        else:
            d.box("met1", cx - 0.115, m_bottom, cx + 0.115, d_bar[1])

    # gates and gate bar
    bar = (y0 + w + 0.3, y0 + w + 0.63)
    gates = [x0 + SD + i * (l + SD) for i in range(nf)]
    for gx in gates:
        d.box("poly", gx, y0 - 0.13, gx + l, bar[1])
    pad_x = x0 - GATE_PAD_DX if gate_left else x0 + length + GATE_PAD_DX
    pad_y = (bar[0] + bar[1]) / 2
    d.box("poly", min(pad_x - 0.165, gates[0]), bar[0], max(pad_x + 0.165, gates[-1] + l), bar[1])
    d.square("licon", pad_x, pad_y, 0.085)
    d.square("npc", pad_x, pad_y, 0.185)
    d.square("li1", pad_x, pad_y, 0.165)
    d.square("mcon", pad_x, pad_y, 0.085)
    d.square("met1", pad_x, pad_y, 0.175)
    d.via1(pad_x, pad_y)

    # source and drain bars
    s_x = columns[0]
    d_x = columns[1] if d_x is None else d_x
    s_cols = columns[0::2]
    d_cols = columns[1::2] + [d_x]
    d.box("met1", min(s_cols) - 0.16, s_bar[0], max(s_cols) + 0.16, s_bar[1])
    d.box("met1", min(d_cols) - 0.16, d_bar[0], max(d_cols) + 0.16, d_bar[1])
    d.via1(s_x, (s_bar[0] + s_bar[1]) / 2)
    d.via1(d_x, (d_bar[0] + d_bar[1]) / 2)

    if spec["lvt"]:
        d.box("lvtn", x0 - 0.25, y0 - 0.25, x0 + length + 0.25, y0 + w + 0.25)

    return {
        "s": (s_x, (s_bar[0] + s_bar[1]) / 2),
        "d": (d_x, (d_bar[0] + d_bar[1]) / 2),
        "g": (pad_x, pad_y),
        "length": length,
    }


# ----------------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------------
# nfets below and pfets above in an n-well band for each segment. Every
# terminal leaves upwards on a met2 stub to the channel over the row, and a
# switch's two devices share the stubs of its two ends. Slots are placed from
# the axis outwards.

def tgate_width():
    return 2 * SLOT_MARGIN + max(device_length(SWITCH_N), device_length(SWITCH_P)) + SWITCH_GAP


def device_width(spec):
    return SLOT_MARGIN + 0.3 + device_length(spec) + SWITCH_GAP


class Row:

    def __init__(self, d, y0, n_width, p_width, x_start):
        self.d = d
        self.y0 = y0
        self.y_ndiff = y0 + 1.3
        self.y_nwell = self.y_ndiff + n_width + 1.16 + 0.4
        self.y_pdiff = self.y_nwell + 1.0
        self.y_ntap = self.y_pdiff + p_width + 1.16 + 0.45
        self.top = self.y_ntap + 0.41 + 0.3
        self.n_width = n_width
        self.p_width = p_width
        self.cursor = x_start
        self.pins = []

    def pin(self, net, point):
        self.pins.append((net, point[0], "m2", point[1]))

    def segment(self, x_start, x_end, well_net, axis=False):
        d, y0 = self.d, self.y0
        reach = AXIS_OVERLAP if axis else x_end
        d.box("nwell", x_start - 0.4, self.y_nwell, reach + 0.4, self.top)
        d.box("nsdm", x_start, self.y_ndiff - 0.125, reach, self.y_ndiff + self.n_width + 0.125)
        d.box("psdm", x_start, self.y_pdiff - 0.125, reach, self.y_pdiff + self.p_width + 0.125)

        # substrate and well taps
        for y_tap, implant in ((y0, "psdm"), (self.y_ntap, "nsdm")):
            d.box("tap", x_start, y_tap, x_end, y_tap + 0.41)
            d.box(implant, x_start - 0.125, y_tap - 0.125, reach + 0.125, y_tap + 0.535)
            d.box("li1", x_start + 0.04, y_tap + 0.04, x_end - 0.04, y_tap + 0.37)
            d.box("met1", x_start + 0.02, y_tap + 0.02, x_end - 0.02, y_tap + 0.39)
            x = x_start + 0.2
            while x + 0.17 <= x_end - 0.12:
                d.box("licon", x, y_tap + 0.12, x + 0.17, y_tap + 0.29)
                d.box("mcon", x, y_tap + 0.12, x + 0.17, y_tap + 0.29)
                x += 0.5
        d.via1(x_start + 0.5, y0 + 0.205)
        d.via1(x_start + 1.1, self.y_ntap + 0.205)
        self.pin("vss", (x_start + 0.5, y0 + 0.205))
        self.pin(well_net, (x_start + 1.1, self.y_ntap + 0.205))

    def tgate(self, a, b, en, enb):
        x = self.cursor - tgate_width()
        self.cursor = x
        origin = x + SLOT_MARGIN
        b_x = origin + SD / 2 + max(SWITCH_N["l"], SWITCH_P["l"]) + SD
        n = transistor(self.d, origin, self.y_ndiff, SWITCH_N, True, d_x=b_x)
        p = transistor(self.d, origin, self.y_pdiff, SWITCH_P, False, d_x=b_x)
        for device in (n, p):
            self.pin(a, device["s"])
            self.pin(b, device["d"])
        self.pin(en, n["g"])
        self.pin(enb, p["g"])
        return n, p

    def device(self, kind, spec, s, d_net, g):
        x = self.cursor - device_width(spec)
        self.cursor = x
        y = self.y_ndiff if kind == "n" else self.y_pdiff
        gate_left = kind == "n"
        origin = x + (SLOT_MARGIN if gate_left else 0.3)
        t = transistor(self.d, origin, y, spec, gate_left)
        self.pin(s, t["s"])
        self.pin(d_net, t["d"])
        self.pin(g, t["g"])


# ----------------------------------------------------------------------------
# Core netlist
# ----------------------------------------------------------------------------

SAMPLE = {
    "x1": ("x1p", "x1n", "phi2d"),
    "in": ("vinn", "vinp", "phi1d"),
    "z1": ("ap", "an", "phi2d"),
    "za": ("an", "ap", "phi2d_par"),
    "zb": ("an", "ap", "phi2d_npar"),
}
RIGHT_PLATE = {
    "x1": ("phi2", "phi1"),
    "in": ("phi2", "phi1"),
    "z1": ("phi2", "phi1"),
    "za": ("phi2_par", "phi1_npar"),
    "zb": ("phi2_npar", "phi1_par"),
}
CONTROL_PREFIX = {"in": "dac", "z1": "z1", "za": "za", "zb": "zb"}

# the reference a p-side unit takes when its select bit is set
SELECTED_REFERENCE = {"in": "vrefm", "z1": "vrefp", "za": "vrefm", "zb": "vrefm"}

PORT_LIST = (
    "x1p x1n vinp vinn ap an fbp fbn sump sumn cmc "
    "vrefp vrefm vcm vcmi vbn vbnc vbp vbpc vdd vss "
    "phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db rst rstb "
    "phi2_par phi2_par_b phi2_npar phi2_npar_b phi1_par phi1_par_b phi1_npar "
    "phi1_npar_b phi2d_par phi2d_par_b phi2d_npar phi2d_npar_b"
).split()
for prefix in CONTROL_PREFIX.values():
    for group in ("sel", "sel_b", "unsel", "unsel_b"):
        PORT_LIST += [f"{prefix}_{group}{k}" for k in range(8)]

TWINS = {"sump": "sumn", "ap": "an", "fbp": "fbn", "x1p": "x1n", "vinn": "vinp",
         "vrefp": "vrefm", "foldp": "foldn", "topp": "topn", "rtp": "rtn", "rbp": "rbn",
         "rtp2": "rtn2", "rbp2": "rbn2"}
TWINS.update({value: key for key, value in TWINS.items()})
SHARED = {"vdd", "vss", "vcm", "vcmi", "cmc", "vbn", "vbnc", "vbp", "vbpc", "tail", "tailc"}

# ap and an, vrefp and vrefm swap sides at the axis
CROSSINGS = [("ap", "an"), ("vrefp", "vrefm")]
QUIET = ["ap", "sump", "fbp"]


def twin(net):
    if net in TWINS:
        return TWINS[net]
    for array in SAMPLE:
        for side, other in (("p", "n"), ("n", "p")):
            if net == f"{array}_top{side}":
                return f"{array}_top{other}"
            if net.startswith(f"{array}_{side}") and net[len(array) + 2:].isdigit():
                return f"{array}_{other}{net[len(array) + 2:]}"
    return net


def shared(net):
    return net in SHARED or twin(net) == net


def complement(phase):
    return phase + ("_b" if "par" in phase else "b")


def left_switches(array, k):
    plate = f"{array}_p{k}"
    phase = SAMPLE[array][2]
    # The sampled net takes the switch end that leaves from above the nfet,
    # which keeps its stub short.
    switches = [(plate, SAMPLE[array][0], phase, complement(phase))]
    if array == "x1":
        switches.append(("vcm", plate, "phi1d", "phi1db"))
        return switches
    selected = SELECTED_REFERENCE[array]
    prefix = CONTROL_PREFIX[array]
    for reference in ("vrefp", "vrefm"):
        group = "sel" if reference == selected else "unsel"
        switches.append((reference, plate, f"{prefix}_{group}{k}", f"{prefix}_{group}_b{k}"))
    return switches


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# p half, columns counted from the axis outwards. Each column of rows 1 to 4
# holds one array, so that its top plates join on one met4 strap. Column
# -1 and column 10, row -1 and row 5 are dummies.

COLUMN_ARRAYS = ["z1", "za", "zb", "zb", "za", "z1", "x1", "in", "in", "x1"]
INT_ROW = ["int"] * 8 + ["csp", "crp"]
UNIT_ROWS = 4


def cell_left(column):
    return -AXIS_GAP - (column + 2) * CAP_PITCH


def cap_x(column):
    return cell_left(column) + 1.5


def cap_y(y_grid, row):
    return y_grid + (row + 1) * CAP_PITCH + 1.5


def grid_units():
    units = []
    count = {}
    for column, array in enumerate(COLUMN_ARRAYS):
        for row in range(1, UNIT_ROWS + 1):
            k = count.get(array, 0)
            count[array] = k + 1
            units.append((row, column, array, k))
    return units


def plate_line_x(column, row):
    return cap_x(column) + 0.5 + (row - 1) * 1.2


# x of the met4 lines that leave the grid downwards
SUMP_X  = -AXIS_GAP - CAP_PITCH
FBP_X   = cell_left(0)
CMC_X   = cap_x(8) - CAP_ENCLOSE - 0.6
RTP_X   = cap_x(9) + UNIT_CAP - 0.1 + 1.0
RBP_X   = cap_x(9) - CAP_ENCLOSE - 0.6
RTP2_X  = cap_x(10) + UNIT_CAP + 0.5
RING_X  = cap_x(10) - CAP_ENCLOSE - 0.6
RBP2_X  = RING_X - 0.8
AP_X    = -2.0
VBC_X   = -6.0
VBS_X   = -7.0

# the reset switch across the outputs has its two ends at +-0.42 um
AXIS_ORIGIN = -SD / 2 - (max(SWITCH_N["l"], SWITCH_P["l"]) + SD) / 2


def top_x(column):
    return cap_x(column) + UNIT_CAP / 2


# Only each array's column nearest the axis goes down to the switch channel.
# The other joins it on met5 over the grid, in a row of its own, so that the
# top's channel run stays short and no top plate crosses the refresh plate.
JOIN_ROW = {"z1": 2, "za": 3, "zb": 4, "x1": 2, "in": 3}


def descends(column):
    return COLUMN_ARRAYS.index(COLUMN_ARRAYS[column]) == column


def unit_body(d, cx, cy):
    d.box("met3", cx - CAP_ENCLOSE, cy - CAP_ENCLOSE, cx + UNIT_CAP + CAP_ENCLOSE, cy + UNIT_CAP + CAP_ENCLOSE)
    d.box("capm", cx, cy, cx + UNIT_CAP, cy + UNIT_CAP)
    d.box("met4", cx + 0.1, cy + 0.1, cx + UNIT_CAP - 0.1, cy + UNIT_CAP - 0.1)
    v = 0.3
    while v + 0.2 <= UNIT_CAP - 0.3 + 1e-6:
        u = 0.3
        while u + 0.2 <= UNIT_CAP - 0.3 + 1e-6:
            d.box("via3", cx + u, cy + v, cx + u + 0.2, cy + v + 0.2)
            u += 0.4
        v += 0.4


def dummy(d, cx, cy):
    unit_body(d, cx, cy)

    # top plate to bottom plate in the margin below the cap
    x = cx + UNIT_CAP / 2
    d.box("met4", x - 0.3, cy - 0.5, x + 0.3, cy + 0.5)
    d.square("via3", x, cy - 0.3, 0.1)


def draw_grid(d, y_grid):
    ends = {}
    units = grid_units()

    # ring of dummies, joined on met3
    ring = [(row, column) for column in range(-1, 11) for row in (-1, UNIT_ROWS + 1)]
    ring += [(row, column) for row in range(0, UNIT_ROWS + 1) for column in (-1, 10) if (row, column) != (0, 10)]
    for row, column in ring:
        dummy(d, cap_x(column), cap_y(y_grid, row))
    for row in (-1, UNIT_ROWS + 1):
        y = cap_y(y_grid, row) + UNIT_CAP / 2
        d.box("met3", cap_x(10), y - 0.5, cap_x(-1) + UNIT_CAP, y + 0.5)
    x = cap_x(-1) + UNIT_CAP / 2
    d.box("met3", x - 0.5, cap_y(y_grid, -1), x + 0.5, cap_y(y_grid, UNIT_ROWS + 1) + UNIT_CAP)

    # the outer strap stops short of the second refresh capacitor
    x = cap_x(10) + UNIT_CAP / 2
    d.box("met3", x - 0.5, cap_y(y_grid, -1), x + 0.5, cap_y(y_grid, 0) - 1.5)
    d.box("met3", x - 0.5, cap_y(y_grid, 1) - 1.5, x + 0.5, cap_y(y_grid, UNIT_ROWS + 1) + UNIT_CAP)

    # ring to ground, left of the outer bottom corner
    cy = cap_y(y_grid, -1)
    d.box("met3", RING_X - 0.3, cy + 0.5, cap_x(10), cy + 1.1)
    d.square("via3", RING_X, cy + 0.8, 0.1)
    ends["ring"] = (RING_X, cy + 0.8)

    # integrating row: bottom plates on one met3 strap, tops on one met4 strap
    cy = cap_y(y_grid, 0)
    for column, name in enumerate(INT_ROW):
        unit_body(d, cap_x(column), cy)
    d.box("met3", cap_x(7) - CAP_ENCLOSE - 0.9, cy + 0.5, cap_x(0) + UNIT_CAP, cy + 1.1)
    d.box("met4", cap_x(7) + 0.1, cy + 2.0, SUMP_X + 0.2, cy + 4.0)
    ends["sump"] = (SUMP_X, cy + 3.0)

    # fbp leaves between columns 0 and 1
    d.square("via3", FBP_X, cy + 0.8, 0.1)
    ends["fbp"] = (FBP_X, cy + 0.8)

    # sense capacitor: top plate to fbp, bottom plate to cmc
    csp = cap_x(8)
    x_via = cap_x(7) - CAP_ENCLOSE - 0.6
    d.box("met4", csp + UNIT_CAP - 0.1, cy + 0.6, x_via + 0.2, cy + 1.0)
    d.square("via3", x_via, cy + 0.8, 0.1)
    d.box("met3", CMC_X - 0.3, cy + 0.5, csp - CAP_ENCLOSE, cy + 1.1)
    d.square("via3", CMC_X, cy + 0.8, 0.1)
    ends["cmc"] = (CMC_X, cy + 0.8)

    # refresh capacitor: rtp on a met4 tab, rbp on a met3 tab
    crp = cap_x(9)
    d.box("met4", crp + UNIT_CAP - 0.1, cy + 2.2, RTP_X + 0.2, cy + 2.6)
    ends["rtp"] = (RTP_X, cy + 2.4)
    d.box("met3", RBP_X - 0.3, cy + 0.5, crp - CAP_ENCLOSE, cy + 1.1)
    d.square("via3", RBP_X, cy + 0.8, 0.1)
    ends["rbp"] = (RBP_X, cy + 0.8)

    # second refresh capacitor in the outer column
    crp2 = cap_x(10)
    unit_body(d, crp2, cy)
    d.box("met4", crp2 + UNIT_CAP - 0.1, cy + 2.2, RTP2_X + 0.2, cy + 2.6)
    ends["rtp2"] = (RTP2_X, cy + 2.4)
    d.box("met3", RBP2_X - 0.3, cy + 0.5, crp2 - CAP_ENCLOSE, cy + 1.1)
    d.square("via3", RBP2_X, cy + 0.8, 0.1)
    ends["rbp2"] = (RBP2_X, cy + 0.8)

    # branch units: plates leave upwards on met2 below the units
    y_turn = y_grid + (UNIT_ROWS + 3) * CAP_PITCH + 0.1
    plates = {}
    for row, column, array, k in units:
        cx, cy = cap_x(column), cap_y(y_grid, row)
        unit_body(d, cx, cy)
        x = plate_line_x(column, row)
        d.square("via2", x, cy - 0.25, 0.1)
        d.box("met2", x - 0.15, cy - 0.45, x + 0.15, y_turn + 0.2)
        d.square("via2", x, y_turn, 0.1)
        d.box("met3", x - 0.2, y_turn - 0.2, x + 0.2, y_turn + 0.9)
        d.square("via3", x, y_turn + 0.7, 0.1)
        plates[f"{array}_p{k}"] = (x, y_turn + 0.7)

    # top plates: one met4 strap a column, met5 down over the integrating row
    tops = {}
    y_down = y_grid - 1.0
    for column, array in enumerate(COLUMN_ARRAYS):
        x = top_x(column)
        d.box("met4", x - 1.0, cap_y(y_grid, 1) + 0.1, x + 1.0, cap_y(y_grid, UNIT_ROWS) + UNIT_CAP - 0.1)
        if not descends(column):
            y = cap_y(y_grid, JOIN_ROW[array]) + UNIT_CAP / 2
            first = top_x(COLUMN_ARRAYS.index(array))
            for x_via in (x, first):
                d.square("via4", x_via, y, 0.4)
                d.square("met4", x_via, y, 0.6)
            d.box("met5", min(x, first) - 0.8, y - 0.8, max(x, first) + 0.8, y + 0.8)
            continue
        for y in (cap_y(y_grid, 1) + UNIT_CAP / 2, y_down):
            d.square("via4", x, y, 0.4)
            d.square("met4", x, y, 0.6)
        d.box("met5", x - 0.8, y_down - 0.8, x + 0.8, cap_y(y_grid, 1) + UNIT_CAP / 2 + 0.8)
        tops[column] = (f"{array}_topp", x, y_down)
    return ends, plates, tops, y_turn + 1.1


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# Straight met3 runs over a row. Nets that both halves share run past the
# axis and join their mirror image, the crossing pairs stop short of it, and
# every other run stays in its own half.

def channel(d, pins, y_bottom, crossings, quiet=(), last=(), raised=()):
    spans = {}
    for net, x, kind, y in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    crossing_nets = [net for pair in crossings for net in pair]
    for net in crossing_nets:
        low, high = spans.get(net, (CROSS_END - 0.8, CROSS_END))
        spans[net] = (min(low, CROSS_END - 0.8), CROSS_END)
    for net, (low, high) in spans.items():
        if net in crossing_nets:
            continue
        if shared(net):
            spans[net] = (low, AXIS_OVERLAP)
        elif high > -0.4:
            raise SystemExit(f"{net} reaches the axis at x = {high}")

    # outputs and summing nodes with an empty track beside them, crossing
    # pairs one empty track apart, the rest packed
    track_of = {}
    track_ends = []
    for net in quiet:
        if net in spans and net not in crossing_nets:
            track_of[net] = len(track_ends)
            track_ends += [1e9, 1e9]
    for pair in crossings:
        for net in pair:
            track_of[net] = len(track_ends)
            track_ends += [1e9, 1e9]
        track_ends.append(1e9)
    floor = len(track_ends)
    runs = {}
    for net in sorted(spans, key=lambda n: spans[n]):
        if net in track_of or net in raised or any(net in group for group in last):
            continue
        low, right = spans[net]
        for index, end in enumerate(track_ends):
            if low - end >= TRACK_GAP + 0.6:
                break
        else:
            index = len(track_ends)
            track_ends.append(None)
        track_ends[index] = right
        track_of[net] = index
        runs.setdefault(index, []).append(spans[net])

    # the highest packed track that is free over the run, with free tracks
    # on either side of it
    def free(index, low, right):
        return all(right + TRACK_GAP + 0.6 <= a or b + TRACK_GAP + 0.6 <= low
                   for a, b in runs.get(index, []))

    for net in raised:
        low, right = spans[net]
        for index in range(len(track_ends) - 2, floor, -1):
            if all(free(i, low, right) for i in (index - 1, index, index + 1)):
                break
        else:
            raise SystemExit(f"no free track for {net}")
        track_of[net] = index
        runs.setdefault(index, []).append(spans[net])
    # groups on the top tracks, an empty track below each group
    for group in last:
        track_ends.append(1e9)
        for net in group:
            if net in spans:
                track_of[net] = len(track_ends)
                track_ends.append(1e9)

    track_y = {net: y_bottom + 0.5 + index * TRACK_PITCH for net, index in track_of.items()}
    for net, (low, high) in spans.items():
        y = track_y[net]
        if shared(net) and net not in crossing_nets:
            right = high
        elif high > -1.2:
            right = high + 0.2
        else:
            right = high + 0.3
        d.box("met3", low - 0.3, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    # stubs from the row, vias to met4 lines
    columns = {}
    for net, x, kind, y in pins:
        if kind == "m2":
            key = round(x, 3)
            if key in columns and columns[key][0] != net:
                raise SystemExit(f"stub at x = {x} holds {columns[key][0]} and {net}")
            columns.setdefault(key, [net, []])[1].append(y)
        elif kind == "m4":
            d.square("via3", x, track_y[net], 0.1)
    xs = sorted(columns)
    for left, right in zip(xs, xs[1:]):
        if right - left < STUB_SPACE:
            raise SystemExit(f"met2 stubs at {left} and {right} are too close")
    for x, (net, ys) in columns.items():
        y = track_y[net]
        d.box("met2", x - STUB_WIDTH / 2, min(ys) - 0.16, x + STUB_WIDTH / 2, y + 0.185)
        d.square("via2", x, y, 0.1)

    top = y_bottom + 1.0 + len(track_ends) * TRACK_PITCH
    return track_y, spans, top


def cross(d, y_low, y_high):
    # low left run over met4 to the high right run, high left run over met3
    # to the low right run
    d.square("via3", CROSS_END - 0.3, y_low, 0.1)
    d.box("met4", CROSS_END - 0.5, y_low - 0.2, CROSS_END - 0.1, y_high + 0.2)
    d.box("met4", CROSS_END - 0.5, y_high - 0.2, -CROSS_END + 0.5, y_high + 0.2)
    d.square("via3", -CROSS_END + 0.3, y_high, 0.1)
    half = TRACK_WIDTH / 2
    d.box("met3", CROSS_END, y_high - half, 0.2, y_high + half)
    d.box("met3", -0.2, y_low - half, 0.2, y_high + half)
    d.box("met3", -0.2, y_low - half, -CROSS_END, y_low + half)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def build(path):
    d = Drawing("csd_int2_core")
    bands = []
    lines = {}

    def finish(row, name, extra, crossings=(), last=(), raised=()):
        pins = row.pins + extra
        track_y, spans, top = channel(d, pins, row.top + 0.5, crossings, QUIET, last, raised)
        bands.append((name, track_y, spans, pins))
        return top + BAND_GAP

    outer = []

    def link(net):
        if net not in outer:
            outer.append(net)
        return (net, -101.0 - outer.index(net) * 0.8, "m4", None)

    # OTA2 bias legs below the tail, NMOS drawn in the p half only
    # The NMOS of both legs come in odd counts, so they are drawn once and
    # left out of the mirror. vbs and vbc rise on their own met4 lines near
    # the axis, clear of the ap and sump lines.
    d.one_side = []
    row = Row(d, 0.0, BIAS_DIODE["w"], 0.8, -0.6)
    row.device("n", CASC_DIODE, "gmid", "vbc", "vbc")
    row.device("n", CASC_TRIODE, "vss", "gmid", "vbc")
    row.device("n", BIAS_DIODEC, "vss", "vbs", "vbs")
    for unit in range(SINK_UNITS):
        row.device("n", BIAS_DIODE, "vss", "vbs", "vbs")
    row.segment(row.cursor - SEGMENT_END, -0.15, "vdd", axis=True)
    y = finish(row, "bias_n", [link("vdd"), link("vss"), ("vbc", VBC_X, "m4", None),
                               ("vbs", VBS_X, "m4", None)])
    one_side, d.one_side = d.one_side, None

    row = Row(d, y, 0.8, BIAS_SOURCE["w"], -0.6)
    row.device("p", BIAS_CASC, "bsrc", "vbs", "vbpc")
    row.device("p", CASC_CASC, "gsrc", "vbc", "vbpc")
    row.device("p", CASC_SOURCE, "vdd", "gsrc", "vbp")
    row.device("p", BIAS_SOURCE, "vdd", "bsrc", "vbp")
    row.segment(row.cursor - SEGMENT_END, -0.15, "vdd", axis=True)
    y = finish(row, "bias_p", [link("vdd"), link("vss"), link("vbp"), link("vbpc"),
                               ("vbc", VBC_X, "m4", None), ("vbs", VBS_X, "m4", None)])

    # OTA tail
    row = Row(d, y, 0.8, OTA_TAIL["w"], -0.6)
    row.device("p", OTA_TAILC, "tailc", "tail", "vbpc")
    row.device("p", OTA_TAIL, "vdd", "tailc", "vbp")
    row.segment(row.cursor - SEGMENT_END, -0.15, "vdd", axis=True)
    y = finish(row, "tail", [link("vdd"), link("vss"), link("tail"), link("vbp"), link("vbpc")])

    # input pair in its own well, PMOS sources and the cascodes
    row = Row(d, y, OTA_NCASC["w"], OTA_PSOURCE["w"], -0.6)
    row.device("p", OTA_INPUT, "tail", "foldp", "sump")
    row.segment(row.cursor - SEGMENT_END, -0.15, "tail", axis=True)
    row.cursor -= SEGMENT_END + 3.0
    segment_end = row.cursor
    row.device("n", OTA_NCASC, "foldp", "ap", "vbc")
    row.device("p", OTA_PCASC, "topp", "ap", "vbpc")
    row.device("p", OTA_PSOURCE, "vdd", "topp", "vbp")
    row.segment(row.cursor - SEGMENT_END, segment_end, "vdd")
    extra = [link("vdd"), link("vss"), link("tail"), link("vbp"), link("vbpc"), link("foldp"),
             ("ap", AP_X, "m4", None), ("ap", AXIS_ORIGIN + SD / 2, "span", None),
             ("sump", SUMP_X, "m4", None), ("vbc", VBC_X, "m4", None)]
    y = finish(row, "ota", extra)

    # right-plate, reset and CMFB switches, sinks and CMFB devices; the reset
    # switch across the outputs sits on the axis
    row = Row(d, y, OTA_SINK["w"], SWITCH_P["w"], -2.0)
    axis_row = row
    row.tgate("sump", "vcmi", "rst", "rstb")
    for array in ("z1", "za", "zb", "in", "x1"):
        sample, transfer = RIGHT_PLATE[array]
        row.tgate("vcmi", f"{array}_topp", sample, complement(sample))
        row.tgate("sump", f"{array}_topp", transfer, complement(transfer))
    for top, bottom, refresh, share in (("rtp", "rbp", "phi1", "phi2"), ("rtp2", "rbp2", "phi2", "phi1")):
        row.tgate(top, "vcm", refresh, complement(refresh))
        row.tgate(bottom, "vbs", refresh, complement(refresh))
        row.tgate(top, "fbp", share, complement(share))
        row.tgate(bottom, "cmc", share, complement(share))
    row.device("n", OTA_CMFB, "vss", "foldp", "cmc")
    for unit in range(SINK_UNITS):
        row.device("n", OTA_SINK, "vss", "foldp", "vbs")
    row.segment(row.cursor - SEGMENT_END, -0.15, "vdd", axis=True)
    extra = [link("vdd"), link("vss"), link("foldp"), link("vcm"),
             ("sump", SUMP_X, "m4", None), ("cmc", CMC_X, "m4", None),
             ("fbp", FBP_X, "m4", None), ("rtp", RTP_X, "m4", None), ("rbp", RBP_X, "m4", None),
             ("rtp2", RTP2_X, "m4", None), ("rbp2", RBP2_X, "m4", None),
             ("vss", RING_X, "m4", None), ("vbs", VBS_X, "m4", None)]
    # vbn and vbnc are ports of the core that OTA2 no longer uses, so each
    # keeps a bare met3 run for its pin
    extra += [("vbn", -40.0, "span", None), ("vbnc", -40.0, "span", None)]
    extra += [(f"{array}_topp", top_x(column), "m4", None) for column, array in enumerate(COLUMN_ARRAYS)
              if descends(column)]
    # The bias lines and cmc take the top tracks, an empty one below each
    # group, and rtp the highest free track with empty ones on both sides.
    # Packed, vbs lay beside phi2b; cmc took 5 fF from phi1_par_b, whose
    # edges in every other cycle moved the output common mode with par; rtp
    # lay beside x1_topp and in_topp, and its swing between the output and
    # vcm reached the summing node as a term in A; vbn and vbnc, OTA1's
    # bias, lay beside phi1_par and phi1_par_b.
    y = finish(row, "switch", extra, last=[("vbs", "vbn", "vbnc"), ("cmc",)],
               raised=["rtp"])

    # grid
    y_grid = y + 1.0
    ends, plates, tops, y = draw_grid(d, y_grid)
    y += 1.0

    # left-plate switches: the coupling arrays in the two bands next to the
    # grid, so that the output lanes end there, and the z^-1 units nearest
    # the axis, which keeps the output runs short
    units = grid_units()
    coupling = [unit for unit in units if unit[2] in ("z1", "za", "zb")]
    branch = [unit for unit in units if unit[2] in ("x1", "in")]
    groups = [[unit for unit in group if unit[0] in rows]
              for group in (coupling, branch) for rows in ((1, 2), (3, 4))]
    for index, group in enumerate(groups):
        row = Row(d, y, SWITCH_N["w"], SWITCH_P["w"], -0.6)
        extra = [link("vdd"), link("vss")]
        needs = set()
        for unit_row, column, array, k in sorted(group, key=lambda u: (u[2] != "z1", u[1], u[0])):
            for a, b, en, enb in left_switches(array, k):
                row.tgate(a, b, en, enb)
                needs.update((a, b, en, enb))
            x, _ = plates[f"{array}_p{k}"]
            extra.append((f"{array}_p{k}", x, "m4", None))
        for net in sorted(needs):
            if net.startswith("phi") or net in ("vcm", "x1p", "vinn", "vrefp", "vrefm"):
                extra.append(link(net))
        crossings = [pair for pair in CROSSINGS if pair[0] in needs or pair[1] in needs]
        if ("ap", "an") in crossings:
            extra.append(("ap", AP_X, "m4", None))
        row.segment(row.cursor - SEGMENT_END, -0.15, "vdd", axis=True)
        y = finish(row, f"left{index}", extra, crossings)
        bands[-1] = bands[-1] + (crossings,)

    # met4 lines: grid ends first, then the vias on each band's track
    sources = {("sump", SUMP_X): ends["sump"][1], ("cmc", CMC_X): ends["cmc"][1],
               ("fbp", FBP_X): ends["fbp"][1], ("rtp", RTP_X): ends["rtp"][1],
               ("rbp", RBP_X): ends["rbp"][1], ("vss", RING_X): ends["ring"][1],
               ("rtp2", RTP2_X): ends["rtp2"][1], ("rbp2", RBP2_X): ends["rbp2"][1]}
    for column, (net, x, y_end) in tops.items():
        sources[(net, x)] = y_end
    for net, (x, y_end) in plates.items():
        sources[(net, x)] = y_end
    for key, y_end in sources.items():
        lines.setdefault(key, []).append(y_end)
    for name, track_y, spans, pins, *rest in bands:
        for net, x, kind, _ in pins:
            if kind == "m4":
                lines.setdefault((net, x), []).append(track_y[net])
    used = {}
    for (net, x), ys in lines.items():
        key = round(x, 3)
        if key in used and used[key] != net:
            raise SystemExit(f"met4 line at x = {x} holds {used[key]} and {net}")
        used[key] = net
        d.box("met4", x - M4_WIDTH / 2, min(ys) - 0.2, x + M4_WIDTH / 2, max(ys) + 0.2)

    # ports, labelled once in the p half
    labels = {}
    for name, track_y, spans, pins, *rest in bands:
        for net in track_y:
            if net not in labels:
                labels[net] = (spans[net][0], track_y[net])

    d.one_side = one_side
    d.mirror()

    # axis: reset switch across the outputs, crossings
    # The ends of the reset switch leave downwards to the OTA channel and
    # its gates upwards, and rst rises on the axis between them, so that rst
    # and rstb couple about equally into ap and an.
    axis_row.cursor = AXIS_ORIGIN - SLOT_MARGIN + tgate_width()
    axis_row.pins = []
    axis_row.tgate("ap", "an", "rst", "rstb")
    tracks = {band[0]: band[1] for band in bands}
    ota_tracks, switch_tracks = tracks["ota"], tracks["switch"]
    ends = {}
    for net, x, kind, y_pin in axis_row.pins:
        if net in ("ap", "an"):
            ends[(net, x)] = max(ends.get((net, x), y_pin), y_pin)
            continue
        if net == "rst":
            y_jog = axis_row.y_ndiff + SWITCH_N["w"] + 2.2
            d.box("met2", x - STUB_WIDTH / 2, y_pin - 0.16, x + STUB_WIDTH / 2, y_jog + 0.16)
            d.via1(x, y_jog)
            d.box("met1", 0.0, y_jog - 0.14, x, y_jog + 0.14)
            d.via1(0.0, y_jog)
            x, y_pin = 0.0, y_jog
        y = switch_tracks[net]
        d.box("met2", x - STUB_WIDTH / 2, y_pin - 0.16, x + STUB_WIDTH / 2, y + 0.185)
        d.square("via2", x, y, 0.1)
    for (net, x), y_pin in ends.items():
        y = ota_tracks["ap"]
        d.box("met2", x - STUB_WIDTH / 2, y - 0.185, x + STUB_WIDTH / 2, y_pin + 0.16)
        d.square("via2", x, y, 0.1)
    for band in bands:
        if band[0].startswith("left"):
            for first, second in band[4]:
                cross(d, band[1][first], band[1][second])

    ports = set(PORT_LIST)
    placed = set()
    for net, (x, y) in labels.items():
        for name, x_label in ((net, x), (twin(net), -x)):
            if name in ports and name not in placed:
                d.text(name, x_label, y)
                placed.add(name)
    missing = [net for net in PORT_LIST if net not in labels and twin(net) not in labels]
    if missing:
        raise SystemExit("ports with no pin: " + " ".join(missing))
    d.write(path)
    box = d.cell.bbox()
    print(f"csd_int2_core: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/csd_int2_core.gds")
