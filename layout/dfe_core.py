# DFE core layout

import os
import sys
from collections import defaultdict

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [f"{KIT}/libs.tech/klayout/python", f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

POLY, CONT, THICK_OXIDE = (5, 0), (6, 0), (44, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
CUT = [None, (19, 0), (29, 0), (49, 0), (66, 0)]
TOP_METAL, TOP_VIA = (126, 0), (125, 0)

# Floorplan grid in um
COLUMN = [6.4 + 7.2 * index for index in range(16)]
MIDDLE = (COLUMN[7] + COLUMN[8]) / 2
WIDTH, HEIGHT = 2 * MIDDLE, 58.0
ROW = [None, 21.5, 29.1, 36.7, 44.3]
LOAD_Y = 50.4
VCC_RAIL = (54.0, 56.0)
TAIL_TOP, TAIL_BOTTOM = 13.4, 2.4

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("dfe_core")
pins = defaultdict(list)
routed = defaultdict(float)


def nm(value):
    return round(value * 1000)


def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def wire(level, points, width=0.2, net=None):
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        routed[net] += abs(x1 - x0) + abs(y1 - y0)


def vias(x, y, low, high, long_pad=""):
    for level in range(low, high):
        rect(CUT[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        # A lone Metal2 pad between two cuts is stretched to the minimum area
        shape = long_pad or ("x" if low == 1 and high > 2 else "")
        dx, dy = {"x": (0.26, 0.145), "y": (0.145, 0.26)}.get(shape if level == 2 else "", (0.145, 0.145))
        rect(METAL[level], x - dx, y - dy, x + dx, y + dy)


def label(net, level, x, y):
    # Magic takes a port from text on the pin layer and the kit's LVS from the label layer, so a pin gets both.
    number = METAL[level][0]
    rect((number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for purpose in (2, 25):
        top.shapes(layout.layer(number, purpose)).insert(db.Text(net, nm(x), nm(y)))


def place(cell, x, y, turn=db.Trans.R0):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(turn, nm(x), nm(y))))


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})


# Copy the fixed npn13G2 cell, because the kit's npn generators draw cells that its DRC deck refuses.
kit = db.Layout()
kit.read(f"{KIT}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
NPN = layout.create_cell("npn13G2")
NPN.copy_tree(kit.cell("npn13G2"))


def track(band, index):
    return ROW[1] - 1.6 - 0.5 * index if band == 0 else ROW[band] + 1.6 + 0.5 * index


# Devices, each noting its pins as (x, y, metal, band)
# Resistor lengths sit on the 5 nm grid: 2.985, 2.815 and 1.735 um stand for 2.983, 2.816 and 1.736 um.

def npn(column, row, side, collector, base, emitter=None, emitter_band=None):
    """The kit's npn13G2; side +1 turns the collector pin toward +x."""
    x, y = COLUMN[column], ROW[row]
    place(NPN, x, y, db.Trans.M90 if side < 0 else db.Trans.R0)
    pins[collector].append((x + 0.6 * side, y + 1.13, 1, row))
    pins[base].append((x - 0.6 * side, y - 1.15, 1, row - 1))
    if emitter:
        pins[emitter].append((x, y, 2, emitter_band))


def strap_emitters(row, first, last):
    rect(METAL[2], COLUMN[first], ROW[row] - 0.4, COLUMN[last], ROW[row] + 0.4)


def load(net, x, body, side):
    place(pcell("rppd", w="2u", l=f"{body}u"), x - 1.0, LOAD_Y)
    rect(METAL[1], x - 0.98, LOAD_Y + body + 0.13, x + 0.98, VCC_RAIL[0] + 0.5)
    pins[net].append((x + 0.6 * side, LOAD_Y - 0.28, 1, 4))


def tail(net, fingers, x, row, stub_x):
    """An hv nmos tail of 5 um fingers: row 1 is turned over under the middle rail, row 2 sits on the bottom rail."""
    width = fingers * 1.38 + 0.3
    left = x - width / 2
    device = pcell("nmosHV", w=f"{5 * fingers}u", l="1u", ng=fingers)
    if row == 1:
        place(device, left, TAIL_TOP, db.Trans.M0)
        drain_y, source_ends = TAIL_TOP - 2.5, (TAIL_TOP, TAIL_TOP + 0.5)
    else:
        place(device, left, TAIL_BOTTOM)
        drain_y, source_ends = TAIL_BOTTOM + 2.5, (TAIL_BOTTOM - 0.6, TAIL_BOTTOM)
    for index in range(fingers + 1):
        strip = left + 0.15 + 1.38 * index
        if index % 2:
            rect(METAL[1], strip - 0.13, drain_y - 0.145, strip + 0.13, drain_y + 0.145)
            rect(CUT[1], strip - 0.095, drain_y - 0.095, strip + 0.095, drain_y + 0.095)
        else:
            rect(METAL[1], strip - 0.08, source_ends[0], strip + 0.08, source_ends[1])
    rect(METAL[2], left + 1.3, drain_y - 0.2, left + width - 1.3, drain_y + 0.2)
    pins[net].append((stub_x, drain_y, 2, 0))


def capacitor(x, top_net, bottom_net, upward, top_to, bottom_path):
    """A cap_cmim: TopMetal1 turns up or down to a TopVia1, and Metal5 carries both plates to their tracks."""
    place(pcell("cmim", w="1.2u", l="1.2u"), x - 0.6, ROW[4] - 0.6)
    turn = 1 if upward else -1
    via_y = ROW[4] + 2.2 * turn
    rect(TOP_METAL, x - 0.82, ROW[4] - 0.63 * turn, x + 0.82, via_y + 0.63 * turn)
    rect(TOP_VIA, x - 0.21, via_y - 0.21, x + 0.21, via_y + 0.21)
    rect(METAL[5], x - 0.31, via_y - 0.31, x + 0.31, via_y + 0.31)
    for (net, path) in ((top_net, [(x, via_y), *top_to]), (bottom_net, bottom_path)):
        wire(5, path, 0.4, net)
        vias(*path[-1], 4, 5)


# Routing: Metal3 from each pin to its band's track, Metal4 along the track, a Metal3 spine across bands

def route(net, tracks, spine=None, reach=None):
    """Reach stretches the track of a band, so a net can match its partner."""
    ends = defaultdict(list)
    for x, y, level, band in pins[net]:
        height = track(band, tracks[band])
        vias(x, y, level, 3)
        wire(3, [(x, y), (x, height)], 0.29, net)
        vias(x, height, 3, 4)
        ends[band].append(x)
    for band, index in tracks.items():
        xs = ends[band] + ([spine] if spine is not None else []) + list((reach or {}).get(band, ()))
        low, high = min(xs), max(xs)
        wire(4, [(low, track(band, index)), (max(high, low + 0.8), track(band, index))], 0.2, net)
    if spine is not None:
        heights = [track(band, index) for band, index in tracks.items()]
        wire(3, [(spine, min(heights)), (spine, max(heights))], 0.29, net)
        for height in heights:
            vias(spine, height, 3, 4)


# Samplers: a on the left, b its mirror image on the right

def sampler(letter):
    mirror = letter == "b"

    def col(index):
        return 15 - index if mirror else index

    def at(x):
        return WIDTH - x if mirror else x

    side = -1 if mirror else 1
    c = [COLUMN[index] for index in range(6)]
    out_p, out_n = f"{letter}p", f"{letter}n"

    def net(key):
        return f"{letter}_{key}"

    # place the preamplifier
    npn(col(0), 4, side, net("pn"), "dp")
    npn(col(1), 4, -side, net("pp"), "dn")
    for index in (0, 1):
        x = at(c[index])
        place(pcell("rppd", w="1u", l="2.985u"), x - 0.5, ROW[3] - 1.495)
        vias(x, ROW[4], 2, 3)
        wire(3, [(x, ROW[4]), (x, ROW[3] + 1.77)])
        vias(x, ROW[3] + 1.77, 1, 3)
        pins[net("tail_a")].append((x, ROW[3] - 1.775, 1, 0))
    tail(net("tail_a"), 10, at(c[0] + 3.6), 1, at(c[0] + 3.6))

    # add loads and DAC cascodes
    for index, pin_side, output, dac in ((0, 1, "pn", "n"), (1, -1, "pp", "p")):
        x = at(c[index])
        load(net(output), x, 2.66, pin_side * side)
        outward = -pin_side * side
        left = x + 2.0 if outward > 0 else x - 3.13
        drain_x, source_x = (left + 0.15, left + 0.98) if outward > 0 else (left + 0.98, left + 0.15)
        # The cascode gate goes straight up to the vcc rail and its source leaves as the DAC pin.
        place(pcell("nmosHV", w="2u", l="0.45u", ng=1), left, LOAD_Y - 0.43)
        rect(METAL[1], x + 0.98 * outward, LOAD_Y - 0.43, drain_x + 0.08 * outward, LOAD_Y - 0.13)
        rect(POLY, left + 0.34, LOAD_Y + 1.75, left + 0.79, LOAD_Y + 2.2)
        rect(CONT, left + 0.485, LOAD_Y + 1.91, left + 0.645, LOAD_Y + 2.07)
        rect(METAL[1], left + 0.435, LOAD_Y + 1.86, left + 0.695, VCC_RAIL[0] + 0.5)
        rect(THICK_OXIDE, left - 0.27, LOAD_Y - 0.95, left + 1.4, LOAD_Y + 2.45)
        rect(METAL[1], source_x - 0.13, LOAD_Y + 0.9, source_x + 0.13, LOAD_Y + 1.19)
        vias(source_x, LOAD_Y + 1.045, 1, 3, "y")
        wire(3, [(source_x, LOAD_Y + 1.045), (source_x, HEIGHT - 0.1)])
        label(f"sum_{letter}{dac}", 3, source_x, HEIGHT - 0.2)

    # place the master
    npn(col(2), 1, side, net("track_m"), "ckn", net("tail_m"), 0)
    npn(col(3), 1, -side, net("latch_m"), "ckp", net("tail_m"), 0)
    npn(col(2), 2, side, net("mn"), net("mp"))
    npn(col(3), 2, -side, net("mp"), net("mn"), net("latch_m"), 1)
    npn(col(2), 3, side, net("mn"), net("pp"), net("track_m"), 2)
    npn(col(3), 3, -side, net("mp"), net("pn"))
    npn(col(2), 4, side, net("mp"), net("pp"))
    npn(col(3), 4, -side, net("mn"), net("pn"))
    for row in (1, 2, 3):
        strap_emitters(row, min(col(2), col(3)), max(col(2), col(3)))
    # tie kickback bases to emitters
    for index in (2, 3):
        base_x = at(c[index] - 0.6 * (1 if index == 2 else -1))
        rect(METAL[2], base_x - 0.145, ROW[4] - 1.15, base_x + 0.145, ROW[4] - 0.5)
    load(net("mp"), at(c[2]), 2.815, side)
    load(net("mn"), at(c[3]), 2.815, -side)
    tail(net("tail_m"), 10, at(c[2] + 3.6), 1, at(c[2] + 3.6))

    # place the slave
    npn(col(4), 1, side, net("pass_s"), "ckp", net("tail_s"), 0)
    npn(col(5), 1, -side, net("latch_s"), "ckn", net("tail_s"), 0)
    npn(col(4), 2, side, out_n, out_p)
    npn(col(5), 2, -side, out_p, out_n, net("latch_s"), 1)
    npn(col(4), 3, side, out_n, net("mp"), net("pass_s"), 2)
    npn(col(5), 3, -side, out_p, net("mn"))
    for row in (1, 2, 3):
        strap_emitters(row, min(col(4), col(5)), max(col(4), col(5)))
    load(out_n, at(c[4]), 1.62, side)
    load(out_p, at(c[5]), 1.62, -side)
    tail(net("tail_s"), 10, at(c[4] + 3.6), 1, at(c[4] + 3.6))
    tail(net("tail_s"), 10, at(c[4] + 3.6), 2, at(c[4] + 2.4))
    # add neutralising capacitors
    capacitor(at(c[4]), out_p, net("mp"), True, [(at(c[5] + 2.0), ROW[4] + 2.2), (at(c[5] + 2.0), track(4, 0))],
              [(at(c[4] - 1.0), ROW[4] + 0.8), (at(c[3] + 2.0), ROW[4] + 0.8), (at(c[3] + 2.0), track(4, 0))])
    capacitor(at(c[5]), out_n, net("mn"), False, [(at(c[5] + 2.0), ROW[4] - 2.2), (at(c[5] + 2.0), track(3, 4))],
              [(at(c[5] - 1.0), ROW[4] - 0.8), (at(c[4] + 2.0), ROW[4] - 0.8), (at(c[4] + 2.0), ROW[4] - 1.8),
               (at(c[3] + 3.6), ROW[4] - 1.8), (at(c[3] + 3.6), track(3, 0))])

    # route the sampler nets
    route(net("tail_a"), {0: 1})
    route(net("tail_m"), {0: 1})
    route(net("tail_s"), {0: 1})
    route(net("latch_m"), {1: 0})
    route(net("latch_s"), {1: 0})
    route(net("track_m"), {1: 0, 2: 1}, at(c[2] + 1.8))
    route(net("pass_s"), {1: 0, 2: 1}, at(c[4] + 1.8))
    # The crossed outputs differ in length, so the shorter of each pair is stretched to match.
    route(net("pp"), {2: 3, 3: 2, 4: 0}, at(c[1] + 2.6), {3: (at(c[0] - 1.0),), 4: (at(c[0] - 1.4),)})
    route(net("pn"), {2: 5, 3: 4, 4: 2}, at(c[1] + 4.6))
    route(net("mp"), {1: 1, 2: 2, 3: 2, 4: 0}, at(c[3] + 2.6), {1: (at(c[2] - 7.6),), 2: (at(c[5] + 0.6),), 4: (at(c[2] - 4.0),)})
    route(net("mn"), {1: 3, 2: 0, 3: 0, 4: 2}, at(c[3] + 4.6))


sampler("a")
sampler("b")

# Place the select mux
npn(6, 4, 1, "yp", "an", "pass_a", 3)
npn(7, 4, -1, "yn", "ap")
npn(8, 4, 1, "yn", "bp")
npn(9, 4, -1, "yp", "bn", "pass_b", 3)
npn(7, 3, -1, "vcc", "sp", "follow_p", 2)
npn(8, 3, 1, "vcc", "sn", "follow_n", 2)
npn(7, 2, -1, "pass_a", "follow_p")
npn(8, 2, 1, "pass_b", "follow_n")
npn(6, 1, 1, "pass_a", "force_a")
npn(7, 1, -1, "pass_a", "force_a", "tail", 0)
npn(8, 1, 1, "pass_b", "force_b", "tail", 0)
npn(9, 1, -1, "pass_b", "force_b")
strap_emitters(4, 6, 7)
strap_emitters(4, 8, 9)
strap_emitters(2, 7, 8)
strap_emitters(1, 6, 9)
# join the two tail straps
for column in (7, 8):
    vias(COLUMN[column], ROW[2], 2, 3)
    wire(3, [(COLUMN[column], ROW[1]), (COLUMN[column], ROW[2])])
load("yn", COLUMN[7], 1.735, -1)
load("yp", COLUMN[8], 1.735, -1)
tail("tail", 20, MIDDLE, 1, MIDDLE)
tail("follow_p", 4, COLUMN[7], 2, COLUMN[7] - 1.2)
tail("follow_n", 4, COLUMN[8], 2, COLUMN[8] + 1.2)

# route the mux nets
route("tail", {0: 1})
route("pass_a", {1: 0, 2: 1, 3: 2}, COLUMN[6] + 1.8)
route("pass_b", {1: 0, 2: 1, 3: 2}, COLUMN[9] - 1.8)
route("follow_p", {0: 3, 1: 1, 2: 0}, COLUMN[7] - 2.4)
route("follow_n", {0: 3, 1: 1, 2: 0}, COLUMN[8] + 2.4)
route("force_a", {0: 4}, reach={0: (COLUMN[6] + 1.2,)})
route("force_b", {0: 4}, reach={0: (COLUMN[9] - 1.2,)})
route("sp", {2: 2}, COLUMN[7] + 1.8)
route("sn", {2: 2}, COLUMN[8] - 1.8)
route("vcc", {3: 3}, reach={3: (MIDDLE,)})
route("yp", {4: 0}, MIDDLE - 0.6)
route("yn", {4: 2}, MIDDLE + 0.6, reach={4: (COLUMN[6] + 0.6, COLUMN[9] - 0.6)})

# Route slave outputs to mux
for letter, x_p, x_n in (("a", COLUMN[5] + 2.6, COLUMN[5] + 4.6), ("b", WIDTH - COLUMN[5] - 2.6, WIDTH - COLUMN[5] - 4.6)):
    route(f"{letter}p", {1: 1, 2: 3, 3: 0, 4: 0}, x_p)
    route(f"{letter}n", {1: 3, 2: 5, 3: 4, 4: 2}, x_n)
    label(f"{letter}p", 4, x_p, track(4, 0))
    label(f"{letter}n", 4, x_n, track(4, 2))

# Route data and clocks
# Both run across the two samplers and are fed from the middle on Metal5, so a and b see equal wire.
route("dp", {3: 9}, reach={3: (MIDDLE - 1.2,)})
route("dn", {3: 7}, reach={3: (COLUMN[0] + 0.9, WIDTH - COLUMN[0] - 0.9)})
route("ckn", {0: 0}, reach={0: (COLUMN[2] - 2.1, WIDTH - COLUMN[2] + 2.1)})
route("ckp", {0: 2}, reach={0: (COLUMN[2] - 0.6, WIDTH - COLUMN[2] + 0.6)})
for net, x, y in (("dp", MIDDLE - 1.2, track(3, 9)), ("dn", MIDDLE + 1.2, track(3, 7))):
    vias(x, y, 4, 5)
    wire(5, [(x, y), (x, HEIGHT - 0.2)], 0.4, net)
    label(net, 5, x, HEIGHT - 0.3)
for net, x, y in (("ckp", MIDDLE - 0.6, track(0, 2)), ("ckn", MIDDLE + 0.6, track(0, 0)),
                  ("force_a", COLUMN[6] + 1.2, track(0, 4)), ("force_b", COLUMN[9] - 1.2, track(0, 4))):
    vias(x, y, 4, 5)
    wire(5, [(x, 0.2), (x, y)], 0.4, net)
    label(net, 5, x, 0.3)

# Bring mux pins to the top
for net, x, y in (("yp", MIDDLE - 0.6, track(4, 0)), ("yn", MIDDLE + 0.6, track(4, 2)),
                  ("sp", COLUMN[7] + 1.8, track(2, 2)), ("sn", COLUMN[8] - 1.8, track(2, 2))):
    wire(3, [(x, y), (x, HEIGHT - 0.1)], 0.2, net)
    label(net, 3, x, HEIGHT - 0.2)
# feed the follower collectors
vias(MIDDLE, 54.9, 2, 3)
wire(3, [(MIDDLE, track(3, 3)), (MIDDLE, 54.9)])
vias(MIDDLE, track(3, 3), 3, 4)

# Join tail gates on poly
# One thick-oxide rectangle covers the whole band, since the PCells' own markers leave gaps under the 0.86 um rule.
first_gate, last_gate = COLUMN[0] + 3.6 - 7.05 + 0.34, WIDTH - (COLUMN[0] + 3.6 - 7.05 + 0.34)
rect(POLY, first_gate, 7.55, last_gate, 8.25)
for index in range(int((last_gate - first_gate - 0.6) / 1.0) + 1):
    x = first_gate + 0.3 + index * 1.0
    rect(CONT, x - 0.08, 7.82, x + 0.08, 7.98)
rect(METAL[1], first_gate, 7.72, last_gate, 8.08)
rect(THICK_OXIDE, first_gate - 0.84, 1.85, last_gate + 0.84, 13.92)
label("vbn", 1, first_gate + 0.3, 7.9)

# Draw substrate ring and rails
for x, y, width, height in ((0.6, 0.6, WIDTH - 1.2, 0.78), (0.6, 56.6, WIDTH - 1.2, 0.78), (2.0, 14.25, WIDTH - 4.0, 0.78),
                            (0.6, 1.8, 0.78, 54.4), (WIDTH - 1.38, 1.8, 0.78, 54.4)):
    place(pcell("ptap1", w=f"{width:.2f}u", l=f"{height:.2f}u"), x, y)
for y0, y1 in ((0.3, 1.8), (56.4, 57.6), (13.9, 15.3)):
    rect(METAL[1], 0.3, y0, WIDTH - 0.3, y1)
for x0 in (0.3, WIDTH - 1.6):
    rect(METAL[1], x0, 0.3, x0 + 1.3, 57.6)
rect(METAL[1], 2.2, VCC_RAIL[0], WIDTH - 2.2, VCC_RAIL[1])
for x0, x1, y0, y1 in ((0.3, WIDTH - 0.3, 0.3, 1.8), (0.3, WIDTH - 0.3, 13.9, 15.3), (2.2, WIDTH - 2.2, *VCC_RAIL)):
    rect(METAL[2], x0, y0, x1, y1)
    for index in range(int((x1 - x0 - 0.6) / 0.6) + 1):
        for y in (y0 + 0.4, y1 - 0.4):
            x = x0 + 0.4 + index * 0.6
            rect(CUT[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
label("vss", 2, MIDDLE, 1.05)
label("vcc", 2, MIDDLE, 55.0)

# Report matched pairs and write
for pair in ("ap an", "bp bn", "yp yn", "ckp ckn", "dp dn", "a_pp a_pn", "a_mp a_mn", "sp sn", "follow_p follow_n"):
    print("routed length " + ", ".join(f"{net} {routed[net]:.1f} um" for net in pair.split()))
layout.write(sys.argv[1])
print(f"wrote {sys.argv[1]}")
