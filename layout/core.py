# ---------------------------------------------------------------------------
# core.py  layout of the OTA and the CMFB
# ---------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

# ===========================================================================
# Device sizes
# ===========================================================================
# W is the total width in um, shared equally by the fingers, and a MIM
# unit is W by L. The OTA rows hold one half, named as half P, and half N
# is drawn as its mirror image.
OTA = {
    # name   type        W      L     fingers  drain gate source body, or top bottom
    "MT":   ("pfet",     100.0, 2.0,  20,     "TAIL VBP  VDDA VDDA"),
    "M1":   ("pfet_lvt",  16.0, 0.5,  8,      "XP   INP  TAIL VDDA"),
    "M2":   ("pfet_lvt",  16.0, 0.5,  8,      "YP   INP  TAIL VDDA"),
    "M3":   ("nfet",      12.0, 0.5,  2,      "XP   XP   VSSA VSSA"),
    "M4":   ("nfet",      24.0, 0.5,  4,      "ZP   XN   VSSA VSSA"),
    "M5":   ("nfet",      24.0, 0.5,  4,      "YP   XN   VSSA VSSA"),
    "M6":   ("nfet",      16.0, 1.0,  4,      "OUTN VBNC YP   VSSA"),
    "M7":   ("pfet_lvt",  20.0, 1.0,  4,      "OUTN VBPC ZP   VDDA"),
    "M8":   ("pfet",      10.0, 2.0,  2,      "ZP   VBP  VDDA VDDA"),
    "M9":   ("pfet",      10.4, 0.5,  2,      "ZP   VCTL VDDA VDDA"),
    "CC":   ("mim",       13.55, 13.55, 1,    "INN  XP"),
}

CMFB = {
    # name   type        W      L     fingers  drain gate  source body, or top bottom
    "SN":   ("nfet_lvt",  0.84, 0.15, 1,      "A    G     B    VSSA"),
    "SP":   ("pfet_lvt",  1.68, 0.35, 1,      "A    GB    B    VDDA"),
    "NS":   ("nfet",      0.84, 0.15, 1,      "A    G     B    VSSA"),
    "ND":   ("nfet",      0.42, 0.15, 1,      "B    GB    B    VSSA"),
    "PU":   ("pfet_lvt",  0.42, 0.35, 1,      "BOTP PDB   VBP  VDDA"),
    "PT":   ("nfet",      0.84, 0.15, 1,      "TOPP PD    VCM  VSSA"),
    "CS":   ("mim",       6.0,  6.0,  1,      "OUTP VCTL"),
    "CR":   ("mim",       6.0,  6.0,  1,      "TOPP BOTP"),
}

# Interdigitation, one letter a drain strip of two fingers. The mirror row
# holds M3 of the other half (X) and M5 (Y), M4 (Z) of this half, all with
# the gate of the other half's X. The input row holds A = M1P, B = M2P,
# C = M1N, D = M2N, common-centroid and unchanged when mirrored with P and
# N exchanged.
MIRROR = "YZXZY"
PAIR = "ABCDDCBACDABBADC"

# ===========================================================================
# Layers and rules
# ===========================================================================
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
SD = 0.29        # contacted strip between two gates
ENDCAP = 0.15    # poly past the diffusion
GAP = 0.2        # diffusion to the gate contact pad
PAD = 0.33       # height of a gate contact pad
TRACK = 0.32     # met2 track
PITCH = 0.66     # track pitch
LANE = 0.4       # met3 lane
RING = 0.41      # tap ring

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYOUT.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(cell, layer, text, x, y):
    cell.shapes(LAYOUT.layer(*LABEL[layer])).insert(db.DText(text, x, y))


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    """Square cuts centred in a box."""
    step = size + space
    nx = max(1, int((x1 - x0 + space + 1e-6) // step))
    ny = max(1, int((y1 - y0 + space + 1e-6) // step))
    left = snap((x0 + x1 - nx * step + space) / 2)
    bottom = snap((y0 + y1 - ny * step + space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * step, bottom + j * step
            box(cell, layer, x, y, x + size, y + size)


def contact(cell, x, y, cut, half, lower, upper):
    """A square cut of half-width half, and the landing boxes (layer, half-width,
    half-height) below and above it."""
    box(cell, cut, x - half, y - half, x + half, y + half)
    for layer, hx, hy in (lower, upper):
        box(cell, layer, x - hx, y - hy, x + hx, y + hy)


def mcon(cell, x, y):
    contact(cell, x, y, MCON, 0.085, (LI, 0.085, 0.165), (MET1, 0.145, 0.145))


def via1(cell, x, y):
    contact(cell, x, y, VIA1, 0.075, (MET1, 0.16, 0.16), (MET2, 0.16, 0.16))


def via2(cell, x, y):
    contact(cell, x, y, VIA2, 0.1, (MET2, 0.185, 0.185), (MET3, 0.25, 0.25))


def via3(cell, x, y):
    contact(cell, x, y, VIA3, 0.1, (MET3, 0.25, 0.25), (MET4, 0.25, 0.25))


def track(cell, x0, x1, y):
    box(cell, MET2, x0, y - TRACK / 2, x1, y + TRACK / 2)


def lane(cell, x, y0, y1):
    box(cell, MET3, x - LANE / 2, y0, x + LANE / 2, y1)


def drop(cell, x, y_row, y_track):
    """A strip's met1 carried to a track, with its via."""
    box(cell, MET1, x - 0.13, min(y_row, y_track - 0.16), x + 0.13, max(y_row, y_track + 0.16))
    via1(cell, x, y_track)


def tap_bar(cell, device, x, y_to):
    """The gate bar carried on li to x, then on met1 to y_to."""
    low, high = device.bar
    box(cell, LI, min(x, device.x0) - 0.1, low, max(x, device.x1) + 0.1, high)
    mcon(cell, x, (low + high) / 2)
    box(cell, MET1, x - 0.13, min(y_to, (low + high) / 2), x + 0.13, max(y_to, (low + high) / 2))
    via1(cell, x, y_to)


# ===========================================================================
# Devices
# ===========================================================================
def strip_contacts(cell, x, y, w):
    count = int((w - 0.12 + 0.17 + 1e-6) // 0.34)
    span = count * 0.34 - 0.17
    bottom = snap(y + (w - span) / 2)
    for k in range(count):
        box(cell, LICON, x - 0.085, bottom + 0.34 * k, x + 0.085, bottom + 0.34 * k + 0.17)
    box(cell, LI, x - 0.085, bottom - 0.08, x + 0.085, bottom + span + 0.08)
    metal = max(1, int((span + 0.19 + 1e-6) // 0.36))
    metal_span = metal * 0.36 - 0.19
    first = snap(bottom + (span - metal_span) / 2)
    for k in range(metal):
        box(cell, MCON, x - 0.085, first + 0.36 * k, x + 0.085, first + 0.36 * k + 0.17)
    box(cell, MET1, x - 0.13, min(first - 0.06, bottom - 0.08), x + 0.13,
        max(first + metal_span + 0.06, bottom + span + 0.08))


def mosfet(cell, x, y, kind, w, l, gates, strips, heads="top"):
    """Fingers on one diffusion, gates[i] between strips[i] and strips[i + 1].

    Gate pads sit on the heads side and join on li where neighbours share a
    net. A dummy, whose gate net equals both its strips, takes its pad on
    the other side, tied on li to its outer strip.
    """
    nmos = kind.startswith("n")
    count = len(gates)
    pitch = l + SD
    x1 = x + count * l + (count + 1) * SD
    above = (y + w + GAP, y + w + GAP + PAD)
    below = (y - GAP - PAD, y - GAP)
    bar, other = (above, below) if heads == "top" else (below, above)
    pad = max(l, 0.27)

    box(cell, DIFF, x, y, x1, y + w)
    strip_x = [x + SD / 2 + k * pitch for k in range(count + 1)]
    for sx in strip_x:
        strip_contacts(cell, sx, y, w)

    gate_x, runs, sides = [], [], {bar: [], other: []}
    for i, net in enumerate(gates):
        gx = x + SD + i * pitch + l / 2
        gate_x.append(gx)
        dummy = net == strips[i] == strips[i + 1]
        low, high = other if dummy else bar
        sides[(low, high)].append(gx)
        box(cell, POLY, gx - l / 2, min(y - ENDCAP, low), gx + l / 2, max(y + w + ENDCAP, high))
        box(cell, POLY, gx - pad / 2, low, gx + pad / 2, high)
        box(cell, LICON, gx - 0.085, low + 0.08, gx + 0.085, high - 0.08)
        if dummy:
            sx = strip_x[i] if i == 0 else strip_x[i + 1]
            box(cell, LI, min(gx, sx) - 0.1, low, max(gx, sx) + 0.1, high)
            inner = y + 0.3 if other == below else y + w - 0.3
            box(cell, LI, sx - 0.085, low, sx + 0.085, inner)
        elif runs and runs[-1][0] == net and runs[-1][2] == i - 1:
            runs[-1][2] = i
        else:
            runs.append([net, i, i])
    for net, first, last in runs:
        box(cell, LI, gate_x[first] - 0.1, bar[0], gate_x[last] + 0.1, bar[1])
    for (low, high), xs in sides.items():
        if xs:
            box(cell, NPC, min(xs) - 0.185, low - 0.02, max(xs) + 0.185, high + 0.02)

    box(cell, NSDM if nmos else PSDM, x - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
    if "lvt" in kind:
        box(cell, LVTN, x - 0.18, y - 0.18, x1 + 0.18, y + w + 0.18)
    if not nmos:
        box(cell, NWELL, x - 0.25, y - 0.25, x1 + 0.25, y + w + 0.25)
    return SimpleNamespace(x0=x, x1=x1, y0=y, y1=y + w, strips=strip_x, gates=gate_x, bar=bar,
                           runs=[(net, gate_x[a], gate_x[b]) for net, a, b in runs])


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 unit with its corner at (x, y): met3 bottom plate, met4 top plate on via3."""
    box(cell, CAPM, x, y, x + w, y + l)
    box(cell, MET3, x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    box(cell, MET4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    cuts(cell, VIA3, 0.2, 0.2, x + 0.285, y + 0.285, x + w - 0.285, y + l - 0.285)


def ring(cell, x0, y0, x1, y1, ptype):
    """Tap ring on met1, outer corners given."""
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)]
    for index, (a, b, c, d) in enumerate(sides):
        for layer in (TAP, LI, MET1):
            box(cell, layer, a, b, c, d)
        box(cell, PSDM if ptype else NSDM, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        inset = (0.12, 0) if index < 2 else (0, 0.12)
        cuts(cell, LICON, 0.17, 0.17, a + inset[0], b + inset[1], c - inset[0], d - inset[1])
        cuts(cell, MCON, 0.17, 0.19, a + inset[0], b + inset[1], c - inset[0], d - inset[1])


def size(table, name):
    kind, w, l, fingers, _nets = table[name]
    finger = snap(w / fingers)
    if abs(finger * fingers - w) > 0.005 * w:
        sys.exit(f"core.py: {name} W = {w} does not split into {fingers} fingers on the {GRID} um grid")
    return kind, finger, l, fingers


# ===========================================================================
# OTA
# ===========================================================================
def length(l, fingers):
    return fingers * l + (fingers + 1) * SD


def alternate(first, second, count):
    return [(first, second)[k % 2] for k in range(count)]


def ota_geometry():
    """Rows, tracks and lanes, from the bottom up and from the centre out."""
    g = SimpleNamespace()
    _, w3, l3, _ = size(OTA, "M3")
    _, w6, l6, f6 = size(OTA, "M6")
    g.n_row = RING + 0.4 + PAD + GAP
    first = g.n_row + max(w3, w6) + GAP + PAD + 0.45 + TRACK / 2
    g.n_track = {net: first + k * PITCH for k, net in enumerate(["VBNC", "X", "Y", "Z", "O"])}
    g.n_top = g.n_track["O"] + TRACK / 2 + 0.4 + RING
    g.p_bottom = g.n_top + 1.3

    # The outputs keep to the lowest rows, over 8 um (Magic's coupling halo)
    # from the input row and Cc, with the tail rows and VDDA tracks between.
    levels = [
        (["O", "Z"], [size(OTA, "M7")[1]]),
        (["TAIL", "V", "Z", "VBP"], [size(OTA, "M8")[1], size(OTA, "MT")[1]]),
        (["TAIL", "V", "Z", "VCTL"], [size(OTA, "M9")[1], size(OTA, "MT")[1]]),
        (["TAIL", "YN", "XP", "XN", "YP", "T"], [size(OTA, "M1")[1]]),
    ]
    # Each track of the input row has the same kind of neighbours as its
    # mirror image, X beside X and Y, Y beside X and TAIL, each input
    # between VDDA tracks.
    g.p_track, g.p_row = [], []
    y = g.p_bottom + RING + 0.45
    for index, (nets, widths) in enumerate(levels):
        if index == 2:
            g.well_tap = y
            y += RING + 0.3
        g.p_track.append({net: y + TRACK / 2 + k * PITCH for k, net in enumerate(nets)})
        y += len(nets) * PITCH - (PITCH - TRACK)
        # the input row has dummies, whose pads sit below it
        y += 0.4 + PAD + GAP if index == 3 else 0.5
        g.p_row.append(y)
        y += max(widths) + GAP + PAD + 0.5
    for k, net in enumerate(["V", "INP", "V1", "INN", "V2"]):
        g.p_track[3][net] = y + TRACK / 2 + k * PITCH
    g.p_top = y + 4 * PITCH + TRACK + 0.4 + RING
    g.cap_y = g.p_top + 1.2

    g.inner = -0.9
    g.m6_x = g.inner - length(l6, f6)
    g.mirror_x = g.m6_x - 1.0 - length(l3, 2 * len(MIRROR) + 2)
    g.n_x = -g.mirror_x + 0.87 + RING
    pair = length(size(OTA, "M1")[2], 2 * len(PAIR) + 2) / 2
    g.lane = {"X": -snap(pair + 1.025)}
    g.lane["Y"] = g.lane["X"] - 0.8
    g.lane["Z"] = g.lane["Y"] - 0.8
    g.lane["O"] = snap(g.inner - length(size(OTA, "M7")[2], size(OTA, "M7")[3]) / 2)
    g.side = g.lane["Z"] - 0.8
    g.p_x = -g.side + max(length(size(OTA, n)[2], size(OTA, n)[3]) for n in ("M8", "M9")) + 0.84 + RING
    _, l_tail, f_tail = size(OTA, "MT")[1:]
    g.tail_lane = snap(length(l_tail, f_tail // 2) / 2 + 0.7)
    g.tongue = g.lane["X"] + size(OTA, "CC")[1] / 2
    return g


def ota_half(half, g):
    """Left half: mirror row, M6, M7, M8, M9, Cc and the lanes between the rows."""

    # M6, cascode to the output
    kind, w, l, fingers = size(OTA, "M6")
    m6 = mosfet(half, g.m6_x, g.n_row, kind, w, l, ["VBNC"] * fingers, alternate("Y", "O", fingers + 1), "bottom")
    for k, sx in enumerate(m6.strips):
        drop(half, sx, m6.y0 + w / 2, g.n_track["O" if k % 2 else "Y"])
    tap_bar(half, m6, g.inner + 0.3, g.n_track["VBNC"])

    # mirror row, with dummies at both ends
    kind, w, l, _ = size(OTA, "M3")
    for name in ("M4", "M5"):
        if size(OTA, name)[1:3] != (w, l):
            sys.exit(f"core.py: {name} fingers differ from M3's, the mirror needs equal units")
    units = {"X": OTA["M3"][3] // 2, "Y": OTA["M5"][3] // 2, "Z": OTA["M4"][3] // 2}
    if any(MIRROR.count(net) != count for net, count in units.items()):
        sys.exit(f"core.py: MIRROR {MIRROR} does not hold the fingers of M3, M4 and M5")
    strips = ["V", "V"] + [s for drain in MIRROR for s in (drain, "V")] + ["V"]
    gates = ["V"] + ["X"] * (2 * len(MIRROR)) + ["V"]
    mirror = mosfet(half, g.mirror_x, g.n_row, kind, w, l, gates, strips, "bottom")
    for sx, net in zip(mirror.strips, strips):
        if net == "V":
            box(half, MET1, sx - 0.13, 0, sx + 0.13, mirror.y0 + w / 2)
        else:
            drop(half, sx, mirror.y0 + w / 2, g.n_track[net])
        if net == "X":
            # diode, the drain strip on the gate bar
            box(half, MET1, sx - 0.13, mirror.bar[0], sx + 0.13, mirror.y0 + w / 2)
            mcon(half, sx, sum(mirror.bar) / 2)
    box(half, LI, mirror.x0 - 0.1, mirror.bar[0], mirror.x1 + 0.1, mirror.bar[1])

    def reach(xs, net):
        return max(xs + [g.lane.get(net, xs[0])]) + 0.2

    for net in ("X", "Y", "Z"):
        xs = [sx for sx, name in zip(mirror.strips, strips) if name == net]
        xs += m6.strips[::2] if net == "Y" else []
        track(half, g.lane[net] - 0.2, reach(xs, net), g.n_track[net])
    xs = m6.strips[1::2]
    track(half, min(xs + [g.lane["O"]]) - 0.2, reach(xs, "O"), g.n_track["O"])

    # M7, cascode to the output
    kind, w, l, fingers = size(OTA, "M7")
    m7 = mosfet(half, g.inner - length(l, fingers), g.p_row[0], kind, w, l, ["VBPC"] * fingers,
                alternate("Z", "O", fingers + 1))
    for k, sx in enumerate(m7.strips):
        drop(half, sx, m7.y0 + w / 2, g.p_track[0]["O" if k % 2 else "Z"])
    box(half, LI, m7.x0 - 0.1, m7.bar[0], 0, m7.bar[1])
    track(half, g.lane["Z"] - 0.2, reach(m7.strips[::2], "Z"), g.p_track[0]["Z"])
    xs = m7.strips[1::2]
    track(half, min(xs + [g.lane["O"]]) - 0.2, reach(xs, "O"), g.p_track[0]["O"])

    # M8 and M9, current sources into Z
    for name, level, gate in (("M8", 1, "VBP"), ("M9", 2, "VCTL")):
        kind, w, l, fingers = size(OTA, name)
        device = mosfet(half, g.side - length(l, fingers), g.p_row[level], kind, w, l, [gate] * fingers,
                        alternate("V", "Z", fingers + 1))
        for k, sx in enumerate(device.strips):
            drop(half, sx, device.y0 + w / 2, g.p_track[level]["Z" if k % 2 else "V"])
        tap_bar(half, device, g.side + 0.3, g.p_track[level][gate])
        track(half, min(device.strips[1::2]) - 0.16, g.lane["Z"] + 0.2, g.p_track[level]["Z"])

    # lanes between the rows
    lane(half, g.lane["O"], g.n_track["O"] - 0.25, g.p_track[0]["O"] + 0.25)
    lane(half, g.lane["Z"], g.n_track["Z"] - 0.25, g.p_track[2]["Z"] + 0.25)
    lane(half, g.lane["Y"], g.n_track["Y"] - 0.25, g.p_track[3]["YP"] + 0.25)
    lane(half, g.lane["X"], g.n_track["X"] - 0.25, g.cap_y - 0.2)
    for net, y in [("O", g.p_track[0]["O"])] + [("Z", g.p_track[level]["Z"]) for level in (0, 1, 2)]:
        via2(half, g.lane[net], y)
    for net in ("O", "Z", "Y", "X"):
        via2(half, g.lane[net], g.n_track[net])

    # Cc, bottom plate on the X lane
    _, side, _, _ = size(OTA, "CC")
    mim(half, g.lane["X"], g.cap_y, side, side)


def ota():
    g = ota_geometry()
    top = LAYOUT.create_cell("ota")
    half = LAYOUT.create_cell("ota_half")
    ota_half(half, g)
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))

    # tail, two rows of bias units
    kind, w, l, fingers = size(OTA, "MT")
    width = length(l, fingers // 2)
    for level in (1, 2):
        tail = mosfet(top, -width / 2, g.p_row[level], kind, w, l, ["VBP"] * (fingers // 2),
                      alternate("V", "TAIL", fingers // 2 + 1))
        for k, sx in enumerate(tail.strips):
            drop(top, sx, tail.y0 + w / 2, g.p_track[level]["TAIL" if k % 2 else "V"])
        for x in (tail.x0 - 0.3, tail.x1 + 0.3):
            tap_bar(top, tail, x, g.p_track[1]["VBP"])
        track(top, -g.tail_lane - 0.2, g.tail_lane + 0.2, g.p_track[level]["TAIL"])

    # well tap under the upper tail row, fed by its source strips. Without it
    # the row lies more than 15 um from an n-tap (LU.3).
    box(top, TAP, -width / 2, g.well_tap, width / 2, g.well_tap + RING)
    box(top, NSDM, -width / 2 - 0.125, g.well_tap - 0.125, width / 2 + 0.125, g.well_tap + RING + 0.125)
    box(top, LI, -width / 2, g.well_tap, width / 2, g.well_tap + RING)
    cuts(top, LICON, 0.17, 0.17, -width / 2 + 0.12, g.well_tap, width / 2 - 0.12, g.well_tap + RING)
    for sx in tail.strips[::2]:
        box(top, MET1, sx - 0.13, g.well_tap + RING / 2, sx + 0.13, g.p_track[2]["V"])
        mcon(top, sx, g.well_tap + RING / 2)

    # input pair
    kind, w, l, fingers = size(OTA, "M1")
    nets = {"A": ("XP", "INP"), "B": ("YP", "INP"), "C": ("XN", "INN"), "D": ("YN", "INN")}
    for name in ("M1", "M2"):
        if size(OTA, name)[1:] != (w, l, 2 * PAIR.count("A")):
            sys.exit(f"core.py: PAIR does not hold the fingers of {name}")
    strips = ["TAIL", "TAIL"] + [s for unit in PAIR for s in (nets[unit][0], "TAIL")] + ["TAIL"]
    gates = ["TAIL"] + [nets[unit][1] for unit in PAIR for _ in range(2)] + ["TAIL"]
    width = length(l, len(gates))
    pair = mosfet(top, -width / 2, g.p_row[3], kind, w, l, gates, strips)
    for sx, net in zip(pair.strips, strips):
        drop(top, sx, pair.y0 + w / 2, g.p_track[3]["T" if net == "TAIL" else net])
    for net, first, last in pair.runs:
        x = snap((first + last) / 2)
        mcon(top, x, sum(pair.bar) / 2)
        drop(top, x, sum(pair.bar) / 2, g.p_track[3][net])
    for net in ("INP", "INN", "TAIL", "T"):
        track(top, pair.x0, pair.x1, g.p_track[3][net])
    for net, x in (("XN", g.lane["X"]), ("YP", g.lane["Y"]), ("XP", -g.lane["X"]), ("YN", -g.lane["Y"])):
        track(top, min(x - 0.2, pair.x0), max(x + 0.2, pair.x1), g.p_track[3][net])
        via2(top, x, g.p_track[3][net])
    # Cc top plates brought down on met4
    for net, x in (("INP", g.tongue), ("INN", -g.tongue)):
        via2(top, x, g.p_track[3][net])
        via3(top, x, g.p_track[3][net])
        box(top, MET4, x - 0.2, g.p_track[3][net] - 0.25, x + 0.2, g.cap_y + 0.5)

    # tail lanes
    for x in (-g.tail_lane, g.tail_lane):
        lane(top, x, g.p_track[1]["TAIL"] - 0.25, g.p_track[3]["T"] + 0.25)
        for y in (g.p_track[1]["TAIL"], g.p_track[2]["TAIL"], g.p_track[3]["TAIL"], g.p_track[3]["T"]):
            via2(top, x, y)

    # shared tracks
    track(top, g.inner + 0.14, -g.inner - 0.14, g.n_track["VBNC"])
    track(top, g.side + 0.14, -g.side - 0.14, g.p_track[1]["VBP"])
    track(top, g.side + 0.14, -g.side - 0.14, g.p_track[2]["VCTL"])
    # VDDA tracks, also either side of INP and INN
    vdda = [g.p_track[1]["V"], g.p_track[2]["V"]] + [g.p_track[3][net] for net in ("V", "V1", "V2")]
    for y in vdda:
        track(top, -g.p_x, g.p_x, y)
        for x in (-g.p_x + RING / 2, g.p_x - RING / 2):
            via1(top, x, y)

    # guard rings
    ring(top, -g.n_x, 0, g.n_x, g.n_top, ptype=True)
    ring(top, -g.p_x, g.p_bottom, g.p_x, g.p_top, ptype=False)
    box(top, NWELL, -g.p_x - 0.3, g.p_bottom - 0.3, g.p_x + 0.3, g.p_top + 0.3)

    # ports, VBPC on a pad on the M7 gate bar
    m7_bar = g.p_row[0] + size(OTA, "M7")[1] + GAP + PAD / 2
    mcon(top, 0, m7_bar)
    for text, layer, x, y in (
            ("VSSA", MET1, 0, RING / 2), ("VDDA", MET1, 0, g.p_bottom + RING / 2),
            ("INP", MET2, g.tongue, g.p_track[3]["INP"]), ("INN", MET2, -g.tongue, g.p_track[3]["INN"]),
            ("OUTN", MET2, g.lane["O"], g.n_track["O"]), ("OUTP", MET2, -g.lane["O"], g.n_track["O"]),
            ("VBNC", MET2, 0, g.n_track["VBNC"]), ("VBPC", MET1, 0, m7_bar),
            ("VBP", MET2, 0, g.p_track[1]["VBP"]), ("VCTL", MET2, 0, g.p_track[2]["VCTL"])):
        label(top, layer, text, x, y)
    return top


# ===========================================================================
# CMFB
# ===========================================================================
# Devices of half P from the centre outwards, as table row, drain, gate, source
CMFB_NMOS = [
    ("NS", "BOTP", "PHI2",  "VCTL"),
    ("ND", "VCTL", "PHI2B", "VCTL"),
    ("NS", "VBC",  "PHI1",  "BOTP"),
    ("ND", "BOTP", "PHI1B", "BOTP"),
    ("SN", "TOPP", "PHI2",  "OUTP"),
    ("SN", "TOPP", "PHI1",  "VCM"),
    ("PT", "TOPP", "PD",    "VCM"),
]
CMFB_PMOS = [
    ("PU", "BOTP", "PDB",   "VBP"),
    ("SP", "TOPP", "PHI2B", "OUTP"),
    ("SP", "TOPP", "PHI1B", "VCM"),
]
# quiet nets between OUTP, TOPP and BOTP, which couple across the switches
CMFB_LANES = ["OUTP", "VCM", "TOPP", "VBC", "BOTP", "VCTL", "PHI1B", "PHI2B"]
# VBC, the reference, feeds the nmos switches; VBP feeds the pmos pull-ups
N_TRACKS = ["OUTP", "VCM", "TOPP", "VBC", "BOTP", "VCTL"]
N_GATES = ["PHI1", "PHI2", "PHI1B", "PHI2B", "PD", "PRE", "PREB"]
P_GATES = ["PHI1B", "PHI2B", "PDB"]
P_TRACKS = ["OUTP", "VCM", "TOPP", "VBP", "BOTP", "VCTL"]
SHARED = {"VCM", "VBC", "VBP", "VCTL"}
SHIELD = "VBC"    # its lane runs up to the pmos tracks between TOPP and BOTP


CENTRE = [
    # row, drain, gate, source, left edge as "left", "right" or "middle" of the centre line
    ("NS", "VBC",  "PRE",  "VCTL", "left"),
    ("ND", "VCTL", "PREB", "VCTL", "right"),
    ("PU", "VCTL", "PDB",  "VBP",  "middle"),
]
UNITS = [("VCTL", "OUTP"), ("BOTP", "TOPP")]    # bottom and top plate, from the centre out


def cmfb_geometry():
    g = SimpleNamespace()

    def tracks(y, nets):
        return {net: y + TRACK / 2 + k * PITCH for k, net in enumerate(nets)}, y + len(nets) * PITCH - (PITCH - TRACK)

    g.n_track, y = tracks(RING + 0.45, N_TRACKS)
    g.n_row = y + 0.5
    y = g.n_row + max(size(CMFB, row[0])[1] for row in CMFB_NMOS + CENTRE[:2]) + GAP + PAD + 0.45
    g.n_gate, y = tracks(y, N_GATES)
    g.n_top = y + 0.4 + RING
    g.p_bottom = g.n_top + 1.3
    g.p_gate, y = tracks(g.p_bottom + RING + 0.45, P_GATES)
    g.p_row = y + 0.5 + PAD + GAP
    y = g.p_row + max(size(CMFB, row[0])[1] for row in CMFB_PMOS + CENTRE[2:]) + 0.5
    g.p_track, y = tracks(y, P_TRACKS)
    g.p_top = y + 0.4 + RING
    g.jog = [g.p_top + 0.9, g.p_top + 1.7]
    g.cap_y = g.jog[1] + 2.65

    longest = max(length(size(CMFB, name)[2], 1) for name in CMFB if CMFB[name][0] != "mim")
    pitch = max(1.8, snap(longest + 0.9))
    g.slot = [-snap(longest + 1.47) - pitch * k for k in range(len(CMFB_NMOS))]
    g.ring_x = -g.slot[-1] + length(size(CMFB, CMFB_NMOS[-1][0])[2], 1) + 0.9
    g.lane = {net: -g.ring_x - 0.8 - 0.8 * k for k, net in enumerate(CMFB_LANES)}
    return g


def switch(cell, name, drain, gate, source, x0, y, heads, tap, gate_tracks, sd_tracks):
    """One single-finger switch, its strips dropped to their tracks and its gate to its track."""
    kind, w, l, fingers = size(CMFB, name)
    if fingers != 1:
        sys.exit(f"core.py: the CMFB draws {name} as one finger")
    device = mosfet(cell, x0, y, kind, w, l, [gate], [drain, source], heads)
    tap_bar(cell, device, device.x0 - 0.3 if tap == "left" else device.x1 + 0.3, gate_tracks[gate])
    for sx, net in zip(device.strips, (drain, source)):
        drop(cell, sx, y + w / 2, sd_tracks[net])
    if drain == source:
        box(cell, MET1, device.strips[0], sd_tracks[drain] - 0.16, device.strips[1], sd_tracks[drain] + 0.16)
    return device


def cmfb_half(half, g):
    """Left half: switches of side P, their lanes and the two capacitor units."""
    for rows, y, heads, gate_tracks, sd_tracks in (
            (CMFB_NMOS, g.n_row, "top", g.n_gate, g.n_track),
            (CMFB_PMOS, g.p_row, "bottom", g.p_gate, g.p_track)):
        spans = {}
        for (name, drain, gate, source), right in zip(rows, g.slot):
            x0 = right - length(size(CMFB, name)[2], 1)
            device = switch(half, name, drain, gate, source, x0, y, heads, "right", gate_tracks, sd_tracks)
            for sx, net in zip(device.strips, (drain, source)):
                spans.setdefault(net, []).append(sx)
        for net, xs in spans.items():
            if net not in SHARED:
                track(half, g.lane[net] - 0.2, max(xs) + 0.16, sd_tracks[net])

    # lanes, with a via on each track they meet
    ends = {net: g.jog[index] for index, unit in enumerate(UNITS) for net in unit}
    for net, x in g.lane.items():
        ys = [t[net] for t in (g.n_track, g.n_gate, g.p_gate, g.p_track) if net in t]
        reach = g.p_track["VBP"] if net == SHIELD else ends.get(net, max(ys))
        lane(half, x, min(ys) - 0.25, reach + 0.25)
        for y in ys:
            via2(half, x, y)

    # capacitor units, bottom plates from met2 jogs, top plates on met4
    _, side, _, _ = size(CMFB, "CS")
    if size(CMFB, "CR")[1] != side:
        sys.exit("core.py: the CMFB capacitors differ, they are drawn as equal units")
    for index, (bottom, top) in enumerate(UNITS):
        x0 = -2.2 - index * (side + 1.8) - side
        mim(half, x0, g.cap_y, side, side)
        middle = x0 + side / 2
        y = g.jog[index]
        # bottom plate, on a met3 tab below the unit
        box(half, MET3, middle - 0.3, g.cap_y - 0.9, middle + 0.7, g.cap_y)
        via2(half, middle + 0.35, g.cap_y - 0.55)
        via2(half, g.lane[bottom], y)
        box(half, MET2, g.lane[bottom], y - TRACK / 2, middle + 0.51, y + TRACK / 2)
        box(half, MET2, middle + 0.19, y, middle + 0.51, g.cap_y - 0.55)
        # top plate
        via3(half, g.lane[top], y)
        box(half, MET4, g.lane[top], y - 0.2, middle - 0.6, y + 0.2)
        box(half, MET4, middle - 1.0, y - 0.2, middle - 0.6, g.cap_y + 1.0)


def cmfb():
    g = cmfb_geometry()
    top = LAYOUT.create_cell("cmfb")
    half = LAYOUT.create_cell("cmfb_half")
    cmfb_half(half, g)
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))

    # preset switch and the pull-up of VCTL, on the centre line
    for name, drain, gate, source, place in CENTRE:
        span = length(size(CMFB, name)[2], 1)
        x0 = {"left": -0.4 - span, "right": 0.4, "middle": -span / 2}[place]
        tracks = (g.n_gate, g.n_track) if name != "PU" else (g.p_gate, g.p_track)
        heads = "top" if name != "PU" else "bottom"
        switch(top, name, drain, gate, source, x0, g.n_row if name != "PU" else g.p_row, heads,
               "right" if place == "right" else "left", *tracks)

    # shared tracks
    outer = -min(g.lane.values()) + 0.2
    for tracks in (g.n_track, g.p_track):
        for net in SHARED & tracks.keys():
            track(top, -outer, outer, tracks[net])
    for net, y in list(g.n_gate.items()) + list(g.p_gate.items()):
        reach = outer if net in g.lane else g.ring_x - 0.2
        track(top, -reach, reach, y)

    # guard rings
    ring(top, -g.ring_x, 0, g.ring_x, g.n_top, ptype=True)
    ring(top, -g.ring_x, g.p_bottom, g.ring_x, g.p_top, ptype=False)
    box(top, NWELL, -g.ring_x - 0.3, g.p_bottom - 0.3, g.ring_x + 0.3, g.p_top + 0.3)

    # ports
    labels = [("VSSA", MET1, 0, RING / 2), ("VDDA", MET1, 0, g.p_bottom + RING / 2),
              ("OUTP", MET2, g.lane["OUTP"], g.n_track["OUTP"]),
              ("OUTN", MET2, -g.lane["OUTP"], g.n_track["OUTP"])]
    labels += [(net, MET2, 0, g.n_track[net]) for net in ("VCM", "VBC", "VCTL")]
    labels += [("VBP", MET2, 0, g.p_track["VBP"])]
    labels += [(net, MET2, 2.0 * k - 6.0, g.n_gate[net]) for k, net in enumerate(N_GATES)]
    labels += [("PDB", MET2, 0, g.p_gate["PDB"])]
    for text, layer, x, y in labels:
        label(top, layer, text, x, y)
    return top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    ota().write(str(out / "ota.gds"))
    cmfb().write(str(out / "cmfb.gds"))


if __name__ == "__main__":
    main()
