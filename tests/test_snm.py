"""Tests of measure.snm on synthetic butterflies whose largest squares are known by hand.

Each inverter is ideal and piecewise linear: output H = vdd up to VIL, a straight fall to VOL at
VIH, VOL beyond. Curve A is qb = fA(q); curve B is q = fB(qb).

Known answer. A square [x0, x0 + s] x [y0, y0 + s] in the lobe with q low (y <= fA(x),
x >= fB(y)) needs, at its top-right corner, y0 + s <= fA(x0 + s), and at its bottom-left
corner, x0 >= fB(y0). With a = x0 + s and b = y0:  s <= fA(a) - b  and  s <= a - fB(b), so

    2 s <= [a + fA(a)] - [b + fB(b)].

When the fall is steeper than -1, a + fA(a) is largest at a = VIL_A (value VIL_A + H, checked
against the far end VOL_A + vdd below) and b + fB(b) smallest at b = VIH_B (value VIH_B + VOL_B),
so s_q_low <= (VIL_A + H - VIH_B - VOL_B) / 2. When the two terms are equal,

    VIL_A - VOL_B = H - VIH_B,

the bound is met by the square [VOL_B, VIL_A] x [VIH_B, H], which lies in the lobe (fA = H
over its x range, fB = VOL_B over its y range): s_q_low = H - VIH_B exactly. For the lobe with
q high the same reasoning with the roles swapped gives, when VIL_B - VOL_A = H - VIH_A,
s_q_high = H - VIH_A, on the square [VIH_A, H] x [VOL_A, VIL_B]. The cases below are chosen so
that both equalities hold.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, snm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "snm"
VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 901)     # 2 mV steps, as the deck; every corner below is on it


def inverter(x, vol, vil, vih, high=VDD):
    """Ideal piecewise-linear inverter: high up to vil, a straight fall to vol at vih."""
    return np.interp(x, [0.0, vil, vih, VDD], [high, high, vol, vol])


def write_curve(path, output, swept, read, rows=None):
    lines = [f" v-sweep           {output}"]
    lines += [f" {x:.10e}  {y:.10e}" for x, y in zip(swept, read)]
    path.write_text("\n".join(lines[: None if rows is None else rows + 1]) + "\n")


def write_butterfly(folder, a, b):
    """a, b: (vol, vil, vih) of curve A (qb of q) and curve B (q of qb)."""
    write_curve(folder / snm.FILE_QB_OF_Q, "v(xc.qb)", SWEEP, inverter(SWEEP, *a))
    write_curve(folder / snm.FILE_Q_OF_QB, "v(xc.q)", SWEEP, inverter(SWEEP, *b))


def run_main(folder, monkeypatch, capsys, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    code = snm.main([])
    out, err = capsys.readouterr()
    return code, out, err


def figure(out):
    values = [line.split("=")[1] for line in out.splitlines() if line.startswith("read_snm_mv =")]
    assert len(values) == 1, out
    return float(values[0])


def lobes(a, b):
    return snm.lobe_squares(SWEEP, inverter(SWEEP, *a), SWEEP, inverter(SWEEP, *b))


# Symmetric cell: VOL = 0.1, VIL = 0.6, VIH = 1.3 on both sides (fall 1.7 V over 0.7 V, slope
# -2.43). Check the balance: VIL - VOL = 0.5 = H - VIH. Far end: VOL + vdd = 1.9 < VIL + H = 2.4.
# Both lobes: s = H - VIH = 1.8 - 1.3 = 0.5 V. read SNM = 500 mV.
SYMMETRIC = (0.1, 0.6, 1.3)

# Unequal lobes. A: VOL 0.1, VIL 0.7, VIH 1.5 (slope -2.1); B: VOL 0.2, VIL 0.4, VIH 1.3
# (slope -1.8). q low: VIL_A - VOL_B = 0.7 - 0.2 = 0.5 = H - VIH_B = 1.8 - 1.3: s = 0.5 V.
# q high: VIL_B - VOL_A = 0.4 - 0.1 = 0.3 = H - VIH_A = 1.8 - 1.5: s = 0.3 V.
# Far ends: VOL_A + vdd = 1.9 < VIL_A + H = 2.5; VOL_B + vdd = 2.0 < VIL_B + H = 2.2.
UNEQUAL_A = (0.1, 0.7, 1.5)
UNEQUAL_B = (0.2, 0.4, 1.3)


def test_symmetric_butterfly_known_square():
    low, high = lobes(SYMMETRIC, SYMMETRIC)
    assert low == pytest.approx(0.5, abs=1e-3)
    assert high == pytest.approx(0.5, abs=1e-3)


def test_unequal_lobes_smaller_on_q_high():
    low, high = lobes(UNEQUAL_A, UNEQUAL_B)
    assert low == pytest.approx(0.5, abs=1e-3)
    assert high == pytest.approx(0.3, abs=1e-3)


def test_unequal_lobes_smaller_on_q_low():
    # The same two inverters the other way round: the 0.3 V lobe moves to the q-low side
    # (q low: VIL_A' - VOL_B' = 0.4 - 0.1 = 0.3 = 1.8 - VIH_B' = 1.8 - 1.5).
    low, high = lobes(UNEQUAL_B, UNEQUAL_A)
    assert low == pytest.approx(0.3, abs=1e-3)
    assert high == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("a, b", [(UNEQUAL_A, UNEQUAL_B), (UNEQUAL_B, UNEQUAL_A)])
def test_main_reports_smaller_lobe_either_order(tmp_path, monkeypatch, capsys, a, b):
    write_butterfly(tmp_path, a, b)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figure(out) == pytest.approx(300.0, abs=1.0)


def test_main_symmetric_not_off_by_two(tmp_path, monkeypatch, capsys):
    # The diagonal is 0.5 * sqrt(2) = 707 mV and twice the side 1000 mV: only 500 passes.
    write_butterfly(tmp_path, SYMMETRIC, SYMMETRIC)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figure(out) == pytest.approx(500.0, abs=1.0)


def test_high_level_a_little_above_vdd(tmp_path, monkeypatch, capsys):
    # The simulator puts a read curve's high level some 40 uV above vdd, so curve A's stable
    # point lies past the end of curve B's sweep, and D keeps its lobe's sign at both ends of
    # the range: a lobe that had to be closed by a crossing on both sides would read 0 here.
    read_a = inverter(SWEEP, *UNEQUAL_A) + np.where(SWEEP < 0.7, 4e-5, 0.0)
    read_b = inverter(SWEEP, *UNEQUAL_B) + np.where(SWEEP < 0.4, 4e-5, 0.0)
    write_curve(tmp_path / snm.FILE_QB_OF_Q, "v(xc.qb)", SWEEP, read_a)
    write_curve(tmp_path / snm.FILE_Q_OF_QB, "v(xc.q)", SWEEP, read_b)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figure(out) == pytest.approx(300.0, abs=1.0)


def test_five_crossings_keep_the_main_lobes(tmp_path, monkeypatch, capsys):
    # As the bit cell did at ss_cold: near the metastable point the curves run almost
    # together with slopes near -1 and cross three times, leaving two small eyes between the
    # main lobes. Here both inverters are f: vdd up to 0.6 V, slope -4 to (0.8, 1.0), slope -1
    # to (1.0, 0.8), slope -4 to (1.2, 0), then 0 (VOL = 0, VIH = 1.2). Curve B adds a wiggle
    # w(qb): 0 at 0.8, -5 mV at 0.85, 0 at 0.9, +5 mV at 0.95, 0 at 1.0 V (slope 0.1, so B
    # still falls). On the slope -1 stretch A and mirrored f coincide, so D = vA - vB comes
    # from w alone and runs + - + - in order of u: eyes of 2.5 mV between the lobes.
    # Known lobes: a + f(a) is largest at a = 0.6 (2.4 V; 1.8 + 5 mV at most over the wiggle)
    # and b + fB(b) smallest at b = 1.2 (1.2 V), so 2s <= 2.4 - 1.2 and s <= 0.6 V, met by
    # the square [0, 0.6] x [1.2, 1.8] (balanced: VIL - VOL = 0.6 = vdd - VIH); the q-high
    # lobe is its mirror image. Read SNM 600 mV; an eye taken for a lobe would give 2.5 mV.
    f = np.interp(SWEEP, [0.0, 0.6, 0.8, 1.0, 1.2, VDD], [VDD, VDD, 1.0, 0.8, 0.0, 0.0])
    wiggle = np.interp(SWEEP, [0.8, 0.85, 0.9, 0.95, 1.0], [0.0, -0.005, 0.0, 0.005, 0.0])
    write_curve(tmp_path / snm.FILE_QB_OF_Q, "v(xc.qb)", SWEEP, f)
    write_curve(tmp_path / snm.FILE_Q_OF_QB, "v(xc.q)", SWEEP, f + wiggle)
    low, high = snm.lobe_squares(SWEEP, f, SWEEP, f + wiggle)
    assert low == pytest.approx(0.6, abs=1e-3) and high == pytest.approx(0.6, abs=1e-3)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figure(out) == pytest.approx(600.0, abs=1.0)


# Beyond a stable point. A: high level only 1.4 V, VOL 0.1, VIL 0.7, VIH 1.6 (slope -1.44);
# B: high 1.8, VOL 0.4, VIL 0.3, VIH 1.1 (slope -1.75). The metastable crossing solves
# y = 1.4 - 1.444 (x - 0.7) and x = 1.8 - 1.75 (y - 0.3): (x, y) = (1.24, 0.62).
# q-low lobe (x <= 1.24, y >= 0.62): a + fA(a) is largest at a = 0.7 (2.1 V), b + fB(b)
# smallest at b = 1.1 (1.5 V): s <= 0.3, met by [0.4, 0.7] x [1.1, 1.4].
# q-high lobe (x >= 1.24, y <= 0.62): b + fB(b) largest at b = 0.3 (2.1), a + fA(a) smallest
# at a = 1.6 (1.7): s <= 0.2, met by [1.6, 1.8] x [0.1, 0.3]. Read SNM 200 mV.
# Past the q-low stable point (0.4, 1.4), in the corner above A's 1.4 V and left of B's
# 0.4 V, the square [0, 0.4] x [1.4, 1.8] lies above A and left of B, as in the q-high lobe,
# but it lies beyond a stable point and encloses nothing: counting it would give 300 mV.
WEAK_HIGH_A = (0.1, 0.7, 1.6, 1.4)
LOW_VIL_B = (0.4, 0.3, 1.1, VDD)


@pytest.mark.parametrize("a, b", [(WEAK_HIGH_A, LOW_VIL_B), (LOW_VIL_B, WEAK_HIGH_A)])
def test_region_beyond_a_stable_point_is_no_lobe(tmp_path, monkeypatch, capsys, a, b):
    # Either order: the corner region lies at the low end of u one way, the high end the other.
    write_curve(tmp_path / snm.FILE_QB_OF_Q, "v(xc.qb)", SWEEP, inverter(SWEEP, *a))
    write_curve(tmp_path / snm.FILE_Q_OF_QB, "v(xc.q)", SWEEP, inverter(SWEEP, *b))
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figure(out) == pytest.approx(200.0, abs=1.0)


def test_monostable_cell_gives_zero(tmp_path, monkeypatch, capsys):
    # Curve B falls with slope -0.5 from 1.8 to 0.9 V: q = 1.8 - 0.5 qb. Then
    # g(q) = q - fB(fA(q)) rises monotonically (slope 1 - 0.5 fA' > 0): one crossing, one
    # stable state. Valid curves, a collapsed lobe: read SNM 0, printed.
    write_curve(tmp_path / snm.FILE_QB_OF_Q, "v(xc.qb)", SWEEP, inverter(SWEEP, *SYMMETRIC))
    write_curve(tmp_path / snm.FILE_Q_OF_QB, "v(xc.q)", SWEEP, VDD - 0.5 * SWEEP)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figure(out) == 0.0


def refused(folder, monkeypatch, capsys, vdd=VDD):
    code, out, err = run_main(folder, monkeypatch, capsys, vdd)
    assert code != 0
    assert "read_snm_mv" not in out and "=" not in out
    assert err.startswith("Error: measure.snm:")
    return err


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_curve(tmp_path / snm.FILE_QB_OF_Q, "v(xc.qb)", SWEEP, inverter(SWEEP, *SYMMETRIC))
    assert "missing" in refused(tmp_path, monkeypatch, capsys)


def test_garbled_case_fails(monkeypatch, capsys):
    err = refused(CASES / "garbled", monkeypatch, capsys)
    assert "line 5" in err


def test_short_file_fails(tmp_path, monkeypatch, capsys):
    write_butterfly(tmp_path, SYMMETRIC, SYMMETRIC)
    write_curve(tmp_path / snm.FILE_Q_OF_QB, "v(xc.q)", SWEEP, inverter(SWEEP, *SYMMETRIC), rows=600)
    assert "ends at" in refused(tmp_path, monkeypatch, capsys)


def test_sweep_to_another_vdd_fails(tmp_path, monkeypatch, capsys):
    write_butterfly(tmp_path, SYMMETRIC, SYMMETRIC)
    assert "ends at" in refused(tmp_path, monkeypatch, capsys, vdd=1.98)


def test_non_monotonic_sweep_fails(tmp_path, monkeypatch, capsys):
    swept = SWEEP.copy()
    swept[[400, 401]] = swept[[401, 400]]
    write_curve(tmp_path / snm.FILE_QB_OF_Q, "v(xc.qb)", swept, inverter(swept, *SYMMETRIC))
    write_curve(tmp_path / snm.FILE_Q_OF_QB, "v(xc.q)", SWEEP, inverter(SWEEP, *SYMMETRIC))
    assert "not strictly increasing" in refused(tmp_path, monkeypatch, capsys)


def test_wrong_vector_fails(tmp_path, monkeypatch, capsys):
    # Both files holding v(xc.qb): the second sweep read the wrong node.
    write_butterfly(tmp_path, SYMMETRIC, SYMMETRIC)
    write_curve(tmp_path / snm.FILE_Q_OF_QB, "v(xc.qb)", SWEEP, inverter(SWEEP, *SYMMETRIC))
    assert "lacks v(xc.q)" in refused(tmp_path, monkeypatch, capsys)


def test_rising_curve_fails(tmp_path, monkeypatch, capsys):
    write_butterfly(tmp_path, SYMMETRIC, SYMMETRIC)
    write_curve(tmp_path / snm.FILE_Q_OF_QB, "v(xc.q)", SWEEP, SWEEP)
    assert "does not fall" in refused(tmp_path, monkeypatch, capsys)


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert snm.main([]) != 0
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err


def test_as_post_script(tmp_path):
    """`python3 -m measure.snm` from the project root, as signoff runs it."""
    write_butterfly(tmp_path, UNEQUAL_A, UNEQUAL_B)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(300.0, abs=1.0)
    (tmp_path / snm.FILE_Q_OF_QB).unlink()
    done = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "read_snm_mv" not in done.stdout
