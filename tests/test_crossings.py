"""Tests of tools/crossings.py's parsing and points, on hand-written text (no ngspice)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
tclk1               =  2.048e-09
dv_sae_mv = 876.8
t_sae_ns = 1.19724
reads_correct = 2
"""

DECK = """* run at ss, 1.62 V, -40 C
.param vdd=1.62
.param corner_index=1
.param trim_code = {corner_index == 0 ? 1 : corner_index == 1 ? 3 : corner_index == 2 ? 1 : \
corner_index == 3 ? 1 : 5}
.include cells.spice
"""


def test_figures_known_answer():
    found = crossings.parse_figures(LOG)
    assert crossings.figure(found, "dv_sae_mv") == (876.8, None)
    assert crossings.figure(found, "reads_correct") == (2.0, None)
    assert crossings.figure(found, "tclk1") == (2.048e-09, None)


@pytest.mark.parametrize("text, why", [
    ("dv_sae_mv = 8x6.8\n", "garbled"),
    ("dv_sae_mv = nan\n", "garbled"),
    ("dv_sae_mv = 876.8\ndv_sae_mv = 12.0\n", "garbled"),
    ("dv_sae_mv 876.8\n", "not printed"),
    ("", "not printed"),
])
def test_figure_garbled_fails(text, why):
    value, reason = crossings.figure(crossings.parse_figures(text), "dv_sae_mv")
    assert value is None and reason.startswith(why)


def test_deck_code_known_answer():
    assert crossings.deck_code(DECK) == 3
    assert crossings.deck_code(DECK.replace("corner_index=1", "corner_index=4")) == 5
    assert crossings.deck_code(DECK.replace("corner_index=1", "corner_index=9")) == 5
    assert crossings.deck_code(".param corner_index=0\n.param trim_code = 6\n") == 6
    assert crossings.deck_code(DECK + ".param corner_index=1\n") == 3    # header repeated
    assert crossings.deck_code(DECK.replace("corner_index == 2", "corner_index == 1")) == 3


@pytest.mark.parametrize("deck", [
    DECK.replace("? 3 :", "? 3 ;"),                          # garbled ternary
    DECK.replace(".param corner_index=1\n", ""),            # no corner_index
    DECK + ".param trim_code = 2\n",                        # two trim_code lines
    DECK.replace("corner_index == 1", "corner_index >= 1"),
    DECK + ".param corner_index=2\n",                      # two different corner_index
])
def test_deck_code_garbled_is_none(deck):
    assert crossings.deck_code(deck) is None


def test_error_line_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG + "error: a read never reached sense-enable\n")
    assert crossings.read_log(tmp_path)["error"].startswith("printed: error: a read")
    (tmp_path / "run.log").write_text(LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert crossings.read_log(tmp_path)["error"].startswith("printed: doAnalyses")
    (tmp_path / "run.log").write_text(LOG)
    assert crossings.read_log(tmp_path)["error"] == ""
    assert crossings.read_log(tmp_path / "none")["error"].startswith("no run.log")


def test_limits():
    row = {"min": 100, "unit": "mV"}
    assert crossings.limit_text(row) == "at least 100 mV"
    assert crossings.outside(99.9, row) and not crossings.outside(100, row)
    row = {"min": 2, "max": 2, "unit": "reads"}
    assert crossings.limit_text(row) == "= 2 reads"
    assert crossings.outside(1, row) and not crossings.outside(2, row)
    row = {"max": 20, "unit": "mV", "statistic": "sigma", "samples": 20}
    assert crossings.limit_text(row) == "sigma of 20 seeds at most 20 mV"
    assert crossings.outside(30, row) is None


def test_points_known_answer():
    corners, _ = crossings.load_config()
    points, trim_at = crossings.make_points(corners)
    names = [p["name"] for p in points]
    assert len(names) == len(set(names))
    assert {p: (q["vdd"], q["temp"]) for p, q in trim_at.items()} == {
        p: (1.62, 85) for p in ("tt", "ss", "ff", "sf", "fs")}
    assert trim_at["sf"]["name"] == "sf_hot" and trim_at["ss"]["name"] == "x_ss_162_85_high"
    for process in ("tt", "ss", "ff", "sf", "fs"):
        ends = {(p["vdd"], p["temp"]) for p in points if p["process"] == process}
        assert {(1.62, 85), (1.62, -40), (1.98, 85), (1.98, -40)} <= ends
    assert any(p["process"] == "ff" and p["res"] == "high" for p in points)
    assert any(p["process"] == "ss" and p["res"] == "low" for p in points)
