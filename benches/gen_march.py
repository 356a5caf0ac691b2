#!/usr/bin/env python3
"""Generator of the march stimulus: benches/march_stim.sp and benches/march_schedule.csv.

    python3 benches/gen_march.py            write both files beside this script
    python3 benches/gen_march.py --check    exit 1 if either committed file differs from what
                                            this script writes now

Bench march (benches/march.sp) includes march_stim.sp and drives the macro torsa. Every input
port reaches the macro through its own CMOS inverter on a separate bench supply, so each source
here makes the complement of its port: `V_<PORT> <PORT>_n 0 PWL(...)`, logic 1 at the port is
0 V on <PORT>_n, logic 0 is {vdd} (a brace expression, so the corner's supply applies). Edges
take 100 ps and are centred on the nominal instants below.

Timing. The macro's supply ramps 0 -> vdd over the first 50 ns with CLK low (bench march does
this from `.param t_ramp` here); every port stays low until the first cycle, 30 ns after the
ramp. Cycle k has its CLK rising edge at

    t_k = 80 ns + k * 5 ns         (200 MHz, duty 50 %: CLK falls at t_k + 2.5 ns),

and its inputs CS, WE, A, D change at t_k - 2.5 ns, on the falling edge before: setup and hold
are 2.5 ns each. After the last cycle (K cycles) CLK stays low and CS = 0 for a 20 ns standby
tail; the deck's stop time is `.param t_stop = t_(K-1) + 5 ns + 20 ns`.

Schedule, in order:
  power_up       write word 5 = 0xA5C3, write word 10 = 0x3C5A, read 5, read 10 (cycles 0-3)
  known          read word 5 again: a read of a known word
  checker_write  rows 0..15: 0xAAAA on even rows, 0x5555 on odd
  checker_read   rows 0..15
  inverse_write  rows 0..15: 0x5555 on even rows, 0xAAAA on odd
  inverse_read   rows 15 down to 0, so that every read toggles every Q bit (design review R5:
                 row 15 of the checkerboard equals row 0 of the inverse)
  deselect       after every 8th access, one cycle with CS = 0 and WE, A and D set to write:
                 A is the word of the next read and D the complement of what that read expects,
                 so a deselected cycle that wrote would show as a wrong bit. WE is 1 in these
                 cycles, so between reads it toggles 0 -> 1 -> 0 with CS low.
During reads D keeps its last value; in the standby tail CS = WE = 0 and A, D hold.

The schedule CSV, one row per cycle: cycle, t_rise_ns, op (W write, R read, N deselected), addr,
data (hex: written, expected on a read, driven on D when deselected), q_expected (hex: Q after
the cycle, the read data on a read and unchanged otherwise; 'x' until the first read), phase.
measure/march.py reads it.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
STIM = HERE / "march_stim.sp"
SCHEDULE = HERE / "march_schedule.csv"

T_RAMP_PS = 50_000          # the macro's supply ramp
T_FIRST_PS = 80_000         # first CLK rise, 30 ns after the ramp
PERIOD_PS = 5_000           # 200 MHz
EDGE_PS = 100               # every edge, centred on its instant
TAIL_PS = 20_000            # standby tail after the last cycle
DESELECT_EVERY = 8          # one deselected cycle after every 8th access
WORD_MASK = 0xFFFF
CHECKER = (0xAAAA, 0x5555)  # checkerboard word of (even, odd) rows
PORTS = ["CLK", "CS", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]


@dataclasses.dataclass(frozen=True)
class Cycle:
    index: int
    op: str            # W, R or N
    addr: int
    data: int
    q_expected: int | None   # None: unknown ('x'), before the first read
    phase: str
    we: int            # WE at the port this cycle
    d_port: int        # the word on D this cycle

    @property
    def t_rise_ps(self):
        return T_FIRST_PS + self.index * PERIOD_PS


def accesses():
    """The accesses in order: (op, addr, data, phase)."""
    steps = [("W", 5, 0xA5C3, "power_up"), ("W", 10, 0x3C5A, "power_up"),
             ("R", 5, 0xA5C3, "power_up"), ("R", 10, 0x3C5A, "power_up"),
             ("R", 5, 0xA5C3, "known")]
    steps += [("W", row, CHECKER[row % 2], "checker_write") for row in range(16)]
    steps += [("R", row, CHECKER[row % 2], "checker_read") for row in range(16)]
    steps += [("W", row, CHECKER[1 - row % 2], "inverse_write") for row in range(16)]
    steps += [("R", row, CHECKER[1 - row % 2], "inverse_read") for row in reversed(range(16))]
    return steps


def schedule():
    """Every cycle, deselected ones included, with Q expected after it."""
    steps = accesses()
    cycles, q, d_port = [], None, 0
    for number, (op, addr, data, phase) in enumerate(steps, 1):
        if op == "W":
            d_port = data
        if op == "R":
            q = data
        cycles.append(Cycle(len(cycles), op, addr, data, q, phase, int(op == "W"), d_port))
        if number % DESELECT_EVERY == 0 and number < len(steps):
            # Would write the complement of what the next read expects into that read's word.
            _, addr_next, data_next, _ = next(step for step in steps[number:] if step[0] == "R")
            d_port = data_next ^ WORD_MASK
            cycles.append(Cycle(len(cycles), "N", addr_next, d_port, q, "deselect", 1, d_port))
    return cycles


def t_stop_ps(cycles):
    return cycles[-1].t_rise_ps + PERIOD_PS + TAIL_PS


def port_levels(cycles):
    """{port: [(instant in ps, logic level at the port from that instant)]}, edges centred there."""
    levels = {port: [(0, 0)] for port in PORTS}

    def drive(port, t, value):
        if levels[port][-1][1] != value:
            levels[port].append((t, value))

    for cycle in cycles:
        t_in = cycle.t_rise_ps - PERIOD_PS // 2
        drive("CS", t_in, int(cycle.op != "N"))
        drive("WE", t_in, cycle.we)
        for bit in range(4):
            drive(f"A{bit}", t_in, (cycle.addr >> bit) & 1)
        for bit in range(16):
            drive(f"D{bit}", t_in, (cycle.d_port >> bit) & 1)
        drive("CLK", cycle.t_rise_ps, 1)
        drive("CLK", cycle.t_rise_ps + PERIOD_PS // 2, 0)
    t_tail = cycles[-1].t_rise_ps + PERIOD_PS // 2
    drive("CS", t_tail, 0)
    drive("WE", t_tail, 0)
    return levels


def pwl(changes):
    """PWL points of the complemented source: port 1 -> 0 V, port 0 -> {vdd}."""
    level = {0: "{vdd}", 1: "0"}
    points = [("0", level[changes[0][1]])]
    for (_, old), (t, new) in zip(changes, changes[1:]):
        points.append((f"{t - EDGE_PS // 2}e-12", level[old]))
        points.append((f"{t + EDGE_PS // 2}e-12", level[new]))
    return points


def stimulus_text(cycles):
    lines = [
        "* march_stim.sp: input sources of bench march, generated by benches/gen_march.py; do not edit.",
        "* Regenerate with `python3 benches/gen_march.py`; benches/march_schedule.csv is its twin.",
        "* Each source drives the input of the port's bench inverter, so it is the port's complement:",
        "* port at 1 = 0 V on <PORT>_n, port at 0 = {vdd}. Edges 100 ps, centred on the instants.",
        f"* Supply ramp {T_RAMP_PS / 1000:g} ns; {len(cycles)} cycles at {PERIOD_PS / 1000:g} ns, first CLK rise"
        f" at {T_FIRST_PS / 1000:g} ns, then a {TAIL_PS / 1000:g} ns standby tail (CLK low, CS = 0).",
        f".param t_ramp = {T_RAMP_PS}e-12",
        f".param t_stop = {t_stop_ps(cycles)}e-12",
    ]
    for port, changes in port_levels(cycles).items():
        points = [f"{t} {v}" for t, v in pwl(changes)]
        lines.append(f"V_{port} {port}_n 0 PWL({' '.join(points[:4])}")
        for start in range(4, len(points), 4):
            lines.append(f"+ {' '.join(points[start:start + 4])}")
        lines[-1] += ")"
    return "\n".join(lines) + "\n"


def schedule_text(cycles):
    lines = [
        "# march_schedule.csv: the cycles of bench march, generated by benches/gen_march.py; do not edit.",
        "cycle,t_rise_ns,op,addr,data,q_expected,phase",
    ]
    for c in cycles:
        q = "x" if c.q_expected is None else f"0x{c.q_expected:04X}"
        lines.append(f"{c.index},{c.t_rise_ps / 1000:.3f},{c.op},{c.addr},0x{c.data:04X},{q},{c.phase}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the march stimulus and its schedule.")
    parser.add_argument("--check", action="store_true", help="compare with the committed files instead of writing")
    args = parser.parse_args(argv)
    cycles = schedule()
    wanted = {STIM: stimulus_text(cycles), SCHEDULE: schedule_text(cycles)}
    if args.check:
        stale = [path.name for path, text in wanted.items() if not path.exists() or path.read_text() != text]
        if stale:
            print(f"Error: gen_march: {', '.join(stale)} differ from the generator's output", file=sys.stderr)
            return 1
        return 0
    for path, text in wanted.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
