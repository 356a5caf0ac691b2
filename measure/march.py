"""Figures of bench march: read data, clock-to-Q, Q held on writes, read energy, leakage.

Bench march (benches/march.sp) runs the whole macro through the schedule that
benches/gen_march.py wrote (benches/march_schedule.csv) and writes, in its run folder,

    march.dat   `set wr_singlescale`, `set wr_vecnames`,
                `wrdata march.dat v(clk) v(q0) ... v(q15) v(vdd) i(vdd)`

a header line of vector names, then time and those vectors. v(clk) and v(qN) are the macro's
ports, v(vdd) its supply and i(vdd) the current of that supply's source Vdd: ngspice counts it
into the source's + terminal, so the current the macro draws is -i(vdd).

Definitions (threshold vth = vdd / 2, vdd the median of v(vdd) over the cycles):
  t_clk(k)     the rising crossing of v(clk) through vth that lies within a quarter period of
               cycle k's nominal rise t_rise_ns. Exactly one must: a CLK that is missing, doubled
               or upside down (falling where it should rise) fails the run.
  t_end(k)     t_clk(k + 1); for the last cycle t_clk(k) + the period.
  t_s(k)       t_end(k) - 100 ps: the instant a cycle's Q is read.

  power_up_bits_correct  bits of the reads of phase power_up whose Q at t_s equals the expected
                 word (q >= vth reads 1), of 32 for the two reads.
  bits_correct   the same over the reads of phases checker_read and inverse_read, of 512.
  t_access_ns    clock-to-Q, the worst over the reads of phases known, checker_read and
                 inverse_read, taken only on bits whose expected value differs from the Q
                 expected before the read (design review R5: a bit that need not move gives no
                 edge to time). For such a bit
                     t_access = t_q - t_clk(k),
                 t_q the last crossing of vth towards the new value in (t_clk(k), t_s(k)]. The
                 bit must be on its old side at t_clk(k) and on its new side at t_s(k); if not,
                 the toggle is missed and counts as t_end(k) - t_clk(k), the whole period, so
                 the read_access row fails.
  missed_toggles expected Q changes not seen, as above.
  q_changes_on_writes  over the write and deselected cycles, the Q bits that cross vth at least
                 once in [t_clk(k), t_end(k)) (design review R2: Q holds on writes).
  e_read_pj      E(k) = integral from t_clk(k) to t_end(k) of v(vdd) * (-i(vdd)) dt
                 (trapezoids), the mean over the reads of checker_read and inverse_read, in pJ.
  i_leak_na_per_bit  the time average of -i(vdd) over the last 10 ns of the standby tail,
                 [t_tail - 10 ns, t_tail] with t_tail = last nominal rise + period + 20 ns,
                 divided by 256 bits, in nA.

A run that cannot give these fails (one `Error:` line on stderr, exit 1, no figure): march.dat
or the schedule missing, a header without one of the columns, a row that is not numbers, time
running backwards, data that end before t_tail (truncated), a supply that never came up, a CLK
edge not found, a schedule row that does not parse or contradicts itself, or no read with a bit
to time.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from measure import ROOT, MeasureError, fail, read_wrdata, run_dir

DATA = "march.dat"
SCHEDULE = ROOT / "benches" / "march_schedule.csv"
Q_BITS = 16
COLUMNS = ["time", "v(clk)"] + [f"v(q{bit})" for bit in range(Q_BITS)] + ["v(vdd)", "i(vdd)"]
SCHEDULE_COLUMNS = ["cycle", "t_rise_ns", "op", "addr", "data", "q_expected", "phase"]
PHASES = {"power_up", "known", "checker_write", "checker_read", "inverse_write", "inverse_read", "deselect"}
TIMED_PHASES = {"known", "checker_read", "inverse_read"}
CHECKER_PHASES = {"checker_read", "inverse_read"}
SAMPLE_BEFORE = 100e-12     # s: Q is read this long before the next CLK rise
TAIL = 20e-9                # s: standby tail after the last cycle
LEAK_WINDOW = 10e-9         # s: the leakage is the tail's last 10 ns
CELLS = 256                 # bits in the macro


def read_schedule(path):
    """The schedule rows as dicts (ints for addr, data, q_expected; None for 'x'), checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or [field.strip() for field in rows[0]] != SCHEDULE_COLUMNS:
        raise MeasureError(f"{path}: the header is not {','.join(SCHEDULE_COLUMNS)}")
    cycles, q_before = [], None
    for number, fields in enumerate(rows[1:], 1):
        where = f"{path} row {number}"
        if len(fields) != len(SCHEDULE_COLUMNS):
            raise MeasureError(f"{where}: {len(fields)} fields, not {len(SCHEDULE_COLUMNS)}")
        row = dict(zip(SCHEDULE_COLUMNS, (field.strip() for field in fields)))
        try:
            cycle = {
                "cycle": int(row["cycle"]),
                "t_rise": float(row["t_rise_ns"]) * 1e-9,
                "op": row["op"],
                "addr": int(row["addr"]),
                "data": int(row["data"], 16),
                "q_expected": None if row["q_expected"] == "x" else int(row["q_expected"], 16),
                "phase": row["phase"],
            }
        except ValueError:
            raise MeasureError(f"{where}: a field does not parse: {','.join(fields)}") from None
        if cycle["cycle"] != len(cycles):
            raise MeasureError(f"{where}: cycle {cycle['cycle']} where {len(cycles)} comes next")
        if cycle["op"] not in ("W", "R", "N") or cycle["phase"] not in PHASES:
            raise MeasureError(f"{where}: op {cycle['op']!r} or phase {cycle['phase']!r} is unknown")
        if not (0 <= cycle["addr"] < 16 and 0 <= cycle["data"] <= 0xFFFF and math.isfinite(cycle["t_rise"])):
            raise MeasureError(f"{where}: address, word or time out of range")
        q_after = cycle["data"] if cycle["op"] == "R" else q_before
        if cycle["q_expected"] != q_after:
            raise MeasureError(f"{where}: q_expected {row['q_expected']} contradicts the rows before it")
        cycle["q_before"], q_before = q_before, q_after
        cycles.append(cycle)
    if len(cycles) < 2:
        raise MeasureError(f"{path} holds {len(cycles)} cycles")
    steps = np.diff([cycle["t_rise"] for cycle in cycles])
    if steps.min() <= 0 or steps.max() - steps.min() > 1e-12:
        raise MeasureError(f"{path}: the cycles are not evenly spaced in time")
    return cycles, float(np.mean(steps))


def crossings(time, values, threshold):
    """All crossings of the threshold: (instants, +1 rising / -1 falling), by linear interpolation."""
    above = values >= threshold
    at = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = time[at], time[at + 1], values[at], values[at + 1]
    instants = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    return instants, np.where(above[at + 1], 1, -1)


def integral(time, values, start, stop):
    """Trapezoidal integral of the sampled curve from start to stop (end points interpolated)."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    y = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.trapezoid(y, t))


def measure(data, cycles, period):
    """The figures, {name: value}, from the wrdata columns and the schedule."""
    time, clk = data["time"], data["v(clk)"]
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in march.dat")
    t_first = cycles[0]["t_rise"]
    t_tail = cycles[-1]["t_rise"] + period + TAIL
    if time[0] > t_first - period / 2:
        raise MeasureError(f"march.dat starts at {time[0] * 1e9:.4g} ns, after the first cycle's inputs")
    if time[-1] < t_tail - 1e-12:
        raise MeasureError(f"march.dat ends at {time[-1] * 1e9:.6g} ns, before the end of the standby tail "
                           f"at {t_tail * 1e9:.6g} ns (truncated)")
    running = (time >= t_first - period / 2) & (time <= t_tail)
    vdd = float(np.median(data["v(vdd)"][running]))
    if vdd < 0.5:
        raise MeasureError(f"the macro's supply sits at {vdd:.3g} V during the march: it never came up")
    vth = vdd / 2

    rises, direction = crossings(time, clk, vth)
    rises = rises[direction > 0]
    t_clk = []
    for cycle in cycles:
        near = rises[np.abs(rises - cycle["t_rise"]) <= period / 4]
        if len(near) != 1:
            raise MeasureError(f"cycle {cycle['cycle']}: {len(near)} rising CLK crossings within "
                               f"{period / 4 * 1e9:g} ns of {cycle['t_rise'] * 1e9:.4f} ns, where one is due")
        t_clk.append(float(near[0]))
    t_end = t_clk[1:] + [t_clk[-1] + period]

    power = data["v(vdd)"] * -data["i(vdd)"]     # W drawn by the macro
    q = [data[f"v(q{bit})"] for bit in range(Q_BITS)]
    q_cross = [crossings(time, q[bit], vth) for bit in range(Q_BITS)]

    def level(bit, instant):
        return int(np.interp(instant, time, q[bit]) >= vth)

    correct = {"power_up": 0, "checker": 0}
    delays, missed, moved, energies, windows = [], 0, 0, [], []
    for k, cycle in enumerate(cycles):
        start, stop = t_clk[k], t_end[k]
        sample = stop - SAMPLE_BEFORE
        if cycle["op"] == "R":
            got = [level(bit, sample) for bit in range(Q_BITS)]
            right = sum(got[bit] == ((cycle["data"] >> bit) & 1) for bit in range(Q_BITS))
            if cycle["phase"] == "power_up":
                correct["power_up"] += right
            if cycle["phase"] in CHECKER_PHASES:
                correct["checker"] += right
                energies.append(integral(time, power, start, stop))
                windows.append((start, stop))
            if cycle["phase"] in TIMED_PHASES and cycle["q_before"] is not None:
                for bit in range(Q_BITS):
                    new, old = (cycle["data"] >> bit) & 1, (cycle["q_before"] >> bit) & 1
                    if new == old:
                        continue    # R5: nothing to time on a bit that need not move
                    instants, sense = q_cross[bit]
                    toward = instants[(instants > start) & (instants <= sample) & (sense == (1 if new else -1))]
                    if level(bit, start) == old and got[bit] == new and len(toward):
                        delays.append((toward[-1] - start, cycle["cycle"], bit))
                    else:
                        missed += 1
                        delays.append((stop - start, cycle["cycle"], bit))
        else:
            for bit in range(Q_BITS):
                instants, _ = q_cross[bit]
                moved += int(np.any((instants >= start) & (instants < stop)))
    if not delays:
        raise MeasureError("no read of phases known, checker_read or inverse_read has a bit that must change")
    if not energies:
        raise MeasureError("the schedule holds no checkerboard read")

    leak = integral(time, -data["i(vdd)"], t_tail - LEAK_WINDOW, t_tail) / LEAK_WINDOW
    worst = max(delays)
    return {
        "power_up_bits_correct": correct["power_up"],
        "bits_correct": correct["checker"],
        "t_access_ns": worst[0] * 1e9,
        "missed_toggles": missed,
        "q_changes_on_writes": moved,
        "e_read_pj": float(np.mean(energies)) * 1e12,
        "i_leak_na_per_bit": leak / CELLS * 1e9,
    }, {"timed": len(delays), "worst_cycle": worst[1], "worst_bit": worst[2], "vdd": vdd, "read_windows": windows}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of bench march from march.dat and the schedule.")
    parser.add_argument("--run-dir", help="folder holding march.dat (default: $SIGNOFF_DIR)")
    parser.add_argument("--schedule", default=str(SCHEDULE), help="schedule CSV (default: benches/march_schedule.csv)")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.run_dir) if args.run_dir else run_dir()
        cycles, period = read_schedule(args.schedule)
        data = read_wrdata(folder / DATA, COLUMNS)
        figures, notes = measure(data, cycles, period)
    except MeasureError as error:
        return fail("measure.march", error)
    print(f"march: {notes['timed']} Q toggles expected on the timed reads, {figures['missed_toggles']} not seen; "
          f"the slowest at cycle {notes['worst_cycle']} on Q{notes['worst_bit']}; supply {notes['vdd']:.4g} V")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
