#!/usr/bin/env python3
"""The `trim_rtl` command bench: the controller's self-checking Icarus bench on the model macro
(tables in tests/cases/trim) and its reset test. Last lines: failures = N, unknown_outputs = N.
Exits non-zero when a compile or a run fails or its output can't be read."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ["rtl/tb/torsa_model.sv", "rtl/tb/tb_trim_search.sv", "rtl/trim_search.sv"]
RESET = ["rtl/tb/tb_trim_reset.sv", "rtl/trim_search.sv"]
FINISH = re.compile(r"^\S+: \$finish called at [0-9]+ \(1ps\)$")


def simulate(name: str, sources: list, args: list, work: Path, timeout: int = 600) -> str:
    """Compile SOURCES with Icarus and run them with ARGS in WORK; NAME.log keeps the output."""
    vvp = work / f"{name}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(ROOT / s) for s in sources],
                       capture_output=True, text=True)
    if r.returncode != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed on {name} ({r.returncode}):\n{r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", str(vvp)] + args, capture_output=True, text=True, timeout=timeout)
    (work / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"vvp {name} exited {r.returncode}:\n{r.stdout}{r.stderr}")
    return r.stdout


def count_cases(text: str) -> int:
    """Failed checks of the case bench; its own count must agree with its PASS/FAIL lines."""
    passed = failed = 0
    totals, end = {}, False
    for line in text.splitlines():
        if line.startswith("PASS "):
            passed += 1
        elif line.startswith("FAIL "):
            failed += 1
        elif m := re.match(r"^(checks|failures) = ([0-9]+)$", line):
            totals[m.group(1)] = int(m.group(2))
        elif line == "END cases":
            end = True
        elif not (line.startswith("TABLE ERROR ") or line.startswith("  marginal die seed ")
                  or FINISH.match(line) or not line.strip()):
            raise ValueError(f"case bench: unexpected line {line!r}")
    if not end or totals != {"checks": passed + failed, "failures": failed} or passed + failed == 0:
        raise ValueError(f"case bench: {passed} PASS and {failed} FAIL lines against its totals "
                         f"{totals}, end seen: {end}")
    return failed


def count_unknown(text: str) -> int:
    """Output bits found x or z by the reset test, summed over its samples."""
    shown, totals, end = 0, {}, False
    for line in text.splitlines():
        if m := re.match(r"^UNKNOWN .*: ([0-9]+) output bits x or z", line):
            shown += int(m.group(1))
        elif m := re.match(r"^(samples|unknown_outputs) = ([0-9]+)$", line):
            totals[m.group(1)] = int(m.group(2))
        elif line == "END reset":
            end = True
        elif not (FINISH.match(line) or not line.strip()):
            raise ValueError(f"reset test: unexpected line {line!r}")
    if not end or set(totals) != {"samples", "unknown_outputs"} or totals["samples"] == 0 \
            or totals["unknown_outputs"] != shown:
        raise ValueError(f"reset test: totals {totals} against {shown} shown, end seen: {end}")
    return totals["unknown_outputs"]


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/trim_rtl")
    work.mkdir(parents=True, exist_ok=True)
    try:
        cases = simulate("cases", CASES, [f"+cases={ROOT / 'tests/cases/trim'}"], work)
        reset = simulate("reset", RESET, [], work)
        failures = count_cases(cases)
        unknown = count_unknown(reset)
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as e:
        print(f"trim_rtl: {e}", file=sys.stderr)
        return 1
    # the checks and unknown samples as lines, the figures once, at the end
    for line in (cases + reset).splitlines():
        if line.startswith(("PASS ", "FAIL ", "UNKNOWN ")):
            print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
