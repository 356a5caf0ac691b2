"""Tests of measure.march on synthetic march waveforms with known delays, swings and currents.

The waveforms are made in code: a macro that follows the schedule, with CLK's rising crossing
CLK_DELAY after each nominal rise (the bench inverter), each expected Q change crossing vdd/2
a chosen clock-to-Q later, and a supply current that is a known constant leakage plus a known
rectangular pulse in each read. Every edge is a straight ramp and the written time axis holds
every corner of every ramp, so crossings and integrals computed from the file are exact.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import march

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 5e-9
CLK_DELAY = 60e-12      # bench inverter's delay: CLK crosses vdd/2 this long after the nominal rise
EDGE = 100e-12
I_LEAK = 1.28e-6        # A: 1.28 uA / 256 bits = 5 nA a bit
I_READ = 0.4e-3         # A: pulse in each read
PULSE_AT = 0.2e-9       # s after CLK: pulse start
PULSE_WIDTH = 2.0e-9    # s: pulse plateau (plus a 10 ps ramp at each end)


def ramp(points, t, old, new, width=EDGE):
    """A straight edge from old to new centred on t."""
    points += [(t - width / 2, old), (t + width / 2, new)]


class Macro:
    """A synthetic macro answering a schedule; its knobs make the faults the tests need."""

    def __init__(self, cycles, access=lambda cycle, bit: 1.2e-9, q_start=0x0000):
        self.cycles = cycles
        self.access = access            # clock-to-Q of a changing bit, s
        self.q_start = q_start
        self.skip = set()               # (cycle, bit): the expected toggle never happens
        self.glitch = set()             # (cycle, bit): Q leaves and returns in that cycle
        self.early = {}                 # {cycle: s}: Q moves this long before CLK instead of after
        self.clk_upside_down = False
        self.i_tail_start = I_LEAK      # supply current in the tail's first 10 ns
        self.stop = cycles[-1]["t_rise"] + PERIOD + march.TAIL
        self.drop = None                # a column left out of the file

    def signals(self):
        lo, hi = (VDD, 0.0) if self.clk_upside_down else (0.0, VDD)
        clk = [(0.0, lo)]
        for c in self.cycles:
            ramp(clk, c["t_rise"] + CLK_DELAY, lo, hi)
            ramp(clk, c["t_rise"] + CLK_DELAY + PERIOD / 2, hi, lo)
        q = [[(0.0, VDD * ((self.q_start >> bit) & 1))] for bit in range(16)]
        word = self.q_start
        for c in self.cycles:
            t_clk = c["t_rise"] + CLK_DELAY
            for bit in range(16):
                old = (word >> bit) & 1
                if c["op"] == "R" and ((c["data"] >> bit) & 1) != old and (c["cycle"], bit) not in self.skip:
                    early = self.early.get(c["cycle"])
                    t = t_clk - early if early else t_clk + self.access(c["cycle"], bit)
                    ramp(q[bit], t, VDD * old, VDD * (1 - old))
                    word ^= 1 << bit
                if (c["cycle"], bit) in self.glitch:
                    now = (word >> bit) & 1
                    ramp(q[bit], t_clk + 1.0e-9, VDD * now, VDD * (1 - now))
                    ramp(q[bit], t_clk + 2.0e-9, VDD * (1 - now), VDD * now)
        vdd = [(0.0, 0.0), (self.cycles[0]["t_rise"] / 2, VDD)]     # ramp done before the first cycle
        i = [(0.0, -I_LEAK)]
        for c in self.cycles:
            if c["op"] == "R":
                start = c["t_rise"] + CLK_DELAY + PULSE_AT
                i += [(start, -I_LEAK), (start + 10e-12, -I_LEAK - I_READ),
                      (start + 10e-12 + PULSE_WIDTH, -I_LEAK - I_READ), (start + 20e-12 + PULSE_WIDTH, -I_LEAK)]
        tail = self.cycles[-1]["t_rise"] + PERIOD
        i += [(tail + 1e-12, -I_LEAK), (tail + 2e-12, -self.i_tail_start),
              (tail + 10e-9 - 2e-12, -self.i_tail_start), (tail + 10e-9 - 1e-12, -I_LEAK)]
        return {"v(clk)": clk, **{f"v(q{bit})": q[bit] for bit in range(16)}, "v(vdd)": vdd, "i(vdd)": i}

    def write(self, folder):
        signals = self.signals()
        corners = [t for points in signals.values() for t, _ in points]
        grid = np.union1d(np.arange(0.0, self.stop, 1e-9), corners)
        grid = np.union1d(grid[(grid >= 0) & (grid <= self.stop)], [self.stop])
        columns = {"time": grid}
        for name, points in signals.items():
            t, v = zip(*points)
            assert np.all(np.diff(t) > 0), name
            columns[name] = np.interp(grid, t, v)
        names = [name for name in march.COLUMNS if name != self.drop]
        table = np.column_stack([columns[name] for name in names])
        lines = [" ".join(f"{name:<16}" for name in names)]
        lines += [" ".join(f"{value: .10e}" for value in row) for row in table]
        (Path(folder) / march.DATA).write_text("\n".join(lines) + "\n")


def schedule():
    cycles, period = march.read_schedule(march.SCHEDULE)
    assert period == pytest.approx(PERIOD)
    return cycles


def write_schedule(path, steps):
    """A schedule of our own from (op, addr, data, phase), q_expected worked out as the generator does."""
    lines = ["cycle,t_rise_ns,op,addr,data,q_expected,phase"]
    q = "x"
    for k, (op, addr, data, phase) in enumerate(steps):
        if op == "R":
            q = f"0x{data:04X}"
        lines.append(f"{k},{1100 + 5 * k:.3f},{op},{addr},0x{data:04X},{q},{phase}")
    Path(path).write_text("\n".join(lines) + "\n")
    return march.read_schedule(path)[0]


def run(folder, capsys, schedule_path=march.SCHEDULE):
    code = march.main(["--run-dir", str(folder), "--schedule", str(schedule_path)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return code, figures, err


def figures_of(macro, folder, capsys, schedule_path=march.SCHEDULE):
    macro.write(folder)
    code, figures, err = run(folder, capsys, schedule_path)
    assert code == 0, err
    return figures


def test_good_macro(tmp_path, capsys):
    got = figures_of(Macro(schedule()), tmp_path, capsys)
    assert got["power_up_bits_correct"] == 32
    assert got["bits_correct"] == 512
    assert got["t_access_ns"] == pytest.approx(1.2, abs=0.005)   # 0.6 or 2.4 would be a factor of 2
    assert got["missed_toggles"] == 0
    assert got["q_changes_on_writes"] == 0


def test_energy_known_current(tmp_path, capsys):
    # Per read, from CLK rise to the next: leakage over one period plus the pulse (plateau and
    # two 10 ps ramps, area I_READ * (PULSE_WIDTH + 10 ps)), times vdd.
    # 1.8 * (1.28e-6 * 5e-9 + 0.4e-3 * 2.01e-9) = 1.8 * (6.4e-15 + 8.04e-13) = 1.4587e-12 J.
    expected = VDD * (I_LEAK * PERIOD + I_READ * (PULSE_WIDTH + 10e-12)) * 1e12
    got = figures_of(Macro(schedule()), tmp_path, capsys)
    assert expected == pytest.approx(1.4587, abs=1e-3)
    assert got["e_read_pj"] == pytest.approx(expected, rel=1e-3)    # a sign error gives -1.46


def test_leakage_is_the_tail_end(tmp_path, capsys):
    # Ten times the leakage in the tail's first 10 ns must not reach the figure: 1.28 uA / 256 = 5 nA.
    macro = Macro(schedule())
    macro.i_tail_start = 10 * I_LEAK
    got = figures_of(macro, tmp_path, capsys)
    assert got["i_leak_na_per_bit"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_read_either_order(tmp_path, capsys, slow_first):
    cycles = schedule()
    timed = [c["cycle"] for c in cycles if c["phase"] == "checker_read"]
    slow = timed[3] if slow_first else timed[-3]
    got = figures_of(Macro(cycles, access=lambda cycle, bit: 1.9e-9 if cycle == slow else 1.0e-9), tmp_path, capsys)
    assert got["t_access_ns"] == pytest.approx(1.9, abs=0.005)


@pytest.mark.parametrize("slow_bit", [0, 15])
def test_worst_bit_either_end(tmp_path, capsys, slow_bit):
    got = figures_of(Macro(schedule(), access=lambda cycle, bit: 1.7e-9 if bit == slow_bit else 0.9e-9), tmp_path, capsys)
    assert got["t_access_ns"] == pytest.approx(1.7, abs=0.005)


def test_q_before_clock_is_not_an_access(tmp_path, capsys):
    # Swapped edges: Q crosses 50 ps before CLK rises (its ramp ends at the CLK crossing). The
    # previous read's sample, 100 ps before CLK, still sees the old word, so the data read back
    # are right; but no Q edge follows a CLK edge, so every timed toggle is missed and t_access
    # is the period.
    cycles = schedule()
    macro = Macro(cycles)
    macro.early = {c["cycle"]: 50e-12 for c in cycles}
    got = figures_of(macro, tmp_path, capsys)
    assert got["bits_correct"] == 512
    assert got["missed_toggles"] > 0
    assert got["t_access_ns"] == pytest.approx(5.0, abs=0.01)


def test_early_q_with_a_glitch_after_clock_is_missed(tmp_path, capsys):
    # One read's Q6 moves 50 ps before CLK, then dips out and back 1-2 ns after it: the return
    # is a crossing towards the new value after CLK, but the bit never left its old value
    # after the edge, so the toggle is missed, not timed at 2 ns.
    cycles = schedule()
    read = [c["cycle"] for c in cycles if c["phase"] == "checker_read"][5]
    macro = Macro(cycles)
    macro.early = {read: 50e-12}
    macro.glitch.add((read, 6))
    got = figures_of(macro, tmp_path, capsys)
    assert got["missed_toggles"] == 16
    assert got["t_access_ns"] == pytest.approx(5.0, abs=0.01)


def test_clock_upside_down_fails(tmp_path, capsys):
    # Swapped edges: CLK falls where it should rise. Taking the falling crossing for the rising
    # one would give 1.2 ns; the measurement must refuse instead.
    macro = Macro(schedule())
    macro.clk_upside_down = True
    macro.write(tmp_path)
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and not figures
    assert "rising CLK" in err


def test_read_without_toggle_is_not_timed(tmp_path, capsys):
    # R5: cycle 3 reads word 0 again, whose Q already holds 0x00FF: nothing to time there.
    # Cycle 4 reads 0xFF00 (every bit toggles) 1.5 ns after CLK. Timing the quiet read would
    # find no edge and give 5 ns; only 1.5 ns is right.
    path = tmp_path / "schedule.csv"
    cycles = write_schedule(path, [("W", 0, 0x00FF, "power_up"), ("W", 1, 0xFF00, "power_up"),
                                   ("R", 0, 0x00FF, "power_up"), ("R", 0, 0x00FF, "known"),
                                   ("R", 1, 0xFF00, "checker_read"), ("R", 0, 0x00FF, "checker_read")])
    got = figures_of(Macro(cycles, access=lambda cycle, bit: 1.5e-9), tmp_path, capsys, path)
    assert got["t_access_ns"] == pytest.approx(1.5, abs=0.005)
    assert got["missed_toggles"] == 0
    assert got["bits_correct"] == 32


def test_no_toggle_anywhere_fails(tmp_path, capsys):
    path = tmp_path / "schedule.csv"
    cycles = write_schedule(path, [("W", 0, 0x00FF, "power_up"), ("R", 0, 0x00FF, "power_up"),
                                   ("R", 0, 0x00FF, "known"), ("R", 0, 0x00FF, "checker_read")])
    Macro(cycles).write(tmp_path)
    code, figures, err = run(tmp_path, capsys, path)
    assert code != 0 and not figures and "no read" in err


def test_missed_toggle_counts_and_fails_access(tmp_path, capsys):
    # The last read (inverse row 0) leaves Q5 as it was: one missed toggle, one wrong bit, and
    # t_access becomes the rest of the period, 5 ns.
    cycles = schedule()
    macro = Macro(cycles)
    macro.skip.add((cycles[-1]["cycle"], 5))
    got = figures_of(macro, tmp_path, capsys)
    assert got["missed_toggles"] == 1
    assert got["bits_correct"] == 511
    assert got["t_access_ns"] == pytest.approx(5.0, abs=0.01)


def test_write_that_moves_q_is_counted(tmp_path, capsys):
    cycles = schedule()
    write = next(c["cycle"] for c in cycles if c["phase"] == "checker_write")
    deselect = next(c["cycle"] for c in cycles if c["op"] == "N")
    macro = Macro(cycles)
    macro.glitch |= {(write, 3), (deselect, 9), (deselect, 10)}
    got = figures_of(macro, tmp_path, capsys)
    assert got["q_changes_on_writes"] == 3
    assert got["bits_correct"] == 512


def test_power_up_reads_counted_apart(tmp_path, capsys):
    cycles = schedule()
    macro = Macro(cycles)
    macro.skip.add((3, 0))          # the second power-up read (0xA5C3 -> 0x3C5A) misses Q0
    got = figures_of(macro, tmp_path, capsys)
    assert got["power_up_bits_correct"] == 31
    assert got["bits_correct"] == 512


def refused(folder, capsys, schedule_path=march.SCHEDULE):
    code, figures, err = run(folder, capsys, schedule_path)
    assert code != 0 and not figures
    assert err.startswith("Error: measure.march:")
    return err


def test_missing_data_fails(tmp_path, capsys):
    assert "missing" in refused(tmp_path, capsys)


def test_garbled_data_fails(tmp_path, capsys):
    # A run whose output was interleaved with a simulator message: one row cut off, text where
    # numbers belong.
    Macro(schedule()).write(tmp_path)
    lines = (tmp_path / march.DATA).read_text().splitlines()
    lines[5] = lines[5][:40] + " Error: timestep too small; tim"
    (tmp_path / march.DATA).write_text("\n".join(lines) + "\n")
    assert "line 6" in refused(tmp_path, capsys)


def test_text_in_a_row_fails(tmp_path, capsys):
    Macro(schedule()).write(tmp_path)
    lines = (tmp_path / march.DATA).read_text().splitlines()
    fields = lines[7].split()
    fields[3] = "nan(ind)"
    lines[7] = " ".join(fields)
    (tmp_path / march.DATA).write_text("\n".join(lines) + "\n")
    assert "line 8: not a row of numbers" in refused(tmp_path, capsys)


def test_truncated_fails(tmp_path, capsys):
    macro = Macro(schedule())
    macro.stop -= 12e-9           # ends inside the standby tail
    macro.write(tmp_path)
    assert "truncated" in refused(tmp_path, capsys)


def test_missing_column_fails(tmp_path, capsys):
    macro = Macro(schedule())
    macro.drop = "v(q7)"
    macro.write(tmp_path)
    assert "v(q7)" in refused(tmp_path, capsys)


def test_missing_schedule_fails(tmp_path, capsys):
    Macro(schedule()).write(tmp_path)
    assert "missing" in refused(tmp_path, capsys, tmp_path / "nothing.csv")


def test_garbled_schedule_fails(tmp_path, capsys):
    Macro(schedule()).write(tmp_path)
    text = march.SCHEDULE.read_text().replace("0xAAAA", "0xAAGA", 1)
    (tmp_path / "schedule.csv").write_text(text)
    assert "does not parse" in refused(tmp_path, capsys, tmp_path / "schedule.csv")


def test_as_post_script(tmp_path):
    """`python3 -m measure.march` from the project root with SIGNOFF_DIR, as signoff runs it."""
    Macro(schedule()).write(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, "-m", "measure.march"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "bits_correct = 512" in done.stdout
    (tmp_path / march.DATA).unlink()
    done = subprocess.run([sys.executable, "-m", "measure.march"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout
