"""The read's equations: the bitline's fall, the sense node's lag, the freeze, the spreads.

Bitline and sense node (the isolation pfet between them, conductance G):

    C_b dV_b/dt = -I_cell(V_b, t)  - G (V_b - V_s)  + C_bb dV_r/dt
    C_s dV_s/dt =                   G (V_b - V_s)  + C_ss dV_q/dt,   G = G(V_b, V_ISOB(t), V_s - V_b)

I_cell(V, t) is the cell's current under the word line's edge at the bitline's level before
the read, I_edge(t), with the DC table's change from that level: I_edge(t) + I_dc(V, V_WL(t)) -
I_dc(V0, V_WL(t)). The same holds for the other bitline r and its sense node q, whose cell side
is high: the cell holds it at vdd (it draws the bitline down from a precharge kick above vdd),
and the couplings C_bb and C_ss pull it along with the read side. C_b is a bitline's
capacitance with the isolation closed, C_s what the open isolation adds (the sense node);
tau = C_s / G is the sense node's time constant. From the bitlines' level V0 before the word
line rises, the freeze is ISOB's crossing of half supply, t_f:

    dV_BL = V_r(t_f) - V_b(t_f)         dV_SA = V_q(t_f) - V_s(t_f)

The replica: n = 8 - code cells, each I_rep, discharge C_RBL from its level to the trip point,

    t_RBL(n) = C_RBL (V0_RBL - V_trip) / (n I_rep)

The freeze itself follows colpair's replica bitline as the timing block simulates it; the
equation gives the spread: a relative change e of the n cells' mean current moves the freeze
by -t_RBL e. The cell's own spread scales I_cell. Twenty fixed-seed draws of both, each
followed through the equations, give the worst of twenty. A read fails when the sense nodes'
differential is below the amplifier's offset:

    p_fail = Phi(-dV_SA / sqrt(sigma_SA^2 + sigma_os^2))

sigma_SA from the cell's spread (sigma_c) and the n replica cells' (sigma_r / sqrt n), each
through dV_SA's sensitivity to it.
"""

import math

import numpy as np
from scipy.interpolate import RegularGridInterpolator

DT = 0.5e-12          # integration step: a 2 mV/ps bitline moves 1 mV a step


class ModelError(Exception):
    """The inputs do not describe a read the equations can follow; the message says why."""


def surface(tab):
    """I(V, V_gate) from a DC table (axes x = V, y = V_gate, z[y, x]); clamped at its edges."""
    xs, ys, z = tab
    f = RegularGridInterpolator((ys, xs), z, bounds_error=False, fill_value=None)
    lo, hi = (ys[0], xs[0]), (ys[-1], xs[-1])

    def at(v, g):
        v, g = np.broadcast_arrays(np.clip(v, lo[1], hi[1]), np.clip(g, lo[0], hi[0]))
        return f(np.stack([g.ravel(), v.ravel()], axis=-1)).reshape(v.shape)
    return at


def conductance(lags, tables):
    """G(V_b, V_ISOB, u): the isolation's I / u with its sense node u above the bitline at V_b,
    linear in u between the tables' lags (all on one grid of V_b and V_ISOB), held at the ends."""
    lags = np.asarray(lags, float)
    xs, ys = tables[0][0], tables[0][1]
    z = np.stack([t[2] for t in tables])
    f = RegularGridInterpolator((lags, ys, xs), z, bounds_error=False, fill_value=None)
    lo, hi = np.array([lags[0], ys[0], xs[0]]), np.array([lags[-1], ys[-1], xs[-1]])

    def at(v, g, u):
        v, g, u = np.broadcast_arrays(np.asarray(v, float), np.asarray(g, float), np.abs(u))
        pts = np.clip(np.stack([u.ravel(), g.ravel(), v.ravel()], axis=-1), lo, hi)
        return f(pts).reshape(v.shape)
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


def bitline(t0, t1, v0, iso, cell, g_iso, c_b, c_s, scale=1.0, shift=0.0, cell_hi=None,
            c_bb=0.0, c_ss=0.0):
    """Integrate both bitlines and their sense nodes from T0 to the freeze T1 (draws allowed).

    The read bitline b and its sense node s; the other bitline r and its sense node q, which the
    cell's high side (cell_hi) holds and the couplings C_bb (bitline to bitline) and C_ss (sense
    node to sense node) pull along. C_b and C_s are each node's whole capacitance (the coupling
    in it), so the charge equations are M dV/dt = I with M = [[C_b, -C_bb], [-C_bb, C_b]] on the
    bitlines and the same with C_s, C_ss on the sense nodes. iso(t): ISOB's voltage; cell(V, t)
    the read current out of the bitline at V, cell_hi(V, t) the high side's, g_iso(V, V_ISOB, u) the
    isolation's conductance with its lower end at V and the other u above it;
    SCALE multiplies the read current, SHIFT moves ISOB (and the freeze) later. Returns dV_BL =
    V_r - V_b and dV_SA = V_q - V_s at the freeze, and the read bitline's slope there (V/s)."""
    scale = np.atleast_1d(np.asarray(scale, float))
    shift = np.broadcast_to(np.atleast_1d(np.asarray(shift, float)), scale.shape)
    if not (c_b > 0 and c_s >= 0 and t1 > t0 and 0 <= c_bb < c_b and 0 <= c_ss <= c_s):
        raise ModelError(f"C_b {c_b}, C_s {c_s}, C_bb {c_bb}, C_ss {c_ss}, t0 {t0}, t1 {t1}: "
                         "no read to follow")
    c_s = max(c_s, 1e-21)
    m = np.array([[c_b, 0, -c_bb, 0], [0, c_s, 0, -c_ss], [-c_bb, 0, c_b, 0], [0, -c_ss, 0, c_s]])
    minv = np.linalg.inv(m)
    tf = t1 + shift
    v = np.full((4,) + scale.shape, float(v0))          # b, s, r, q
    final = v.copy()
    slope = np.zeros(scale.shape)
    done = np.zeros(scale.shape, bool)
    t = t0
    while not done.all():
        vi = iso(t - shift)
        gb = g_iso(np.minimum(v[0], v[1]), vi, v[1] - v[0])
        gr = g_iso(np.minimum(v[2], v[3]), vi, v[3] - v[2])
        i_hi = cell_hi(v[2], t) if cell_hi is not None else 0.0
        cur = np.stack([-scale * cell(v[0], t) - gb * (v[0] - v[1]), gb * (v[0] - v[1]),
                        -i_hi - gr * (v[2] - v[3]), gr * (v[2] - v[3])])
        dv = np.tensordot(minv, cur, axes=1)
        nv = v + dv * DT
        now = ~done & (t + DT >= tf)
        w = np.clip((tf - t) / DT, 0.0, 1.0)
        final = np.where(now, v + (nv - v) * w, final)
        slope = np.where(now, -dv[0], slope)
        done |= now
        v, t = nv, t + DT
        if t > t1 + np.max(shift) + 1e-9:
            raise ModelError("the freeze was never reached")
    return final[2] - final[0], final[3] - final[1], slope


def t_rbl(c_rbl, v0, v_trip, n, i_rep):
    """The replica bitline's fall from V0 to the trip point with n cells of current i_rep each."""
    if n < 1 or i_rep <= 0 or c_rbl <= 0:
        raise ModelError(f"n {n}, I_rep {i_rep}, C_RBL {c_rbl}: the replica never trips")
    return c_rbl * (v0 - v_trip) / (n * i_rep)


def p_fail(dv_sa, sigma_sa, sigma_os):
    """Probability that the sense nodes' differential is below the offset drawn for this read."""
    s = math.hypot(sigma_sa, sigma_os)
    if s <= 0:
        raise ModelError("no spread: a failure probability needs a sigma above 0")
    return 0.5 * math.erfc(dv_sa / s / math.sqrt(2.0))
