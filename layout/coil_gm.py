# ==============================================================================
# coil_gm.py    layout of the coil transconductor, GDS and PNG
# ==============================================================================

# Run from the project root with the kit's PCells loaded:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/coil_gm.py
# It writes build/layout/coil_gm.gds and layout/coil_gm.png.

import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/coil_gm.gds"
PNG = "layout/coil_gm.png"
PORTS = ["vdd", "vss", "ibias", "vcm", "coil_p", "coil_n", "voh_p", "voh_n"]

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Metal3.pin": (30, 2), "NWell": (31, 0),
          "ThickGateOx": (44, 0)}

CUT = 0.19          # Via1 and Via2
PAD = 0.29          # metal around a cut
TRACK = 0.40        # Metal2 track width
TRACK_PITCH = 0.90
SPINE = 0.50        # Metal3 spine width
SPINE_PITCH = 1.20
STUB = 0.29         # Metal1 stub width
ROW_SPACE = 4.0
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("coil_gm")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def snap(value):
    return round(value / GRID) * GRID


def box(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def shapes_of(cell, name):
    found = []
    shapes = cell.begin_shapes_rec(layer[name])
    while not shapes.at_end():
        found.append(shapes.shape().dbox.transformed(shapes.dtrans()))
        shapes.next()
    return found


# ------------------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------------------

class Element:
    """One PCell placed in a row, with its terminals on the row's two sides."""

    def __init__(self, cell, width, height, terminals, kind):
        self.cell = cell
        self.width = width
        self.height = height
        self.terminals = terminals    # (x, y, side, net), x from the element's left
        self.kind = kind
        self.gate = None
        self.offset = 0.0


def mos(kind, finger, length, fingers, source, drain, gate):
    """Transistor of equal fingers; even strips are source, odd ones drain."""
    name = "nmosHV" if kind == "n" else "pmosHV"
    cell = pcell(name, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    strips = sorted(shapes_of(cell, "Metal1"), key=lambda strip: strip.left)
    poly = sorted(shapes_of(cell, "GatPoly"), key=lambda finger_box: finger_box.left)
    left = strips[0].left
    terminals = [((strip.left + strip.right) / 2 - left, 0.0, "bottom",
                  source if index % 2 == 0 else drain) for index, strip in enumerate(strips)]
    width = strips[-1].right - left
    element = Element(cell, width, finger, terminals, kind)
    element.offset = -left
    element.gate = (poly[0].left - left, poly[-1].right - left,
                    [(finger_box.left + finger_box.right) / 2 - left for finger_box in poly], gate)
    element.terminals.append((width / 2, finger + 0.38, "top", gate))
    element.height = finger + 0.58
    return element


def resistor(width, length, bottom, top_net):
    cell = pcell("rppd", w=f"{width:.3f}u", l=f"{length:.3f}u")
    element = Element(cell, width, length + 0.43,
                      [(width / 2, -0.28, "bottom", bottom),
                       (width / 2, length + 0.28, "top", top_net)], "r")
    return element


def tap(kind, height, net):
    cell = pcell("ptap1" if kind == "p" else "ntap1", w="1u", l=f"{height:.3f}u")
    return Element(cell, 1.0, height, [(0.5, 0.4, "bottom", net)], "tap" + kind)


def chain(width, lengths, first, last, name):
    """Series rppd segments, both ends at the bottom for an even count."""
    nodes = [first] + [f"{name}.{index}" for index in range(1, len(lengths))] + [last]
    segments = []
    for index, length in enumerate(lengths):
        low, high = nodes[index], nodes[index + 1]
        if index % 2:
            low, high = high, low
        segments.append(resistor(width, length, low, high))
    return segments


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class Row:
    def __init__(self, name, gap=1.0):
        self.name = name
        self.gap = gap
        self.items = []    # (element, gap before, well)

    def add(self, element, well=None, gap=None):
        self.items.append((element, self.gap if gap is None else gap, well))
        return self

    def arrange(self):
        """x of every element, and the terminals relative to the row."""
        x = 0.0
        self.placed = []
        for element, gap, well in self.items:
            if self.placed:
                x = round(x + gap, 2)
            self.placed.append((element, x, well))
            x += element.width
        self.width = x
        self.height = max(element.height for element, x0, well in self.placed)
        self.terminals = [(x0 + dx, dy, side, net)
                          for element, x0, well in self.placed
                          for dx, dy, side, net in element.terminals]


# LU.b allows 20 um from any N+ active to a substrate tie; the same reach
# serves the pmos rows' well ties
def with_taps(elements, kind, net, height, reach=16.0, well=None):
    """Taps at both ends and wherever the run since the last one passes reach."""
    row = []
    run = reach
    for element in elements:
        if run + element.width > reach:
            row.append(tap(kind, height, net))
            run = 0.0
        row.append(element)
        run += element.width + 1.0
    row.append(tap(kind, height, net))
    return [(element, well) for element in row]


def draw(row, y):
    for element, x0, well in row.placed:
        top.insert(db.DCellInstArray(element.cell.cell_index(), db.DTrans(x0 + element.offset, y)))

    # gate bars
    for element, x0, well in row.placed:
        if element.gate is None:
            continue
        left, right, centres, net = element.gate
        finger = element.height - 0.58
        box("GatPoly", x0 + left, y + finger + 0.17, x0 + right, y + finger + 0.58)
        for centre in centres:
            square("Cont", x0 + centre, y + finger + 0.38, 0.16)
        box("Metal1", x0 + left, y + finger + 0.25, x0 + right, y + finger + 0.51)

    # wells and thick oxide
    wells = {}
    for element, x0, well in row.placed:
        if well is not None:
            wells.setdefault(well, []).append((x0, x0 + element.width, element.height))
    for parts in wells.values():
        box("NWell", min(part[0] for part in parts) - 0.7, y - 0.7,
            max(part[1] for part in parts) + 0.7, y + max(part[2] for part in parts) + 0.7)
    if any(element.kind in "np" for element, x0, well in row.placed):
        left = min(x0 for element, x0, well in row.placed)
        right = max(x0 + element.width for element, x0, well in row.placed)
        box("ThickGateOx", left - 0.6, y - 0.6, right + 0.6, y + row.height + 0.6)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def via1(x, y):
    square("Metal1", x, y, PAD)
    square("Via1", x, y, CUT)


def via2(x, y):
    square("Metal2", x, y, PAD)
    square("Via2", x, y, CUT)
    square("Metal3", x, y, PAD)


def assign_tracks(spans):
    """Left-edge assignment of {net: (x0, x1)} spans; returns {net: track} and the count."""
    ends, index_of = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + 0.6 < x0:
                ends[index] = x1
                index_of[net] = index
                break
        else:
            index_of[net] = len(ends)
            ends.append(x1)
    return index_of, len(ends)


# Every terminal drops a Metal1 stub to its net's Metal2 track beside the row.
# A net that leaves its band runs its track out to its own Metal3 spine in the
# channel at the right, where the spines of all rows meet.
def wire(rows):
    """Metal2 tracks above and below each row, Metal3 spines at the right."""
    for row in rows:
        row.arrange()

    # rows flush right against the channel, to keep the tracks short
    widest = max(row.width for row in rows)
    for row in rows:
        shift = widest - row.width
        row.placed = [(element, x0 + shift, well) for element, x0, well in row.placed]
        row.terminals = [(x + shift, dy, side, net) for x, dy, side, net in row.terminals]

    bands = {}
    for row in rows:
        for x, dy, side, net in row.terminals:
            bands.setdefault((row.name, side), {}).setdefault(net, []).append(x)
    seen = {}
    for (row_name, side), nets in bands.items():
        for net in nets:
            seen.setdefault(net, set()).add((row_name, side))
    spines = sorted((net for net, places in seen.items() if len(places) > 1 or net in PORTS),
                    key=lambda net: (net not in PORTS, PORTS.index(net) if net in PORTS else net))
    single = [net for net, places in seen.items()
              if net not in spines and sum(len(bands[place][net]) for place in places) < 2]
    if single:
        raise SystemExit(f"nets with one terminal: {single}")
    channel = widest + 3.0
    spine_x = {net: channel + index * SPINE_PITCH for index, net in enumerate(spines)}

    track_y, reach = {}, {}
    y = 0.0
    for row in rows:
        layout_bands = {}
        for side in ("bottom", "top"):
            nets = bands.get((row.name, side), {})
            spans = {}
            for net, xs in nets.items():
                right = spine_x[net] + 0.3 if net in spine_x else max(xs) + 0.3
                spans[net] = (min(xs) - 0.3, right)
            layout_bands[side] = (spans, *assign_tracks(spans))
        spans, index_of, count = layout_bands["bottom"]
        base = round(y + 0.6 + count * TRACK_PITCH + 0.7, 2)
        for net, index in index_of.items():
            track_y[(row.name, "bottom", net)] = base - 1.3 - index * TRACK_PITCH
        draw(row, base)
        spans_top, index_top, count_top = layout_bands["top"]
        for net, index in index_top.items():
            track_y[(row.name, "top", net)] = base + row.height + 1.3 + index * TRACK_PITCH
        for side, (spans_side, index_side, count_side) in layout_bands.items():
            for net, (x0, x1) in spans_side.items():
                ty = track_y[(row.name, side, net)]
                box("Metal2", x0, ty - TRACK / 2, x1, ty + TRACK / 2)
                if net in spine_x:
                    via2(spine_x[net], ty)
                    low, high = reach.get(net, (ty, ty))
                    reach[net] = (min(low, ty), max(high, ty))
        for x, dy, side, net in row.terminals:
            ty = track_y[(row.name, side, net)]
            box("Metal1", x - STUB / 2, base + dy, x + STUB / 2, ty)
            via1(x, ty)
        y = round(base + row.height + 1.3 + count_top * TRACK_PITCH + ROW_SPACE, 2)

    # spines and port labels
    for net, x in spine_x.items():
        low, high = reach[net]
        box("Metal3", x - SPINE / 2, low - 0.3, x + SPINE / 2, high + 0.3)
        if net in PORTS:
            box("Metal3.pin", x - SPINE / 2, high - 0.3, x + SPINE / 2, high + 0.3)
            top.shapes(layer["Metal3.pin"]).insert(db.DText(net, db.DTrans(x, high)))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def units(devices, order):
    return [mos(*devices[name]) for name in order]


def mirrored(left, centre=()):
    return list(left) + list(centre) + list(reversed(left))


def row_of(name, items, gap=1.0):
    row = Row(name, gap)
    for element, well in items:
        row.add(element, well)
    return row


# pmos L 10 um mirror from ptail: tails, bias diode, cascode loads
TAIL = {"MT1": ("p", 20, 10, 2, "vdd", "s1", "ptail"),
        "MT2": ("p", 20, 10, 2, "vdd", "s2", "ptail"),
        "MPB": ("p", 20, 10, 2, "vdd", "ptail", "ptail"),
        "MLN1": ("p", 20, 10, 2, "vdd", "gn1", "ptail"),
        "MLN2": ("p", 20, 10, 2, "vdd", "gn2", "ptail"),
        "dummy": ("p", 20, 10, 2, "vdd", "vdd", "vdd")}
tail_order = ["MT1", "MT2", "MT1", "MT2", "MT1", "MPB", "MLN1", "MT2", "MT1", "MT2", "MT1", "MT2"]
# The upper row is the lower one reversed, so both tails and MPB share one
# centroid in two dimensions, and the two cascode loads sit symmetric about it.
tail_lower = ["dummy"] + tail_order + ["dummy"]
tail_upper = [{"MLN1": "MLN2"}.get(name, name) for name in reversed(tail_lower)]

# input pair, one well per group with the bulk at the source
PAIR = {"A": ("p", 10, 2, 10, "s1", "d1", "coil_p"),
        "B": ("p", 10, 2, 10, "s2", "d2", "coil_n"),
        "dummy": ("p", 10, 2, 2, "vdd", "vdd", "vdd")}
WELL_NET = {"A": "s1", "B": "s2", "dummy": "vdd"}


def pair_row():
    row = Row("pair")
    groups = [["dummy"], ["A"], ["B", "B"], ["A", "A"], ["B", "B"], ["A"], ["dummy"]]
    for number, group in enumerate(groups):
        well = f"pair{number}"
        net = WELL_NET[group[0]]
        row.add(tap("n", 10, net), well, gap=3.0)
        for name in group:
            row.add(mos(*PAIR[name]), well)
            row.add(tap("n", 10, net), well)
    return row


def nmos_mirror(side):
    devices = {"MD": ("n", 10, 4, 1, f"nd{side}", f"d{side}", f"d{side}"),
               "MS": ("n", 10, 4, 1, f"ns{side}", f"x{side}", f"d{side}"),
               "MN": ("n", 10, 4, 1, f"nt{side}", f"p{side}", f"d{side}"),
               "dummy": ("n", 10, 4, 1, "vss", "vss", "vss")}
    left = ["MS", "MD", "MN", "MS", "MD", "MN", "MS", "MD", "MN", "MS"]
    order = ["dummy"] + mirrored(left) + ["dummy"]
    return row_of(f"nmirror{side}", with_taps(units(devices, order), "p", "vss", 10))


def pmos_mirror(side):
    devices = {"MP": ("p", 10, 2, 1, f"ps{side}", f"p{side}", f"p{side}"),
               "MO": ("p", 10, 2, 1, f"po{side}", f"y{side}", f"p{side}"),
               "dummy": ("p", 10, 2, 1, "vdd", "vdd", "vdd")}
    left = ["MO", "MP", "MO", "MP", "MO", "MO", "MP", "MO", "MP", "MO"]
    order = ["dummy"] + mirrored(left, ["MP"]) + ["dummy"]
    return row_of(f"pmirror{side}", with_taps(units(devices, order), "n", "vdd", 10, well="vdd"))


def degeneration_rows():
    nmos, pmos = [], []
    for side in (1, 2):
        drain = chain(4, [61.55] * 2, f"nd{side}", "vss", f"rd{side}")
        sense = chain(4, [46.15] * 2, f"ns{side}", "vss", f"rs{side}")
        load = chain(4, [61.55] * 2, f"nt{side}", "vss", f"rn{side}")
        nmos += [drain[0], sense[0], load[0], load[1], sense[1], drain[1]]
        diode = chain(4, [61.55] * 2, f"ps{side}", "vdd", f"rp{side}")
        output = chain(4, [46.15] * 2, f"po{side}", "vdd", f"ro{side}")
        pmos += [diode[0], output[0], output[1], diode[1]]
    return (row_of("nres", [(element, None) for element in nmos]),
            row_of("pres", [(element, None) for element in pmos]))


# R_deg in two interdigitated halves of four segments, 307.68 um in all
def rdeg_row():
    first = chain(2, [38.46] * 4, "s1", "rdeg", "ra")
    second = chain(2, [38.46] * 4, "rdeg", "s2", "rb")
    order = [first[0], second[0], second[1], first[1], first[2], second[2], second[3], first[3]]
    return row_of("rdeg", [(element, None) for element in order])


def input_row():
    segments = chain(0.5, [49.225] * 40, "coil_p", "vcm", "rb1") + \
        chain(0.5, [49.225] * 40, "coil_n", "vcm", "rb2")
    return row_of("rin", [(element, None) for element in segments])


def cascode_rows():
    nmos = {"MCN1": ("n", 10, 1, 4, "x1", "voh_p", "gn1"),
            "MAN1": ("n", 4, 4, 1, "vss", "gn1", "x1"),
            "MAN2": ("n", 4, 4, 1, "vss", "gn2", "x2"),
            "MCN2": ("n", 10, 1, 4, "x2", "voh_n", "gn2")}
    pmos = {"MCP1": ("p", 10, 1, 8, "y1", "voh_n", "gp1"),
            "MAP1": ("p", 8, 4, 1, "vdd", "gp1", "y1"),
            "MAP2": ("p", 8, 4, 1, "vdd", "gp2", "y2"),
            "MCP2": ("p", 10, 1, 8, "y2", "voh_p", "gp2")}
    return (row_of("ncascode", with_taps(units(nmos, list(nmos)), "p", "vss", 10)),
            row_of("pcascode", with_taps(units(pmos, list(pmos)), "n", "vdd", 10, well="vdd")))


def bias_row():
    devices = {"MB0": ("n", 10, 10, 1, "vss", "ibias", "ibias"),
               "MB1": ("n", 10, 10, 1, "vss", "ptail", "ibias"),
               "MLP1": ("n", 10, 10, 1, "vss", "gp1", "ibias"),
               "MLP2": ("n", 10, 10, 1, "vss", "gp2", "ibias"),
               "dummy": ("n", 10, 10, 1, "vss", "vss", "vss")}
    order = ["dummy", "MB0", "MB1", "MLP1", "MLP2", "MB1", "MB0", "dummy"]
    return row_of("bias", with_taps(units(devices, order), "p", "vss", 10, reach=8.0))


# ------------------------------------------------------------------------------
# Floorplan, bottom to top
# ------------------------------------------------------------------------------

nres, pres = degeneration_rows()
ncascode, pcascode = cascode_rows()
tail_rows = [row_of(name, with_taps(units(TAIL, order), "n", "vdd", 20, well="vdd"))
             for name, order in (("tail_lower", tail_lower), ("tail_upper", tail_upper))]
floorplan = [bias_row(), nmos_mirror(1), nmos_mirror(2), nres, ncascode, pcascode, pres,
             pmos_mirror(1), pmos_mirror(2), tail_rows[0], pair_row(), tail_rows[1],
             rdeg_row(), input_row()]
wire(floorplan)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# picture drawn by this script from the GDS just written
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 800)
print(f"wrote {GDS} and {PNG}")
