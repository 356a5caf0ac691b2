"""Tests of tools/views.py: the figures it reads from a run's logs and the page it writes.

No signoff: run folders written here with known logs.
"""
import importlib.util
from pathlib import Path

import pytest

from model.spice import SimError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("views", ROOT / "tools" / "views.py")
views = importlib.util.module_from_spec(spec)
spec.loader.exec_module(views)


def write_run(folder, run_log, post_log=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def test_figures_from_both_logs(tmp_path):
    folder = views.run_folder(tmp_path, "extraction", "march", "tt")
    write_run(folder, "Note: x\nwl_pulse_ns = 0.37\n", "e_read_pj = 2.95\nt_access_ns = 1.6\n")
    got = views.read_figures(folder, ["e_read_pj", "t_access_ns", "wl_pulse_ns"], "march")
    assert got == {"e_read_pj": 2.95, "t_access_ns": 1.6, "wl_pulse_ns": 0.37}


def test_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(SimError, match="no run.log"):
        views.read_figures(tmp_path / "none", ["dv_sae_mv"], "read")
    folder = tmp_path / "r"
    write_run(folder, "dv_sae_mv = 200.0\ndv_sa_mv = nan\n")
    with pytest.raises(SimError, match="no figure 't_sae_ns'"):
        views.read_figures(folder, ["dv_sae_mv", "t_sae_ns"], "read")
    with pytest.raises(SimError, match="is nan"):
        views.read_figures(folder, ["dv_sa_mv"], "read")


def test_page_gives_extraction_less_schematic():
    text = views.page({"read": {"dv_sae_mv": (210.0, 250.0)}, "cratio": {"c_ratio": (1.05, 0.95)}}, "tt")
    assert "| read | dv_sae_mv | 210 | 250 | -40 |" in text
    assert "| cratio | c_ratio | 1.05 | 0.95 | +0.1 |" in text      # the sign is extraction minus schematic
    assert text.index("| read |") < text.index("| cratio |")


def test_unknown_bench_fails(tmp_path, capsys):
    assert views.main(["--benches", "read,nobench", "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error: views:")
