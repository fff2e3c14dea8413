#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# csd_int2_core.py  layout of the shared second integrator core
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

SWITCH_N     = dict(w=0.8,   l=0.25, nf=1,  lvt=True)
SWITCH_P     = dict(w=1.6,   l=0.5,  nf=1,  lvt=True)

OTA_TAIL     = dict(w=9.6,   l=6.0,  nf=24, lvt=False)
OTA_TAILC    = dict(w=9.6,   l=2.0,  nf=16, lvt=False)
OTA_INPUT    = dict(w=6.0,   l=0.8,  nf=2,  lvt=True)
OTA_SINK     = dict(w=4.0,   l=16.0, nf=1,  lvt=False)
OTA_CMFB     = dict(w=1.25,  l=4.0,  nf=1,  lvt=False)
OTA_NCASC    = dict(w=6.4,   l=2.0,  nf=2,  lvt=False)
OTA_PCASC    = dict(w=6.4,   l=2.0,  nf=4,  lvt=False)
OTA_PSOURCE  = dict(w=9.6,   l=6.0,  nf=4,  lvt=False)

# the input pair, cascodes and sources are split into interleaved units
INPUT_SEGMENTS = 4
PAIR_UNITS     = 2
SINK_UNITS     = 3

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

SD          = 0.34     # source or drain strip between gates
CONTACT     = 0.17
GATE_PAD_DX = 0.5      # gate contact beyond the diffusion
STUB_WIDTH  = 0.28     # met2 stubs
M4_WIDTH    = 0.4      # met4 stubs
TRACK_WIDTH = 0.4      # met3 channel tracks
TRACK_PITCH = 1.2
TRACK_GAP   = 0.8      # between runs that share a track
STUB_SPACE  = 0.45     # least distance between stub centres
CAP_ENCLOSE = 0.5
CAP_STUB    = 0.8      # met4 stub pitch beside a cap column
CAP_ROW     = 8.0
TOP_TAB     = 3.8
LINE_OFFSET = {"p": 0.8, "n": 7.0}   # the n line lies beside the cap
CAP_COLUMN  = 35.0
SWITCH_GAP  = 0.4
SLOT_MARGIN = GATE_PAD_DX + 0.4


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
        self.m2_pins = []
        self.m4_pins = []
        self.m5_pins = []

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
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


def transistor(d, x0, y0, spec, gate_left, d_x=None):
    w, l, nf = spec["w"], spec["l"], spec["nf"]
    length = nf * l + (nf + 1) * SD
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
# Switch row
# ----------------------------------------------------------------------------
# One row of slots, nfets below and pfets above in an n-well band for each
# segment. Every terminal leaves upwards on a met2 stub to the channel, and a
# switch's two devices share the stubs of its two ends.

class Row:

    def __init__(self, d, y0, n_width, p_width):
        self.d = d
        self.y0 = y0
        self.y_ndiff = y0 + 1.3
        self.y_nwell = self.y_ndiff + n_width + 1.16 + 0.4
        self.y_pdiff = self.y_nwell + 1.0
        self.y_ntap = self.y_pdiff + p_width + 1.16 + 0.45
        self.top = self.y_ntap + 0.41 + 0.3
        self.n_width = n_width
        self.p_width = p_width

    def pin(self, net, point):
        self.d.m2_pins.append((net, point[0], point[1]))

    def segment(self, x_start, x_end, well_net):
        d, y0 = self.d, self.y0
        d.box("nwell", x_start - 0.4, self.y_nwell, x_end + 0.4, self.top)
        d.box("nsdm", x_start, self.y_ndiff - 0.125, x_end, self.y_ndiff + self.n_width + 0.125)
        d.box("psdm", x_start, self.y_pdiff - 0.125, x_end, self.y_pdiff + self.p_width + 0.125)

        # substrate and well taps
        for y_tap, implant in ((y0, "psdm"), (self.y_ntap, "nsdm")):
            d.box("tap", x_start, y_tap, x_end, y_tap + 0.41)
            d.box(implant, x_start - 0.125, y_tap - 0.125, x_end + 0.125, y_tap + 0.535)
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

    def tgate(self, x, a, b, en, enb, n_spec=None, p_spec=None):
        n_spec = n_spec or SWITCH_N
        p_spec = p_spec or SWITCH_P
        origin = x + SLOT_MARGIN
        b_x = origin + SD / 2 + max(n_spec["l"], p_spec["l"]) + SD
        n = transistor(self.d, origin, self.y_ndiff, n_spec, True, d_x=b_x)
        p = transistor(self.d, origin, self.y_pdiff, p_spec, False, d_x=b_x)
        self.pin(a, n["s"])
        self.pin(a, p["s"])
        self.pin(b, n["d"])
        self.pin(b, p["d"])
        self.pin(en, n["g"])
        self.pin(enb, p["g"])
        return origin + max(n["length"], p["length"]) + SLOT_MARGIN + SWITCH_GAP

    def device(self, x, kind, spec, s, d_net, g):
        y = self.y_ndiff if kind == "n" else self.y_pdiff
        gate_left = kind == "n"
        origin = x + (SLOT_MARGIN if gate_left else 0.3)
        t = transistor(self.d, origin, y, spec, gate_left)
        self.pin(s, t["s"])
        self.pin(d_net, t["d"])
        self.pin(g, t["g"])
        return origin + t["length"] + (0.3 if gate_left else SLOT_MARGIN) + SWITCH_GAP


# ----------------------------------------------------------------------------
# Unit capacitor
# ----------------------------------------------------------------------------
# A unit's bottom plate leaves on a met4 stub in the gap to its left, with a
# grounded stub beside it, because thick met4 couples several fF into a
# floating plate over a column's height. The top plates of a column join on
# two met5 lines, one for each side. Dummies leave on met4 tabs nearest the
# cap, lowest row first, so that no tab crosses another stub.

def stub_x(cx, index):
    return cx - CAP_ENCLOSE - 2.0 - index * CAP_STUB


def shields(d, cx, slots, y_top):
    d.m4_pins.append(("vss", stub_x(cx, slots), y_top))
    for slot in range(slots):
        d.m4_pins.append(("vss", stub_x(cx, slots + 2 + 2 * slot), y_top))


def unit_cap(d, cx, cy, top, bottom, slot, slots, line=None):
    size = UNIT_CAP
    d.box("met3", cx - CAP_ENCLOSE, cy - CAP_ENCLOSE, cx + size + CAP_ENCLOSE, cy + size + CAP_ENCLOSE)
    d.box("capm", cx, cy, cx + size, cy + size)
    d.box("met4", cx + 0.1, cy + 0.1, cx + size - 0.1, cy + size - 0.1)
    v = 0.3
    while v + 0.2 <= size - 0.3 + 1e-6:
        u = 0.3
        while u + 0.2 <= size - 0.3 + 1e-6:
            d.box("via3", cx + u, cy + v, cx + u + 0.2, cy + v + 0.2)
            u += 0.4
        v += 0.4

    # bottom plate, met3 tab and via3
    x_bottom = stub_x(cx, slots + 1 + 2 * slot)
    y_bottom = cy + 0.8
    d.box("met3", x_bottom - 0.2, y_bottom - 0.2, cx - CAP_ENCLOSE, y_bottom + 0.2)
    d.square("via3", x_bottom, y_bottom, 0.1)
    d.square("met4", x_bottom, y_bottom, 0.2)
    d.m4_pins.append((bottom, x_bottom, y_bottom))

    # top plate, by via4 to its column's met5 line, or by a met4 tab
    if line is not None:
        x_line = cx + LINE_OFFSET[line]
        if x_line > cx + size:
            d.box("met4", cx + size - 0.1, cy + size / 2 - 0.6, x_line + 0.6, cy + size / 2 + 0.6)
        d.square("via4", x_line, cy + size / 2, 0.4)
        d.m5_pins.append((top, x_line, cy + size / 2))
        return
    x_top = stub_x(cx, slot)
    y_top = cy + TOP_TAB
    d.box("met4", x_top - 0.2, y_top - 0.2, cx + 0.1, y_top + 0.2)
    d.m4_pins.append((top, x_top, y_top))


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

def channel(d, y_bottom, ports, quiet):
    pins = [(net, x, y, "m2") for net, x, y in d.m2_pins]
    pins += [(net, x, y, "m4") for net, x, y in d.m4_pins]
    pins += [(net, x, y, "m5") for net, x, y in d.m5_pins]

    # one stub per column
    columns = {}
    for net, x, y, layer in pins:
        key = (layer, round(x, 3))
        if key in columns and columns[key][0] != net:
            raise SystemExit(f"stub at x = {x} on {layer} holds {columns[key][0]} and {net}")
        columns.setdefault(key, [net, []])[1].append(y)
    for layer, limit in (("m2", STUB_SPACE), ("m4", 0.7), ("m5", 3.195)):
        xs = sorted(x for (kind, x) in columns if kind == layer)
        for left, right in zip(xs, xs[1:]):
            if right - left < limit:
                raise SystemExit(f"{layer} stubs at {left} and {right} are too close")

    # runs packed onto tracks
    spans = {}
    for net, x, _, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    track_ends = []
    track_of = {}
    for net in sorted(spans, key=lambda n: spans[n]):
        if net in quiet:
            continue
        low, high = spans[net]
        for index, end in enumerate(track_ends):
            if low - end >= TRACK_GAP + TRACK_WIDTH:
                break
        else:
            index = len(track_ends)
            track_ends.append(None)
        track_ends[index] = high
        track_of[net] = index

    # summing nodes, plates and outputs on their own tracks, each between
    # two grounded shield tracks
    shield_tracks = []
    for net in sorted(quiet, key=lambda n: spans[n]):
        shield_tracks.append(len(track_ends))
        track_of[net] = len(track_ends) + 1
        track_ends += [None, None]
    shield_tracks.append(len(track_ends))
    track_ends.append(None)

    def index_y(index):
        return y_bottom + 0.5 + index * TRACK_PITCH

    def track_y(net):
        return index_y(track_of[net])

    # shields, tied by via3 to the grounded met4 stubs that cross them
    shield_low = min(spans[net][0] for net in quiet) - 0.3
    shield_high = max(spans[net][1] for net in quiet) + 0.3
    ties = [x for (layer, x), (net, _) in columns.items()
            if layer == "m4" and net == "vss" and shield_low <= x <= shield_high]
    if not ties:
        raise SystemExit("no grounded met4 stub crosses the shield tracks")
    for index in shield_tracks:
        y = index_y(index)
        d.box("met3", shield_low, y - TRACK_WIDTH / 2, shield_high, y + TRACK_WIDTH / 2)
        for x in ties:
            d.square("via3", x, y, 0.1)

    for net, (low, high) in spans.items():
        y = track_y(net)
        d.box("met3", low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)
        if net in ports:
            d.text(net, low, y)

    # stubs and vias
    for (layer, x), (net, ys) in columns.items():
        y = track_y(net)
        if layer == "m2":
            d.box("met2", x - STUB_WIDTH / 2, min(ys) - 0.16, x + STUB_WIDTH / 2, y + 0.185)
            d.square("via2", x, y, 0.1)
        elif layer == "m4":
            d.box("met4", x - M4_WIDTH / 2, y - 0.2, x + M4_WIDTH / 2, max(ys))
            d.square("via3", x, y, 0.1)
        else:
            d.box("met5", x - 0.8, y - 0.8, x + 0.8, max(ys) + 0.8)
            d.square("via4", x, y, 0.4)
            d.square("met4", x, y, 0.6)
            d.square("via3", x, y, 0.1)

    missing = [net for net in ports if net not in spans]
    if missing:
        raise SystemExit("ports with no pin: " + " ".join(missing))
    return y_bottom + 1.0 + len(track_ends) * TRACK_PITCH


# ----------------------------------------------------------------------------
# Core netlist
# ----------------------------------------------------------------------------

ARRAYS = ["int", "x1", "in", "z1", "za", "zb"]
COLUMN_ARRAYS = ARRAYS + ARRAYS[::-1]
GRID_ROWS = 8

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

# names of the DAC switch controls of each array
CONTROL_PREFIX = {"in": "dac", "z1": "z1", "za": "za", "zb": "zb"}

# the reference a p-side unit takes when its select bit is set
SELECTED_REFERENCE = {"in": "vrefm", "z1": "vrefp", "za": "vrefm", "zb": "vrefm"}

PORTS = (
    "x1p x1n vinp vinn ap an fbp fbn sump sumn cmc "
    "vrefp vrefm vcm vcmi vbn vbnc vbp vbpc "
    "phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db rst rstb "
    "phi2_par phi2_par_b phi2d_par phi2d_par_b phi1_npar phi1_npar_b "
    "phi2_npar phi2_npar_b phi2d_npar phi2d_npar_b phi1_par phi1_par_b"
).split()
for prefix in CONTROL_PREFIX.values():
    for group in ("sel", "sel_b", "unsel", "unsel_b"):
        PORTS += [f"{prefix}_{group}{k}" for k in range(8)]
PORTS += ["vdd", "vss"]


def unit_nets(array, side, k):
    if array == "int":
        return ("sump", "fbp") if side == "p" else ("sumn", "fbn")
    return f"{array}_top{side}", f"{array}_{side}{k}"


def grid_units():
    units = []
    for column, array in enumerate(COLUMN_ARRAYS):
        base = 0 if column < len(ARRAYS) else 4
        count = {"p": 0, "n": 0}
        for row in range(GRID_ROWS):
            side = "p" if (row + column) % 2 == 0 else "n"
            k = base + count[side]
            count[side] += 1
            units.append((column, row, array, side, k))
    return units


def left_switches(array, side, k):
    plate = f"{array}_{side}{k}"
    source = SAMPLE[array][0 if side == "p" else 1]
    phase = SAMPLE[array][2]
    switches = [(source, plate, phase, complement(phase))]
    if array == "x1":
        switches.append(("vcm", plate, "phi1d", "phi1db"))
        return switches
    selected = SELECTED_REFERENCE[array]
    if side == "n":
        selected = "vrefp" if selected == "vrefm" else "vrefm"
    for reference in ("vrefp", "vrefm"):
        group = "sel" if reference == selected else "unsel"
        prefix = CONTROL_PREFIX[array]
        switches.append((reference, plate, f"{prefix}_{group}{k}", f"{prefix}_{group}_b{k}"))
    return switches


def right_switches():
    switches = []
    for array in ("x1", "in", "z1", "za", "zb"):
        sample, transfer = RIGHT_PLATE[array]
        for side, summing in (("p", "sump"), ("n", "sumn")):
            top = f"{array}_top{side}"
            switches.append(("vcmi", top, sample, complement(sample)))
            switches.append((summing, top, transfer, complement(transfer)))
    return switches


def complement(phase):
    return phase + ("_b" if "par" in phase else "b")


RESET_SWITCHES = [
    ("sump", "vcmi", "rst", "rstb"),
    ("sumn", "vcmi", "rst", "rstb"),
    ("ap", "an", "rst", "rstb"),
]

CMFB_SWITCHES = [
    ("rtp", "vcm", "phi1", "phi1b"),
    ("rbp", "vbn", "phi1", "phi1b"),
    ("rtn", "vcm", "phi1", "phi1b"),
    ("rbn", "vbn", "phi1", "phi1b"),
    ("rtp", "fbp", "phi2", "phi2b"),
    ("rbp", "cmc", "phi2", "phi2b"),
    ("rtn", "fbn", "phi2", "phi2b"),
    ("rbn", "cmc", "phi2", "phi2b"),
]

CMFB_CAPS = [("fbp", "cmc"), ("fbn", "cmc"), ("rtp", "rbp"), ("rtn", "rbn")]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def abba(first, second, units):
    order = []
    for i in range(units):
        order += [first, second] if i % 2 == 0 else [second, first]
    return order


def build(path, channel_height):
    d = Drawing("csd_int2_core")
    n_width = max(SWITCH_N["w"], OTA_SINK["w"], OTA_NCASC["w"])
    p_width = max(SWITCH_P["w"], OTA_TAIL["w"], OTA_TAILC["w"], OTA_INPUT["w"], OTA_PCASC["w"], OTA_PSOURCE["w"])
    row = Row(d, 0.0, n_width, p_width)

    units = grid_units()
    left_half = [u for u in units if u[0] < len(ARRAYS) and u[2] != "int"]
    right_half = [u for u in units if u[0] >= len(ARRAYS) and u[2] != "int"]

    def place_switches(x, switch_list):
        for a, b, en, enb in switch_list:
            x = row.tgate(x, a, b, en, enb)
        return x

    def place_units(x, unit_list):
        for column, grid_row, array, side, k in sorted(unit_list):
            x = place_switches(x, left_switches(array, side, k))
        return x

    # switches of the left half and of the right plates
    x = place_units(1.6, left_half)
    middle_start = x
    x = place_switches(x, right_switches() + RESET_SWITCHES)
    row.segment(0.0, x, "vdd")

    # input pair in its own well, tied to the tail
    start = x + 3.0
    x = start + 1.6
    for side in abba("p", "n", INPUT_SEGMENTS):
        drain, gate = ("foldp", "sump") if side == "p" else ("foldn", "sumn")
        x = row.device(x, "p", OTA_INPUT, "tail", drain, gate)
    row.segment(start, x, "tail")
    middle_end = x

    # switches of the right half and of the CMFB, then the OTA devices at the
    # bias densities
    start = x + 3.0
    x = place_units(start + 1.6, right_half)
    cmfb_x = x
    x = place_switches(x, CMFB_SWITCHES)
    x = row.device(x, "p", OTA_TAIL, "vdd", "tailc", "vbp")
    x = row.device(x, "p", OTA_TAILC, "tailc", "tail", "vbpc")
    for side in abba("p", "n", PAIR_UNITS):
        x = row.device(x, "p", OTA_PSOURCE, "vdd", f"top{side}", "vbp")
    for side in abba("p", "n", PAIR_UNITS):
        x = row.device(x, "p", OTA_PCASC, f"top{side}", "a" + side, "vbpc")
    for side in abba("p", "n", PAIR_UNITS):
        x = row.device(x, "n", OTA_NCASC, f"fold{side}", "a" + side, "vbnc")
    for side in abba("p", "n", SINK_UNITS):
        x = row.device(x, "n", OTA_SINK, "vss", f"fold{side}", "vbn")
    for side in "pn":
        x = row.device(x, "n", OTA_CMFB, "vss", f"fold{side}", "cmc")
    row.segment(start, x, "vdd")

    # capacitor grid above the channel
    y_channel = row.top + 0.5
    y_grid = y_channel + channel_height + 1.5
    columns = len(COLUMN_ARRAYS) + 2
    x_grid = (middle_start + middle_end) / 2 - columns * CAP_COLUMN / 2
    for column in range(columns):
        for grid_row in range(GRID_ROWS + 2):
            cx = x_grid + (column + 1) * CAP_COLUMN - UNIT_CAP - 1.5
            cy = y_grid + grid_row * CAP_ROW
            dummy = column in (0, columns - 1) or grid_row in (0, GRID_ROWS + 1)
            if dummy:
                unit_cap(d, cx, cy, "vss", "vss", grid_row, GRID_ROWS + 2)
        shields(d, cx, GRID_ROWS + 2, y_grid + (GRID_ROWS + 2) * CAP_ROW)
    for column, grid_row, array, side, k in units:
        cx = x_grid + (column + 2) * CAP_COLUMN - UNIT_CAP - 1.5
        cy = y_grid + (grid_row + 1) * CAP_ROW
        top, bottom = unit_nets(array, side, k)
        unit_cap(d, cx, cy, top, bottom, grid_row + 1, GRID_ROWS + 2, side)

    # CMFB capacitors beside the grid
    cmfb_x = max(cmfb_x, x_grid + (columns + 1) * CAP_COLUMN)
    for index, (top, bottom) in enumerate(CMFB_CAPS):
        cx = cmfb_x + (index % 2 + 1) * CAP_COLUMN - UNIT_CAP - 1.5
        cy = y_grid + (index // 2) * CAP_ROW
        unit_cap(d, cx, cy, top, bottom, index // 2, 2)
        if index < 2:
            shields(d, cx, 2, y_grid + 2 * CAP_ROW)

    quiet = ["sump", "sumn", "fbp", "fbn", "ap", "an"]
    quiet += [f"{array}_top{side}" for array in ARRAYS[1:] for side in "pn"]
    quiet += [f"{array}_{side}{k}" for array in ("za", "zb") for side in "pn" for k in range(8)]
    height = channel(d, y_channel, PORTS, quiet) - y_channel
    if height <= channel_height:
        d.write(path)
    return height


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/csd_int2_core.gds"

    # the channel height follows from the runs, so draw twice
    height = build(path, 1000.0)
    build(path, height)
