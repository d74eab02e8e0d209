"""Tests of the datasheet's table generator"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import datasheet_table  # noqa: E402

VALUES = """row,where,value,unit,netlist
pout,tt,2.5,dBm,schematic
pout,slow_hot,-0.4,dBm,schematic
rejection,tt sample 1,55.0,dB,schematic
rejection,tt sample 4,40.3,dB,schematic
vce,fast_cold pin_dbm=3 vdd=2.625,1.49,V,schematic
offsets_code_error,"tt, 3sigma of 30 samples",0.75,,schematic
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_are_grouped_by_corner(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, VALUES))
    assert values["pout"] == {"tt": [2.5], "slow_hot": [-0.4]}
    assert values["rejection"] == {"tt": [55.0, 40.3]}
    assert values["vce"] == {"fast_cold": [1.49]}
    assert values["offsets_code_error"] == {"tt": [0.75]}


def test_worst_against_a_min_is_the_least_in_either_order():
    row = {"name": "rejection", "min": 30}
    assert datasheet_table.worst([55.0, 40.3], row) == 40.3
    assert datasheet_table.worst([40.3, 55.0], row) == 40.3


def test_worst_against_a_max_is_the_greatest_in_either_order():
    row = {"name": "vce", "max": 1.6}
    assert datasheet_table.worst([1.2, 1.49], row) == 1.49
    assert datasheet_table.worst([1.49, 1.2], row) == 1.49


def test_worst_against_both_limits_is_the_farthest_from_the_middle():
    row = {"name": "dac_step", "min": -2, "max": 2}
    assert datasheet_table.worst([-0.5, 0.7], row) == 0.7
    assert datasheet_table.worst([0.7, -0.9], row) == -0.9


def test_a_row_with_no_limit_fails():
    with pytest.raises(SystemExit):
        datasheet_table.worst([1.0], {"name": "odd"})


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_table.read_values(write(tmp_path, "row,where,value\npout,tt,n/a\n"))


def test_another_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_table.read_values(write(tmp_path, "name,value\npout,2.5\n"))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_an_empty_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_table.read_values(write(tmp_path, "row,where,value,unit,netlist\n"))


def write_startup(root, corner, drive, rail, text):
    folder = root / "spec" / "startup" / f"{corner}_drive_{drive}.0_rail_{rail}.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_startup_times_are_read_for_each_rail(tmp_path):
    for corner in datasheet_table.CORNERS:
        for drive in (0, 1):
            write_startup(tmp_path, corner, drive, 1, "lock_zero_ns = 30.7\nstartup_ns = 53.5\n")
            write_startup(tmp_path, corner, drive, 0, "lock_zero_ns = 30.7\nstartup_ns = 89.7\n")
    header, body = datasheet_table.startup_table(tmp_path)
    assert header[3] == "From VCC (ns)"
    assert body[0] == ["tt", "0 dBm", "30.7", "53.5", "89.7"]
    assert len(body) == 2 * len(datasheet_table.CORNERS)


def test_a_missing_startup_run_fails(tmp_path):
    write_startup(tmp_path, "tt", 1, 1, "lock_zero_ns = 30.7\nstartup_ns = 53.5\n")
    with pytest.raises(SystemExit):
        datasheet_table.startup_table(tmp_path)


def test_a_failed_startup_run_fails(tmp_path):
    write_startup(tmp_path, "tt", 1, 1, "lock_zero_ns = 30.7\nstartup: FAILED, never locked\n")
    with pytest.raises(SystemExit):
        datasheet_table.startup_table(tmp_path)


def write_run(tmp_path):
    """A configuration with every row of the table, and a run folder with one value each."""
    config = tmp_path / "signoff" / "design.toml"
    config.parent.mkdir()
    config.write_text("".join(f'[[spec]]\nname = "{name}"\nfigure = "rf.{name}"\nmin = 0\n\n'
                              for name in datasheet_table.ROWS))
    run = tmp_path / "run"
    (run / "spec" / "rf" / "tt").mkdir(parents=True)
    (run / "spec" / "rf" / "tt" / "cells.spice").write_text("* schematic\n")
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{name},tt,1.5,,schematic\n" for name in datasheet_table.ROWS))
    (run / "commit").write_text("abc1234\n")
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text("\n".join(["Head", datasheet_table.BEGIN, "old table", datasheet_table.END, "Middle",
                                    datasheet_table.STARTUP_BEGIN, "old start-up table", datasheet_table.STARTUP_END,
                                    "Tail", ""]))
    return datasheet, config, run


def test_a_dash_keeps_the_startup_table(tmp_path):
    datasheet, config, run = write_run(tmp_path)
    datasheet_table.main(datasheet, config, run, "-")
    text = datasheet.read_text()
    assert "old table" not in text and "at commit abc1234" in text
    assert "old start-up table" in text


def test_a_missing_startup_folder_still_fails(tmp_path):
    datasheet, config, run = write_run(tmp_path)
    with pytest.raises(SystemExit):
        datasheet_table.main(datasheet, config, run, tmp_path / "nowhere")
