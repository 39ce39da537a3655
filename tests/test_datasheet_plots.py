import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "plots"))

import datasheet_plots  # noqa: E402


def write_run(folder, name, text, log="run.log"):
    path = folder / name
    path.mkdir()
    (path / log).write_text(text)


def test_margins_take_the_lesser_chop_state(tmp_path):
    write_run(tmp_path, "tt_1v80_27C_rref_10k", "pm_pfet_deg = 94.1\npm_nfet_deg = 80.7\npm_pfet_deg = 82.2\npm_nfet_deg = 92.4\n")
    write_run(tmp_path, "ss_1v62_0C_rref_1meg", "pm_pfet_deg = 75.2\npm_nfet_deg = 95.0\npm_pfet_deg = 96.0\npm_nfet_deg = 73.4\n")
    margins = datasheet_plots.read_margins(str(tmp_path))
    assert margins[("tt_1v80_27C", 10e3)] == (82.2, 80.7)
    assert margins[("ss_1v62_0C", 1e6)] == (75.2, 73.4)


def test_margins_need_both_chop_states(tmp_path):
    write_run(tmp_path, "tt_1v80_27C_rref_10k", "pm_pfet_deg = 94.1\npm_nfet_deg = 80.7\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_margins(str(tmp_path))


def test_margins_of_an_empty_folder_fail(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_margins(str(tmp_path))


def test_transistor_points_keep_their_sign(tmp_path):
    write_run(tmp_path, "tt_1v80_27C_rx_10k", "ratio_error_pct = 0.0232\nratio_error_signed_pct = -0.0232\n", "post.log")
    write_run(tmp_path, "ff_1v98_70C_rx_31.6k", "ratio_error_pct = 0.0053\nratio_error_signed_pct = 0.0053\n", "post.log")
    points = sorted(datasheet_plots.read_transistor_points(str(tmp_path)))
    assert points == [("ff_1v98_70C", pytest.approx(0.316), 0.0053), ("tt_1v80_27C", pytest.approx(0.1), -0.0232)]


def test_transistor_point_without_a_figure_fails(tmp_path):
    write_run(tmp_path, "tt_1v80_27C_rx_10k", "ratio_error_pct = 0.0232\n", "post.log")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_transistor_points(str(tmp_path))


def test_sweep_rows_and_failed_points(tmp_path):
    path = tmp_path / "sweep.md"
    path.write_text(
        "| Rref | Rx | Rx / Rref | a | b | c | Result |\n|---|---|---|---|---|---|---|\n"
        "| 10 kohm | 1 kohm | 0.1 | -0.000001 | -0.0018 | 0.0912 | ran |\n"
        "| 1 Mohm | 100 kohm | 0.1 | | | | failed: no strobe lines |\n")
    rows = datasheet_plots.read_sweep(str(path))
    assert rows[0] == (10e3, 0.1, -0.000001, -0.0018, 0.0912)
    assert rows[1] == (1e6, 0.1, None, None, None)


def test_garbled_sweep_row_fails(tmp_path):
    path = tmp_path / "sweep.md"
    path.write_text("| 10 kohm | 1 kohm | 0.1 | x | -0.0018 | 0.0912 | ran |\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_sweep(str(path))
