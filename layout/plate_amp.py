import os
import sys

import klayout.db as db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/plate_amp.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("plate_amp")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
text_index = {name: layout.layer(*spec) for name, spec in TEXT.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def cut(layer, x, y, size):
    # square cut with its lower left corner on the grid
    x, y = snap(x), snap(y)
    top.shapes(index[layer]).insert(db.DBox(x, y, x + size, y + size))


def label(layer, x, y, name):
    top.shapes(text_index[layer]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def cuts(layer, x1, y1, x2, y2, size, space):
    # centred array of square cuts inside the given area
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            cut(layer, x0 + i * pitch, y0 + j * pitch, size)


# rows and channel
# nmos diffusions hang below y = 0 with gates contacted above; pmos diffusions stand on
# y = PMOS_BASE with gates contacted below. every terminal leaves towards the channel.
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
FIRST_TRACK = 2.2
TRACKS = [
    "VSS", "ON", "OP", "OUTN", "OUTP", "DB", "CH2", "CH1", "CMS", "SOP", "SON", "SR", "SN", "SP",
    "DP", "DN",
    "TAIL", "KS", "CS", "CD", "CC", "CB", "CA", "H2B", "H2T", "H1B", "H1T", "IB", "VCM",
    "FN", "FP", "INIT", "INITB", "TRIM", "CMU", "CMD", "VBC", "FB", "VBP", "VDD", "PRN", "PRP",
    "SHIELD3", "XN", "SHIELD2", "XP", "SHIELD1",
]
track_y = {name: FIRST_TRACK + TRACK_PITCH * k for k, name in enumerate(TRACKS)}
PAD_TOP = track_y["SHIELD1"] + TRACK_WIDTH / 2 + 0.4 + 0.9
PMOS_BASE = PAD_TOP + 1.6

pins = []


class Row:
    def __init__(self, polarity):
        self.polarity = polarity
        self.x = 0.0
        self.devices = []
        self.body_taps = []

    def y(self, local):
        # local y grows from the diffusion edge away from the channel
        return -local if self.polarity == "n" else PMOS_BASE + local


def pin(row, net, x):
    pins.append((row.polarity, net, x))


def contact_column(row, x, w):
    count = max(1, int((w - 0.24 - 0.17) / 0.34 + 1e-6) + 1)
    first = snap((w - (count - 1) * 0.34 - 0.17) / 2)
    last = first + (count - 1) * 0.34 + 0.17
    for k in range(count):
        near = first + k * 0.34
        cut("licon", x - 0.085, min(row.y(near), row.y(near + 0.17)), 0.17)
    box("li", x - 0.085, row.y(first - 0.08), x + 0.085, row.y(last + 0.08))
    mcount = max(1, int((last - first + 0.16 - 0.17) / 0.38 + 1e-6) + 1)
    mfirst = snap((w - (mcount - 1) * 0.38 - 0.17) / 2)
    mlast = mfirst + (mcount - 1) * 0.38 + 0.17
    for k in range(mcount):
        near = mfirst + k * 0.38
        cut("mcon", x - 0.085, min(row.y(near), row.y(near + 0.17)), 0.17)
    # strap runs from the far end of the diffusion to the channel
    box("m1", x - 0.13, row.y(mlast + 0.06), x + 0.13, row.y(-0.05))


def mosfet(row, name, drain, gate, source, w, l, lvt=False):
    spread = 0.42 if row.polarity == "n" else 0.75
    half = max(spread, l / 2 + 0.225)
    xc = row.x + half + 0.145
    box("diff", xc - half - 0.145, row.y(0), xc + half + 0.145, row.y(w))
    box("poly", xc - l / 2, row.y(w + 0.13), xc + l / 2, row.y(-0.2))
    head = max(l / 2, 0.165)
    box("poly", xc - head, row.y(-0.2), xc + head, row.y(-0.53))
    box("licon", xc - 0.085, row.y(-0.28), xc + 0.085, row.y(-0.45))
    box("npc", xc - 0.185, row.y(-0.18), xc + 0.185, row.y(-0.55))
    box("li", xc - 0.165, row.y(-0.2), xc + 0.165, row.y(-0.53))
    box("mcon", xc - 0.085, row.y(-0.28), xc + 0.085, row.y(-0.45))
    box("m1", xc - 0.145, row.y(-0.22), xc + 0.145, row.y(-0.51))
    contact_column(row, xc - half, w)
    contact_column(row, xc + half, w)
    pin(row, source, xc - half)
    pin(row, gate, xc)
    pin(row, drain, xc + half)
    row.devices.append((name, xc - half - 0.145, xc + half + 0.145, w, lvt))
    row.x = xc + half + 0.145
    return xc


def resistor(row, name, near_net, far_net, length):
    # res_high_po, 0.35 um wide, with 2.0 um contact slots at both heads
    xc = row.x + 0.635
    start = 0.6
    body_near = start + 2.08
    body_far = body_near + length
    end = body_far + 2.08
    box("poly", xc - 0.175, row.y(start), xc + 0.175, row.y(end))
    box("polyres", xc - 0.175, row.y(body_near), xc + 0.175, row.y(body_far))
    box("rpm", xc - 0.635, row.y(start - 0.2), xc + 0.635, row.y(end + 0.2))
    box("psdm", xc - 0.285, row.y(start - 0.11), xc + 0.285, row.y(end + 0.11))
    box("npc", xc - 0.27, row.y(start - 0.095), xc + 0.27, row.y(end + 0.095))
    for outer, inner in ((start, body_near), (end, body_far)):
        step = 1 if outer < inner else -1
        box("licon", xc - 0.095, row.y(outer + 0.08 * step), xc + 0.095, row.y(inner))
        box("li", xc - 0.175, row.y(outer), xc + 0.175, row.y(inner))
        for k in range(5):
            near = outer + step * (0.12 + 0.37 * k)
            box("mcon", xc - 0.085, row.y(near), xc + 0.085, row.y(near + 0.17 * step))
        box("m1", xc - 0.13, row.y(outer + 0.06 * step), xc + 0.13, row.y(outer + step * (0.12 + 0.37 * 4 + 0.23)))
    box("m1", xc - 0.13, row.y(start + 0.06), xc + 0.13, row.y(-0.05))
    # the far head returns beside the body
    box("m1", xc - 0.13, row.y(end - 0.5), xc + 0.87, row.y(end - 0.1))
    box("m1", xc + 0.61, row.y(end - 0.1), xc + 0.87, row.y(-0.05))
    pin(row, near_net, xc)
    pin(row, far_net, xc + 0.74)
    row.devices.append((name, xc - 0.635, xc + 0.87, end, "res"))
    row.x = xc + 0.87
    return xc


def tap_column(row, net, height):
    # well contact of a small well, wired to its own net
    xc = row.x + 0.355
    box("tap", xc - 0.205, row.y(0), xc + 0.205, row.y(height))
    contact_column(row, xc, height)
    pin(row, net, xc)
    row.devices.append(("tap", xc - 0.205, xc + 0.205, height, "tap"))
    row.x = xc + 0.205
    return xc


def body_tap(row):
    # tap column that joins the guard ring across the row, against latch-up
    xc = row.x + 0.355
    row.body_taps.append(xc)
    row.x = xc + 0.205
    return xc


def gap(row, space):
    row.x += space


def implants(row, base, tap_implant):
    # device implants and lvt marks over each run of neighbouring transistors
    runs = []
    for name, x1, x2, height, kind in row.devices:
        mos = kind in (True, False)
        if mos and runs and runs[-1][0] == "mos" and x1 - runs[-1][2] < 1.0:
            runs[-1][2] = x2
            runs[-1][3] = max(runs[-1][3], height)
        elif mos:
            runs.append(["mos", x1, x2, height])
        if kind == "tap":
            box(tap_implant, x1 - 0.125, row.y(-0.125), x2 + 0.125, row.y(height + 0.125))
    for _, x1, x2, height in runs:
        box(base, x1 - 0.125, row.y(-0.125), x2 + 0.125, row.y(height + 0.125))
    lvt_runs = []
    for name, x1, x2, height, kind in row.devices:
        if kind is True:
            if lvt_runs and x1 - lvt_runs[-1][1] < 1.0:
                lvt_runs[-1][1] = x2
                lvt_runs[-1][2] = max(lvt_runs[-1][2], height)
            else:
                lvt_runs.append([x1, x2, height])
    for x1, x2, height in lvt_runs:
        box("lvtn", x1 - 0.18, row.y(-0.18), x2 + 0.18, row.y(height + 0.18))


def ring(row, x1, x2, depth, implant):
    # tap ring around a row; the side facing the channel carries li only, so that the
    # terminal straps cross it on metal 1
    inner = [(x1, -1.31, x1 + 0.41, depth + 1.31), (x2 - 0.41, -1.31, x2, depth + 1.31),
             (x1, -1.31, x2, -0.9), (x1, depth + 0.9, x2, depth + 1.31)]
    for k, (a, b, c, d) in enumerate(inner):
        box("tap", a, row.y(b), c, row.y(d))
        box(implant, a - 0.125, row.y(b - 0.125), c + 0.125, row.y(d + 0.125))
        box("li", a + 0.12, row.y(b + 0.12), c - 0.12, row.y(d - 0.12))
        if k < 2:
            xm = (a + c) / 2
            for j in range(int((d - b - 0.6) / 0.34)):
                y = b + 0.3 + 0.34 * j
                box("licon", xm - 0.085, row.y(y), xm + 0.085, row.y(y + 0.17))
            for j in range(int((d - 0.6) / 0.38)):
                y = 0.3 + 0.38 * j
                box("mcon", xm - 0.085, row.y(y), xm + 0.085, row.y(y + 0.17))
            box("m1", xm - 0.13, row.y(0.0), xm + 0.13, row.y(d - 0.12))
        else:
            ym = (b + d) / 2
            for j in range(int((c - a - 1.0) / 0.34)):
                x = a + 0.5 + 0.34 * j
                box("licon", x, row.y(ym - 0.085), x + 0.17, row.y(ym + 0.085))
            for j in range(int((c - a - 1.0) / 0.38)):
                x = a + 0.5 + 0.38 * j
                if k == 3:
                    box("mcon", x, row.y(ym - 0.085), x + 0.17, row.y(ym + 0.085))
            if k == 3:
                box("m1", a + 0.12, row.y(ym - 0.13), c - 0.12, row.y(ym + 0.13))
    return (x1 + 0.205, x2 - 0.205)


# nmos row
nrow = Row("n")
nrow.x = 2.0
N_START = nrow.x
for args in [
    ("xmib", "IB", "IB", "VSS", 8, 1), ("xmb1", "VBP", "IB", "VSS", 8, 1),
    ("xmct", "CMS", "IB", "VSS", 16, 1), ("xmcs", "CS", "IB", "VSS", 28.8, 1),
    ("xmsp", "SP", "IB", "VSS", 11, 2), ("xmiinvn", "INITB", "INIT", "VSS", 0.6, 0.18),
]:
    mosfet(nrow, *args)
    gap(nrow, 0.6)
body_tap(nrow)
gap(nrow, 0.6)
for args in [
    ("xmkd", "VBC", "VBC", "KS", 1.7, 0.3), ("xmcrs", "TRIM", "VCM", "SR", 1, 1),
    ("xmcr", "CMD", "VCM", "SR", 14, 1), ("xmncp", "OP", "VCM", "SP", 20, 0.5),
    ("xmspa", "VDD", "OP", "SOP", 7, 1), ("xmsna", "VDD", "ON", "SON", 7, 1),
    ("xmkp", "FP", "VBC", "DP", 40, 0.3),
]:
    mosfet(nrow, *args, lvt=True)
    gap(nrow, 0.6)
body_tap(nrow)
gap(nrow, 0.6)
mosfet(nrow, "xmtail_a", "TAIL", "IB", "VSS", 104, 1)
gap(nrow, 0.6)
body_tap(nrow)
gap(nrow, 0.6)
# input pair, one finger each side of the centre: A B B A
for name, drain, gate in [("xm1_a", "DN", "XP"), ("xm2_a", "DP", "XN"), ("xm2_b", "DP", "XN"), ("xm1_b", "DN", "XP")]:
    mosfet(nrow, name, drain, gate, "TAIL", 100, 0.25, lvt=True)
    gap(nrow, 0.6)
body_tap(nrow)
gap(nrow, 0.6)
mosfet(nrow, "xmtail_b", "TAIL", "IB", "VSS", 104, 1)
gap(nrow, 0.6)
body_tap(nrow)
gap(nrow, 0.6)
for args in [
    ("xmkn", "FN", "VBC", "DN", 40, 0.3), ("xmsnb", "CMU", "ON", "SON", 1, 1),
    ("xmspb", "CMU", "OP", "SOP", 1, 1), ("xmncn", "ON", "VCM", "SN", 20, 0.5),
    ("xmoo", "OP", "INIT", "ON", 2, 0.15), ("xmh1p", "OP", "CH1", "OUTP", 16, 0.15),
    ("xmh2n", "ON", "CH2", "OUTP", 16, 0.15), ("xmdb", "OUTP", "DB", "OUTN", 4, 0.15),
    ("xmh2p", "OP", "CH2", "OUTN", 16, 0.15), ("xmh1n", "ON", "CH1", "OUTN", 16, 0.15),
]:
    mosfet(nrow, *args, lvt=True)
    gap(nrow, 0.6)
body_tap(nrow)
gap(nrow, 0.6)
# correction transconductor, two fingers each in common centroid: A B C D D C B A
correction = {"a": ("xmc1t", "FP", "H1T", "CA"), "b": ("xmc1b", "FN", "H1B", "CB"),
              "c": ("xmc2t", "FN", "H2T", "CC"), "d": ("xmc2b", "FP", "H2B", "CD")}
for k, key in enumerate("abcddcba"):
    name, drain, gate, source = correction[key]
    mosfet(nrow, name + ("_a" if k < 4 else "_b"), drain, gate, source, 10, 0.5, lvt=True)
    gap(nrow, 0.6)
body_tap(nrow)
gap(nrow, 0.6)
mosfet(nrow, "xmsn", "SN", "IB", "VSS", 11, 2)
gap(nrow, 1.2)
for name, near in [("xrca", "CA"), ("xrcb", "CB"), ("xrcc", "CC"), ("xrcd", "CD")]:
    resistor(nrow, name, near, "CS", 2.5)
    gap(nrow, 0.7)
gap(nrow, 0.6)
resistor(nrow, "xrk", "KS", "TAIL", 46)
gap(nrow, 0.7)
for name, near, length in [("xrsop", "SOP", 17.5), ("xrson", "SON", 17.5), ("xrsr", "SR", 9.35)]:
    resistor(nrow, name, near, "CMS", length)
    gap(nrow, 0.7)
gap(nrow, 1.2)
N_END = nrow.x
N_DEPTH = max(device[3] for device in nrow.devices)
implants(nrow, "nsdm", "psdm")
n_ring = ring(nrow, N_START - 1.4, N_END + 1.0, N_DEPTH, "psdm")


def draw_body_taps(row, depth, implant):
    for xc in row.body_taps:
        box("tap", xc - 0.205, row.y(-1.31), xc + 0.205, row.y(depth + 1.31))
        box(implant, xc - 0.33, row.y(-1.435), xc + 0.33, row.y(depth + 1.435))
        box("li", xc - 0.085, row.y(-1.19), xc + 0.085, row.y(depth + 1.19))
        for k in range(int((depth - 0.6) / 0.34)):
            cut("licon", xc - 0.085, min(row.y(0.3 + 0.34 * k), row.y(0.47 + 0.34 * k)), 0.17)


draw_body_taps(nrow, N_DEPTH, "psdm")

# pmos row
prow = Row("p")
prow.x = N_START - 4.0
P_WELLS = []


def well(row, x1, depth):
    P_WELLS.append((x1, row.x, depth))


start = prow.x
tap_column(prow, "PRP", 0.42)
gap(prow, 0.5)
mosfet(prow, "xpra", "XP", "XP", "PRP", 0.42, 1)
gap(prow, 0.5)
mosfet(prow, "xprb", "ON", "ON", "PRP", 0.42, 1)
well(prow, start, 0.42)
gap(prow, 2.2)
start = prow.x
tap_column(prow, "VCM", 2)
gap(prow, 0.5)
mosfet(prow, "xmip", "XP", "INITB", "VCM", 2, 0.35, lvt=True)
well(prow, start, 2)
gap(prow, 2.0)
P_START = prow.x
gap(prow, 1.4)
for args in [("xmiinv", "INITB", "INIT", "VDD", 1, 0.15), ("xmtd", "CMU", "CMU", "VDD", 2, 4),
             ("xmtu", "TRIM", "CMU", "VDD", 1, 4),
             ("xmcd", "CMD", "CMD", "VDD", 8, 1), ("xmcmp", "FP", "CMD", "VDD", 16, 1),
             ("xmcmn", "FN", "CMD", "VDD", 16, 1),
             ("xmkb", "VBC", "VBP", "VDD", 5.3, 1), ("xmbp", "FB", "VBP", "VDD", 14.5, 1)]:
    mosfet(prow, *args)
    gap(prow, 0.6)
body_tap(prow)
gap(prow, 0.6)
for args in [("xmbpc", "VBP", "VBP", "FB", 36, 2), ("xmtp", "FP", "TRIM", "VDD", 80, 2),
             ("xmpcp", "OP", "VBP", "FP", 36, 2)]:
    mosfet(prow, *args, lvt=True)
    gap(prow, 0.6)
body_tap(prow)
gap(prow, 0.6)
# folding sources, two fingers each: A B B A
for name, drain in [("xmfp_a", "FP"), ("xmfn_a", "FN"), ("xmfn_b", "FN"), ("xmfp_b", "FP")]:
    mosfet(prow, name, drain, "VBP", "VDD", 76.5, 1)
    gap(prow, 0.6)
body_tap(prow)
gap(prow, 0.6)
for args in [("xmpcn", "ON", "VBP", "FN", 36, 2), ("xmtn", "FN", "TRIM", "VDD", 80, 2),
             ("xmtc", "VDD", "TRIM", "VDD", 38, 20)]:
    mosfet(prow, *args, lvt=True)
    gap(prow, 0.6)
gap(prow, 0.8)
P_END = prow.x
gap(prow, 2.0)
start = prow.x
mosfet(prow, "xmin", "XN", "INITB", "VCM", 2, 0.35, lvt=True)
gap(prow, 0.5)
tap_column(prow, "VCM", 2)
well(prow, start, 2)
gap(prow, 2.2)
start = prow.x
mosfet(prow, "xprd", "OP", "OP", "PRN", 0.42, 1)
gap(prow, 0.5)
mosfet(prow, "xprc", "XN", "XN", "PRN", 0.42, 1)
gap(prow, 0.5)
tap_column(prow, "PRN", 0.42)
well(prow, start, 0.42)
P_DEPTH = max(device[3] for device in prow.devices)
implants(prow, "psdm", "nsdm")
p_ring = ring(prow, P_START, P_END, P_DEPTH, "nsdm")
draw_body_taps(prow, P_DEPTH, "nsdm")
box("nwell", P_START - 0.18, prow.y(-1.49), P_END + 0.18, prow.y(P_DEPTH + 1.49))
for x1, x2, depth in P_WELLS:
    box("nwell", x1 - 0.4, prow.y(-0.4), x2 + 0.4, prow.y(depth + 0.4))
for x in p_ring:
    pin(prow, "VDD", x)


# channel
extra = {"VSS": [n_ring[0], n_ring[1]]}
for shield in ("SHIELD1", "SHIELD2", "SHIELD3"):
    extra[shield] = extra["VSS"]
for row_polarity, net, x in pins:
    ty = track_y[net]
    if row_polarity == "n":
        box("m1", x - 0.13, 0.0, x + 0.13, ty + 0.16)
        box("via1", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
    else:
        box("m1", x - 0.13, PAD_TOP - 0.32, x + 0.13, PMOS_BASE)
        box("via1", x - 0.075, PAD_TOP - 0.235, x + 0.075, PAD_TOP - 0.085)
        box("m2", x - 0.2, PAD_TOP - 0.9, x + 0.2, PAD_TOP)
        box("via2", x - 0.1, PAD_TOP - 0.825, x + 0.1, PAD_TOP - 0.625)
        box("m3", x - 0.2, ty - 0.185, x + 0.2, PAD_TOP - 0.56)
        box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)

# substrate ties of the shields at both ends of the channel
for x in n_ring:
    box("m1", x - 0.13, 0.0, x + 0.13, track_y["SHIELD1"] + 0.16)
    for net in ("VSS", "SHIELD1", "SHIELD2", "SHIELD3"):
        ty = track_y[net]
        box("via1", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)

# capacitor arrays
PITCH = 4.6
SIDE = 19
FEEDBACK = [(8, 8), (3, 0), (13, 0), (3, 16), (13, 16)]
SPARE = (9, 9)
# the extraction counts metal 4 over a bottom plate as capacitance between the plates, as if
# the top plate did not screen it. every top-plate pad therefore covers its whole bottom
# plate, so that each unit carries the same extra capacitance and the ratio holds.
PAD = 1.64
SHIELD = 1.64


def array(x0, y0, top_net, feedback_net, exit_side, drop_x, drop_y):
    # unit (i, j) with the dummy ring at i or j = 0 or 18; bottom plates of the active units
    # are the input node, which leaves on metal 2 through the ring
    def centre(i, j):
        return x0 + (i + 0.5) * PITCH, y0 + (j + 0.5) * PITCH

    kind = {}
    for i in range(SIDE):
        for j in range(SIDE):
            if i in (0, SIDE - 1) or j in (0, SIDE - 1):
                kind[i, j] = "ring"
            else:
                kind[i, j] = "in"
    for c, r in FEEDBACK:
        kind[c + 1, r + 1] = "fb"
    kind[SPARE[0] + 1, SPARE[1] + 1] = "spare"

    for (i, j), what in kind.items():
        cx, cy = centre(i, j)
        box("capm", cx - 1.5, cy - 1.5, cx + 1.5, cy + 1.5)
        cuts("via3", cx - 0.85, cy - 0.85, cx + 0.85, cy + 0.85, 0.2, 0.3)
        box("m4", cx - PAD, cy - PAD, cx + PAD, cy + PAD)

    # bottom plates
    first_x, first_y = centre(0, 0)
    last_x, last_y = centre(SIDE - 1, SIDE - 1)
    for a, b, c, d in [(first_x, first_y, last_x, first_y), (first_x, last_y, last_x, last_y),
                       (first_x, first_y, first_x, last_y), (last_x, first_y, last_x, last_y)]:
        box("m3", a - 1.64, b - 1.64, c + 1.64, d + 1.64)
    for i in range(1, SIDE - 1):
        cx, _ = centre(i, 0)
        box("m3", cx - 1.64, centre(0, 1)[1] - 1.64, cx + 1.64, centre(0, SIDE - 2)[1] + 1.64)
    bar = y0 + 10 * PITCH
    box("m3", centre(1, 0)[0] - 1.64, bar - 0.5, centre(SIDE - 2, 0)[0] + 1.64, bar + 0.5)

    # dummy ring: top plates tied to the bottom plate through the gaps
    ring_units = ([(i, 0) for i in range(SIDE)] + [(SIDE - 1, j) for j in range(1, SIDE)]
                  + [(i, SIDE - 1) for i in range(SIDE - 2, -1, -1)] + [(0, j) for j in range(SIDE - 2, 0, -1)])
    for k in range(len(ring_units)):
        (i1, j1), (i2, j2) = ring_units[k], ring_units[(k + 1) % len(ring_units)]
        x1, y1 = centre(i1, j1)
        x2, y2 = centre(i2, j2)
        mx, my = (x1 + x2) / 2, (y1 + y2) / 2
        if j1 == j2:
            box("m4", min(x1, x2) + 1.4, my - 0.5, max(x1, x2) - 1.4, my + 0.5)
        else:
            box("m4", mx - 0.5, min(y1, y2) + 1.4, mx + 0.5, max(y1, y2) - 1.4)
        box("via3", mx - 0.1, my - 0.1, mx + 0.1, my + 0.1)

    # spare unit inside the array: both plates on the input node
    cx, cy = centre(SPARE[0] + 1, SPARE[1] + 1)
    box("m4", cx - 0.5, cy - 2.5, cx + 0.5, cy - 1.4)
    box("via3", cx - 0.1, cy - 2.4, cx + 0.1, cy - 2.2)

    # input plates joined along the rows
    links = []
    for j in range(1, SIDE - 1):
        for i in range(SIDE - 1):
            if kind[i, j] in ("in", "ring") and kind[i + 1, j] in ("in", "ring"):
                links.append(((i, j), (i + 1, j)))
                cx, cy = centre(i, j)
                box("m4", cx + 1.4, cy - 0.5, cx + PITCH - 1.4, cy + 0.5)

    # feedback units leave on metal 5 along their column towards the nearer edge, over input
    # plates widened to shield them from the node. each feedback unit carries the same stubs
    # as an input unit, so that both see the same wiring over their bottom plate.
    columns = []
    top_bus = centre(0, SIDE - 1)[1] + 1.5 + 2.0
    bottom_bus = centre(0, 0)[1] - 1.5 - 3.6
    for c, r in FEEDBACK:
        i, j = c + 1, r + 1
        cx, cy = centre(i, j)
        box("via4", cx - 0.4, cy - 0.4, cx + 0.4, cy + 0.4)
        for side in (-1, 1):
            box("m4", cx + side * 1.4, cy - 0.5, cx + side * 2.05, cy + 0.5)
            box("m4", cx + side * 2.45, cy - 0.5, cx + side * 3.2, cy + 0.5)
        step = 1 if j > SIDE // 2 else -1
        rows = range(j, SIDE - 1) if step > 0 else range(j, 0, -1)
        for k in rows:
            assert kind[i, k + step] in ("in", "ring")
            near = centre(i, k + step)[1] - step * 1.5
            if kind[i, k] == "fb":
                box("m4", cx - SHIELD, cy + step * (PAD + 0.4), cx + SHIELD, near + step * 0.1)
            else:
                box("m4", cx - SHIELD, near - step * 1.7, cx + SHIELD, near + step * 0.1)
                links.append(((i, k), (i, k + step)))
            ny = centre(i, k + step)[1]
            box("m4", cx - SHIELD, ny - 1.5, cx + SHIELD, ny + 1.5)
        bus = top_bus if step > 0 else bottom_bus
        columns.append((cx, bus))
        box("m5", cx - 0.8, cy - step * 1.11, cx + 0.8, bus + (1.6 if step > 0 else 0))
    label("m5", columns[0][0], columns[0][1] + 0.8, feedback_net)

    # check that every input plate reaches the ring
    parent = {key: key for key, what in kind.items() if what in ("in", "ring")}

    def find(key):
        while parent[key] != key:
            key = parent[key]
        return key

    for a, b in links:
        parent[find(a)] = find(b)
    for key in ring_units:
        parent[find(key)] = find(ring_units[0])

    # a row cut twice by feedback units joins the ring across the gap next to it
    for key in sorted(parent):
        i, j = key
        if find(key) != find(ring_units[0]) and j in (1, SIDE - 2):
            outer = (i, 0) if j == 1 else (i, SIDE - 1)
            cx, cy = centre(i, j)
            oy = centre(*outer)[1]
            box("m4", cx - 0.5, min(cy, oy) + 1.4, cx + 0.5, max(cy, oy) - 1.4)
            parent[find(key)] = find(ring_units[0])
    loose = [key for key in parent if find(key) != find(ring_units[0])]
    if loose:
        sys.exit("input plates not joined: %s" % loose)

    # metal 5 buses to the drop beside the channel
    for bus in (top_bus, bottom_bus):
        xs = [x for x, y in columns if y == bus] + [drop_x]
        box("m5", min(xs) - 0.8, bus, max(xs) + 0.8, bus + 1.6)
    box("m5", drop_x - 0.8, bottom_bus, drop_x + 0.8, top_bus + 1.6)
    box("via4", drop_x - 0.4, drop_y - 0.4, drop_x + 0.4, drop_y + 0.4)
    box("m4", drop_x - 0.6, drop_y - 0.6, drop_x + 0.6, drop_y + 0.6)
    cuts("via3", drop_x - 0.35, drop_y - 0.35, drop_x + 0.35, drop_y + 0.35, 0.2, 0.2)
    box("m3", drop_x - 0.5, drop_y - 0.5, drop_x + 0.5, drop_y + 0.5)
    cuts("via2", drop_x - 0.35, drop_y - 0.15, drop_x + 0.35, drop_y + 0.15, 0.2, 0.2)
    box("m2", drop_x - 0.5, drop_y - 0.2, drop_x + 0.5, drop_y + 0.2)

    # input node exit on metal 2
    if exit_side > 0:
        ex = centre(SIDE - 2, 0)[0] + 1.2
    else:
        ex = centre(1, 0)[0] - 1.2
    box("via2", ex - 0.1, bar - 0.1, ex + 0.1, bar + 0.1)
    box("m2", ex - 0.2, bar - 0.2, ex + 0.2, bar + 0.2)
    label("m4", centre(0, SIDE // 2)[0], centre(0, SIDE // 2)[1], top_net)
    return ex, bar


edge_left = min(N_START - 1.4, prow.devices[0][1]) - 12.0
edge_right = max(N_END + 1.0, prow.x) + 12.0
span = SIDE * PITCH
drop_left, drop_right = edge_left + 6.0, edge_right - 6.0
xp_exit, _ = array(edge_left - span, track_y["XP"] - 10 * PITCH, "INP", "ON", 1, drop_left, track_y["ON"])
xn_exit, _ = array(edge_right, track_y["XN"] - 10 * PITCH, "INN", "OP", -1, drop_right, track_y["OP"])
extra["XP"] = [xp_exit]
extra["XN"] = [xn_exit]
extra["ON"] = [drop_left]
extra["OP"] = [drop_right]

for net, ty in track_y.items():
    xs = [x for _, pin_net, x in pins if pin_net == net] + extra.get(net, [])
    if xs:
        box("m2", min(xs) - 0.3, ty - TRACK_WIDTH / 2, max(xs) + 0.3, ty + TRACK_WIDTH / 2)

# labels of ports and probed nets
for net in ["OUTP", "OUTN", "H1T", "H1B", "H2T", "H2B", "VCM", "IB", "INIT", "CH1", "CH2", "DB",
            "VDD", "VSS", "XP", "XN", "OP", "ON", "FP", "FN"]:
    xs = [x for _, pin_net, x in pins if pin_net == net] + extra.get(net, [])
    label("m2", (min(xs) + max(xs)) / 2, track_y[net], net)
for k, net in enumerate(["CH1B", "CH2B", "DBB"]):
    x = N_START + 4.0 * k
    y = -N_DEPTH - 4.0
    box("m2", x, y, x + 0.6, y + 0.6)
    label("m2", x + 0.3, y + 0.3, net)

os.makedirs(os.path.dirname(os.path.abspath(OUTPUT)), exist_ok=True)
layout.write(OUTPUT)
