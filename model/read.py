"""The read's equations: the bitlines from the word line's rise to sense-enable, the timing, the
spread and the failure probability.

No isolation: the amplifier's input pair are gates on BL and BLB, and it decides on their
differential when SAE crosses half supply. The read bitline b and the other bitline r, each of
capacitance C_b with C_bb of it to the other:

    C_b dV_b/dt - C_bb dV_r/dt = -I_cell(V_b, t) - I_kick,b(t, V_r - V_b)
    C_b dV_r/dt - C_bb dV_b/dt = -I_hi(V_r, t)   - I_kick,r(t, V_r - V_b)

from the bitlines' level V0 before the word line rises, to t_SAE:

    dV_BL = V_r(t_SAE) - V_b(t_SAE)

I_cell(V, t) is the cell's current under the word line's edge with the bitline held at V0,
I_edge(t), plus the DC table's change from that level: I_edge(t) + I_dc(V, V_WL(t)) -
I_dc(V0, V_WL(t)); I_hi likewise on the cell's high side (the word line's coupling and the high
node's pull). I_kick is what the amplifier's input pair draws from each bitline as SAE rises,
held apart by V_r - V_b (interpolated between the held differentials).

The timing, each term from its own block simulation:

    t_SAE = t_RWL + t_RBL(n) + t_TS          t_WL = t_RWL + t_lead

t_RWL: RWL0's rise to half supply; t_RBL(n): from there to the replica bitline's fall to TRIPS's
switching point V_trip with n = 8 - code cells; t_TS: from that point to SAE at half supply
(TRIPS, SAN, the SAE driver); t_lead: from RWL0's rise to the data word line's. With n cells of
current I_rep on C_RBL from its level V0_RBL, the replica's term alone is

    t_RBL(n) = C_RBL (V0_RBL - V_trip) / (n I_rep)

which the model prints beside the simulated one. With S the bitline's slope, dV_BL ~ S (t_SAE -
t_WL) = S (t_RBL(n) + t_TS - t_lead): the code sets the differential through n.

A read fails when the differential is below the amplifier's offset:

    p_fail = Phi(-dV_BL / sqrt(sigma_dV^2 + sigma_os^2))

sigma_dV from twenty seeded dies (the cells', the replica cells', the control's and the replica
path's gates with the kit's mismatch, each die followed through these equations), sigma_os from
the offset block's amplifiers.
"""

import math

import numpy as np

DT = 0.25e-12         # integration step: a 6 mV/ps bitline moves 1.5 mV a step


class ModelError(Exception):
    """The inputs do not describe a read the equations can follow; the message says why."""


def surface(tab):
    """I(V, V_gate) from a DC table (axes x = V, y = V_gate, z[y, x]): bilinear, clamped at its
    edges; scalar or array arguments."""
    xs, ys, z = (np.asarray(a, float) for a in tab)

    def at(v, g):
        v = np.clip(np.asarray(v, float), xs[0], xs[-1])
        g = np.clip(np.asarray(g, float), ys[0], ys[-1])
        i = np.clip(np.searchsorted(xs, v) - 1, 0, len(xs) - 2)
        j = np.clip(np.searchsorted(ys, g) - 1, 0, len(ys) - 2)
        u = (v - xs[i]) / (xs[i + 1] - xs[i])
        w = (g - ys[j]) / (ys[j + 1] - ys[j])
        return ((1 - u) * (1 - w) * z[j, i] + u * (1 - w) * z[j, i + 1]
                + (1 - u) * w * z[j + 1, i] + u * w * z[j + 1, i + 1])
    return at


def crossing(t, v, level, rising, after=-np.inf, before=np.inf):
    """First time after AFTER that V crosses LEVEL in the given sense (linear between samples)."""
    t, v = np.asarray(t), np.asarray(v)
    m = (t >= after) & (t <= before)
    tt, vv = t[m], v[m]
    a, b = vv[:-1], vv[1:]
    hit = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    if len(hit) == 0:
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V "
                         f"between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    i = hit[0]
    return tt[i] + (level - a[i]) / (b[i] - a[i]) * (tt[i + 1] - tt[i])


def kick_table(t, dvs, i_lo, i_hi):
    """I_kick(t, dv) for the low and the high bitline from kick's held differentials i_lo[t, dv],
    i_hi[t, dv]: linear in t and in dv between the samples, held beyond the ends."""
    t, dvs = np.asarray(t, float), np.asarray(dvs, float)
    i_lo, i_hi = np.asarray(i_lo, float), np.asarray(i_hi, float)

    def at(tq, dv):
        k = int(np.clip(np.searchsorted(t, tq) - 1, 0, len(t) - 2))
        a = min(max((tq - t[k]) / (t[k + 1] - t[k]), 0.0), 1.0)
        j = int(np.clip(np.searchsorted(dvs, dv) - 1, 0, len(dvs) - 2))
        b = min(max((dv - dvs[j]) / (dvs[j + 1] - dvs[j]), 0.0), 1.0)
        out = []
        for z in (i_lo, i_hi):
            lo = z[k, j] + a * (z[k + 1, j] - z[k, j])
            hi = z[k, j + 1] + a * (z[k + 1, j + 1] - z[k, j + 1])
            out.append(float(lo + b * (hi - lo)))
        return out[0], out[1]
    return at


def bitline(t0, t1, v0, cell, c_b, c_bb=0.0, cell_hi=None, kick=None, v0_r=None):
    """Integrate both bitlines from T0 to T1 (SAE's half-supply crossing): dV_BL = V_r - V_b at T1,
    and the read bitline's slope there (V/s).

    cell(V, t): the read current out of the low bitline at V; cell_hi(V, t) out of the high one;
    kick(t, V_r - V_b): the amplifier's draw (low, high). C_b each bitline's whole capacitance (the
    coupling in it), C_bb the coupling: M dV/dt = I with M = [[C_b, -C_bb], [-C_bb, C_b]]."""
    if not (c_b > 0 and t1 > t0 and 0 <= c_bb < c_b):
        raise ModelError(f"C_b {c_b}, C_bb {c_bb}, t0 {t0}, t1 {t1}: no read to follow")
    det = c_b * c_b - c_bb * c_bb
    vb, vr = float(v0), float(v0 if v0_r is None else v0_r)
    t = t0
    while True:
        qb = -float(cell(vb, t))
        qr = -float(cell_hi(vr, t)) if cell_hi is not None else 0.0
        if kick is not None:
            kb, kr = kick(t, vr - vb)
            qb, qr = qb - kb, qr - kr
        dvb, dvr = (c_b * qb + c_bb * qr) / det, (c_bb * qb + c_b * qr) / det
        if t + DT >= t1:
            w = (t1 - t) * (1.0 / DT)
            return (vr + dvr * DT * w) - (vb + dvb * DT * w), -dvb
        vb, vr, t = vb + dvb * DT, vr + dvr * DT, t + DT


def t_rbl(c_rbl, v0, v_trip, n, i_rep):
    """The replica bitline's fall from V0 to the trip point with n cells of current i_rep each."""
    if n < 1 or i_rep <= 0 or c_rbl <= 0:
        raise ModelError(f"n {n}, I_rep {i_rep}, C_RBL {c_rbl}: the replica never trips")
    return c_rbl * (v0 - v_trip) / (n * i_rep)


def p_fail(dv, sigma_dv, sigma_os):
    """Probability that the bitline differential at SAE is below the offset drawn for this read."""
    s = math.hypot(sigma_dv, sigma_os)
    if s <= 0:
        raise ModelError("no spread: a failure probability needs a sigma above 0")
    return 0.5 * math.erfc(dv / s / math.sqrt(2.0))
