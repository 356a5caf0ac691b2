#!/usr/bin/env python3
"""Read energy of the march by block, from one split-supply run of the march deck at tt.

    make energy      `make march`, then this script on its run folder
    python3 tools/energy.py [RUN] [--out build/energy] [--schedule benches/march_schedule.csv] [--csv FILE]

RUN is the folder where `signoff sim signoff/torsa.toml march --corner tt` wrote run.sp and
cells.spice (default build/signoff/torsa.sim.march/spec/march/tt); the settings signoff gives
ngspice are read from RUN/../../../spice/.spiceinit. A scratch copy of the deck goes to --out, in
which every block instance inside the parents (torsa, array, colpair, column) has its VDD pin on
a supply net of its own kind (ESUP_dff, ESUP_bitcell, ...); the parents carry those nets as extra
ports, and each net is fed from the macro's supply through its own 0 V source VE_<kind>. ngspice
runs that copy once; the deck's own wrdata writes march.dat, and one more wrdata writes
energy.dat: v(<supply>) and i(VE_<kind>) of each kind.

For each kind, E = v * i integrated over each read of phases checker_read and inverse_read, from
its CLK edge to the next, averaged: the windows and the trapezoids of measure.march, whose
e_read_pj figure this splits. The total is that figure computed by measure.march from the same
run's march.dat. The sum of the kinds must agree with it within AGREE; a pin left on the
macro's supply (not a block's VDD pin, e.g. a select tied high) is listed, as its current is
in the total only.

Each block is printed beside its budget, read from the table under "## Energy budget per read" in
doc/read_loop.md (--budget): its columns "block (make energy)", named as this script prints them,
and "budget, pJ"; a block left out of the table, or a budget over which a block ends, is named.

With --csv it also writes the split as a table (block, pJ per read, budget) for the datasheet's plot
(`make energy` writes doc/energy_split.csv). A design aid: it prints, and judges no design. It fails (a line `Error: energy: ...`, exit 1) if
an input is missing or does not parse (the budget table too), ngspice fails, or the sum and the total disagree.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import ROOT, MeasureError, march, read_wrdata  # noqa: E402

RUN = ROOT / "build" / "signoff" / "torsa.sim.march" / "spec" / "march" / "tt"
PARENTS = ("torsa", "array", "colpair", "column")
AGREE = 0.03            # largest |sum - total| / total accepted
BUDGET = ROOT / "doc" / "read_loop.md"
BUDGET_HEADING = "## Energy budget per read"
BUDGET_COLUMNS = ("block (make energy)", "budget, pJ")
LABELS = {"colpair": "column pair (drawn)", "dff": "flip-flops", "dhold": "hold delays", "icg": "clock gate", "control": "control", "row_decoder": "row decoder",
          "replica_trim": "replica trim", "precharge": "precharge", "sense_amp": "sense amplifiers",
          "write_driver": "write drivers", "out_latch": "out latches", "bitcell": "bit cells",
          "replica_cell": "replica cells"}


def logical_lines(text):
    """The deck's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """(nodes, subckt, params) of an X line."""
    fields = line.split()
    names = [i for i, field in enumerate(fields) if "=" not in field]
    last = names[-1]
    return fields[1:last], fields[last], fields[last + 1:]


def subckts(lines):
    """{name: port list} of every .subckt in the lines (the first definition of a name)."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            found.setdefault(fields[1].lower(), [port.upper() for port in fields[2:] if "=" not in port])
    return found


def drawn_parents(lines, ports):
    """PARENTS less those whose body holds no block (a flat extraction, as of the drawn colpair):
    such a parent is a block of its own."""
    holds, parent = {}, None
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            parent = fields[1].lower()
            holds.setdefault(parent, False)
        elif fields and fields[0].lower().startswith(".ends"):
            parent = None
        elif parent and fields and fields[0][0] in "xX" and instance(line)[1].lower() in ports:
            holds[parent] = True
    return tuple(p for p in PARENTS if holds.get(p, True))


def read_budget(text):
    """{printed block name: budget in pJ} from the first Markdown table under BUDGET_HEADING; its
    "total" row, if any, must equal the sum of the others within 0.005 pJ."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().startswith(BUDGET_HEADING))
    except StopIteration:
        raise MeasureError(f"no section '{BUDGET_HEADING}' in the budget page") from None
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.strip().startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            break
    if len(rows) < 3:
        raise MeasureError(f"no budget table under '{BUDGET_HEADING}'")
    header = rows[0]
    try:
        name_col, budget_col = (header.index(column) for column in BUDGET_COLUMNS)
    except ValueError:
        raise MeasureError(f"the budget table lacks a column of {BUDGET_COLUMNS}") from None
    known = set(LABELS.values())
    budget, total = {}, None
    for row in rows[2:]:
        if len(row) != len(header):
            raise MeasureError(f"budget row with {len(row)} cells, not {len(header)}: {row}")
        name = row[name_col]
        try:
            value = float(row[budget_col])
        except ValueError:
            raise MeasureError(f"budget of {name!r} is not a number: {row[budget_col]!r}") from None
        if name == "total":
            total = value
        elif name in known and name not in budget:
            budget[name] = value
        else:
            raise MeasureError(f"budget row {name!r} names no block of this script, or names one twice")
    if total is not None and abs(total - sum(budget.values())) > 0.005:
        raise MeasureError(f"the budget's total {total} is not the sum of its rows ({sum(budget.values()):.3f})")
    return budget


def split_supplies(deck, cells):
    """The split-supply copies of (deck, cells), the kinds, the supply node and the pins left on it."""
    files = [logical_lines(deck), logical_lines(cells)]
    ports = subckts(files[0] + files[1])
    if "torsa" not in ports or "VDD" not in ports["torsa"]:
        raise MeasureError("no subckt torsa with a VDD port in run.sp or cells.spice")
    parents = drawn_parents(files[0] + files[1], ports)
    kinds, parent, tops = set(), None, []
    for lines in files:
        for line in lines:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                parent = fields[1].lower() if fields[1].lower() in parents else None
            elif fields and fields[0].lower().startswith(".ends"):
                parent = None
            elif parent and fields and fields[0][0] in "xX":
                _, sub, _ = instance(line)
                if sub.lower() in ports and sub.lower() not in parents and "VDD" in ports[sub.lower()]:
                    kinds.add(sub.lower())
    kinds = sorted(kinds)
    nets = [f"ESUP_{kind}" for kind in kinds]
    left, out = [], []
    for lines in files:
        text, parent = [], None
        for line in lines:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt" and fields[1].lower() in parents:
                parent = fields[1].lower()
                line += " " + " ".join(nets)
            elif fields and fields[0].lower().startswith(".ends"):
                parent = None
            elif fields and fields[0][0] in "xX" and instance(line)[1].lower() in parents:
                nodes, sub, params = instance(line)
                if sub.lower() == "torsa" and not parent:
                    tops.append(nodes[ports["torsa"].index("VDD")])
                line = " ".join([fields[0], *nodes, *nets, sub, *params])
            elif parent and fields and fields[0][0] in "xX" and instance(line)[1].lower() in kinds:
                nodes, sub, params = instance(line)
                pin = ports[sub.lower()].index("VDD")
                if nodes[pin].upper() == "VDD":
                    nodes[pin] = f"ESUP_{sub.lower()}"
                line = " ".join([fields[0], *nodes, sub, *params])
            inner = parent and fields and fields[0][0] not in "*." and "VDD" in line.upper().split()
            if inner and not (fields[0][0] in "xX" and instance(line)[1].lower() in parents):
                left.append(f"{parent}.{fields[0]}")
            text.append(line)
        out.append(text)
    if len(tops) != 1:
        raise MeasureError(f"the deck holds {len(tops)} instances of torsa at its top level, not one")
    supply = tops[0]
    sources = [f"VE_{kind} {supply} ESUP_{kind} 0" for kind in kinds]
    currents = " ".join(f"i(VE_{kind})" for kind in kinds)
    deck_lines, saved, written = [], False, False
    for line in out[0]:
        low = line.strip().lower()
        if low.startswith(".options klu"):
            continue    # KLU had not finished the split copy after 59 CPU-minutes at tt; Sparse takes 17
        if low.startswith(".control"):
            deck_lines += sources
        if low.startswith("save "):
            line, saved = f"{line} {currents}", True
        deck_lines.append(line)
        if low.startswith("wrdata march.dat"):
            deck_lines.append(f"wrdata energy.dat v({supply}) {currents}")
            written = True
    if not (saved and written):
        raise MeasureError("run.sp has no `save` line or no `wrdata march.dat` line in its .control")
    return "\n".join(deck_lines) + "\n", "\n".join(out[1]) + "\n", kinds, supply, left


def split_energies(folder, kinds, supply, schedule):
    """({kind: pJ per read}, total pJ per read as measure.march computes e_read_pj)."""
    cycles, period = march.read_schedule(schedule)
    figures, notes = march.measure(read_wrdata(folder / march.DATA, march.COLUMNS), cycles, period)
    columns = [f"v({supply.lower()})"] + [f"i(ve_{kind})" for kind in kinds]
    data = read_wrdata(folder / "energy.dat", ["time"] + columns)
    energy = {}
    for kind in kinds:
        power = data[columns[0]] * data[f"i(ve_{kind})"]
        reads = [march.integral(data["time"], power, start, stop) for start, stop in notes["read_windows"]]
        energy[kind] = float(np.mean(reads)) * 1e12
    return energy, figures["e_read_pj"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read energy of the march by block (split supplies).")
    parser.add_argument("run", nargs="?", default=str(RUN), help="folder holding run.sp and cells.spice")
    parser.add_argument("--out", default=str(ROOT / "build" / "energy"), help="scratch folder")
    parser.add_argument("--schedule", default=str(march.SCHEDULE), help="the march's schedule")
    parser.add_argument("--csv", help="also write the split to this file")
    parser.add_argument("--budget", default=str(BUDGET), help="the page holding the budget table")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    try:
        try:
            budget = read_budget(Path(args.budget).read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"{args.budget} cannot be read ({error.__class__.__name__})") from None
        texts = {}
        for name in ("run.sp", "cells.spice", "../../../spice/.spiceinit"):
            try:
                texts[name] = (run / name).read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise MeasureError(f"{run / name} cannot be read ({error.__class__.__name__}): "
                                   "run `signoff sim signoff/torsa.toml march --corner tt` first") from None
        deck, cells, kinds, supply, left = split_supplies(texts["run.sp"], texts["cells.spice"])
        if out.exists():
            shutil.rmtree(out)
        (out / "spice").mkdir(parents=True)
        (out / "run.sp").write_text(deck)
        (out / "cells.spice").write_text(cells)
        (out / "spice" / ".spiceinit").write_text(texts["../../../spice/.spiceinit"])
        env = dict(os.environ, SPICE_USERINIT_DIR=str((out / "spice").resolve()))
        print(f"energy: ngspice on {out / 'run.sp'} ({len(kinds)} supplies), log in {out / 'run.log'}", flush=True)
        with open(out / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise MeasureError(f"ngspice exited with {done.returncode} (see {out / 'run.log'})")
        energy, total = split_energies(out, kinds, supply, args.schedule)
    except (MeasureError, OSError) as error:
        print(f"Error: energy: {error}", file=sys.stderr)
        return 1
    status = report(energy, total, supply, left, budget)
    if status == 0 and args.csv:
        write_csv(Path(args.csv), energy, total, budget)
    return status


def write_csv(path, energy, total, budget):
    """The split as block,pj_per_read,budget_pj rows, largest first, then the march's own total."""
    lines = ["# GENERATED by tools/energy.py (make energy): read energy per block, march at tt, split supplies;"
             " budget from doc/read_loop.md",
             "block,pj_per_read,budget_pj"]
    for kind in sorted(energy, key=energy.get, reverse=True):
        name = LABELS.get(kind, kind)
        lines.append(f"{name},{energy[kind]:.4f},{budget[name]:.4f}" if name in budget else f"{name},{energy[kind]:.4f},")
    lines.append(f"total (e_read_pj),{total:.4f},{sum(budget.values()):.4f}")
    path.write_text("\n".join(lines) + "\n")


def report(energy, total, supply, left, budget):
    """Print the split beside the budget; 1 if the blocks' sum and the total disagree by more than AGREE."""
    share = sum(energy.values())
    print(f"{'block':<20}{'pJ/read':>9}{'share':>8}{'budget':>9}{'over':>9}")
    over, unbudgeted = [], []
    for kind in sorted(energy, key=energy.get, reverse=True):
        name = LABELS.get(kind, kind)
        line = f"{name:<20}{energy[kind]:>9.3f}{energy[kind] / share:>8.1%}"
        if name in budget:
            line += f"{budget[name]:>9.3f}{energy[kind] - budget[name]:>+9.3f}"
            if energy[kind] > budget[name]:
                over.append(name)
        else:
            unbudgeted.append(name)
        print(line)
    print(f"{'sum of blocks':<20}{share:>9.3f}{'':>8}{sum(budget.values()):>9.3f}{share - sum(budget.values()):>+9.3f}")
    if over:
        print(f"over budget: {', '.join(over)}")
    if unbudgeted:
        print(f"not in the budget table: {', '.join(unbudgeted)}")
    print(f"{'total (e_read_pj)':<18}{total:>9.3f}   measure.march on the same run's i({supply}); "
          f"sum - total = {share - total:+.3f} pJ ({(share - total) / total:+.2%})")
    if left:
        print(f"on the macro's supply outside any block's VDD pin (in the total only): {', '.join(sorted(set(left)))}")
    if not abs(share - total) <= AGREE * abs(total):
        print(f"Error: energy: the blocks' sum and the total differ by more than {AGREE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
