#!/usr/bin/env python3
"""Transistor sweep of the bitline differential against the trim code (design review R4).

Writes trim/sweep.md (the whole table, every code at every corner swept, failures too, and the
code its rule picks at each corner). trim/codes.sp is not written here: only the trim-search
controller on the model writes it (`make trim-codes`, trim/from_controller.py). Run from the
project root:

    python3 trim/sweep.py [--corners tt ss_cold ...] [--jobs 4]

For each corner it runs the read bench once through `signoff sim` to get that corner's
deck, then reruns that deck with the trim table's trim_code line replaced by each code 0-7, one
ngspice a code, in build/trim_sweep/CORNER/codeK/. The rule is the controller's (architecture,
Trim), on transistors: from
code 0 upward, the first code whose differential is at least MARGIN_MV, plus one code of
guard, at most 7. A code's differential is its nominal run's, or, where that is thin (below
THIN_MV), the worst of the read bench's twenty mismatch seeds at that code (second review,
case 1). Corners not swept keep the tt code and are marked so. The decks run under the
settings signoff gives ngspice (the run folder's spice/.spiceinit).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]   # corner_index 0..4, as locked
MARGIN_MV = 115.0      # the 100 mV row plus the model's 15 mV tolerance (architecture, Trim)
THIN_MV = 200.0        # below this nominal differential a code is judged on twenty seeds
SAMPLES = 20
CODES = range(8)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def corner_decks(corner: str, samples: int = 0) -> list:
    """Run the read bench at the corner through signoff; keep its nominal deck, or each seed's."""
    out = ROOT / "build/trim_sweep/sim" / f"{corner}_{samples}"
    shutil.rmtree(out, ignore_errors=True)
    subprocess.run(["signoff", "sim", "signoff/torsa.toml", "read", "--corner", corner,
                    "--samples", str(samples), "--out", str(out)],
                   cwd=ROOT, check=False, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    names = [corner] if samples == 0 else [f"{corner}_sample_{i}" for i in range(1, samples + 1)]
    folders = []
    for name in names:
        src = out / "spec/read" / name
        if not (src / "run.sp").is_file() or not (src / "cells.spice").is_file():
            sys.exit(f"sweep: signoff sim left no deck for read at {name} ({src})")
        dst = ROOT / "build/trim_sweep" / name
        shutil.rmtree(dst, ignore_errors=True)
        dst.mkdir(parents=True)
        shutil.copy(src / "run.sp", dst / "run.sp")
        shutil.copy(src / "cells.spice", dst / "cells.spice")
        folders.append((dst, out / "spice"))
    return folders


def run_code(deck_and_init, code: int) -> dict:
    """Rerun the corner's deck with the trim code fixed; return its figures."""
    folder, init = deck_and_init
    deck = (folder / "run.sp").read_text()
    # signoff writes the included trim table into the deck: its one trim_code line
    include = re.compile(r"^\.param\s+trim_code\s*=.*$", re.M)
    if len(include.findall(deck)) != 1:
        raise RuntimeError(f"{folder}: the deck has no single trim_code line from trim/codes.sp")
    work = folder / f"code{code}"
    work.mkdir(exist_ok=True)
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    (work / "run.sp").write_text(include.sub(f".param trim_code = {code}", deck))
    if not (init / ".spiceinit").is_file():
        raise RuntimeError(f"{init}: signoff's ngspice settings (.spiceinit) are missing")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                         timeout=600, env=env)
    (work / "run.log").write_text(res.stdout + res.stderr)
    figs = {m.group(1): float(m.group(2)) for m in FIGURE.finditer(res.stdout)}
    return figs


def choose(dv_by_code: dict) -> int:
    """The controller's rule: first passing code from 0, plus one of guard, at most 7."""
    for code in CODES:
        dv = dv_by_code.get(code)
        if dv is not None and dv >= MARGIN_MV:
            return min(code + 1, 7)
    return 7


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["tt"], choices=CORNERS)
    ap.add_argument("--jobs", type=int, default=4)
    args = ap.parse_args()
    table, chosen, seeded = {}, {}, {}
    for corner in args.corners:
        nominal = corner_decks(corner)[0]
        with ThreadPoolExecutor(args.jobs) as pool:
            figs = dict(zip(CODES, pool.map(lambda k: run_code(nominal, k), CODES)))
        table[corner] = figs
        judged = {}
        seeds = None
        for k in CODES:
            dv = figs[k].get("dv_sae_mv")
            if dv is not None and dv < THIN_MV:
                seeds = seeds or corner_decks(corner, SAMPLES)
                with ThreadPoolExecutor(args.jobs) as pool:
                    runs = list(pool.map(lambda d: run_code(d, k), seeds))
                worst = [r.get("dv_sae_mv") for r in runs]
                dv = None if None in worst else min(worst)
                seeded[(corner, k)] = dv
            judged[k] = dv
            if dv is not None and dv >= MARGIN_MV:
                break
        chosen[corner] = choose(judged)
    tt_code = chosen.get("tt")
    if tt_code is None:
        sys.exit("sweep: tt must be among the corners swept")
    lines = ["# Trim sweep: bitline differential against trim code",
             "",
             "GENERATED by trim/sweep.py (`make trim-sweep`); do not edit. Bench read, one nominal run",
             "(no mismatch) a code at each corner swept; `dv_sae_mv` is |BL - BLB| at sense-enable, the",
             "smaller of the bench's two reads; `dv_sa_mv` the sense nodes' differential at that instant;",
             "`t_sae_ns` is CLK to ISOB at half supply. A cell with no number is a run that printed no",
             f"figure (a failure, kept). A code whose nominal dv_sae_mv is below {THIN_MV:.0f} mV is judged on the",
             f"worst of {SAMPLES} seeds (column 'worst seed'). Chosen: first code >= {MARGIN_MV:.0f} mV, plus one",
             "code of guard.",
             ""]
    for corner, figs in table.items():
        lines += [f"## {corner}: chosen code {chosen[corner]}", "",
                  "| code | cells on RBL | dv_sae_mv | worst seed | change from previous code | dv_sa_mv | t_sae_ns | reads_correct |",
                  "|---|---|---|---|---|---|---|---|"]
        prev = None
        for k in CODES:
            f = figs[k]
            dv = f.get("dv_sae_mv")
            step = "" if prev is None or dv is None else f"{100.0 * (dv - prev) / prev:+.1f}%"
            ws = seeded.get((corner, k))
            lines.append(f"| {k} | {8 - k} | {'' if dv is None else f'{dv:.1f}'} | {'' if ws is None else f'{ws:.1f}'} | {step} | "
                         f"{f.get('dv_sa_mv', '')} | {f.get('t_sae_ns', '')} | {f.get('reads_correct', '')} |")
            prev = dv
        lines.append("")
    not_swept = [c for c in CORNERS if c not in table]
    if not_swept:
        lines.append(f"Not swept (carry the tt code {tt_code}): {', '.join(not_swept)}.")
    (ROOT / "trim/sweep.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
