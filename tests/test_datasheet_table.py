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
