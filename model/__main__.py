"""`python3 -m model`: the model bench at the corner signoff names, or --predict-only --table FILE.

Block simulations (model/blocks.py) of the nominal die, then for each code and each of the read
bench's two rows (row 0 holds a 1: BLB falls; row 1 holds a 0: BL falls) the equations of
model/read.py; a code's figure is the smaller of its two, as the read bench's dv_sae_mv is the
smallest of its reads. Then twenty seeded dies (the kit's mismatch on, seeds 1-20), each through the
same timing, replica, fire and edge blocks and equations at the corner's code; each die's deviation
from the nominal die there is carried to every code: each code's worst of twenty, sigma and p_fail. Then the read slice at the corner's code, and dv_error_mv = predicted - simulated.
Any failure exits 1. MODEL_JOBS sets how many ngspice runs go at once (2).
"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import blocks, read
from model.spice import Corner, SimError

R7_DV = 0.115          # design review R7: a model read fails below 115 mV on the worst of twenty
R7_P = 1e-9            # or above this failure probability
SEEDS = range(1, 21)   # the twenty seeded dies
JOBS = 2               # ngspice runs at once for the seeded dies (MODEL_JOBS overrides)


def rises(t, v, level):
    """Every rising crossing of LEVEL (linear between samples)."""
    a, b = v[:-1], v[1:]
    i = np.nonzero((a < level) & (b >= level))[0]
    return t[i] + (level - a[i]) / (b[i] - a[i]) * (t[i + 1] - t[i])


class Die:
    """One die's timing blocks and the events that the equations take from them."""

    def __init__(self, c, code, v_trip, header=None, tag="", codes=blocks.CODES):
        v = c.vdd
        self.w = w = blocks.timing(c, code, header, tag)
        self.rbl = blocks.replica(c, w, header, tag, codes=codes)
        self.sae = blocks.fire(c, w, self.rbl, header, tag, codes=codes)
        edges = rises(w["t"], w["clk"], v / 2)
        edges = edges[edges > blocks.EDGE - 0.5e-9]
        if len(edges) == 0:
            raise read.ModelError("timing: CLK never rises at the model's read")
        tck = edges[0]
        end = tck + blocks.T_LATE
        e = {"clk": tck, "rwl": read.crossing(w["t"], w["rwl0"], v / 2, True, tck, end),
             "wl": read.crossing(w["t"], w["wl"], v / 2, True, tck, end)}
        e["t0"] = e["wl"] - 150e-12
        self.level = float(np.interp(e["t0"], w["t"], (w["bl"] + w["blb"]) / 2))
        self.ev = {}
        for r, (low, high) in blocks.READS.items():
            for k in codes:
                tr, vr = self.rbl[k]
                ts, vs = self.sae[k]
                f = dict(e)
                f["v0_b"] = float(np.interp(e["t0"], w["t"], w[low]))
                f["v0_r"] = float(np.interp(e["t0"], w["t"], w[high]))
                f["v0_rbl"] = float(np.interp(e["rwl"], tr, vr))
                f["trip"] = read.crossing(tr, vr, v_trip, False, e["rwl"], end)
                f["sae"] = read.crossing(ts, vs, v / 2, True, tck, end)
                f["t_lead"] = f["wl"] - f["rwl"]
                f["t_rbl"] = f["trip"] - f["rwl"]
                f["t_ts"] = f["sae"] - f["trip"]
                self.ev[(k, r)] = f
        self.edges = blocks.edge(c, w, {r: self.level for r in blocks.READS}, header, tag)


def follow(die, k, r, tabs, caps, kick, ref):
    """dV_BL and the slope at SAE for code K, read R of DIE, through the equations."""
    e = die.ev[(k, r)]
    te, i_lo, i_hi = die.edges[r]
    ta, wa = die.w["t"], die.w["wl"]
    v0 = die.level
    cell, cell_hi = tabs

    def low(vb, t):
        g = np.interp(t, ta, wa)
        return np.interp(t, te, i_lo) + cell(vb, g) - cell(v0, g)

    def high(vr, t):
        g = np.interp(t, ta, wa)
        return np.interp(t, te, i_hi) + cell_hi(vr, g) - cell_hi(v0, g)

    # the amplifier's draw, moved from the kick block's SAE edge (REF) to this read's
    shift = e["sae"] - ref
    side = blocks.READS[r][0]
    c_b = caps[f"c_{side}"] * 1e-15
    c_bb = caps[f"k_{side}"] * c_b
    return read.bitline(e["t0"], e["sae"], e["v0_b"], low, c_b, c_bb, high,
                        lambda t, dv: kick(t - shift, dv), e["v0_r"])


def predict(c, seeds=SEEDS, jobs=JOBS):
    caps = blocks.column(c)
    tabs = blocks.cells(c)
    v, vt = c.vdd, tabs["v_trip"]
    code0 = blocks.code_of(c)
    cell, cell_hi, rep = (read.surface(tabs[n]) for n in ("cell", "cell_hi", "replica"))
    nom = Die(c, code0, vt)
    # the kick block fired by the corner's code's SAE, the high bitline at the bitlines' level
    ref = nom.ev[(code0, 1)]["sae"]
    kick = read.kick_table(*blocks.kick(c, nom.w, nom.sae[code0], nom.level))
    vos = blocks.offset(c, caps["c_bl"] * 1e-15)
    s_os = float(np.std(vos, ddof=1)) * 1e-3
    # the twenty seeded dies, each through the same blocks and equations at the corner's code (the
    # replica and fire blocks of all eight codes would double their time)
    dies = []
    if len(seeds):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            dies = list(pool.map(lambda s: Die(c, code0, vt, c.mismatch_header(s), f"_s{s}", [code0]), seeds))

    def dv_die(d, k):
        return min(follow(d, k, r, (cell, cell_hi), caps, kick, ref)[0] for r in blocks.READS)

    codes = {}
    for k in blocks.CODES:
        reads = []
        for r in blocks.READS:
            dv, slope = follow(nom, k, r, (cell, cell_hi), caps, kick, ref)
            e = nom.ev[(k, r)]
            i_rep = float(rep(e["v0_rbl"] - (e["v0_rbl"] - vt) / 2, v))
            reads.append({"dv": dv, "slope": slope, **{x: e[x] for x in ("t_lead", "t_rbl", "t_ts")},
                          "t_rwl": e["rwl"] - e["clk"], "t_sae": e["sae"] - e["clk"],
                          "t_rbl_eq": read.t_rbl(caps["c_rbl"] * 1e-15, e["v0_rbl"], vt, 8 - k, i_rep)})
        low = min(reads, key=lambda x: x["dv"])
        if dies:
            # each die's deviation from the nominal die at the corner's code, carried to code K
            spread = np.array([low["dv"] + dv_die(d, code0) - dv_die(nom, code0) for d in dies])
        else:
            spread = np.array([low["dv"]])
        sigma = float(np.std(spread, ddof=1)) if len(spread) > 1 else 0.0
        codes[k] = {"dv": low["dv"], "worst": float(spread.min()), "sigma": sigma, "spread": spread,
                    "low": low, "p_fail": read.p_fail(low["dv"], sigma, s_os)}
        codes[k]["r7_fail"] = int(codes[k]["worst"] < R7_DV or codes[k]["p_fail"] > R7_P)
    par = {"c_bl_ff": caps["c_bl"], "c_blb_ff": caps["c_blb"], "c_rbl_ff": caps["c_rbl"],
           "k_bl_blb": caps["k_bl"], "i_cell_ua": float(cell(v, v)) * 1e6,
           "i_rep_ua": float(rep(v, v)) * 1e6, "v_trip_v": vt, "offset_sigma_mv": s_os * 1e3}
    return code0, codes, par, s_os


def table(path, codes, s_os):
    lines = ["# GENERATED by `python3 -m model --predict-only --table` (model/), one code a line",
             "# code dv_sa_mean_uv dv_sa_sigma_uv offset_sigma_uv dv_worst20_uv r7_fail"]
    for k, d in codes.items():
        lines.append(f"{k} {round(d['dv'] * 1e6)} {round(d['sigma'] * 1e6)} {round(s_os * 1e6)} "
                     f"{round(d['worst'] * 1e6)} {d['r7_fail']}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[0])
    ap.add_argument("--predict-only", action="store_true", help="skip the read slice")
    ap.add_argument("--table", help="write the per-code table for the trim controller's bench")
    a = ap.parse_args(argv)
    start = time.time()
    try:
        c = Corner()
        jobs = int(os.environ.get("MODEL_JOBS", JOBS))
        k, codes, par, s_os = predict(c, jobs=jobs)
        if a.table:
            table(a.table, codes, s_os)
        at = codes[k]
        low = at["low"]
        out = {}
        if not a.predict_only:
            sim = blocks.read_slice(c)
            out = {"dv_error_mv": at["dv"] * 1e3 - sim["dv_sae_mv"], "dv_sim_mv": sim["dv_sae_mv"],
                   "dv_sa_sim_mv": sim["dv_sa_mv"], "reads_correct_sim": sim["reads_correct"]}
        out.update({"dv_pred_mv": at["dv"] * 1e3, "p_fail_at_code": at["p_fail"],
                    "dv_worst20_mv": at["worst"] * 1e3, "dv_sigma_mv": at["sigma"] * 1e3, "code": k,
                    "t_rwl_ps": low["t_rwl"] * 1e12, "t_lead_ps": low["t_lead"] * 1e12,
                    "t_rbl_ps": low["t_rbl"] * 1e12, "t_ts_ps": low["t_ts"] * 1e12,
                    "t_sae_ps": low["t_sae"] * 1e12, "slope_mv_per_ps": low["slope"] * 1e-9})
        for j, d in codes.items():
            out[f"dv_code{j}_mv"] = d["dv"] * 1e3
            out[f"dv_worst20_code{j}_mv"] = d["worst"] * 1e3
            out[f"p_fail_code{j}"] = d["p_fail"]
            out[f"t_rbl_code{j}_ps"] = d["low"]["t_rbl"] * 1e12
            out[f"t_rbl_eq_code{j}_ps"] = d["low"]["t_rbl_eq"] * 1e12
        out.update(par)
        out["model_seconds"] = time.time() - start
    except (SimError, read.ModelError, OSError, ValueError) as exc:
        print(f"Error: {exc}", file=sys.stderr)
        return 1
    for name, val in out.items():
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
