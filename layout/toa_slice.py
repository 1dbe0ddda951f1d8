import os
import sys

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# DEVICE SIZES
# Type, drain, gate, source, W and L in um, exactly as in the sampler and slice
# schematics, then the number of fingers that share W. MFN is drawn with its source
# and drain swapped, so that CLKE meets no channel net of MUP in their shared column.
DEVICES = {
    "MCN": ("n", "CLKB", "CLK", "VSS", 1.68, 0.15, 2),
    "MCP": ("p", "CLKB", "CLK", "VDDV", 0.42, 0.15, 1),
    "MDN": ("n", "CLKD", "CLKB", "VSS", 0.42, 0.15, 1),
    "MDP": ("p", "CLKD", "CLKB", "VDDV", 1.68, 0.15, 2),
    "MFN": ("n", "VSS", "CLKD", "CLKE", 1.26, 0.15, 2),
    "MFP": ("p", "CLKE", "CLKD", "VDDV", 0.42, 0.15, 1),
    "MTN": ("n", "TAIL", "CLKD", "NFOOT", 0.42, 0.18, 1),
    "MTC": ("n", "NFOOT", "CLK", "VSS", 0.84, 0.15, 1),
    "MIP": ("n", "FP", "INP", "TAIL", 0.42, 0.15, 1),
    "MIN": ("n", "FN", "INN", "TAIL", 0.42, 0.15, 1),
    "MRP": ("p", "FP", "CLK", "PRE", 0.42, 0.15, 1),
    "MRN": ("p", "FN", "CLK", "PRE", 0.42, 0.15, 1),
    "MRH": ("p", "PRE", "CLKD", "VDDV", 0.42, 0.15, 1),
    "MTP": ("p", "PTAIL", "CLKE", "VDDV", 2.52, 0.15, 2),
    "MPP": ("p", "GP", "INP", "PTAIL", 0.64, 0.15, 1),
    "MPN": ("p", "GN", "INN", "PTAIL", 0.64, 0.15, 1),
    "MEP": ("n", "GP", "CLKB", "PFOOT", 0.42, 0.15, 1),
    "MEN": ("n", "GN", "CLKB", "PFOOT", 0.42, 0.15, 1),
    "MEF": ("n", "PFOOT", "CLKE", "VSS", 0.42, 0.15, 1),
    "MUN": ("p", "GN", "FP", "VDDV", 0.55, 0.15, 1),
    "MUP": ("p", "GP", "FN", "VDDV", 0.55, 0.15, 1),
    "MGN": ("p", "OUTN", "GN", "VDDV", 0.84, 0.15, 1),
    "MGP": ("p", "OUTP", "GP", "VDDV", 0.84, 0.15, 1),
    "MXN": ("n", "OUTN", "OUTP", "SN", 0.84, 0.15, 1),
    "MXP": ("n", "OUTP", "OUTN", "SP", 0.84, 0.15, 1),
    "MSN": ("n", "SN", "GN", "VSS", 0.84, 0.15, 1),
    "MSP": ("n", "SP", "GP", "VSS", 0.84, 0.15, 1),
    "MYN": ("p", "OUTN", "OUTP", "VDDV", 0.84, 0.15, 1),
    "MYP": ("p", "OUTP", "OUTN", "VDDV", 0.84, 0.15, 1),
    "MAP1": ("p", "Q", "OUTN", "VDDV", 0.84, 0.15, 1),
    "MAP2": ("p", "Q", "QB", "VDDV", 0.84, 0.15, 1),
    "MAN1": ("n", "Q", "OUTN", "QA", 0.84, 0.15, 1),
    "MAN2": ("n", "QA", "QB", "VSS", 0.84, 0.15, 1),
    "MBP1": ("p", "QB", "OUTP", "VDDV", 0.84, 0.15, 1),
    "MBP2": ("p", "QB", "Q", "VDDV", 0.84, 0.15, 1),
    "MBN1": ("n", "QB", "OUTP", "QC", 0.84, 0.15, 1),
    "MBN2": ("n", "QC", "Q", "VSS", 0.84, 0.15, 1),
    "MN": ("n", "OUT", "IN", "VSS", 1.68, 0.15, 2),
    "MP": ("p", "OUT", "IN", "VDDV", 2.52, 0.15, 2),
    "MSN1": ("n", "STROBEB", "STROBE", "VSS", 0.84, 0.15, 1),
    "MSP1": ("p", "STROBEB", "STROBE", "VDDV", 1.68, 0.15, 2),
    "MSN2": ("n", "CLK", "STROBEB", "VSS", 2.52, 0.15, 3),
    "MSP2": ("p", "CLK", "STROBEB", "VDDV", 5.04, 0.15, 4),
    "MRS": ("n", "TOUT", "LRST", "VSS", 2.52, 0.15, 3),
    "MPX": ("p", "TOUT", "T6", "VDDV", 1.0, 0.15, 1),
    "DN": ("n", "VSS", "VSS", "VSS", 0.84, 0.15, 1),
    "DP": ("p", "VDDV", "VDDV", "VDDV", 0.84, 0.15, 1),
}

# COLUMNS
# Each column holds an NMOS below the channel and a PMOS above it, most of them
# pairs that share their gate net. The input pairs sit side by side in one
# orientation between an end dummy and the tap inverter (MN, MP).
SAMPLER_COLUMNS = [
    ("DN", "DP"), ("MIN", "MPN"), ("MIP", "MPP"), ("MN", "MP"), ("MN", "MP"), ("MTC", "MRP"),
    ("MTN", "MRH"), ("MCN", "MRN"), ("MCN", "MCP"), (None, "MUN"), ("MFN", "MUP"), ("MEP", "MTP"),
    ("MEN", "MTP"), ("MEF", None), ("MDN", "MDP"), (None, "MDP"), ("MFN", "MFP"), ("MSN", "MGN"),
    ("MXN", "MYN"), ("MXP", "MYP"), ("MSP", "MGP"), ("MAN1", "MAP1"), ("MBN1", "MBP1"), ("MAN2", "MAP2"),
    ("MBN2", "MBP2"), ("DN", "DP"),
]
# The buffer row also holds the line-reset clamp on TOUT, three fingers next to the TOUT column,
# and a third PMOS finger of tap 7 that makes up for the clamp's load on TOUT.
BUFFER_COLUMNS = [(None, None)] * 2 + [("MRS", None), ("MRS", "MPX"), ("MRS", None)] + [(None, None)] * 3 + [
    ("MSN1", "MSP1"), (None, "MSP1"), ("MSN2", "MSP2"), ("MSN2", "MSP2"), ("MSN2", "MSP2"), (None, "MSP2"),
]

# CHANNEL
# Nets on each met1 level, from the NMOS side up. Where an NMOS and a PMOS
# terminal of different nets share a column, the NMOS net must sit lower.
SAMPLER_LEVELS = [["TAIL", "CLKB", "SN", "QA"], ["CLKD", "SP", "QC"], ["NFOOT", "PFOOT"], ["FN", "OUTN"],
                  ["FP", "OUTP"], ["GN", "Q"], ["GP", "QB"], ["PTAIL"], ["PRE", "CLKE"], ["CLK"]]
BUFFER_LEVELS = [["TOUT", "STROBE"], ["LRST", "STROBEB"], ["T6", "CLK"]]

# SAMPLER INPUTS
# INP takes the tap that rises with a launch, as in the slice schematic
INPUTS = [("TIN", "T0"), ("T1", "T0"), ("T1", "T2"), ("T3", "T2"),
          ("T3", "T4"), ("T5", "T4"), ("T5", "T6"), ("TOUT", "T6")]
TAPS = ["TIN", "T0", "T1", "T2", "T3", "T4", "T5", "T6", "TOUT"]

# GEOMETRY (nm)
def nm(um):
    return int(round(um * 1000))


PITCH = 1300          # column to column
EXTENT = 505          # diffusion either side of the gate centre
CONTACT = 360         # source and drain contact columns from the gate centre
FIRST = 1700          # first column
WIDTH = FIRST + (len(SAMPLER_COLUMNS) - 1) * PITCH + EXTENT + 1195
DIFF_START = 500      # diffusion edge from the rail centre
PAD_N = DIFF_START + max(nm(w) // f for kind, *_, w, l, f in DEVICES.values() if kind == "n")
PAD_P = DIFF_START + max(nm(w) // f for kind, *_, w, l, f in DEVICES.values() if kind == "p")
LEVEL_START = 2100
LEVEL_PITCH = 400
TRACK = 260
MARGIN = 500          # rail centre to the slice edge
RAILS = ("VSS", "VDDV")
TAP_LOW = 900         # outgoing tap strip over the diffusion; the incoming one is at the gate contacts


def column_x(i):
    return FIRST + i * PITCH


TAP_COLUMN = [column_x(1) + 650, column_x(3) + 650]   # even and odd taps alternate
CLK_X = column_x(8) + 650
SPINE = column_x(16)
LRST_X = column_x(5) + 650   # line reset column, clear of both tap columns
SPINE_WIDTH = 2000


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYOUT.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def stack(cell, x, y):
    """Via from met1 up to a met3 column."""
    square(cell, VIA1, x, y, 150)
    square(cell, MET2, x, y, 370)
    square(cell, VIA2, x, y, 200)


class Band:
    """The NMOS half of a row counts up from the VSS rail, the PMOS half down from the VDDV rail."""

    def __init__(self, rail, sign, pad):
        self.rail, self.sign, self.pad = rail, sign, pad

    def y(self, u):
        return self.rail + self.sign * u

    def box(self, cell, layer, x1, u1, x2, u2):
        box(cell, layer, x1, self.y(u1), x2, self.y(u2))


# DEVICE
def device(cell, band, x, width, length, drain, gate, source):
    """Draw one finger with its gate contact towards the channel; give its terminals.

    A terminal is (x, net, low, high): the span of its li1 in the band's own units.
    """
    band.box(cell, DIFF, x - EXTENT, DIFF_START, x + EXTENT, DIFF_START + width)
    band.box(cell, POLY, x - length // 2, DIFF_START - 130, x + length // 2, band.pad + 300)
    band.box(cell, POLY, x - 165, band.pad + 210, x + 165, band.pad + 480)
    band.box(cell, LICON, x - 85, band.pad + 260, x + 85, band.pad + 430)

    count = max(1, (width - 290) // 340 + 1)
    span = (count - 1) * 340 + 170
    first = DIFF_START + (width - span) // 10 * 5
    for side in (-CONTACT, CONTACT):
        for i in range(count):
            band.box(cell, LICON, x + side - 85, first + i * 340, x + side + 85, first + i * 340 + 170)

    low, high = first - 80, first + span + 80
    if gate in RAILS:
        # dummy: a li1 bar takes the gate to the source column and on to the rail
        band.box(cell, LI, x - CONTACT - 85, band.pad + 180, x + 85, band.pad + 510)
        return [(x - CONTACT, source, low, band.pad + 510), (x + CONTACT, drain, low, high)]
    return [(x - CONTACT, source, low, high), (x, gate, band.pad + 180, band.pad + 510), (x + CONTACT, drain, low, high)]


def fingers(columns):
    """Each column's NMOS and PMOS as (W, L, drain, gate, source) of one finger."""
    seen = {}
    for names in columns:
        for name in names:
            if name:
                seen[name] = seen.get(name, 0) + 1
    for name, count in seen.items():
        assert count == DEVICES[name][6] or name in ("DN", "DP"), name
    for names in columns:
        yield [None if name is None else (nm(DEVICES[name][4]) // DEVICES[name][6], nm(DEVICES[name][5]),
                                          *DEVICES[name][1:4]) for name in names]


# ROW
def row(cell, columns, levels, nets, taps=(), columns_x={}):
    """Draw one row with the VSS rail at y = 0: NMOS, channel, PMOS, VDDV rail.

    nets renames the row's own nets; taps holds the incoming and outgoing tap, each
    with met1 strips in both halves; columns_x maps a net to the x of its met3
    column. Returns the row height and the height of each track and strip.
    """
    height = LEVEL_START + (len(levels) - 1) * LEVEL_PITCH + 2505
    lower = Band(0, 1, PAD_N)
    upper = Band(height, -1, PAD_P)
    level_y = {nets.get(net, net): LEVEL_START + i * LEVEL_PITCH for i, group in enumerate(levels) for net in group}
    strips = {}
    if taps:
        strips = {(taps[0], 1): lower.pad + 345, (taps[1], 1): TAP_LOW,
                  (taps[0], -1): upper.y(upper.pad + 345), (taps[1], -1): upper.y(TAP_LOW)}

    # rails, wells and implants
    for band, implant, other in ((lower, PSDM, NSDM), (upper, NSDM, PSDM)):
        band.box(cell, MET1, 200, -240, WIDTH - 200, 240)
        band.box(cell, LI, 300, -170, WIDTH - 300, 170)
        band.box(cell, TAP, 400, -205, WIDTH - 400, 205)
        band.box(cell, implant, 275, -330, WIDTH - 275, 330)
        band.box(cell, other, 275, 330, WIDTH - 275, band.pad + 140)
        band.box(cell, NPC, FIRST - 400, band.pad + 160, WIDTH - 1100, band.pad + 530)
        for x in range(700, WIDTH - 600, 680):
            square(cell, LICON, x, band.y(0), 170)
            square(cell, MCON, x, band.y(0), 170)
    upper.box(cell, NWELL, 0, -MARGIN, WIDTH, upper.pad + 600)
    for x in (400, 800):
        square(cell, VIA1, x, 0, 150)
    for x in (WIDTH - 800, WIDTH - 400):
        square(cell, VIA1, x, height, 150)

    # devices
    terminals = []
    for i, pair in enumerate(fingers(columns)):
        for band, finger in zip((lower, upper), pair):
            if finger:
                width, length, *names = finger
                for x, net, low, high in device(cell, band, column_x(i), width, length,
                                                *(nets.get(name, name) for name in names)):
                    terminals.append((band, x, net, low, high))

    # stubs: rails outwards, taps to their strips, the rest to their level
    spans, reach = {}, {}
    for band, x, net, low, high in terminals:
        if net in RAILS:
            band.box(cell, LI, x - 85, 0, x + 85, high)
        elif net in taps:
            y = strips[net, band.sign]
            ends = (band.y(low), band.y(high), y - 85, y + 85)
            box(cell, LI, x - 85, min(ends), x + 85, max(ends))
            square(cell, MCON, x, y, 170)
            spans.setdefault((net, band.sign), []).append(x)
        else:
            reach.setdefault(x, {})[band.sign] = (net, band.y(low), band.y(high))
            spans.setdefault(net, []).append(x)
    for x, sides in reach.items():
        if len(sides) == 2 and sides[1][0] == sides[-1][0]:
            net = sides[1][0]
            ends = sides[1][1:] + sides[-1][1:]
            box(cell, LI, x - 85, min(ends), x + 85, max(ends))
            if len(spans[net]) > 2 or net in columns_x:
                square(cell, MCON, x, level_y[net], 170)
            continue
        if len(sides) == 2:
            assert level_y[sides[1][0]] < level_y[sides[-1][0]], (x, sides)
        for sign, (net, low, high) in sides.items():
            y = level_y[net]
            box(cell, LI, x - 85, min(low, high, y - 85), x + 85, max(low, high, y + 85))
            square(cell, MCON, x, y, 170)

    # tracks and strips
    for net, x in columns_x.items():
        if net in taps:
            for sign in (1, -1):
                spans[net, sign].append(x)
                stack(cell, x, strips[net, sign])
        else:
            spans[net].append(x)
            stack(cell, x, level_y[net])
    for group in levels:
        ends = sorted((min(spans[nets.get(net, net)]) - 200, max(spans[nets.get(net, net)]) + 200)
                      for net in group if nets.get(net, net) in spans)
        assert all(left[1] + 300 <= right[0] for left, right in zip(ends, ends[1:])), group
    for key, xs in spans.items():
        if isinstance(key, tuple):
            y = strips[key]
        elif len(set(xs)) > 1:
            y = level_y[key]
        else:
            continue
        box(cell, MET1, min(xs) - 200, y - TRACK // 2, max(xs) + 200, y + TRACK // 2)
    return height, level_y, strips


# SLICE
def slice_body(body):
    """Rows alternate in orientation so that neighbours share a rail and a well."""
    y, placed = MARGIN, []
    for k, (inp, inn) in enumerate(INPUTS):
        cell = LAYOUT.create_cell(f"toa_slice_row{k}")
        nets = {"INP": inp, "INN": inn, "Q": f"Q{k}", "IN": TAPS[k], "OUT": TAPS[k + 1]}
        columns_x = {TAPS[k]: TAP_COLUMN[k % 2], TAPS[k + 1]: TAP_COLUMN[(k + 1) % 2], "CLK": CLK_X}
        height, level_y, strips = row(cell, SAMPLER_COLUMNS, SAMPLER_LEVELS, nets, TAPS[k:k + 2], columns_x)
        placed.append((cell, y, height, k % 2 == 1, level_y, strips))
        y += height
    cell = LAYOUT.create_cell("toa_slice_buffer")
    height, level_y, strips = row(cell, BUFFER_COLUMNS, BUFFER_LEVELS, {}, (),
                                  {"CLK": CLK_X, "STROBE": SPINE, "TOUT": TAP_COLUMN[0], "T6": TAP_COLUMN[1],
                                   "LRST": LRST_X})
    placed.append((cell, y, height, False, level_y, strips))
    top = y + height + MARGIN

    def global_y(index, local):
        cell, y, height, flipped, *_ = placed[index]
        return y + height - local if flipped else y + local

    for cell, y, height, flipped, *_ in placed:
        trans = db.Trans(db.Trans.M0, 0, y + height) if flipped else db.Trans(0, y)
        body.insert(db.CellInstArray(cell.cell_index(), trans))

    # met3 columns
    for j, net in enumerate(TAPS):
        ys = [global_y(k, placed[k][5][net, sign]) for k in (j - 1, j) if 0 <= k < len(INPUTS) for sign in (1, -1)]
        low = 0 if j == 0 else min(ys) - 185
        high = top if j == len(TAPS) - 1 else max(ys) + 185
        if net == "T6":
            high = global_y(len(INPUTS), placed[-1][4]["T6"]) + 185   # on to tap 7's third finger
        box(body, MET3, TAP_COLUMN[j % 2] - 165, low, TAP_COLUMN[j % 2] + 165, high)
    clocks = [global_y(k, placed[k][4]["CLK"]) for k in range(len(placed))]
    box(body, MET3, CLK_X - 165, min(clocks) - 185, CLK_X + 165, max(clocks) + 185)
    box(body, MET3, SPINE - SPINE_WIDTH // 2, 0, SPINE + SPINE_WIDTH // 2, top)
    box(body, MET3, LRST_X - 165, 0, LRST_X + 165, top)
    box(body, MET2, 200, 0, 1000, top)
    box(body, MET2, WIDTH - 1000, 0, WIDTH - 200, top)
    queue = [(k, global_y(k, placed[k][4][f"Q{k}"])) for k in range(len(INPUTS))]
    return top, queue


# PORTS
def label(cell, layer, name, x, y, size=330):
    """A port label with its own piece of metal, so that it sits on metal in the top cell."""
    square(cell, layer, x, y, size)
    cell.shapes(LAYOUT.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(x, y)))


def ports(cell, y, top, outputs, first, tin, tout):
    """Label the ports of one slice placed at height y."""
    if tin:
        label(cell, MET3, "TIN", TAP_COLUMN[0], y + 300)
    if tout:
        label(cell, MET3, "TOUT", TAP_COLUMN[0], y + top - 300)
    for k, level in outputs:
        label(cell, MET1, f"Q{first + k}", column_x(22), y + level, 260)


# MAIN
LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
body = LAYOUT.create_cell("toa_slice_body")
top, outputs = slice_body(body)

single = LAYOUT.create_cell("toa_slice")
single.insert(db.CellInstArray(body.cell_index(), db.Trans(0, 0)))
ports(single, 0, top, outputs, 0, True, True)

SLICES = 12
array = LAYOUT.create_cell("toa_array")
for s in range(SLICES):
    array.insert(db.CellInstArray(body.cell_index(), db.Trans(0, s * top)))
    ports(array, s * top, top, outputs, 8 * s, s == 0, s == SLICES - 1)

for cell in (single, array):
    label(cell, MET3, "STROBE", SPINE, top // 2, 1000)
    label(cell, MET3, "LRST", LRST_X, top // 2)
    label(cell, MET2, "VSS", 600, top // 2, 600)
    label(cell, MET2, "VDDV", WIDTH - 600, top // 2, 600)

folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
os.makedirs(folder, exist_ok=True)
for cell in (single, array):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    LAYOUT.write(os.path.join(folder, cell.name + ".gds"), options)
print(f"toa_slice {WIDTH / 1000:.3f} x {top / 1000:.3f} um")
