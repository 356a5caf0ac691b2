"""Tests of the read model (model/) on synthetic inputs with known answers; no ngspice.

A constant cell current I out of a bitline of capacitance C from t0 gives a ramp of slope I / C,
so SAE a known delay later gives dV = I / C x delay. With a coupling C_bb of C to the other,
floating bitline, the charge equations C dV_b - C_bb dV_r = -I dt, C dV_r - C_bb dV_b = 0 give
dV_b = -I t C / (C^2 - C_bb^2) and dV_r = dV_b C_bb / C.
"""

import os
from pathlib import Path
import types

import numpy as np
import pytest

from model import blocks, compare, read
from model.spice import Corner, SimError, figures, table
from model.__main__ import main as model_main, table as write_table

CASES = Path(__file__).resolve().parent / "cases" / "model"
VDD = 1.8


def on(i, start=0.0):
    """A cell's current: I from the word line's step at START, none before."""
    return lambda v, t: i * (t >= start)


def test_ramp_and_delay_give_the_differential():
    i, c, delay = 50e-6, 40e-15, 150e-12            # 1.25 mV/ps for 150 ps: 187.5 mV
    dv, slope = read.bitline(-50e-12, delay, VDD, on(i), c)
    assert dv == pytest.approx(i / c * delay, rel=0.01)
    assert slope == pytest.approx(i / c, rel=0.01)
    assert dv > 0                                   # the low side falls: the right datum is positive


def test_factor_of_two_in_current_capacitance_or_delay_is_seen():
    base = read.bitline(0.0, 100e-12, VDD, on(40e-6), 40e-15)[0]
    assert read.bitline(0.0, 100e-12, VDD, on(80e-6), 40e-15)[0] == pytest.approx(2 * base, rel=0.01)
    assert read.bitline(0.0, 200e-12, VDD, on(40e-6), 40e-15)[0] == pytest.approx(2 * base, rel=0.01)
    assert read.bitline(0.0, 100e-12, VDD, on(40e-6), 20e-15)[0] == pytest.approx(2 * base, rel=0.01)
    assert base == pytest.approx(100e-3, rel=0.01)  # 1 mV/ps x 100 ps, not 50 or 200 mV


def test_word_line_late_or_sae_early_shrinks_it():
    # the window is the word line's start to SAE: the read current starts at 40 ps, SAE at 100 ps
    dv = read.bitline(0.0, 100e-12, VDD, on(40e-6, 40e-12), 40e-15)[0]
    assert dv == pytest.approx(60e-3, rel=0.02)


def test_coupling_pulls_the_other_bitline_along():
    i, c, cbb, t1 = 40e-6, 40e-15, 4e-15, 100e-12
    dv, _ = read.bitline(0.0, t1, VDD, on(i), c, c_bb=cbb)
    fall_b = i * t1 * c / (c * c - cbb * cbb)
    assert dv == pytest.approx(fall_b * (1.0 - cbb / c), rel=0.01)
    assert dv < i / c * t1                          # the coupling takes from the differential


def test_high_side_current_and_kick_sign():
    i, c, t1 = 40e-6, 40e-15, 100e-12
    base = read.bitline(0.0, t1, VDD, on(i), c)[0]
    # the high side's cell pulls its bitline up (current into it): the differential grows
    up = read.bitline(0.0, t1, VDD, on(i), c, cell_hi=on(-5e-6))[0]
    assert up == pytest.approx(base + 5e-6 / c * t1, rel=0.01)
    # a kick drawn from the low bitline alone adds to the differential; drawn equally from both,
    # it is common mode and changes nothing
    one = read.bitline(0.0, t1, VDD, on(i), c, kick=lambda t, dv: (10e-6, 0.0))[0]
    both = read.bitline(0.0, t1, VDD, on(i), c, kick=lambda t, dv: (10e-6, 10e-6))[0]
    assert one == pytest.approx(base + 10e-6 / c * t1, rel=0.01)
    assert both == pytest.approx(base, rel=1e-6)
    # unequal starting levels: the high bitline's head start is part of the differential
    ahead = read.bitline(0.0, t1, VDD, on(i), c, v0_r=VDD + 0.02)[0]
    assert ahead == pytest.approx(base + 0.02, rel=0.01)


def test_swapped_edges_fail():
    # SAE (the end) before the word line's start: no read to follow
    with pytest.raises(read.ModelError):
        read.bitline(200e-12, 100e-12, VDD, on(40e-6), 40e-15)
    with pytest.raises(read.ModelError):
        read.bitline(0.0, 100e-12, VDD, on(40e-6), 40e-15, c_bb=40e-15)


def test_surface_is_bilinear_and_clamped():
    xs, ys = np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.8])
    z = np.array([[0.0, 1.0, 2.0], [10.0, 11.0, 12.0]])      # z = x + 10 y / 1.8
    f = read.surface((xs, ys, z))
    assert f(0.5, 0.9) == pytest.approx(5.5)
    assert f(1.5, 0.0) == pytest.approx(1.5)
    assert f(5.0, 5.0) == pytest.approx(12.0)                 # held at the table's corner
    assert f(np.array([0.5, 1.5]), np.array([1.8, 0.0])).tolist() == pytest.approx([10.5, 1.5])


def test_kick_table_interpolates_in_time_and_differential():
    t = np.array([0.0, 1e-10, 2e-10])
    dvs = np.array([0.0, 0.2])
    i_lo = np.array([[0.0, 0.0], [1e-6, 3e-6], [2e-6, 6e-6]])
    i_hi = -i_lo
    k = read.kick_table(t, dvs, i_lo, i_hi)
    lo, hi = k(1.5e-10, 0.1)
    assert lo == pytest.approx(3e-6)                          # (1.5 + 4.5) / 2 uA
    assert hi == pytest.approx(-3e-6)
    assert k(9e-10, 5.0)[0] == pytest.approx(6e-6)            # held beyond both ends


def test_crossing_finds_the_right_edge_in_both_orders():
    t = np.linspace(0.0, 1e-9, 1001)
    up = np.clip((t - 200e-12) / 100e-12, 0, 1) * VDD          # rises 200-300 ps
    down = VDD - np.clip((t - 600e-12) / 100e-12, 0, 1) * VDD  # falls 600-700 ps
    v = np.where(t < 400e-12, up, down)
    assert read.crossing(t, v, VDD / 2, True) == pytest.approx(250e-12, abs=1e-13)
    assert read.crossing(t, v, VDD / 2, False) == pytest.approx(650e-12, abs=1e-13)
    with pytest.raises(read.ModelError):
        read.crossing(t, v, VDD / 2, True, after=300e-12)       # no second rising edge


def test_sign_of_failure_probability():
    assert read.p_fail(0.0, 5e-3, 10e-3) == pytest.approx(0.5)
    # 100 mV over sqrt(6^2 + 8^2) = 10 mV: 10 sigma, Phi(-10) = 7.62e-24
    assert read.p_fail(0.100, 6e-3, 8e-3) == pytest.approx(7.62e-24, rel=0.01)
    assert read.p_fail(-0.100, 6e-3, 8e-3) == pytest.approx(1.0)
    with pytest.raises(read.ModelError):
        read.p_fail(0.1, 0.0, 0.0)


def test_replica_trip_equation():
    # 45 fF from 1.85 V to 1.15 V with 7 cells of 80 uA: 45e-15 x 0.7 / 560e-6 = 56.25 ps
    assert read.t_rbl(45e-15, 1.85, 1.15, 7, 80e-6) == pytest.approx(56.25e-12, rel=1e-6)
    assert read.t_rbl(45e-15, 1.85, 1.15, 1, 80e-6) == pytest.approx(7 * 56.25e-12, rel=1e-6)
    with pytest.raises(read.ModelError):
        read.t_rbl(45e-15, 1.85, 1.15, 0, 80e-6)


def test_groups_fire_eight_less_the_code():
    for code in range(8):
        g = blocks.groups(code)
        assert g[0] == 1
        assert sum(n * on for n, on in ((1, g[0]), (1, g[1]), (2, g[2]), (4, g[4]))) == 8 - code
    assert blocks.groups(1) == {0: 1, 1: 0, 2: 1, 4: 1}        # code 1: RWL1 off, 7 cells


def test_decimate_keeps_the_ends_and_the_moves():
    t = np.linspace(0.0, 1e-9, 101)
    v = np.where(t < 0.5e-9, 0.0, 1.8)
    tt, vv = blocks.decimate(t, v, 0.02)
    assert tt[0] == 0.0 and tt[-1] == t[-1]
    assert 1.8 in vv and vv[0] == 0.0
    assert len(tt) < 10


def test_slice_loads_follow_the_slice_and_fail_without_sae(tmp_path):
    (tmp_path / "benches").mkdir()
    inc = tmp_path / "benches" / "read_slice.inc"
    inc.write_text("XCTL CLK CSQ WEQ RBL PREB ACCD RWLEN KILL SAE WEN VDD 0 control\n"
                   "XLSAE 0 SAE 0 0 sky130_fd_pr__nfet_01v8 w=9.0 l=0.15\n"
                   "CWSAE SAE 0 8f\nCWWL0 WL0 0 5f\nXLPRE VDD PREB VDD VDD sky130_fd_pr__pfet_01v8 w=24.3\n")
    c = types.SimpleNamespace(root=tmp_path)
    loads = blocks.slice_loads(c)
    assert [l.split()[0] for l in loads] == ["XLSAE", "CWSAE", "XLPRE"]
    inc.write_text("CWWL0 WL0 0 5f\nXLPRE VDD PREB VDD VDD sky130_fd_pr__pfet_01v8 w=24.3\n")
    with pytest.raises(SimError, match="SAE"):
        blocks.slice_loads(c)


def test_missing_figure_fails():
    log = (CASES / "missing_figure.log").read_text()
    assert figures(log, ["dv_sae_mv"])["dv_sae_mv"] == pytest.approx(255.3)
    with pytest.raises(SimError, match="dv_sa_mv"):
        figures(log, ["dv_sae_mv", "dv_sa_mv"])


def test_nan_figure_fails():
    with pytest.raises(SimError, match="nan"):
        figures((CASES / "nan_figure.log").read_text(), ["dv_sae_mv"])


def test_garbled_or_short_or_missing_table_fails():
    with pytest.raises(SimError):
        table(CASES / "garbled.txt", 2)
    with pytest.raises(SimError):
        table(CASES / "short.txt", 2)
    with pytest.raises(SimError, match="not written"):
        table(CASES / "no_such_file.txt", 2)


def test_sweep_that_is_not_a_grid_fails():
    x = np.array([0.0, 0.1, 0.2, 0.0, 0.1])
    y = np.array([0.0, 0.0, 0.0, 0.5, 0.5])
    with pytest.raises(SimError):
        blocks.grid(x, y, np.zeros(5), "test")


def test_code_of_reads_the_trim_table():
    root = CASES
    for index, code in ((0, 3), (1, 1), (2, 4), (3, 1), (4, 5), (9, 5)):
        assert blocks.code_of(types.SimpleNamespace(root=root, index=index)) == code


def test_table_format(tmp_path):
    codes = {k: {"dv": 0.1 + 0.01 * k, "sigma": 0.004, "worst": 0.2 + 0.01 * k,
                 "r7_fail": int(k == 0)} for k in range(8)}
    path = tmp_path / "t.txt"
    write_table(path, codes, 0.0095)
    rows = [l.split() for l in path.read_text().splitlines() if not l.startswith("#")]
    assert len(rows) == 8
    assert rows[0] == ["0", "100000", "4000", "9500", "200000", "1"]
    assert rows[7] == ["7", "170000", "4000", "9500", "270000", "0"]


def test_not_run_by_signoff_fails(monkeypatch):
    for k in list(os.environ):
        if k.startswith("SIGNOFF_"):
            monkeypatch.delenv(k)
    with pytest.raises(SimError, match="not run by signoff"):
        Corner()
    assert model_main([]) == 1          # the command exits non-zero, no figure


def test_mismatch_header_turns_the_switch_and_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt colpair A B\n.ends colpair\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER_INDEX": "0"}
    c = Corner(env, root=Path(__file__).resolve().parent.parent)
    text = c.mismatch_header(21).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=21" in text and "seed=1 " not in text
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(SimError):
        c.mismatch_header(21)
    assert "colpair.spice" not in c.includes() and "bitcell.spice" in c.includes()


def test_compare_picks_the_worst_seed_in_both_orders():
    a = {"tt": 300.0, "tt_sample_1": 250.0, "tt_sample_2": 280.0}
    b = {"tt": 300.0, "tt_sample_1": 280.0, "tt_sample_2": 250.0}
    assert compare.worst(a, "tt") == ("tt_sample_1", 250.0)
    assert compare.worst(b, "tt") == ("tt_sample_2", 250.0)
    assert compare.worst({"tt": 100.0, "tt_sample_1": 200.0}, "tt") == ("tt_sample_1", 200.0)  # nominal is no seed
    with pytest.raises(SimError):
        compare.worst({"tt": 100.0}, "tt")


def test_compare_fails_on_a_missing_or_garbled_log(tmp_path):
    with pytest.raises(SimError, match="no read bench log"):
        compare.bench_seeds(tmp_path, "tt", 2)
    for name in ("tt", "tt_sample_1", "tt_sample_2"):
        (tmp_path / "spec" / "read" / name).mkdir(parents=True)
        (tmp_path / "spec" / "read" / name / "run.log").write_text("dv_sae_mv = 300.5\n")
    assert compare.bench_seeds(tmp_path, "tt", 2)["tt_sample_2"] == pytest.approx(300.5)
    (tmp_path / "spec" / "read" / "tt_sample_2" / "run.log").write_text("dv_sae_mv = nan\n")
    with pytest.raises(SimError):
        compare.bench_seeds(tmp_path, "tt", 2)
    with pytest.raises(SimError, match="no model log"):
        compare.model_figures(tmp_path, "tt")
    assert compare.main(["--corners", "tt", "--out", str(tmp_path / "none"), "--doc",
                         str(tmp_path / "d.md"), "--reuse"]) == 1
    assert not (tmp_path / "d.md").exists()
