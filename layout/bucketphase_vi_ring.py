"""bucketphase_vi_ring layout"""

import sys

import klayout.db as db

# Bias sizes still open
VI_FINGER_W = 5.0
VI_L = 0.35
VI_FINGERS = 10
DEGENERATION_L = 34.0
LIMIT_FINGER_W = 6.0
LIMIT_L = 0.5
LIMIT_FINGERS = 8

# Ring and ladder
PHASES = 28
RING_SHIFT = 16
RING_P_W, RING_P_L = 6.5, 0.5
RING_N_W, RING_N_L = 3.25, 0.25
LADDER_L = 10.0
LADDER_W = 0.35
LADDER_PITCH = 1.08
PAIR_PITCH = 2.16
TRACK_PITCH = 0.55
TRACK_W = 0.3
DROP_W = 0.4

# Kit layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY, POLYRES = (64, 20), (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, LVTN, RPM = (93, 44), (94, 20), (95, 20), (125, 44), (86, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bucketphase_vi_ring")


def grid(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def pin(layer, name, x1, y1, x2, y2):
    rect(PIN[layer], x1, y1, x2, y2)
    text = db.Text(name, db.Trans(grid((x1 + x2) / 2), grid((y1 + y2) / 2)))
    top.shapes(layout.layer(*LABEL[layer])).insert(text)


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


# Ring rows
# Pairs share a source; inverter 2p on the left of pair p, 2p+1 on the right.
ring_x0 = 3.0
pair_centres = [ring_x0 + 0.945 + p * PAIR_PITCH for p in range(PHASES // 2)]
ring_left, ring_right = ring_x0, pair_centres[-1] + 0.945
gate_x, drain_x = {}, {}
for p, cx in enumerate(pair_centres):
    for side, j in ((-1, 2 * p), (1, 2 * p + 1)):
        gate_x[j] = cx + side * 0.395
        drain_x[j] = cx + side * 0.80

# NMOS row, sources down to vss
yn = 0.0
ring_n_top = yn + RING_N_W
for cx in pair_centres:
    rect(DIFF, cx - 0.945, yn, cx + 0.945, ring_n_top)
    sd_column(cx, yn, RING_N_W, 0.13)
    rect(MET1, cx - 0.13, yn - 1.0, cx + 0.13, yn + 0.1)
for j in range(PHASES):
    rect(POLY, gate_x[j] - RING_N_L / 2, yn - 0.13, gate_x[j] + RING_N_L / 2, ring_n_top + 0.2)
    rect(POLY, gate_x[j] - 0.135, ring_n_top + 0.13, gate_x[j] + 0.135, ring_n_top + 0.55)
    sd_column(drain_x[j], yn, RING_N_W, 0.13)
    x = gate_x[j]
    rect(LICON, x - 0.085, ring_n_top + 0.3, x + 0.085, ring_n_top + 0.47)
    rect(MCON, x - 0.085, ring_n_top + 0.3, x + 0.085, ring_n_top + 0.47)
    rect(LI, x - 0.085, ring_n_top + 0.22, x + 0.085, ring_n_top + 0.55)
rect(NPC, ring_left, ring_n_top + 0.2, ring_right, ring_n_top + 0.57)
rect(NSDM, ring_left - 0.125, yn - 0.125, ring_right + 0.125, ring_n_top + 0.125)
rect(LVTN, ring_left - 0.18, yn - 0.18, ring_right + 0.18, ring_n_top + 0.18)
vss_strap = (yn - 1.6, yn - 0.6)
rect(MET1, ring_left - 0.5, vss_strap[0], ring_right + 0.5, vss_strap[1])
tap_strip(ring_left, ring_right, yn - 1.25, "p")
pin(MET1, "vss", ring_left, vss_strap[0], ring_left + 1.0, vss_strap[1])

# Phase bus, one met2 track a node, with a dummy track at each edge
bus_bottom = ring_n_top + 1.2
tracks = PHASES + 2
track_y = {t: bus_bottom + (tracks - 1 - t) * TRACK_PITCH + TRACK_W / 2 for t in range(tracks)}
bus_top = track_y[0] + TRACK_W / 2
phase_track = {k: k + 1 for k in range(PHASES)}

# PMOS row in the rail well, sources up to rail
yp = bus_top + 1.2
ring_p_top = yp + RING_P_W
for cx in pair_centres:
    rect(DIFF, cx - 0.945, yp, cx + 0.945, ring_p_top)
    sd_column(cx, yp, RING_P_W, 0.13)
    rect(MET1, cx - 0.13, ring_p_top - 0.1, cx + 0.13, ring_p_top + 0.6)
for j in range(PHASES):
    x = gate_x[j]
    rect(POLY, x - RING_P_L / 2, yp - 0.55, x + RING_P_L / 2, ring_p_top + 0.13)
    sd_column(drain_x[j], yp, RING_P_W, 0.13)
    rect(LICON, x - 0.085, yp - 0.47, x + 0.085, yp - 0.3)
    rect(MCON, x - 0.085, yp - 0.47, x + 0.085, yp - 0.3)
    rect(LI, x - 0.085, yp - 0.55, x + 0.085, yp - 0.22)
rect(NPC, ring_left, yp - 0.57, ring_right, yp - 0.2)
rect(PSDM, ring_left - 0.125, yp - 0.125, ring_right + 0.125, ring_p_top + 0.125)
rect(LVTN, ring_left - 0.18, yp - 0.7, ring_right + 0.18, ring_p_top + 0.18)
rail_strap = (ring_p_top + 0.4, ring_p_top + 1.7)
rect(MET1, ring_left - 2.0, rail_strap[0], ring_right + 0.5, rail_strap[1])
tap_strip(ring_left, ring_right, ring_p_top + 1.3, "n")
rect(NWELL, ring_left - 0.4, yp - 0.9, ring_right + 0.4, ring_p_top + 2.0)
pin(MET1, "rail", ring_left, rail_strap[0], ring_left + 1.0, rail_strap[1])

# Gate and drain lines through the bus
for j in range(PHASES):
    out = (j + RING_SHIFT) % PHASES
    rect(MET1, gate_x[j] - 0.13, ring_n_top + 0.24, gate_x[j] + 0.13, yp - 0.24)
    rect(MET1, drain_x[j] - 0.13, yn + 0.03, drain_x[j] + 0.13, ring_p_top - 0.03)
    via1(gate_x[j], track_y[phase_track[j]])
    via1(drain_x[j], track_y[phase_track[out]])

# Ladder: a serpentine of 28 resistors with a dummy at each end
# Resistor k joins ph[k] and ph[k+1]; even nodes meet at the top, odd nodes at the bottom.
ladder_x0 = (ring_left + ring_right) / 2 - (PHASES + 1) * LADDER_PITCH / 2
ladder_x = [ladder_x0 + i * LADDER_PITCH for i in range(PHASES + 2)]
ladder_y0 = ring_p_top + 4.0
ladder_top = ladder_y0 + LADDER_L + 4.16
for x in ladder_x:
    ladder_resistor(x, ladder_y0, LADDER_L)
for x in (ladder_x[0], ladder_x[-1]):
    rect(MET1, x - 0.125, ladder_y0 + 0.03, x + 0.125, ladder_top - 0.03)
rect(RPM, ladder_x[0] - 0.375, ladder_y0 - 0.2, ladder_x[-1] + 0.375, ladder_top + 0.2)
rect(PSDM, ladder_x[0] - 0.285, ladder_y0 - 0.11, ladder_x[-1] + 0.285, ladder_top + 0.11)
drop_bottom = bus_bottom - 0.3
for node in range(PHASES + 1):
    left, right = ladder_x[node], ladder_x[node + 1]
    xm = (left + right) / 2
    at_top = node % 2 == 0
    y = ladder_top - 0.23 if at_top else ladder_y0 + 0.23
    x1 = left - 0.125 if node > 0 else xm - 0.2
    x2 = right + 0.125 if node < PHASES else xm + 0.2
    rect(MET1, x1, y - 0.2, x2, y + 0.2)
    via_stack(xm, y)
    rect(MET3, xm - DROP_W / 2, drop_bottom, xm + DROP_W / 2, ladder_top)
    landing = track_y[phase_track[node % PHASES]]
    rect(VIA2, xm - 0.1, landing - 0.1, xm + 0.1, landing + 0.1)
guard = (ladder_x[0] - 1.3, ladder_y0 - 1.3, ladder_x[-1] + 1.3, ladder_top + 1.3)
tap_ring(*guard, "p")

# Bus tracks with pins at the left end; dummies run on to the vss strap at the right
bus_left = min(ring_left, ladder_x[0]) - 0.5
bus_right = max(ring_right, ladder_x[-1]) + 0.5
for t in range(tracks):
    y = track_y[t]
    dummy = t in (0, tracks - 1)
    rect(MET2, bus_left, y - TRACK_W / 2, bus_right + 1.5 if dummy else bus_right, y + TRACK_W / 2)
for k in range(PHASES):
    y = track_y[phase_track[k]]
    pin(MET2, f"ph{k}", bus_left, y - TRACK_W / 2, bus_left + 0.6, y + TRACK_W / 2)

# Side straps: rail on the left, vss on the right
rail_x = (ring_left - 2.0, ring_left - 1.5)
vss_x = (bus_right + 1.0, bus_right + 1.5)
rect(MET1, vss_x[0] - 0.3, vss_strap[0], vss_x[1], vss_strap[1])
via1((vss_x[0] + vss_x[1]) / 2, (vss_strap[0] + vss_strap[1]) / 2)
via1((rail_x[0] + rail_x[1]) / 2, (rail_strap[0] + rail_strap[1]) / 2)
rect(MET1, guard[2] - 0.29, guard[1] + 2.0, vss_x[1], guard[1] + 2.4)
cuts(MCON, guard[2] - 0.23, guard[1] + 2.0, guard[2] - 0.06, guard[1] + 2.4, 0.17, 0.19)
via1((vss_x[0] + vss_x[1]) / 2, guard[1] + 2.2)

# V/I transistor with a dummy gate at each end, in its own well on src
vi_x0 = ring_left + 1.0
vi_top = yn - 3.2
vi_bottom = vi_top - VI_FINGER_W
vi_regions, vi_gates = fingers(vi_x0, vi_bottom, VI_FINGER_W, VI_L, VI_FINGERS + 2, +1, dummies=True)
src_strap = (vi_bottom - 1.1, vi_bottom - 0.3)
vi_left, vi_right = vi_regions[0] - 0.145, vi_regions[-1] + 0.145
rect(MET1, vi_left - 1.2, src_strap[0], vi_x0 + 16.0, src_strap[1])
tap_strip(vi_left - 0.5, vi_right + 0.5, src_strap[0] + 0.1, "n")
rect(PSDM, vi_left - 0.125, vi_bottom - 0.125, vi_right + 0.125, vi_top + 0.125)
rect(NWELL, vi_left - 1.0, src_strap[0] - 0.3, vi_right + 1.0, vi_top + 0.9)
vi_drain_y = (vi_bottom + vi_top) / 2
rect(MET2, rail_x[0], vi_drain_y - 0.2, vi_regions[-3] + 0.2, vi_drain_y + 0.2)
rect(MET2, rail_x[0], vi_drain_y, rail_x[1], rail_strap[1])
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

# Degeneration bank: one resistor a leg, a dummy at each end; tops on src, bottoms on the switches
bank = [("dummy", 0.35), ("ndf8", 2.85), ("ndf4", 1.41), ("nd3", 2.85), ("nd2", 1.41), ("nd1", 0.69), ("nd0", 0.35), ("dummy", 0.35)]
bank_top = src_strap[0] - 2.6
bank_y0 = bank_top - DEGENERATION_L - 4.16
bank_x = {}
x = vi_x0 + 0.5
for index, (node, width) in enumerate(bank):
    centre = x + width / 2
    ladder_resistor(centre, bank_y0, DEGENERATION_L, width)
    if node == "dummy":
        rect(MET1, centre - 0.125, bank_y0 + 0.03, centre + 0.125, bank_top - 0.03)
    else:
        bank_x[node] = (centre, width)
        rect(MET1, centre - width / 2 + 0.05, bank_top - 1.0, centre + width / 2 - 0.05, src_strap[0] + 0.1)
    x += width + 0.6
bank_left, bank_right = vi_x0 + 0.5, x - 0.6
rect(RPM, bank_left - 0.2, bank_y0 - 0.2, bank_right + 0.2, bank_top + 0.2)
rect(PSDM, bank_left - 0.11, bank_y0 - 0.11, bank_right + 0.11, bank_top + 0.11)
bank_guard = (bank_left - 1.3, bank_y0 - 1.3, bank_right + 1.3, bank_top + 1.3)
tap_ring(*bank_guard, "p")
rect(MET1, bank_guard[2] - 0.29, bank_guard[3] - 0.29, vss_x[1], bank_guard[3] + 0.11)
cuts(MCON, bank_guard[2] - 0.23, bank_guard[3] - 0.23, bank_guard[2] - 0.06, bank_guard[3] - 0.06, 0.17, 0.19)
via1((vss_x[0] + vss_x[1]) / 2, bank_guard[3] - 0.09)

# Bank switches under their legs and the limit device beside them, in the vdd well
switches = [("ndf8", "vss", 2.0, 4), ("ndf4", "vss", 2.0, 2), ("nd3", "bt3", 2.0, 4), ("nd2", "bt2", 2.0, 2),
            ("nd1", "bt1", 2.0, 1), ("nd0", "bt0", 1.0, 1)]
sw_y = bank_guard[1] - 1.6 - 2.0
top_y = sw_y + 0.5
vss_gate_y = sw_y - 0.385
drains = []
for node, gate, width, count in switches:
    centre, leg_width = bank_x[node]
    span = count * 0.44 + 0.29
    regions, gates = fingers(centre - span / 2, sw_y, width, 0.15, count, -1)
    sources = regions[0::2]
    drains += regions[1::2]
    rect(MET1, sources[0] - 0.13, sw_y + width + 0.3, sources[-1] + 0.13, sw_y + width + 0.6)
    for x in sources:
        rect(MET1, x - 0.13, sw_y + width - 0.1, x + 0.13, sw_y + width + 0.6)
    rect(MET1, centre - min(leg_width, 0.6) / 2, sw_y + width + 0.3, centre + min(leg_width, 0.6) / 2, bank_y0 + 1.0)
    gate_left, gate_right = min(gates[0] - 0.185, gates[0] - 0.075), max(gates[-1] + 0.185, gates[-1] + 0.075)
    if gate == "vss":
        via1((gates[0] + gates[-1]) / 2, vss_gate_y)
    else:
        pin(MET1, gate, gate_left, sw_y - 0.53, gate_right, sw_y - 0.24)
limit_x0 = bank_guard[2] + 2.0
limit_regions, limit_gates = fingers(limit_x0, sw_y, LIMIT_FINGER_W, LIMIT_L, LIMIT_FINGERS, +1)
drains += limit_regions[1::2]
for x in drains:
    via1(x, top_y)
vdd_strap = (sw_y - 1.9, sw_y - 0.8)
for x in limit_regions[0::2]:
    rect(MET1, x - 0.13, vdd_strap[1] - 0.1, x + 0.13, sw_y + 0.1)
sw_left = bank_x["ndf8"][0] - 1.5
rect(MET2, drains[0] - 0.2, top_y - 0.2, drains[-1] + 0.2, top_y + 0.2)
rect(MET2, drains[0] - 0.2, vss_gate_y - 0.165, vss_x[1], vss_gate_y + 0.165)
rect(MET2, vss_x[0], vss_gate_y - 0.165, vss_x[1], track_y[tracks - 1])
rect(MET1, sw_left, vdd_strap[0], limit_regions[-1] + 0.5, vdd_strap[1])
tap_strip(sw_left + 0.2, limit_regions[-1] + 0.3, vdd_strap[0] + 0.4, "n")
rect(PSDM, sw_left + 0.5, sw_y - 0.125, limit_regions[-1] + 0.27, sw_y + LIMIT_FINGER_W + 0.125)
rect(NWELL, sw_left - 0.2, vdd_strap[0] - 0.2, limit_regions[-1] + 0.9, sw_y + 2.9)
rect(NWELL, limit_x0 - 0.9, vdd_strap[0] - 0.2, limit_regions[-1] + 0.9, sw_y + LIMIT_FINGER_W + 0.9)
pin(MET1, "vdd", sw_left, vdd_strap[0], sw_left + 1.0, vdd_strap[1])
pin(MET1, "vlim", limit_gates[2], sw_y + LIMIT_FINGER_W + 0.24, limit_gates[4], sw_y + LIMIT_FINGER_W + 0.53)

# vss strap up the right side to the top guard ring
rect(MET2, vss_x[0], track_y[tracks - 1], vss_x[1], guard[1] + 2.4)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "bucketphase_vi_ring.gds")
