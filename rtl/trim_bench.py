#!/usr/bin/env python3
"""The `trim` command bench: the model's per-code table at this corner, then the controller's
Icarus bench in corner mode on that table (one die, fixed seed); prints code, fail and
code_difference against the code trim/codes.sp gives this corner_index.

    python3 rtl/trim_bench.py [--table FILE] [--seed N]

Runs in signoff's command-bench environment (SIGNOFF_CORNER, SIGNOFF_DIR,
SIGNOFF_CORNER_INDEX); --table skips the model and reads FILE instead.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_trim_rtl import CASES, FINISH, ROOT, simulate  # noqa: E402

DIE_SEED = 1
TABLE_COLUMNS = ["code", "dv_sa_mean_uv", "dv_sa_sigma_uv", "offset_sigma_uv", "dv_worst20_uv",
                 "r7_fail"]
INT = re.compile(r"^-?[0-9]+$")
R7_MARGIN_UV = 115000   # design review R7: the 100 mV row plus the model's 15 mV tolerance


def parse_table(text: str) -> list:
    """The model's per-code table: eight rows of six integers, codes 0..7 in order."""
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        f = s.split()
        if len(f) != 6 or not all(INT.match(x) for x in f):
            raise ValueError(f"table line {n}: six integers wanted: {line!r}")
        row = dict(zip(TABLE_COLUMNS, map(int, f)))
        if row["code"] != len(rows):
            raise ValueError(f"table line {n}: code {row['code']} where {len(rows)} is due")
        if row["dv_sa_sigma_uv"] < 0 or row["offset_sigma_uv"] < 0:
            raise ValueError(f"table line {n}: a negative sigma")
        if row["r7_fail"] not in (0, 1):
            raise ValueError(f"table line {n}: r7_fail is {row['r7_fail']}, not 0 or 1")
        if row["dv_worst20_uv"] < R7_MARGIN_UV and not row["r7_fail"]:
            raise ValueError(f"table line {n}: worst of twenty {row['dv_worst20_uv']} uV is below "
                             f"R7's {R7_MARGIN_UV} uV, yet r7_fail is 0")
        rows.append(row)
    if len(rows) != 8:
        raise ValueError(f"table has {len(rows)} codes, not 8")
    return rows


CODE_PARAM = re.compile(r"^\.param\s+trim_code\s*=\s*\{(.*)\}\s*$")
BRANCH = re.compile(r"^corner_index\s*==\s*([0-9]+)\s*\?\s*([0-9]+)\s*:\s*")


def parse_codes_sp(text: str) -> tuple:
    """trim/codes.sp's one `.param trim_code = {corner_index == 0 ? A : ... : Z}` line:
    ({corner_index: code}, code of every index not named)."""
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    params = [ln for ln in lines if re.match(r"^\.param\s+trim_code\b", ln.strip())]
    if len(params) != 1:
        raise ValueError(f"codes.sp: {len(params)} '.param trim_code' lines, not 1")
    m = CODE_PARAM.match(params[0].strip())
    if not m:
        raise ValueError(f"codes.sp: unparsable line {params[0]!r}")
    body, codes = m.group(1).strip(), {}
    while True:
        b = BRANCH.match(body)
        if not b:
            break
        idx, code = int(b.group(1)), int(b.group(2))
        if idx in codes:
            raise ValueError(f"codes.sp: corner_index {idx} named twice")
        codes[idx] = code
        body = body[b.end():]
    if not re.fullmatch(r"[0-9]+", body.strip()):
        raise ValueError(f"codes.sp: the last branch is not a code: {body!r}")
    default = int(body.strip())
    if not codes or any(c > 7 for c in list(codes.values()) + [default]):
        raise ValueError("codes.sp: no corner named, or a code past 7")
    return codes, default


def code_for(codes_sp: tuple, corner_index: int) -> int:
    codes, default = codes_sp
    return codes.get(corner_index, default)


FIG = re.compile(r"^(code|fail|cycles) = ([0-9]+)$")
DIE = re.compile(r"^die seed [0-9]+ code [0-7]: [0-9]+ of 512 bit reads fail, r7_fail [01]$")


def parse_corner_log(text: str) -> dict:
    """The bench's corner-mode output: code, fail and cycles, each once, then END corner."""
    figs, end = {}, False
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            if m.group(1) in figs:
                raise ValueError(f"bench: {m.group(1)} printed twice")
            figs[m.group(1)] = int(m.group(2))
        elif line == "END corner":
            end = True
        elif not (DIE.match(line) or FINISH.match(line) or not line.strip()):
            raise ValueError(f"bench: unexpected line {line!r}")
    if not end or set(figs) != {"code", "fail", "cycles"}:
        raise ValueError("bench: no complete corner result (code, fail, cycles, END corner)")
    if figs["code"] > 7 or figs["fail"] > 1:
        raise ValueError(f"bench: code {figs['code']} fail {figs['fail']} out of range")
    return figs


def run_corner(table: Path, work: Path, seed: int = DIE_SEED) -> dict:
    """One search by the controller on the model macro with this table and die."""
    parse_table(table.read_text())
    out = simulate("trim_corner", CASES, ["+mode=corner", f"+table={table}", f"+seed={seed}"], work,
                   timeout=300)
    return parse_corner_log(out)


def model_table(path: Path, work: Path) -> None:
    # the model's own figures go to its log: this bench prints only its own
    r = subprocess.run([sys.executable, "-m", "model", "--predict-only", "--table", str(path)],
                       capture_output=True, text=True)
    (work / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not path.is_file():
        raise RuntimeError(f"the model's predict-only mode exited {r.returncode}, table {path}:\n"
                           f"{r.stdout[-2000:]}{r.stderr[-2000:]}")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--table", help="a per-code table to use in place of the model's")
    ap.add_argument("--seed", type=int, default=DIE_SEED, help="the die's seed")
    ap.add_argument("--codes", default="trim/codes.sp", help="the committed code table")
    args = ap.parse_args()
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        work = Path(os.environ["SIGNOFF_DIR"])
        index = int(os.environ["SIGNOFF_CORNER_INDEX"])
    except (KeyError, ValueError) as e:
        print(f"trim: signoff's environment is incomplete: {e}", file=sys.stderr)
        return 2
    try:
        table = Path(args.table) if args.table else work / "table.txt"
        if not args.table:
            model_table(table, work)
        committed = code_for(parse_codes_sp(Path(args.codes).read_text()), index)
        res = run_corner(table.resolve(), work, args.seed)
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as e:
        print(f"trim at {corner}: {e}", file=sys.stderr)
        return 1
    print(f"corner {corner} (corner_index {index}), die seed {args.seed}, table {table}; "
          f"trim/codes.sp gives code {committed}")
    print(f"code = {res['code']}")
    print(f"fail = {res['fail']}")
    print(f"code_difference = {abs(res['code'] - committed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
