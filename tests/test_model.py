"""Tests of the read model (model/) on synthetic inputs with known answers; no ngspice.

A constant cell current I into a bitline C from a word line's step gives a ramp of slope I / C,
so a freeze a known delay later gives dV = I / C x delay. With the sense node behind a constant
conductance G the two nodes share the charge, and with S = I / (C_b + C_s), tau = C_s / G:

    u(t) = V_s - V_b = S tau (1 - exp(-t / tau2)),   1 / tau2 = G (1 / C_s + 1 / C_b)
    dV_BL(t) = S t + C_s / (C_b + C_s) u(t),   dV_SA = dV_BL - u
"""

import math
import os
import types
from pathlib import Path

import numpy as np
import pytest

from model import blocks, read
from model.spice import Corner, SimError, figures, table
from model.__main__ import main as model_main, table as write_table

CASES = Path(__file__).resolve().parent / "cases" / "model"
VDD = 1.8


def flat(value):
    """A DC table that gives VALUE at every bitline and gate voltage."""
    xs = np.linspace(0.0, 2.0, 11)
    ys = np.linspace(0.0, VDD, 10)
    return xs, ys, np.full((len(ys), len(xs)), value)


def on(i):
    """A cell's current: I from the word line's step at t = 0, none before."""
    return lambda v, t: np.full(np.shape(v), i) * (t >= 0.0)


def const(g):
    """An isolation of conductance G whatever its voltages."""
    return lambda v, viso, u: np.full(np.shape(v), g)


none = const(0.0)


def low(t):
    return np.zeros_like(np.asarray(t, float))


def test_ramp_and_delay_give_the_differential():
    i, c, delay = 50e-6, 40e-15, 150e-12            # 1.25 mV/ps for 150 ps: 187.5 mV
    dvb, dvs, slope = read.bitline(-50e-12, delay, VDD, low, on(i),
                                   none, c, 0.0)
    assert dvb[0] == pytest.approx(i / c * delay, rel=0.01)
    assert slope[0] == pytest.approx(i / c, rel=0.01)
    assert dvs[0] == pytest.approx(0.0, abs=1e-9)       # no sense node, no charge on it


def test_sense_node_lag_matches_the_two_node_answer():
    i, cb, cs, g = 60e-6, 25e-15, 20e-15, 1.0 / 2000.0
    t1 = 200e-12
    dvb, dvs, _ = read.bitline(0.0, t1, VDD, low, on(i), const(g),
                               cb, cs)
    s, tau = i / (cb + cs), cs / g
    tau2 = 1.0 / (g * (1.0 / cs + 1.0 / cb))
    u = s * tau * (1.0 - math.exp(-t1 / tau2))
    assert dvb[0] == pytest.approx(s * t1 + cs / (cb + cs) * u, rel=0.02)
    assert dvs[0] == pytest.approx(s * t1 + cs / (cb + cs) * u - u, rel=0.02)
    assert dvs[0] < dvb[0]                               # the sense node lags, never leads


def test_factor_of_two_in_current_or_delay_is_seen():
    base = read.bitline(0.0, 100e-12, VDD, low, on(40e-6),
                        none, 40e-15, 0.0)[0][0]
    twice_i = read.bitline(0.0, 100e-12, VDD, low, on(80e-6),
                           none, 40e-15, 0.0)[0][0]
    twice_t = read.bitline(0.0, 200e-12, VDD, low, on(40e-6),
                           none, 40e-15, 0.0)[0][0]
    assert twice_i == pytest.approx(2 * base, rel=0.02)
    assert twice_t == pytest.approx(2 * base, rel=0.02)
    assert abs(base - 100e-3) < 0.5 * 100e-3             # 1 mV/ps x 100 ps, not 50 or 200 mV


def test_shift_and_scale_move_the_freeze_and_the_current():
    args = (0.0, 100e-12, VDD, low, on(40e-6), none,
            40e-15, 0.0)
    dvb, _, _ = read.bitline(*args, scale=[1.0, 1.5, 1.0], shift=[0.0, 0.0, 50e-12])
    assert dvb[1] == pytest.approx(1.5 * dvb[0], rel=0.02)
    assert dvb[2] == pytest.approx(1.5 * dvb[0], rel=0.02)   # 150 ps instead of 100


def test_coupling_pulls_the_other_bitline_along():
    # the other bitline, no current of its own, follows by C_bb / C_b: dV = X (1 - C_bb / C_b)
    i, c, cbb, t1 = 40e-6, 40e-15, 4e-15, 100e-12
    dvb, _, _ = read.bitline(0.0, t1, VDD, low, on(i), none, c, 0.0, c_bb=cbb)
    # charge: C dV_b - C_bb dV_r = -I t, C dV_r - C_bb dV_b = 0
    fall_b = i * t1 * c / (c * c - cbb * cbb)
    assert dvb[0] == pytest.approx(fall_b * (1.0 - cbb / c), rel=0.01)
    high = lambda v, t: np.full(np.shape(v), -5e-6) * (t >= 0.0)    # a high side pulling the other up
    up, _, _ = read.bitline(0.0, t1, VDD, low, on(i), none, c, 0.0, cell_hi=high)
    assert up[0] == pytest.approx(i / c * t1 + 5e-6 / c * t1, rel=0.01)


def test_conductance_interpolates_in_the_lag():
    lags = (0.02, 0.1)
    g = read.conductance(lags, [flat(1e-3), flat(3e-3)])
    assert g(1.7, 0.0, 0.06) == pytest.approx(2e-3)
    assert g(1.7, 0.0, -0.06) == pytest.approx(2e-3)       # either node the higher one
    assert g(1.7, 0.0, 0.5) == pytest.approx(3e-3)         # held beyond the last table
    assert g(np.array([1.7, 1.6]), 0.0, np.array([0.02, 0.1])).tolist() == pytest.approx([1e-3, 3e-3])


def test_swapped_edge_fails():
    # the freeze (time reference) before the word line's start: no read to follow
    with pytest.raises(read.ModelError):
        read.bitline(200e-12, 100e-12, VDD, low, on(40e-6),
                     none, 40e-15, 0.0)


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
    codes = {k: {"dv_sa": 0.1 + 0.01 * k, "sigma_sa": 0.004, "worst": 0.2 + 0.01 * k,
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
