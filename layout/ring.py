#!/usr/bin/env python3
# Layout of the ring cell (cells/ring.spice) with its band bank, on SKY130, drawn with gdstk.
import sys
import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Band bank of a node, bottom to top: (MIM side in um, its bit). b0 is two squares in series: the lower
# one is switched, the upper one sits on the node, and their middle node has a weak device of its own.
BANK = [(1.395, 0), (1.395, None), (1.32, 1), (1.97, 2), (2.90, 3)]
SWITCH_W = 0.42

cell = gdstk.Cell("ring")


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    lay, dt = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=lay, datatype=dt))


def square(layer, cx, cy, size):
    box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def label(layer, text, x, y):
    lay, dt = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))


def column(y0, y1, size, pitch):
    # centres of as many cuts as fit in [y0, y1], centred
    count = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [start + i * pitch for i in range(count)]


# Contacts and vias

def mcon(cx, cy):
    square("mcon", cx, cy, 0.17)
    box("li", cx - 0.085, cy - 0.165, cx + 0.085, cy + 0.165)
    square("met1", cx, cy, 0.32)


def via1(cx, cy):
    square("via1", cx, cy, 0.15)
    square("met1", cx, cy, 0.32)
    square("met2", cx, cy, 0.32)


def via2(cx, cy):
    square("via2", cx, cy, 0.2)
    square("met2", cx, cy, 0.37)
    square("met3", cx, cy, 0.5)


def via3(cx, cy):
    square("via3", cx, cy, 0.2)
    square("met3", cx, cy, 0.5)
    square("met4", cx, cy, 0.4)


def polycon(cx, cy):
    # licon on poly with its npc, li pad and first metal
    square("licon", cx, cy, 0.17)
    square("poly", cx, cy, 0.33)
    square("npc", cx, cy, 0.37)
    mcon(cx, cy)


def stack(cx, cy, top):
    # met2 track up to met3 or met4
    via2(cx, cy)
    if top == "met4":
        via3(cx, cy)


def sd_contacts(cx, y0, y1):
    # licon column with its li strip over one source or drain
    for y in column(y0 + 0.1, y1 - 0.1, 0.17, 0.34):
        square("licon", cx, y, 0.17)
    box("li", cx - 0.085, y0, cx + 0.085, y1)


def sd_met1(cx, y0, y1, lo=None, hi=None):
    # mcon column on the li strip and a met1 strip, stretched to lo and hi
    cuts = column(y0 + 0.1, y1 - 0.1, 0.17, 0.36)
    for y in cuts:
        square("mcon", cx, y, 0.17)
    bottom = cuts[0] - 0.145 if lo is None else lo
    top = cuts[-1] + 0.145 if hi is None else hi
    box("met1", cx - 0.115, bottom, cx + 0.115, top)


# Transistor finger row: vertical gates on one diffusion strip from (x, y), w tall. Source and drain
# regions are 0.29 wide, so the row pitch is l + 0.29.

def mos(x, y, w, l, nf, gate_lo=None, gate_hi=None):
    sd = 0.29
    length = nf * l + (nf + 1) * sd
    box("diff", x, y, x + length, y + w)
    sds = [x + sd / 2 + i * (sd + l) for i in range(nf + 1)]
    gates = [x + sd + l / 2 + i * (sd + l) for i in range(nf)]
    lo = y - 0.13 if gate_lo is None else gate_lo
    hi = y + w + 0.13 if gate_hi is None else gate_hi
    for g in gates:
        box("poly", g - l / 2, lo, g + l / 2, hi)
    for s in sds:
        sd_contacts(s, y, y + w)
    return {"sd": sds, "gate": gates, "x0": x, "x1": x + length, "y0": y, "y1": y + w}


def gate_bus(row, l, ybus, mcon_at, every_gate=False):
    # poly bus across the gates of a row at ybus, li along it; first-metal contacts at mcon_at
    x0 = min([row["gate"][0] - l / 2] + mcon_at)
    x1 = max([row["gate"][-1] + l / 2] + mcon_at)
    box("poly", x0 - 0.165, ybus - 0.165, x1 + 0.165, ybus + 0.165)
    box("npc", x0 - 0.185, ybus - 0.185, x1 + 0.185, ybus + 0.185)
    box("li", x0 - 0.085, ybus - 0.085, x1 + 0.085, ybus + 0.085)
    for g in row["gate"]:
        square("licon", g, ybus, 0.17)
    for xc in mcon_at:
        square("licon", xc, ybus, 0.17)
        mcon(xc, ybus)
    if every_gate:
        for g in row["gate"]:
            square("mcon", g, ybus, 0.17)


def tap_rail(y0, x0, x1, kind):
    # tap strip with licons, li and a met1 rail
    box("tap", x0, y0, x1, y0 + 0.41)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.535)
    box("li", x0, y0, x1, y0 + 0.41)
    xs = x0 + 0.12
    while xs + 0.17 <= x1 - 0.12:
        square("licon", xs + 0.085, y0 + 0.205, 0.17)
        xs += 0.34
    xs = x0 + 0.15
    while xs + 0.17 <= x1 - 0.15:
        square("mcon", xs + 0.085, y0 + 0.205, 0.17)
        xs += 0.36
    box("met1", x0, y0, x1, y0 + 0.41)


# Floorplan (um). Rows from the bottom: the substrate rail, the band bank, the vss rail, the tail bus,
# the N row (footers, N inverters, mnd), the gap with four met2 tracks, the P row (P inverters,
# mpr), the tail bus, two header rows (headers, md) around the shared ictl line, and the vdd rail.
PITCH = 10.4
X = [0.0, PITCH, 2 * PITCH, 3 * PITCH]          # bias column, stages 1 to 3
WIDTH = X[3] + PITCH + 0.4

# The b0 pair is 2 um apart, for the tab that takes the upper square's bottom plate to met4.
MIM_BOTTOM = [1.55]
for j in range(len(BANK) - 1):
    MIM_BOTTOM.append(MIM_BOTTOM[j] + BANK[j][0] + (2.0 if j == 0 else 1.5))
VSS_TOP = MIM_BOTTOM[-1] + BANK[-1][0] + 0.52
TN_BUS = (VSS_TOP + 0.7, VSS_TOP + 1.0)
N_TOP = VSS_TOP + 5.3
# the p track sits two pitches above the n track, to keep their coupling down
Y_NB, Y_C, Y_B, Y_A = [N_TOP + 0.45 + 0.56 * i for i in (0, 1, 2, 4)]
P_BOT = Y_A + 0.45
MPR_BUS = P_BOT + 4.08
TP_BUS = (P_BOT + 4.27, P_BOT + 4.57)
H_A = P_BOT + 4.87
ICTL_Y = H_A + 4.32
H_B = ICTL_Y + 0.33
VDD_Y = H_B + 4.4
WRAP_P, WRAP_N = P_BOT + 0.6, P_BOT + 4.0


def track(y, x0, x1):
    box("met2", x0, y - 0.13, x1, y + 0.13)


def met4_line(x0, y0, x1, y1):
    box("met4", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


# Rails, wells and implant strips
tap_rail(0.0, 0.2, WIDTH - 0.2, "p")
tap_rail(VSS_TOP, 0.2, WIDTH - 0.2, "p")
tap_rail(VDD_Y, 0.2, WIDTH - 0.2, "n")
box("nwell", 0.0, P_BOT - 0.18, WIDTH, VDD_Y + 0.41 + 0.19)
box("nsdm", 0.2, N_TOP - 4.125, WIDTH - 0.2, N_TOP + 0.125)
box("psdm", 0.2, P_BOT - 0.125, WIDTH - 0.2, H_B + 4.125)
box("npc", 0.2, N_TOP + 0.1, WIDTH - 0.2, P_BOT - 0.1)
box("met1", 0.0, ICTL_Y - 0.17, WIDTH - 0.2, ICTL_Y + 0.17)
label("met1", "ictl", 0.3, ICTL_Y)
label("met1", "vdd", 0.5, VDD_Y + 0.205)
label("met1", "vss", 0.5, VSS_TOP + 0.205)

# vss rails joined at the left end
box("met2", 0.1, 0.0, 0.42, VSS_TOP + 0.41)
for y in (0.0, VSS_TOP):
    via1(0.26, y + 0.205)


def header_rows(x, tail):
    # 30 fingers of 4/0.3 um in two rows of 15 on the shared ictl bus. Sources go to vdd on met2
    # straps; row B's drains come down on met2 to row A's, which reach the tail bus on met1.
    row_a = mos(x, H_A, 4.0, 0.3, 15, gate_hi=ICTL_Y)
    mos(x, H_B, 4.0, 0.3, 15, gate_lo=ICTL_Y)
    gate_bus(row_a, 0.3, ICTL_Y, [], every_gate=True)
    for i, sd in enumerate(row_a["sd"]):
        sd_met1(sd, H_B, H_B + 4.0)
        via1(sd, H_A + 2.0)
        via1(sd, H_B + 2.0)
        if i % 2 == 0:
            sd_met1(sd, H_A, H_A + 4.0)
            box("met2", sd - 0.15, H_A + 2.0, sd + 0.15, VDD_Y + 0.205)
            via1(sd, VDD_Y + 0.205)
        else:
            sd_met1(sd, H_A, H_A + 4.0, lo=tail[0])
            box("met2", sd - 0.15, H_A + 2.0, sd + 0.15, H_B + 2.0)
    return row_a


# Bias column: md (ictl diode), mpr (ictl to nb), mnd (nb diode)
x0 = X[0] + 0.6
header_rows(x0, TP_BUS)
box("met1", 0.1, TP_BUS[0], X[0] + 9.7, TP_BUS[1])
box("met1", 0.1, TP_BUS[0], 0.42, ICTL_Y)
mpr = mos(x0, P_BOT, 3.75, 0.3, 8, gate_hi=MPR_BUS)
gate_bus(mpr, 0.3, MPR_BUS, [x0 - 0.3, mpr["x1"] + 0.3])
for xc in (x0 - 0.3, mpr["x1"] + 0.3):
    box("met1", xc - 0.16, MPR_BUS - 0.16, xc + 0.16, TP_BUS[1])
for i, s in enumerate(mpr["sd"]):
    if i % 2 == 0:
        sd_met1(s, P_BOT, P_BOT + 3.75)
        via1(s, P_BOT + 1.8)
        box("met2", s - 0.15, P_BOT + 1.8, s + 0.15, H_A + 2.0)
    else:
        sd_met1(s, P_BOT, P_BOT + 3.75, lo=Y_NB - 0.16)
        via1(s, Y_NB)
mnd = mos(X[0] + 6.0, N_TOP - 3.0, 3.0, 0.3, 1, gate_hi=Y_NB + 0.165)
g = mnd["gate"][0]
box("poly", g - 0.4, Y_NB - 0.165, g, Y_NB + 0.165)
polycon(g - 0.25, Y_NB)
via1(g - 0.25, Y_NB)
sd_met1(mnd["sd"][0], mnd["y0"], N_TOP, lo=VSS_TOP + 0.05)
sd_met1(mnd["sd"][1], mnd["y0"], N_TOP, hi=Y_NB + 0.16)
via1(mnd["sd"][1], Y_NB)
track(Y_NB, mpr["sd"][1] - 0.16, X[3] + 7.52)
label("met2", "nb", mnd["sd"][1], Y_NB)


# Band bank of one stage: two columns of MIMs (p node left, n node right), each switched MIM with its
# lvt switch beside it and a vss strap between the columns. The drain climbs to the bottom plate through
# a small tab, because via2 may not sit under the capm. Each gate line (g0..g3, and vw2 for the device
# on b0's middle node) runs on met2 under its units.

def bank(x, xs_p, xs_n):
    right_p = x + 3.45
    left_n = right_p + 2.8
    strap = right_p + 1.4
    box("met1", strap - 0.16, 0.0, strap + 0.16, VSS_TOP + 0.41)
    for (side, bit), bottom in zip(BANK, MIM_BOTTOM):
        yd = snap(bottom + side / 2)
        for edge, sign, xs in ((right_p, 1, xs_p), (left_n, -1, xs_n)):
            lo = edge - side if sign > 0 else edge
            box("capm", lo, bottom, lo + side, bottom + side)
            box("met3", lo - 0.14, bottom - 0.14, lo + side + 0.14, bottom + side + 0.14)
            square("via3", xs, yd, 0.2)
            if bit is None:
                # upper square of b0: its bottom plate goes down on met4 to the lower square's top
                box("met3", xs - 0.25, bottom - 0.6, xs + 0.25, bottom)
                via3(xs, bottom - 0.35)
                met4_line(xs, snap(MIM_BOTTOM[0] + BANK[0][0] / 2), xs, bottom - 0.35)
            drain = edge + sign * 0.35
            box("met3", edge, yd - 0.25, edge + sign * 0.6, yd + 0.25)
            island = drain - 0.145 if sign > 0 else drain - 0.585
            sw = mos(island, yd - SWITCH_W / 2, SWITCH_W, 0.15, 1, gate_lo=yd - SWITCH_W / 2 - 0.515)
            box("nsdm", sw["x0"] - 0.125, sw["y0"] - 0.125, sw["x1"] + 0.125, sw["y1"] + 0.125)
            box("lvtn", sw["x0"] - 0.18, sw["y0"] - 0.18, sw["x1"] + 0.18, sw["y1"] + 0.18)
            source = sw["sd"][1] if sign > 0 else sw["sd"][0]
            box("li", min(source, strap), yd - 0.085, max(source, strap), yd + 0.085)
            mcon(strap, yd)
            square("mcon", drain, yd, 0.17)
            via1(drain, yd)
            via2(drain, yd)
            gx = sw["gate"][0]
            yg = yd - SWITCH_W / 2 - 0.35
            polycon(gx, yg)
            box("met1", gx - 0.16, bit_line(bit) - 0.16, gx + 0.16, yg + 0.16)
            via1(gx, bit_line(bit))
    node_bottom = snap(MIM_BOTTOM[1] + BANK[1][0] / 2)
    met4_line(xs_p, node_bottom, xs_p, Y_A)
    met4_line(xs_n, node_bottom, xs_n, Y_B)


def bit_line(bit):
    # the vw2 line of b0's middle node runs below the met3 hop of the upper square, not under it
    if bit is None:
        return 3.75
    j = [unit[1] for unit in BANK].index(bit)
    return snap(MIM_BOTTOM[j] + BANK[j][0] / 2) - SWITCH_W / 2 - 0.91


# Ring stages. Inverter columns c0..c3 (main p, latch to p, main n, latch to n), each a P device in
# the P row over an N device in the N row on one poly line, gates contacted in the gap.
CORE = [  # (P width, N width, drain side, gate track)
    (4.0, 2.0, "right", Y_A),
    (1.6, 0.8, "left", Y_C),
    (4.0, 2.0, "right", Y_B),
    (1.6, 0.8, "left", Y_A),
]


def core_pad(x, i):
    # gate contact of core column i in the stage at x
    gx = x + 0.4 + 1.0 * i + 0.365
    return gx - 0.25 if CORE[i][2] == "right" else gx + 0.25


def stage(k):
    x = X[k]
    box("met1", x + 0.3, TP_BUS[0], x + 9.6, TP_BUS[1])
    header_rows(x + 0.3, TP_BUS)
    box("met1", x + 0.3, TN_BUS[0], x + 7.2, TN_BUS[1])

    drains = []
    for i, (wp, wn, side, ytrack) in enumerate(CORE):
        left = x + 0.4 + 1.0 * i
        prow = mos(left, P_BOT, wp, 0.15, 1, gate_lo=N_TOP - wn - 0.13)
        mos(left, N_TOP - wn, wn, 0.15, 1, gate_hi=P_BOT + 0.13)
        src, drn = (prow["sd"][0], prow["sd"][1]) if side == "right" else (prow["sd"][1], prow["sd"][0])
        sd_met1(src, P_BOT + wp - 0.45, P_BOT + wp, hi=TP_BUS[1])
        sd_met1(src, N_TOP - wn, N_TOP - wn + 0.45, lo=TN_BUS[0])
        sd_met1(drn, P_BOT, P_BOT + 0.45)
        sd_met1(drn, N_TOP - 0.45, N_TOP)
        gx = prow["gate"][0]
        pad = core_pad(x, i)
        box("poly", min(gx, pad - 0.165), ytrack - 0.165, max(gx, pad + 0.165), ytrack + 0.165)
        polycon(pad, ytrack)
        via1(pad, ytrack)
        drains.append(drn)
    # drain plates: p on c0/c1, n on c2/c3
    for a, b in ((0, 1), (2, 3)):
        box("met1", drains[a] - 0.16, N_TOP - 0.4, drains[b] + 0.16, P_BOT + 0.4)
    via1(drains[1], Y_A)
    via1(drains[3], Y_B)
    via1(drains[2], Y_C)
    track(Y_C, core_pad(x, 1) - 0.16, drains[2] + 0.16)

    # footer: 3 fingers of 4/0.3 um, gate bus to nb
    foot = mos(x + 5.0, N_TOP - 4.0, 4.0, 0.3, 3, gate_hi=N_TOP + 0.3)
    gate_bus(foot, 0.3, N_TOP + 0.3, [foot["x1"] + 0.3])
    via1(foot["x1"] + 0.3, Y_NB)
    for i, s in enumerate(foot["sd"]):
        if i % 2 == 0:
            sd_met1(s, foot["y0"], N_TOP)
            via1(s, N_TOP - 3.7)
            box("met2", s - 0.15, VSS_TOP + 0.205, s + 0.15, N_TOP - 3.7)
            via1(s, VSS_TOP + 0.205)
        else:
            sd_met1(s, foot["y0"], N_TOP, lo=TN_BUS[0])

    # outputs: p on track A to the next stage's c0, n on track B to its c2, each up to its MIM column
    xs_p, xs_n = x + 3.45 - 0.465, x + 3.45 + 2.8 + 0.465
    if k < 3:
        end_p, end_n = core_pad(X[k + 1], 0) + 0.16, core_pad(X[k + 1], 2) + 0.16
    else:
        end_p, end_n = core_pad(x, 3) + 0.16, xs_n + 0.2
    track(Y_A, drains[1] - 0.16, end_p)
    track(Y_B, drains[3] - 0.16, end_n)
    stack(xs_p, Y_A, "met4")
    stack(xs_n, Y_B, "met4")
    label("met2", "p%d" % k, xs_p, Y_A)
    label("met2", "n%d" % k, xs_n, Y_B)
    bank(x, xs_p, xs_n)
    return xs_p, xs_n


# Plate bias under the bias column: the four gate drivers (inverter pairs, P row over N row as in the
# stages), then the three replica levels vw1..vw3 (long pfets from vdd into lvt diodes). vdd comes down
# on met3 from the bias column's header strap; vss is the met2 strap at the left edge.
DRV_N, DRV_P = 1.5, 4.35
VW_TRACK = [2.25, 2.75, 3.25]
DRV_PAD = 3.85
NTAP_Y = 5.1
PFET_Y = [5.85, 6.6, 7.35]
RISER_X = [8.9, 9.35, 9.8]
DRIVER_LEVEL = [0, 0, 1, 2]
LEVEL_NAME = ["vw1", "vw2", "vw3"]
VDD_X = 0.8
GATE_X = [2.485 + 2.0 * k for k in range(4)]


def plate_bias():
    # gate drivers: column 2k is bk to ck, column 2k + 1 is ck to gk with its low level on vw
    box("nsdm", 0.775, DRV_N - 0.125, 8.755, DRV_N + 0.545)
    box("psdm", 0.775, DRV_P - 0.125, 8.755, DRV_P + 0.545)
    for i in range(8):
        k, second = divmod(i, 2)
        left = 0.9 + 1.0 * i
        mos(left, DRV_P, 0.42, 0.15, 1, gate_lo=DRV_N - 0.13)
        row = mos(left, DRV_N, 0.42, 0.15, 1, gate_hi=DRV_P + 0.13)
        src, drn, gx = row["sd"][0], row["sd"][1], row["gate"][0]
        pad = gx - 0.25
        box("poly", pad - 0.165, DRV_PAD - 0.165, gx, DRV_PAD + 0.165)
        polycon(pad, DRV_PAD)
        sd_met1(src, DRV_P, DRV_P + 0.42, hi=NTAP_Y + 0.2)
        if second:
            level = DRIVER_LEVEL[k]
            sd_met1(src, DRV_N, DRV_N + 0.42, hi=VW_TRACK[level] + 0.16)
            via1(src, VW_TRACK[level])
        else:
            sd_met1(src, DRV_N, DRV_N + 0.42, lo=0.05)
            label("met1", "b%d" % k, pad, DRV_PAD)
        sd_met1(drn, DRV_N, DRV_N + 0.42)
        sd_met1(drn, DRV_P, DRV_P + 0.42)
        box("met1", drn - 0.115, DRV_N + 0.1, drn + 0.115, DRV_P + 0.32)
        if second:
            # gk up or down on met3 to its line
            via1(drn, DRV_PAD)
            via2(drn, DRV_PAD)
            y = bit_line(k)
            box("met3", drn - 0.15, min(y, DRV_PAD), drn + 0.15, max(y, DRV_PAD))
            via2(drn, y)
        else:
            box("met1", drn, DRV_PAD - 0.16, drn + 0.53, DRV_PAD + 0.16)
    for level, y in enumerate(VW_TRACK):
        first = [2 * k + 1 for k in range(4) if DRIVER_LEVEL[k] == level][0]
        track(y, 0.9 + first + 0.145 - 0.16, RISER_X[level] + 0.16)
        via1(RISER_X[level], y)

    # vdd strap with the n-tap, n-well over the driver pfets and the replica pfets
    tap_rail(NTAP_Y, 0.5, 8.6, "n")
    box("nwell", 0.285, DRV_P - 0.18, 10.125, PFET_Y[-1] + 0.42 + 0.18)
    via1(VDD_X, NTAP_Y + 0.205)
    via2(VDD_X, NTAP_Y + 0.205)
    box("met3", VDD_X - 0.15, NTAP_Y + 0.205, VDD_X + 0.15, H_A + 3.3)
    via2(VDD_X, H_A + 3.3)

    # replica pfets: 0.42 / 8 um, staggered so that each drain has its own riser; gates joined to vss
    for level, y in enumerate(PFET_Y):
        x0 = RISER_X[level] - 8.435
        row = mos(x0, y, 0.42, 8.0, 1)
        sd_met1(row["sd"][0], y, y + 0.42, lo=NTAP_Y + 0.05)
    box("psdm", RISER_X[0] - 8.56, PFET_Y[0] - 0.125, RISER_X[2] + 0.27, PFET_Y[2] + 0.545)
    box("poly", RISER_X[1] - 8.145, PFET_Y[0] - 0.13, RISER_X[0] - 0.145, PFET_Y[1] + 0.55)
    box("poly", RISER_X[2] - 8.145, PFET_Y[1] - 0.13, RISER_X[1] - 0.145, PFET_Y[2] + 0.55)
    box("poly", 5.335, PFET_Y[2] + 0.5, 5.665, 8.25)
    polycon(5.5, 8.25)
    box("met1", 3.9, 8.1, 5.5, 8.4)

    # lvt replica diodes: 10 + 10 fingers on vw1, 11 on vw2, 4 on vw3, each row with its gate bus above
    # and its sources down to a vss strap from the left edge
    rows = ((8.9, 10, 0), (10.9, 10, 0), (12.9, 11, 1), (14.9, 4, 2))
    for y, fingers, level in rows:
        row = mos(0.9, y, 0.42, 0.15, fingers, gate_hi=y + 0.77)
        ybus = y + 0.77
        end = row["x1"] + 0.3
        gate_bus(row, 0.15, ybus, [end])
        box("li", row["gate"][0] - 0.3, ybus - 0.085, row["gate"][0], ybus + 0.085)
        box("nsdm", row["x0"] - 0.125, y - 0.125, row["x1"] + 0.125, y + 0.545)
        box("lvtn", row["x0"] - 0.18, y - 0.18, row["x1"] + 0.18, y + 0.6)
        strap = y - 0.65
        box("met1", 0.1, strap - 0.15, row["x1"], strap + 0.15)
        via1(0.26, strap)
        for i, sd in enumerate(row["sd"]):
            if i % 2 == 0:
                sd_met1(sd, y, y + 0.42, lo=strap - 0.15)
            else:
                box("li", sd - 0.085, y + 0.3, sd + 0.085, ybus)
        box("met1", end - 0.16, ybus - 0.16, RISER_X[level] + 0.115, ybus + 0.16)

    # vw risers: from the driver track up past the pfet drain to the level's highest diode bus
    for level in range(3):
        xr = RISER_X[level]
        top = max(y for y, _, row_level in rows if row_level == level) + 0.77 + 0.16
        box("met1", xr - 0.115, VW_TRACK[level] - 0.16, xr + 0.115, top)
        square("mcon", xr, PFET_Y[level] + 0.21, 0.17)
        label("met1", LEVEL_NAME[level], xr, PFET_Y[level] + 0.21)
    via1(RISER_X[1], bit_line(None))


plate_bias()


for k in (1, 2, 3):
    xs_p, xs_n = stage(k)

# p3 and n3 back to stage 1 over the P row on met4
wp, wn = X[1] - 0.3, X[1] - 1.5
met4_line(xs_p, Y_A, xs_p, WRAP_P)
met4_line(xs_n, Y_B, xs_n, WRAP_N)
met4_line(wp, WRAP_P, xs_p, WRAP_P)
met4_line(wn, WRAP_N, xs_n, WRAP_N)
met4_line(wp, Y_A, wp, WRAP_P)
met4_line(wn, Y_B, wn, WRAP_N)
stack(wp, Y_A, "met4")
stack(wn, Y_B, "met4")
track(Y_A, wp - 0.2, core_pad(X[1], 0) + 0.16)
track(Y_B, wn - 0.2, core_pad(X[1], 2) + 0.16)

# switch gate lines, one met2 line each under its units, and vw2 for the b0 middle nodes
for bit in range(4):
    track(bit_line(bit), GATE_X[bit], WIDTH - 0.3)
    label("met2", "g%d" % bit, X[1] - 0.3, bit_line(bit))
track(bit_line(None), RISER_X[1], WIDTH - 0.3)

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds"
lib = gdstk.Library("ring", unit=1e-6, precision=1e-9)
lib.add(cell)
lib.write_gds(out)
