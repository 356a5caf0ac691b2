"""The model's block simulations at one corner, each its own deck; only `slice` is the read slice.

column   colpair as signoff gives it, alone: C_BL, C_BLB and C_RBL from a 10 uA discharge (as
         benches/cratio.sp), isolation open and closed (the sense node's share C_s is their
         difference), and the floating other bitline's fall over the discharged one's (couplings)
cells    the bit cell's and the replica cell's read current, DC, against the bitline's and the
         word line's voltage (schematics, spice/)
iso      the sense amplifier's isolation pfet: its conductance against the bitline's voltage,
         ISOB's and the sense node's lag, DC (schematic)
trip     the control's trip point: the RBL level where TRIP crosses half supply, DC (schematic)
timing   the read slice's periphery (its bench drivers, registers, control, decoder, replica_trim,
         row loads and the macro's loads) with colpair as its load, at each code: the control's
         RBL input is a late bench edge, so the loop does not close and no freeze is simulated;
         colpair's replica bitline (loaded by an idle control's trip inverters, as in cratio)
         falls under its own word lines. Kept from it: the word lines, the replica bitline and
         the bitlines' level before a read; never the data bitlines' differential
edge     the bit cell with both bitlines held at that level, under each code's and read's word
         line from timing: the read current through the word line's rise, low and high side
freeze   the control alone, its RBL input driven by each code's replica bitline from timing,
         ISOB loaded as in the read slice: the gates from RBL to the isolation
spread   bit cells and replica cells with the kit's mismatch on, one fixed seed, each its own
         instance: the read current's spread
offset   sense amplifiers with mismatch on, one fixed seed, each its own instance with the
         bitline load and out latch of benches/offset.sp, bisected in parallel on the input
slice    benches/read.sp itself, run as the model's own deck: the figure the model is held to
"""

import re

import numpy as np

from model.spice import SimError, figures, run, table

CODES = range(8)
LAGS = (0.01, 0.03, 0.06, 0.1, 0.15, 0.22)     # sense node above its bitline, V: the conductance's
                                               # tables (the lag at the freeze is 100-190 mV)


def colpair_row(bl="BL", blb="BLB", rbl="RBL", wl=None, rwl=("0", "0", "0", "0"), preb="PREB",
                isob="ISOB", sae="0", wen="0", din="0", q="Q", so="SO", sob="SOB"):
    wl = wl or ["0"] * 16
    return " ".join(["XCP", bl, blb, rbl, *wl, *rwl, preb, isob, sae, wen, din, q, so, sob, "VDD 0 colpair"])


def column(c):
    """C of BL, BLB and RBL, isolation open (iso = 0) and closed (iso = vdd), in fF; and k, the
    floating other bitline's fall over the discharged one's (the couplings between the sides)."""
    deck = f"""* model column: bitline capacitances
{c.includes()}
.param ib=0 ibb=0 ir=0 iso=0
Vdd VDD 0 {{vdd}}
Vpre PREB 0 PWL(0 0 0.5n 0 0.6n {{vdd}})
Viso ISOB 0 {{iso}}
{colpair_row()}
* the control's trip inverters load RBL in the macro: the control itself, idle
XCTL 0 0 0 RBL CPREB CWLEN CRWLEN CISOB CSAE CWEN VDD 0 control
Ib BL 0 PWL(0 0 1n 0 1.01n {{ib}})
Ibb BLB 0 PWL(0 0 1n 0 1.01n {{ibb}})
Ir RBL 0 PWL(0 0 1n 0 1.01n {{ir}})
.control
set num_threads=1
"""
    runs = [("open", "bl rbl", 0), ("open", "blb", 0), ("closed", "bl rbl", 1), ("closed", "blb", 1)]
    for state, nodes, closed in runs:
        deck += (f"alterparam ib = {10e-6 if 'bl' in nodes.split() else 0}\n"
                 f"alterparam ibb = {10e-6 if 'blb' in nodes.split() else 0}\n"
                 f"alterparam ir = {10e-6 if 'rbl' in nodes.split() else 0}\n"
                 f"alterparam iso = {c.vdd if closed else 0}\nreset\ntran 10p 9n 0 20p\n")
        for node in nodes.split():
            lo, hi = (0.05, 0.8) if node == "rbl" else (0.05, 0.35)
            deck += (f"meas tran t1 when v({node})={c.vdd - lo:.4f} fall=1\n"
                     f"meas tran t2 when v({node})={c.vdd - hi:.4f} fall=1\n"
                     f"let cf = 1e15*10e-6*(t2-t1)/{hi - lo:.3f}\n"
                     f"echo \"c_{node}_{state} = $&cf\"\n")
            if node != "rbl":
                # the other bitline, left floating, follows through the couplings
                other = "blb" if node == "bl" else "bl"
                deck += (f"meas tran o1 find v({other}) at=t1\nmeas tran o2 find v({other}) at=t2\n"
                         f"let k = (o1-o2)/{hi - lo:.3f}\necho \"k_{node}_{state} = $&k\"\n")
        deck += "destroy all\n"
    deck += ".endc\n.end\n"
    log = run(c, "column", deck)
    want = ["c_bl_open", "c_rbl_open", "c_blb_open", "c_bl_closed", "c_rbl_closed", "c_blb_closed",
            "k_bl_open", "k_blb_open", "k_bl_closed", "k_blb_closed"]
    return figures(log, want, "column")


def cells(c):
    """DC tables against the bitline's voltage and a gate's, from the leaves' schematics (colpair's
    extraction holds the same devices; a DC sweep of all of it is slow): the bit cell's read
    current on its low side and the current into its high side (word line; both bitlines at the
    swept level), the replica cell's (its word line), the isolation pfet's conductance I / u
    (ISOB) with its sense node u above the bitline, one table for each u in LAGS; and the trip
    point, the RBL level where the control's TRIP crosses half supply."""
    v = c.vdd
    sweep = f"dc VB {v - 1.2:.3f} {v + 0.12:.3f} 0.02 VG 0 {v:.3f} 0.05"
    deck = f"""* model cells: read currents, DC
{c.includes()}
Vdd VDD 0 {{vdd}}
VB B 0 {{vdd}}
VG G 0 0
VMB B BC 0
VMH B BH 0
XBC BC BH G VDD 0 bitcell
.nodeset v(xbc.q)=0 v(xbc.qb)={{vdd}}
VMR B RC 0
XRC RC VDD G VDD VDD 0 replica_cell
.control
set num_threads=1
{sweep}
wrdata cells.txt v(b) v(g) i(vmb) i(vmr) i(vmh)
.endc
.end
"""
    run(c, "cells", deck)
    deck = f"""* model iso: the isolation's conductance, DC
{c.includes()}
Vdd VDD 0 {{vdd}}
VB B 0 {{vdd}}
VG G 0 0
* the sense node held dso above the bitline (it lags a falling one), the other side's both at vdd,
* the latch off
.param dso=0.02
ESO SOX 0 B 0 1
VSO SOX SO {{-dso}}
XSA B VDD G 0 SO VDD VDD 0 sense_amp
XOL SO VDD 0 Q VDD 0 out_latch
.control
set num_threads=1
""" + "".join(f"alterparam dso = {u}\nreset\n{sweep}\nwrdata iso{j}.txt v(b) v(g) i(vso)\ndestroy all\n"
              for j, u in enumerate(LAGS)) + ".endc\n.end\n"
    run(c, "iso", deck)
    deck = f"""* model trip: the control's trip inverter, idle, its RBL input swept
{c.includes()}
Vdd VDD 0 {{vdd}}
VRT RT 0 {{vdd}}
XCT 0 0 0 RT CP CW CR CI CS CN VDD 0 control
.control
set num_threads=1
dc VRT 0 {v:.3f} 0.002
meas dc vtrip when v(xct.trip)={v / 2:.4f} fall=1
echo "v_trip = $&vtrip"
.endc
.end
"""
    vtrip = figures(run(c, "trip", deck), ["v_trip"], "trip")["v_trip"]
    _, cols = table(c.dir / "cells.txt", 5)
    x, y, ib, ir, ih = cols.T
    # a source's current flows from + to - through it: into the cell for VMB, VMR and VMH; for
    # VSO, into the sense node, which it leaves through the isolation pfet to the bitline
    iso = []
    for j, u in enumerate(LAGS):
        _, cols = table(c.dir / f"iso{j}.txt", 3)
        iso.append(grid(cols[:, 0], cols[:, 1], cols[:, 2] / u, f"iso{j}"))
    return {"cell": grid(x, y, ib, "cell"), "cell_hi": grid(x, y, ih, "cell_hi"),
            "replica": grid(x, y, ir, "replica"), "iso": (LAGS, iso), "v_trip": vtrip}


def grid(x, y, z, name):
    """A 2-D DC sweep (x inner, y outer) as axes and a matrix z[y, x]."""
    xs, ys = np.unique(np.round(x, 6)), np.unique(np.round(y, 6))
    if len(xs) * len(ys) != len(z) or len(xs) < 3 or len(ys) < 3:
        raise SimError(f"{name}: {len(z)} points do not form a {len(xs)} x {len(ys)} sweep")
    return xs, ys, z.reshape(len(ys), len(xs))


def slice_stimulus(c):
    """read.sp up to its .control, read_slice.inc inlined, $ROOT resolved (shared by timing)."""
    deck = (c.root / "benches" / "read.sp").read_text()
    inc = (c.root / "benches" / "read_slice.inc").read_text()
    head = deck.split("\n.control", 1)
    if len(head) != 2:
        raise SimError("benches/read.sp has no .control section")
    text = head[0].replace(".include $ROOT/benches/read_slice.inc", inc)
    return text.replace("$ROOT", str(c.root))


def timing(c, tstop=10.5e-9):
    """The periphery at each code: word lines, replica word lines, colpair's replica bitline."""
    text = slice_stimulus(c)
    for old, new in ((r"^(XCTL CLK CSQ WEQ )RBL ", r"\1RBLX "), (r"^(XCP BL0 BLB0 )RBL ", r"\1RBLC ")):
        text, n = re.subn(old, new, text, flags=re.M)
        if n != 1:
            raise SimError(f"benches/read_slice.inc: no single line '{old}' to split RBL on")
    v = c.vdd
    deck = f"""* model timing: the read slice's periphery, loop open
{c.includes()}
{text.split(chr(10), 1)[1]}
* the control's RBL input falls 2.36 ns after each clock edge, after the replica at every code
VRBLX RBLX 0 PWL(0 {v} 4.4n {v} 4.5n 0 6.2n 0 6.3n {v} 9.4n {v} 9.5n 0 11.2n 0 11.3n {v})
XCTLL 0 0 0 RBLC LPREB LWLEN LRWLEN LISOB LSAE LWEN VDD 0 control
.control
set num_threads=1
"""
    for k in CODES:
        deck += (f"alterparam trim_code = {k}\nreset\ntran 5p {tstop:.4g} 0 10p\n"
                 f"wrdata timing{k}.txt v(clk) v(rwl0) v(rwl1) v(rwl2) v(rwl4) v(wl0) v(wl1) "
                 f"v(rblc) v(bl0) v(blb0)\ndestroy all\n")
    deck += ".endc\n.end\n"
    run(c, "timing", deck)
    names = ["clk", "rwl0", "rwl1", "rwl2", "rwl4", "wl0", "wl1", "rbl", "bl", "blb"]
    out = {}
    for k in CODES:
        t, cols = table(c.dir / f"timing{k}.txt", len(names))
        out[k] = {"t": t, **{n: cols[:, i] for i, n in enumerate(names)}}
    return out


def isob_load(c):
    """colpair's own capacitance on ISOB in the netlist (the extraction's wire), in F."""
    total = 0.0
    for line in c.netlist.read_text().splitlines():
        f = line.split()
        if len(f) == 4 and f[0][0] in "cC" and "ISOB" in (f[1], f[2]):
            total += float(f[3].lower().replace("f", "e-15").replace("p", "e-12"))
    return total


def freeze(c, waves):
    """ISOB against time for each code, the control driven by that code's replica bitline."""
    cw = isob_load(c)
    deck = f"""* model freeze: RBL to ISOB through the control, each code's replica bitline
{c.includes()}
Vdd VDD 0 {{vdd}}
"""
    for k in CODES:
        t, r = decimate(waves[k]["t"], waves[k]["rbl"], 0.004)
        pwl = " ".join(f"{a:.5e} {b:.5f}" for a, b in zip(t, r))
        deck += f"""VR{k} R{k} 0 PWL({pwl})
XC{k} 0 0 0 R{k} P{k} W{k} RW{k} I{k} S{k} WN{k} VDD 0 control
* ISOB's load as in the read slice: the other 15 sense amplifiers' isolation pfets (60 um) and
* colpair's two (data and dummy, 2 x 2.0 um each), the 8 fF wire estimate, colpair's own wire
* in the netlist ({cw * 1e15:.2f} fF)
XL{k} VDD I{k} VDD VDD sky130_fd_pr__pfet_01v8 w=68.0 l=0.15 ad=0 as=0 pd=0 ps=0
CL{k} I{k} 0 {8e-15 + cw:.4e}
"""
    tstop = waves[0]["t"][-1]
    deck += f""".control
set num_threads=1
tran 5p {tstop:.4g} 0 10p
wrdata freeze.txt {' '.join(f'v(i{k})' for k in CODES)}
.endc
.end
"""
    run(c, "freeze", deck)
    t, cols = table(c.dir / "freeze.txt", len(CODES))
    return {k: (t, cols[:, k]) for k in CODES}


def decimate(t, v, dv):
    """A PWL of V(t) with a point wherever V moved by DV since the last one, and its ends."""
    keep = [0]
    for i in range(1, len(t) - 1):
        if abs(v[i] - v[keep[-1]]) >= dv or t[i] - t[keep[-1]] > 0.2e-9:
            keep.append(i)
    keep.append(len(t) - 1)
    return t[keep], v[keep]


def spread(c, n=24, seed=11):
    """Read current of N bit cells and N replica cells with mismatch, bitline at vdd - 0.1 V."""
    hdr = c.mismatch_header(seed)
    deck = f"""* model spread: cells' read current with the kit's mismatch on, seed {seed}
{c.includes(hdr)}
Vdd VDD 0 {{vdd}}
VBLV BLV 0 {{vdd - 0.1}}
"""
    for i in range(n):
        deck += (f"VB{i} BLV B{i} 0\nXB{i} B{i} VDD VDD VDD 0 bitcell\n"
                 f".nodeset v(xb{i}.q)=0 v(xb{i}.qb)={{vdd}}\n"
                 f"VR{i} BLV R{i} 0\nXR{i} R{i} VDD VDD VDD VDD 0 replica_cell\n")
    deck += ".control\nset num_threads=1\nop\n"
    for i in range(n):
        deck += f"let ib = i(vb{i})\necho \"ib{i} = $&ib\"\nlet ir = i(vr{i})\necho \"ir{i} = $&ir\"\n"
    deck += ".endc\n.end\n"
    f = figures(run(c, "spread", deck), [f"ib{i}" for i in range(n)] + [f"ir{i}" for i in range(n)],
                "spread")
    ib = np.array([f[f"ib{i}"] for i in range(n)])
    ir = np.array([f[f"ir{i}"] for i in range(n)])
    if np.any(ib <= 0) or np.any(ir <= 0):
        raise SimError("spread: a cell's read current is not positive (a cell flipped or is not read)")
    return ib, ir


def offset(c, n=12, seed=21, steps=11, span=0.08):
    """Input offset of N sense amplifiers with mismatch, each bisected in the same transient runs."""
    hdr = c.mismatch_header(seed)
    deck = f"""* model offset: sense amplifiers with the kit's mismatch on, seed {seed}; benches/offset.sp's
* stimulus (bitlines from vdd to vdd - 0.1 V +- vd/2 through 2 kohm and 35 fF, ISOB then SAE
* through bench inverters), each amplifier with its own vd
{c.includes(hdr)}
.param tbl=0.4n tsense=1.6n vcm={{vdd-0.1}}
Vdd VDD 0 {{vdd}}
Vdb VDB 0 {{vdd}}
Vtrip TRIPB 0 PWL(0 {{vdd}} {{tsense}} {{vdd}} {{tsense+0.1n}} 0)
XPD1 ISOB TRIPB VDB VDB sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XND1 ISOB TRIPB 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2 SAEN ISOB  VDB VDB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 SAEN ISOB  0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 SAE  SAEN  VDB VDB sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XND3 SAE  SAEN  0   0   sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Ciso ISOB 0 60f
Csae SAE  0 100f
.options noinit
"""
    for i in range(n):
        deck += f""".param vd{i}=0
Vbl{i} BLS{i} 0 PWL(0 {{vdd}} {{tbl}} {{vdd}} {{tbl+0.1n}} {{vcm+vd{i}/2}})
Vblb{i} BLBS{i} 0 PWL(0 {{vdd}} {{tbl}} {{vdd}} {{tbl+0.1n}} {{vcm-vd{i}/2}})
Rbl{i} BLS{i} BL{i} 2k
Rblb{i} BLBS{i} BLB{i} 2k
Cbl{i} BL{i} 0 35f
Cblb{i} BLB{i} 0 35f
Xsa{i} BL{i} BLB{i} ISOB SAE SO{i} SOB{i} VDD 0 sense_amp
Xol{i} SO{i} SOB{i} SAE Q{i} VDD 0 out_latch
Cq{i} Q{i} 0 10f
.ic v(xol{i}.qi)=0 v(xol{i}.qbi)={{vdd}}
"""
    # every loop vector is made before the first analysis, so it lives in the const plot
    deck += ".control\nset num_threads=1\nlet nl = 0\nlet d = 0\nlet ok = 0\nlet vos = 0\n"
    for i in range(n):
        deck += f"let lo{i} = {-span}\nlet hi{i} = {span}\nlet m{i} = 0\nlet dlo{i} = 0\nlet dhi{i} = 0\n"
    # the decisions at both ends first: each must read 0 at -span and 1 at +span
    for side, val in (("dlo", -span), ("dhi", span)):
        deck += "".join(f"alterparam vd{i} = {val}\n" for i in range(n))
        deck += "reset\ntran 5p 2.4n 0 10p\nlet nl = length(time) - 1\n"
        deck += "".join(f"let {side}{i} = v(so{i})[nl] gt v(sob{i})[nl]\n" for i in range(n))
        deck += "destroy all\n"
    for _ in range(steps):
        for i in range(n):
            deck += f"let m{i} = (lo{i} + hi{i}) / 2\nalterparam vd{i} = $&m{i}\n"
        deck += "reset\ntran 5p 2.4n 0 10p\nlet nl = length(time) - 1\n"
        for i in range(n):
            deck += (f"let d = v(so{i})[nl] gt v(sob{i})[nl]\nif d = dlo{i}\n  let lo{i} = m{i}\n"
                     f"else\n  let hi{i} = m{i}\nend\n")
        deck += "destroy all\n"
    for i in range(n):
        deck += (f"let ok = dhi{i} - dlo{i}\necho \"flips{i} = $&ok\"\n"
                 f"let vos = 1000 * (lo{i} + hi{i}) / 2\necho \"vos{i} = $&vos\"\n")
    deck += ".endc\n.end\n"
    f = figures(run(c, "offset", deck), [f"vos{i}" for i in range(n)] + [f"flips{i}" for i in range(n)],
                "offset")
    bad = [i for i in range(n) if f[f"flips{i}"] != 1]
    if bad:
        raise SimError(f"offset: amplifier(s) {bad} did not read 0 at {-span * 1e3:.0f} mV and 1 at "
                       f"+{span * 1e3:.0f} mV: no offset found in the bracket")
    return np.array([f[f"vos{i}"] for i in range(n)])


def read_slice(c):
    """benches/read.sp at the corner's code (trim/codes.sp), through the same header and netlist."""
    deck = (c.root / "benches" / "read.sp").read_text().replace("$ROOT", str(c.root))
    title, body = deck.split("\n", 1)
    log = run(c, "slice", f"{title}\n{c.includes()}{body}")
    return figures(log, ["dv_sae_mv", "dv_sa_mv", "reads_correct"], "slice")


def code_of(c):
    """The corner's trim code from trim/codes.sp's table (`corner_index == i ? code : ...`)."""
    text = (c.root / "trim" / "codes.sp").read_text()
    m = re.search(r"^\.param\s+trim_code\s*=\s*\{(.*)\}\s*$", text, re.M)
    if not m:
        raise SimError("trim/codes.sp: no '.param trim_code = {...}' line")
    pairs = dict(re.findall(r"corner_index\s*==\s*(\d+)\s*\?\s*(\d+)", m.group(1)))
    last = re.search(r":\s*(\d+)\s*$", m.group(1))
    code = pairs.get(str(c.index), last.group(1) if last else None)
    if code is None or not 0 <= int(code) <= 7:
        raise SimError(f"trim/codes.sp: no code 0..7 for corner_index {c.index}")
    return int(code)


def edge(c, waves, reads):
    """The cell's current on both bitlines, held at V0, under each (code, read)'s word line.

    READS maps (code, read) to (word line name, V0). Returns (t, i_low, i_high) for each, the
    currents out of the low side's bitline and out of the high side's (negative: into it)."""
    deck = f"""* model edge: the bit cell's read current under the word line's edge
{c.includes()}
Vdd VDD 0 {{vdd}}
"""
    keys = sorted(reads)
    for j, (k, r) in enumerate(keys):
        wl, v0 = reads[(k, r)]
        t, w = decimate(waves[k]["t"], waves[k][wl], 0.005)
        pwl = " ".join(f"{a:.5e} {b:.5f}" for a, b in zip(t, w))
        deck += f"""VW{j} W{j} 0 PWL({pwl})
VL{j} L{j} 0 {v0:.5f}
VH{j} H{j} 0 {v0:.5f}
XE{j} L{j} H{j} W{j} VDD 0 bitcell
.ic v(xe{j}.q)=0 v(xe{j}.qb)={{vdd}}
"""
    tstop = waves[0]["t"][-1]
    deck += f""".control
set num_threads=1
tran 2p {tstop:.4g} 0 5p
wrdata edge.txt {' '.join(f'i(vl{j}) i(vh{j})' for j in range(len(keys)))}
.endc
.end
"""
    run(c, "edge", deck)
    t, cols = table(c.dir / "edge.txt", 2 * len(keys))
    # a source's current flows from + to - through it; the bitline is its + node: out of it is -i
    return {key: (t, -cols[:, 2 * j], -cols[:, 2 * j + 1]) for j, key in enumerate(keys)}
