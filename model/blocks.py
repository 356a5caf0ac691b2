"""The model's block simulations at one corner, each its own deck; only `read_slice` is the read slice.

column   colpair as signoff gives it, alone: C_BL, C_BLB and C_RBL from a 10 uA discharge (as
         benches/cratio.sp), and the floating other bitline's fall over the discharged one's (the
         coupling between the sides)
cells    the bit cell's and the replica cell's read current, DC, against the bitline's and the
         word line's voltage, and the control's trip point, the RBL level where TRIPS switches
         (schematics, spice/)
timing   the read slice's periphery (benches/read_slice.inc: its bench drivers, registers, control,
         decoder, replica_trim, row loads and the macro's loads) with colpair as its load, at the
         corner's code, under the model's own write and read (STIMULUS), the loop open: the control's
         RBL input is a late bench edge, so no trip, SAE or kill is simulated. Kept from it: the
         clock and registered CS and WE, the replica and data word lines' rise and the bitlines'
         level before the read; never the data bitlines' differential
replica  colpair alone under each code's replica word lines from timing (the groups the code
         fires) and the precharge from timing, RBL loaded by the control's trip inverter: the
         replica bitline's discharge by n = 8 - code cells
fire     the control alone, clocked by timing's CLK, CS and WE, its RBL input driven by each
         code's replica bitline, SAE loaded as in the read slice: TRIPS, SAN and the SAE driver
edge     the bit cell with both bitlines held at their level before the read, under the word line
         from timing, one cell for each of the read bench's two rows: the read current through the
         word line's rise, low and high side
kick     the sense amplifier with its bitlines held apart by a set of differentials, fired by
         fire's SAE: the charge its input pair draws from each bitline before SAE is up
offset   sense amplifiers with the kit's mismatch on, one fixed seed, each its own instance on
         its column's bitline capacitance, bisected in parallel on the bitline differential
slice    benches/read.sp itself, run as the model's own deck: the figure the model is held to

timing, replica, fire, edge and kick take a header (signoff's, or a copy with the kit's mismatch on
and a fixed seed) and a tag for their files, so the same decks give the twenty seeded dies.
"""

import re

import numpy as np

from model.spice import SimError, figures, run, table

CODES = range(8)
# the model's stimulus (STIMULUS): at 200 MHz, a write of row 1 on CLK's rise at 2 ns, its read at
# 7 ns, as the read bench's read straight after a write. Its
# timing serves both of the read bench's cells: READS maps a read to (falling bitline, other):
# read 1, row 0 holding a 1 (BLB falls); read 2, row 1 holding a 0 (BL falls)
READS = {1: ("blb", "bl"), 2: ("bl", "blb")}
EDGE = 7e-9             # the clock edge the model follows
T_WIN = 6.8e-9          # replica, fire, edge and kick start here: the write is over, CLK is low
# timing's RBL input falls this long after the write's clock edge (its word line then stays up longer
# than the write's own trip at every corner) and is back up 1.2 ns later, so the reset and the
# precharge are over 1.8 ns before the read's edge; it falls T_LATE after the read's edge, after
# every code's trip
T_WRITE = 2.0e-9
T_LATE = 2.6e-9
T_STOP = EDGE + T_LATE  # the word lines stay up until then
# the largest time step, nominal and seeded dies alike: the read slice's figure moved 9 to 15 mV
# from 20 ps to 10 ps and under 1 mV from 10 ps to 5 ps (tt, schematic), and a seeded die taken
# at 20 ps against the nominal die at 20 ps was up to 19 mV off the same die at 10 ps
TMAX = 10e-12
KICK_DV = (0.0, 0.1, 0.2, 0.35, 0.5, 0.7)   # bitlines held this far apart in kick, V


def colpair_row(name="XCP", bl="BL", blb="BLB", rbl="RBL", wl=None, rwl=("0", "0", "0", "0"),
                preb="PREB", sae="0", wen="0", din="0", q="Q", so="SO", sob="SOB"):
    wl = wl or ["0"] * 16
    return " ".join([name, bl, blb, rbl, *wl, *rwl, preb, sae, wen, din, q, so, sob, "VDD 0 colpair"])


def pwl(t, v, dv=0.02, t0=0.0):
    """A PWL source's list from a waveform, decimated (see decimate), its time moved back by T0."""
    t, v = decimate(t, v, dv)
    keep = t >= t0
    t, v = t[keep] - t0, v[keep]
    return "PWL(" + " ".join(f"{a:.5e} {b:.5f}" for a, b in zip(t, v)) + ")"


def decimate(t, v, dv):
    """A PWL of V(t) with a point wherever V moved by DV since the last one, and its ends."""
    keep = [0]
    for i in range(1, len(t) - 1):
        if abs(v[i] - v[keep[-1]]) >= dv or t[i] - t[keep[-1]] > 1e-9:
            keep.append(i)
    keep.append(len(t) - 1)
    return np.asarray(t)[keep], np.asarray(v)[keep]


def column(c):
    """C of BL, BLB and RBL in fF; k, the floating other bitline's fall over the discharged one's."""
    deck = f"""* model column: bitline capacitances
{c.includes()}
.param ib=0 ibb=0 ir=0
Vdd VDD 0 {{vdd}}
Vpre PREB 0 PWL(0 0 0.5n 0 0.6n {{vdd}})
{colpair_row()}
* the control's trip inverter loads RBL in the macro: the control itself, idle
XCTL 0 0 0 RBL CPREB CACCD CRWLEN CKILL CSAE CWEN VDD 0 control
Ib BL 0 PWL(0 0 1n 0 1.01n {{ib}})
Ibb BLB 0 PWL(0 0 1n 0 1.01n {{ibb}})
Ir RBL 0 PWL(0 0 1n 0 1.01n {{ir}})
.control
set num_threads=1
"""
    for nodes in ("bl rbl", "blb"):
        on = nodes.split()
        deck += (f"alterparam ib = {10e-6 if 'bl' in on else 0}\n"
                 f"alterparam ibb = {10e-6 if 'blb' in on else 0}\n"
                 f"alterparam ir = {10e-6 if 'rbl' in on else 0}\nreset\ntran 10p 9n 0 20p\n")
        for node in on:
            # the read's swing: a bitline falls ~0.45 V before SAE, RBL to the trip point
            lo, hi = (0.05, 0.8) if node == "rbl" else (0.02, 0.45)
            deck += (f"meas tran t1 when v({node})={c.vdd - lo:.4f} fall=1\n"
                     f"meas tran t2 when v({node})={c.vdd - hi:.4f} fall=1\n"
                     f"let cf = 1e15*10e-6*(t2-t1)/{hi - lo:.3f}\n"
                     f"echo \"c_{node} = $&cf\"\n")
            if node != "rbl":
                other = "blb" if node == "bl" else "bl"
                deck += (f"meas tran o1 find v({other}) at=t1\nmeas tran o2 find v({other}) at=t2\n"
                         f"let k = (o1-o2)/{hi - lo:.3f}\necho \"k_{node} = $&k\"\n")
        deck += "destroy all\n"
    deck += ".endc\n.end\n"
    log = run(c, "column", deck)
    return figures(log, ["c_bl", "c_blb", "c_rbl", "k_bl", "k_blb"], "column")


def cells(c):
    """DC tables against the bitline's voltage and the word line's: the bit cell's read current on
    its low side and the current into its high side (both bitlines at the swept level), the replica
    cell's; and the trip point, the RBL level where the control's TRIPS crosses half supply."""
    v = c.vdd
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
dc VB {v - 1.2:.3f} {v + 0.2:.3f} 0.02 VG 0 {v:.3f} 0.05
wrdata cells.txt v(b) v(g) i(vmb) i(vmr) i(vmh)
.endc
.end
"""
    run(c, "cells", deck)
    deck = f"""* model trip: the control's trip inverter, idle, its RBL input swept
{c.includes()}
Vdd VDD 0 {{vdd}}
VRT RT 0 {{vdd}}
XCT 0 0 0 RT CP CA CR CK CS CN VDD 0 control
.control
set num_threads=1
dc VRT {v / 4:.3f} {3 * v / 4:.3f} 0.002
meas dc vtrip when v(xct.trips)={v / 2:.4f} fall=1
echo "v_trip = $&vtrip"
.endc
.end
"""
    vtrip = figures(run(c, "trip", deck), ["v_trip"], "trip")["v_trip"]
    _, cols = table(c.dir / "cells.txt", 5)
    x, y, ib, ir, ih = cols.T
    # a source's current flows from + to - through it: into the cell for VMB, VMR and VMH
    return {"cell": grid(x, y, ib, "cell"), "cell_hi": grid(x, y, ih, "cell_hi"),
            "replica": grid(x, y, ir, "replica"), "v_trip": vtrip}


def grid(x, y, z, name):
    """A 2-D DC sweep (x inner, y outer) as axes and a matrix z[y, x]."""
    xs, ys = np.unique(np.round(x, 6)), np.unique(np.round(y, 6))
    if len(xs) * len(ys) != len(z) or len(xs) < 3 or len(ys) < 3:
        raise SimError(f"{name}: {len(z)} points do not form a {len(xs)} x {len(ys)} sweep")
    return xs, ys, z.reshape(len(ys), len(xs))


STIMULUS = """* the model's stimulus, in benches/read_stim.inc's form: row 1 written with a 0 on CLK's rise at
* 2 ns (the word line's load sees the cell the read bench wrote), then read on its rise at 7 ns
.param t0 = {trim_code - 2*floor(trim_code/2)}
.param t1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param t2 = {floor(trim_code/4)}
VCLK CLK_n 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 4.45n 0 4.55n {vdd} 6.95n {vdd} 7.05n 0 9.45n 0 9.55n {vdd})
VCS CS_n 0 0
VWE WE_n 0 PWL(0 0 4.45n 0 4.55n {vdd})
VA0 A0_n 0 0
VA1 A1_n 0 {vdd}
VA2 A2_n 0 {vdd}
VA3 A3_n 0 {vdd}
VT0 T0_n 0 {vdd*(1-t0)}
VT1 T1_n 0 {vdd*(1-t1)}
VT2 T2_n 0 {vdd*(1-t2)}
VD0 D0_n 0 {vdd}
XBD0 D0_n D0 VB benchinv
.ic v(xctl.acc)=0 v(xctl.accb)={vdd}
"""


def timing(c, code, header=None, tag="", tmax=TMAX):
    """The periphery at CODE, loop open: CLK, CSQ, WEQ, replica and data word lines, bitlines."""
    text = (c.root / "benches" / "read_slice.inc").read_text().replace("$ROOT", str(c.root))
    for old, new in ((r"^(XCTL CLK CSQ WEQ )RBL ", r"\1RBLX "), (r"^(XCP BL0 BLB0 )RBL ", r"\1RBLC ")):
        text, n = re.subn(old, new, text, flags=re.M)
        if n != 1:
            raise SimError(f"benches/read_slice.inc: no single line '{old}' to split RBL on")
    v = c.vdd
    w0, r0 = 2e-9 + T_WRITE, EDGE + T_LATE
    late = (f"{w0:.4e} {v} {w0 + 0.1e-9:.4e} 0 {w0 + 1.2e-9:.4e} 0 {w0 + 1.3e-9:.4e} {v} "
            f"{r0:.4e} {v} {r0 + 0.1e-9:.4e} 0")
    names = ["clk", "csq", "weq", "rwl0", "rwl1", "rwl2", "rwl4", "wl1", "rblc", "bl0", "blb0", "preb"]
    vec = " ".join(f"v({n})" for n in names)
    deck = f"""* model timing: the read slice's periphery, loop open, code {code}
{c.includes(header)}
.param trim_code = {code}
{text}
{STIMULUS}
* the control's RBL input: a late bench edge in each cycle, after the replica's trip
VRBLX RBLX 0 PWL(0 {v} {late})
XCTLL 0 0 0 RBLC LPREB LACCD LRWLEN LKILL LSAE LWEN VDD 0 control
.control
set num_threads=1
save {vec}
tran 5p {T_STOP:.4g} 0 {tmax:.3g}
wrdata timing{tag}.txt {vec}
.endc
.end
"""
    run(c, f"timing{tag}", deck)
    t, cols = table(c.dir / f"timing{tag}.txt", len(names))
    names = ["clk", "csq", "weq", "rwl0", "rwl1", "rwl2", "rwl4", "wl", "rbl", "bl", "blb", "preb"]
    return {"t": t, "code": code, **{n: cols[:, i] for i, n in enumerate(names)}}


def groups(code):
    """The replica groups that CODE fires: RWL0 always; RWL1, RWL2, RWL4 where its bit is 0."""
    return {0: 1, 1: 1 - (code & 1), 2: 1 - ((code >> 1) & 1), 4: 1 - ((code >> 2) & 1)}


def replica(c, w, header=None, tag="", tmax=TMAX, codes=CODES):
    """colpair's replica bitline under the replica word lines of each of CODES: {code: (t, v_rbl)}.

    A group that timing's code fires drives its line with its own waveform; one it does not fire
    is driven with RWL0's (the group drivers are sized so that the lines rise alike)."""
    fired = groups(w["code"])
    rwl = {g: w[f"rwl{g}"] if fired[g] else w["rwl0"] for g in (0, 1, 2, 4)}
    deck = f"""* model replica: colpair's replica bitline under each code's word lines
{c.includes(header)}
.param s1=1 s2=1 s4=1
Vdd VDD 0 {{vdd}}
VPRE PREB 0 {pwl(w['t'], w['preb'], t0=T_WIN)}
"""
    for g in (0, 1, 2, 4):
        t, v = decimate(w["t"], rwl[g], 0.02)
        keep = t >= T_WIN
        scale = "" if g == 0 else f"s{g}*"
        pts = " ".join(f"{a - T_WIN:.5e} {{{scale}{b:.5f}}}" for a, b in zip(t[keep], v[keep]))
        deck += f"VRWL{g} RWL{g} 0 PWL({pts})\n"
    deck += f"""{colpair_row(rwl=("RWL0", "RWL1", "RWL2", "RWL4"))}
* the control's trip inverter on RBL, as in the read slice: the control, idle
XCTL 0 0 0 RBL CPREB CACCD CRWLEN CKILL CSAE CWEN VDD 0 control
.control
set num_threads=1
"""
    for k in codes:
        sel = groups(k)
        deck += (f"alterparam s1 = {sel[1]}\nalterparam s2 = {sel[2]}\nalterparam s4 = {sel[4]}\n"
                 f"save v(rbl)\nreset\ntran 5p {T_STOP - T_WIN:.4g} 0 {tmax:.3g}\nwrdata replica{tag}_{k}.txt v(rbl)\n"
                 "destroy all\n")
    deck += ".endc\n.end\n"
    run(c, f"replica{tag}", deck)
    out = {}
    for k in codes:
        t, cols = table(c.dir / f"replica{tag}_{k}.txt", 1)
        out[k] = (t + T_WIN, cols[:, 0])
    return out


def netlist_cap(c, net):
    """colpair's own capacitance on NET in the netlist (the extraction's wire), in F."""
    total = 0.0
    for line in c.netlist.read_text().splitlines():
        f = line.split()
        if len(f) == 4 and f[0][0] in "cC" and net in (f[1], f[2]):
            total += float(f[3].lower().replace("f", "e-15").replace("p", "e-12"))
    return total


CONTROL_NETS = ("PREB", "ACCD", "RWLEN", "KILL", "SAE")


def slice_loads(c):
    """The read slice's load devices and wire estimates on the control's outputs (the lines of
    benches/read_slice.inc named XL... or CW... on PREB, ACCD, RWLEN, KILL or SAE), so that the fire
    block follows the slice's loads as they are sized."""
    text = (c.root / "benches" / "read_slice.inc").read_text()
    lines = [l for l in text.splitlines() if re.match(r"^(XL|CW)\S*\s", l)
             and set(l.split()[1:3]) & set(CONTROL_NETS)]
    if not any("SAE" in l.split()[1:3] for l in lines):
        raise SimError("benches/read_slice.inc: no XL... or CW... load line on SAE")
    return lines


def fire(c, w, rbl, header=None, tag="", tmax=TMAX, codes=CODES):
    """SAE against time for each of CODES: {code: (t, v_sae)}, the control clocked as in timing."""
    cw = netlist_cap(c, "SAE")
    loads = slice_loads(c)
    deck = f"""* model fire: the control from RBL to SAE, each code's replica bitline
{c.includes(header)}
Vdd VDD 0 {{vdd}}
VCLK CLK 0 {pwl(w['t'], w['clk'], t0=T_WIN)}
VCS CSQ 0 {pwl(w['t'], w['csq'], t0=T_WIN)}
VWE WEQ 0 {pwl(w['t'], w['weq'], t0=T_WIN)}
"""
    for k in codes:
        t, r = rbl[k]
        deck += f"""VR{k} R{k} 0 {pwl(t, r, t0=T_WIN)}
XC{k} CLK CSQ WEQ R{k} PREB{k} ACCD{k} RWLEN{k} KILL{k} SAE{k} WEN{k} VDD 0 control
* SAE's load as in the read slice: colpair's amplifier (its bitlines at the precharge level) and
* its own wire in the netlist ({cw * 1e15:.2f} fF), and the slice's loads on the control's outputs
XSA{k} VDD VDD SAE{k} PREB{k} SO{k} SOB{k} VDD 0 sense_amp
XOL{k} SO{k} SOB{k} Q{k} VDD 0 out_latch
CCP{k} SAE{k} 0 {max(cw, 1e-18):.4e}
.ic v(xc{k}.acc)=0 v(xc{k}.accb)={{vdd}}
"""
        for line in loads:
            f = line.split()
            f[0] += f"_{k}"
            f[1:3] = [x + str(k) if x in CONTROL_NETS else x for x in f[1:3]]
            if f[0][0] in "xX":
                f[3:5] = [x + str(k) if x in CONTROL_NETS else x for x in f[3:5]]
            deck += " ".join(f) + "\n"
    deck += f""".control
set num_threads=1
save {' '.join(f'v(sae{k})' for k in codes)}
tran 5p {T_STOP - T_WIN:.4g} 0 {tmax:.3g}
wrdata fire{tag}.txt {' '.join(f'v(sae{k})' for k in codes)}
.endc
.end
"""
    run(c, f"fire{tag}", deck)
    t, cols = table(c.dir / f"fire{tag}.txt", len(codes))
    return {k: (t + T_WIN, cols[:, j]) for j, k in enumerate(codes)}


def edge(c, w, levels, header=None, tag="", tmax=TMAX):
    """The cell's current on both bitlines, held at V0, under each read's word line.

    LEVELS maps a read to V0. Returns {read: (t, i_low, i_high)}, the currents out of the low
    side's bitline and out of the high side's (negative: into it)."""
    deck = f"""* model edge: the bit cell's read current under the word line's edge
{c.includes(header)}
Vdd VDD 0 {{vdd}}
"""
    keys = sorted(levels)
    deck += f"VW W 0 {pwl(w['t'], w['wl'], 0.01, T_WIN)}\n"
    for j, r in enumerate(keys):
        deck += f"""
VL{j} L{j} 0 {levels[r]:.5f}
VH{j} H{j} 0 {levels[r]:.5f}
XE{j} L{j} H{j} W VDD 0 bitcell
.ic v(xe{j}.q)=0 v(xe{j}.qb)={{vdd}}
"""
    deck += f""".control
set num_threads=1
tran 2p {T_STOP - T_WIN:.4g} 0 {min(tmax, 5e-12):.3g}
wrdata edge{tag}.txt {' '.join(f'i(vl{j}) i(vh{j})' for j in range(len(keys)))}
.endc
.end
"""
    run(c, f"edge{tag}", deck)
    t, cols = table(c.dir / f"edge{tag}.txt", 2 * len(keys))
    # a source's current flows from + to - through it; the bitline is its + node: out of it is -i
    return {r: (t + T_WIN, -cols[:, 2 * j], -cols[:, 2 * j + 1]) for j, r in enumerate(keys)}


def kick(c, w, sae, level, header=None, tag=""):
    """The sense amplifier's draw on its held bitlines as SAE rises, for each differential in
    KICK_DV: the high bitline at LEVEL, the low one KICK_DV below. SAE is fire's (code 0's; the
    caller moves it in time to each code's). Returns (t, dvs, i_low[t, dv], i_high[t, dv]), the
    currents out of each bitline into the amplifier."""
    t_s, v_s = sae
    deck = f"""* model kick: the amplifier's input pair on held bitlines, fired by SAE
{c.includes(header)}
Vdd VDD 0 {{vdd}}
VSAE SAE 0 {pwl(t_s, v_s, t0=T_WIN)}
VPRE PREB 0 {pwl(w['t'], w['preb'], t0=T_WIN)}
"""
    for j, d in enumerate(KICK_DV):
        deck += f"""VL{j} L{j} 0 {level - d:.5f}
VH{j} H{j} 0 {level:.5f}
XSA{j} L{j} H{j} SAE PREB SO{j} SOB{j} VDD 0 sense_amp
XOL{j} SO{j} SOB{j} Q{j} VDD 0 out_latch
CQ{j} Q{j} 0 12f
"""
    deck += f""".control
set num_threads=1
tran 2p {T_STOP - T_WIN:.4g} 0 5p
wrdata kick{tag}.txt {' '.join(f'i(vl{j}) i(vh{j})' for j in range(len(KICK_DV)))}
.endc
.end
"""
    run(c, f"kick{tag}", deck)
    t, cols = table(c.dir / f"kick{tag}.txt", 2 * len(KICK_DV))
    return t + T_WIN, np.array(KICK_DV), -cols[:, 0::2], -cols[:, 1::2]


def offset(c, c_bl, n=12, seed=21, steps=12, span=0.08):
    """Input offset (BL - BLB that reads neither way, mV) of N sense amplifiers with mismatch.

    benches/offset.sp's method on each amplifier's own bitlines (C_BL each, in F): precharged, then
    a current pulse lowers one of them by about vd, and both float while SAE fires; the decision is
    SO against SOB at the end. vd is bisected in the same transient runs for all N, then one more
    run at each bracket's middle reads BL - BLB just before SAE rises."""
    hdr = c.mismatch_header(seed)
    deck = f"""* model offset: sense amplifiers with the kit's mismatch on, seed {seed}
{c.includes(hdr)}
.param tw=0.2n cb={c_bl:.4e}
Vdd VDD 0 {{vdd}}
Vdb VDB 0 {{vdd}}
* PREB rises at 0.3 ns and SAE at 1.05 ns, each through a driver of the control's size
VPRE PRE_n 0 PWL(0 {{vdd}} 0.25n {{vdd}} 0.35n 0 2.35n 0 2.45n {{vdd}})
XBPP PREB PRE_n VDB VDB sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XBPN PREB PRE_n 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
CLPREB PREB 0 90f
VSAN SAN 0 PWL(0 {{vdd}} 1.05n {{vdd}} 1.15n 0 2.15n 0 2.25n {{vdd}})
XBSP SAE SAN VDB VDB sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XBSN SAE SAN 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XLSAE 0 SAE 0 0 sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=0 as=0 pd=0 ps=0
CWSAE SAE 0 8f
"""
    for i in range(n):
        deck += f""".param vd{i}=0
* BL, BLB: precharged through a pfet of the precharge's size while PREB is low
XPB{i} BL{i} PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=2.58 ps=2.58
XPBB{i} BLB{i} PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=2.58 ps=2.58
Cbl{i} BL{i} 0 {{cb}}
Cblb{i} BLB{i} 0 {{cb}}
Ibl{i} BL{i} 0 PWL(0 0 0.6n 0 0.62n {{cb*max(-vd{i}, 0)/tw}} 0.8n {{cb*max(-vd{i}, 0)/tw}} 0.82n 0)
Iblb{i} BLB{i} 0 PWL(0 0 0.6n 0 0.62n {{cb*max(vd{i}, 0)/tw}} 0.8n {{cb*max(vd{i}, 0)/tw}} 0.82n 0)
Xsa{i} BL{i} BLB{i} SAE PREB SO{i} SOB{i} VDD 0 sense_amp
Xol{i} SO{i} SOB{i} Q{i} VDD 0 out_latch
Cq{i} Q{i} 0 12f
.ic v(xol{i}.qi)=0 v(xol{i}.qbi)={{vdd}}
"""
    # every loop vector is made before the first analysis, so it lives in the const plot
    deck += ".control\nset num_threads=1\nlet nl = 0\nlet d = 0\nlet ok = 0\nlet vos = 0\nlet i10 = 0\n"
    for i in range(n):
        deck += f"let lo{i} = {-span}\nlet hi{i} = {span}\nlet m{i} = 0\nlet dlo{i} = 0\nlet dhi{i} = 0\n"
    tran = "reset\ntran 5p 2.15n 0 10p\nlet nl = length(time) - 1\n"
    for side, val in (("dlo", -span), ("dhi", span)):
        deck += "".join(f"alterparam vd{i} = {val}\n" for i in range(n)) + tran
        deck += "".join(f"let {side}{i} = v(so{i})[nl] gt v(sob{i})[nl]\n" for i in range(n))
        deck += "destroy all\n"
    for _ in range(steps):
        for i in range(n):
            deck += f"let m{i} = (lo{i} + hi{i}) / 2\nalterparam vd{i} = $&m{i}\n"
        deck += tran
        for i in range(n):
            deck += (f"let d = v(so{i})[nl] gt v(sob{i})[nl]\nif d = dlo{i}\n  let lo{i} = m{i}\n"
                     f"else\n  let hi{i} = m{i}\nend\n")
        deck += "destroy all\n"
    for i in range(n):
        deck += f"let m{i} = (lo{i} + hi{i}) / 2\nalterparam vd{i} = $&m{i}\n"
    deck += tran
    for i in range(n):
        deck += (f"let ok = dhi{i} - dlo{i}\necho \"flips{i} = $&ok\"\n"
                 f"meas tran bl{i} find v(bl{i}) at=1.0n\nmeas tran blb{i} find v(blb{i}) at=1.0n\n"
                 f"let vos = 1000 * (bl{i} - blb{i})\necho \"vos{i} = $&vos\"\n")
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
