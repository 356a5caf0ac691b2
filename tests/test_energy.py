"""Tests of tools/energy.py's arithmetic: the split-supply netlist edit and the per-block integrals.

No ngspice: a small deck in the march's shape, and synthetic march.dat / energy.dat files with
known block currents (the synthetic macro of test_march).
"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, march
from test_march import CLK_DELAY, I_LEAK, I_READ, PERIOD, PULSE_WIDTH, VDD, Macro, schedule

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("energy", ROOT / "tools" / "energy.py")
energy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy)

DECK = """* deck
.include cells.spice
.subckt column WL PREB Q VDD VSS
XC0 BL BLB WL VDD VSS bitcell
XP BL BLB PREB VDD precharge
.ends column
.subckt torsa CLK Q VDD VSS
XF D CLK
+ Q1 VDD VSS dff
XCOL WL PREB Q VDD VSS column
XR RBL RBLB WL VDD VDD VSS replica_cell
.ends torsa
Vdd VSUP 0 1.8
XDUT CLK Q VSUP 0 torsa
.options klu
.control
save v(clk) i(vdd)
run
wrdata march.dat v(clk) i(vdd)
.endc
"""
CELLS = """.subckt dff D CLK Q VDD VSS
.ends dff
.subckt bitcell BL BLB WL VDD VSS
.ends bitcell
.subckt precharge BL BLB PREB VDD
.ends precharge
.subckt replica_cell RBL RBLB WL SEL VDD VSS
.ends replica_cell
"""


def test_split_supplies_moves_each_vdd_pin():
    deck, cells, kinds, supply, left = energy.split_supplies(DECK, CELLS)
    assert kinds == ["bitcell", "dff", "precharge", "replica_cell"]
    assert supply == "VSUP"
    nets = "ESUP_bitcell ESUP_dff ESUP_precharge ESUP_replica_cell"
    lines = deck.splitlines()
    assert f".subckt column WL PREB Q VDD VSS {nets}" in lines
    assert "XC0 BL BLB WL ESUP_bitcell VSS bitcell" in lines
    assert "XP BL BLB PREB ESUP_precharge precharge" in lines
    assert "XF D CLK Q1 ESUP_dff VSS dff" in lines                    # continuation joined
    assert f"XCOL WL PREB Q VDD VSS {nets} column" in lines
    assert f"XDUT CLK Q VSUP 0 {nets} torsa" in lines
    # the select tied high keeps VDD; only the supply pin (the fifth) moves
    assert "XR RBL RBLB WL VDD ESUP_replica_cell VSS replica_cell" in lines
    assert left == ["torsa.XR"]
    for kind in kinds:
        assert f"VE_{kind} VSUP ESUP_{kind} 0" in lines
    assert lines.index("VE_dff VSUP ESUP_dff 0") < lines.index(".control")
    assert ".options klu" not in lines
    currents = "i(VE_bitcell) i(VE_dff) i(VE_precharge) i(VE_replica_cell)"
    assert f"save v(clk) i(vdd) {currents}" in lines
    assert lines[lines.index("wrdata march.dat v(clk) i(vdd)") + 1] == f"wrdata energy.dat v(VSUP) {currents}"
    assert cells == CELLS


def test_split_supplies_refuses_a_deck_it_cannot_split():
    with pytest.raises(MeasureError, match="no subckt torsa"):
        energy.split_supplies(DECK.replace("torsa", "other"), CELLS)
    with pytest.raises(MeasureError, match="wrdata march.dat"):
        energy.split_supplies(DECK.replace("wrdata march.dat", "wrdata other.dat"), CELLS)
    with pytest.raises(MeasureError, match="2 instances of torsa"):
        energy.split_supplies(DECK.replace("XDUT CLK Q VSUP 0 torsa", "XDUT CLK Q VSUP 0 torsa\nXTWO CLK Q VSUP 0 torsa"), CELLS)


def write_energy(folder, macro, blocks):
    """energy.dat on march.dat's time axis: v(VDD) and i(VE_<kind>) = blocks[kind](t, i_macro)."""
    data = march.read_wrdata(folder / march.DATA, march.COLUMNS)
    t, drawn = data["time"], -data["i(vdd)"]
    names = ["time", "v(vdd)"] + [f"i(ve_{kind})" for kind in blocks]
    table = np.column_stack([t, data["v(vdd)"]] + [blocks[kind](t, drawn) for kind in blocks])
    lines = [" ".join(names)] + [" ".join(f"{value: .12e}" for value in row) for row in table]
    (folder / "energy.dat").write_text("\n".join(lines) + "\n")


def test_split_energies_known_currents(tmp_path):
    # The synthetic macro draws I_LEAK always and I_READ in a 2.01 ns pulse of each read. Split
    # as leakage (dff) and pulse (sense_amp): per read 1.8 * 1.28 uA * 5 ns = 0.01152 pJ and
    # 1.8 * 0.4 mA * 2.01 ns = 1.4472 pJ. A third block draws 1 mA per us of time: its figure
    # is the mean of its integrals over the checkerboard reads alone, CLK crossing to CLK crossing.
    macro = Macro(schedule())
    macro.write(tmp_path)
    blocks = {"dff": lambda t, i: np.full_like(t, I_LEAK),
              "sense_amp": lambda t, i: i - I_LEAK,
              "control": lambda t, i: 1e-3 * t / 1e-6}
    write_energy(tmp_path, macro, blocks)
    split, total = energy.split_energies(tmp_path, list(blocks), "VDD", march.SCHEDULE)
    assert split["dff"] == pytest.approx(VDD * I_LEAK * PERIOD * 1e12, rel=1e-3)
    assert split["sense_amp"] == pytest.approx(VDD * I_READ * (PULSE_WIDTH + 10e-12) * 1e12, rel=1e-3)
    assert split["sense_amp"] == pytest.approx(1.4472, abs=1e-3)       # a sign error gives -1.45
    starts = np.array([c["t_rise"] + CLK_DELAY for c in macro.cycles if c["phase"] in march.CHECKER_PHASES])
    ramp = VDD * 1e-3 / 1e-6 * np.mean(((starts + PERIOD) ** 2 - starts ** 2) / 2) * 1e12
    assert split["control"] == pytest.approx(ramp, rel=1e-4)
    assert total == pytest.approx(split["dff"] + split["sense_amp"], rel=1e-3)


def test_report_fails_when_sum_and_total_disagree(capsys):
    budget = {"flip-flops": 1.5, "control": 1.2}
    assert energy.report({"dff": 1.0, "control": 2.0}, 3.05, "VDD", [], budget) == 0
    out = capsys.readouterr().out
    assert "control" in out and "66.7%" in out and "-1.64%" in out
    assert "+0.800" in out and "-0.500" in out                          # control over, flip-flops under
    assert "over budget: control" in out and "flip-flops" not in out.split("over budget:")[1]
    assert energy.report({"dff": 1.0, "control": 2.0}, 2.5, "VDD", ["torsa.XR"], {"control": 1.0}) == 1
    out, err = capsys.readouterr()
    assert "torsa.XR" in out and err.startswith("Error: energy:")
    assert "not in the budget table: flip-flops" in out


PAGE = """# The read loop

## Energy budget per read (tt)

Some words.

| block (make energy) | what swings | budget, pJ |
|---|---|---|
| sense amplifiers | SO, XL, XR | 0.90 |
| control | SAE, PREB | 0.60 |
| total | | 1.50 |

## Open to attack
| not | a budget |
"""


def test_read_budget_known_table():
    assert energy.read_budget(PAGE) == {"sense amplifiers": 0.90, "control": 0.60}
    # rows in the other order give the same budget
    swapped = PAGE.replace("| sense amplifiers | SO, XL, XR | 0.90 |\n| control | SAE, PREB | 0.60 |",
                           "| control | SAE, PREB | 0.60 |\n| sense amplifiers | SO, XL, XR | 0.90 |")
    assert swapped != PAGE and energy.read_budget(swapped) == {"sense amplifiers": 0.90, "control": 0.60}


def test_read_budget_refuses_a_garbled_table():
    with pytest.raises(MeasureError, match="no section"):
        energy.read_budget(PAGE.replace("## Energy budget per read", "## Energy per read"))
    with pytest.raises(MeasureError, match="not a number"):
        energy.read_budget(PAGE.replace("0.60", "0.6O"))
    with pytest.raises(MeasureError, match="names no block"):
        energy.read_budget(PAGE.replace("| control |", "| controls |"))
    with pytest.raises(MeasureError, match="not the sum"):
        energy.read_budget(PAGE.replace("| 1.50 |", "| 3.00 |"))
    with pytest.raises(MeasureError, match="lacks a column"):
        energy.read_budget(PAGE.replace("budget, pJ", "pJ"))
    with pytest.raises(MeasureError, match="cells"):
        energy.read_budget(PAGE.replace("| control | SAE, PREB | 0.60 |", "| control | 0.60 |"))


def test_missing_run_fails(tmp_path, capsys):
    assert energy.main([str(tmp_path / "nothing"), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.startswith("Error: energy:")


def test_flat_drawn_parent_is_a_block_of_its_own():
    """A parent extracted flat (kit devices only, as the drawn colpair) gets its own supply."""
    cells = (".subckt colpair BL BLB WL VDD VSS\n"
             "X0 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5\n"
             "X1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3\n"
             ".ends colpair\n")
    deck = DECK.replace("XR RBL RBLB WL VDD VDD VSS replica_cell", "XCP BL BLB WL VDD VSS colpair")
    deck_out, cells_out, kinds, _, _ = energy.split_supplies(deck, cells)
    assert "colpair" in kinds
    assert "XCP BL BLB WL ESUP_colpair VSS colpair" in deck_out.splitlines()
    assert "X1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3" in cells_out.splitlines()
