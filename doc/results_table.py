#!/usr/bin/env python3
"""Types out the README's results table from a signoff run's spec/values.csv.

    python3 doc/results_table.py build/signoff/torsa/spec/values.csv signoff/torsa.toml

One line a row of the configuration (locked and project rows), in its order: the limit, the
figure at each locked corner (for a mismatch row the worst of its samples at that corner, or
the sigma where the row judges one), met or not, and the netlist it came from. A row the run
did not measure prints "not measured". The output is pasted into README.md, which names the run.
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]


def rows_of(config: Path) -> list:
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    inc = data.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        rows += rows_of(config.parent.parent / path)
    return rows + data.get("spec", [])


def main(values_csv: str, config: str) -> int:
    values = {}
    with open(values_csv, newline="") as f:
        for rec in csv.DictReader(f):
            corner = rec["where"].split(",")[0].split(" sample")[0].strip()
            values.setdefault(rec["row"], {}).setdefault(corner, []).append(
                (float(rec["value"]), rec["netlist"]))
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
            cells.append(f"{worst:.4g}")
            ok &= (lo is None or worst >= lo) and (hi is None or worst <= hi)
        state = "not measured" if not got else ("met" if ok else ("missed (stretch)" if row.get("stretch") else "missed"))
        if got:
            state += " (" + ", ".join(sorted(nets)) + ")"
        print(f"| {row['name']} | {limit} {unit} | " + " | ".join(cells) + f" | {state} |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
