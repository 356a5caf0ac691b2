#!/usr/bin/env python3
"""Prints each bench run's wall time from a signoff run's folders (design review R9).

    python3 tools/bench_times.py [build/signoff/torsa/spec]

signoff writes each run's deck (run.sp) before ngspice starts and its log (run.log, and
post.log where a post script ran) as it ends; for a command bench, command.log.cmd before
the command starts and command.log as it ends. A run's wall time is taken as the last of
the end files' modification times less the start file's. One line a bench: its runs, the sum and the
longest, in seconds. It records; it judges nothing. A folder with no runs fails.
"""
import sys
from pathlib import Path


def main(spec_dir: str = "build/signoff/torsa/spec") -> int:
    root = Path(spec_dir)
    benches = sorted(p for p in root.iterdir() if p.is_dir()) if root.is_dir() else []
    if not benches:
        print(f"bench_times: no bench folders under {root}", file=sys.stderr)
        return 1
    print(f"{'bench':<10} {'runs':>5} {'sum_s':>8} {'longest_s':>10}  longest run")
    for bench in benches:
        times = []
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            deck = run / "run.sp" if (run / "run.sp").is_file() else run / "command.log.cmd"
            ends = [f.stat().st_mtime for f in (run / "run.log", run / "post.log", run / "command.log")
                    if f.is_file()]
            if deck.is_file() and ends:
                times.append((max(ends) - deck.stat().st_mtime, run.name))
        if not times:
            print(f"{bench.name:<10} {0:>5} {'':>8} {'':>10}  no finished run")
            continue
        longest = max(times)
        print(f"{bench.name:<10} {len(times):>5} {sum(t for t, _ in times):>8.0f} "
              f"{longest[0]:>10.0f}  {longest[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
