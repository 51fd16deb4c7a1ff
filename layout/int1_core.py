import os

import klayout.db as db

FIXED_UNITS = 41   # fixed part of each cap_trim side, in bank units
UNIT_SIDE = 10.6   # side of the bank's unit cap_cmim, um
BANK_UNITS = [1, 2, 4, 8, 16]

OUTPUT = globals().get("out") or os.environ.get("INT1_CORE_GDS", "build/layout/int1_core.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
    "m4pin": (50, 2),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("int1_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def um(value):
    return "%gu" % value


# OTA_INT, INT1_CORE AND CAP_TRIM DEVICES
# name: (type, drain, gate, source, total w, l, fingers drawn)
DEVICES = {
    "MB0": ("n", "ib", "ib", "vss", 3, 3, 1),
    "MB1": ("n", "pbias", "ib", "vss", 3, 3, 1),
    "MB2": ("p", "pbias", "pbias", "vdd", 16, 3, 2),
    "MB3": ("p", "ncas", "pbias", "vdd", 16, 3, 2),
    "MB4": ("n", "ncas", "ncas", "vss", 1, 6, 1),
    "MB5": ("n", "pcas", "ib", "vss", 3, 3, 1),
    "MB6": ("p", "pcas", "pcas", "vdd", 2.5, 2, 1),
    "M1": ("n", "folda", "sp", "tail", 60, 2.5, 12),
    "M2": ("n", "foldb", "sn", "tail", 60, 2.5, 12),
    "MT": ("n", "tail", "ib", "vss", 12, 3, 4),
    "MCA": ("p", "folda", "cmfb", "vdd", 24, 2, 6),
    "MCB": ("p", "foldb", "cmfb", "vdd", 24, 2, 6),
    "MPA": ("p", "firsta", "pcas", "folda", 8, 0.5, 2),
    "MPB": ("p", "firstb", "pcas", "foldb", 8, 0.5, 2),
    "MNA": ("n", "firsta", "ncas", "sinka", 4, 0.5, 2),
    "MNB": ("n", "firstb", "ncas", "sinkb", 4, 0.5, 2),
    "MSA1": ("n", "sinka", "ib", "sinka1", 3, 3, 1),
    "MSA2": ("n", "sinka1", "ib", "vss", 3, 3, 1),
    "MSA3": ("n", "sinka", "ib", "sinka3", 3, 3, 1),
    "MSA4": ("n", "sinka3", "ib", "vss", 3, 3, 1),
    "MSB1": ("n", "sinkb", "ib", "sinkb1", 3, 3, 1),
    "MSB2": ("n", "sinkb1", "ib", "vss", 3, 3, 1),
    "MSB3": ("n", "sinkb", "ib", "sinkb3", 3, 3, 1),
    "MSB4": ("n", "sinkb3", "ib", "vss", 3, 3, 1),
    "M5A": ("p", "outp", "firsta", "vdd", 8, 0.5, 2),
    "M5B": ("p", "outn", "firstb", "vdd", 8, 0.5, 2),
    "M7A": ("n", "outp", "ib", "vss", 15, 3, 5),
    "M7B": ("n", "outn", "ib", "vss", 15, 3, 5),
    "MC1": ("n", "cmfb", "sense", "ctail", 4, 1, 2),
    "MC2": ("n", "cmref", "vcm", "ctail", 4, 1, 2),
    "MCT": ("n", "ctail", "ib", "vss", 6, 3, 2),
    "MC3": ("p", "cmfb", "cmfb", "vdd", 8, 2, 2),
    "MC4": ("p", "cmref", "cmref", "vdd", 8, 2, 2),
    "RIN": ("n", "rstn", "rst", "vss", 0.3, 0.13, 1),
    "RIP": ("p", "rstn", "rst", "vdd", 0.6, 0.13, 1),
    "RNN": ("n", "outn", "rst", "sp", 2, 0.2, 1),
    "RPN": ("p", "outn", "rstn", "sp", 4, 0.2, 1),
    "RNP": ("n", "outp", "rst", "sn", 2, 0.2, 1),
    "RPP": ("p", "outp", "rstn", "sn", 4, 0.2, 1),
}

# One bank of switches per side: XCAPN (top outn, bot sp) and XCAPP (top outp, bot sn)
SIDES = {"N": ("outn", "sp"), "P": ("outp", "sn")}
SWITCH_N = [(1, 1), (2, 1), (4, 1), (8, 2), (16, 4)]
SWITCH_P = [(2, 1), (4, 1), (8, 2), (16, 4), (32, 8)]
for side, (top_net, bot_net) in SIDES.items():
    for bit in range(5):
        bank, gate, gate_n = "%s_bank%d" % (side, bit), "b%d" % bit, "%s_b%dn" % (side, bit)
        DEVICES["%s_N%d" % (side, bit)] = ("n", bank, gate, bot_net, SWITCH_N[bit][0], 0.13, SWITCH_N[bit][1])
        DEVICES["%s_P%d" % (side, bit)] = ("p", bank, gate_n, bot_net, SWITCH_P[bit][0], 0.13, SWITCH_P[bit][1])
        DEVICES["%s_IN%d" % (side, bit)] = ("n", gate_n, gate, "vss", 0.3, 0.13, 1)
        DEVICES["%s_IP%d" % (side, bit)] = ("p", gate_n, gate, "vdd", 0.6, 0.13, 1)


def dummy(kind, width, length):
    return ("dummy", kind, width, length)


# ROWS
# Tokens are single fingers, except a device named once, which is drawn whole.
# Neighbouring fingers of one device share a PCell. Matched groups are mirror
# symmetric or, for the five-finger output sinks, balanced about a middle dummy,
# so both devices of a group have their centroid at the group's centre.
def mirror(half, centre=()):
    return list(half) + list(centre) + list(reversed(half))


DN3 = dummy("n", 3, 3)
DN25 = dummy("n", 5, 2.5)
DP2 = dummy("p", 4, 2)
DP3 = dummy("p", 8, 3)
DP05 = dummy("p", 4, 0.5)
DN05 = dummy("n", 2, 0.5)
DN1 = dummy("n", 2, 1)

ROWS = [
    ("n", [DN3, "MSA1", "MSB1", "MSB2", "MSA2", "MSA4", "MSB4", "MSB3", "MSA3", DN3]
     + [DN3] + mirror(["MT", "MT", "MCT"], ["MB0", "MB1", "MB5"]) + [DN3]
     + [DN3, "M7A", "M7B", "M7B", "M7A", "M7A", DN3, "M7B", "M7B", "M7A", "M7B", "M7A", DN3]),
    ("n", [DN25] + mirror(["M1"] * 3 + ["M2"] * 6 + ["M1"] * 3) + [DN25]),
    ("n", [DN05] + mirror(["MNA", "MNB"]) + [DN05, DN1] + mirror(["MC1", "MC2"]) + [DN1]
     + ["MB4", "RIN", "RNN", "RNP"]),
    ("p", [DP2] + mirror(["MC4", "MCA", "MCB", "MCB", "MCA", "MCA", "MCB"], ["MC3", "MC3"]) + [DP2, "MB6"]),
    ("p", [DP3] + mirror(["MB2", "MB3"]) + [DP3, DP05] + mirror(["MPA", "MPB"]) + [DP05, DP05]
     + mirror(["M5A", "M5B"]) + [DP05]),
    ("p", ["RIP", "RPN", "RPP"] + ["%s_%s%d" % (side, kind, bit) for side in "NP" for bit in range(5) for kind in ("P", "IP")]),
    ("n", ["%s_%s%d" % (side, kind, bit) for side in "NP" for bit in range(5) for kind in ("N", "IN")]),
]

GAP = 1.0          # between PCells of a row
TRACK = 1.0        # M3 track pitch in a channel
SPINE = 1.6        # M4 spine pitch
tracks = []        # (net, y, x_left) M3 tracks, drawn once the spines are placed
m5_links = []      # (net, y, x_right) M5 links from the passives
tm1_links = []     # (net, y, x_end) TM1 links from top plates
extra_spine_y = {}


# Nets of the two halves are kept on opposite sides of the shared ones in every
# channel and in the spine bundle, because coupling between complementary nodes
# counts twice for the differential loop.
HALF_A = {"folda", "firsta", "zeroa", "sinka", "sinka1", "sinka3", "outp", "sp", "cmfb"}
HALF_B = {"foldb", "firstb", "zerob", "sinkb", "sinkb1", "sinkb3", "outn", "sn", "cmref"}


def net_order(net):
    if net in HALF_A or net.startswith("P_"):
        return (0, net)
    if net in HALF_B or net.startswith("N_"):
        return (4, net)
    return ({"vss": 1, "vdd": 3}.get(net, 2), net)


def mos_instance(kind, width, length, fingers, x, y, drain, gate, source):
    pcell = "nmos" if kind == "n" else "pmos"
    place(pcell, {"w": um(width), "l": um(length), "ng": fingers}, x, y)
    finger_width = width / fingers
    pitch = length + 0.38
    sd_pins, gate_pins = [], []

    # SOURCE AND DRAIN STRIPS
    for strip in range(fingers + 1):
        xc = x + 0.15 + strip * pitch
        rect("m1", xc - 0.15, y, xc + 0.15, y + finger_width)
        rect("m2", xc - 0.15, y, xc + 0.15, y + finger_width)
        count = max(1, int((finger_width - 0.3) / 0.45) + 1)
        span = (count - 1) * 0.45
        for k in range(count):
            square("via1", xc, y + finger_width / 2 - span / 2 + k * 0.45, 0.19)
        sd_pins.append((drain if strip % 2 == 0 else source, xc, y + finger_width))

    # GATE BAR AND CONTACT
    first = x + 0.34
    last = x + 0.34 + (fingers - 1) * pitch + length
    middle = x + 0.34 + (fingers // 2) * pitch + length / 2
    bar_y = y + finger_width + 0.2
    for finger in range(fingers):
        left = x + 0.34 + finger * pitch
        rect("poly", left, y + finger_width, left + length, bar_y + 0.01)
    rect("poly", min(first, middle - 0.25), bar_y, max(last, middle + 0.25), bar_y + 0.4)
    square("cont", middle, bar_y + 0.2, 0.16)
    rect("m1", middle - 0.2, bar_y + 0.05, middle + 0.2, bar_y + 0.35)
    square("via1", middle, bar_y + 0.2, 0.19)
    gate_pins.append((gate, middle, bar_y + 0.05))
    return sd_pins, gate_pins


def instances(tokens):
    """Neighbouring fingers of one device become one PCell: [kind, finger w, l, fingers, nets, device]."""
    groups = []
    for token in tokens:
        if isinstance(token, tuple):
            _, kind, width, length = token
            supply = "vss" if kind == "n" else "vdd"
            groups.append([kind, width, length, 1, (supply, supply, supply), None])
            continue
        kind, drain, gate, source, width, length, fingers = DEVICES[token]
        if groups and groups[-1][5] == token:
            groups[-1][3] += 1
            continue
        groups.append([kind, width / fingers, length, 1, (drain, gate, source), token])
    # single-token devices carry all their fingers in one PCell
    for group in groups:
        token = group[5]
        if token and sum(1 for t in tokens if t == token) == 1:
            group[3] = DEVICES[token][6]
    return groups


def row_width(tokens):
    return 3.2 + sum(fingers * (length + 0.38) + 0.3 + GAP for _, _, length, fingers, _, _ in instances(tokens)) - GAP


def row_block(kind, tokens, y_base, x_base):
    groups = instances(tokens)
    supply = "vss" if kind == "n" else "vdd"

    # horizontal placement, from the ring's left edge
    x = x_base + 1.6
    placements = []
    height = 0
    for group_kind, finger_width, length, fingers, nets, _ in groups:
        placements.append((x, group_kind, finger_width * fingers, length, fingers, nets))
        x += fingers * (length + 0.38) + 0.3 + GAP
        height = max(height, finger_width + 0.8)
    ring_right = x - GAP + 1.6

    # net lists of both channels
    sd_nets, gate_nets = {supply}, set()
    for _, _, _, _, _, (drain, gate, source) in placements:
        sd_nets.update([drain, source])
        gate_nets.add(gate)
    sd_nets, gate_nets = sorted(sd_nets, key=net_order), sorted(gate_nets, key=net_order)
    sd_y = {net: y_base + 0.5 + TRACK * k for k, net in enumerate(sd_nets)}
    ring_bottom = y_base + 0.5 + TRACK * (len(sd_nets) - 1) + 0.8
    device_y = ring_bottom + 0.5 + 1.3
    ring_top = device_y + height + 1.0
    gate_base = ring_top + 0.5 + 0.8
    gate_y = {net: gate_base + TRACK * k for k, net in enumerate(gate_nets)}
    row_top = gate_base + TRACK * (len(gate_nets) - 1) + 0.5

    # devices and stubs
    lefts = {}
    for x, group_kind, width, length, fingers, (drain, gate, source) in placements:
        sd_pins, gate_pins = mos_instance(group_kind, width, length, fingers, x, device_y, drain, gate, source)
        for net, xc, y_top in sd_pins:
            yt = sd_y[net]
            rect("m2", xc - 0.15, yt - 0.15, xc + 0.15, y_top)
            square("via2", xc, yt, 0.19)
            lefts.setdefault((net, yt), xc)
            lefts[(net, yt)] = min(lefts[(net, yt)], xc)
        for net, xc, y_bottom in gate_pins:
            yt = gate_y[net]
            rect("m2", xc - 0.15, y_bottom, xc + 0.15, yt + 0.15)
            square("via2", xc, yt, 0.19)
            lefts.setdefault((net, yt), xc)
            lefts[(net, yt)] = min(lefts[(net, yt)], xc)

    # GUARD RING
    left, right = x_base, ring_right
    for x1, y1, x2, y2 in ((left, ring_bottom, right, ring_bottom + 0.5), (left, ring_top, right, ring_top + 0.5),
                           (left, ring_bottom, left + 0.5, ring_top + 0.5), (right - 0.5, ring_bottom, right, ring_top + 0.5)):
        rect("activ", x1, y1, x2, y2)
        rect("m1", x1, y1, x2, y2)
        if kind == "n":
            rect("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        horizontal = (x2 - x1) > (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = int((length - 0.34) / 0.36)
        for k in range(count) if horizontal else range(2, count - 2):
            if horizontal:
                square("cont", x1 + 0.25 + k * 0.36, (y1 + y2) / 2, 0.16)
            else:
                square("cont", (x1 + x2) / 2, y1 + 0.25 + k * 0.36, 0.16)
    if kind == "p":
        rect("nwell", left - 0.6, ring_bottom - 0.6, right + 0.6, ring_top + 1.1)
    xs = left + 0.25
    square("via1", xs, ring_bottom + 0.25, 0.19)
    rect("m2", xs - 0.15, sd_y[supply] - 0.15, xs + 0.15, ring_bottom + 0.4)
    square("via2", xs, sd_y[supply], 0.19)
    lefts[(supply, sd_y[supply])] = min(lefts.get((supply, sd_y[supply]), xs), xs)

    for (net, yt), xl in lefts.items():
        tracks.append((net, yt, xl - 0.15))
    return row_top, ring_right


# CAPACITOR ARRAY
# Rows hold one side each, in P N N P blocks, so the rows of a side pair up under
# a mirror about the array's middle line. Within a row, units are placed in mirror
# pairs about the centre column, so every group lands its centroid at the centre.
# One unit of each LSB has no partner and sits next to the centre.
UNIT_PITCH_X = UNIT_SIDE + 2.4
CAP_TRACK = 1.2


def cap_plan():
    units = FIXED_UNITS + sum(BANK_UNITS)
    best = None
    for pairs in range(1, 8):
        rows = 4 * pairs
        columns = -(-(units + 1) // (2 * pairs))
        if columns % 2 == 0:
            columns += 1
        height = (rows + 2) * (UNIT_SIDE + 8.0)
        width = (columns + 2) * UNIT_PITCH_X
        score = max(width, height)
        if best is None or score < best[0]:
            best = (score, pairs, columns)
    _, pairs, columns = best
    sides = []
    for _ in range(pairs):
        sides += ["P", "N", "N", "P"]
    return sides, columns


def cap_assign(sides, columns):
    rows = len(sides)
    middle = (rows - 1) / 2
    centre = columns // 2
    cells = {}
    for side in "PN":
        own = [r for r in range(rows) if sides[r] == side and r < rows - 1 - r]
        row_pairs = sorted(((r, rows - 1 - r) for r in own), reverse=True)   # innermost first
        quads = []
        for r1, r2 in row_pairs:
            for c in range(centre):
                quads.append(((r1, c), (r1, columns - 1 - c), (r2, c), (r2, columns - 1 - c)))
        quads.sort(key=lambda q: ((centre - q[0][1]) * UNIT_PITCH_X) ** 2 + ((middle - q[0][0]) * (UNIT_SIDE + 8.0)) ** 2)
        pairs = [((r1, centre), (r2, centre)) for r1, r2 in row_pairs]
        singles = []
        bot_net = SIDES[side][1]
        groups = [("%s_bank%d" % (side, bit), count) for bit, count in enumerate(BANK_UNITS)]
        groups.append((bot_net, FIXED_UNITS))
        for net, count in groups:
            while count > 0:
                if count >= 4 and quads:
                    chosen = quads.pop(0)
                elif count >= 2 and pairs:
                    chosen = pairs.pop(0)
                elif count >= 1 and singles:
                    chosen = (singles.pop(0),)
                elif pairs:
                    first, second = pairs.pop(0)
                    singles.append(second)
                    chosen = (first,)
                elif quads:
                    a, b, c, d = quads.pop(0)
                    pairs.insert(0, (a, c))
                    pairs.insert(0, (b, d))
                    continue
                else:
                    raise SystemExit("cap array too small for %s" % net)
                for cell in chosen:
                    cells[cell] = net
                count -= len(chosen)
    return cells


def cap_array(x0, y0):
    """Draws the array from (x0, y0) up; returns its box and its top-plate spines."""
    sides, columns = cap_plan()
    cells = cap_assign(sides, columns)
    rows = len(sides)
    channel_nets = []
    for r in range(rows):
        channel_nets.append(sorted({cells[(r, c)] for c in range(columns) if (r, c) in cells}))
    tracks_max = max(len(n) for n in channel_nets)
    channel = max(3.0, 1.5 + CAP_TRACK * (tracks_max - 1) + 1.2)
    pitch_y = UNIT_SIDE + 1.2 + channel

    spine_width = 3.0
    left_spine = (x0, x0 + spine_width)
    first_x = x0 + spine_width + 2.0 - 0.26 + 0.6
    def unit_x(c):
        return first_x + (c + 1) * UNIT_PITCH_X
    def unit_y(r):   # r = -1 is the top dummy row, rows is the bottom one
        return y0 + 20.0 + channel + (rows - r) * pitch_y
    right_edge = unit_x(columns) + UNIT_SIDE - 0.26
    right_spine = (right_edge + 2.0, right_edge + 2.0 + spine_width)
    strip_left, strip_right = unit_x(-1) + 0.26, right_edge

    for r in range(-1, rows + 1):
        ym = unit_y(r)
        side = "P" if r == -1 else "N" if r == rows else sides[r]
        x1 = left_spine[0] if side == "P" else strip_left
        x2 = right_spine[1] if side == "N" else strip_right
        # a narrow bar joins the top plates, so little of it lies over the bottom plates' rims
        rect("tm1", x1, ym + UNIT_SIDE / 2 - 1.0, x2, ym + UNIT_SIDE / 2 + 1.0)
        nets = channel_nets[r] if 0 <= r < rows else []
        track_y = {net: ym - 1.5 - CAP_TRACK * k for k, net in enumerate(nets)}
        lefts = {}
        for c in range(-1, columns + 1):
            xm = unit_x(c)
            place("cmim", {"w": um(UNIT_SIDE), "l": um(UNIT_SIDE)}, xm, ym)
            xc = xm + UNIT_SIDE / 2
            net = cells.get((r, c))
            if net is None:
                # dummy: bottom plate tied to the top plate, so LVS sees a shorted device
                rect("m5", xc - 0.5, ym - 0.6, xc + 0.5, ym - 2.2)
                square("topvia1", xc, ym - 1.6, 0.42)
                rect("tm1", xc - 0.82, ym + 0.5, xc + 0.82, ym - 2.23)
                continue
            yt = track_y[net]
            rect("m5", xc - 0.3, ym - 0.6, xc + 0.3, yt - 0.3)
            square("via4", xc, yt, 0.19)
            lefts[net] = min(lefts.get(net, xc), xc)
        exit_x = right_spine[1] + 1.5
        for net, yt in track_y.items():
            rect("m4", lefts[net] - 0.3, yt - 0.2, exit_x, yt + 0.2)
            square("via3", exit_x - 0.2, yt, 0.19)
            tracks.append((net, yt, exit_x - 0.4))

    bottom = unit_y(rows) - 2.5
    top_y = unit_y(-1) + UNIT_SIDE
    rect("tm1", left_spine[0], bottom - 16.0, left_spine[1], top_y - 0.26)
    rect("tm1", right_spine[0], bottom - 6.0, right_spine[1], top_y - 0.26)
    return (x0, bottom - 18.0, right_spine[1] + 2.0, top_y), (left_spine, right_spine, bottom)


# PASSIVES OF OTA_INT
def via_stack(x, y, layers_up_to):
    """M1 to M(n) stack at one point with pads."""
    for level in range(1, layers_up_to):
        square("via%d" % level, x, y, 0.19)
        square("m%d" % (level + 1), x, y, 0.42)
    square("m1", x, y, 0.42)


def resistor(pcell, width, length, x, y, net_bottom, net_top):
    place(pcell, {"w": um(width), "l": um(length)}, x, y)
    xc = x + width / 2
    for net, yh in ((net_bottom, y - 0.28), (net_top, y + length + 0.28)):
        rect("m1", xc - 0.23, yh - 0.13, xc + 0.23, yh + 0.13)
        via_stack(xc, yh, 5)
        m5_links.append((net, yh, xc + 0.25))


def capacitor(side, x, y, net_top, net_bottom):
    place("cmim", {"w": um(side), "l": um(side)}, x, y)
    m5_links.append((net_bottom, y + side * 0.1, x - 0.6 + 0.5))
    tm1_links.append((net_top, y + side * 0.6, x + 1.0))


# ASSEMBLY
array_box, (left_spine, right_spine, array_bottom) = cap_array(0.0, 0.0)
y = array_box[3] + 6.0
widths = [row_width(tokens) for _, tokens in ROWS]
row_right = max(max(widths), array_box[2])
for (kind, tokens), width in zip(ROWS, widths):
    y_top, _ = row_block(kind, tokens, y, row_right - width)
    y = y_top + 2.5
rows_top = y

# SPINE ORDER, HALVES APART AND SUPPLIES BETWEEN THEM
nets = {t[0] for t in tracks} | {"outp", "outn", "sense", "zeroa", "zerob", "firsta", "firstb"}
nets = sorted(nets, key=net_order)
spine_left = max(row_right, array_box[2]) + 3.0
spine_x = {}
x = spine_left
for net in nets:
    wide = net in ("vss", "vdd")
    x += 0.5 if wide else 0.2
    spine_x[net] = x
    x += (0.5 if wide else 0.2) + (SPINE - 0.4)
spine_right = x + 1.0

# PASSIVES RIGHT OF THE SPINES
passive_x = spine_right + 4.0
base = array_box[1] + 25.0
resistor("rhigh", 0.5, 170, passive_x, base, "outp", "sense")
resistor("rhigh", 0.5, 170, passive_x + 4.0, base + 3.0, "outn", "sense")
resistor("rppd", 1.0, 13, passive_x + 8.0, base + 24.0, "firsta", "zeroa")
resistor("rppd", 1.0, 13, passive_x + 12.0, base + 58.0, "firstb", "zerob")
cap_x = passive_x + 20.0
capacitor(65, cap_x, base + 5.0, "zeroa", "outp")
capacitor(65, cap_x, base + 80.0, "zerob", "outn")
capacitor(10, cap_x, base + 155.0, "outp", "sense")
capacitor(10, cap_x, base + 175.0, "outn", "sense")

# ARRAY TOP PLATES TO THEIR SPINES, BELOW THE ARRAY
tm1_links.append(("outn", array_bottom - 4.0, right_spine[0]))
bridge_y = array_bottom - 14.0
px = (left_spine[0] + left_spine[1]) / 2
square("topvia2", px, bridge_y, 0.9)
sx = spine_x["outp"]
rect("tm2", left_spine[0], bridge_y - 1.5, sx + 1.5, bridge_y + 1.5)
square("topvia2", sx, bridge_y, 0.9)
rect("tm1", sx - 1.0, bridge_y - 2.2, sx + 1.0, bridge_y + 1.0)
square("topvia1", sx, bridge_y - 1.5, 0.42)
rect("m5", sx - 0.5, bridge_y - 2.6, sx + 0.5, bridge_y - 1.0)
square("via4", sx, bridge_y - 2.2, 0.19)
extra_spine_y.setdefault("outp", []).append(bridge_y - 2.6)

# TRACKS INTO THE SPINES
spine_span = {}
for net, yt, xl in tracks:
    sx = spine_x[net]
    rect("m3", xl, yt - 0.15, sx + 0.2, yt + 0.15)
    square("via3", sx, yt, 0.19)
    spine_span.setdefault(net, []).append(yt)

# LINKS FROM THE PASSIVES
link_ys = sorted(l[1] for l in m5_links + tm1_links)
for a, b in zip(link_ys, link_ys[1:]):
    assert b - a > 2.5, "links too close at %.2f" % a
for net, yl, xr in m5_links:
    sx = spine_x[net]
    rect("m5", sx - 0.25, yl - 0.25, xr, yl + 0.25)
    square("via4", sx, yl, 0.19)
    spine_span.setdefault(net, []).append(yl)
for net, yl, xr in tm1_links:
    sx = spine_x[net]
    rect("tm1", min(sx - 1.0, xr), yl - 1.0, max(sx + 1.0, xr), yl + 1.0)
    square("topvia1", sx, yl, 0.42)
    rect("m5", sx - 0.5, yl - 1.1, sx + 0.5, yl + 0.5)
    square("via4", sx, yl - 0.8, 0.19)
    spine_span.setdefault(net, []).append(yl - 0.8)
for net, ys in extra_spine_y.items():
    spine_span.setdefault(net, []).extend(ys)

# SPINES AND PORT LABELS
PORTS = ["sp", "sn", "outp", "outn", "vcm", "ib", "rst", "b0", "b1", "b2", "b3", "b4", "vdd", "vss"]
label_y = rows_top + 2.0
for net in nets:
    sx = spine_x[net]
    half = 0.5 if net in ("vss", "vdd") else 0.2
    ys = spine_span.get(net, [label_y])
    high = label_y + 1.0 if net in PORTS else max(ys) + 0.3
    rect("m4", sx - half, min(ys) - 0.3, sx + half, high)
    if net in PORTS:
        rect("m4pin", sx - half, label_y - 0.5, sx + half, label_y + 0.5)
        top.shapes(index["m4pin"]).insert(db.DText(net, db.DTrans(db.DVector(sx, label_y))))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print("int1_core %.1f x %.1f um, %s" % (bbox.width(), bbox.height(), OUTPUT))
