#!/usr/bin/env python3
"""The datasheet's plots (doc/datasheet.md, section 8), as small PNGs in doc/.

    make plots       after `make test` (or a `signoff run signoff/torsa.toml`) and `make energy`
    python3 doc/plots.py [--run build/signoff/torsa/spec] [--out doc]

dv_code.png      |BL - BLB| at sense-enable against the trim code at each corner: the transistor
                 sweep (trim/sweep.md, `make trim-sweep`, nominal runs) and the model's prediction
                 (the model bench's log in RUN/model/CORNER/command.log)
p_fail.png       the model's read-failure probability per code at each corner (same logs)
energy_split.png read energy per block at tt (doc/energy_split.csv, `make energy`)

The layout plot, doc/colpair.png, is made by layout/plot_colpair.py. A missing or unparsed input
stops the script with an error; no plot is drawn from part of its data.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.spice import SimError, figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
CODES = range(8)


class PlotError(Exception):
    pass


def sweep_table(text):
    """trim/sweep.md: {corner: {code: dv_sae_mv}} from each corner's table."""
    table, corner = {}, None
    for line in text.splitlines():
        head = re.match(r"^## (\S+): chosen code", line)
        if head:
            corner = head.group(1)
            table[corner] = {}
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if corner and len(cells) >= 3 and cells[0].isdigit():
            if cells[2]:
                table[corner][int(cells[0])] = float(cells[2])
    missing = [c for c in CORNERS if c not in table or len(table[c]) == 0]
    if missing:
        raise PlotError(f"trim/sweep.md has no table for {', '.join(missing)}")
    return table


def model_logs(run):
    """{corner: figures} from the model bench's command log at each corner."""
    logs = {}
    for corner in CORNERS:
        path = Path(run) / "model" / corner / "command.log"
        need = [f"dv_code{k}_mv" for k in CODES] + [f"p_fail_code{k}" for k in CODES]
        try:
            logs[corner] = figures(path.read_text(), need, str(path))
        except OSError as error:
            raise PlotError(f"{path} cannot be read ({error.__class__.__name__})") from None
        except SimError as error:
            raise PlotError(str(error)) from None
    return logs


def energy_split(path):
    rows = [r for r in csv.reader(line for line in path.read_text().splitlines() if not line.startswith("#"))]
    if not rows or rows[0] != ["block", "pj_per_read", "budget_pj"]:
        raise PlotError(f"{path}: no 'block,pj_per_read,budget_pj' header")
    try:
        split = [(r[0], float(r[1]), float(r[2])) for r in rows[1:]]
    except (IndexError, ValueError):
        raise PlotError(f"{path}: a row does not parse") from None
    return split


def plot_dv(sweep, logs, out):
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for i, corner in enumerate(CORNERS):
        color = f"C{i}"
        codes = sorted(sweep[corner])
        ax.plot(codes, [sweep[corner][k] for k in codes], "o-", color=color, ms=3, label=f"{corner}")
        ax.plot(list(CODES), [logs[corner][f"dv_code{k}_mv"] for k in CODES], "--", color=color, lw=1)
    ax.axhline(100, color="k", lw=0.8, ls=":")
    ax.text(7, 104, "100 mV row", ha="right", va="bottom", fontsize=7)
    ax.set_yscale("log")
    ax.set_xlabel("trim code (n = 8 - code replica cells)")
    ax.set_ylabel("|BL - BLB| at sense-enable (mV)")
    ax.set_title("differential against code: transistors (solid), model (dashed)", fontsize=8)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out / "dv_code.png")
    plt.close(fig)


def plot_pfail(logs, out):
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    floor = 1e-30
    for i, corner in enumerate(CORNERS):
        ax.plot(list(CODES), [max(logs[corner][f"p_fail_code{k}"], floor) for k in CODES], "o-",
                color=f"C{i}", ms=3, label=corner)
    ax.axhline(1e-9, color="k", lw=0.8, ls=":")
    ax.text(7, 2e-9, "1e-9 (design review R7)", ha="right", va="bottom", fontsize=7)
    ax.set_yscale("log")
    ax.set_ylim(floor, 1)
    ax.set_xlabel("trim code")
    ax.set_ylabel("read-failure probability (model)")
    ax.set_title(f"model: a read's failure probability (values below {floor:g} drawn at {floor:g})", fontsize=8)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "p_fail.png")
    plt.close(fig)


def plot_energy(split, out):
    blocks = [(name, pj, budget) for name, pj, budget in split if not name.startswith("total")]
    total = [pj for name, pj, _ in split if name.startswith("total")]
    fig, ax = plt.subplots(figsize=(5.2, 3.0), dpi=110)
    names = [b for b, _, _ in blocks][::-1]
    ax.barh(names, [pj for _, pj, _ in blocks][::-1], color="C0", label="measured")
    ax.plot([bud for _, _, bud in blocks][::-1], names, "|", color="C3", ms=10, mew=2,
            label="budget (doc/read_loop.md)")
    ax.legend(fontsize=7)
    ax.set_xlabel("pJ per read (tt, 1.8 V, 27 C)")
    title = "read energy by block, march at tt"
    if total:
        title += f": {total[0]:.2f} pJ in all"
    ax.set_title(title, fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3, axis="x")
    fig.tight_layout()
    fig.savefig(out / "energy_split.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "torsa" / "spec"),
                        help="signoff's spec folder of the run whose model logs to plot")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        sweep = sweep_table((ROOT / "trim" / "sweep.md").read_text())
        logs = model_logs(args.run)
        split = energy_split(ROOT / "doc" / "energy_split.csv")
    except (PlotError, OSError) as error:
        print(f"Error: plots: {error}", file=sys.stderr)
        return 1
    plot_dv(sweep, logs, out)
    plot_pfail(logs, out)
    plot_energy(split, out)
    print(f"plots: {out}/dv_code.png, p_fail.png, energy_split.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
