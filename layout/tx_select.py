#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tx_select.py    drawn 2:1 select and output driver
# ---------------------------------------------------------------------------
# Usage: python3 layout/tx_select.py build/layout/tx_select.gds
#
# Coordinates are in nm on the 5 nm grid. x = 0 is the left diffusion edge of
# the data and clock rows, y = 0 the bottom of the guard ring.

import sys

import gdstk

# ---------------------------------------------------------------------------
# GDS layer/purpose pairs (calma table of the kit's sky130A.tech)
# ---------------------------------------------------------------------------
LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "npc":     (95, 20),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "capm":    (89, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "met2pin": (69, 16),
    "met3pin": (70, 16),
    "met5pin": (72, 16),
    "met1txt": (68, 5),
    "met2txt": (69, 5),
    "met3txt": (70, 5),
}

# size, space, enclosure by the layer below and above (the larger of the
# kit's two enclosures, taken on every side)
CUT = {
    "licon": (170, 170,   0,  80),
    "mcon":  (170, 190,   0,  60),
    "via1":  (150, 170,  85,  85),
    "via2":  (200, 200,  85,  65),
    "via3":  (200, 200,  90,  65),
    "via4":  (800, 800, 190, 310),
}
STACK = (("li", "mcon"), ("met1", "via1"), ("met2", "via2"), ("met3", "via3"),
         ("met4", "via4"), ("met5", None))
METALS = [metal for metal, _ in STACK]

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
FINGER_DATA = 5000      # w=200 nf=40
FINGER_TAIL = 4000      # w=632 nf=158, reference w=8 nf=2
L_DATA      = 150
L_TAIL      = 500
SD          = 280       # inner strip: licon and 55 nm to each gate
SD_END      = 290
STRIP       = 230       # met1 over a strip's mcons, 260 where a via1 lands
LICON_PITCH = 680       # one licon and li island per 0.68 um of finger

# The strips carry one licon per 0.68 um, each in its own li island, instead
# of a continuous li strip at twice the count. Neighbouring strips then face
# each other in li over half the length, which cuts the strip-to-strip and
# strip-to-gate coupling by about a fifth. The cost is twice the contact
# resistance (Magic's 185 ohm a licon: 26 ohm a strip, 1.3 ohm a device).
TAP         = 410       # licon and 120 nm each side

R_W         = 12000     # res_generic_po w=12
R_L         = 10250
R_ROWS      = 3         # licon rows a head
HEAD        = 200 + (R_ROWS - 1) * 340 + 170    # body edge to the last licon row's far edge
MIM         = 15000     # cap_mim_m3_1 w=15 l=15

# two-finger units around a drain, sharing source strips: common centroid, and
# the row's mirror image swaps A and B, as the pad columns do
ROW_UNITS   = "ABBA" * 5 + "BAAB" * 5
DATA_WIDTH  = 2 * SD_END + 80 * L_DATA + 79 * SD
CENTER      = DATA_WIDTH // 2

# tail rows from the top down; each row's gate bar faces a vss band and its
# drain ends face a tail band shared with the next row
TAIL_UNITS  = (19, 20, 21, 20)
TAIL_GATES  = ("top", "bottom", "top", "bottom")
TAIL_REF    = (None, None, 10, None)

# Each gate bar is cut at the row's middle finger into a left and a right
# half. The always-on half (ibias) and the switched half (tailb), 79 fingers
# each, change sides from row to row, so both have the same centroid. The
# reference sits in an ibias half, so the cut in its row lies right of it.
TAIL_SPLIT  = (19, 20, 22, 20)      # first finger of the right half
TAIL_LEFT   = ("ibias", "tailb", "ibias", "tailb")

# ---------------------------------------------------------------------------
# Straps, bands and columns
# ---------------------------------------------------------------------------
# DC limits assumed: met1/met2 0.65, met3/met4 1.5, met5 2.3 mA/um, T. Edwards'
# estimates for the aluminium stack, scaled from layer thickness
# (open-source-silicon.dev, sky130 channel, 2022). They lie well under the
# averages that the kit's sky130_fd_sc_hd technology LEF gives at 90 C. Each
# landing has at least two via4 (2.49 mA a via4 in that LEF). Currents below
# are for 8 mA in one pad, the clock stopped, unless marked.
BUS         = 500       # gate bus, met2
RAIL        = 4000      # met5 vdd and vss, 8 mA: 2.0 mA/um
PAD_STRAP   = 4000      # met5, 8 mA: 2.0 mA/um
PAD_COLUMN  = 1800      # met5, 3.2 mA of a row's 8 at most: 1.78 mA/um
JOG         = 1600      # met3 to met5 stack at each end of a pad column's drop
JOG_WIDE    = 3100      # and its width, for two via4 side by side
LAND4       = 2800      # met4 pad of a band landing, two via4 high
PLATE_GAP   = 400       # pad head plate to a bridge
TAIL_COLUMN = 1400      # met4, 8 mA over five, 1.95 mA at most: 1.39 mA/um
S_COLUMN    = 1200      # met3, 8 mA over six, 1.76 mA at most: 1.47 mA/um
SLOT        = 1450      # column grid, from the centre line

# In-row met3 bands over the switching rows (net, centre above the
# diffusion's bottom), each tapered to the current it carries. Data rows take
# s0 and s1 out of the diffusion into met1 + met2 bands facing the clock row.
BANDS_D0    = (("padn", 1500), ("padp", 3500))
BANDS_CK    = (("s1", 1100), ("tail", 2500), ("s0", 3900))
BANDS_D1    = (("padn", 1500), ("padp", 3500))
LAND        = 780       # strip landing, two via2; the least in-row band
S_BAND      = 1000      # room for the s band beside a data row
S_LEAST     = 400       # least s band, one via1 row along it
TAIL_BAND   = 1240      # room between two tail rows
TAIL_HIGH   = 940       # met1 band there, 0.6 mA each way at most: 0.64 mA/um
VSS_BAND    = 530       # met2 over a tap strip between two tail rows
VSS_REACH   = 700       # gate edge to the end of a source strip's met2
VSS_MID     = 1200      # met3 over the middle vss band, 2.05 mA each way: 1.47 mA/um
VSS_END     = 600       # met3 over the outer vss bands, 1 mA each way: 1.25 mA/um
VSS_SIDE    = 2420      # met3 + met4 vss straps at the row ends, 4 mA: 0.83 mA/um

# Strip currents with data held static and the clock running, in met1 0.23 um:
# a pad strip takes 0.2 mA and lands on its band with four of its six licons
# on the far side (0.13 mA, 0.58 mA/um); a clock drain strip 0.2 mA, five of
# seven (0.14 mA, 0.62 mA/um); a clock tail strip 0.2 mA, three of seven
# (0.37 mA/um); a data source strip runs whole to its band with 0.1 mA
# (0.43 mA/um) and a tail row strip with 0.1 mA (0.43 mA/um). With the clock
# stopped as well, the pad, clock drain and data source strips carry twice that.

# ---------------------------------------------------------------------------
# Floor plan gaps (nm)
# ---------------------------------------------------------------------------
RING_IN     = 600       # ring to the row ends
MIM_GAP     = 1500      # ring to the MIM, below
BUSES_GAP   = 1400      # tap to a row's gate contacts, two bus levels
S_GAP       = 700       # clock bus to the s band across the gap
STRAP_GAP   = 2700      # data row to the padp strap, over the gate buses
VDD_GAP     = HEAD + 380    # resistor body to the top tap, over the vdd head
VDD_SPACE   = 3000      # padn strap to the vdd rail

lib  = gdstk.Library("tx_select", unit=1e-6, precision=1e-9)
cell = lib.new_cell("tx_select")


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------
def rect(layer, x0, y0, x1, y1):
    if any(v % 5 for v in (x0, y0, x1, y1)):
        raise ValueError(f"{layer} off the 5 nm grid: {(x0, y0, x1, y1)}")
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"{layer} empty: {(x0, y0, x1, y1)}")
    layer_num, purpose = LAYER[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer_num, datatype=purpose))


def snap(v):
    return v - v % 5


def cuts(name, x0, y0, x1, y1):
    """Centre as many cuts as fit in the box, which is already shrunk by the
    enclosures."""
    size, space, _, _ = CUT[name]
    nx = (x1 - x0 + space) // (size + space)
    ny = (y1 - y0 + space) // (size + space)
    if nx < 1 or ny < 1:
        raise ValueError(f"{nx} x {ny} {name} do not fit in {(x0, y0, x1, y1)}")
    px = size + space
    sx = snap(x0 + (x1 - x0 - (nx - 1) * px - size) // 2)
    sy = snap(y0 + (y1 - y0 - ny * size - (ny - 1) * space) // 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * px, sy + j * (size + space)
            rect(name, x, y, x + size, y + size)
    return nx * ny


def stack(box, bottom, top):
    """Metals from bottom to top over one box, full cut arrays between."""
    x0, y0, x1, y1 = box
    for k in range(METALS.index(bottom), METALS.index(top) + 1):
        metal, cut = STACK[k]
        rect(metal, *box)
        if k < METALS.index(top):
            e = max(CUT[cut][2], CUT[cut][3])
            cuts(cut, x0 + e, y0 + e, x1 - e, y1 - e)


def between(name, lower, upper):
    """Cuts where two metal boxes overlap, inside both enclosures."""
    _, _, e_lo, e_hi = CUT[name]
    return cuts(name, max(lower[0] + e_lo, upper[0] + e_hi), max(lower[1] + e_lo, upper[1] + e_hi),
                min(lower[2] - e_lo, upper[2] - e_hi), min(lower[3] - e_lo, upper[3] - e_hi))


def via_stack(x0, x1, y0, y1, bottom, top):
    """Landing: metal pads from bottom to top over one box, cuts between;
    the bottom and top metals are drawn by their owners."""
    lo, hi = METALS.index(bottom), METALS.index(top)
    for k in range(lo, hi):
        metal, cut = STACK[k]
        if k > lo:
            rect(metal, x0, y0, x1, y1)
        e = max(CUT[cut][2], CUT[cut][3])
        cuts(cut, x0 + e, y0 + e, x1 - e, y1 - e)


def pin(metal, box, name):
    """Port: pin shape and its text, on the metal's pin purpose."""
    layer_num, purpose = LAYER[metal + "pin"]
    rect(metal + "pin", *box)
    cell.add(gdstk.Label(name, ((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000),
                         layer=layer_num, texttype=purpose))


def net_text(x, y, name, metal="met3"):
    """Name an inner net, for readable extraction."""
    layer_num, purpose = LAYER[metal + "txt"]
    cell.add(gdstk.Label(name, (x / 1000, y / 1000), layer=layer_num, texttype=purpose))


def spanner(edge, sign):
    """Box limits measured outward from edge (sign +1 up, -1 down)."""
    def span(a, b):
        return (min(edge + sign * a, edge + sign * b), max(edge + sign * a, edge + sign * b))
    return span


def slot(i):
    return CENTER + i * SLOT


# ---------------------------------------------------------------------------
# Guard ring ladder strip: p+ tap, contacted to met1
# ---------------------------------------------------------------------------
def tap_strip(x0, y0, x1, y1):
    rect("tap", x0, y0, x1, y1)
    rect("psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if x1 - x0 > y1 - y0:
        inner = (x0 + 200, y0 + 120, x1 - 200, y1 - 120)
    else:
        inner = (x0 + 120, y0 + 200, x1 - 120, y1 - 200)
    cuts("licon", *inner)
    rect("li", x0 + 120, y0 + 120, x1 - 120, y1 - 120)
    cuts("mcon", *inner)
    rect("met1", x0, y0, x1, y1)


# ---------------------------------------------------------------------------
# Source/drain strip: licon, li, mcon and met1 along one finger gap
# ---------------------------------------------------------------------------
def sd_strip(cx, y0, finger, offset=False):
    """Licons at a wide pitch, each in its own li island with one mcon, under
    a met1 strip; offset: one licon fewer, halfway between the neighbours'.
    Returns the met1 strip's bottom and top."""
    count = (finger - 120 - 170) // LICON_PITCH + 1
    first = snap(y0 + (finger - (count - 1) * LICON_PITCH - 170) // 2)
    if offset:
        count, first = count - 1, first + LICON_PITCH // 2
    for i in range(count):
        y = first + i * LICON_PITCH
        rect("licon", cx - 85, y, cx + 85, y + 170)
        rect("li", cx - 85, y - 85, cx + 85, y + 255)
        rect("mcon", cx - 85, y, cx + 85, y + 170)
    m1_lo, m1_hi = first - 60, first + (count - 1) * LICON_PITCH + 230
    rect("met1", cx - STRIP // 2, m1_lo, cx + STRIP // 2, m1_hi)
    return m1_lo, m1_hi


def land(cx, band):
    """met2 pad, via1 and via2 from a strip up to its met3 band."""
    lo, hi = band
    rect("met1", cx - 130, lo, cx + 130, hi)
    rect("met2", cx - 140, lo, cx + 140, hi)
    cuts("via1", cx - 75, lo + 85, cx + 75, hi - 85)
    cuts("via2", cx - 100, lo + 85, cx + 100, hi - 85)


def taper(layers, density, span, base, sign, strips, sinks, least, sink_width):
    """Band from span[0] to span[1], growing from base (sign +1 up, -1 down,
    0 both ways). Each strip's current (x, mA) flows along it to the nearest
    sink, and each piece is as high as its current needs at the density
    (mA/um), and no lower than least. Returns the pieces' boxes."""
    def target(x):
        return min(sinks, key=lambda c: abs(c - x))

    flows = [(x, current, target(x)) for x, current in strips]
    edges = {span[0], span[1]} | {x for x, _ in strips}
    for c in sinks:
        edges |= {c - sink_width // 2, c + sink_width // 2}
    edges = sorted(e for e in edges if span[0] <= e <= span[1])
    pieces = []
    for a, b in zip(edges, edges[1:]):
        mid = (a + b) / 2
        inside = [c for c in sinks if abs(mid - c) <= sink_width / 2]
        if inside:
            c = inside[0]
            current = max(sum(i for x, i, t in flows if t == c and x < c),
                          sum(i for x, i, t in flows if t == c and x > c))
        else:
            current = sum(i for x, i, t in flows if min(x, t) < mid < max(x, t))
        height = max(least, -(-round(current / density * 1000) // 10) * 10)
        if pieces and pieces[-1][2] == height:
            pieces[-1][1] = b
        else:
            pieces.append([a, b, height])

    boxes = []
    for a, b, height in pieces:
        lo = {0: base - height // 2, 1: base, -1: base - height}[sign]
        for metal in layers:
            rect(metal, a, lo, b, lo + height)
        boxes.append((a, lo, b, lo + height))
    return boxes


def toward_band(mid, height, other):
    """Span of the given height that covers mid by 700 nm on its far side and
    grows toward the other band."""
    if other > mid:
        return (mid - 700, mid - 700 + height)
    return (mid + 700 - height, mid + 700)


def piece(boxes, x0, x1):
    """Part of a tapered band common to every piece over x0..x1."""
    over = [b for b in boxes if b[0] < x1 and x0 < b[2]]
    return (x0, max(b[1] for b in over), x1, min(b[3] for b in over))


# ---------------------------------------------------------------------------
# Data and clock rows: 40 units, w=5 l=0.15, one gate contact per unit
# ---------------------------------------------------------------------------
def gate_contacts(y0, finger, units, devices, pitch, length):
    """Poly bars over the drains, contacts and met1 stubs up to the buses.
    devices: unit letter -> (gate, contact side, bus level). Returns buses."""
    buses, npc = {}, {}
    for u, letter in enumerate(units):
        gate, side, level = devices[letter]
        span = spanner(y0 + finger, 1) if side == "top" else spanner(y0, -1)
        gx0 = SD_END + 2 * u * pitch
        gx1 = gx0 + pitch + length
        cx = gx0 + length + SD // 2
        fingers = span(-finger - 130, 420)
        bar = span(150, 420)
        for gx in (gx0, gx1 - length):
            rect("poly", gx, fingers[0], gx + length, fingers[1])
        rect("poly", gx0, bar[0], gx1, bar[1])
        contact = span(200, 370)
        rect("licon", cx - 85, contact[0], cx + 85, contact[1])
        rect("li", cx - 185, contact[0], cx + 185, contact[1])
        rect("mcon", cx - 85, contact[0], cx + 85, contact[1])
        npc[side] = span(100, 470)

        bus = span(125 + level * (BUS + 200), 125 + level * (BUS + 200) + BUS)
        if level == 0:
            via, stub = span(210, 360), span(140, 430)
        else:
            mid = (bus[0] + bus[1]) // 2
            via = (mid - 75, mid + 75)
            stub = span(140, abs(mid - span(0, 0)[0]) + 160)
        rect("met1", cx - 160, stub[0], cx + 160, stub[1])
        rect("via1", cx - 75, via[0], cx + 75, via[1])
        buses[gate] = bus

    for lo, hi in npc.values():
        rect("npc", SD_END - 100, lo, DATA_WIDTH - SD_END + 100, hi)
    return buses


def switch_row(y0, source, devices, spec, source_side, sinks, load):
    """devices: unit letter -> (gate, drain, contact side, bus level); spec:
    in-row met3 bands (net, centre); sinks: net -> column x; load: net -> mA
    per strip. The source strips reach an edge band (source_side) or an
    in-row band. Returns the in-row bands' pieces and centres, the edge
    band's pieces and the gate buses."""
    pitch = L_DATA + SD
    rect("diff", 0, y0, DATA_WIDTH, y0 + FINGER_DATA)
    rect("nsdm", -125, y0 - 125, DATA_WIDTH + 125, y0 + FINGER_DATA + 125)
    rect("lvtn", -180, y0 - 180, DATA_WIDTH + 180, y0 + FINGER_DATA + 180)
    nets = [source if k % 2 == 0 else devices[ROW_UNITS[k // 2]][1] for k in range(2 * len(ROW_UNITS) + 1)]
    xs = [150 + k * pitch for k in range(len(nets))]
    span = (-100, DATA_WIDTH + 100)

    def strips(net):
        return [(x, load[net]) for x, n in zip(xs, nets) if n == net]

    bands, centre = {}, {}
    for net, mid in spec:
        centre[net] = y0 + mid
        bands[net] = taper(("met3",), 1.5, span, y0 + mid, 0, strips(net), sinks[net], LAND, sinks["width"][net])

    edge = None
    if source_side:
        row_edge = y0 if source_side == "bottom" else y0 + FINGER_DATA
        sign = -1 if source_side == "bottom" else 1
        edge = taper(("met1", "met2"), 1.3, span, row_edge, sign, strips(source), sinks[source],
                     S_LEAST, sinks["width"][source])
        core = spanner(row_edge, sign)(0, S_LEAST)
        cuts("via1", span[0] + 85, core[0] + 85, span[1] - 85, core[1] - 85)

    # a pad strip's licons sit halfway between those of the source strips
    for x, net in zip(xs, nets):
        m1_lo, m1_hi = sd_strip(x, y0, FINGER_DATA, net.startswith("pad"))
        if net in bands:
            land(x, (centre[net] - LAND // 2, centre[net] + LAND // 2))
        elif source_side == "bottom":
            rect("met1", x - STRIP // 2, row_edge - S_LEAST // 2, x + STRIP // 2, m1_lo + 10)
        else:
            rect("met1", x - STRIP // 2, m1_hi - 10, x + STRIP // 2, row_edge + S_LEAST // 2)

    gates = {letter: (gate, side, level) for letter, (gate, _, side, level) in devices.items()}
    buses = gate_contacts(y0, FINGER_DATA, ROW_UNITS, gates, pitch, L_DATA)
    return bands, centre, edge, buses


# ---------------------------------------------------------------------------
# Tail mirror row: w=4 l=0.5 units, gates joined by two poly bars
# ---------------------------------------------------------------------------
def tail_row(y0, units, ref_unit, gate_side, split):
    """Drain strips run out of the far edge into a tail band; source strips
    climb to met2 and cross the gate bus to the vss band; the gate bar is cut
    before finger split. Returns the row's x extent, the gate bus, the drain
    strips' x, the edge they cross and the two gate bars' x extents."""
    pitch = L_TAIL + SD
    width = 2 * SD_END + 2 * units * L_TAIL + (2 * units - 1) * SD
    x0 = snap(CENTER - width // 2)
    top = y0 + FINGER_TAIL
    rect("diff", x0, y0, x0 + width, top)
    rect("nsdm", x0 - 125, y0 - 125, x0 + width + 125, top + 125)
    rect("lvtn", x0 - 180, y0 - 180, x0 + width + 180, top + 180)
    gate_edge, sign = (top, 1) if gate_side == "top" else (y0, -1)
    span = spanner(gate_edge, sign)
    bus = span(130, 480)
    far_edge = y0 if gate_side == "top" else top

    sources = span(VSS_REACH, VSS_REACH)[0]
    drains = []
    for k in range(2 * units + 1):
        cx = x0 + 150 + k * pitch
        m1_lo, m1_hi = sd_strip(cx, y0, FINGER_TAIL)
        near = m1_hi if gate_side == "top" else m1_lo
        if k % 2 == 0:
            # source: met2 from the strip end over the gate bus
            via = (near - 235, near - 85) if gate_side == "top" else (near + 85, near + 235)
            rect("via1", cx - 75, via[0], cx + 75, via[1])
            rect("met1", cx - 130, via[0] - 85, cx + 130, via[1] + 85)
            rect("met2", cx - 140, min(via[0] - 85, sources), cx + 140, max(via[1] + 85, sources))
        elif k // 2 == ref_unit:
            # reference diode: the drain strip runs on into the gate bus
            rect("met1", cx - STRIP // 2, min(near, bus[0] + 70), cx + STRIP // 2, max(near, bus[1] - 70))
        else:
            drains.append(cx)
            far = m1_lo if gate_side == "top" else m1_hi
            reach = far_edge - TAIL_BAND // 2 * sign
            rect("met1", cx - STRIP // 2, min(far, reach), cx + STRIP // 2, max(far, reach))

    fingers = spanner(far_edge, sign)(-130, FINGER_TAIL + 420)
    for k in range(2 * units):
        gx = x0 + SD_END + k * pitch
        rect("poly", gx, fingers[0], gx + L_TAIL, fingers[1])
    gx0, gx1 = x0 + SD_END, x0 + width - SD_END
    cut = x0 + SD_END + split * pitch
    bars = ((gx0, cut - SD), (cut, gx1))
    bar, contact = span(150, 420), span(200, 370)
    npc = span(100, 470)
    rect("npc", gx0 - 100, npc[0], gx1 + 100, npc[1])
    for bx0, bx1 in bars:
        rect("poly", bx0, bar[0], bx1, bar[1])
        cuts("licon", bx0 + 80, contact[0], bx1 - 80, contact[1])
        rect("li", bx0, contact[0], bx1, contact[1])
        cuts("mcon", bx0 + 60, contact[0], bx1 - 60, contact[1])
    return (x0, x0 + width), bus, drains, far_edge, bars


# ---------------------------------------------------------------------------
# Small devices: the mode switches and inverter, l=0.15
# ---------------------------------------------------------------------------
def device(x0, y0, width, fingers, nets, kind):
    """Diffusion, implant, gate fingers and source/drain strips; the gate
    bars and wiring are the caller's. Returns net -> strips' x."""
    length = 2 * SD_END + fingers * L_DATA + (fingers - 1) * SD
    rect("diff", x0, y0, x0 + length, y0 + width)
    rect("nsdm" if kind == "n" else "psdm", x0 - 125, y0 - 125, x0 + length + 125, y0 + width + 125)
    for k in range(fingers):
        gx = x0 + SD_END + k * (L_DATA + SD)
        rect("poly", gx, y0 - 130, gx + L_DATA, y0 + width + 250)
    strips = {}
    for k, net in enumerate(nets):
        cx = x0 + 150 + k * (L_DATA + SD)
        sd_strip(cx, y0, width)
        strips.setdefault(net, []).append(cx)
    return strips


def gate_contact(cx, bar, width=320):
    """Licon, li, mcon and a met1 pad with one via1 on a poly bar. Returns
    the via's centre."""
    middle = snap((bar[0] + bar[1]) // 2)
    contact = (middle - 85, middle + 85)
    rect("licon", cx - 85, contact[0], cx + 85, contact[1])
    rect("npc", cx - 185, contact[0] - 100, cx + 185, contact[1] + 100)
    rect("li", cx - 165, contact[0], cx + 165, contact[1])
    rect("mcon", cx - 85, contact[0], cx + 85, contact[1])
    rect("met1", cx - width // 2, contact[0] - 60, cx + width // 2, contact[1] + 60)
    rect("via1", cx - 75, middle - 75, cx + 75, middle + 75)
    rect("met2", cx - 150, middle - 160, cx + 150, middle + 160)
    return cx, middle


# ---------------------------------------------------------------------------
# Resistor: res_generic_po body, contacted heads, each stacked to met2
# ---------------------------------------------------------------------------
def head(x0, edge, sign):
    """R_ROWS licon rows under one li plate, mcons over all of it, met1 and
    met2 above with via1 between. Returns the metal box."""
    span = spanner(edge, sign)
    poly, contact = span(0, HEAD + 80), span(200, HEAD)
    li, metal = span(180, HEAD + 20), span(120, HEAD + 80)
    rect("poly", x0, poly[0], x0 + R_W, poly[1])
    cuts("licon", x0 + 135, contact[0], x0 + R_W - 135, contact[1])
    rect("npc", x0 - 100, contact[0] - 100, x0 + R_W + 100, contact[1] + 100)
    rect("li", x0 + 55, li[0], x0 + R_W - 55, li[1])
    cuts("mcon", x0 + 60, li[0], x0 + R_W - 60, li[1])

    box = (x0, metal[0], x0 + R_W, metal[1])
    stack(box, "met1", "met2")
    return box


def resistor(x0, y_body):
    rect("poly", x0, y_body, x0 + R_W, y_body + R_L)
    rect("polyres", x0, y_body, x0 + R_W, y_body + R_L)
    return head(x0, y_body, -1), head(x0, y_body + R_L, 1)


def column(metal, x, width, lo, hi):
    box = (x - width // 2, lo, x + width // 2, hi)
    rect(metal, *box)
    return box


def landing(x, width, band, bottom, top):
    """Stack from a band of metal bottom up to a column of metal top."""
    via_stack(x - width // 2, x + width // 2, band[1], band[3], bottom, top)


# ===========================================================================
# Placement
# ===========================================================================
left  = -RING_IN - TAP
right = DATA_WIDTH + RING_IN + TAP
PADS  = {"padn": (-10, -2, 6), "padp": (-6, 2, 10)}        # column slots
OTHER = {"padn": "padp", "padp": "padn"}
TAILS = (-8, -4, 0, 4, 8)
SIDES = (-9, -5, -1, 1, 5, 9)

# ---------------------------------------------------------------------------
# Floor plan, bottom to top
# ---------------------------------------------------------------------------
rungs = [0]
mim_x = snap(CENTER - MIM // 2)
mim_y = TAP + MIM_GAP
mim_top = mim_y + MIM
vss_rail = (left, mim_top - 2300, right, mim_top - 2300 + RAIL)

# tail rows, bottom up: vss band, row, tail band, row, vss band, ...
tail_y = [0] * 4
tail_y[3] = vss_rail[3] + 300 + 1090
tail_y[2] = tail_y[3] + FINGER_TAIL + TAIL_BAND
tail_y[1] = tail_y[2] + FINGER_TAIL + 1650
tail_y[0] = tail_y[1] + FINGER_TAIL + TAIL_BAND
d1_y  = tail_y[0] + FINGER_TAIL + 1090 + 300 + 1325
ck_y  = d1_y + FINGER_DATA + S_BAND + S_GAP + 625
d0_y  = ck_y + FINGER_DATA + 625 + S_GAP + S_BAND
d0_rung = d0_y + FINGER_DATA + BUSES_GAP

# met5 at the top: padp strap, padn strap, vdd rail, with room under the
# padp strap for the padn columns' drop to met3, clear of d0's bands
padp_lo = d0_y + FINGER_DATA + STRAP_GAP
padn_lo = padp_lo + PAD_STRAP + 1600
top   = padn_lo + PAD_STRAP + VDD_SPACE + RAIL
# the pad heads' plates reach down to 400 nm over the lower jogs, and from
# there up to the head metal (120 nm off the body) hold three via4 rows
plate_lo = padp_lo - 1600 + PLATE_GAP
r_body = plate_lo + 3 * 800 + 2 * 800 + 2 * 310 + 120
if r_body + R_L + VDD_GAP + TAP > top:
    raise ValueError("the resistors do not fit under the vdd rail")

# ---------------------------------------------------------------------------
# Tail mirror and reference
# ---------------------------------------------------------------------------
tails = [tail_row(tail_y[r], TAIL_UNITS[r], TAIL_REF[r], TAIL_GATES[r], TAIL_SPLIT[r]) for r in range(4)]
block = (min(t[0][0] for t in tails) - 100, max(t[0][1] for t in tails) + 100)

# tail bands between rows 0/1 and 2/3, clear of the poly end caps; vss bands
# (over a tap strip) at the gate sides
tail_bands = []
for r in (0, 2):
    middle = (tails[r][3] + tails[r + 1][3]) // 2
    band = (block[0], middle - TAIL_HIGH // 2, block[1], middle + TAIL_HIGH // 2)
    rect("met1", *band)
    tail_bands.append([band])

# the two rows of a pair sit closer than the lvtn spacing: one implant over both
for r in (0, 2):
    lo, hi = tail_y[r + 1] + FINGER_TAIL, tail_y[r]
    rect("lvtn", min(tails[r][0][0], tails[r + 1][0][0]) - 180, lo,
         max(tails[r][0][1], tails[r + 1][0][1]) + 180, hi)
vss_bands = []
for r, edge, reach in ((0, tail_y[0] + FINGER_TAIL, VSS_END), (1, tail_y[1], VSS_MID),
                       (3, tail_y[3], VSS_END)):
    sign = 1 if TAIL_GATES[r] == "top" else -1
    lo, hi = spanner(edge, sign)(620, 620 + TAP)
    rungs.append(lo)
    band = (block[0] + 110, (lo + hi) // 2 - VSS_BAND // 2, block[1] - 110, (lo + hi) // 2 + VSS_BAND // 2)
    rect("met2", *band)
    cuts("via1", band[0] + 200, lo + 85, band[2] - 200, hi - 85)
    wide = (block[0], (lo + hi) // 2 - reach // 2, block[1], (lo + hi) // 2 + reach // 2)
    rect("met3", *wide)
    between("via2", band, wide)
    vss_bands.append(band)

# gate spines at both row ends, ibias outside and tailb inside; each row's
# half bus runs under the other spine to its own
spines = ((-300, 200), (DATA_WIDTH - 200, DATA_WIDTH + 300))
inner = ((340, 690), (DATA_WIDTH - 690, DATA_WIDTH - 340))
spine_lo = mim_y + MIM // 2 - 1000
SWITCH_RUN = (600, 1000)        # met2 tailb run under the switch row
TAILB_LINK = (11000, 11500)     # met1 tailb link under the MIM
spine_hi = max(t[1][1] for t in tails)
for sx0, sx1 in spines:
    rect("met2", sx0, spine_lo, sx1, spine_hi)
rect("met2", inner[0][0], TAILB_LINK[0], inner[0][1], spine_hi)
rect("met2", inner[1][0], SWITCH_RUN[0], inner[1][1], spine_hi)
rect("met1", inner[0][0], TAILB_LINK[0], inner[1][1], TAILB_LINK[1])
for sx0, sx1 in inner:
    cuts("via1", sx0 + 85, TAILB_LINK[0] + 85, sx1 - 85, TAILB_LINK[1] - 85)
for r, (_, (glo, ghi), _, _, bars) in enumerate(tails):
    ends = [spines[0], inner[1]] if TAIL_LEFT[r] == "ibias" else [inner[0], spines[1]]
    rect("met1", ends[0][0], glo, bars[0][1], ghi)
    rect("met1", bars[1][0], glo, ends[1][1], ghi)
    for sx0, sx1 in ends:
        cuts("via1", sx0 + 85, glo + 85, sx1 - 85, ghi - 85)

# ---------------------------------------------------------------------------
# Hold capacitor: top plate (capm, met4) on ibias, bottom plate (met3) on vss
# ---------------------------------------------------------------------------
rect("capm", mim_x, mim_y, mim_x + MIM, mim_y + MIM)
rect("met3", mim_x - 140, mim_y - 140, mim_x + MIM + 140, mim_y + MIM + 140)
rect("met4", mim_x, mim_y, mim_x + MIM, mim_y + MIM)
cuts("via3", mim_x + 140, mim_y + 140, mim_x + MIM - 140, mim_y + MIM - 140)

# bottom plate up into the lowest vss band
link = (mim_x - 140, mim_top, mim_x + MIM + 140, vss_bands[-1][3])
rect("met3", *link)
net_text(CENTER, mim_top + 700, "vss")

# top plate out to both ibias spines and to the pass switch
strap = (mim_y + MIM // 2 - 1000, mim_y + MIM // 2 + 1000)
rect("met4", spines[0][0] - 150, strap[0], mim_x, strap[1])
rect("met4", mim_x + MIM, strap[0], spines[1][1], strap[1])
stack((spines[0][0] - 150, strap[0], spines[0][1] + 150, strap[1]), "met2", "met4")
stack((spines[1][0], strap[0], spines[1][1], strap[1]), "met2", "met4")

# ---------------------------------------------------------------------------
# Switching rows: d1 gates below, clock gates split, d0 gates above; s0 and
# s1 run out of the data rows into bands facing the clock row
# ---------------------------------------------------------------------------
sinks = {"padn": [slot(i) for i in PADS["padn"]], "padp": [slot(i) for i in PADS["padp"]],
         "s0": [slot(i) for i in SIDES], "s1": [slot(i) for i in SIDES], "tail": [slot(i) for i in TAILS],
         "width": {"padn": PAD_COLUMN, "padp": PAD_COLUMN, "s0": S_COLUMN, "s1": S_COLUMN,
                   "tail": TAIL_COLUMN}}
load = {"padn": 0.4, "padp": 0.4, "s0": 0.2, "s1": 0.2}
d1_bands, d1_mid, s1_band, buses = switch_row(d1_y, "s1", {"A": ("d1p", "padn", "bottom", 0),
                                                         "B": ("d1n", "padp", "bottom", 1)},
                                              BANDS_D1, "top", sinks, load)
# ckp is contacted on the s1 side and ckn on the s0 side. A clock gate then
# couples to the other pair's source, which moves with it, rather than to its
# own drain, which moves against it (0.7 ps of the edge at ss).
ck_bands, ck_mid, _, more = switch_row(ck_y, "tail", {"A": ("ckp", "s0", "bottom", 0),
                                                      "B": ("ckn", "s1", "top", 0)},
                                       BANDS_CK, None, sinks, {"tail": 0.2, "s0": 0.4, "s1": 0.4})
buses.update(more)
d0_bands, d0_mid, s0_band, more = switch_row(d0_y, "s0", {"A": ("d0p", "padn", "top", 0),
                                                         "B": ("d0n", "padp", "top", 1)},
                                             BANDS_D0, "bottom", sinks, load)
buses.update(more)
for net in ("s0", "s1", "tail"):
    net_text(CENTER, ck_mid[net], net)

# s0 and s1: met3 columns from the clock row's bands across the bus to the data rows' bands
for i in SIDES:
    x = slot(i)
    top_band = piece(s0_band, x - S_COLUMN // 2, x + S_COLUMN // 2)
    low_band = piece(s1_band, x - S_COLUMN // 2, x + S_COLUMN // 2)
    up = column("met3", x, S_COLUMN, ck_mid["s0"], top_band[3])
    down = column("met3", x, S_COLUMN, low_band[1], ck_mid["s1"])
    between("via2", top_band, up)
    between("via2", low_band, down)

# gate buses out to the left edge
for gate, (lo, hi) in buses.items():
    rect("met2", left, lo, DATA_WIDTH - SD_END + 100, hi)
    pin("met2", (left, lo, left + 400, hi), gate)

# ---------------------------------------------------------------------------
# Tail columns: from the clock row's band down to the lower tail band
# ---------------------------------------------------------------------------
for i in TAILS:
    x = slot(i)
    w = TAIL_COLUMN // 2
    lowest = piece(tail_bands[1], x - w, x + w)
    box = column("met4", x, TAIL_COLUMN, lowest[1], ck_mid["tail"] + 300)
    between("via3", piece(ck_bands["tail"], x - w, x + w), box)
    for band in tail_bands:
        landing(x, TAIL_COLUMN, piece(band, x - w, x + w), "met1", "met4")

# vss straps at both ends of the tail rows, over the ibias spines, from
# every vss band down to the rail above the MIM
for x0, x1 in ((block[0] + 800 - VSS_SIDE, block[0] + 800), (block[1] - 800, block[1] - 800 + VSS_SIDE)):
    box = (x0, vss_rail[1], x1, vss_bands[0][3])
    rect("met3", *box)
    rect("met4", *box)
    between("via3", box, box)
    between("via4", (x0, vss_rail[1], x1, vss_rail[3]), vss_rail)
rect("met5", *vss_rail)
pin("met5", (left, vss_rail[1], left + 2000, vss_rail[3]), "vss")

# ---------------------------------------------------------------------------
# Back-termination resistors, pad straps and columns
# ---------------------------------------------------------------------------
r_x = {"padn": slot(-10) - PAD_COLUMN // 2, "padp": slot(10) + PAD_COLUMN // 2 - R_W}
heads = {net: resistor(x0, r_body) for net, x0 in r_x.items()}
vdd_rail = (left, top - RAIL, right, top)

# vdd heads: met3 and met4 plates under the rail, two via4 high
for net in r_x:
    high = heads[net][1]
    box = (high[0], min(high[1], vdd_rail[1]), high[2], vdd_rail[3] - 120)
    rect("met3", *box)
    rect("met4", *box)
    between("via2", high, box)
    between("via3", box, box)
    between("via4", box, vdd_rail)
rect("met5", *vdd_rail)
pin("met5", (left, vdd_rail[1], left + 2000, vdd_rail[3]), "vdd")

# padn strap above the padp strap, both in met5
padn_strap = (left, padn_lo, slot(6) + JOG_WIDE // 2, padn_lo + PAD_STRAP)
padp_strap = (slot(-6) - PAD_COLUMN // 2, padp_lo, right, padp_lo + PAD_STRAP)
straps = {"padn": padn_strap, "padp": padp_strap}
for net, box in straps.items():
    rect("met5", *box)
    end = box[0] if net == "padn" else box[2] - 2000
    pin("met5", (end, box[1], end + 2000, box[3]), net)

# columns: met5 from the strap down to the lower data row's band; a padn
# column under the padp strap drops to met3 and met4 there
jog = (padp_strap[1] - 1600 - JOG, padp_strap[3] + 1600 + JOG)
for net, slots in PADS.items():
    for i in slots:
        x = slot(i)
        lo = toward_band(d1_mid[net], LAND4, d1_mid[OTHER[net]])[0] - 200
        hi = straps[net][3]
        if net == "padn" and i != -10:
            column("met5", x, PAD_COLUMN, jog[1] - JOG, hi)
            column("met5", x, PAD_COLUMN, lo, jog[0] + JOG)
            bridge = column("met3", x, PAD_COLUMN, jog[0], jog[1])
            rect("met4", *bridge)
            between("via3", (bridge[0], jog[0] + JOG, bridge[2], jog[1] - JOG), bridge)
            for y0 in (jog[0], jog[1] - JOG):
                stack((x - JOG_WIDE // 2, y0, x + JOG_WIDE // 2, y0 + JOG), "met3", "met5")
        else:
            column("met5", x, PAD_COLUMN, lo, hi)
        if -6 <= i <= 6:
            # the padp columns that mirror the padn drops carry the same
            # met3 and met4 up under the padn strap, so both pads see the same
            if net == "padp":
                stack((x - JOG_WIDE // 2, jog[0], x + JOG_WIDE // 2, jog[0] + JOG), "met3", "met5")
                bridge = column("met3", x, PAD_COLUMN, jog[0], jog[1])
                rect("met4", *bridge)
                between("via3", (bridge[0], jog[0] + JOG, bridge[2], bridge[3]), bridge)

        # landings on the data rows' bands
        for bands, mids in ((d0_bands, d0_mid), (d1_bands, d1_mid)):
            band = piece(bands[net], x - PAD_COLUMN // 2, x + PAD_COLUMN // 2)
            pad = toward_band(mids[net], LAND4, mids[OTHER[net]])
            pad = (x - PAD_COLUMN // 2, pad[0], x + PAD_COLUMN // 2, pad[1])
            rect("met4", *pad)
            between("via3", band, pad)
            between("via4", pad, (x - PAD_COLUMN // 2, lo, x + PAD_COLUMN // 2, hi))

# ---------------------------------------------------------------------------
# Pad heads: met3 and met4 plates from each pad head down to plate_lo
# ---------------------------------------------------------------------------
# A plate is cut around each bridge that crosses under its head, so the two
# plates are mirror images. padp lands in its strap above. padn, which has the
# padp strap above, lands in a met5 block on its outer column, kept 1.6 um off
# the padp jog at slot -6; its plate's part right of the slot -6 bridge lands
# nowhere and is kept as the mirror image of padp's.
bridges = [slot(i) for slots in PADS.values() for i in slots if -6 <= i <= 6]
padn_block = (r_x["padn"], plate_lo, slot(-6) - JOG_WIDE // 2 - 1600, heads["padn"][0][3])
rect("met5", *padn_block)
landing5 = {"padp": padp_strap, "padn": padn_block}
for net in PADS:
    low = heads[net][0]
    spans = [(low[0], low[2])]
    for x in bridges:
        cut = (x - PAD_COLUMN // 2 - PLATE_GAP, x + PAD_COLUMN // 2 + PLATE_GAP)
        spans = [part for a, b in spans
                 for part in ((a, min(b, cut[0])), (max(a, cut[1]), b)) if part[1] > part[0]]
    for x0, x1 in spans:
        plate = (x0, plate_lo, x1, low[3])
        rect("met3", *plate)
        rect("met4", *plate)
        between("via2", low, plate)
        between("via3", plate, plate)
        target = landing5[net]
        if x0 < target[2] and target[0] < x1:
            between("via4", plate, target)


# ---------------------------------------------------------------------------
# Guard ring ladder: strips at the bottom, in the vss bands, above d0 and at
# the top; sides joined
# ---------------------------------------------------------------------------
rungs += [d0_rung, top - TAP]
rungs.sort()
for y in rungs:
    tap_strip(left, y, right, y + TAP)
for lo, hi in zip(rungs, rungs[1:]):
    tap_strip(left, lo + TAP, left + TAP, hi)
    tap_strip(right - TAP, lo + TAP, right, hi)

# ---------------------------------------------------------------------------
# Mode switches and inverter, right of the MIM
# ---------------------------------------------------------------------------
# The pass (eight fingers) and the clamp sit in one row with their gates up.
# The inverter stands over the clamp, shifted so that its output strip drops
# straight onto the clamp's gate contact. The clamp keeps 0.38 um of nsdm
# spacing from the pass, and the inverter's n well 0.34 um.
mode = (left, spine_lo - 2000, left + 1200, spine_lo - 1400)
PASS_FINGERS, PASS_WIDTH = 8, 4000
pass_x, clamp_x, row_y = 27400, 31780, 1200
inverter_x = clamp_x + 215
invn_y, invp_y = 3100, 4250
ntap_y = invp_y + 1000 + 350

passes = device(pass_x, row_y, PASS_WIDTH, PASS_FINGERS, ("ibias", "tailb") * (PASS_FINGERS // 2) + ("ibias",), "n")
clamp = device(clamp_x, row_y, 1000, 1, ("tailb", "vss"), "n")
invn = device(inverter_x, invn_y, 500, 1, ("moden", "vss"), "n")
invp = device(inverter_x, invp_y, 1000, 1, ("moden", "vdd"), "p")

# pass: gate bar over all fingers, contacted over a middle tailb strip
pass_top = row_y + PASS_WIDTH
bar = (pass_top + 250, pass_top + 520)
rect("poly", pass_x + SD_END, bar[0], pass_x + SD_END + PASS_FINGERS * L_DATA + (PASS_FINGERS - 1) * SD, bar[1])
pass_gate = gate_contact(passes["tailb"][PASS_FINGERS // 4], bar)

# clamp: one gate with its own contact pad
clamp_top = row_y + 1000
bar = (clamp_top + 250, clamp_top + 520)
gate_x = clamp_x + SD_END + L_DATA // 2
rect("poly", gate_x - 165, bar[0], gate_x + 165, bar[1])
clamp_gate = gate_contact(gate_x, bar)

# inverter: one gate through both devices, contacted between them on the right
gate = (inverter_x + SD_END, inverter_x + SD_END + L_DATA)
rect("poly", gate[0], invn_y - 130, gate[1], invp_y + 1000 + 130)
bar = (invn_y + 500 + 120, invn_y + 500 + 450)
rect("poly", gate[0], bar[0], gate[1] + 410, bar[1])
inverter_gate = gate_contact(gate[1] + 245, bar)

# p device: n well with its vdd tap above
rect("nwell", inverter_x - 400, invn_y + 500 + 340, inverter_x + 730 + 400, ntap_y + TAP + 400)
rect("tap", inverter_x, ntap_y, inverter_x + 730, ntap_y + TAP)
rect("nsdm", inverter_x - 125, ntap_y - 125, inverter_x + 730 + 125, ntap_y + TAP + 125)
cuts("licon", inverter_x + 120, ntap_y + 120, inverter_x + 730 - 120, ntap_y + TAP - 120)
rect("li", inverter_x + 120, ntap_y + 120, inverter_x + 730 - 120, ntap_y + TAP - 120)
cuts("mcon", inverter_x + 120, ntap_y + 120, inverter_x + 730 - 120, ntap_y + TAP - 120)
vdd_tap = (inverter_x, ntap_y, inverter_x + 1800, ntap_y + TAP)
rect("met1", *vdd_tap)
rect("met1", invp["vdd"][0] - STRIP // 2, invp_y + 500, invp["vdd"][0] + STRIP // 2, ntap_y + 10)

# vss strips down to the bottom ring
rect("met1", clamp["vss"][0] - STRIP // 2, 200, clamp["vss"][0] + STRIP // 2, row_y + 500)
rect("met1", invn["vss"][0] - STRIP // 2, 200, invn["vss"][0] + STRIP // 2, invn_y + 250)

# moden: the inverter's drains and the clamp's gate in one met1 line
moden = invn["moden"][0]
rect("met1", moden - STRIP // 2, clamp_gate[1], moden + STRIP // 2, invp_y + 500)
net_text(moden, (clamp_gate[1] + invn_y) // 2, "moden", "met1")

# tailb: strips down to a met2 run out to the tailb spine
for strip in passes["tailb"] + clamp["tailb"]:
    rect("met1", strip - STRIP // 2, SWITCH_RUN[1], strip + STRIP // 2, row_y + 500)
    rect("met1", strip - 130, SWITCH_RUN[0], strip + 130, SWITCH_RUN[1])
    cuts("via1", strip - 75, SWITCH_RUN[0] + 85, strip + 75, SWITCH_RUN[1] - 85)
rect("met2", passes["tailb"][0] - 200, SWITCH_RUN[0], inner[1][1], SWITCH_RUN[1])
net_text((clamp["tailb"][0] + inner[1][0]) // 2, (SWITCH_RUN[0] + SWITCH_RUN[1]) // 2, "tailb", "met2")

# ibias: strips up to a met1 bar, a stack to met4 and the MIM's top plate
ibias_bar = (mim_x + MIM + 1350, pass_top + 700, passes["ibias"][-1] + STRIP // 2, pass_top + 1000)
rect("met1", *ibias_bar)
for strip in passes["ibias"]:
    rect("met1", strip - STRIP // 2, pass_top - 500, strip + STRIP // 2, ibias_bar[3])
# The stack keeps 1.35 um off the MIM (capm to other met3), and its met2
# stays 0.2 um under the mode line.
ibias_stack = (ibias_bar[0], ibias_bar[3] - 1000, ibias_bar[0] + 1000, ibias_bar[3])
stack(ibias_stack, "met1", "met4")
rect("met4", ibias_stack[0], ibias_stack[1], ibias_stack[2], strap[1])

# mode: the stub's met2 along under the MIM, legs down to both gates
rect("met2", mode[0], mode[1], inverter_gate[0] + 150, mode[3])
for x, y in (pass_gate, inverter_gate):
    rect("met2", x - 150, y - 160, x + 150, mode[3])

# vdd: met2 down the right edge from the rail, met3 across the tailb spine
vdd_line = (spines[1][1] + 140, vdd_tap[1], right - 110, top - RAIL + 1000)
rect("met2", *vdd_line)
stack((spines[1][1] - 820, top - RAIL + 100, right - 110, top - 100), "met2", "met4")
between("via4", (spines[1][1] - 820, top - RAIL + 100, right - 110, top - 100), (left, top - RAIL, right, top))
turn = (vdd_tap[2] - 600, vdd_tap[1], vdd_tap[2], vdd_tap[3])
rect("met2", *turn)
cuts("via1", turn[0] + 85, turn[1] + 85, turn[2] - 85, turn[3] - 85)
rect("met3", turn[0], turn[1], vdd_line[2], turn[3])
between("via2", turn, turn)
between("via2", vdd_line, (vdd_line[0], turn[1], vdd_line[2], turn[3]))

# ---------------------------------------------------------------------------
# ibias and mode ports
# ---------------------------------------------------------------------------
rect("met2", left, spine_lo, spines[0][1], spine_lo + BUS)
pin("met2", (left, spine_lo, left + 400, spine_lo + BUS), "ibias")

rect("met2", *mode)
rect("met3", *mode)
cuts("via2", mode[0] + 85, mode[1] + 85, mode[2] - 85, mode[3] - 85)
pin("met3", (left, mode[1], left + 400, mode[3]), "mode")

if len(sys.argv) != 2:
    sys.exit("usage: tx_select.py OUT.gds")
lib.write_gds(sys.argv[1])
