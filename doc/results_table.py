#!/usr/bin/env python3
"""Types out the README's results table from a signoff run's spec/values.csv.

    python3 doc/results_table.py build/signoff/torsa/spec/values.csv signoff/torsa.toml

One line a row of the configuration (locked and project rows), in its order: the limit, the
figure at each locked corner (for a mismatch row the worst of its samples at that corner, or
the sigma where the row judges one), met or not, and the netlist it came from: "extracted
colpair" where the row's bench holds the column pair (the configuration gives colpair a layout,
so signoff simulates its extraction there, the rest as schematic; signoff's own label,
"schematic", names the blocks that are not drawn), else the label signoff gives; the command benches say their own source (model, logic, flow). A row the run
did not measure prints "not measured". The output is pasted into README.md, which names the run.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
# command benches: where their figures come from, in the table's words
SOURCES = {"model": "model, block simulations on extracted colpair", "trim": "model",
           "trim_rtl": "logic, Icarus", "trim_flow": "flow, OpenROAD sky130hd"}


def rows_of(config: Path) -> list:
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    inc = data.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        rows += rows_of(config.parent.parent / path)
    return rows + data.get("spec", [])


def drawn_benches(config: Path) -> set:
    """Benches whose deck, or a bench file it includes, holds the drawn column pair."""
    data = tomllib.loads(config.read_text())
    if not any(c.get("name") == "colpair" and c.get("layout") for c in data.get("cell", [])):
        return set()
    root = config.parent.parent
    found = set()
    for bench in data.get("bench", []):
        if "deck" not in bench:
            continue
        text = (root / bench["deck"]).read_text()
        for inc in re.findall(r"^\.include\s+\$ROOT/(benches/\S+)", text, re.M):
            text += (root / inc).read_text()
        if re.search(r"\bcolpair\b|spice/(torsa|array)\.spice", text):
            found.add(bench["name"])
    return found


def main(values_csv: str, config: str) -> int:
    drawn = drawn_benches(Path(config))
    values, marks = {}, {}
    with open(values_csv, newline="") as f:
        for rec in csv.DictReader(f):
            corner = rec["where"].split(",")[0].split(" sample")[0].strip()
            # a row run at another temperature (`at`) goes in its corner's column, marked
            corner, _, at = corner.partition(" temp=")
            values.setdefault(rec["row"], {}).setdefault(corner, []).append(
                (float(rec["value"]), rec["netlist"]))
            if at:
                marks.setdefault(rec["row"], {})[corner] = f" ({float(at):g} C)"
    print("| row | limit | " + " | ".join(CORNERS) + " | state |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows_of(Path(config)):
        lo, hi = row.get("min"), row.get("max")
        unit = row.get("unit", "")
        limit = " to ".join(f"{v:g}" for v in (lo, hi) if v is not None) if lo is not None and hi is not None and lo != hi \
            else (f"= {lo:g}" if lo is not None and lo == hi else (f">= {lo:g}" if lo is not None else f"<= {hi:g}"))
        got = values.get(row["name"], {})
        cells, ok, nets = [], True, set()
        for c in CORNERS:
            vals = got.get(c)
            if not vals:
                cells.append("")
                continue
            nums = [v for v, _ in vals]
            nets.update(n for _, n in vals)
            worst = min(nums) if lo is not None and hi is None else max(nums) if hi is not None and lo is None \
                else max(nums, key=lambda v: max((lo or v) - v, v - (hi if hi is not None else v)))
            cells.append(f"{worst:.4g}" + marks.get(row["name"], {}).get(c, ""))
            ok &= (lo is None or worst >= lo) and (hi is None or worst <= hi)
        state = "not measured" if not got else ("met" if ok else ("missed (stretch)" if row.get("stretch") else "missed"))
        if got:
            bench = row.get("figure", "").split(".")[0]
            if bench in SOURCES:
                nets = {SOURCES[bench]}
            elif bench in drawn:
                nets = {"extracted colpair" if n in ("schematic", "configured") else n for n in nets}
            state += " (" + ", ".join(sorted(nets)) + ")"
        print(f"| {row['name']} | {limit} {unit} | " + " | ".join(cells) + f" | {state} |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
