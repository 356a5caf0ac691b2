#!/usr/bin/env python3
"""Each block's shortest bench, once, at the crossings of the specification's ranges.

    python3 tools/crossings.py          (make crossings; outside CI)

A design aid that records; `signoff run` judges the locked corners. Writes doc/crossings.md;
every run stays under build/crossings/. A scratch configuration (signoff/torsa.toml plus one
[[corner]] a point, with the corner_index of the process's locked corner) lets `signoff sim`
run snm, offset, cratio and read, nominal, at every point. The read slice runs at the trim
code found for its process at 1.62 V and 85 C (design review R8) by trim/sweep.py's rule and
margin, code by code from 0; a code other than the deck's own runs from a copy of signoff's
deck with its one trim_code line replaced (as trim/sweep.py makes it), under the start-up
file that signoff wrote for its own runs (SPICE_USERINIT_DIR).

Each figure is printed beside the limit of the row that names it. Exit 1 when a run did not
run, printed an error line, or left a figure missing or garbled; figures outside a limit are
listed and do not change the exit status.
"""
import datetime
import importlib.util
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.md"
JOBS = 2
RUN_TIMEOUT_S = 900
FIGURES = {"snm": ["read_snm_mv"], "offset": ["vos_mv"],
           "cratio": ["c_ratio", "c_bl_ff", "c_rbl_ff"],
           "read": ["reads_correct", "dv_sae_mv", "bl_restore_mv", "bl_next_edge_v", "t_sae_ns"]}

# the specification's ranges: 1.62 to 1.98 V, -40 to 85 C
VLO, VHI, TLO, THI = 1.62, 1.98, -40, 85
# process, supply, temperature, passives (None: the locked corner's), why
CROSSINGS = [
    ("ss", VHI, TLO, None, "slow and cold, at high supply"),
    ("ss", VHI, THI, None, "slow at high supply, hot"),
    ("ff", VLO, THI, None, "fast and hot at low supply"),
    ("ff", VHI, TLO, None, "fast and cold"),
    ("ff", VLO, TLO, None, "fast and cold at low supply"),
    ("sf", VLO, TLO, None, "sf at the other temperature end"),
    ("fs", VLO, TLO, None, "fs at the other temperature end"),
    ("ff", VHI, THI, "high", "passives high against fast devices"),
    ("ss", VLO, TLO, "low", "passives low against slow devices"),
]
TRIM_POINT = (VLO, THI)
CODE_ENDS = [(VLO, TLO), (VHI, THI), (VHI, TLO)]

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(?:error|fatal)\b.*$|^.*(?:timestep too small|simulation\(s\) "
                        r"aborted).*$", re.I | re.M)
TRIM_LINE = re.compile(r"^\.param\s+trim_code\s*=(.*)$", re.M)
INDEX_LINE = re.compile(r"^\.param\s+corner_index\s*=\s*(\d+)\s*$", re.M)
READS = {}


def load_sweep():
    spec = importlib.util.spec_from_file_location("trim_sweep", ROOT / "trim/sweep.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def load_config(path=ROOT / "signoff/torsa.toml"):
    """Locked corners and [[spec]] rows of a configuration and the files it includes."""
    corners, rows, todo = [], [], [path]
    while todo:
        data = tomllib.loads(todo.pop(0).read_text())
        inc = data.get("include", [])
        todo += [ROOT / p for p in ([inc] if isinstance(inc, str) else inc)]
        corners += data.get("corner", [])
        rows += data.get("spec", [])
    return corners, rows


# ---- parsing -------------------------------------------------------------------------

def parse_figures(text):
    """Every 'name = value' line: name -> list of the printed values, as strings."""
    found = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            found.setdefault(m.group(1), []).append(m.group(2))
    return found


def figure(found, name):
    """(value, None) for a figure printed as one finite number, else (None, reason)."""
    raw = found.get(name)
    if not raw:
        return None, "not printed"
    try:
        values = {float(v) for v in raw}
    except ValueError:
        return None, f"garbled: {name} = {raw[-1]}"
    if len(values) > 1 or not all(math.isfinite(v) for v in values):
        return None, f"garbled: {name} = {', '.join(raw)}"
    return values.pop(), None


def deck_code(deck):
    """The trim code that a deck written by signoff gives, or None where it can't be read."""
    trim, index = TRIM_LINE.findall(deck), set(INDEX_LINE.findall(deck))
    if len(trim) != 1 or len(index) != 1:
        return None
    index = index.pop()
    expr = trim[0].strip()
    if re.fullmatch(r"\d+", expr):
        return int(expr)
    m = re.fullmatch(r"\{((?:\s*corner_index\s*==\s*\d+\s*\?\s*\d+\s*:)+)\s*(\d+)\s*\}", expr)
    if not m:
        return None
    for i, code in re.findall(r"corner_index\s*==\s*(\d+)\s*\?\s*(\d+)", m.group(1)):
        if i == index:
            return int(code)
    return int(m.group(2))


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    text = (f"= {lo}" if lo == hi else f"{lo} to {hi}") if lo is not None and hi is not None \
        else f"at least {lo}" if lo is not None else f"at most {hi}"
    if row.get("statistic"):
        text = f"{row['statistic']} of {row.get('samples')} seeds {text}"
    return f"{text} {row.get('unit', '')}".strip()


def outside(value, row):
    """True or False against the row's limit; None for a row on a statistic of seeds."""
    if row.get("statistic"):
        return None
    lo, hi = row.get("min"), row.get("max")
    return (lo is not None and value < lo) or (hi is not None and value > hi)


def read_log(folder, error=""):
    """{'figures', 'error'} of a finished run folder (run.log and post.log)."""
    logs = [folder / n for n in ("run.log", "post.log") if (folder / n).is_file()]
    if not error and not logs:
        error = "no run.log: the run did not run"
    text = "\n".join(p.read_text(errors="replace") for p in logs)
    m = ERROR_LINE.search(text)
    if m and not error:
        error = "printed: " + m.group(0).strip()[:160]
    return {"figures": parse_figures(text), "error": error, "dir": folder}


# ---- points and runs ------------------------------------------------------------------

def make_points(corners):
    """Unique points, each {'name', 'process', 'vdd', 'temp', 'res', 'index', 'why'}."""
    lock = {c["process"]: c for c in corners}
    points = {}

    def add(process, vdd, temp, res, why):
        c = lock[process]
        key = (process, vdd, temp, res or c.get("res"))
        if key not in points:
            same = [k["name"] for k in corners
                    if (k["process"], k["vdd"], k["temp"], k.get("res")) == key]
            name = same[0] if same else "x_{}_{}_{}_{}".format(
                process, round(vdd * 100), f"m{-temp}" if temp < 0 else temp, key[3] or "typ")
            points[key] = {"name": name, "process": process, "vdd": vdd, "temp": temp,
                           "res": key[3], "index": c["params"]["corner_index"], "why": []}
        if why not in points[key]["why"]:
            points[key]["why"].append(why)
        return points[key]

    trim_at = {}
    for c in corners:
        p = c["process"]
        trim_at[p] = add(p, *TRIM_POINT, None, "trim point")
        for vdd, temp in CODE_ENDS:
            add(p, vdd, temp, None, "an end, at the trim code")
        add(p, c["vdd"], c["temp"], None, "the locked corner")
    for p, vdd, temp, res, why in CROSSINGS:
        add(p, vdd, temp, res, why)
    return list(points.values()), trim_at


def write_scratch(points, path):
    lines = ["# scratch configuration of tools/crossings.py", 'include = "signoff/torsa.toml"', ""]
    for p in points:
        if p["name"].startswith("x_"):
            lines += ["[[corner]]", f'name = "{p["name"]}"', f'process = "{p["process"]}"',
                      f"vdd = {p['vdd']}", f"temp = {p['temp']}"]
            if p["res"]:
                lines += [f'res = "{p["res"]}"', f'cap = "{p["res"]}"']
            lines += [f"params = {{corner_index = {p['index']}}}", ""]
    path.write_text("\n".join(lines))


def read_at(point, code, done=READS):
    """The read slice at a point and a code: signoff's run where the deck's code is that
    code, else a copy of its deck with the trim_code line replaced, run under the start-up
    file that signoff wrote for its own runs."""
    key = (point["name"], code)
    if key in done:
        return done[key]
    src = OUT / "sim/spec/read" / point["name"]
    deck = (src / "run.sp").read_text() if (src / "run.sp").is_file() else ""
    if not deck or not (src / "cells.spice").is_file():
        run = read_log(src, "signoff sim left no deck for read")
    elif deck_code(deck) == code:
        run = read_log(src)
    elif len(TRIM_LINE.findall(deck)) != 1:
        run = read_log(src, "the deck has no single trim_code line")
    elif not (OUT / "sim/spice/.spiceinit").is_file():
        run = read_log(src, "signoff sim left no .spiceinit (build/crossings/sim/spice)")
    else:
        work = OUT / "runs" / point["name"] / f"code{code}"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        shutil.copy(src / "cells.spice", work / "cells.spice")
        (work / "run.sp").write_text(TRIM_LINE.sub(f".param trim_code = {code}", deck))
        try:
            res = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=work,
                                 capture_output=True, text=True, timeout=RUN_TIMEOUT_S,
                                 env=dict(os.environ, SPICE_USERINIT_DIR=str(OUT / "sim/spice")))
            (work / "run.log").write_text(res.stdout + res.stderr)
            run = read_log(work, "" if res.returncode == 0 else f"ngspice exited {res.returncode}")
        except subprocess.TimeoutExpired:
            run = read_log(work, f"ngspice timed out after {RUN_TIMEOUT_S} s")
    done[key] = run
    return run


def search(point, sweep):
    """trim/sweep.py's rule at the trim point: codes from 0 to the first at the margin."""
    dv = {}
    for code in sweep.CODES:
        run = read_at(point, code)
        dv[code] = None if run["error"] else figure(run["figures"], "dv_sae_mv")[0]
        if dv[code] is not None and dv[code] >= sweep.MARGIN_MV:
            break
    return sweep.choose(dv), dv


# ---- the record -----------------------------------------------------------------------

def git(*args):
    res = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    return res.stdout.strip() if res.returncode == 0 else "(git failed)"


def fmt(v):
    return f"{v:.4g}" if isinstance(v, float) else str(v)


def main():
    t0 = time.time()
    sweep = load_sweep()
    corners, rows = load_config()
    points, trim_at = make_points(corners)
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True, exist_ok=True)
    write_scratch(points, OUT / "crossings.toml")
    cmd = ["signoff", "sim", str((OUT / "crossings.toml").relative_to(ROOT)), *FIGURES,
           "--corner", ",".join(p["name"] for p in points), "--samples", "0", "-j", str(JOBS),
           "--out", str((OUT / "sim").relative_to(ROOT))]
    print(f"crossings: {len(points)} points: {' '.join(cmd)}", flush=True)
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (OUT / "sim.log").write_text(res.stdout + res.stderr)

    with ThreadPoolExecutor(JOBS) as pool:
        found = dict(zip(trim_at, pool.map(lambda p: search(trim_at[p], sweep), trim_at)))
    code = {p: found[p][0] for p in found}
    with ThreadPoolExecutor(JOBS) as pool:
        reads = list(pool.map(lambda p: read_at(p, code[p["process"]]), points))

    by_figure = {(r["figure"].split(".")[0], r["figure"].split(".")[1]): r for r in rows
                 if "." in r.get("figure", "")}
    columns = [(b, f) for b in FIGURES for f in FIGURES[b]]
    columns += [k for k in by_figure if k[0] in FIGURES and k not in columns]
    table, failed, missed = [], [], []
    for p, read in zip(points, reads):
        cells, runs = [], {"read": read}
        for bench, name in columns:
            run = runs.setdefault(bench, read_log(OUT / "sim/spec" / bench / p["name"]))
            where = f"{p['name']} {bench}" + (f" at code {code[p['process']]}"
                                             if bench == "read" else "")
            value, why = figure(run["figures"], name)
            row = by_figure.get((bench, name))
            if run["error"]:
                cells.append("FAIL" + ("" if why else f" ({fmt(value)})"))
                if not run.get("listed"):
                    run["listed"] = True
                    failed.append(f"{where}: {run['error']} ({run['dir'].relative_to(ROOT)})")
            elif why:
                cells.append("FAIL")
                failed.append(f"{where}.{name}: {why} ({run['dir'].relative_to(ROOT)})")
            elif row and outside(value, row):
                cells.append(f"**{fmt(value)}** outside")
                missed.append(f"{where}.{name} = {fmt(value)}, row {row['name']}: "
                              f"{limit_text(row)}")
            else:
                cells.append(fmt(value))
        table.append(cells)
    for p in trim_at:
        for k, dv in found[p][1].items():
            if dv is None:
                run = read_at(trim_at[p], k)
                failed.append(f"{trim_at[p]['name']} read.dv_sae_mv (code {k}, trim search): "
                              f"{run['error'] or figure(run['figures'], 'dv_sae_mv')[1]}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall, cpu_s = time.time() - t0, cpu.ru_utime + cpu.ru_stime
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if re.match(r"(spice|benches|trim|measure|signoff)/", line[3:])]
    kit_rc = sum(len(re.findall(r"sky130_fd_pr__(?:res|cap)_", (d / "cells.spice").read_text()
                                + (d / "run.sp").read_text()))
                 for d in (OUT / "sim/spec").glob("*/*") if (d / "cells.spice").is_file())
    L = ["# Crossings of the specification's ranges", "",
         "GENERATED by tools/crossings.py (`make crossings`); do not edit. A record of the",
         "design as it stood at the commit below, not a sign-off: `signoff run` judges the",
         "locked corners. Each block's shortest bench (snm, offset, cratio, read), one nominal",
         "run (no mismatch), at points of process, supply, temperature and passives that the",
         "locked corners do not hold, and at every process's four supply and temperature ends",
         "and its locked corner.", "",
         f"- Command: `make crossings` (`python3 tools/crossings.py`), "
         f"{datetime.datetime.now():%Y-%m-%d %H:%M}; wall time {wall / 60:.1f} min, CPU time "
         f"{cpu_s / 60:.1f} min (ngspice and signoff, at most {JOBS} runs at a time).",
         f"- Commit {git('rev-parse', '--short', 'HEAD')}" + (
             " with uncommitted changes in " + ", ".join(changed) if changed else
             ", no uncommitted changes in spice/, benches/, trim/, measure/ or signoff/") + ".",
         f"- Runs: `{' '.join(cmd)}` (exit {res.returncode}); reads at another code than the "
         "deck's under build/crossings/runs/POINT/codeK/.",
         f"- Trim code: for each process, the read slice at {VLO} V and {THI} C, code by code from"
         f" 0; the first code whose dv_sae_mv is at least {sweep.MARGIN_MV:.0f} mV, plus one of "
         "guard (trim/sweep.py's rule, one nominal run a code). Every read of that process runs "
         "at that code.",
         "- A figure is printed beside the limit of the row that names it; 'outside' marks one "
         "outside that limit; FAIL marks a run that printed an error line (with the figure it "
         "printed, if any) or a figure missing or garbled. Rows on twenty seeds are seen here at "
         "one nominal run.", ""]
    L += ["## Trim codes", "", "| process | point | dv_sae_mv by code | code |",
          "|---|---|---|---|"]
    for p, (chosen, dv) in found.items():
        L.append(f"| {p} | {trim_at[p]['name']} | " + ", ".join(
            f"{k}: {'FAIL' if v is None else fmt(v)}" for k, v in dv.items()) + f" | {chosen}"
            + ("" if any(v is not None and v >= sweep.MARGIN_MV for v in dv.values()) else
               ": no code reached the margin") + " |")
    L += ["", "## Outside a limit", ""] + [f"- {m}" for m in missed] + (["- none"] if not missed
                                                                         else [])
    L += ["", "## Failed runs", ""] + [f"- {f}" for f in failed] + (["- none"] if not failed
                                                                    else [])
    L += ["", "## Figures", "",
          "| point | process | V | C | passives | code | " + " | ".join(
              f"{b}.{f}" for b, f in columns) + " | why |",
          "|---" * (len(columns) + 7) + "|",
          "| limit | | | | | | " + " | ".join(
              limit_text(by_figure[c]) if c in by_figure else "" for c in columns) + " | |"]
    for p, cells in zip(points, table):
        L.append(f"| {p['name']} | {p['process']} | {p['vdd']} | {p['temp']} | "
                 f"{p['res'] or 'typical'} | {code[p['process']]} | " + " | ".join(cells)
                 + f" | {'; '.join(p['why'])} |")
    L += ["", "## Passives", "",
          f"The netlists of these runs hold {kit_rc} kit resistor or capacitor devices; the "
          "passives setting reaches the benches only through them or the transistor models. "
          "Each passives point against the locked corner of the same process, supply and "
          "temperature:"]
    for p in points:
        base = next((q for q in points if q is not p and q["name"] in {c["name"] for c in corners}
                     and (q["process"], q["vdd"], q["temp"])
                     == (p["process"], p["vdd"], p["temp"])),
                    None)
        if p["name"].startswith("x_") and base and p["res"] != base["res"]:
            a, b = table[points.index(p)], table[points.index(base)]
            L.append(f"- {p['name']} against {base['name']}: " + (
                "every figure equal." if a == b else "differ: " + ", ".join(
                    f"{c[0]}.{c[1]} {y} -> {x}" for c, x, y in zip(columns, a, b) if x != y) + "."))
    DOC.write_text("\n".join(L) + "\n")
    for line in missed + failed:
        print("crossings:", line)
    print(f"crossings: {len(points)} points, codes {code}, {len(missed)} outside a limit, "
          f"{len(failed)} failed; {DOC.relative_to(ROOT)} written, {wall:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
