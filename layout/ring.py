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

# Band bank: MIM side (um) and switch width (um) for units 1, 2, 4, 8. The sides are the schematic's,
# rounded to the 5 nm grid.
MIM_SIDE = [0.931, 1.379, 2.012, 2.908]
SWITCH_W = [0.42, 0.42, 0.84, 1.68]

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


# Floorplan (um). Rows from the bottom: two band rows (n nodes, then p nodes), the vss rail, the
# tail bus, the N row (footers, N inverters, mnd), the gap with four met2 tracks, the P row
# (P inverters, mpr), the tail bus, the header row (headers, md), the ictl line and the vdd rail.
PITCH = 18.6
X = [0.0, PITCH, 2 * PITCH, 3 * PITCH]          # bias column, stages 1 to 3
RIGHT = X[3] + PITCH + 0.2                       # band-bit jumpers
WIDTH = RIGHT + 2.3

BAND_N, BAND_P = 0.0, 5.4
VSS_TOP = 10.8
TN_BUS = (11.5, 11.8)
N_TOP = 16.1
Y_NB, Y_C, Y_B, Y_SHIELD, Y_A = 16.55, 17.11, 17.67, 18.23, 18.79
P_BOT = Y_A + 0.45
MPR_BUS = P_BOT + 4.08
TP_BUS = (P_BOT + 4.27, P_BOT + 4.57)
H_BOT, H_TOP = P_BOT + 4.87, P_BOT + 8.87
H_VIA = H_BOT + 1.95
ICTL_Y = H_TOP + 0.35
VDD_Y = H_TOP + 0.95
WRAP_P, WRAP_N, WRAP_SHIELD = H_BOT + 0.5, H_TOP - 0.3, H_BOT + 2.1


def track(y, x0, x1):
    box("met2", x0, y - 0.13, x1, y + 0.13)


def met4_line(x0, y0, x1, y1):
    box("met4", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


# Rails, wells and implant strips
tap_rail(BAND_N, 0.2, WIDTH - 0.2, "p")
tap_rail(BAND_P, 0.2, WIDTH - 0.2, "p")
tap_rail(VSS_TOP, 0.2, WIDTH - 0.2, "p")
tap_rail(VDD_Y, 0.2, WIDTH - 0.2, "n")
box("nwell", 0.0, P_BOT - 0.18, WIDTH, VDD_Y + 0.41 + 0.19)
box("nsdm", 0.2, 11.975, WIDTH - 0.2, N_TOP + 0.125)
box("psdm", 0.2, P_BOT - 0.125, WIDTH - 0.2, H_TOP + 0.125)
box("npc", 0.2, N_TOP + 0.1, WIDTH - 0.2, P_BOT - 0.1)
box("met1", 0.0, ICTL_Y - 0.17, WIDTH - 0.2, ICTL_Y + 0.17)
label("met1", "ictl", 0.3, ICTL_Y)
label("met1", "vdd", 0.5, VDD_Y + 0.205)
label("met1", "vss", 0.5, VSS_TOP + 0.205)

# vss rails joined at the left end
box("met2", 0.1, BAND_N, 0.42, Y_SHIELD + 0.13)
for y in (BAND_N, BAND_P, VSS_TOP):
    via1(0.26, y + 0.205)

# vss shield track between the p and n tracks
track(Y_SHIELD, 0.1, WIDTH - 0.3)


def header_row(x, tail):
    # 30 fingers of 4/0.3 um on one strip: sources to vdd on met2, drains down to the tail bus
    row = mos(x, H_BOT, 4.0, 0.3, 30, gate_hi=ICTL_Y)
    gate_bus(row, 0.3, ICTL_Y, [], every_gate=True)
    for i, s in enumerate(row["sd"]):
        if i % 2 == 0:
            sd_met1(s, H_BOT, H_TOP)
            via1(s, H_VIA)
            box("met2", s - 0.15, H_VIA, s + 0.15, VDD_Y + 0.205)
            via1(s, VDD_Y + 0.205)
        else:
            sd_met1(s, H_BOT, H_TOP, lo=tail[0])
    return row


# Bias column: md (ictl diode), mpr (ictl to nb), mnd (nb diode)
x0 = X[0] + 0.6
md = header_row(x0, TP_BUS)
box("met1", 0.1, TP_BUS[0], X[0] + 18.2, TP_BUS[1])
box("met1", 0.1, TP_BUS[0], 0.42, ICTL_Y)
mpr = mos(x0, P_BOT, 3.75, 0.3, 8, gate_hi=MPR_BUS)
gate_bus(mpr, 0.3, MPR_BUS, [x0 - 0.3, mpr["x1"] + 0.3])
for xc in (x0 - 0.3, mpr["x1"] + 0.3):
    box("met1", xc - 0.16, MPR_BUS - 0.16, xc + 0.16, TP_BUS[1])
for i, s in enumerate(mpr["sd"]):
    if i % 2 == 0:
        sd_met1(s, P_BOT, P_BOT + 3.75)
        via1(s, P_BOT + 1.8)
        box("met2", s - 0.15, P_BOT + 1.8, s + 0.15, H_VIA)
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
track(Y_NB, mpr["sd"][1] - 0.16, X[3] + 9.51)
label("met2", "nb", mnd["sd"][1], Y_NB)


# Band row: four MIMs on a node, each over its own lvt switch to vss, the switch gates on four
# met2 bit lines. The switch drain climbs to the MIM's bottom plate through a tab left of the capm,
# because via2 may not sit under the capm.

def band_row(x, base, node_x, node_y, order):
    cl = x + 1.3
    strip_y = base + 4.1
    for j in range(4):
        side = snap(MIM_SIDE[j])
        w = SWITCH_W[j]
        top = base + 4.6
        box("capm", cl, top - side, cl + side, top)
        box("met3", cl - 0.14, top - side - 0.14, cl + side + 0.14, top + 0.14)
        drain = cl - 0.35
        yd = base + 0.75 + w / 2
        box("met3", cl - 0.6, yd - 0.2, cl, top + 0.14)
        sw = mos(drain - 0.585, base + 0.75, w, 0.15, 1, gate_hi=base + 2.8 + 0.165)
        box("nsdm", sw["x0"] - 0.125, sw["y0"] - 0.125, sw["x1"] + 0.125, sw["y1"] + 0.125)
        box("lvtn", sw["x0"] - 0.18, sw["y0"] - 0.18, sw["x1"] + 0.18, sw["y1"] + 0.18)
        source = sw["sd"][0]
        box("li", source - 0.085, base + 0.2, source + 0.085, sw["y0"])
        square("mcon", drain, yd, 0.17)
        square("met1", drain, yd, 0.32)
        via1(drain, yd)
        via2(drain, yd)
        gx = sw["gate"][0]
        polycon(gx, base + 2.8)
        line = base + 3.25 + 0.5 * order[j]
        box("met1", gx - 0.16, base + 2.64, gx + 0.16, line + 0.16)
        via1(gx, line)
        square("via3", cl + side / 2, strip_y, 0.2)
        if j == 0:
            first = cl + side / 2
        cl += side + 2.0
    met4_line(first, strip_y, node_x, strip_y)
    met4_line(node_x, strip_y, node_x, node_y)


# Ring stages. Inverter columns c0..c3 (main p, latch to p, main n, latch to n), each a P device in
# the P row over an N device in the N row on one poly line, gates contacted in the gap.
CORE = [  # (P width, N width, drain side, gate track)
    (4.0, 2.0, "right", Y_A),
    (1.6, 0.8, "left", Y_C),
    (4.0, 2.0, "right", Y_B),
    (1.6, 0.8, "left", Y_A),
]


def stage(k):
    x = X[k]
    tail_p = (x + 0.8, x + 17.8)
    box("met1", tail_p[0], TP_BUS[0], tail_p[1], TP_BUS[1])
    header_row(x + 0.3, TP_BUS)
    box("met1", x + 1.6, TN_BUS[0], x + 9.6, TN_BUS[1])

    drains, gates = [], []
    for i, (wp, wn, side, ytrack) in enumerate(CORE):
        left = x + 2.0 + 1.0 * i
        prow = mos(left, P_BOT, wp, 0.15, 1, gate_lo=N_TOP - wn - 0.13)
        nrow = mos(left, N_TOP - wn, wn, 0.15, 1, gate_hi=P_BOT + 0.13)
        src, drn = (prow["sd"][0], prow["sd"][1]) if side == "right" else (prow["sd"][1], prow["sd"][0])
        sd_met1(src, P_BOT + wp - 0.45, P_BOT + wp, hi=TP_BUS[1])
        sd_met1(src, N_TOP - wn, N_TOP - wn + 0.45, lo=TN_BUS[0])
        sd_met1(drn, P_BOT, P_BOT + wp)
        sd_met1(drn, N_TOP - wn, N_TOP)
        gx = prow["gate"][0]
        pad = gx - 0.25 if side == "right" else gx + 0.25
        box("poly", min(gx, pad - 0.165), ytrack - 0.165, max(gx, pad + 0.165), ytrack + 0.165)
        polycon(pad, ytrack)
        via1(pad, ytrack)
        drains.append(drn)
        gates.append(pad)
    # drain plates: p on c0/c1, n on c2/c3
    for a, b in ((0, 1), (2, 3)):
        box("met1", drains[a] - 0.16, N_TOP - 2.0, drains[b] + 0.16, P_BOT + 4.0)
    via1(drains[1], Y_A)
    via1(drains[3], Y_B)
    via1(drains[2], Y_C)
    track(Y_C, gates[1] - 0.16, drains[2] + 0.16)

    # footer: 3 fingers of 4/0.3 um, gate bus to nb
    foot = mos(x + 7.0, N_TOP - 4.0, 4.0, 0.3, 3, gate_hi=16.4)
    gate_bus(foot, 0.3, 16.4, [foot["x1"] + 0.3])
    via1(foot["x1"] + 0.3, Y_NB)
    for i, s in enumerate(foot["sd"]):
        if i % 2 == 0:
            sd_met1(s, foot["y0"], N_TOP)
            via1(s, 12.4)
            box("met2", s - 0.15, VSS_TOP + 0.205, s + 0.15, 12.4)
            via1(s, VSS_TOP + 0.205)
        else:
            sd_met1(s, foot["y0"], N_TOP, lo=TN_BUS[0])

    # outputs: p on track A to the next stage's c0, n on track B to its c2
    xs_p, xs_n = x + 15.0, x + 17.4
    nxt = X[k + 1] if k < 3 else None
    end_p = nxt + 2.0 + 0.365 - 0.25 + 0.16 if nxt is not None else xs_p + 0.2
    end_n = nxt + 4.0 + 0.365 - 0.25 + 0.16 if nxt is not None else xs_n + 0.2
    track(Y_A, drains[1] - 0.16, end_p)
    track(Y_B, drains[3] - 0.16, end_n)
    stack(xs_p, Y_A, "met4")
    stack(xs_n, Y_B, "met4")
    label("met2", "p%d" % k, xs_p, Y_A)
    label("met2", "n%d" % k, xs_n, Y_B)

    band_row(x, BAND_P, xs_p, Y_A, [0, 1, 2, 3])
    band_row(x, BAND_N, xs_n, Y_B, [3, 2, 1, 0])
    return xs_p, xs_n


for k in (1, 2, 3):
    xs_p, xs_n = stage(k)

# p3 and n3 back to stage 1 over the headers on met4
wp, wn = X[1] + 1.1, X[1] - 1.2
met4_line(xs_p, Y_A, xs_p, WRAP_P)
met4_line(xs_n, Y_B, xs_n, WRAP_N)
met4_line(wp, WRAP_P, xs_p, WRAP_P)
met4_line(wn, WRAP_N, xs_n, WRAP_N)
met4_line(wp, Y_A, wp, WRAP_P)
met4_line(wn, Y_B, wn, WRAP_N)
stack(wp, Y_A, "met4")
stack(wn, Y_B, "met4")

# vdd shield between the two wrap lines, tied to the headers' source straps
met4_line(wn + 0.9, WRAP_SHIELD, xs_n - 0.9, WRAP_SHIELD)
for k in (1, 2, 3):
    strap = X[k] + 0.3 + 0.145 + 0.59 * 6
    via2(strap, WRAP_SHIELD)
    via3(strap, WRAP_SHIELD)
track(Y_A, wp - 0.2, X[1] + 2.0 + 0.365 - 0.25 + 0.16)
track(Y_B, wn - 0.2, X[1] + 4.0 + 0.365 - 0.25 + 0.16)

# Band bits: one line a bit in each band row, joined at the right end (nested, so none crosses)
for j in range(4):
    yn = BAND_N + 3.25 + 0.5 * (3 - j)
    yp = BAND_P + 3.25 + 0.5 * j
    xj = RIGHT + 0.6 * j
    track(yn, X[1] - 0.4, xj + 0.15)
    track(yp, X[1] - 0.4, xj + 0.15)
    box("met2", xj - 0.15, yn - 0.13, xj + 0.15, yp + 0.13)
    label("met2", "b%d" % j, X[1] - 0.3, yn)

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds"
lib = gdstk.Library("ring", unit=1e-6, precision=1e-9)
lib.add(cell)
lib.write_gds(out)
