"""Tests of the datasheet plot inputs"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402


def make_run(root, bench, name, post="", cells="* schematic\n"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post)
    (folder / "cells.spice").write_text(cells)
    return folder


def test_figures_skip_progress_lines(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("post_lock: reading doubler\nlock_ns = 30.76\npout_dbm = -2.065\n")
    assert plot_datasheet.read_figures(path) == {"lock_ns": 30.76, "pout_dbm": -2.065}


@pytest.mark.parametrize("line", ["pout_dbm = abc", "pout_dbm = nan", "pout_dbm =", "x = 1 = 2"])
def test_garbled_figures_fail(tmp_path, line):
    path = tmp_path / "post.log"
    path.write_text(f"lock_ns = 30.76\n{line}\n")
    with pytest.raises(PlotError):
        plot_datasheet.read_figures(path)


def test_a_figure_printed_twice_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("pout_dbm = 1\npout_dbm = 2\n")
    with pytest.raises(PlotError, match="twice"):
        plot_datasheet.read_figures(path)


def test_a_missing_post_log_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_datasheet.read_figures(tmp_path / "post.log")


def test_flatness_curve_in_frequency_order():
    figures = {"pout_28ghz_dbm": 1.5, "pout_20ghz_dbm": -0.5, "pout_24ghz_dbm": 2.0, "ripple_db": 2.5}
    f, p = plot_datasheet.flatness_curve(figures, "test")
    assert list(f) == [20, 24, 28]
    assert list(p) == [-0.5, 2.0, 1.5]


def test_flatness_curve_needs_the_band():
    with pytest.raises(PlotError):
        plot_datasheet.flatness_curve({"pout_24ghz_dbm": 2.0, "ripple_db": 0}, "test")


def test_samples_in_numeric_order(tmp_path):
    for number in (10, 2, 1, 9):
        make_run(tmp_path, "rf", f"tt_sample_{number}", f"rejection_db = {50 + number}\n")
    make_run(tmp_path, "rf", "slow_hot_sample_3")
    runs = plot_datasheet.find_samples([tmp_path], "rf", "tt")
    assert [run.folder.name for run in runs] == ["tt_sample_1", "tt_sample_2", "tt_sample_9", "tt_sample_10"]
    assert runs[-1].figures()["rejection_db"] == 60


def test_no_samples_fail(tmp_path):
    make_run(tmp_path, "rf", "tt")
    with pytest.raises(PlotError):
        plot_datasheet.find_samples([tmp_path], "rf", "tt")


def test_a_run_in_two_folders_fails(tmp_path):
    for root in (tmp_path / "a", tmp_path / "b"):
        make_run(root, "doubler", "tt")
    with pytest.raises(PlotError, match="more than one"):
        plot_datasheet.find_run([tmp_path / "a", tmp_path / "b"], "doubler", "tt")
    assert plot_datasheet.find_run([tmp_path / "b"], "doubler", "tt").root == tmp_path / "b"


def test_a_missing_run_fails(tmp_path):
    make_run(tmp_path, "flatness", "tt")
    with pytest.raises(PlotError):
        plot_datasheet.find_run([tmp_path], "flatness", "slow_hot")


@pytest.mark.parametrize("text, ok", [("62e6618\n", True), ("62e6618-dirty", True), ("", False), ("HEAD", False)])
def test_commit_stamp(tmp_path, text, ok):
    (tmp_path / "commit").write_text(text)
    if ok:
        assert plot_datasheet.read_commit(tmp_path) == text.strip()
    else:
        with pytest.raises(PlotError):
            plot_datasheet.read_commit(tmp_path)


def test_a_missing_commit_stamp_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plot_datasheet.read_commit(tmp_path)


def test_provenance_names_the_netlist(tmp_path):
    (tmp_path / "commit").write_text("62e6618")
    drawn = plot_datasheet.Run(tmp_path, make_run(tmp_path, "rf", "tt", cells="* doubler_core, extracted by Magic\n"))
    plain = plot_datasheet.Run(tmp_path, make_run(tmp_path, "tank", "tt"))
    assert "extracted doubler core" in plot_datasheet.provenance([drawn])
    assert "schematics only" in plot_datasheet.provenance([plain])
    assert "62e6618" in plot_datasheet.provenance([plain])
    with pytest.raises(PlotError, match="mix"):
        plot_datasheet.provenance([drawn, plain])


def test_model_curve(tmp_path):
    path = tmp_path / "drive_sweep.csv"
    path.write_text("pin_dbm,pout_dbm\n-10,-8.5\n0,2.0\n6,3.5\n")
    drive, pout = plot_datasheet.read_model_curve(path)
    assert np.array_equal(drive, [-10, 0, 6])
    assert np.array_equal(pout, [-8.5, 2.0, 3.5])


@pytest.mark.parametrize("text", ["pout_dbm,pin_dbm\n-10,-8\n0,2\n", "pin_dbm,pout_dbm\n-10,x\n0,2\n",
                                  "pin_dbm,pout_dbm\n0,2\n-10,-8\n", "pin_dbm,pout_dbm\n0,2\n", ""])
def test_garbled_model_curve_fails(tmp_path, text):
    path = tmp_path / "drive_sweep.csv"
    path.write_text(text)
    with pytest.raises(PlotError):
        plot_datasheet.read_model_curve(path)


def test_plots_need_a_model_choice(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit):
        plot_datasheet.main([str(tmp_path)])


def test_provenance_pairs_each_folder_with_its_commit(tmp_path):
    runs = []
    for name, commit in (("b", "4e3d6a6"), ("a", "fdc4f26")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "commit").write_text(commit)
        runs.append(plot_datasheet.Run(tmp_path / name, make_run(tmp_path / name, "flatness", "tt")))
    text = plot_datasheet.provenance(runs)
    assert f"{tmp_path / 'a'} at commit fdc4f26 and {tmp_path / 'b'} at commit 4e3d6a6" in text
