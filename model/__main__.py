"""`python3 -m model`: the model bench at the corner signoff names, or --predict-only --table FILE.

Block simulations (model/blocks.py), then for each code and each of the read slice's two reads
(read 1: row 0, a 1, BLB falls; read 2: row 1, a 0, BL falls) the equations of model/read.py;
a code's figure is the smaller of its two reads, as the read bench's dv_sae_mv. Then the read
slice at the corner's code, and dv_error_mv = predicted - simulated. Any failure exits 1.
"""

import argparse
import sys
import time

import numpy as np

from model import blocks, read
from model.spice import Corner, SimError

R7_DV = 0.115          # design review R7: a model read fails below 115 mV on the worst of twenty
R7_P = 1e-9            # or above this failure probability
H = 0.05               # relative step for the spreads' sensitivities


def predict(c):
    caps = blocks.column(c)
    tabs = blocks.cells(c)
    waves = blocks.timing(c)
    iso = blocks.freeze(c, waves)
    i_b, i_r = blocks.spread(c)
    vos = blocks.offset(c)
    s_cell, s_rep = np.std(i_b, ddof=1) / np.mean(i_b), np.std(i_r, ddof=1) / np.mean(i_r)
    s_os = float(np.std(vos, ddof=1)) * 1e-3
    cell, rep, g_iso = read.surface(tabs["cell"]), read.surface(tabs["replica"]), read.conductance(*tabs["iso"])
    cell_hi = read.surface(tabs["cell_hi"])
    v, vt = c.vdd, tabs["v_trip"]
    side = {1: ("wl0", "blb", "bl"), 2: ("wl1", "bl", "blb")}
    ev = {}
    for k in blocks.CODES:
        w, (ti, vi) = waves[k], iso[k]
        for r, after in ((1, 1.5e-9), (2, 6.5e-9)):
            wl, bl, ref = side[r]
            tck = read.crossing(w["t"], w["clk"], v / 2, True, after)
            e = {"rwl": read.crossing(w["t"], w["rwl0"], v / 2, True, tck, tck + 4e-9),
                 "wl": read.crossing(w["t"], w[wl], v / 2, True, tck, tck + 4e-9)}
            e["trip"] = read.crossing(w["t"], w["rbl"], vt, False, e["rwl"], tck + 4e-9)
            e["f"] = read.crossing(ti, vi, v / 2, True, e["rwl"], tck + 4e-9)
            e["t0"] = min(e["rwl"], e["wl"]) - 100e-12
            e["v0"] = float(np.interp(e["t0"], w["t"], w[bl]))
            e["v0_rbl"] = float(np.interp(e["rwl"], w["t"], w["rbl"]))
            ev[(k, r)] = e
    edges = blocks.edge(c, waves, {key: (side[key[1]][0], e["v0"]) for key, e in ev.items()})
    codes = {}
    for k in blocks.CODES:
        n, w, (ti, vi) = 8 - k, waves[k], iso[k]
        reads = []
        for r in (1, 2):
            wl, bl, ref = side[r]
            e, (te, i_lo, i_hi) = ev[(k, r)], edges[(k, r)]
            c_b = caps[f"c_{bl}_closed"] * 1e-15
            c_s = (caps[f"c_{bl}_open"] - caps[f"c_{bl}_closed"]) * 1e-15
            c_bb = caps[f"k_{bl}_closed"] * caps[f"c_{ref}_closed"] * 1e-15
            c_ss = max(caps[f"k_{bl}_open"] * caps[f"c_{ref}_open"] * 1e-15 - c_bb, 0.0)

            def current(table, i_t, v0=e["v0"], a=w["t"], b=w[wl], te=te):
                def at(vb, t):
                    g = np.interp(t, a, b)
                    return np.interp(t, te, i_t) + table(vb, g) - table(v0, g)
                return at
            t_r = e["trip"] - e["rwl"]
            rng = np.random.default_rng(100 + 10 * k + r)
            e_c = rng.normal(0, s_cell, 20)
            e_r = rng.normal(0, s_rep, (20, n)).mean(axis=1)
            scale = np.concatenate([[1.0, 1.0 + H, 1.0], 1.0 + e_c])
            shift = np.concatenate([[0.0, 0.0, -t_r * H], -t_r * e_r])
            dvb, dvs, slope = read.bitline(
                e["t0"], e["f"], e["v0"], lambda t, a=ti, b=vi: np.interp(t, a, b),
                current(cell, i_lo), g_iso, c_b, c_s, scale, shift, current(cell_hi, i_hi), c_bb, c_ss)
            sa_c, sa_r = (dvs[1] - dvs[0]) / H, (dvs[2] - dvs[0]) / H
            sigma_sa = float(np.hypot(sa_c * s_cell, sa_r * s_rep / np.sqrt(n)))
            i_rep = float(rep(e["v0_rbl"] - (e["v0_rbl"] - vt) / 2, v))
            reads.append({"dv": dvb[0], "dv_sa": dvs[0], "worst": float(dvb[3:].min()),
                          "sigma_sa": sigma_sa, "lead": e["wl"] - e["rwl"], "freeze": e["f"] - e["trip"],
                          "t_rbl": t_r, "t_rbl_eq": read.t_rbl(caps["c_rbl_open"] * 1e-15, e["v0_rbl"], vt,
                                                              n, i_rep), "slope": slope[0]})
        low = min(reads, key=lambda x: x["dv_sa"])
        codes[k] = {"dv": min(x["dv"] for x in reads), "dv_sa": low["dv_sa"],
                    "worst": min(x["worst"] for x in reads), "sigma_sa": low["sigma_sa"],
                    "p_fail": read.p_fail(low["dv_sa"], low["sigma_sa"], s_os),
                    "reads": reads}
        codes[k]["r7_fail"] = int(codes[k]["worst"] < R7_DV or codes[k]["p_fail"] > R7_P)
    x = g_iso(v - 0.1, 0.0, 0.03)
    par = {"c_bl_ff": caps["c_bl_open"], "c_blb_ff": caps["c_blb_open"], "c_rbl_ff": caps["c_rbl_open"],
           "c_sense_ff": caps["c_bl_open"] - caps["c_bl_closed"],
           "c_bl_blb_ff": caps["k_bl_closed"] * caps["c_blb_closed"],
           "c_so_sob_ff": caps["k_bl_open"] * caps["c_blb_open"] - caps["k_bl_closed"] * caps["c_blb_closed"],
           "i_cell_ua": float(cell(v - 0.1, v)) * 1e6, "i_rep_ua": float(rep(v - 0.1, v)) * 1e6,
           "v_trip_v": vt, "tau_sa_ps": (caps["c_bl_open"] - caps["c_bl_closed"]) * 1e-15 / float(x) * 1e12,
           "offset_sigma_mv": s_os * 1e3, "cell_sigma_pct": s_cell * 100, "rep_sigma_pct": s_rep * 100}
    return codes, par, s_os


def table(path, codes, s_os):
    lines = ["# GENERATED by `python3 -m model --predict-only --table` (model/), one code a line",
             "# code dv_sa_mean_uv dv_sa_sigma_uv offset_sigma_uv dv_worst20_uv r7_fail"]
    for k, d in codes.items():
        lines.append(f"{k} {round(d['dv_sa'] * 1e6)} {round(d['sigma_sa'] * 1e6)} {round(s_os * 1e6)} "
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
        codes, par, s_os = predict(c)
        if a.table:
            table(a.table, codes, s_os)
        k = int(blocks.code_of(c))
        at = codes[k]
        low = min(at["reads"], key=lambda x: x["dv"])
        out = {}
        if not a.predict_only:
            sim = blocks.read_slice(c)
            out = {"dv_error_mv": at["dv"] * 1e3 - sim["dv_sae_mv"], "dv_sim_mv": sim["dv_sae_mv"],
                   "dv_sa_sim_mv": sim["dv_sa_mv"], "reads_correct_sim": sim["reads_correct"]}
        out.update({"dv_pred_mv": at["dv"] * 1e3, "dv_sa_pred_mv": at["dv_sa"] * 1e3,
                    "p_fail_at_code": at["p_fail"], "dv_worst20_at_code_mv": at["worst"] * 1e3,
                    "code": k, "t_lead_ps": low["lead"] * 1e12, "t_freeze_ps": low["freeze"] * 1e12})
        for j, d in codes.items():
            out[f"dv_code{j}_mv"] = d["dv"] * 1e3
            out[f"dv_sa_code{j}_mv"] = d["dv_sa"] * 1e3
            out[f"dv_worst20_code{j}_mv"] = d["worst"] * 1e3
            out[f"p_fail_code{j}"] = d["p_fail"]
            out[f"t_rbl_code{j}_ps"] = min(x["t_rbl"] for x in d["reads"]) * 1e12
            out[f"t_rbl_eq_code{j}_ps"] = min(x["t_rbl_eq"] for x in d["reads"]) * 1e12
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
