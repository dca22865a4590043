"""bucketphase_vi_ring layout"""

import json
import sys
from pathlib import Path

import klayout.db as db

# Sizes that the bias design sets, finger counts even
VI_FINGER_W = 5.0
VI_L = 0.5
VI_FINGERS = 24
DEGENERATION_L = 40.5
FOOT_FINGER_W = 5.0
FOOT_L = 0.5
FOOT_FINGERS = 48

# Ring and ladder
PHASES = 28
STAGES = 7
RING_SHIFT = 16
RING_P_W, RING_P_L = 6.5, 0.5
RING_N_W, RING_N_L = 3.25, 0.25
LADDER_L = 10.0
LADDER_W = 0.35
SLOT = 2.16
LANES = (0.54, 1.62)
TRACK_W = 0.32
WIRE_W = 0.32
COLUMNS = (0.36, 1.02, 1.68)
JOG = 5.0
TALL_W = 0.34

# Kit layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY, POLYRES = (64, 20), (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, LVTN, RPM = (93, 44), (94, 20), (95, 20), (125, 44), (86, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bucketphase_vi_ring")


def grid(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def label(layer, name, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(name, db.Trans(grid(x), grid(y))))


def pin(layer, name, x1, y1, x2, y2):
    rect(PIN[layer], x1, y1, x2, y2)
    label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)


def cuts(layer, x1, y1, x2, y2, size, space):
    """Fill a region with square cuts, centred in it."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = grid((x1 + x2) / 2 - (nx * pitch - space) / 2) / 1000
    y0 = grid((y1 + y2) / 2 - (ny * pitch - space) / 2) / 1000
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via1(x, y):
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2_pad(x, y):
    """Via from met2 up to met3, with its met2 landing."""
    rect(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def wire(layer, x1, y1, x2, y2, width=WIRE_W):
    """A straight wire between two points on one axis, ending half a width past each."""
    half = width / 2
    rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via_stack(x, y):
    """Via from met1 up to met3 at one point."""
    via1(x, y)
    rect(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def sd_column(x, y0, w, half_met1=0.115):
    """Contacts of one source or drain region, up to met1; returns the met1 span in y."""
    cuts(LICON, x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.17)
    rect(LI, x - 0.085, y0 - 0.02, x + 0.085, y0 + w + 0.02)
    cuts(MCON, x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.19)
    rect(MET1, x - half_met1, y0 - 0.03, x + half_met1, y0 + w + 0.03)


def band(layer, x1, x2, edge, sign, near, far):
    """A rectangle from x1 to x2, between near and far um beyond a diffusion edge (sign +1 above, -1 below)."""
    rect(layer, x1, edge + sign * near, x2, edge + sign * far)


def gate_contact(x1, x2, edge, sign):
    """Poly contact strip beyond a diffusion edge, from x1 to x2, up to met1."""
    if x2 - x1 < 0.37:
        x1, x2 = (x1 + x2) / 2 - 0.185, (x1 + x2) / 2 + 0.185
    band(POLY, x1, x2, edge, sign, 0.13, 0.55)
    band(NPC, x1 - 0.05, x2 + 0.05, edge, sign, 0.2, 0.57)
    band(LI, x1, x2, edge, sign, 0.22, 0.55)
    y1, y2 = sorted((edge + sign * 0.3, edge + sign * 0.47))
    cuts(LICON, x1 + 0.05, y1, x2 - 0.05, y2, 0.17, 0.17)
    cuts(MCON, x1 + 0.05, y1, x2 - 0.05, y2, 0.17, 0.19)
    band(MET1, x1, x2, edge, sign, 0.24, 0.53)


def fingers(x0, y0, w, l, count, gate_side, dummies=False):
    """A multi-finger MOS with a common gate strip; returns its region centres and gate centres.

    With dummies, the outer two gates get their own contacts, tied to the outer regions by the caller.
    """
    pitch = l + 0.29
    centres = [x0 + 0.145 + i * pitch for i in range(count + 1)]
    gates = [c + 0.145 + l / 2 for c in centres[:-1]]
    rect(DIFF, x0, y0, centres[-1] + 0.145, y0 + w)
    for gx in gates:
        rect(POLY, gx - l / 2, y0 - 0.13, gx + l / 2, y0 + w + 0.13)
    for x in centres:
        sd_column(x, y0, w, 0.13)
    edge = y0 + w if gate_side > 0 else y0
    inner = gates[1:-1] if dummies else gates
    gate_contact(inner[0] - l / 2, inner[-1] + l / 2, edge, gate_side)
    if dummies:
        band(NPC, gates[0] - l / 2 - 0.05, gates[-1] + l / 2 + 0.05, edge, gate_side, 0.2, 0.57)
        for gx in (gates[0], gates[-1]):
            band(POLY, gx - l / 2, gx + l / 2, edge, gate_side, 0.0, 0.55)
            band(LICON, gx - 0.085, gx + 0.085, edge, gate_side, 0.3, 0.47)
            band(MCON, gx - 0.085, gx + 0.085, edge, gate_side, 0.3, 0.47)
            band(LI, gx - 0.085, gx + 0.085, edge, gate_side, 0.22, 0.55)
            band(MET1, gx - 0.13, gx + 0.13, edge, gate_side, 0.24, 0.53)
    return centres, gates


def ladder_resistor(x, y0, length, width=LADDER_W):
    """A res_high_po of one width, its body starting 2.08 um above y0; returns its top end."""
    top_y = y0 + length + 4.16
    rect(POLY, x - width / 2, y0, x + width / 2, top_y)
    rect(POLYRES, x - width / 2, y0 + 2.08, x + width / 2, top_y - 2.08)
    rect(NPC, x - width / 2 - 0.095, y0 - 0.095, x + width / 2 + 0.095, top_y + 0.095)
    slots = max(1, int((width - 0.19 + 0.52) / 0.71))
    for head in (y0, top_y - 2.16):
        for k in range(slots):
            sx = x + (k - (slots - 1) / 2) * 0.71
            rect(LICON, sx - 0.095, head + 0.08, sx + 0.095, head + 2.08)
        rect(LI, x - width / 2, head, x + width / 2, head + 2.16)
        cuts(MCON, x - width / 2 + 0.05, head + 0.09, x + width / 2 - 0.05, head + 2.07, 0.17, 0.19)
        rect(MET1, x - width / 2 + 0.05, head + 0.03, x + width / 2 - 0.05, head + 2.13)
    return top_y


def tap_ring(x1, y1, x2, y2, kind):
    """A tap ring 0.29 um wide on li, outer edges at the given box."""
    implant = PSDM if kind == "p" else NSDM
    for a, b, c, d in ((x1, y1, x2, y1 + 0.29), (x1, y2 - 0.29, x2, y2), (x1, y1, x1 + 0.29, y2), (x2 - 0.29, y1, x2, y2)):
        rect(TAP, a, b, c, d)
        rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        rect(LI, a, b, c, d)
    cuts(LICON, x1 + 0.12, y1 + 0.06, x2 - 0.12, y1 + 0.23, 0.17, 0.17)
    cuts(LICON, x1 + 0.12, y2 - 0.23, x2 - 0.12, y2 - 0.06, 0.17, 0.17)
    cuts(LICON, x1 + 0.06, y1 + 0.52, x1 + 0.23, y2 - 0.52, 0.17, 0.17)
    cuts(LICON, x2 - 0.23, y1 + 0.52, x2 - 0.06, y2 - 0.52, 0.17, 0.17)


def tap_strip(x1, x2, y, kind):
    """A tap strip 0.29 um tall with met1 over it."""
    rect(TAP, x1, y, x2, y + 0.29)
    rect(PSDM if kind == "p" else NSDM, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.415)
    cuts(LICON, x1 + 0.12, y + 0.06, x2 - 0.12, y + 0.23, 0.17, 0.17)
    rect(LI, x1, y, x2, y + 0.29)
    cuts(MCON, x1 + 0.12, y + 0.06, x2 - 0.12, y + 0.23, 0.17, 0.19)


# Floorplan of the ring and ladder
# ph[j] is the output of inverter j-16 and the input of inverter j, so the 28 inverters form four
# seven-stage rings r = j mod 4 with nodes j(p, r) = (r + 16 p) mod 28. Each ring is one row, its
# stages in folded order so that ring neighbours sit one or two slots apart. Every node owns one
# spine, the drain line of the inverter that drives it, and all its wiring starts at the spine's ends.
# The ladder joins j(p, r) to j(p, r+1) and j(p, 3) to j(p+2, 0). Rows are stacked r0, r1, r3, r2
# with a resistor band between each pair: band A holds r0-r1, band C r3-r2, and band B the two
# links that skip a row, r1-r2 and r3-r0, each continued by a long met3 wire across one row and one
# band. The routes are equalised so that every node carries the same wire:
# - one met2 jumper or pin stub off each end of its spine,
# - one long met3 wire over a band and a row, which is the r1-r2 or r3-r0 link for r2 and r0, and
#   for r1 and r3 the wire to their pin,
# - one met2 jog of two slots over a band on that long wire, real where the link moves to the next
#   ring position and a dummy stub elsewhere,
# - one dummy resistor beside each single link in bands A and C, so every ladder resistor has the
#   same neighbours.
# r0 and r1 leave on the bottom edge, r3 and r2 on the top edge.
FOLD = [0, 6, 1, 5, 2, 4, 3]
slot_of = {position: slot for slot, position in enumerate(FOLD)}
ROW_ORDER = [0, 1, 3, 2]
OFFSET = {0: 0, 1: 0, 2: 1, 3: 1}


def node(stage, ring):
    return (ring + RING_SHIFT * stage) % PHASES


def spine_slot(stage, ring):
    """Slot of the spine of node j(stage, ring), the drain of the inverter before it."""
    return slot_of[(stage - 1 + OFFSET[ring]) % STAGES]


# Row geometry, from the bottom of the vss strap
ROW_H = 16.55
YN = 1.6
N_TOP = YN + RING_N_W
YP = N_TOP + 3.2
P_TOP = YP + RING_P_W
SPINE_LOW, SPINE_HIGH = YN + 0.2, P_TOP - 0.2
VSS_STRAP = (0.0, 0.75)
FOOT_STRAP = (0.92, 1.4)
BAND_GAP = 1.0
BAND_H = LADDER_L + 4.16
BOTTOM_MARGIN = 1.83
TOP_MARGIN = 1.03
TRACKS = [N_TOP + 0.95 + 0.5 * k for k in range(4)]

x0 = 0.8
slot_x = [x0 + s * SLOT for s in range(STAGES)]
ring_left, ring_right = slot_x[0] + 0.255, slot_x[-1] + 1.345
row_y, band_y = [], []
y = BOTTOM_MARGIN
for index in range(4):
    row_y.append(y)
    y += ROW_H
    if index < 3:
        band_y.append(y + BAND_GAP + 0.2)
        y += 2 * BAND_GAP + BAND_H + 0.4
array_top = y + TOP_MARGIN
row_of = {ring: row_y[index] for index, ring in enumerate(ROW_ORDER)}

# Supply spines right of the array
vss_x, foot_x, vdd_x, rail_x = x0 + 15.7, x0 + 16.7, x0 + 17.7, x0 + 18.7
for x in (vss_x, foot_x, vdd_x, rail_x):
    rect(MET2, x - 0.25, 0.5, x + 0.25, array_top - 0.5)


def inverter(x, y0):
    """One ring inverter in a slot, source left, gate and drain lines to the right."""
    xs, xg, xd = x + 0.4, x + 0.795, x + 1.2
    yn, n_top, yp, p_top = y0 + YN, y0 + N_TOP, y0 + YP, y0 + P_TOP
    for bottom, width in ((yn, RING_N_W), (yp, RING_P_W)):
        rect(DIFF, xs - 0.145, bottom, xd + 0.145, bottom + width)
        sd_column(xs, bottom, width, 0.13)
        sd_column(xd, bottom, width, 0.13)
    rect(MET1, xs - 0.13, y0 + FOOT_STRAP[0], xs + 0.13, yn + 0.1)
    rect(MET1, xs - 0.13, p_top - 0.1, xs + 0.13, p_top + 0.6)
    rect(POLY, xg - RING_N_L / 2, yn - 0.13, xg + RING_N_L / 2, n_top + 0.2)
    rect(POLY, xg - 0.135, n_top + 0.13, xg + 0.135, n_top + 0.55)
    rect(POLY, xg - RING_P_L / 2, yp - 0.55, xg + RING_P_L / 2, p_top + 0.13)
    for low, high in ((n_top + 0.3, n_top + 0.47), (yp - 0.47, yp - 0.3)):
        rect(LICON, xg - 0.085, low, xg + 0.085, high)
        rect(MCON, xg - 0.085, low, xg + 0.085, high)
        rect(LI, xg - 0.085, low - 0.08, xg + 0.085, high + 0.08)
    rect(MET1, xg - 0.13, n_top + 0.24, xg + 0.13, yp - 0.24)
    rect(MET1, xd - 0.13, yn + 0.03, xd + 0.13, p_top - 0.03)


def row(y0):
    """Implants, wells, taps and straps of one ring row."""
    yn, n_top, yp, p_top = y0 + YN, y0 + N_TOP, y0 + YP, y0 + P_TOP
    rect(NPC, ring_left, n_top + 0.2, ring_right, n_top + 0.57)
    rect(NPC, ring_left, yp - 0.57, ring_right, yp - 0.2)
    rect(NSDM, ring_left - 0.125, yn - 0.125, ring_right + 0.125, n_top + 0.125)
    rect(PSDM, ring_left - 0.125, yp - 0.125, ring_right + 0.125, p_top + 0.125)
    rect(LVTN, ring_left - 0.18, yn - 0.18, ring_right + 0.18, n_top + 0.18)
    rect(LVTN, ring_left - 0.18, yp - 0.7, ring_right + 0.18, p_top + 0.18)
    rect(NWELL, ring_left - 0.4, yp - 0.9, ring_right + 0.4, y0 + ROW_H)
    tap_strip(ring_left, ring_right, y0 + 0.35, "p")
    tap_strip(ring_left, ring_right, p_top + 1.3, "n")
    straps = ((y0 + VSS_STRAP[0], y0 + VSS_STRAP[1], vss_x), (y0 + FOOT_STRAP[0], y0 + FOOT_STRAP[1], foot_x),
              (p_top + 0.4, p_top + 1.0, rail_x), (p_top + 1.15, p_top + 1.75, vdd_x))
    for low, high, spine in straps:
        rect(MET1, ring_left - 0.3, low, spine + 0.25, high)
        cuts(VIA1, spine - 0.2, low + 0.05, spine + 0.2, high - 0.05, 0.15, 0.17)


def resistor_band(y0, lanes):
    """A band of vertical ladder resistors; lanes is a list of (x, dummy).

    A dummy is shorted and tied to the vss strap of the row above, to avoid a floating net.
    """
    top_y = y0 + BAND_H
    for x, dummy in lanes:
        ladder_resistor(x, y0, LADDER_L)
        if dummy:
            rect(MET1, x - 0.125, y0 + 0.03, x + 0.125, top_y + 0.2 + BAND_GAP + 0.5)
        else:
            for y in (y0 + 0.23, top_y - 0.23):
                rect(MET1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                via1(x, y)
    xs = [x for x, _ in lanes]
    rect(RPM, min(xs) - 0.375, y0 - 0.2, max(xs) + 0.375, top_y + 0.2)
    rect(PSDM, min(xs) - 0.285, y0 - 0.11, max(xs) + 0.285, top_y + 0.11)


# Rows of inverters
for ring in range(4):
    y0 = row_of[ring]
    row(y0)
    for slot in range(STAGES):
        inverter(slot_x[slot], y0)

# Ring links in the gap between the N and P rows
# Each node joins its spine to the gate line of the inverter it drives, one or two slots away.
spans = []
for position in range(STAGES):
    start = slot_x[slot_of[(position - 1) % STAGES]] + 1.2
    end = slot_x[slot_of[position]] + 0.795
    spans.append((min(start, end), max(start, end), start, end))
track_of, track_end = {}, [-1e9] * len(TRACKS)
for low, high, start, end in sorted(spans):
    track = next(k for k in range(len(TRACKS)) if track_end[k] + 0.6 < low)
    track_of[(start, end)] = track
    track_end[track] = high
for ring in range(4):
    y0 = row_of[ring]
    for low, high, start, end in spans:
        y = y0 + TRACKS[track_of[(start, end)]]
        wire(MET2, start, y, end, y, TRACK_W)
        via1(start, y)
        via1(end, y)

# Ladder bands
band_a, band_b, band_c = band_y
resistor_band(band_a, [(x + LANES[0], False) for x in slot_x] + [(x + LANES[1], True) for x in slot_x])
resistor_band(band_b, [(x + lane, False) for x in slot_x for lane in LANES])
resistor_band(band_c, [(x + LANES[0], False) for x in slot_x] + [(x + LANES[1], True) for x in slot_x])


def spine_end(stage, ring, top):
    """Spine end of a node: its x, its y and the via onto met2."""
    x = slot_x[spine_slot(stage, ring)] + 1.2
    y = row_of[ring] + (SPINE_HIGH if top else SPINE_LOW)
    via1(x, y)
    return x, y


def jumper(stage, ring, top, lane_x, head_y):
    """Met2 from a spine end along the row, then across the strap to a resistor head."""
    x, y = spine_end(stage, ring, top)
    wire(MET2, x, y, lane_x, y)
    wire(MET2, lane_x, y, lane_x, head_y)


def tall(x, y1, y2):
    """A long met3 wire with a via down to met2 at each end."""
    wire(MET3, x, y1, x, y2, TALL_W)
    via2_pad(x, y1)
    via2_pad(x, y2)


# Jogs over bands A and C at their own heights, each padded to the same length
jog_heights = {band_a: iter([band_a + 3.0 + 0.7 * k for k in range(14)]),
               band_c: iter([band_c + 3.0 + 0.7 * k for k in range(14)])}


def jog(band_y0, x_from, x_to):
    """Met2 jog at the next free height over a band; returns that height."""
    y = next(jog_heights[band_y0])
    reach = JOG - abs(x_to - x_from)
    low, high = min(x_from, x_to), max(x_from, x_to)
    if high + reach <= slot_x[-1] + SLOT:
        high += reach
    else:
        low -= reach
    wire(MET2, low, y, high, y)
    via2_pad(x_from, y)
    via2_pad(x_to, y)
    return y


def column(slot, index):
    return slot_x[slot] + COLUMNS[index]


# The far ends land clear of the jumper beside them
LANDING = 0.5


def skip_link(lane, source, target, head, end, band_y0):
    """A link that skips a row: from a band B head up or down a met3 column, a jog, then the
    target column on to the far node's spine bar."""
    wire(MET2, lane, head, source, head)
    via2_pad(source, head)
    turn = jog(band_y0, source, target)
    wire(MET3, source, head, source, turn, TALL_W)
    wire(MET3, target, turn, target, end, TALL_W)
    via2_pad(target, end)


def pin_wire(stage, ring, pin_x, edge_y, band_y0):
    """Met3 from a spine end to a cell edge, with a dummy jog over the band it crosses; returns its x."""
    x, y = spine_end(stage, ring, top=edge_y > row_of[ring])
    wire(MET2, x, y, pin_x, y)
    via2_pad(pin_x, y)
    wire(MET3, pin_x, y, pin_x, edge_y, TALL_W)
    jog(band_y0, pin_x, pin_x)
    return pin_x


bottom_pins, top_pins = [], []
for stage in range(STAGES):
    # r0: up to band A, pin stub down, spine bar out to the r3-r0 column
    slot = spine_slot(stage, 0)
    x, y = spine_end(stage, 0, top=False)
    wire(MET2, x, y, x, WIRE_W / 2)
    bottom_pins.append((MET2, node(stage, 0), x))
    jumper(stage, 0, True, slot_x[slot] + LANES[0], band_a + 0.23)
    x, y = spine_end(stage, 0, top=True)
    wire(MET2, x, y, column(slot, 1), y)
    wire(MET2, column(slot, 1), y, column(slot, 1), y - LANDING)

    # r1: down to band A, up to band B, long pin wire down over band A and row r0
    slot = spine_slot(stage, 1)
    jumper(stage, 1, False, slot_x[slot] + LANES[0], band_a + BAND_H - 0.23)
    jumper(stage, 1, True, slot_x[slot] + LANES[0], band_b + 0.23)
    bottom_pins.append((MET3, node(stage, 1), pin_wire(stage, 1, column(slot, 0), TALL_W / 2, band_a)))

    # r3: down to band B, up to band C, long pin wire up over band C and row r2
    slot = spine_slot(stage, 3)
    jumper(stage, 3, False, slot_x[slot] + LANES[1], band_b + BAND_H - 0.23)
    jumper(stage, 3, True, slot_x[slot] + LANES[0], band_c + 0.23)
    top_pins.append((MET3, node(stage, 3), pin_wire(stage, 3, column(slot, 2), array_top - TALL_W / 2, band_c)))

    # r2: down to band C, pin stub up, spine bar out to the r1-r2 column
    slot = spine_slot(stage, 2)
    jumper(stage, 2, False, slot_x[slot] + LANES[0], band_c + BAND_H - 0.23)
    x, y = spine_end(stage, 2, top=True)
    wire(MET2, x, y, x, array_top - WIRE_W / 2)
    top_pins.append((MET2, node(stage, 2), x))
    x, y = spine_end(stage, 2, top=False)
    wire(MET2, x, y, column(slot, 1), y)
    wire(MET2, column(slot, 1), y, column(slot, 1), y + LANDING)

# Links that skip a row, one ring position on: r1-r2 up from band B, r3-r0 down from it
for stage in range(STAGES):
    slot, target = spine_slot(stage, 1), spine_slot(stage, 2)
    skip_link(slot_x[slot] + LANES[0], column(slot, 0), column(target, 1),
              band_b + BAND_H - 0.23, row_of[2] + SPINE_LOW + LANDING, band_c)
    slot, target = spine_slot(stage, 3), spine_slot(stage + 2, 0)
    skip_link(slot_x[slot] + LANES[1], column(slot, 2), column(target, 1),
              band_b + 0.23, row_of[0] + SPINE_HIGH - LANDING, band_a)

# Phase pins on the bottom and top edges
for layer, index, x in bottom_pins:
    pin(layer, f"ph{index}", x - 0.15, 0.0, x + 0.15, 0.4)
for layer, index, x in top_pins:
    pin(layer, f"ph{index}", x - 0.15, array_top - 0.4, x + 0.15, array_top)
pin(MET1, "vss", ring_left, row_of[0] + VSS_STRAP[0], ring_left + 1.0, row_of[0] + VSS_STRAP[1])
label(MET1, "foot", ring_left + 0.5, row_of[0] + sum(FOOT_STRAP) / 2)
pin(MET1, "rail", ring_left, row_of[0] + P_TOP + 0.4, ring_left + 1.0, row_of[0] + P_TOP + 1.0)

# Degeneration legs, a dummy at each end
# A wide leg joins src through a neck narrower than 3 um, so the strap never becomes wide metal,
# whose 0.28 um spacing the V/I's source columns would break wherever they land near a leg's edge.
NECK_W = 2.0
bank = [("dummy", 0.35), ("ndf16", 5.73), ("nd3", 2.85), ("nd4", 5.73), ("nd2", 1.41), ("nd1", 0.69), ("nd0", 0.35),
        ("dummy", 0.35)]
bank_span = sum(width for _, width in bank) + 0.6 * (len(bank) - 1)

# Both outer regions of a fingered device with end dummies must be sources
assert VI_FINGERS % 2 == 0 and FOOT_FINGERS % 2 == 0, "V/I and foot finger counts must be even"

# V/I transistor with a dummy gate at each end, in its own well on src
vi_x0 = rail_x + 1.8
vi_top = array_top - 3.0
vi_bottom = vi_top - VI_FINGER_W
vi_regions, vi_gates = fingers(vi_x0, vi_bottom, VI_FINGER_W, VI_L, VI_FINGERS + 2, +1, dummies=True)
src_strap = (vi_bottom - 1.15, vi_bottom - 0.35)
vi_left, vi_right = vi_regions[0] - 0.145, vi_regions[-1] + 0.145
rect(MET1, vi_left - 1.2, src_strap[0], max(vi_x0 + 16.0, vi_x0 + 0.5 + bank_span), src_strap[1])
tap_strip(vi_left - 0.5, vi_right + 0.5, src_strap[0] + 0.1, "n")
rect(PSDM, vi_left - 0.125, vi_bottom - 0.125, vi_right + 0.125, vi_top + 0.125)
rect(NWELL, vi_left - 1.0, src_strap[0] - 0.3, vi_right + 1.0, vi_top + 0.9)
vi_drain_y = (vi_bottom + vi_top) / 2
rect(MET2, rail_x - 0.25, vi_drain_y - 0.2, vi_regions[-3] + 0.2, vi_drain_y + 0.2)
for index, x in enumerate(vi_regions):
    if 1 < index < len(vi_regions) - 1 and index % 2 == 0:
        via1(x, vi_drain_y)
    else:
        rect(MET1, x - 0.13, src_strap[1] - 0.1, x + 0.13, vi_bottom + 0.1)
for gx, side in ((vi_gates[0], -1), (vi_gates[-1], 1)):
    outer = gx + side * 1.0
    rect(MET1, min(gx, outer) - 0.13, vi_top + 0.24, max(gx, outer) + 0.13, vi_top + 0.53)
    rect(MET1, outer - 0.13, src_strap[0], outer + 0.13, vi_top + 0.53)
pin(MET1, "vin", vi_gates[3], vi_top + 0.24, vi_gates[5], vi_top + 0.53)
label(MET1, "src", vi_left - 0.7, sum(src_strap) / 2)

# Degeneration bank: one resistor a leg, a dummy at each end; tops on src, bottoms on the switches
# The dummies are shorted and tied to the guard ring, so no net floats.
bank_top = src_strap[0] - 2.6
bank_y0 = bank_top - DEGENERATION_L - 4.16
bank_x = {}
x = vi_x0 + 0.5
for index, (node, width) in enumerate(bank):
    centre = x + width / 2
    ladder_resistor(centre, bank_y0, DEGENERATION_L, width)
    if node == "dummy":
        rect(MET1, centre - 0.125, bank_y0 - 1.3, centre + 0.125, bank_top - 0.03)
        rect(MCON, centre - 0.085, bank_y0 - 1.24, centre + 0.085, bank_y0 - 1.07)
    else:
        bank_x[node] = (centre, width)
        neck = min(width - 0.1, NECK_W) / 2
        rect(MET1, centre - neck, bank_top - 1.0, centre + neck, src_strap[0] + 0.1)
    x += width + 0.6
bank_left, bank_right = vi_x0 + 0.5, x - 0.6
rect(RPM, bank_left - 0.2, bank_y0 - 0.2, bank_right + 0.2, bank_top + 0.2)
rect(PSDM, bank_left - 0.11, bank_y0 - 0.11, bank_right + 0.11, bank_top + 0.11)
bank_guard = (bank_left - 1.3, bank_y0 - 1.3, bank_right + 1.3, bank_top + 1.3)
tap_ring(*bank_guard, "p")
# Tied near the top, which stays clear of the row straps at any leg length
tie_y = bank_guard[3] - 1.0
rect(MET1, vss_x - 0.25, tie_y - 0.2, bank_guard[0] + 0.29, tie_y + 0.2)
cuts(MCON, bank_guard[0] + 0.06, tie_y - 0.2, bank_guard[0] + 0.23, tie_y + 0.2, 0.17, 0.19)
via1(vss_x, tie_y)

# Bank switches under their legs, drains on vdd, in their own vdd well
switches = [("ndf16", "vss", 4.0, 4), ("nd4", "bt4", 4.0, 4), ("nd3", "bt3", 2.0, 4),
            ("nd2", "bt2", 2.0, 2), ("nd1", "bt1", 2.0, 1), ("nd0", "bt0", 1.0, 1)]
sw_w = max(width for _, _, width, _ in switches)
sw_y = bank_guard[1] - 1.6 - sw_w
top_y = sw_y + 0.5
vss_gate_y = sw_y - 0.385
drains = []
sw_x0 = []
sw_right = sw_left = bank_x["ndf16"][0] - 1.5
for node, gate, width, count in switches:
    centre, leg_width = bank_x[node]
    span = count * 0.44 + 0.29
    sw_x0.append(centre - span / 2)
    regions, gates = fingers(sw_x0[-1], sw_y, width, 0.15, count, -1)
    sw_right = max(sw_right, regions[-1] + 0.145)
    sources = regions[0::2]
    drains += regions[1::2]
    rect(MET1, sources[0] - 0.13, sw_y + width + 0.3, sources[-1] + 0.13, sw_y + width + 0.6)
    for x in sources:
        rect(MET1, x - 0.13, sw_y + width - 0.1, x + 0.13, sw_y + width + 0.6)
    rect(MET1, centre - min(leg_width, 0.6) / 2, sw_y + width + 0.3, centre + min(leg_width, 0.6) / 2, bank_y0 + 1.0)
    gate_left, gate_right = min(gates[0] - 0.185, gates[0] - 0.075), max(gates[-1] + 0.185, gates[-1] + 0.075)
    if gate == "vss":
        vss_gate_x = (gates[0] + gates[-1]) / 2
        via1(vss_gate_x, vss_gate_y)
    else:
        pin(MET1, gate, gate_left, sw_y - 0.53, gate_right, sw_y - 0.24)
for x in drains:
    via1(x, top_y)
vdd_strap = (sw_y - 1.9, sw_y - 0.8)

# Take the drain bar down to the vdd strap past the last switch
drop_x = sw_right + 0.6
rect(MET2, drains[0] - 0.2, top_y - 0.2, drop_x + 0.2, top_y + 0.2)
rect(MET2, drop_x - 0.2, vdd_strap[0] + 0.05, drop_x + 0.2, top_y + 0.2)
cuts(VIA1, drop_x - 0.2, vdd_strap[0] + 0.05, drop_x + 0.2, vdd_strap[1] - 0.05, 0.15, 0.17)

# Tie the fixed legs' gates to vss on met3, over the foot, rail and vdd spines
vss_jump_x = sw_left - 0.3
rect(MET2, vss_jump_x - 0.185, vss_gate_y - 0.165, vss_gate_x + 0.16, vss_gate_y + 0.165)
via2_pad(vss_jump_x, vss_gate_y)
wire(MET3, vss_x, vss_gate_y, vss_jump_x, vss_gate_y, TALL_W)
via2_pad(vss_x, vss_gate_y)

# Vdd strap onto the vdd spine on met3, so it cannot meet a row's rail strap at any leg length
vdd_jump_x = rail_x + 0.8
rect(MET1, vdd_jump_x - 0.3, vdd_strap[0], drop_x + 0.5, vdd_strap[1])
cuts(VIA1, vdd_jump_x - 0.2, vdd_strap[0] + 0.05, vdd_jump_x + 0.2, vdd_strap[1] - 0.05, 0.15, 0.17)
for x in (vdd_x, vdd_jump_x):
    rect(MET2, x - 0.25, vdd_strap[0], x + 0.25, vdd_strap[1])
    cuts(VIA2, x - 0.1, vdd_strap[0] + 0.15, x + 0.1, vdd_strap[1] - 0.15, 0.2, 0.2)
rect(MET3, vdd_x - 0.25, vdd_strap[0] + 0.15, vdd_jump_x + 0.25, vdd_strap[1] - 0.15)
tap_strip(sw_left + 0.2, drop_x + 0.3, vdd_strap[0] + 0.4, "n")

# Switch implant stops short of the guard ring's
rect(PSDM, min(sw_x0) - 0.125, sw_y - 0.125, sw_right + 0.125, sw_y + sw_w + 0.125)
rect(NWELL, sw_left - 0.2, vdd_strap[0] - 0.2, drop_x + 0.9, sw_y + sw_w + 0.9)
pin(MET1, "vdd", sw_left, vdd_strap[0], sw_left + 1.0, vdd_strap[1])


def jump(spine_x, land_x, y):
    """Met3 from a met2 spine to a met2 landing, with two via2 cuts at each end."""
    rect(MET3, spine_x - 0.3, y - 0.4, land_x + 0.3, y + 0.4)
    for x in (spine_x, land_x):
        rect(MET2, x - 0.25, y - 0.35, x + 0.25, y + 0.35)
        cuts(VIA2, x - 0.1, y - 0.3, x + 0.1, y + 0.3, 0.2, 0.2)


# Current limit at the ring's foot, right of the bank in its own p-tap guard ring
foot_x0 = bank_guard[2] + 3.0
foot_y = sw_y
foot_top = foot_y + FOOT_FINGER_W
foot_regions, foot_gates = fingers(foot_x0, foot_y, FOOT_FINGER_W, FOOT_L, FOOT_FINGERS + 2, -1, dummies=True)
foot_left, foot_right = foot_regions[0] - 0.145, foot_regions[-1] + 0.145
rect(NSDM, foot_left - 0.125, foot_y - 0.125, foot_right + 0.125, foot_top + 0.125)

# Put sources and guard ring on a vss strap above the device, drains on a met2 bar
foot_vss = (foot_top + 0.35, foot_top + 1.15)
foot_guard = (foot_left - 1.2, foot_y - 1.3, foot_right + 1.2, foot_vss[1] - 0.1)
tap_ring(*foot_guard, "p")
cuts(MCON, foot_guard[0] + 0.12, foot_guard[3] - 0.23, foot_guard[2] - 0.12, foot_guard[3] - 0.06, 0.17, 0.19)
land_x = foot_guard[0] - 0.8
rect(MET1, land_x - 0.4, foot_vss[0], foot_guard[2], foot_vss[1])
foot_drain_y = foot_y + FOOT_FINGER_W / 2
rect(MET2, land_x - 0.25, foot_drain_y - 0.2, foot_regions[-3] + 0.2, foot_drain_y + 0.2)
for index, x in enumerate(foot_regions):
    if 1 < index < len(foot_regions) - 1 and index % 2 == 0:
        via1(x, foot_drain_y)
    else:
        rect(MET1, x - 0.13, foot_top - 0.1, x + 0.13, foot_vss[0] + 0.1)

# Tie the dummy gates out to the vss strap
for gx, side in ((foot_gates[0], -1), (foot_gates[-1], 1)):
    outer = gx + side * 1.0
    rect(MET1, min(gx, outer) - 0.13, foot_y - 0.53, max(gx, outer) + 0.13, foot_y - 0.24)
    rect(MET1, outer - 0.13, foot_y - 0.53, outer + 0.13, foot_vss[1])
pin(MET1, "vlim", foot_gates[2], foot_y - 0.53, foot_gates[4], foot_y - 0.24)

# Join foot and vss to their spines on met3, over the switches and the spines between
jump(foot_x, land_x, foot_drain_y)
jump(vss_x, land_x, sum(foot_vss) / 2)
cuts(VIA1, land_x - 0.2, sum(foot_vss) / 2 - 0.3, land_x + 0.2, sum(foot_vss) / 2 + 0.3, 0.15, 0.17)

# Write the cell and the outlines that the snapshot labels
out = Path(sys.argv[1] if len(sys.argv) > 1 else "bucketphase_vi_ring.gds")
layout.write(str(out))
regions = {
    "ring array": (ring_left - 0.4, 0.0, ring_right + 0.4, array_top),
    "V/I": (vi_left - 1.0, src_strap[0] - 0.3, vi_right + 1.0, vi_top + 0.9),
    "degeneration bank": (bank_guard[0], vdd_strap[0] - 0.2, bank_guard[2], bank_guard[3]),
    "limit (xfoot)": foot_guard,
}
out.with_suffix(".json").write_text(json.dumps({name: [round(v, 3) for v in box] for name, box in regions.items()}) + "\n")
size = top.bbox().to_dtype(layout.dbu)
print(f"wrote {out}, {size.width():.2f} x {size.height():.2f} um")
