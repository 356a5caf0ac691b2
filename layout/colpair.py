#!/usr/bin/env python3
"""colpair drawn with klayout.db on SKY130 logic rules.

$PYTHON_EXE layout/colpair.py [build/gds/colpair.gds], from the project root. The instances
come from spice/colpair.spice and the devices and sizes from the leaf netlists, so a changed
netlist is drawn on the next run.
"""
import math
import re
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# ---- LAYERS (GDS layer, datatype) ----
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "m1lbl": (68, 5), "m2lbl": (69, 5), "m3lbl": (70, 5),
}
LY = kdb.Layout()
LY.dbu = 0.001
LAY = {k: LY.layer(*v) for k, v in L.items()}

# ---- PERIPHERY (um): a device a diffusion (sense pairs excepted), m1 straps to m2 tracks ----
PIN = 0.50        # pitch of terminal straps
SD = 0.205        # diffusion edge to a contact's centre
TRACK = 0.50      # m2 track pitch, tracks 0.30 wide
TW = 0.30
BW = 0.34         # m3 bus width (via2 0.20 + 2 x 0.065)
GAP_DEV = 0.30    # between two diffusions
GAP_NP = 0.90     # last ndiff to first pdiff
MARGIN = 0.30


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAY[layer]).insert(kdb.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cbox(cell, layer, x, y, w, h=None):
    h = w if h is None else h
    box(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def label(cell, layer, text, x, y):
    cell.shapes(LAY[layer]).insert(kdb.DText(text, kdb.DTrans(x, y)))


def read_subckt(name):
    """[(instance, kind, drain, gate, source, w, l)] of a leaf block, and its ports."""
    text = (SPICE / f"{name}.spice").read_text()
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    devs = []
    for line in m.group(2).splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        f = line.split()
        kind = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}[f[5]]
        par = dict(p.split("=") for p in f[6:])
        devs.append((f[0], kind, f[1], f[2], f[3], float(par["w"]), float(par["l"])))
    return m.group(1).split(), devs


def instance(inst, name, conn):
    """The leaf's devices on the instance's nets; inner nets take the instance's name."""
    ports, devs = read_subckt(name)
    mp = dict(zip(ports, conn))
    net = lambda n: mp.get(n, f"{inst}.{n}")
    return [(f"{name}.{d[0]}", d[1], net(d[2]), net(d[3]), net(d[4]), d[5], d[6]) for d in devs]


def colpair_netlist():
    """Ports and [(instance, leaf, nets)] of spice/colpair.spice (its wire estimates aside)."""
    text = (SPICE / "colpair.spice").read_text()
    m = re.search(r"^\.subckt\s+colpair\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    insts = [(f[0], f[-1], f[1:-1]) for f in map(str.split, m.group(2).splitlines())
             if f and f[0][0] in "Xx"]
    return m.group(1).split(), insts


def contact_column(cell, xc, y0, w, pins, net):
    """licons up a diffusion of width w at x = xc, li over them, mcon on the top one."""
    n = max(1, int((w - 0.12 - 0.17) / 0.34) + 1)
    span = (n - 1) * 0.34
    yc0 = round((y0 + w / 2 - span / 2) / 0.005) * 0.005
    for i in range(n):
        cbox(cell, "licon", xc, yc0 + i * 0.34, 0.17)
    box(cell, "li", xc - 0.115, yc0 - 0.165, xc + 0.115, yc0 + span + 0.165)
    cbox(cell, "mcon", xc, yc0 + span, 0.17)
    pins.append((xc, yc0 + span, net))


def gate_pad(cell, xg, ypad, l, pins, net):
    cbox(cell, "poly", xg, ypad, max(l, 0.33), 0.27)
    cbox(cell, "licon", xg, ypad, 0.17)
    cbox(cell, "npc", xg, ypad, 0.37)
    cbox(cell, "li", xg, ypad, 0.23, 0.33)
    cbox(cell, "mcon", xg, ypad, 0.17)
    pins.append((xg, ypad, net))


def fet(cell, x, y0, d, pins):
    """One transistor, source | gate | drain along x; returns its right edge and top."""
    _, kind, dn, gn, sn, w, l = d
    xs = x + SD
    xg = xs + max(PIN, l / 2 + 0.14)
    xd = 2 * xg - xs
    box(cell, "diff", x, y0, xd + SD, y0 + w)
    contact_column(cell, xs, y0, w, pins, sn)
    contact_column(cell, xd, y0, w, pins, dn)
    ypad = y0 + w + 0.34
    box(cell, "poly", xg - l / 2, y0 - 0.13, xg + l / 2, ypad)
    gate_pad(cell, xg, ypad, l, pins, gn)
    return xd + SD, ypad + 0.19


def tap(cell, x, y0, pins, net):
    box(cell, "tap", x, y0, x + 0.41, y0 + 0.41)
    cx, cy = x + 0.205, y0 + 0.205
    cbox(cell, "licon", cx, cy, 0.17)
    cbox(cell, "li", cx, cy, 0.23, 0.33)
    cbox(cell, "mcon", cx, cy, 0.17)
    pins.append((cx, cy, net))


def device_row(cell, devs, y0, vss_tie=True):
    """Ties, nfets, pfets and ties in one row. Returns pins, width and top."""
    pins = []
    x = MARGIN
    if vss_tie:
        tap(cell, x, y0, pins, "VSS")
    psd_right = x + 0.61
    x += 0.81
    nd = [d for d in devs if d[1] == "n"]
    pd = [d for d in devs if d[1] == "p"]
    draw = lambda d, x: fet(cell, x, y0, d, pins)
    top = y0 + 0.41
    for d in nd:
        x, t = draw(d, x)
        top = max(top, t)
        x += GAP_DEV
    n_right = x - GAP_DEV
    if vss_tie:
        box(cell, "psdm", MARGIN - 0.2, y0 - 0.2, psd_right, y0 + 0.61)
    if nd:
        nmax = max(max(d[5] for d in nd), 0.41)
        box(cell, "nsdm", psd_right, y0 - 0.2, n_right + GAP_NP / 2, y0 + nmax + 0.2)
    if pd:
        x = n_right + GAP_NP if nd else x + 0.5
        p_left = x
        for d in pd:
            x, t = draw(d, x)
            top = max(top, t)
            x += GAP_DEV
        p_right = x - GAP_DEV
        x = p_right + 0.4
        tap(cell, x, y0, pins, "VDD")
        pmax = max(max(d[5] for d in pd), 0.41)
        box(cell, "psdm", n_right + GAP_NP / 2 if nd else p_left - 0.2, y0 - 0.2, p_right + 0.2,
            y0 + pmax + 0.2)
        box(cell, "nsdm", p_right + 0.2, y0 - 0.2, x + 0.61, y0 + 0.61)
        box(cell, "nwell", p_left - 0.3, y0 - 0.35, x + 0.71, y0 + pmax + 0.35)
        x += 0.41
    return pins, x + MARGIN + 0.2, top


def halves(devs):
    """A block with nfets and pfets is folded: nfets below its tracks, pfets mirrored above."""
    n = [d for d in devs if d[1] == "n"]
    p = [d for d in devs if d[1] == "p"]
    return (n, p) if n and p else (devs, [])


def probe(devs, vss_tie=True):
    cell = LY.create_cell("probe")
    pins, wid, top = device_row(cell, devs, 0.5, vss_tie)
    LY.delete_cell(cell.cell_index())
    return pins, wid, top


def plan_row(blocks, tracks):
    """Track slots and heights shared by the blocks of one row. blocks: [(devs, slot nets)].
    Returns the slots' y below (set A) and above (set B), the pfet row's mirror line, the
    row's height and the halves (0 below, 1 above) that need each net's track."""
    lo, hi, top_lo, top_hi, need = set(), set(), 0.0, 0.0, {}
    for devs, tr in blocks:
        n, p = halves(devs)
        pins, _, t = probe(n)
        top_lo = max(top_lo, t)
        lo |= {k for k, net in enumerate(tr) if net in {q[2] for q in pins}}
        for q in pins:
            need.setdefault(q[2], set()).add(0)
        if p:
            pins, _, t = probe(p, False)
            top_hi = max(top_hi, t)
            hi |= {k for k, net in enumerate(tr) if net in {q[2] for q in pins}}
            for q in pins:
                need.setdefault(q[2], set()).add(1)
    ya = {k: top_lo + 0.45 + i * TRACK for i, k in enumerate(sorted(lo))}
    y = max(ya.values()) + TRACK + 0.2
    yb = {k: y + i * TRACK for i, k in enumerate(sorted(hi))}
    mirror = (max(yb.values()) + 0.45 + top_hi) if hi else None
    height = (mirror + 0.2) if hi else max(ya.values()) + 0.5
    return ya, yb, mirror, height, need


def block(name, devs, tr, plan, ext=None, bus_x=None, width=None):
    """A periphery block on its row's plan: m1 straps from each pin to its net's m2 track,
    tracks run to the edges that ext names (net -> 'L', 'R', 'LR') and to bus_x (net -> x);
    a net on both sides of a folded block is joined at the right end. Returns the cell,
    tracks' y by net and the width."""
    ext, bus_x = ext or {}, bus_x or {}
    ya, yb, mirror, _, need = plan
    cell = LY.create_cell(name)
    n, p = halves(devs)
    pins_a, wid, _ = device_row(cell, n, 0.5)
    pins_b = []
    if p:
        sub = LY.create_cell(name + "_p")
        pb, wb, _ = device_row(sub, p, 0.5, False)
        cell.insert(kdb.DCellInstArray(sub.cell_index(), kdb.DTrans(kdb.DTrans.M0, 0, mirror)))
        pins_b = [(x, mirror - yc, net) for x, yc, net in pb]
        wid = max(wid, wb)
    sets = [(ya, pins_a), (yb, pins_b)]
    for yk, pins in sets:
        missing = {q[2] for q in pins} - {tr[k] for k in yk}
        if missing:
            raise SystemExit(f"{name}: nets with no track: {sorted(missing)}")
    # nets with a track on both sides: a joining strap each, right of every pin (a bus net
    # is joined by its bus's via2s)
    x_end = max([q[0] for q in pins_a + pins_b] + [0]) + 0.5
    both = [net for net in tr if net and need.get(net) == {0, 1} and net not in bus_x]
    joins = {net: x_end + 0.5 * i for i, net in enumerate(both)}
    wid = max(wid + 0.5 * len(joins), width or 0)
    ty = {}
    for side, (yk, pins) in enumerate(sets):
        for k, y in yk.items():
            net = tr[k]
            if net is None or side not in need.get(net, ()):
                continue
            xs = [q[0] for q in pins if q[2] == net] + [v for v in (bus_x.get(net),
                                                                    joins.get(net)) if v]
            e = ext.get(net, "")
            if not xs and not e:
                continue
            ty.setdefault(net, []).append(y)
            box(cell, "m2", 0.0 if "L" in e else min(xs) - 0.25, y - TW / 2,
                wid if "R" in e else max(xs) + 0.25, y + TW / 2)
        for x, yc, net in pins:
            yt = yk[tr.index(net)]
            box(cell, "m1", x - 0.13, min(yc - 0.145, yt - 0.16), x + 0.13,
                max(yc + 0.145, yt + 0.16))
            cbox(cell, "via1", x, yt, 0.15)
    for net, x in joins.items():
        y1, y2 = ya[tr.index(net)], yb[tr.index(net)]
        box(cell, "m1", x - 0.13, y1 - 0.16, x + 0.13, y2 + 0.16)
        cbox(cell, "via1", x, y1, 0.15)
        cbox(cell, "via1", x, y2, 0.15)
    return cell, ty, wid


# ---- SENSE AMPLIFIER: mirror-symmetric about the column's middle (the line halfway between
# the bitline buses); u is the distance from it, the BL side at the left. Bottom up: the
# foot on the middle, its channel across (VSS below, TAIL above); the bitlines' gate stubs;
# one n diffusion SOB | XNL | XL | XIL | TAIL | XIR | XR | XNR | SO; the cross-coupling as
# two m1 lines, mirror images crossing on the middle, so that SO and SOB see one surrounding
# (TAIL hops over them on m2); a p diffusion a side, each latch pfet on the poly of the nfet
# below it, the reset pfets beside; the tail's reset pfet on the middle, its channel across,
# under the PREB bar. The outputs leave down the bitlines' lanes ----
GC = 0.06         # licon to gate
EN = 0.125        # diffusion edge to a licon's centre
HC = 0.085        # half a contact


def up5(v):
    """v rounded up to the 5 nm grid."""
    return math.ceil(round(v / 0.005, 6)) * 0.005


def licons(cell, x, y0, y1):
    """A column of licons on a diffusion from y0 to y1, and its li; returns the licons' y."""
    n = max(1, int((y1 - y0 - 0.29) / 0.34 + 1e-9) + 1)
    yc0 = round(((y0 + y1) / 2 - 0.17 * (n - 1)) / 0.005) * 0.005
    ys = [yc0 + 0.34 * i for i in range(n)]
    for y in ys:
        cbox(cell, "licon", x, y, 0.17)
    box(cell, "li", x - HC, ys[0] - HC - 0.08, x + HC, ys[-1] + HC + 0.08)
    return ys


def pad(cell, x, y, wpoly, m1=True):
    """A poly contact with li, and mcon and m1 unless m1 is false."""
    cbox(cell, "poly", x, y, max(wpoly, 0.33), 0.27)
    cbox(cell, "licon", x, y, 0.17)
    cbox(cell, "npc", x, y, 0.37)
    cbox(cell, "li", x, y, 0.17, 0.34)
    if m1:
        cbox(cell, "mcon", x, y, 0.17)
        cbox(cell, "m1", x, y, 0.32, 0.26)


def m1_to_m2(cell, x, y):
    cbox(cell, "mcon", x, y, 0.17)
    cbox(cell, "m1", x, y, 0.32, 0.26)
    cbox(cell, "via1", x, y, 0.15)


def tap_at(cell, x, y0, kind):
    """A substrate (p) or well (n) tie, 0.41 square, its lower edge at y0."""
    box(cell, "tap", x - 0.205, y0, x + 0.205, y0 + 0.41)
    cbox(cell, "licon", x, y0 + 0.205, 0.17)
    box(cell, "psdm" if kind == "p" else "nsdm", x - 0.33, y0 - 0.125, x + 0.33,
        y0 + 0.535)


def cross_lines(cell, xc, c, g, y_pad):
    """A latch's cross-coupling about the middle xc: each node's line (u = +-c) over to the
    other side's gate contact (u = -+g, at y_pad). On m1, above the contacts on the node's
    half and below them on the gate's, so that both lines see one surrounding; at the middle
    the left node's line passes under the other on li. The middle must be free of li."""
    yh, yl, dl = y_pad + 0.2, y_pad - 0.2, 0.4
    assert g - dl > 0.36 - 1e-6
    hline = lambda x1, x2, y: box(cell, "m1", x1, y - 0.115, x2, y + 0.115)
    for s in (-1, 1):
        xo, xg = xc + s * c, xc - s * g
        box(cell, "li", xg - HC, yl - HC, xg + HC, y_pad + HC)
        cbox(cell, "mcon", xg, yl, 0.17)
        cbox(cell, "mcon", xo, yh, 0.17)
    hline(xc - 0.115, xc + c + 0.145, yh)
    box(cell, "m1", xc - 0.115, yl - 0.115, xc + 0.115, yh + 0.115)
    hline(xc - g - 0.145, xc + 0.115, yl)
    hline(xc - c - 0.145, xc - dl + 0.145, yh)
    hline(xc + dl - 0.145, xc + g + 0.145, yl)
    cbox(cell, "mcon", xc - dl, yh, 0.17)
    cbox(cell, "mcon", xc + dl, yl, 0.17)
    box(cell, "li", xc - dl - HC, yh - HC, xc + dl + HC, yh + HC)
    box(cell, "li", xc + dl - HC, yl - HC, xc + dl + HC, yh + HC)


def sa_parts(devs):
    """The sense amplifier's devices by name, or None where the netlist differs from the
    drawing (then the block is drawn by the periphery pattern)."""
    d = {x[0].split(".")[-1]: x for x in devs}
    if set(d) != {"XIL", "XIR", "XNL", "XNR", "XPL", "XPR", "XRL", "XRR", "XXL", "XXR",
                  "XTR", "XT"}:
        return None
    t = {k: v[2:5] for k, v in d.items()}
    xl, tail, xr = t["XIL"][0], t["XIL"][2], t["XIR"][0]
    sob, so, vdd, preb = t["XNL"][0], t["XNR"][0], t["XPL"][2], t["XRL"][1]
    ok = (t["XIR"][2] == tail and t["XNL"] == (sob, so, xl) and t["XNR"] == (so, sob, xr)
          and t["XPL"] == (sob, so, vdd) and t["XPR"] == (so, sob, vdd)
          and t["XRL"] == (sob, preb, vdd) and t["XRR"] == (so, preb, vdd)
          and t["XXL"] == (xl, preb, vdd) and t["XXR"] == (xr, preb, vdd)
          and t["XTR"] == (tail, preb, vdd) and t["XT"][0] == tail)
    pairs = (("XIL", "XIR"), ("XNL", "XNR"), ("XPL", "XPR"), ("XRL", "XRR"), ("XXL", "XXR"))
    ok = ok and all(d[a][1] == d[b][1] and d[a][5:] == d[b][5:] for a, b in pairs)
    ok = ok and "".join(d[k][1] for k in ("XIL", "XNL", "XT", "XPL", "XRL", "XXL", "XTR")) \
        == "nnnpppp"
    ok = ok and d["XPL"][5] == d["XRL"][5] == d["XXL"][5]
    return d if ok else None


def sa_block(name, devs, ext, bus_x, width=None):
    """The sense amplifier between its bitline buses (bus_x: the buses of its nets); returns
    the cell, tracks' y by net, labels [(net, x, y, layer)], width and height."""
    d = sa_parts(devs)
    cell = LY.create_cell(name)
    bl, blb, tail = d["XIL"][3], d["XIR"][3], d["XIL"][4]
    vdd, preb, sae, vss = d["XPL"][4], d["XRL"][3], d["XT"][3], d["XT"][4]
    # per side (-1: left, +1: right): input gate, output node, the latch gate on that side
    side = {-1: (bl, d["XNL"][2], d["XNL"][3]), 1: (blb, d["XNR"][2], d["XNR"][3])}
    xc = (bus_x[bl] + bus_x[blb]) / 2
    X = lambda s, u: xc + s * u
    wi, li_ = d["XIL"][5:]
    wn, ln = d["XNL"][5:]
    wp, lp = d["XPL"][5:]
    lr, lx = d["XRL"][6], d["XXL"][6]
    wt, lt = d["XTR"][5:]
    wf, lf = d["XT"][5:]
    # ---- u of contacts (c) and gates (g)
    g1 = up5(HC + GC + li_ / 2)                 # input gate, TAIL at u = 0
    c1 = up5(g1 + li_ / 2 + GC + HC)            # XL
    step = c1 + EN                              # the input pair's diffusion ends
    g2 = up5(c1 + HC + GC + ln / 2 if wn == wi else step + 0.25 + ln / 2)   # latch gate
    c2 = up5(g2 + max(ln, lp) / 2 + GC + HC)    # output
    n_out = c2 + EN
    c1p = g2 - lp / 2 - GC - HC                 # p row: VDD inside the latch pfet
    g3 = c1p - HC - GC - lx / 2                 # XL's reset gate
    c0 = g3 - lx / 2 - GC - HC                  # XL
    g4 = c2 + HC + GC + lr / 2                  # output's reset gate
    c3 = g4 + lr / 2 + GC + HC                  # VDD
    p_out = c3 + EN
    u_sae = up5(wf / 2 + 0.19 + HC)             # SAE contacts at the foot's gate's ends
    u_pt = up5(u_sae + 0.6)                     # substrate ties beside them
    u_pp = up5(c3 + 2 * HC + 0.2)               # PREB pads, clear of the VDD contacts
    lane = {s: abs(bus_x[side[s][1]] - xc) for s in (-1, 1) if side[s][1] in bus_x}
    assert c0 - HC >= 0.26 and all(abs(v - abs(bus_x[bl] - xc)) < 1e-6 for v in lane.values())
    # ---- y, bottom up
    y_vss, y_sae = 0.40, 0.90                   # tracks; the foot's gate on SAE's
    yfv, yft = y_sae - lf / 2 - GC - HC, y_sae + lf / 2 + GC + HC   # VSS and TAIL licons
    y_so = y_sae + TRACK                        # output exits
    # gate stubs: contacts clear of the foot, m3 clear of the outputs' buses below
    y_bl = up5(max(yft + EN + 0.19 + HC, y_so + 0.67))
    yn0 = up5(y_bl + HC + 0.19)
    ynn = yn0 + wn
    yn1 = yn0 + max(wi, wn)
    # latch gates' contacts, 0.2 higher than their spacing from the diffusion needs, so that
    # the cross-coupling's li clears the input gates' poly ends by 0.2 (over BLB's, it gave
    # SOB 0.016 fF more to BLB than SO to BL; 0.008 now)
    y_pad = up5(max(ynn + 0.19 + HC, yn1 + 0.13 + 0.2 + HC + 0.2))
    # the gap holds the cross-coupling, m1 lines 0.2 above and below y_pad: XL (XR) hops it
    # on m2, landing clear of both lines, and steps in to the p row's contact above it (on li
    # beside the crossing's li, XR saw 0.046 fF more of SOB than XL of SO)
    yt_lo, yt_hi = y_pad - 0.585, y_pad + 0.585
    yj = yt_hi
    yp0 = up5(max(yn1 + 0.34 + 0.18, yj + 2 * HC + 0.17 + 0.165 - wp / 2))
    yp1 = yp0 + wp
    yx0 = up5(yp1 + 0.27)                       # the tail's reset pfet
    yxt = yx0 + EN
    yb0 = yxt + HC + GC
    yb1 = yb0 + lt                              # PREB bar
    yxv = yb1 + GC + HC
    yx1 = yxv + EN
    yt0 = yb1 + 0.18                            # well ties
    yt1 = yt0 + 0.41
    y_vdd = up5(max(yt1, yx1))
    y_preb = (yb0 + yb1) / 2

    def licon_row(y, w):
        """A row of licons across a diffusion w wide on the middle, and its li."""
        n = max(1, int((w - 0.29) / 0.34 + 1e-9) + 1)
        xs = [xc + 0.34 * (i - (n - 1) / 2) for i in range(n)]
        for x in xs:
            cbox(cell, "licon", x, y, 0.17)
        box(cell, "li", xs[0] - HC - 0.08, y - HC, xs[-1] + HC + 0.08, y + HC)

    # ---- FOOT: VSS below its gate, TAIL above, the gate's contacts at both ends;
    # substrate ties beside
    box(cell, "diff", X(-1, wf / 2), yfv - EN, X(1, wf / 2), yft + EN)
    box(cell, "nsdm", X(-1, wf / 2) - 0.125, yfv - EN - 0.125, X(1, wf / 2) + 0.125,
        yft + EN + 0.125)
    licon_row(yfv, wf)
    licon_row(yft, wf)
    box(cell, "li", xc - HC, y_vss - HC, xc + HC, yfv)
    box(cell, "poly", X(-1, u_sae), y_sae - lf / 2, X(1, u_sae), y_sae + lf / 2)
    for s in (-1, 1):
        pad(cell, X(s, u_sae), y_sae, 0.33)
        cbox(cell, "via1", X(s, u_sae), y_sae, 0.15)
        tap_at(cell, X(s, u_pt), yfv - 0.205, "p")
        box(cell, "li", X(s, u_pt) - HC, y_vss - HC, X(s, u_pt) + HC, yfv + HC + 0.08)
    for x in (X(-1, u_pt), xc, X(1, u_pt)):
        m1_to_m2(cell, x, y_vss)
    box(cell, "m1", X(-1, u_pt) - 0.16, y_vss - 0.13, X(1, u_pt) + 0.16, y_vss + 0.13)
    # ---- N ROW: the input pair 'wi' wide about TAIL, the latch nfets 'wn' wide outside
    box(cell, "diff", X(-1, step), yn0, X(1, step), yn0 + wi)
    for s in (-1, 1):
        box(cell, "diff", X(s, step), yn0, X(s, n_out), ynn)
    box(cell, "nsdm", X(-1, n_out) - 0.125, yn0 - 0.125, X(1, n_out) + 0.125, yn1 + 0.125)
    licons(cell, xc, yn0, yn0 + wi)
    # TAIL: li on the middle from the foot to the tail's reset pfet; over the gap an m2 ring
    # whose sides pass over the latch gates' contacts, so that it crosses both cross lines
    # alike, and whose ends land on the middle far from the lines' crossing (in the n row,
    # and just under the PREB track): the crossing is SO's on the middle, and a hop there
    # with its landings 0.14 from the lines gave SO 0.07 fF more to TAIL than SOB
    y_tl = up5(min(yn0 + wi / 2, yt_lo - 0.43))
    y_th = math.floor(round((y_preb - TW / 2 - 0.27) / 0.005, 6)) * 0.005
    assert y_th >= yt_hi + 0.43
    u_r = g2
    box(cell, "li", xc - HC, yft, xc + HC, y_tl + HC)
    box(cell, "li", xc - HC, y_th - HC, xc + HC, yxt + HC)
    for y in (y_tl, y_th):
        m1_to_m2(cell, xc, y)
        box(cell, "m2", X(-1, u_r) - 0.07, y - 0.13, X(1, u_r) + 0.07, y + 0.13)
    for s in (-1, 1):
        box(cell, "m2", X(s, u_r) - 0.07, y_tl, X(s, u_r) + 0.07, y_th)
    ty = {}
    for s in (-1, 1):
        gate, out, cross = side[s]
        # input gate: a stub down to its contact, m2 out to the bitline's bus
        xg = X(s, g1)
        box(cell, "poly", xg - li_ / 2, y_bl, xg + li_ / 2, yn0 + wi + 0.13)
        pad(cell, xg, y_bl, li_)
        cbox(cell, "via1", xg, y_bl, 0.15)
        xb = bus_x[gate]
        box(cell, "m2", min(xg, xb) - 0.25, y_bl - TW / 2, max(xg, xb) + 0.25, y_bl + TW / 2)
        ty[gate] = [y_bl]
        # XL (XR): n contact, li up to the m2 hop over the cross-coupling, in to the p row's
        ys = licons(cell, X(s, c1), yn0, yn0 + wi)
        box(cell, "li", X(s, c1) - HC, ys[-1], X(s, c1) + HC, max(ys[-1], yt_lo) + HC)
        for y in (yt_lo, yt_hi):
            m1_to_m2(cell, X(s, c1), y)
            cbox(cell, "m2", X(s, c1), y, 0.26, 0.32)
        box(cell, "m2", X(s, c1) - 0.07, yt_lo, X(s, c1) + 0.07, yt_hi)
        box(cell, "li", min(X(s, c0), X(s, c1)) - HC, yj - HC, max(X(s, c0), X(s, c1)) + HC,
            yj + HC)
        box(cell, "li", X(s, c0) - HC, yj - HC, X(s, c0) + HC, yp0 + wp / 2)
        # the latch gate: one poly from the n row to the p row, its contact between
        xg = X(s, g2)
        ysw = (yn1 + yp0) / 2
        box(cell, "poly", xg - ln / 2, yn0 - 0.13, xg + ln / 2, ysw)
        box(cell, "poly", xg - lp / 2, ysw, xg + lp / 2, yp1 + 0.13)
        pad(cell, xg, y_pad, ln, m1=False)
        # the output: n contact up to the p contact, down to its exit
        ys = licons(cell, X(s, c2), yn0, ynn)
        y_lo = y_so - HC if out in bus_x else ys[0]
        box(cell, "li", X(s, c2) - HC, y_lo, X(s, c2) + HC, yp0 + wp / 2)
        if out in bus_x:
            m1_to_m2(cell, X(s, c2), y_so)
            xb = bus_x[out]
            box(cell, "m2", min(X(s, c2), xb) - 0.25, y_so - TW / 2, max(X(s, c2), xb) + 0.25,
                y_so + TW / 2)
            ty[out] = [y_so]
    # ---- CROSS-COUPLING: each output's line from its node over to the other side's gate
    # contact, the two lines mirror images crossing on the middle
    cross_lines(cell, xc, c2, g2, y_pad)
    # ---- P ROW: XL | XXL | VDD | XPL | SOB | XRL | VDD a side, mirrored
    for s in (-1, 1):
        box(cell, "diff", X(s, c0 - EN), yp0, X(s, p_out), yp1)
        for u in (c0, c1p, c2, c3):
            licons(cell, X(s, u), yp0, yp1)
        for u in (c1p, c3):                     # VDD up to the strap
            box(cell, "li", X(s, u) - HC, yp0 + wp / 2, X(s, u) + HC, y_vdd + HC)
            cbox(cell, "mcon", X(s, u), y_vdd, 0.17)
        for u, lg in ((g3, lx), (g4, lr)):      # reset gates up to the PREB bar
            box(cell, "poly", X(s, u) - lg / 2, yp0 - 0.13, X(s, u) + lg / 2, yb1)
        # PREB contacts at the bar's ends
        pad(cell, X(s, u_pp), y_preb, 0.33)
        cbox(cell, "via1", X(s, u_pp), y_preb, 0.15)
        # well tie on the inner VDD contact's li
        tap_at(cell, X(s, c1p), yt0, "n")
    box(cell, "poly", X(-1, u_pp), yb0, X(1, u_pp), yb1)
    # the tail's reset pfet: TAIL below the bar, VDD above
    box(cell, "diff", xc - wt / 2, yx0, xc + wt / 2, yx1)
    box(cell, "psdm", X(-1, p_out) - 0.125, yp0 - 0.125, X(1, p_out) + 0.125, yp1 + 0.125)
    box(cell, "psdm", xc - wt / 2 - 0.125, yp0 - 0.125, xc + wt / 2 + 0.125, yx1 + 0.125)
    for y in (yxt, yxv):
        cbox(cell, "licon", xc, y, 0.17)
        cbox(cell, "li", xc, y, 0.33, 0.17)
    box(cell, "li", xc - HC, yxv - HC, xc + HC, y_vdd + HC)
    cbox(cell, "mcon", xc, y_vdd, 0.17)
    box(cell, "m1", X(-1, c3) - 0.16, y_vdd - 0.13, X(1, c3) + 0.16, y_vdd + 0.13)
    for u in (-c3, 0, c3):
        cbox(cell, "via1", xc + u, y_vdd, 0.15)
    box(cell, "nwell", X(-1, p_out) - 0.18, yp0 - 0.18, X(1, p_out) + 0.18, yt1 + 0.18)
    # ---- TRACKS (m2): VSS, SAE, PREB, VDD; a sense-enable on VSS goes down to its track
    if sae == vss:
        for s in (-1, 1):
            box(cell, "m2", X(s, u_sae) - 0.16, y_vss, X(s, u_sae) + 0.16, y_sae + 0.185)
    pins = {vss: [X(-1, u_pt), X(1, u_pt)], sae: [X(-1, u_sae), X(1, u_sae)],
            preb: [X(-1, u_pp), X(1, u_pp)],
            vdd: [X(-1, c3), X(1, c3)]}
    wid = max([width or 0, X(1, u_pp) + 0.6] + [bus_x[n] + 0.5 for n in pins if n in bus_x])
    labels = []
    for net, y in ((vss, y_vss), (sae, y_sae), (preb, y_preb), (vdd, y_vdd)):
        if net == vss and y == y_sae:
            continue
        xs = pins[net] + ([bus_x[net]] if net in bus_x else [])
        e = ext.get(net, "")
        x1 = 0.0 if "L" in e else min(xs) - 0.25
        x2 = wid if "R" in e else max(xs) + 0.25
        if net == sae:      # as far right as left, so both outputs' buses cross it
            x2 = max(x2, 2 * xc - x1)
        box(cell, "m2", x1, y - TW / 2, x2, y + TW / 2)
        ty[net] = [y]
        if "L" in e:
            labels.append((net, 0.15, y, "m2lbl"))
    return cell, ty, labels, wid, y_vdd + TW / 2 + 0.2


# ---- OUT LATCH: the two NAND2 halves mirror-symmetric about the column's middle under the
# sense amplifier, each under its input's lane (the set side, on SOB, under SOB's). Top down:
# the inputs' contacts; one n diffusion QI | QBI | NS | SOB | VSS | SO | NR | QI | QBI; the
# cross-coupling as two m1 lines of one length; one p diffusion VDD | QBI | QI | SOB | VDD |
# SO | QBI | QI | VDD, each pfet on the poly of the nfet above it; below the set side, on its
# cross gate's poly (QBI), the Q driver, away from both lanes. SO and SOB see one wire each ----
def ol_parts(devs):
    """The out latch's devices by name, or None where the netlist differs from the drawing."""
    d = {x[0].split(".")[-1]: x for x in devs}
    if set(d) != {"XPS1", "XPS2", "XNS1", "XNS2", "XPR1", "XPR2", "XNR1", "XNR2", "XPQ", "XNQ"}:
        return None
    t = {k: v[2:5] for k, v in d.items()}
    qi, sob, vdd, qbi = t["XPS1"][0], t["XPS1"][1], t["XPS1"][2], t["XPS2"][1]
    so, ns, nr, vss = t["XPR1"][1], t["XNS1"][2], t["XNR1"][2], t["XNS2"][2]
    ok = (t["XPS2"] == (qi, qbi, vdd) and t["XNS1"] == (qi, qbi, ns)
          and t["XNS2"] == (ns, sob, vss) and t["XPR1"] == (qbi, so, vdd)
          and t["XPR2"] == (qbi, qi, vdd) and t["XNR1"] == (qbi, qi, nr)
          and t["XNR2"] == (nr, so, vss) and t["XPQ"][1:] == (qbi, vdd)
          and t["XNQ"][1:] == (qbi, vss) and t["XPQ"][0] == t["XNQ"][0])
    pairs = (("XPS1", "XPR1"), ("XPS2", "XPR2"), ("XNS1", "XNR1"), ("XNS2", "XNR2"))
    ok = ok and all(d[a][1] == d[b][1] and d[a][5:] == d[b][5:] for a, b in pairs)
    ok = ok and "".join(d[k][1] for k in ("XPS1", "XPS2", "XNS1", "XNS2", "XPQ", "XNQ")) \
        == "ppnnpn"
    # one diffusion a row: the stacked nfets, and the parallel pfets, of one width
    ok = ok and d["XNS1"][5] == d["XNS2"][5] and d["XPS1"][5:] == d["XPS2"][5:]
    return d if ok else None


def ol_block(name, devs, ext, bus_x, width=None):
    """The out latch between its inputs' lanes (bus_x: the buses of its nets); returns the
    cell, tracks' y by net, labels, width and height."""
    d = ol_parts(devs)
    cell = LY.create_cell(name)
    sob, so = d["XPS1"][3], d["XPR1"][3]
    vdd, vss, q = d["XPS1"][4], d["XNS2"][4], d["XPQ"][2]
    xc = (bus_x[sob] + bus_x[so]) / 2
    s_set = -1 if bus_x[sob] < xc else 1
    side = {s_set: sob, -s_set: so}             # the input by side
    X = lambda s, u: xc + s * u
    wn, ln = d["XNS1"][5:]
    ln = max(ln, d["XNS2"][6])
    wp, lp = d["XPS1"][5:]
    wqp, lqp = d["XPQ"][5:]
    wqn, lqn = d["XNQ"][5:]
    lg = max(ln, lp)
    # ---- u of contacts (c) and gates (g): VSS (n row) and VDD (p row) on the middle
    g1 = up5(max(HC + GC + lg / 2, 0.53))       # inputs; their pads clear the middle tie
    cm = up5(g1 + lp / 2 + GC + HC)             # p row: the output between the gates
    g2 = up5(max(cm + HC + GC + lp / 2, g1 + ln + 0.21))   # cross gates
    c2 = up5(max(g2 + lg / 2 + GC + HC, g2 + 0.34))        # n row: output; p row: VDD
    n_out = c2 + EN
    lq = max(lqp, lqn)
    uq = (g2 + lq / 2 + GC + HC, g2 - lq / 2 - GC - HC)   # Q driver: supply, Q
    # ---- y, bottom up: the Q driver, VDD, the p row, the cross-coupling, the n row, inputs
    y_vss0 = 0.40                               # the Q driver's VSS track
    yq0 = up5(y_vss0 + 0.205 + 0.27)
    yq1 = yq0 + wqn
    y_q = up5(yq1 + 0.35)                       # Q's track
    ypq0 = up5(yq1 + 0.34 + 0.18)
    ypq1 = ypq0 + wqp
    y_vdd = up5(ypq1 + 0.35)
    yp0 = up5(y_vdd + 0.205 + 0.3)
    yp1 = yp0 + wp
    y_j = up5(yp1 + 0.25)                       # outputs step from the p row's contact out
    y_pad = up5(y_j + 0.56)                     # cross gates' contacts
    yn0 = up5(max(y_pad + 0.45, yp1 + 0.18 + 0.34))
    yn1 = yn0 + wn
    y_in = up5(yn1 + 0.3)                       # inputs' contacts
    yt0 = up5(yn1 + 0.27)                       # substrate tie on the middle
    y_vss1 = up5(max(yt0 + 0.41 + 0.3, y_in + 0.5))
    # ---- N ROW
    box(cell, "diff", X(-1, n_out), yn0, X(1, n_out), yn1)
    box(cell, "nsdm", X(-1, n_out) - 0.125, yn0 - 0.125, X(1, n_out) + 0.125, yn1 + 0.125)
    licons(cell, xc, yn0, yn1)
    tap_at(cell, xc, yt0, "p")
    box(cell, "li", xc - HC, yn0 + wn / 2, xc + HC, y_vss1 + HC)
    m1_to_m2(cell, xc, y_vss1)
    ty = {}
    for s in (-1, 1):
        inp = side[s]
        # input: one poly from the n row down to the p row, its contact above, m2 out to
        # its lane
        xg = X(s, g1)
        ysw = (yp1 + yn0) / 2
        box(cell, "poly", xg - ln / 2, ysw, xg + ln / 2, y_in)
        box(cell, "poly", xg - lp / 2, yp0 - 0.13, xg + lp / 2, ysw)
        pad(cell, xg, y_in, ln)
        cbox(cell, "via1", xg, y_in, 0.15)
        xb = bus_x[inp]
        box(cell, "m2", min(xg, xb) - 0.25, y_in - TW / 2, max(xg, xb) + 0.25, y_in + TW / 2)
        ty[inp] = [y_in]
        # cross gate: the n row to the p row (on the set side on down to the Q driver), its
        # contact between
        xg = X(s, g2)
        box(cell, "poly", xg - ln / 2, y_pad, xg + ln / 2, yn1 + 0.13)
        if s == s_set:
            ymq = (yq1 + ypq0) / 2
            box(cell, "poly", xg - lp / 2, y_vdd, xg + lp / 2, y_pad)
            box(cell, "poly", xg - lqp / 2, ymq, xg + lqp / 2, y_vdd)
            box(cell, "poly", xg - lqn / 2, yq0 - 0.13, xg + lqn / 2, ymq)
        else:
            box(cell, "poly", xg - lp / 2, yp0 - 0.13, xg + lp / 2, y_pad)
        pad(cell, xg, y_pad, ln, m1=False)
        # output: n contact down to y_j, in to the p row's contact
        ys = licons(cell, X(s, c2), yn0, yn1)
        box(cell, "li", X(s, c2) - HC, y_j - HC, X(s, c2) + HC, ys[0])
        box(cell, "li", min(X(s, c2), X(s, cm)) - HC, y_j - HC, max(X(s, c2), X(s, cm)) + HC,
            y_j + HC)
        ys = licons(cell, X(s, cm), yp0, yp1)
        box(cell, "li", X(s, cm) - HC, ys[-1], X(s, cm) + HC, y_j)
        # p row: VDD outside, down to its track
        licons(cell, X(s, c2), yp0, yp1)
        box(cell, "li", X(s, c2) - HC, y_vdd - HC, X(s, c2) + HC, yp0 + wp / 2)
        m1_to_m2(cell, X(s, c2), y_vdd)
    box(cell, "diff", X(-1, c2 + EN), yp0, X(1, c2 + EN), yp1)
    licons(cell, xc, yp0, yp1)
    box(cell, "li", xc - HC, y_vdd - HC - 0.08, xc + HC, yp0 + wp / 2)
    tap_at(cell, xc, y_vdd - 0.205, "n")
    m1_to_m2(cell, xc, y_vdd)
    # ---- CROSS-COUPLING: each output's line from its node over to the other side's gate
    # contact, the two lines mirror images
    cross_lines(cell, xc, c2, g2, y_pad)
    # ---- Q DRIVER on the set side's cross gate: supply outside, Q inside
    xs, xq = X(s_set, uq[0]), X(s_set, uq[1])
    xlo, xhi = min(xs, xq) - EN, max(xs, xq) + EN
    box(cell, "diff", xlo, yq0, xhi, yq1)
    box(cell, "diff", xlo, ypq0, xhi, ypq1)
    box(cell, "nsdm", xlo - 0.125, yq0 - 0.125, xhi + 0.125, yq1 + 0.125)
    for y0, y1 in ((yq0, yq1), (ypq0, ypq1)):
        licons(cell, xs, y0, y1)
        licons(cell, xq, y0, y1)
    box(cell, "li", xq - HC, yq0 + wqn / 2, xq + HC, ypq0 + wqp / 2)
    m1_to_m2(cell, xq, y_q)
    box(cell, "li", xs - HC, ypq0 + wqp / 2, xs + HC, y_vdd + HC)
    box(cell, "li", xs - HC, y_vss0 - HC - 0.08, xs + HC, yq0 + wqn / 2)
    tap_at(cell, xs, y_vss0 - 0.205, "p")
    m1_to_m2(cell, xs, y_vss0)
    # ---- WELL: the p row and the Q driver's pfet
    box(cell, "psdm", X(-1, c2 + EN) - 0.125, yp0 - 0.125, X(1, c2 + EN) + 0.125, yp1 + 0.125)
    box(cell, "psdm", xlo - 0.125, ypq0 - 0.125, xhi + 0.125, ypq1 + 0.125)
    box(cell, "nwell", min(X(-1, c2 + EN), xlo) - 0.18, ypq0 - 0.18,
        max(X(1, c2 + EN), xhi) + 0.18, yp1 + 0.18)
    # ---- TRACKS (m2): VSS at both ends, VDD, Q; a port runs to the left edge
    pins = {vss: [xc, xs], vdd: [X(-1, c2), X(1, c2)], q: [xq]}
    wid = max([width or 0, X(1, n_out) + 0.6] + [bus_x[n] + 0.5 for n in pins if n in bus_x])
    labels = []
    for net, y in ((vss, y_vss0), (q, y_q), (vdd, y_vdd), (vss, y_vss1)):
        xs_ = pins[net] + ([bus_x[net]] if net in bus_x else [])
        e = ext.get(net, "")
        x1 = 0.0 if "L" in e else min(xs_) - 0.25
        x2 = wid if "R" in e else max(xs_) + 0.25
        box(cell, "m2", x1, y - TW / 2, x2, y + TW / 2)
        ty.setdefault(net, []).append(y)
        if "L" in e and net not in SUPPLY:
            labels.append((net, 0.15, y, "m2lbl"))
    return cell, ty, labels, wid, y_vss1 + TW / 2 + 0.2


# ---- WRITE DRIVER: the pull-down stacks, the cross-coupled pfets and their header
# mirror-symmetric about the column's middle, BL's half under BL's lane; the two input
# inverters to the right, clear of both lanes. Bottom up: VSS, DIN and DINB tracks; one n
# diffusion BL | WEN | NL | DINB | VSS | DIN | NR | WEN | BLB; WEN's contacts and track; the
# bitlines' track; the cross-coupling as two m1 lines of one length; one p diffusion
# BL | BLB | H | BL | BLB; the header on the middle, its channel across; WENB and VDD tracks.
# Every track but the bitlines' crosses both lanes, so the bitlines see one wire ----
def wd_parts(devs):
    """The write driver's devices by name, or None where the netlist differs from the
    drawing."""
    d = {x[0].split(".")[-1]: x for x in devs}
    if set(d) != {"XIDP", "XIDN", "XIWP", "XIWN", "XNL", "XNLF", "XNR", "XNRF", "XPH", "XPXL",
                  "XPXR"}:
        return None
    t = {k: v[2:5] for k, v in d.items()}
    bl, wen, nl, blb, nr = t["XNL"][0], t["XNL"][1], t["XNL"][2], t["XNR"][0], t["XNR"][2]
    dinb, vss, din, h, wenb, vdd = (t["XNLF"][1], t["XNLF"][2], t["XNRF"][1], t["XPH"][0],
                                    t["XPH"][1], t["XPH"][2])
    ok = (t["XNLF"][0] == nl and t["XNR"][1] == wen and t["XNRF"] == (nr, din, vss)
          and t["XPXL"] == (bl, blb, h) and t["XPXR"] == (blb, bl, h)
          and t["XIDP"] == (dinb, din, vdd) and t["XIDN"] == (dinb, din, vss)
          and t["XIWP"] == (wenb, wen, vdd) and t["XIWN"] == (wenb, wen, vss))
    pairs = (("XNL", "XNR"), ("XNLF", "XNRF"), ("XPXL", "XPXR"))
    ok = ok and all(d[a][1] == d[b][1] and d[a][5:] == d[b][5:] for a, b in pairs)
    ok = ok and "".join(d[k][1] for k in ("XNL", "XNLF", "XPXL", "XPH", "XIDN", "XIDP", "XIWN",
                                          "XIWP")) == "nnppnpnp"
    ok = ok and d["XNL"][5] == d["XNLF"][5]
    return d if ok else None


def wd_block(name, devs, ext, bus_x, width=None):
    """The write driver between its bitlines' buses (bus_x: the buses of its nets); returns
    the cell, tracks' y by net, labels, width and height."""
    d = wd_parts(devs)
    cell = LY.create_cell(name)
    bl, blb, wen, din = d["XNL"][2], d["XNR"][2], d["XNL"][3], d["XNRF"][3]
    dinb, wenb = d["XNLF"][3], d["XPH"][3]
    vdd, vss = d["XPH"][4], d["XNLF"][4]
    xc = (bus_x[bl] + bus_x[blb]) / 2
    s_bl = -1 if bus_x[bl] < xc else 1
    side = {s_bl: bl, -s_bl: blb}               # the bitline by side
    X = lambda s, u: xc + s * u
    wn, ln = d["XNL"][5:]
    ln = max(ln, d["XNLF"][6])
    wx, lx = d["XPXL"][5:]
    wh, lh = d["XPH"][5:]
    # ---- u: VSS (n row) and H (p row) on the middle
    ga = up5(max(HC + GC + ln / 2, 0.53))       # feet (DINB, DIN); pads clear the middle tie
    gb = up5(max(ga + ln + 0.21, ga + 0.36))    # WEN, over the uncontacted stack node
    cn = up5(max(gb + ln / 2 + GC + HC, gb + 0.34))     # bitlines; clear of WEN's pads
    gx = up5(max(HC + GC + lx / 2, 0.76))       # cross gates, clear of the lines' li hop
    cx = up5(max(gx + lx / 2 + GC + HC, gx + 0.34))
    # ---- y, bottom up
    y_vss = 0.40
    y_din = y_vss + TRACK
    y_a = y_din + TRACK                         # the feet's contacts, DINB's track
    yt = up5(y_vss + 0.3)                       # substrate tie on the middle
    yn0 = up5(max(y_a + 0.5, yt + 0.41 + 0.27))     # WEN's poly clear of the feet's pads
    yn1 = yn0 + wn
    y_w = up5(yn1 + 0.5)                        # WEN's contacts, clear of the feet's poly
    y_b = y_w + 0.45                            # bitlines step in; their track
    y_pad = y_b + 0.65                          # cross gates' contacts
    yp0 = up5(y_pad + 0.45)
    yp1 = yp0 + wx
    yh0 = up5(yp1 + 0.27)                       # header: H below its gate, VDD above
    yhh = yh0 + EN
    yg0 = yhh + HC + GC
    y_h = yg0 + lh / 2                          # its gate, WENB's track
    yhv = yg0 + lh + GC + HC
    yh1 = yhv + EN
    y_vdd = up5(max(yh1 + 0.45, y_h + TRACK))
    ty, pins = {}, {n: [] for n in (vss, din, dinb, wen, wenb, vdd)}
    # ---- N ROW
    box(cell, "diff", X(-1, cn + EN), yn0, X(1, cn + EN), yn1)
    box(cell, "nsdm", X(-1, cn + EN) - 0.125, yn0 - 0.125, X(1, cn + EN) + 0.125, yn1 + 0.125)
    licons(cell, xc, yn0, yn1)
    tap_at(cell, xc, yt, "p")
    box(cell, "li", xc - HC, y_vss - HC, xc + HC, yn0 + wn / 2)
    m1_to_m2(cell, xc, y_vss)
    pins[vss].append(xc)
    for s in (-1, 1):
        line = side[s]
        # foot's gate: contact below the row
        xg = X(s, ga)
        box(cell, "poly", xg - ln / 2, y_a, xg + ln / 2, yn1 + 0.13)
        pad(cell, xg, y_a, ln)
        # WEN's gate: contact above the row, on WEN's track
        xg = X(s, gb)
        box(cell, "poly", xg - ln / 2, yn0 - 0.13, xg + ln / 2, y_w)
        pad(cell, xg, y_w, ln)
        cbox(cell, "via1", xg, y_w, 0.15)
        pins[wen].append(xg)
        # bitline: n contact up to y_b, in to the p row's contact; its track out to its bus
        ys = licons(cell, X(s, cn), yn0, yn1)
        box(cell, "li", X(s, cn) - HC, ys[-1], X(s, cn) + HC, y_b + HC)
        box(cell, "li", min(X(s, cn), X(s, cx)) - HC, y_b - HC, max(X(s, cn), X(s, cx)) + HC,
            y_b + HC)
        ys = licons(cell, X(s, cx), yp0, yp1)
        box(cell, "li", X(s, cx) - HC, y_b - HC, X(s, cx) + HC, ys[0])
        m1_to_m2(cell, X(s, cn), y_b)
        xb = bus_x[line]
        box(cell, "m2", min(X(s, cn), xb) - 0.25, y_b - TW / 2, max(X(s, cn), xb) + 0.25,
            y_b + TW / 2)
        ty[line] = [y_b]
        # cross gate (the other bitline): p row down to its contact
        xg = X(s, gx)
        box(cell, "poly", xg - lx / 2, y_pad, xg + lx / 2, yp1 + 0.13)
        pad(cell, xg, y_pad, lx, m1=False)
    # DINB's foot on DINB's track; DIN's down to DIN's
    xa, xd_ = X(s_bl, ga), X(-s_bl, ga)
    cbox(cell, "via1", xa, y_a, 0.15)
    pins[dinb].append(xa)
    box(cell, "m1", xd_ - 0.13, y_din - 0.13, xd_ + 0.13, y_a)
    cbox(cell, "m1", xd_, y_din, 0.32, 0.26)
    cbox(cell, "via1", xd_, y_din, 0.15)
    pins[din].append(xd_)
    # ---- CROSS-COUPLING: each bitline's line from its column over to the other side's gate,
    # the two lines mirror images
    cross_lines(cell, xc, cx, gx, y_pad)
    # ---- P ROW and the header: H on the middle up to the header's H contacts
    box(cell, "diff", X(-1, cx + EN), yp0, X(1, cx + EN), yp1)
    licons(cell, xc, yp0, yp1)
    box(cell, "li", xc - HC, yp0 + wx / 2, xc + HC, yhh)
    box(cell, "diff", xc - wh / 2, yh0, xc + wh / 2, yh1)
    for y in (yhh, yhv):
        n = max(1, int((wh - 0.29) / 0.34 + 1e-9) + 1)
        xs = [xc + 0.34 * (i - (n - 1) / 2) for i in range(n)]
        for x in xs:
            cbox(cell, "licon", x, y, 0.17)
        box(cell, "li", xs[0] - HC - 0.08, y - HC, xs[-1] + HC + 0.08, y + HC)
    # header's gate: contact on the right, on WENB's track
    xgh = xc + wh / 2 + 0.4
    box(cell, "poly", xc - wh / 2 - 0.13, yg0, xgh, yg0 + lh)
    pad(cell, xgh, y_h, 0.33)
    cbox(cell, "via1", xgh, y_h, 0.15)
    pins[wenb].append(xgh)
    # VDD: the header's contacts up to VDD's track, a well tie beside
    box(cell, "li", xc - HC, yhv, xc + HC, y_vdd + HC)
    m1_to_m2(cell, xc, y_vdd)
    pins[vdd].append(xc)
    utn = wh / 2 + 0.95                         # well ties, clear of the gate's contact
    for s in (-1, 1):
        tap_at(cell, X(s, utn), yh1 - 0.41, "n")
        box(cell, "li", X(s, utn) - HC, yh1 - 0.205 - HC - 0.08, X(s, utn) + HC, y_vdd + HC)
        m1_to_m2(cell, X(s, utn), y_vdd)
    box(cell, "psdm", X(-1, cx + EN) - 0.125, yp0 - 0.125, X(1, cx + EN) + 0.125, yp1 + 0.125)
    box(cell, "psdm", xc - wh / 2 - 0.125, yp1, xc + wh / 2 + 0.125, yh1 + 0.125)
    box(cell, "nwell", X(-1, max(cx + EN, utn + 0.205)) - 0.18, yp0 - 0.18,
        X(1, max(cx + EN, utn + 0.205)) + 0.18, yh1 + 0.18)
    # ---- INVERTERS (DIN to DINB, WEN to WENB) right of the column, clear of BLB's lane: an
    # nfet on the n row's level, a pfet above in a well of its own; each terminal on an m1
    # line to its track
    x = max(bus_x[bl], bus_x[blb]) + 1.5
    xi0 = x
    ypi = up5(yp0)
    for dn, dp, inp, out, y_in, y_out in ((d["XIDN"], d["XIDP"], din, dinb, y_din, y_a),
                                          (d["XIWN"], d["XIWP"], wen, wenb, y_w, y_h)):
        pn, pp = [], []
        xe, _ = fet(cell, x, yn0, dn, pn)
        fet(cell, x, ypi, dp, pp)
        (xsn, ysn, _), (xdn, ydn, _), (xgn, ygn, _) = pn
        (xsp, ysp, _), (_, ydp, _), (_, ygp, _) = pp
        # terminal: x, its pins' y, its net and its track's y
        for xv, ys, net, y in ((xsn, (ysn,), vss, y_vss), (xsp, (ysp,), vdd, y_vdd),
                               (xdn, (ydn, ydp), out, y_out), (xgn, (ygn, ygp), inp, y_in)):
            box(cell, "m1", xv - 0.13, min(ys + (y,)) - 0.145, xv + 0.13,
                max(ys + (y,)) + 0.145)
            cbox(cell, "m1", xv, y, 0.32, 0.26)
            cbox(cell, "via1", xv, y, 0.15)
            pins[net].append(xv)
        x = xe + 0.6
    xi1 = x - 0.6
    box(cell, "nsdm", xi0 - 0.125, yn0 - 0.125, xi1 + 0.125, yn0 + d["XIDN"][5] + 0.125)
    box(cell, "psdm", xi0 - 0.125, ypi - 0.125, xi1 + 0.125, ypi + d["XIDP"][5] + 0.125)
    box(cell, "nwell", xi0 - 0.3, ypi - 0.35, xi1 + 1.0, ypi + 0.42 + 0.35)
    # substrate and well ties of the inverters, beside them
    xt = xi1 + 0.55
    tap_at(cell, xt, yn0, "p")
    box(cell, "li", xt - HC, y_vss - HC, xt + HC, yn0 + 0.205 + HC + 0.08)
    m1_to_m2(cell, xt, y_vss)
    tap_at(cell, xt, ypi, "n")
    box(cell, "li", xt - HC, ypi + 0.205 - HC - 0.08, xt + HC, y_vdd + HC)
    m1_to_m2(cell, xt, y_vdd)
    # ---- TRACKS (m2): from left of BL's lane (or the left edge for a port or a supply) to
    # right of the inverters
    wid = max(width or 0, xt + 0.6)
    lo = min(bus_x[bl], bus_x[blb]) - 0.5
    labels = []
    for net, y in ((vss, y_vss), (din, y_din), (dinb, y_a), (wen, y_w), (wenb, y_h),
                   (vdd, y_vdd)):
        e = ext.get(net, "")
        x1 = 0.0 if "L" in e else lo
        x2 = wid if "R" in e else max(pins[net]) + 0.25
        box(cell, "m2", x1, y - TW / 2, x2, y + TW / 2)
        ty.setdefault(net, []).append(y)
        if "L" in e and net not in SUPPLY:
            labels.append((net, 0.15, y, "m2lbl"))
    return cell, ty, labels, wid, y_vdd + TW / 2 + 0.2


# ---- PRECHARGE: both pull-ups and the equaliser on one diffusion, the equaliser's channel
# narrowed to its width: VDD | BL | BLB | VDD under the column's middle ----
def pre_parts(devs):
    """The precharge's devices by role, or None where the netlist differs from the drawing."""
    d = {x[0].split(".")[-1]: x for x in devs}
    if set(d) != {"XPBL", "XPBR", "XPEQ"}:
        return None
    pl, pr, eq = d["XPBL"], d["XPBR"], d["XPEQ"]
    ok = (pl[4] == pr[4] and pl[5:] == pr[5:] and pl[3] == pr[3] == eq[3] and eq[5] <= pl[5]
          and {eq[2], eq[4]} == {pl[2], pr[2]} and pl[6] == eq[6] == 0.15)
    return d if ok else None


def pre_block(name, devs, ext, bus_x, width=None):
    """The precharge under the column (bus_x: its bitline and VDD buses); returns the cell,
    tracks' y by net, labels, width and height."""
    d = pre_parts(devs)
    cell = LY.create_cell(name)
    bl, blb, vdd, preb = d["XPBL"][2], d["XPBR"][2], d["XPBL"][4], d["XPBL"][3]
    w, we = d["XPBL"][5], d["XPEQ"][5]
    xm, y0 = bus_x[vdd], 1.8              # the equaliser's gate; the diffusion's lower edge
    xc = {vdd + "L": xm - 0.8, bl: xm - 0.3, blb: xm + 0.3, vdd + "R": xm + 0.8}
    box(cell, "diff", xm - 1.005, y0, xm - 0.155, y0 + w)
    box(cell, "diff", xm + 0.155, y0, xm + 1.005, y0 + w)
    box(cell, "diff", xm - 0.155, y0 + (w - we) / 2, xm + 0.155, y0 + (w + we) / 2)
    # gates down to one bar, its contact left of the diffusion
    for xg in (xm - 0.55, xm, xm + 0.55):
        box(cell, "poly", xg - 0.075, y0 - 0.42, xg + 0.075, y0 + w + 0.13)
    xp, yb = xm - 1.3, y0 - 0.27
    box(cell, "poly", xp - 0.165, y0 - 0.42, xm + 0.625, y0 - 0.13)
    cbox(cell, "licon", xp, yb, 0.17)
    cbox(cell, "npc", xp, yb, 0.37)
    y_s, y_v, y_p = y0 + w + 0.45, y0 - 0.8, y0 - 1.3   # bitline straps, VDD strap, PREB track
    box(cell, "li", xp - 0.085, y_p - 0.085, xp + 0.085, yb + 0.165)
    # contact columns: bitlines up to their straps, VDD down to its strap
    n = max(1, int((w - 0.29) / 0.34) + 1)
    ys = [round((y0 + w / 2 + 0.34 * (i - (n - 1) / 2)) / 0.005) * 0.005 for i in range(n)]
    for key, x in xc.items():
        for y in ys:
            cbox(cell, "licon", x, y, 0.17)
        up = key in (bl, blb)
        box(cell, "li", x - 0.085, (ys[0] - 0.165) if up else y_v - 0.085, x + 0.085,
            (y_s + 0.085) if up else ys[-1] + 0.165)
        cbox(cell, "mcon", x, y_s if up else y_v, 0.17)
    # well tie beside, onto the VDD strap
    xt = xm + 1.505
    box(cell, "tap", xt - 0.205, y0 + w / 2 - 0.205, xt + 0.205, y0 + w / 2 + 0.205)
    cbox(cell, "licon", xt, y0 + w / 2, 0.17)
    box(cell, "li", xt - 0.085, y_v - 0.085, xt + 0.085, y0 + w / 2 + 0.165)
    cbox(cell, "mcon", xt, y_v, 0.17)
    box(cell, "psdm", xm - 1.13, y0 - 0.125, xm + 1.13, y0 + w + 0.125)
    box(cell, "nsdm", xt - 0.33, y0 + w / 2 - 0.33, xt + 0.33, y0 + w / 2 + 0.33)
    box(cell, "nwell", xm - 1.2, y0 - 0.2, xt + 0.4, y0 + w + 0.2)
    # m1 straps; the buses land through via1 and an m2 pad
    ty, labels = {}, []
    box(cell, "m1", xm - 0.8 - 0.145, y_v - 0.13, xt + 0.145, y_v + 0.13)
    for net, xa, yl in ((bl, xc[bl], y_s), (blb, xc[blb], y_s), (vdd, xm, y_v)):
        xb = bus_x.get(net, xa)
        box(cell, "m1", min(xa, xb) - 0.16, yl - 0.13, max(xa, xb) + 0.16, yl + 0.13)
        if net in bus_x:
            cbox(cell, "via1", xb, yl, 0.15)
            cbox(cell, "m2", xb, yl, 0.32, 0.37)
            ty[net] = [yl]
    cbox(cell, "mcon", xp, y_p, 0.17)
    cbox(cell, "m1", xp, y_p, 0.32, 0.26)
    cbox(cell, "via1", xp, y_p, 0.15)
    wid = max(xt + 0.6, width or 0)
    e = ext.get(preb, "")
    xs = [xp] + ([bus_x[preb]] if preb in bus_x else [])
    box(cell, "m2", 0.0 if "L" in e else min(xs) - 0.25, y_p - TW / 2,
        wid if "R" in e else max(xs) + 0.25, y_p + TW / 2)
    ty[preb] = [y_p]
    if "L" in e:
        labels.append((preb, 0.15, y_p, "m2lbl"))
    return cell, ty, labels, wid, y0 + w + 1.1


# ---- BIT CELL: nfet strips outside, pfets in one n-well between them ----
# y = 0: supply contacts, shared with the mirrored row below; y = H: bitline contacts,
# shared with the mirrored row above. Left poly (gate QB) reaches its pad at X1 in the
# middle, right poly (gate Q) its pad at X2 higher up, so Q (li at the drain level) and QB
# (li at the gate level) cross the middle without meeting.
def bitcell_geometry():
    devs = {d[0]: d for d in read_subckt("bitcell")[1]}
    g = {"wpd": devs["XPDL"][5], "lpd": devs["XPDL"][6], "wpg": devs["XPGL"][5],
         "lpg": devs["XPGL"][6], "wpu": devs["XPUL"][5], "lpu": devs["XPUL"][6]}
    assert g["wpg"] <= g["wpd"] and g["wpg"] >= 0.42 and g["wpu"] >= 0.42
    g["m"] = 0.50
    g["yg"] = 0.25                                  # gate band's lower edge
    g["yp1"] = g["yg"] + 0.15                       # QB pad (left poly)
    g["yq"] = g["yg"] + g["lpd"] + 0.22             # Q contact on the nfet strip
    g["yw"] = g["yq"] + 0.16                        # wide (pull-down) part ends
    g["yqp"] = max(g["yg"] + g["lpu"] + 0.20, g["yq"] + 0.13)   # Q contact on the pfet
    g["ypt"] = g["yqp"] + 0.145                     # pfet diffusion's top
    g["ypg"] = max(g["yw"] + 0.12, g["yq"] + 0.28)  # pass gate's lower edge
    g["ywl"] = max(g["yqp"] + 0.135 + 0.215, g["ypt"] + 0.21)   # word-line poly band
    g["ytop"] = g["ypg"] + g["lpg"]
    assert g["ytop"] - g["ywl"] >= 0.2
    g["ywp"] = g["ypg"] + g["lpg"] / 2              # word-line pad, left of the cell
    g["H"] = g["ytop"] + 0.15
    m = g["m"]
    g["nl"] = m                                     # nfet strip's outer edge
    g["xnw0"] = m + g["wpd"] + 0.34
    g["pl"] = g["xnw0"] + 0.18
    g["x1"] = g["pl"] + g["wpu"] + 0.34
    g["x2"] = g["x1"] + 0.53
    g["pr"] = g["x2"] + 0.34
    g["xnw1"] = g["pr"] + g["wpu"] + 0.18
    g["W"] = g["xnw1"] + 0.34 + g["wpd"] + m
    g["xm"] = g["W"] / 2
    g["xwp"] = m - 0.28
    g["xbl"] = m + g["wpg"] / 2                      # bitline contact and m2 line
    g["xss"] = m + g["wpd"] - 0.21                  # VSS contact and m2 line
    return g


def bitcell_half(c, g, mirror):
    """One nfet strip and its pfet; mirror draws the right half (x -> W - x)."""
    W = g["W"]
    X = (lambda x: W - x) if mirror else (lambda x: x)

    def b(layer, x1, y1, x2, y2):
        box(c, layer, X(x1), y1, X(x2), y2)

    def cb(layer, x, y, w, h=None):
        cbox(c, layer, X(x), y, w, h)

    m, wpd, wpg, wpu, H = g["m"], g["wpd"], g["wpg"], g["wpu"], g["H"]
    # nfet strip: pull-down (wide) below, pass gate above, one diffusion
    b("diff", m, -0.145, m + wpd, g["yw"])
    b("diff", m, -0.145, m + wpg, H + 0.145)
    # pull-down and pull-up gate band; the pull-up's part is longer
    b("poly", m - 0.13, g["yg"], g["xnw0"] - 0.18, g["yg"] + g["lpd"])
    # pass gate and word-line band
    b("poly", m - 0.13, g["ypg"], m + wpg + 0.13, g["ypg"] + g["lpg"])
    b("poly", m - 0.13, g["ywl"], g["xm"], g["ytop"])
    # supply contacts at y = 0, bitline contact at y = H, Q contact
    for x in sorted({g["xbl"], g["xss"]}):
        cb("licon", x, 0, 0.17)
    b("li", min(g["xbl"], g["xss"]) - 0.165, -0.085, max(g["xbl"], g["xss"]) + 0.165, 0.085)
    cb("mcon", g["xss"], 0, 0.17)
    cb("m1", g["xss"], 0, 0.32, 0.26)
    cb("via1", g["xss"], 0, 0.15)
    cb("m2", g["xss"], 0, 0.26, 0.32)
    cb("licon", g["xbl"], H, 0.17)
    cb("li", g["xbl"], H, 0.17, 0.33)
    cb("mcon", g["xbl"], H, 0.17)
    cb("m1", g["xbl"], H, 0.32, 0.26)
    cb("via1", g["xbl"], H, 0.15)
    cb("m2", g["xbl"], H, 0.26, 0.32)
    xq = g["xss"]
    cb("licon", xq, g["yq"], 0.17)
    # pfet: VDD at y = 0, Q at yqp
    pc = g["pl"] + wpu / 2
    b("diff", g["pl"], -0.145, g["pl"] + wpu, g["ypt"])
    b("poly", g["xnw0"] - 0.18, g["yg"], g["pl"] + wpu + 0.13, g["yg"] + g["lpu"])
    cb("licon", pc, 0, 0.17)
    cb("li", pc, 0, 0.33, 0.17)
    cb("mcon", pc, 0, 0.17)
    cb("licon", pc, g["yqp"], 0.17)
    # Q node: nfet contact to pfet contact
    b("li", xq - 0.165, g["yq"] - 0.085, pc + 0.165, g["yqp"] + 0.085)
    # vertical lines: bitline and VSS on m2
    b("m2", g["xbl"] - 0.07, 0, g["xbl"] + 0.07, H)
    b("m2", g["xss"] - 0.07, 0, g["xss"] + 0.07, H)
    # implants
    b("nsdm", 0, -0.27, g["xnw0"], H + 0.27)
    return X(pc)


def bitcell_cell(name, replica):
    """The 6T cell; replica leaves the left gate off QB (it takes SEL at X1: see replica_cell)."""
    g = bitcell_geometry()
    c = LY.create_cell(name)
    W, H = g["W"], g["H"]
    pcl = bitcell_half(c, g, False)
    pcr = bitcell_half(c, g, True)
    x1, x2, yg = g["x1"], g["x2"], g["yg"]
    # left poly runs on to its pad at X1; right poly to X2 and up to its pad
    box(c, "poly", g["pl"] + g["wpu"], yg, x1 + 0.135, yg + g["lpu"])
    cbox(c, "poly", x1, g["yp1"], 0.27, 0.33)
    box(c, "poly", x2 - 0.135, yg, W - g["pl"] - g["wpu"], yg + g["lpu"])
    box(c, "poly", x2 - 0.165, yg, x2 + 0.165, g["yqp"] + 0.135)
    cbox(c, "licon", x1, g["yp1"], 0.17)
    cbox(c, "licon", x2, g["yqp"], 0.17)
    # word-line pad at the left edge, off the bitlines
    xw, yw = g["xwp"], g["ywp"]
    box(c, "poly", xw - 0.165, yw - 0.135, g["m"], yw + 0.135)
    cbox(c, "licon", xw, yw, 0.17)
    cbox(c, "npc", xw, yw, 0.37)
    cbox(c, "li", xw, yw, 0.17, 0.33)
    cbox(c, "mcon", xw, yw, 0.17)
    cbox(c, "m1", xw, yw, 0.32, 0.26)
    box(c, "npc", x1 - 0.185, g["yp1"] - 0.185, x2 + 0.185, g["yqp"] + 0.185)
    # Q: on from the left pfet's drain along its contact level to the pad at X2
    yq = g["yqp"]
    box(c, "li", pcl - 0.085, yq - 0.085, x2 + 0.165, yq + 0.085)
    # QB: down beside the right pfet's drain, along the gate level to the pad at X1
    box(c, "li", pcr - 0.165, g["yp1"] - 0.085, pcr + 0.085, yq + 0.085)
    if replica:
        box(c, "li", x1 - 0.165, g["yp1"] - 0.085, x1 + 0.165, g["yp1"] + 0.085)
        cbox(c, "mcon", x1, g["yp1"], 0.17)
        cbox(c, "m1", x1, g["yp1"], 0.38, 0.23)
    else:
        box(c, "li", x1 - 0.165, g["yp1"] - 0.085, pcr + 0.085, g["yp1"] + 0.085)
    # VDD: both pfet sources on one m1 strap, via to the m2 line in the middle
    box(c, "m1", pcl - 0.16, -0.13, pcr + 0.16, 0.13)
    cbox(c, "via1", g["xm"], 0, 0.15)
    cbox(c, "m2", g["xm"], 0, 0.26, 0.32)
    box(c, "m2", g["xm"] - 0.07, 0, g["xm"] + 0.07, H)
    box(c, "nwell", g["xnw0"], -0.33, g["xnw1"], H + 0.33)
    box(c, "psdm", g["xnw0"], -0.27, g["xnw1"], H + 0.27)
    return c, g


def tap_row(name, g, bus):
    """Substrate and well ties under the array (bus: the via2s down to the m3 buses)."""
    c = LY.create_cell(name)
    W, xm, yp, yn = g["W"], g["xm"], YP, YN
    for x in (g["xss"], W - g["xss"]):
        box(c, "tap", x - 0.205, yp - 0.205, x + 0.205, yp + 0.205)
    box(c, "tap", xm - 0.205, yn - 0.205, xm + 0.205, yn + 0.205)
    box(c, "psdm", 0, yp - 0.33, W, -0.27)
    box(c, "nsdm", xm - 0.33, yn - 0.33, xm + 0.33, yp - 0.33)
    box(c, "nwell", g["xnw0"], yn - 0.4, g["xnw1"], 0)
    for x, y in ((g["xss"], yp), (W - g["xss"], yp), (xm, yn)):
        cbox(c, "licon", x, y, 0.17)
        cbox(c, "li", x, y, 0.17, 0.33)
        cbox(c, "mcon", x, y, 0.17)
        cbox(c, "m1", x, y, 0.32, 0.26)
        cbox(c, "via1", x, y, 0.15)
        cbox(c, "m2", x, y, 0.26, 0.32)
        box(c, "m2", x - 0.07, y, x + 0.07, 0)
    box(c, "m1", g["xss"] - 0.16, yp - 0.13, W - g["xss"] + 0.16, yp + 0.13)
    if bus:
        for x in (g["xbl"], W - g["xbl"]):
            box(c, "m2", x - 0.07, yn, x + 0.07, 0)
        for x, y in ((g["xbl"], yn), (W - g["xbl"], yn), (xm, yn), (BUS_VSS, yp),
                     (W - BUS_VSS, yp)):
            if y == yp:
                cbox(c, "via1", x, y, 0.15)
                cbox(c, "m1", x, y, 0.32, 0.26)
            cbox(c, "m2", x, y, 0.28, 0.37)
            cbox(c, "via2", x, y, 0.2)
            cbox(c, "m3", x, y, BW, 0.37)
    return c


# m3 buses of a column besides its bitlines' (x from the left; each has its mirror image about
# VDD's in the middle, W - x): VSS between the bitlines and PREB, PREB beside VDD. A bus at one
# side coupled the bitline on that side alone: VSS at 2.1 only, over the sense amplifier's left
# half, and PREB at W + 0.6, 1.3 um from BLB's bus (BLB-PREB 1.3 fF against BL-PREB 0.3)
BUS_VSS = 1.55
BUS_PAIR = 2.20
YP, YN = -0.62, -1.30   # tie rows: substrate ties and VSS strap, well tie


# periphery rows, bottom up: the write driver above the sense amplifier, so that a bitline
# bus reaches no lower than the sense amplifiers' row on either column
ROWS = ["out_latch", "sense_amp", "write_driver", "precharge"]
SUPPLY = ("VDD", "VSS")
OWN = {"out_latch": (ol_parts, ol_block), "sense_amp": (sa_parts, sa_block),
       "write_driver": (wd_parts, wd_block), "precharge": (pre_parts, pre_block)}


def main(out):
    top = LY.create_cell("colpair")
    bc, g = bitcell_cell("colpair_bitcell", False)
    rc, _ = bitcell_cell("colpair_replica_cell", True)
    W, H = g["W"], g["H"]
    ports, insts = colpair_netlist()
    cells = [i for i in insts if i[1] == "bitcell"]
    reps = [i for i in insts if i[1] == "replica_cell"]
    assert len(cells) == len(reps)
    bl, blb = cells[0][2][:2]
    rbl, rblb = reps[0][2][:2]

    # periphery: an instance is the replica's if it reaches the replica bitlines through
    # nets that the data side does not use
    periph = [i for i in insts if i[1] in ROWS]
    side = {n: s for n, _, conn in periph for s, b in (("d", {bl, blb}), ("r", {rbl, rblb}))
            if set(conn) & b}
    while len(side) < len(periph):
        nets = {s: {n for i, _, conn in periph if side.get(i) == s for n in conn} for s in "dr"}
        new = {i: s for i, _, conn in periph if i not in side for s in "dr"
               if set(conn) & (nets[s] - nets["dr".replace(s, "")] - set(SUPPLY))}
        assert new, "an instance on neither column"
        side.update(new)
    blocks = {(side[n], leaf): instance(n, leaf, conn) for n, leaf, conn in periph}
    assert len(blocks) == len(periph), "two instances of one leaf on one column"

    # m3 buses, x within their column: the array's m2 lines come down onto them; a net in
    # two rows of one column (PREB) gets the pair at BUS_PAIR
    bus = {"d": {bl: g["xbl"], "VSS": BUS_VSS, "VDD": g["xm"], blb: W - g["xbl"]},
           "r": {rbl: g["xbl"], "VSS": BUS_VSS, "VDD": g["xm"], rblb: W - g["xbl"]}}
    twins = [(s, "VSS", W - BUS_VSS) for s in "dr"]
    for s in "dr":
        seen = {}
        for leaf in ROWS:
            for n in {d[k] for d in blocks.get((s, leaf), []) for k in (2, 3, 4)}:
                seen[n] = seen.get(n, 0) + 1
        # the sense amplifier's outputs run down to the out latch in the lanes of the
        # bitlines above it, each under its own side's, so both see one wire
        sa = sa_parts(blocks.get((s, "sense_amp"), []))
        lanes = {sa["XNL"][2]: bus[s][sa["XIL"][3]], sa["XNR"][2]: bus[s][sa["XIR"][3]]} \
            if sa else {}
        shared = sorted(n for n, k in seen.items() if k > 1 and n not in bus[s] and n not in lanes)
        assert len(shared) <= 1, f"no m3 bus pair left for {shared[1:]}"
        for n in seen:
            if n in lanes and seen[n] > 1:
                bus[s][n] = lanes[n]
        for n in shared:
            bus[s][n] = BUS_PAIR
            twins.append((s, n, W - BUS_PAIR))

    # ---- PERIPHERY ROWS: slots for the supplies, the nets both blocks share, then the
    # rest of each block side by side; shared nets run across, the data block's ports to
    # the left edge ----
    rows = []
    for leaf in ROWS:
        dd, rd = blocks.get(("d", leaf)), blocks.get(("r", leaf))
        if not dd and not rd:
            continue
        own = [sorted({d[k] for d in b or [] for k in (2, 3, 4)} - set(SUPPLY)) for b in (dd, rd)]
        shared = sorted(set(own[0]) & set(own[1]))
        own = [[n for n in o if n not in shared] for o in own]
        k = max(len(o) for o in own)
        own = [o + [None] * (k - len(o)) for o in own]
        dtr = list(SUPPLY) + shared + own[0]
        rtr = list(SUPPLY) + shared + own[1]
        dext = {n: "LR" for n in SUPPLY + tuple(shared)}
        dext.update({n: "L" for n in own[0] if n in ports and n not in bus["d"]})
        rext = {n: "LR" for n in SUPPLY}
        rext.update({n: "L" for n in shared})
        rows.append((leaf, dd, rd, dtr, rtr, dext, rext))

    def bus_of(s):
        """The buses of a column by net; a net on a pair gives its right bus, so that its
        tracks reach both."""
        right = {n: x for s2, n, x in twins if s2 == s}
        return {n: right.get(n, x) for n, x in bus[s].items()}

    def nets_of(devs, s):
        return {n: x for n, x in bus_of(s).items()
                if n in {d[k] for d in devs for k in (2, 3, 4)}}

    plans, widths = [], []
    for leaf, dd, rd, dtr, rtr, dext, rext in rows:
        if leaf in OWN and not all(OWN[leaf][0](b) for b in (dd, rd) if b):
            print(f"colpair: the {leaf} differs from its own drawing; drawn by the periphery "
                  "pattern", file=sys.stderr)
        elif leaf in OWN:
            plans.append(None)      # drawn by its own block function
            if dd:
                c, _, _, w, _ = OWN[leaf][1]("probe", dd, dext, nets_of(dd, "d"))
                widths.append(w)
                LY.prune_cell(c.cell_index(), -1)
            continue
        plan = plan_row([(d, t) for d, t in ((dd, dtr), (rd, rtr)) if d], dtr)
        plans.append(plan)
        if dd:
            c, _, w = block("probe", dd, dtr, plan, ext=dext,
                            bus_x={n: x for n, x in bus_of("d").items() if n in dtr})
            widths.append(w)
            LY.prune_cell(c.cell_index(), -1)
    n_wl = len({r[2][2] for r in reps})      # the replica's word-line lines sit left of it
    # the next column's first bus at least 8.5 um from this one's last: the extraction couples
    # m3 lines up to 8 um apart, and at 7 um it gave BLB 0.22 fF to the replica's bitline
    pitch = round(max(max(widths) + 0.3, W + 0.5 * n_wl + 0.6,
                      W - 2 * g["xbl"] + BW + 8.5), 1)

    y, folded = 0.0, False
    placed = []   # (side, track y by net, x0, y0)
    for (leaf, dd, rd, dtr, rtr, dext, rext), plan in zip(rows, plans):
        if plan is None:
            h = 0
            for s, devs, ext, x0 in (("d", dd, dext, 0.0), ("r", rd, rext, pitch)):
                if not devs:
                    continue
                c, ty, labels, _, hb = OWN[leaf][1](f"colpair_{leaf}_{s}", devs, ext,
                                                    nets_of(devs, s), width=pitch)
                top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(x0, y)))
                placed.append((s, ty, x0, y))
                h = max(h, hb)
                for n, lx, ly, layer in labels:
                    if s == "d" and n in ports and n not in SUPPLY:
                        label(top, layer, n, lx, y + ly)
            y, folded = y + h, leaf == "sense_amp"
            continue
        if folded and plan[2] is None:
            y += 1.0      # n-well spacing: pfets on top of the row below, pfets at this row's foot
        folded = plan[2] is not None
        for s, devs, tr, ext, x0 in (("d", dd, dtr, dext, 0.0), ("r", rd, rtr, rext, pitch)):
            if not devs:
                continue
            c, ty, _ = block(f"colpair_{leaf}_{s}", devs, tr, plan, ext=ext,
                             bus_x={n: x for n, x in bus_of(s).items() if n in tr}, width=pitch)
            top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(x0, y)))
            placed.append((s, ty, x0, y))
            if s == "d":
                for n in ext:
                    if n in ports and n not in SUPPLY and "L" in ext[n]:
                        label(top, "m2lbl", n, 0.15, y + ty[n][0])
        y += plan[3]

    # ---- ARRAY: tie rows, then the rows mirrored in pairs; both columns the same drawing ----
    ya = y - YN + 0.8
    tb = tap_row("colpair_taps", g, True)
    tt = tap_row("colpair_taps_top", g, False)
    for x0 in (0.0, pitch):
        top.insert(kdb.DCellInstArray(tb.cell_index(), kdb.DTrans(x0, ya)))
        top.insert(kdb.DCellInstArray(tt.cell_index(),
                                      kdb.DTrans(kdb.DTrans.M0, x0, ya + len(cells) * H)))
    # replica: word lines on m2 lines at its left (VSS among them if a cell's word line is
    # held low), selects on lines at its right unless a supply
    wls = list(dict.fromkeys(r[2][2] for r in reps))
    wls = [n for n in wls if n not in SUPPLY] + [n for n in wls if n in SUPPLY]
    sels = [n for n in dict.fromkeys(r[2][3] for r in reps) if n not in SUPPLY]
    xl = {n: pitch - 0.45 - 0.5 * k for k, n in enumerate(wls)}
    xr = {n: pitch + W + 0.45 + 0.5 * k for k, n in enumerate(sels)}
    for r, (cell, rep) in enumerate(zip(cells, reps)):
        yr = ya + r * H
        flip = r % 2 == 1
        t = kdb.DTrans(kdb.DTrans.M0, 0, yr + H) if flip else kdb.DTrans(0, yr)
        yy = (lambda v: yr + H - v) if flip else (lambda v: yr + v)
        top.insert(kdb.DCellInstArray(bc.cell_index(), t))
        top.insert(kdb.DCellInstArray(rc.cell_index(), kdb.DTrans(pitch, 0) * t))
        yw = yy(g["ywp"])
        label(top, "m1lbl", cell[2][2], g["xwp"], yw)
        sel = rep[2][3]
        xs = {"VDD": pitch + g["xm"], "VSS": pitch + W - g["xss"]}.get(sel, xr.get(sel))
        for xa, xb, yv in ((pitch + g["xwp"], xl[rep[2][2]], yw),
                           (pitch + g["x1"], xs, yy(g["yp1"]))):
            box(top, "m1", min(xa, xb - 0.16), yv - 0.07, max(xa, xb + 0.16), yv + 0.07)
            cbox(top, "m1", xb, yv, 0.32, 0.26)
            cbox(top, "via1", xb, yv, 0.15)
            cbox(top, "m2", xb, yv, 0.26, 0.32)
            if sel in SUPPLY and xb == xs:
                box(top, "m2", xb - 0.13, yv, xb + 0.13, yr + (H if flip else 0))
    if "VSS" in xl:       # the held-low word lines' VSS line joins the tie row's strap
        x = xl["VSS"]
        box(top, "m2", x - 0.07, ya + YP, x + 0.07, ya)
        box(top, "m1", x - 0.16, ya + YP - 0.13, pitch + g["xss"], ya + YP + 0.13)
        cbox(top, "via1", x, ya + YP, 0.15)
        cbox(top, "m2", x, ya + YP, 0.26, 0.32)
    xl.update(xr)
    for n, x in xl.items():
        box(top, "m2", x - 0.07, ya, x + 0.07, ya + len(cells) * H)
        if n in ports and n not in SUPPLY:
            label(top, "m2lbl", n, x, ya + len(cells) * H - 0.2)

    # ---- M3 BUSES: via2 where each crosses its own net's track, up to the tie row's via ----
    foot = {"VSS": YP, "VDD": YN, bl: YN, blb: YN, rbl: YN, rblb: YN}
    for s in "dr":
        for net, bx in list(bus[s].items()) + [(n, x) for s2, n, x in twins if s2 == s]:
            ys = [y0 + v for s2, ty, x0, y0 in placed if s2 == s for v in ty.get(net, [])]
            xa = bx + (0.0 if s == "d" else pitch)
            for yv in ys:
                cbox(top, "via2", xa, yv, 0.2)
                cbox(top, "m3", xa, yv, BW, 0.37)
            y_end = ya + foot[net] if net in foot else max(ys)
            box(top, "m3", xa - BW / 2, min(ys) - 0.185, xa + BW / 2, y_end + 0.185)
            if net in ports and (s == "d" or net not in SUPPLY):
                label(top, "m3lbl", net, xa, min(ys))

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    LY.write(out)
    bb = top.dbbox()
    print(f"colpair: {bb.width():.2f} x {bb.height():.2f} um ({bb.width() * bb.height():.0f} um2), "
          f"bit cell {W:.2f} x {H:.3f} um, periphery pitch {pitch} um -> {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build/gds/colpair.gds"))
