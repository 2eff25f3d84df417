"""Drawn layout of vco_bank and vco_core on sky130A, written as GDS under build/layout."""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "urpm": (79, 20), "polyres": (66, 13), "capm": (89, 44),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
# cut, size, spacing, enclosure by the metal below, by the metal above
CUTS = [("mcon", 0.17, 0.19, 0.0, 0.06), ("via1", 0.15, 0.17, 0.085, 0.085), ("via2", 0.2, 0.2, 0.085, 0.065),
        ("via3", 0.2, 0.2, 0.09, 0.065), ("via4", 0.8, 0.8, 0.19, 0.31)]
STRIP = 0.36   # source and drain strip, a contact 0.095 from each gate
HEAD = 2.08    # precision resistor head beyond the body


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, level, name, x, y):
        self.cell.shapes(self.layout.layer(LAYERS[METALS[level]][0], 5)).insert(db.DText(name, snap(x), snap(y)))

    def cuts(self, cut, x0, y0, x1, y1, space=None):
        """Centred array of square cuts inside the box."""
        (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
        size = {c[0]: c[1] for c in CUTS}.get(cut, 0.17)
        space = space or {c[0]: c[2] for c in CUTS}.get(cut, 0.17)
        placed = []
        for a0, a1 in ((x0, x1), (y0, y1)):
            n = max(1, int((a1 - a0 + space) / (size + space) + 1e-6))
            start = (a0 + a1) / 2 - (n * size + (n - 1) * space) / 2
            placed.append([start + k * (size + space) for k in range(n)])
        for x in placed[0]:
            for y in placed[1]:
                self.box(cut, x, y, x + size, y + size)
        return placed[0][0], placed[1][0], placed[0][-1] + size, placed[1][-1] + size

    def stack(self, lo, hi, x0, y0, x1, y1, space=None):
        """Metals lo to hi over the box, joined by cut arrays."""
        (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
        for level in range(lo, hi + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        for level in range(lo, hi):
            cut, _, _, below, above = CUTS[level]
            e = max(below, above)
            self.cuts(cut, x0 + e, y0 + e, x1 - e, y1 - e, space)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# devices

def strip_contacts(c, x0, y0, x1, y1):
    """Contacts, li and met1 along one diffusion strip."""
    cx = (x0 + x1) / 2
    n = max(1, int((y1 - y0 - 0.12 + 0.17) / 0.34))
    yc = (y0 + y1) / 2
    c.cuts("licon", cx - 0.085, yc - (n * 0.34 - 0.17) / 2, cx + 0.085, yc + (n * 0.34 - 0.17) / 2)
    ly0, ly1 = yc - (n * 0.34 - 0.17) / 2 - 0.08, yc + (n * 0.34 - 0.17) / 2 + 0.08
    c.box("li", cx - 0.085, ly0, cx + 0.085, ly1)
    m = c.cuts("mcon", cx - 0.085, ly0 + 0.02, cx + 0.085, ly1 - 0.02)
    return c.box("met1", cx - 0.13, min(m[1] - 0.06, yc - 0.2), cx + 0.13, max(m[3] + 0.06, yc + 0.2))


def mos(c, x, y, w, l, nf, kind="n", gates="t", strip=STRIP):
    """Fingers along y. gates gives each finger's contact side (t, b, a for both or n for none);
    fingers on one side share a poly bar. Returns the strips' met1 boxes and the bars' li boxes."""
    gates = gates * nf if len(gates) == 1 else gates
    pitch = strip + l
    right = x + (nf + 1) * strip + nf * l
    c.box("diff", x, y, right, y + w)
    c.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    strips = [strip_contacts(c, x + k * pitch, y, x + k * pitch + strip, y + w) for k in range(nf + 1)]
    bars = {}
    for side in "tb":
        fingers = [x + strip + k * pitch for k in range(nf) if gates[k] in (side, "a")]
        if not fingers:
            continue
        by = y + w + 0.4 if side == "t" else y - 0.75
        bx0, bx1 = fingers[0] - 0.09, fingers[-1] + l + 0.09
        c.box("poly", bx0, by, bx1, by + 0.35)
        c.cuts("licon", bx0 + 0.08, by + 0.09, bx1 - 0.08, by + 0.26)
        c.box("npc", bx0 - 0.02, by - 0.01, bx1 + 0.02, by + 0.36)
        bars[side] = c.box("li", bx0, by + 0.01, bx1, by + 0.34)
    for k in range(nf):
        fx = x + strip + k * pitch
        top = y + w + (0.75 if gates[k] in "ta" else 0.13)
        bottom = y - (0.75 if gates[k] in "ba" else 0.13)
        c.box("poly", fx, bottom, fx + l, top)
    return strips, bars


def gate_contact(c, x, y, pad_level=2):
    """Poly contact at (x, y) with li, met1 and met2."""
    c.box("poly", x - 0.18, y - 0.175, x + 0.18, y + 0.175)
    c.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    c.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    c.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.stack(1, pad_level, x - 0.19, y - 0.225, x + 0.19, y + 0.225)


def tap(c, kind, x0, y0, x1, y1, well=True, metal=True):
    """Substrate (p) or well (n) tap with li and met1; n taps get their nwell."""
    (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
    c.box("tap", x0, y0, x1, y1)
    c.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n" and well:
        c.box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    c.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    c.box("li", x0, y0, x1, y1)
    if metal:
        c.cuts("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
        return c.box("met1", x0, y0, x1, y1)


def resistor(c, x, y, segments, length, w, extra_high=True, first="t", implants=True):
    """Straight poly segments along y joined head to head by met1. Returns the met1 heads of
    the two ends and every segment's heads."""
    pitch = w + 0.5
    top = y + length + 2 * HEAD
    right = x + (segments - 1) * pitch + w
    if implants:
        resistor_implants(c, x, y, right, top, w, extra_high)
    slots = max(1, int((w - 0.16 + 0.52) / 0.71))
    span = slots * 0.19 + (slots - 1) * 0.52
    heads = []
    for k in range(segments):
        sx = x + k * pitch
        c.box("poly", sx, y, sx + w, top)
        c.box("polyres", sx, y + HEAD, sx + w, top - HEAD)
        pair = {}
        for side, h0 in (("b", y), ("t", top - HEAD - 0.08)):
            for s in range(slots):
                lx = sx + (w - span) / 2 + s * 0.71
                c.box("licon", lx, h0 + 0.08, lx + 0.19, h0 + 2.08)
            c.box("li", sx, h0, sx + w, h0 + HEAD + 0.08)
            c.cuts("mcon", sx + 0.08, h0 + 0.08, sx + w - 0.08, h0 + HEAD)
            pair[side] = c.box("met1", sx + 0.05, h0 + 0.03, sx + w - 0.05, h0 + HEAD + 0.05)
        heads.append(pair)
    side = first
    for k in range(segments - 1):
        side = "b" if side == "t" else "t"
        a, b = heads[k][side], heads[k + 1][side]
        c.box("met1", a[0], a[1], b[2], b[3])
    last = first if segments % 2 == 0 else ("b" if first == "t" else "t")
    return heads[0][first], heads[-1][last], heads


def resistor_implants(c, x0, y0, x1, y1, w, extra_high=True):
    margin = max(0.2, (1.27 - w) / 2)
    c.box("urpm" if extra_high else "rpm", x0 - margin, y0 - 0.2, x1 + margin, y1 + 0.2)
    c.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    c.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def mim(c, x, y, w, l, space=0.4):
    """MIM cap_mim_m3_1 with capm w by l at (x, y), met3 bottom and met4 top plates."""
    c.box("capm", x, y, x + w, y + l)
    c.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    c.cuts("via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2, space)
    c.box("met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)


def varactor(c, x, y, w, l, nf):
    """cap_var_lvt fingers: poly over an n tap in its own nwell, gates joined by a poly bar
    at the top. Returns the well strips' met1 boxes and the gate bar's li box."""
    pitch = 0.67 + l   # tap contact 0.25 from each gate (licon.10)
    right = x + (nf + 1) * 0.67 + nf * l
    c.box("tap", x, y, right, y + w)
    c.box("nsdm", x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    strips = [strip_contacts(c, x + k * pitch + 0.08, y + 0.06, x + k * pitch + 0.59, y + w - 0.06) for k in range(nf + 1)]
    by = y + w + 0.4
    for k in range(nf):
        fx = x + 0.67 + k * pitch
        c.box("poly", fx, y - 0.25, fx + l, by)
    c.box("poly", x + 0.67 - 0.09, by, right - 0.67 + 0.09, by + 0.35)
    c.cuts("licon", x + 0.67, by + 0.09, right - 0.67, by + 0.26)
    c.box("npc", x + 0.56, by - 0.01, right - 0.56, by + 0.36)
    bar = c.box("li", x + 0.58, by + 0.01, right - 0.58, by + 0.34)
    # nwell 0.15 beyond all varactor poly (varac.5) and 0.18 beyond the tap
    c.box("nwell", x - 0.18, y - 0.4, right + 0.18, by + 0.5)
    return strips, bar


# vco_bank

BANK_CAPS = [6.52, 9.28, 13.19, 18.72]
BANK_FINGERS = [4, 8, 16, 32]
CHANNEL = [-2.1 + 0.6 * k for k in range(8)]   # g0 h0 g1 h1 g2 h2 g3 h3, met1
CELLS = [-28.385 + 18.93 * k for k in range(4)]


def bank_logic(c, bit, cx, y0, tracks, voff):
    """Inverter and the NMOS pass and pull-down pair of one bit; the pass takes voff from the
    met3 line at height `voff`."""
    fa, xb = cx - 1.0, cx + 0.71
    invp, _ = mos(c, fa - 0.36, y0 + 1.2, 2, 0.15, 1, "p", "n")
    invn, _ = mos(c, fa - 0.36, y0 + 4.0, 1, 0.15, 1, "n", "n")
    pair, bars = mos(c, xb, y0 + 4.0, 1, 0.15, 2, "n", "nt")
    c.box("poly", fa, y0 + 3.2, fa + 0.15, y0 + 4.0)
    c.box("poly", xb + 0.36, y0 + 3.44, xb + 0.51, y0 + 4.0)
    c.box("poly", fa, y0 + 3.44, xb + 0.51, y0 + 3.77)
    # b
    bx = fa + 1.085
    gate_contact(c, bx, y0 + 3.605)
    c.box("met2", bx - 0.16, 0, bx + 0.16, y0 + 3.8)
    c.label(2, f"b{bit}", bx, 0.2)
    # g
    c.box("met1", fa - 0.31, invp[0][1], fa - 0.05, invn[0][3])
    c.box("li", fa - 0.265, y0 + 4.9, fa - 0.095, y0 + 5.74)
    c.box("li", fa - 0.265, y0 + 5.41, bars["t"][2], y0 + 5.74)
    c.stack(1, 2, fa - 0.34, y0 + 2.1, fa - 0.02, y0 + 2.7)
    c.box("met2", fa - 0.34, y0 + 2.1, fa - 0.02, tracks[f"g{bit}"] + 0.16)
    # h
    hx = xb + 0.69
    c.stack(1, 2, hx - 0.16, y0 + 4.2, hx + 0.16, y0 + 4.8)
    c.box("met2", hx - 0.16, y0 + 4.2, hx + 0.16, tracks[f"h{bit}"] + 0.16)
    # supplies
    c.box("met1", invp[1][0], y0 + 0.3, invp[1][2], invp[1][3])
    px = (pair[0][0] + pair[0][2]) / 2
    c.box("met1", pair[0][0], voff, pair[0][2], pair[0][3])
    c.stack(1, 3, px - 0.2, voff, px + 0.2, voff + 0.6)
    c.box("met1", invn[1][0], invn[1][1], invn[1][2], y0 + 6.4)
    c.box("met1", pair[2][0], pair[2][1], pair[2][2], y0 + 6.4)
    return hx


def tank_tap(c, plate, line, y0, y1):
    """A top plate's met4 carried from its edge at x = plate to the tank line's via4 ending at
    x = line. MIM contacts do not stack, so no via4 lands over the capm."""
    direction = 1 if line > plate else -1
    c.box("met4", plate, y0, line, y1)
    c.cuts("via4", plate + 0.6 * direction, y0 + 0.31, line - 0.31 * direction, y1 - 0.31)


def bank_bit(c, bit, yt, wires):
    """Caps, switch and bias resistors of one bit; the right half mirrors the left."""
    nf, a = BANK_FINGERS[bit] // 2, BANK_CAPS[bit]
    width = (nf + 1) * STRIP + nf * 0.15
    for sign, near, far in ((-1, "p", "n"), (1, "n", "p")):
        x0 = -3.0 - width if sign < 0 else 3.0
        strips, _ = mos(c, x0, yt - 8.7, 6, 0.15, nf, "n", "t")
        for k, s in enumerate(strips if sign < 0 else strips[::-1]):
            net = near if k % 2 == 0 else far
            band = (yt - 5.5, yt - 3.0) if net == "p" else (yt - 8.4, yt - 5.9)
            c.stack(1, 2, s[0], band[0] + 0.1, s[2], band[1] - 0.1)
        # bias resistor, d at its outer end, h at its inner end
        rx = -18.15 if sign < 0 else 13.89
        left, right, _ = resistor(c, rx, yt - 12.36, 4, 8, 0.69)
        d, h = (left, right) if sign < 0 else (right, left)
        c.stack(1, 3, d[0], d[1], d[2], d[3])
        c.stack(1, 2, h[0], yt - 1.5, h[2], yt - 0.9)
        # cap with its bottom plate reaching the bus and the resistor
        cx0 = -20.5 - a if sign < 0 else 20.5
        mim(c, cx0, yt - 0.3 - a, a, a)
        tank_tap(c, sign * 20.6, sign * 17.0, yt - 0.2 - a, yt - 0.4)
        tab = (-20.3, -17.4) if sign < 0 else (17.4, 20.3)
        c.box("met3", tab[0], yt - 8.5, tab[1], yt - 0.1)
        bus = (yt - 5.5, yt - 3.0) if near == "p" else (yt - 8.4, yt - 5.9)
        reach = (-20.3, 3.0 + width) if sign < 0 else (-3.0 - width, 20.3)
        c.box("met2", reach[0], bus[0], reach[1], bus[1])
        c.stack(2, 3, tab[0] + 0.1 if sign < 0 else 18.6, bus[0], -18.6 if sign < 0 else tab[1] - 0.1, bus[1])
    # gate bar across the channel and its contact
    c.box("poly", -3.0 - width + STRIP - 0.09, yt - 2.3, 3.0 + width - STRIP + 0.09, yt - 1.95)
    gx = wires[f"g{bit}"]
    gate_contact(c, gx, yt - 2.125, 1)
    # h bar between the two bias resistors, met2 over the gate
    c.box("met2", -14.53, yt - 1.5, 14.53, yt - 0.9)
    hx = wires[f"h{bit}"]
    c.stack(1, 2, hx - 0.15, yt - 1.5, hx + 0.15, yt - 0.9)
    return {"g": yt - 1.96, "h": yt - 0.9}


def bank():
    c = Canvas("vco_bank")
    y0 = 30.2                     # logic row: vdd rail at y0, vss rail at y0 + 6.15
    wires = {f"{n}{b}": CHANNEL[2 * b + (n == "h")] for b in range(4) for n in "gh"}
    slot = {"h1": 0, "g1": 1, "h0": 2, "g0": 3, "g2": 0, "h2": 1, "g3": 2, "h3": 3}
    tracks = {name: 37.6 + 0.7 * s for name, s in slot.items()}
    # supplies: bottom vss rail, logic rails, edges joining the two vss rails
    tap(c, "p", -39.4, 0.15, 39.4, 0.65)
    c.box("met1", -39.8, 0, 39.8, 0.8)
    c.box("met1", -31.6, y0, 31.6, y0 + 0.6)
    tap(c, "n", -31.5, y0 + 0.05, 31.5, y0 + 0.55, well=False)
    c.box("nwell", -31.7, y0 - 0.13, 31.7, y0 + 3.38)
    tap(c, "p", -39.4, y0 + 6.2, 39.4, y0 + 6.7)
    c.box("met1", -39.8, y0 + 6.15, 39.8, y0 + 6.75)
    for sign in (-1, 1):
        c.box("met1", sign * 39.0, 0, sign * 39.8, y0 + 6.75)
    c.label(1, "vss", 0, 0.4)
    c.label(1, "vdd", 0, y0 + 0.3)
    # voff divider under the first two bits' logic, its MIM under the last two
    voff = y0 + 2.2
    upper, upper_end, _ = resistor(c, CELLS[0] - 8.675, 1.8, 15, 23, 0.69)
    lower_end, lower, _ = resistor(c, CELLS[1] - 8.675, 1.8, 15, 23, 0.69)
    c.box("met1", upper[0], upper[1], upper[2], 29.7)
    c.box("met1", upper[0], 29.3, -31.0, 29.7)
    c.box("met1", -31.4, 29.3, -31.0, y0 + 0.3)
    c.box("met1", lower[0], 0.4, lower[2], lower[3])
    for head in (upper_end, lower_end):
        c.stack(1, 3, *head)
    c.box("met3", upper_end[0], upper_end[1], lower_end[2], voff + 0.6)
    c.box("met3", CELLS[0] + 0.5, voff, CELLS[3] + 1.2, voff + 0.6)
    mim(c, 4.0, 4.0, 20, 20)
    c.box("met3", 5.0, 0.0, 7.0, 4.0)
    c.stack(1, 3, 5.0, 0.0, 7.0, 0.8)
    c.box("met4", 14.0, 23.9, 16.0, voff + 0.6)
    c.box("met3", 13.9, voff - 0.6, 16.1, voff + 0.6)
    c.cuts("via3", 14.1, voff - 0.5, 15.9, voff + 0.5)
    # logic
    for bit, cx in enumerate(CELLS):
        hx = bank_logic(c, bit, cx, y0, tracks, voff)
        for name in (f"g{bit}", f"h{bit}"):
            drop = cx - 1.18 if name[0] == "g" else hx
            c.box("met2", min(drop, wires[name]) - 0.16, tracks[name] - 0.16, max(drop, wires[name]) + 0.16, tracks[name] + 0.16)
            c.stack(1, 2, wires[name] - 0.16, tracks[name] - 0.16, wires[name] + 0.16, tracks[name] + 0.16)
    # bit rows and the fixed cap
    yb = 40.6
    for bit in range(4):
        yt = yb + max(12.36, BANK_CAPS[bit] + 0.5)
        tops = bank_bit(c, bit, yt, wires)
        for n in "gh":
            x = wires[f"{n}{bit}"]
            c.box("met1", x - 0.15, tracks[f"{n}{bit}"] - 0.16, x + 0.15, tops[n])
        yb = yt + 1.6
    top = yb + 19.6
    for sign in (-1, 1):
        tap(c, "p", sign * 12.0, y0 + 6.97, sign * 12.6, yt - 2.7)
        c.box("psdm", sign * 11.875, y0 + 6.5, sign * 12.725, y0 + 7.2)
        c.box("met1", sign * 11.85, y0 + 6.15, sign * 12.75, yt - 2.7)
    mim(c, -9.6, yb + 0.2, 19.2, 19.2)
    c.box("met4", -24.5, yb + 0.3, -9.5, yb + 19.3)
    c.box("met3", 9.8, yb, 24.5, yb + 19.6)
    c.stack(3, 4, 17.0, yb, 24.5, yb + 19.6)
    tank_tap(c, -20.6, -17.0, yb + 0.3, yb + 19.3)
    tank_tap(c, 20.6, 17.0, yb + 0.3, yb + 19.3)
    # tank lines on met5 over the caps' inner edges
    for sign, name in ((-1, "outp"), (1, "outn")):
        x0, x1 = sorted((sign * 17.0, sign * 24.5))
        c.box("met5", x0, 40.6, x1, top)
        c.label(5, name, (x0 + x1) / 2, top - 1)
    return c


# vco_core

VARACTORS = [(7, 19.8, "vgate"), (6, 18.4, "gt3"), (4, 15.0, "gt2"), (3, 13.0, "gt1"), (2, 10.6, "gt0")]
LINES = {"vgate": -1.5, "gt3": -0.9, "gt2": -0.3, "wells": 0.3, "gt1": 0.9, "gt0": 1.5}   # met1, down the centre
TRACKS = ["vss", "sl5", "sl0", "sl1", "sl2", "sl3", "gt0", "gt1", "gt2", "gt3", "vgate"]   # met2 under the ladder


def core_tail(c):
    """Filter caps on one vss plate, the tail mirror around its diode, filter resistor and switch."""
    mim(c, -52.0, 1.0, 70.0, 70.0)                 # cfilter, tgate on top
    mim(c, 19.0, 39.5, 31.5, 31.5)                 # ctail, tail on top
    c.box("met3", -52.2, 0.8, 50.7, 71.2)
    # top plates up to met2 pads clear of the capm, bottom plate to the rail
    c.box("met4", -8.0, 70.9, -2.0, 74.0)
    c.stack(2, 4, -8.0, 72.6, -2.0, 74.0)
    c.box("met4", 33.0, 70.9, 43.0, 74.0)
    c.stack(2, 4, 33.0, 72.6, 43.0, 74.0)
    for x0, x1 in ((-40.0, -32.0), (22.0, 30.0)):
        c.box("met3", x0, 71.2, x1, 74.5)
        c.stack(1, 3, x0, 73.6, x1, 74.5)
    for sign in (-1, 1):
        tap(c, "p", sign * 1.0, 73.7, sign * 46.9, 74.5)
        c.box("met1", sign * 0.8, 73.6, sign * 47.0, 74.6)
    c.label(1, "vss", -20.0, 74.1)
    c.box("met2", -31.0, 75.0, 31.0, 75.5)
    c.box("met2", -8.0, 72.6, -2.0, 75.5)
    # tail halves either side of the diode, gates contacted at both ends
    for sign in (-1, 1):
        strips, bars = mos(c, -29.6 if sign < 0 else 2.04, 76.6, 10, 1.0, 20, "n", "a")
        for k, s in enumerate(strips):
            if k % 2:
                c.stack(1, 2, s[0], 82.1, s[2], 86.1)
            else:
                c.box("met1", s[0], 73.6, s[2], s[3])
        x0, x1 = sorted((sign * 29.33, sign * 30.7))
        c.box("poly", x0, 75.85, x1, 76.2)
        c.box("li", x0, 75.86, x1, 76.19)
        gate_contact(c, sign * 30.4, 76.025)
        c.box("met2", sign * 30.21, 75.0, sign * 30.59, 76.25)
        top = bars["t"]
        c.cuts("mcon", top[0] + 0.06, top[1] + 0.03, top[2] - 0.06, top[3] - 0.03)
        x0, x1 = sorted((sign * 30.59, top[2] if sign < 0 else top[0]))
        c.box("met1", x0, top[1] - 0.06, x1, top[3] + 0.06)
        c.box("met1", sign * 30.21, 75.8, sign * 30.59, top[3] + 0.06)
    # diode, its drain to its gate and down to ibias
    strips, _ = mos(c, -1.54, 76.6, 5, 1.0, 2, "n", "b")
    c.box("nsdm", -2.0, 76.475, 2.0, 81.725)
    c.box("mcon", -0.085, 75.94, 0.085, 76.11)
    c.box("met1", -0.13, 70.6, 0.13, strips[1][3])
    for s in (strips[0], strips[2]):
        c.box("met1", s[0], 73.6, s[2], s[3])
    # tail net on met2 from the mirror's drains to ctail, and across the pair's lower gate bars
    # to its sources in short windows, which keep the gate bars' coupling to the tail small
    c.box("met2", -29.6, 82.0, 43.0, 87.3)
    c.box("met2", 33.0, 72.6, 43.0, 87.3)
    for x in (-27.7, -17.5, -7.3, 0.0, 7.3, 17.5, 27.7, 37.7):
        half = 0.5 if x == 0.0 else 1.5
        c.box("met2", x - half, 87.3, x + half, 88.4)
    # filter resistor and its start switch under the filter cap
    ibias, tgate, _ = resistor(c, 1.0, 50.0, 1, 16, 0.69)
    c.box("met1", -0.13, 70.6, 53.0, 71.0)
    c.box("met1", ibias[0], ibias[1], ibias[2], 71.0)
    c.label(1, "ibias", 52.5, 70.8)
    switch, _ = mos(c, 4.0, 60.0, 2, 0.15, 1, "n", "b")
    c.box("met1", switch[0][0], switch[0][1], switch[0][2], 71.0)
    c.box("poly", 4.27, 59.25, 5.6, 59.6)
    c.box("li", 4.27, 59.26, 5.6, 59.59)
    gate_contact(c, 5.4, 59.425, 1)
    c.box("met1", -53.7, 59.2, 5.59, 59.65)
    c.box("met2", -3.0, 50.5, -2.5, 72.6)
    c.box("met2", -3.0, 50.5, 4.85, 51.0)
    c.stack(1, 2, tgate[0], 50.5, tgate[2], 51.0)
    c.box("met2", 4.53, 50.5, 4.85, 61.5)
    c.stack(1, 2, 4.53, 60.6, 4.85, 61.4)


STRAPS = (2.6, 12.6, 22.6, 32.6, 41.6)   # gate straps of each device, |x|
LINE_LOW, LINE_HIGH = (100.7, 104.3), (104.7, 108.3)   # gate lines on met3 and met4, outn and outp
TOP_BAR = 98.8   # the pair's top gate bar, three contact rows from here


def gate_strap(c, x, sign):
    """met5 strap at x joining the pair's two gate bars to the gate line: outn on the low line
    for the left device, outp on the high line for the right one, across the low line on met5."""
    c.stack(1, 4, x - 0.8, 87.6, x + 0.8, 88.05)
    c.box("met4", x - 1.6, 87.6, x + 1.6, 93.2)
    c.stack(4, 5, x - 1.6, 90.0, x + 1.6, 93.2)
    line = LINE_LOW if sign < 0 else LINE_HIGH
    c.stack(4, 5, x - 1.6, line[0], x + 1.6, line[1])
    c.box("met5", x - 1.6, 90.0, x + 1.6, line[1])
    if sign < 0:
        c.stack(2, 4, x - 0.8, 98.75, x + 0.8, line[0])
    else:
        c.stack(2, 5, x - 1.6, 98.75, x + 1.6, 100.3)


def core_pair(c):
    """Cross-coupled pair, mirrored; drains up to met4 and out to the tank lines."""
    for sign in (-1, 1):
        # gates contacted at both ends, a quarter of the gate resistance of one end
        strips, bars = mos(c, -43.6 if sign < 0 else 1.0, 88.4, 10, 0.3, 64, "n", "a")
        # drain and source bands kept short, since each strip of the other net crosses under them
        for k, s in enumerate(strips):
            band = (97.0, 98.0) if k % 2 else (88.7, 89.7)
            c.stack(1, 2, s[0], band[0], s[2], band[1])
        c.stack(2, 4, sign * 43.6, 96.9, sign * 1.0, 98.1)
        c.stack(2, 4, sign * 51.0, 93.4, sign * 43.6, 98.1, space=0.4)
        c.cuts("via4", sign * 49.1 - 1.6, 93.71, sign * 49.1 + 1.6, 97.79)
        # top gate bar grown to three contact rows, since its poly contacts dominate the gate's wiring
        top, bottom = bars["t"], bars["b"]
        c.box("poly", top[0], TOP_BAR, top[2], TOP_BAR + 1.03)
        c.box("npc", top[0] - 0.02, TOP_BAR - 0.01, top[2] + 0.02, TOP_BAR + 1.04)
        c.cuts("licon", top[0] + 0.08, TOP_BAR + 0.09, top[2] - 0.08, TOP_BAR + 0.94)
        c.box("li", top[0], TOP_BAR + 0.01, top[2], TOP_BAR + 1.02)
        c.cuts("mcon", top[0] + 0.06, TOP_BAR + 0.04, top[2] - 0.06, TOP_BAR + 0.99)
        c.stack(1, 2, top[0], TOP_BAR - 0.05, top[2], TOP_BAR + 1.08)
        c.cuts("mcon", bottom[0] + 0.06, bottom[1] + 0.03, bottom[2] - 0.06, bottom[3] - 0.03)
        c.box("met1", bottom[0], bottom[1] - 0.06, bottom[2], bottom[3] + 0.06)
        for x in STRAPS:
            gate_strap(c, sign * x, sign)
        # substrate taps beside the pair, joined to both vss rails
        tap(c, "p", sign * 44.05, 76.5, sign * 44.55, 103.0)
        c.box("psdm", sign * 43.925, 102.8, sign * 44.675, 103.6)
        c.box("met1", sign * 44.0, 73.6, sign * 44.6, 103.95)
    c.box("met2", -43.6, 88.35, 43.6, 89.9)
    tap(c, "p", -45.0, 103.4, 45.0, 103.9)
    c.box("met1", -53.0, 103.35, 53.0, 103.95)
    # gate lines from the tank lines: outn on the low one to the left device, outp on the high one
    c.stack(3, 4, -STRAPS[-1] - 1.6, LINE_LOW[0], 51.0, LINE_LOW[1])
    c.cuts("via4", 46.31, LINE_LOW[0] + 0.31, 50.69, LINE_LOW[1] - 0.31)
    c.stack(3, 4, -51.0, LINE_HIGH[0], STRAPS[-1] + 1.6, LINE_HIGH[1])
    c.cuts("via4", -50.69, LINE_HIGH[0] + 0.31, -46.31, LINE_HIGH[1] - 0.31)


# pair wiring resistance
# The extraction is capacitance only, so the pair's gate and drain wiring is estimated here from
# the drawn squares and the cuts counted in the GDS, and the core bench adds it to a copy of the
# schematic. Each path runs from the tank line's via4 to the device's poly or diffusion; a line
# fed along its length counts a third of its resistance, and a line of equal taps its segments
# weighted by the square of their current.
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029, "poly": 48.2}
CUT_OHMS = {"licon_poly": 152.0, "licon_diff": 185.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41,
            "via4": 0.38}


def count(c, layer, x0, y0, x1, y1):
    """Shapes of a layer lying wholly inside the box, after merging."""
    shapes = db.Region(c.cell.begin_shapes_rec(c.layout.layer(*LAYERS[layer]))).merged()
    (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
    return shapes.inside(db.Region(db.DBox(x0, y0, x1, y1).to_itype(c.layout.dbu))).count()


def cut(c, name, x0, y0, x1, y1, kind=None):
    n = count(c, name, x0, y0, x1, y1)
    if n == 0:
        raise SystemExit(f"vco_layout: no {name} in ({x0}, {y0}, {x1}, {y1})")
    return CUT_OHMS[kind or name] / n


def squares(length, width, *metals):
    return length / width / sum(1 / SHEET[m] for m in metals)


def parallel(*values):
    return 1 / sum(1 / v for v in values)


def pair_wiring(c, sign):
    """Gate wiring, drain wiring and poly gate resistance (ohm) of the pair device at sign."""
    low = sign < 0
    line = LINE_LOW if low else LINE_HIGH
    mid = sum(line) / 2
    x = [sign * s for s in STRAPS]

    # gate: tank via, line to the first strap, then along the straps
    gate = cut(c, "via4", -sign * 46.0, line[0], -sign * 51.0, line[1])
    gate += squares(48.5 + STRAPS[0], 3.6, "met3", "met4")
    gaps = [b - a for a, b in zip(STRAPS, STRAPS[1:])]
    gate += sum(squares(g, 3.6, "met3", "met4") * ((4 - k) / 5) ** 2 for k, g in enumerate(gaps))
    # one strap: landing on the line, then top and bottom bar paths
    landing = cut(c, "via4", x[2] - 1.6, line[0], x[2] + 1.6, line[1])
    bottom = squares(mid - 91.6, 3.2, "met5") + cut(c, "via4", x[2] - 1.6, 90.0, x[2] + 1.6, 93.2)
    bottom += squares(91.6 - 87.8, 3.2, "met4")
    bottom += sum(cut(c, v, x[2] - 0.8, 87.6, x[2] + 0.8, 88.05) for v in ("via3", "via2", "via1"))
    if low:
        top = cut(c, "via2", x[2] - 0.8, 98.75, x[2] + 0.8, line[0])
        bottom += landing
    else:
        top = squares(mid - 99.5, 3.2, "met5") + cut(c, "via4", x[2] - 1.6, 98.75, x[2] + 1.6, 100.3)
        top += sum(cut(c, v, x[2] - 1.6, 98.75, x[2] + 1.6, 100.3) for v in ("via3", "via2"))
        gate += landing / len(STRAPS)
    # bars: each strap feeds about 5 um either side, then the contacts down to the poly
    device = sorted((sign * 1.0, sign * 43.6))
    spread = 10 * len(STRAPS)
    top_bar = squares(5.0, 1.13, "met1", "met2") / 3 / spread
    top_bar += cut(c, "via1", device[0], TOP_BAR - 0.05, device[1], TOP_BAR + 1.08)
    top_bar += cut(c, "mcon", device[0], TOP_BAR, device[1], TOP_BAR + 1.03)
    top_bar += cut(c, "licon", device[0], TOP_BAR, device[1], TOP_BAR + 1.03, "licon_poly")
    bottom_bar = squares(5.0, 0.45, "met1") / 3 / spread
    bottom_bar += cut(c, "mcon", device[0], 87.6, device[1], 88.05)
    bottom_bar += cut(c, "licon", device[0], 87.6, device[1], 88.05, "licon_poly")
    gate += parallel(top / len(STRAPS) + top_bar, bottom / len(STRAPS) + bottom_bar)

    # drain: contacts and met1 of the 32 strips, the band to its outer end, the tank via
    strips = [sign * (1.0 + 0.18 + k * 0.66) for k in range(1, 65, 2)]
    licon = sum(count(c, "licon", s - 0.13, 88.4, s + 0.13, 98.4) for s in strips)
    mcon = sum(count(c, "mcon", s - 0.13, 88.4, s + 0.13, 98.4) for s in strips)
    drain = CUT_OHMS["licon_diff"] / licon + CUT_OHMS["mcon"] / mcon
    drain += squares(9.0, 0.26, "met1") / 3 / len(strips)
    drain += cut(c, "via1", device[0], 97.0, device[1], 98.0)
    drain += squares(42.6, 1.2, "met2", "met3", "met4") / 3
    drain += squares(5.5, 4.7, "met2", "met3", "met4") + cut(c, "via4", sign * 47.0, 93.4, sign * 51.0, 98.1)

    # poly: 64 fingers of 10 um over 0.3 um, each contacted at both ends
    poly = SHEET["poly"] * 10 / 0.3 / 12 / 64
    return gate, drain, poly


def wired_core(text, wiring):
    """vco_core's schematic text as vco_core_wired, with the drawn wiring as lumped resistors at the pair."""
    lines, out = text.splitlines(), ["* written by layout/vco_layout.py: spice/vco_core.sp with the pair's drawn wiring"]
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "vco_core"] or words[:2] == [".ends", "vco_core"]:
            line = line.replace("vco_core", "vco_core_wired", 1)
        elif words and words[0] in ("xpairp", "xpairn"):
            drain, gate = words[1:3]
            inner = words[0][-1]
            gate_ohms, drain_ohms, poly = wiring[inner]
            out.append(f"rd{inner} {drain} d{inner} {drain_ohms:.4f}")
            out.append(f"rg{inner} {gate} g{inner} {gate_ohms + poly:.4f}")
            line = " ".join([words[0], f"d{inner}", f"g{inner}", *words[3:]])
        out.append(line)
    if sum(line.startswith(("rdp", "rdn")) for line in out) != 2 or not any(line.startswith(".subckt vco_core_wired") for line in out):
        raise SystemExit("vco_layout: spice/vco_core.sp has no single pair xpairp, xpairn under .subckt vco_core")
    return "\n".join(out) + "\n"


def core_row(c, nf, a, net, yt):
    """One varactor segment: coupling caps, varactors and gate resistors, mirrored."""
    width = (nf + 1) * 0.67 + nf * 0.5
    for sign in (-1, 1):
        mim(c, -47.0 if sign < 0 else 47.0 - a, yt - 0.3 - a, a, a)
        tank_tap(c, sign * 46.9, sign * 51.0, yt - 0.2 - a, yt - 0.4)
        strips, bar = varactor(c, -17.1 - width if sign < 0 else 17.1, yt - 6.6, 5, 0.5, nf)
        for s in strips:
            c.stack(1, 2, s[0], yt - 4.5, s[2], yt - 3.7)
        c.cuts("mcon", bar[0] + 0.06, bar[1] + 0.03, bar[2] - 0.06, bar[3] - 0.03)
        c.stack(1, 3, bar[0], bar[1] - 0.06, bar[2], bar[3] + 0.06)
        first, last, _ = resistor(c, -15.6 if sign < 0 else 4.2, yt - 13.86, 10, 9.5, 0.69)
        gate, ladder = (first, last) if sign < 0 else (last, first)
        c.stack(1, 3, *gate)
        c.stack(1, 2, ladder[0], yt - 1.5, ladder[2], yt - 0.9)
        c.box("met3", sign * (47.2 - a), yt - 1.6, sign * 14.9, yt - 0.1)
    c.box("met2", -17.1 - width, yt - 4.5, 17.1 + width, yt - 3.7)
    c.box("met2", -4.84, yt - 1.5, 4.84, yt - 0.9)
    for name, y0, y1 in (("wells", yt - 4.5, yt - 3.7), (net, yt - 1.5, yt - 0.9)):
        c.stack(1, 2, LINES[name] - 0.15, y0, LINES[name] + 0.15, y1)


def core_top(c, y, rows):
    """Start switches, well filter, the routing band and the gate ladder under its tap caps."""
    tracks = {net: y + 12.3 + 0.7 * k for k, net in enumerate(TRACKS)}
    links = {net: [] for net in TRACKS}

    def drop(net, x, y_end):
        c.box("met1", x - 0.16, min(y_end, tracks[net]) - 0.16, x + 0.16, max(y_end, tracks[net]) + 0.16)
        c.stack(1, 2, x - 0.16, tracks[net] - 0.16, x + 0.16, tracks[net] + 0.16)
        links[net].append(x)

    # start switches: transmission gates from each tap to its start resistor
    yp, yn = y + 2.3, y + 8.3
    sources = ["vgate", "gt3", "gt2", "gt1"]
    for k in range(6):
        x = 3.5 + 2.4 * k
        n, _ = mos(c, x, yn, 2 if k < 5 else 0.42, 0.15, 1, "n", "b" if k < 5 else "n")
        p = mos(c, x, yp, 4 if k < 4 else 1, 0.15, 1, "p", "t" if k < 4 else "n")[0] if k != 4 else None
        if k < 5:
            c.box("poly", x - 0.62, yn - 0.75, x + 0.27, yn - 0.4)
            c.box("li", x - 0.62, yn - 0.74, x + 0.27, yn - 0.41)
            gate_contact(c, x - 0.62, yn - 0.575)
        if k < 4:
            c.box("poly", x - 0.62, yp + 4.4, x + 0.27, yp + 4.75)
            c.box("li", x - 0.62, yp + 4.41, x + 0.27, yp + 4.74)
            gate_contact(c, x - 0.62, yp + 4.575)
            c.box("met1", p[0][0], p[0][1], p[0][2], n[0][3])
            c.box("met1", p[1][0], p[1][1], p[1][2], n[1][3])
            drop(sources[k], x + 0.18, n[0][3])
            drop(f"sl{3 - k}", x + 0.69, n[1][3])
        elif k == 4:
            drop("sl5", x + 0.18, n[0][3])
            c.box("met1", n[1][0], n[1][1], n[1][2], yn + 2.8)
            c.box("mcon", x + 0.605, yn + 2.47, x + 0.775, yn + 2.64)
        else:
            c.box("poly", x + 0.36, yp + 1.0, x + 0.51, yn)
            c.box("poly", x - 0.62, yn - 0.75, x + 0.51, yn - 0.4)
            gate_contact(c, x - 0.62, yn - 0.575)
            c.box("met1", p[1][0], p[1][1], p[1][2], n[1][3])
            c.stack(1, 2, x + 0.53, yp + 4.35, x + 0.85, yp + 4.8)
            c.box("met1", p[0][0], yp - 1.3, p[0][2], p[0][3])
            c.box("met1", n[0][0], n[0][1], n[0][2], yn + 2.8)
            c.box("mcon", x + 0.095, yn + 2.47, x + 0.265, yn + 2.64)
    c.box("met2", -54.2, yn - 0.8, 16.0, yn - 0.35)          # pre
    c.box("met2", 2.0, yp + 4.35, 16.4, yp + 4.8)           # preb
    c.box("met2", -54.2, 59.2, -53.7, yn - 0.35)
    c.stack(1, 2, -54.2, 59.2, -53.7, 59.65)
    c.label(2, "pre", -53.95, yn - 0.575)
    tap(c, "n", 2.8, yp - 1.3, 17.0, yp - 0.8, well=False)
    c.box("nwell", 2.5, yp - 1.48, 17.3, yp + 4.18)
    c.label(1, "vdd", 10.0, yp - 1.05)
    tap(c, "p", 2.8, yn + 2.3, 53.0, yn + 2.8, metal=False)
    c.cuts("mcon", 51.1, yn + 2.36, 52.9, yn + 2.74)
    c.box("met1", 50.9, yn + 2.3, 53.0, yn + 2.8)
    # well filter: vtune through rw to the wells, and cw to vss
    vtune, wells, _ = resistor(c, -6.0, y + 0.1, 1, 8.5, 1.41, extra_high=False, first="b")
    c.box("met1", -51.5, y + 2.5, vtune[2], y + 2.9)
    c.box("met1", vtune[0], vtune[1], vtune[2], y + 2.9)
    c.label(1, "vtune", -51.2, y + 2.7)
    mim(c, -40.0, y + 0.2, 12.0, 12.0)
    c.box("met4", -28.1, y + 10.6, -24.0, y + 11.4)
    c.stack(2, 4, -26.0, y + 10.6, -24.0, y + 11.4)
    c.box("met2", -26.0, y + 10.6, LINES["wells"] + 0.15, y + 11.0)
    c.stack(1, 2, wells[0], y + 10.6, wells[2], y + 11.0)
    c.stack(1, 2, LINES["wells"] - 0.15, y + 10.6, LINES["wells"] + 0.15, y + 11.0)
    c.box("met1", LINES["wells"] - 0.15, rows["vgate"] - 4.5, LINES["wells"] + 0.15, y + 11.0)
    c.box("met3", -53.0, y + 0.3, -40.2, y + 1.3)
    c.stack(1, 3, -53.0, y + 0.3, -52.0, y + 1.3)
    for net, yt in rows.items():
        drop(net, LINES[net], yt - 1.5)
    # gate ladder in 77.25 um segments with its taps below, start resistors in 38.625 um segments
    yl = y + 20.3
    resistor_implants(c, -51.0, yl, 51.64, yl + 81.41, 1.41, extra_high=False)
    _, end, main = resistor(c, -51.0, yl, 36, 77.25, 1.41, False, "b", False)
    for net, k in (("vgate", 0), ("gt3", 3), ("gt2", 7), ("gt1", 11), ("gt0", 15)):
        drop(net, main[k]["b"][0] + 0.655, main[k]["b"][1])
    drop("vss", end[0] + 0.655, end[1])
    for k, x in ((3, 17.76), (2, 21.58), (1, 25.4), (0, 29.22)):
        start, tap_end, _ = resistor(c, x, yl, 2, 38.625, 1.41, False, "b", False)
        drop(f"sl{k}", start[0] + 0.655, start[1])
        drop(f"gt{k}", tap_end[0] + 0.655, tap_end[1])
    tap_end, start, _ = resistor(c, 33.04, yl, 10, 38.625, 1.41, False, "b", False)
    drop("gt0", tap_end[0] + 0.655, tap_end[1])
    drop("sl5", start[0] + 0.655, start[1])
    # tap caps over the ladder on joined vss plates; top plates down to their tracks
    for x0, y0 in ((-50.0, 5.0), (-16.0, 5.0), (-50.0, 39.0), (-16.0, 39.0)):
        mim(c, x0, yl + y0, 30.0, 30.0)
    for box in ((-49.0, 35.0, -45.0, 39.0), (-15.0, 35.0, -11.0, 39.0), (-20.0, 6.0, -16.0, 8.0)):
        c.box("met3", box[0], yl + box[1], box[2], yl + box[3])
    c.box("met3", -49.0, tracks["vss"] - 0.25, -47.0, yl + 5.0)
    c.stack(2, 3, -49.0, tracks["vss"] - 0.25, -47.0, tracks["vss"] + 0.25)
    links["vss"].append(-48.0)
    for net, x0, x1, top in (("gt3", -40.0, -38.0, 5.1), ("gt2", 0.0, 2.0, 5.1), ("gt1", -19.4, -18.4, 51.0),
                             ("gt0", -17.6, -16.6, 51.0)):
        c.box("met4", x0, tracks[net] - 0.25, x1, yl + top)
        c.stack(2, 4, x0, tracks[net] - 0.25, x1, tracks[net] + 0.25)
        links[net].append((x0 + x1) / 2)
    c.box("met4", -20.2, yl + 49.0, -18.4, yl + 51.0)
    c.box("met4", -17.6, yl + 49.0, -15.8, yl + 51.0)
    # vss up both edges, outside the tank lines
    for sign in (-1, 1):
        c.box("met1", sign * 52.0, 103.35, sign * 53.0, tracks["vss"] + 0.16)
        c.stack(1, 2, sign * 52.0, tracks["vss"] - 0.16, sign * 53.0, tracks["vss"] + 0.16)
        links["vss"].append(sign * 52.5)
    for net, xs in links.items():
        c.box("met2", min(xs) - 0.16, tracks[net] - 0.16, max(xs) + 0.16, tracks[net] + 0.16)
    c.label(2, "vgate", -30.0, tracks["vgate"])


def core():
    c = Canvas("vco_core")
    core_tail(c)
    core_pair(c)
    rows, yb = {}, 110.0
    for nf, a, net in VARACTORS:
        yt = yb + max(a + 0.6, 14.1)
        core_row(c, nf, a, net, yt)
        rows[net] = yt
        yb = yt + 1.6
    for sign, name in ((-1, "outp"), (1, "outn")):
        x0, x1 = sorted((sign * 46.0, sign * 51.0))
        c.box("met5", x0, 93.4, x1, yt - 0.2)
        c.label(5, name, (x0 + x1) / 2, yt - 1.0)
    core_top(c, yb, rows)
    return c
    # channel lines down to the varactor rows


def picture(cells, png):
    """Both cells side by side, drawn by KLayout's own view with the kit's layer colours."""
    import klayout.lay as lay
    layout = db.Layout()
    top = layout.create_cell("vco_layout")
    x = 0.0
    for canvas in cells:
        cell = layout.create_cell(canvas.cell.name)
        cell.copy_tree(canvas.cell)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.show_layout(layout, False)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 1000)


def main():
    out = ROOT / "build" / "layout"
    cells = [bank(), core()]
    for canvas in cells:
        canvas.write(out / f"{canvas.cell.name}.gds")
    # xpairp is the left device (gates on outn), xpairn the right one
    wiring = {"p": pair_wiring(cells[1], -1), "n": pair_wiring(cells[1], 1)}
    for name, (gate, drain, poly) in wiring.items():
        print(f"vco_core pair{name}: gate wiring {gate:.3f} ohm, drain wiring {drain:.3f} ohm, poly gate {poly:.3f} ohm")
    schematic = (ROOT / "spice" / "vco_core.sp").read_text()
    (out / "vco_core_wired.sp").write_text(wired_core(schematic, wiring))
    if len(sys.argv) > 1:
        picture(cells, Path(sys.argv[1]))


if __name__ == "__main__":
    main()
