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
# two m1 lines of one length; a p diffusion a side, each latch pfet on the poly of the nfet
# below it, the reset pfets beside; the tail's reset pfet on the middle, its channel across,
# under the PREB bar. The outputs leave down the bitlines' lanes ----
GC = 0.06         # licon to gate
EN = 0.125        # diffusion edge to a licon's centre
HC = 0.085        # half a contact


def up5(v):
    """v rounded up to the 5 nm grid."""
    return math.ceil(round(v / 0.005, 6)) * 0.005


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
    y_pad = up5(ynn + 0.19 + HC)                # latch gates' contacts
    y_line = {1: y_pad + 0.2, -1: y_pad - 0.2}  # output line by side of its node
    yp0 = up5(max(yn1 + 0.34 + 0.18, y_pad + 0.62 - wp / 2))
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

    def licons(x, y0, y1):
        """A column of licons on a diffusion from y0 to y1, and its li; returns the
        licons' y."""
        n = max(1, int((y1 - y0 - 0.29) / 0.34 + 1e-9) + 1)
        yc0 = round(((y0 + y1) / 2 - 0.17 * (n - 1)) / 0.005) * 0.005
        ys = [yc0 + 0.34 * i for i in range(n)]
        for y in ys:
            cbox(cell, "licon", x, y, 0.17)
        box(cell, "li", x - HC, ys[0] - HC - 0.08, x + HC, ys[-1] + HC + 0.08)
        return ys

    def pad(x, y, wpoly, m1=True):
        """A poly contact with li, and mcon and m1 unless m1 is false."""
        cbox(cell, "poly", x, y, max(wpoly, 0.33), 0.27)
        cbox(cell, "licon", x, y, 0.17)
        cbox(cell, "npc", x, y, 0.37)
        cbox(cell, "li", x, y, 0.17, 0.34)
        if m1:
            cbox(cell, "mcon", x, y, 0.17)
            cbox(cell, "m1", x, y, 0.32, 0.26)

    def m1_to_m2(x, y):
        cbox(cell, "mcon", x, y, 0.17)
        cbox(cell, "m1", x, y, 0.32, 0.26)
        cbox(cell, "via1", x, y, 0.15)

    def tap_at(x, y0, kind):
        box(cell, "tap", x - 0.205, y0, x + 0.205, y0 + 0.41)
        cbox(cell, "licon", x, y0 + 0.205, 0.17)
        box(cell, "psdm" if kind == "p" else "nsdm", x - 0.33, y0 - 0.125, x + 0.33,
            y0 + 0.535)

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
        pad(X(s, u_sae), y_sae, 0.33)
        cbox(cell, "via1", X(s, u_sae), y_sae, 0.15)
        tap_at(X(s, u_pt), yfv - 0.205, "p")
        box(cell, "li", X(s, u_pt) - HC, y_vss - HC, X(s, u_pt) + HC, yfv + HC + 0.08)
    for x in (X(-1, u_pt), xc, X(1, u_pt)):
        m1_to_m2(x, y_vss)
    box(cell, "m1", X(-1, u_pt) - 0.16, y_vss - 0.13, X(1, u_pt) + 0.16, y_vss + 0.13)
    # ---- N ROW: the input pair 'wi' wide about TAIL, the latch nfets 'wn' wide outside
    box(cell, "diff", X(-1, step), yn0, X(1, step), yn0 + wi)
    for s in (-1, 1):
        box(cell, "diff", X(s, step), yn0, X(s, n_out), ynn)
    box(cell, "nsdm", X(-1, n_out) - 0.125, yn0 - 0.125, X(1, n_out) + 0.125, yn1 + 0.125)
    licons(xc, yn0, yn0 + wi)
    # TAIL: one li line on the middle from the foot to the tail's reset pfet
    box(cell, "li", xc - HC, yft, xc + HC, yxt + HC)
    yj = yn1 + 0.1                              # XL's li steps in to the p row's contact
    ty = {}
    for s in (-1, 1):
        gate, out, cross = side[s]
        # input gate: a stub down to its contact, m2 out to the bitline's bus
        xg = X(s, g1)
        box(cell, "poly", xg - li_ / 2, y_bl, xg + li_ / 2, yn0 + wi + 0.13)
        pad(xg, y_bl, li_)
        cbox(cell, "via1", xg, y_bl, 0.15)
        xb = bus_x[gate]
        box(cell, "m2", min(xg, xb) - 0.25, y_bl - TW / 2, max(xg, xb) + 0.25, y_bl + TW / 2)
        ty[gate] = [y_bl]
        # XL (XR): n contact, li up and in to the p row's
        ys = licons(X(s, c1), yn0, yn0 + wi)
        box(cell, "li", X(s, c1) - HC, ys[-1], X(s, c1) + HC, yj + HC)
        box(cell, "li", min(X(s, c0), X(s, c1)) - HC, yj - HC, max(X(s, c0), X(s, c1)) + HC,
            yj + HC)
        box(cell, "li", X(s, c0) - HC, yj - HC, X(s, c0) + HC, yp0 + wp / 2)
        # the latch gate: one poly from the n row to the p row, its contact between
        xg = X(s, g2)
        ysw = (yn1 + yp0) / 2
        box(cell, "poly", xg - ln / 2, yn0 - 0.13, xg + ln / 2, ysw)
        box(cell, "poly", xg - lp / 2, ysw, xg + lp / 2, yp1 + 0.13)
        pad(xg, y_pad, ln, m1=False)
        # the output: n contact up to the p contact, down to its exit
        ys = licons(X(s, c2), yn0, ynn)
        y_lo = y_so - HC if out in bus_x else ys[0]
        box(cell, "li", X(s, c2) - HC, y_lo, X(s, c2) + HC, yp0 + wp / 2)
        if out in bus_x:
            m1_to_m2(X(s, c2), y_so)
            xb = bus_x[out]
            box(cell, "m2", min(X(s, c2), xb) - 0.25, y_so - TW / 2, max(X(s, c2), xb) + 0.25,
                y_so + TW / 2)
            ty[out] = [y_so]
    # ---- CROSS-COUPLING: each output's line from its node over to the other side's gate
    # contact; both lines of one length on m1, one a contact's pitch above the other
    for s in (-1, 1):
        out = side[s][1]
        yl = y_line[s]
        xg, xo = X(-s, g2), X(s, c2)
        box(cell, "li", xg - HC, min(yl, y_pad) - HC, xg + HC, max(yl, y_pad) + HC)
        cbox(cell, "mcon", xg, yl, 0.17)
        cbox(cell, "mcon", xo, yl, 0.17)
        box(cell, "m1", min(xg, xo) - 0.145, yl - 0.115, max(xg, xo) + 0.145, yl + 0.115)
    # ---- P ROW: XL | XXL | VDD | XPL | SOB | XRL | VDD a side, mirrored
    for s in (-1, 1):
        box(cell, "diff", X(s, c0 - EN), yp0, X(s, p_out), yp1)
        for u in (c0, c1p, c2, c3):
            licons(X(s, u), yp0, yp1)
        for u in (c1p, c3):                     # VDD up to the strap
            box(cell, "li", X(s, u) - HC, yp0 + wp / 2, X(s, u) + HC, y_vdd + HC)
            cbox(cell, "mcon", X(s, u), y_vdd, 0.17)
        for u, lg in ((g3, lx), (g4, lr)):      # reset gates up to the PREB bar
            box(cell, "poly", X(s, u) - lg / 2, yp0 - 0.13, X(s, u) + lg / 2, yb1)
        # PREB contacts at the bar's ends
        pad(X(s, u_pp), y_preb, 0.33)
        cbox(cell, "via1", X(s, u_pp), y_preb, 0.15)
        # well tie on the inner VDD contact's li
        tap_at(X(s, c1p), yt0, "n")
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
        for x, y in ((g["xbl"], yn), (W - g["xbl"], yn), (xm, yn), (BUS_VSS, yp)):
            if x == BUS_VSS:
                cbox(c, "via1", x, y, 0.15)
                cbox(c, "m1", x, y, 0.32, 0.26)
            cbox(c, "m2", x, y, 0.28, 0.37)
            cbox(c, "via2", x, y, 0.2)
            cbox(c, "m3", x, y, BW, 0.37)
    return c


BUS_VSS = 2.1     # the m3 VSS bus of each column, beside VDD's, away from both bitlines
YP, YN = -0.62, -1.30   # tie rows: substrate ties and VSS strap, well tie


# periphery rows, bottom up: the write driver above the sense amplifier, so that a bitline
# bus reaches no lower than the sense amplifiers' row on either column
ROWS = ["out_latch", "sense_amp", "write_driver", "precharge"]
SUPPLY = ("VDD", "VSS")
OWN = {"sense_amp": (sa_parts, sa_block), "precharge": (pre_parts, pre_block)}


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
    # two rows of one column gets a bus of its own beside the cells
    bus = {"d": {bl: g["xbl"], "VSS": BUS_VSS, "VDD": g["xm"], blb: W - g["xbl"]},
           "r": {rbl: g["xbl"], "VSS": BUS_VSS, "VDD": g["xm"], rblb: W - g["xbl"]}}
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
        k = 0
        for n in sorted(n for n, k in seen.items() if k > 1 and n not in bus[s]):
            if n in lanes:
                bus[s][n] = lanes[n]
            else:
                bus[s][n] = W + 0.6 + 0.7 * k
                k += 1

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

    def nets_of(devs, s):
        return {n: x for n, x in bus[s].items() if n in {d[k] for d in devs for k in (2, 3, 4)}}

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
                            bus_x={n: x for n, x in bus["d"].items() if n in dtr})
            widths.append(w)
            LY.prune_cell(c.cell_index(), -1)
    n_wl = len({r[2][2] for r in reps})      # the replica's word-line lines sit left of it
    pitch = round(max(max(widths) + 0.3, W + 0.5 * n_wl + 0.6), 1)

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
                             bus_x={n: x for n, x in bus[s].items() if n in tr}, width=pitch)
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
        for net, bx in bus[s].items():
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
