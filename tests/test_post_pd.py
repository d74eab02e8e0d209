"""Tests of the power-down figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post_pd  # noqa: E402
from measure import MeasureError  # noqa: E402

SENSE_REF = 0.3e-3
T_EDGE = 2e-9


def base_wave(names, span=60e-9, points=60001):
    t = np.linspace(0, span, points)
    wave = {"time": t}
    for name in names:
        wave[name] = np.zeros_like(t)
    for name in post_pd.HBT_NETS:
        wave[name] = np.full_like(t, 1.0)
    return wave


def wake_wave(error_at_wake, t_settled=30e-9):
    """PD falling at 2 ns; the sense error steps to error_at_wake and falls linearly to zero."""
    wave = base_wave(post_pd.WAKE_VECTORS)
    t = wave["time"]
    wave["pd"] = np.where(t < T_EDGE, 1.2, 0.0)
    ramp = np.clip((t_settled - t) / (t_settled - T_EDGE), 0, 1) * (t >= T_EDGE)
    wave["sense_a"] = error_at_wake * ramp + SENSE_REF
    return wave


@pytest.mark.parametrize("error_at_wake", [0.1, -0.1])
def test_wake_time_from_either_side(error_at_wake):
    # 15 mV band on a 100 mV ramp over 28 ns: entered 23.8 ns after PD falls
    wave = wake_wave(error_at_wake)
    assert post_pd.wake_time(wave, SENSE_REF) == pytest.approx(23.8e-9, abs=0.1e-9)


def test_wake_time_scales_with_the_ramp():
    wave = wake_wave(0.1, t_settled=16e-9)
    assert post_pd.wake_time(wave, SENSE_REF) == pytest.approx(11.9e-9, abs=0.1e-9)


def test_a_wake_that_never_locks_fails():
    wave = wake_wave(0.1, t_settled=1e-6)
    with pytest.raises(MeasureError, match="not locked"):
        post_pd.wake_time(wave, SENSE_REF)


def test_a_wake_inside_the_band_fails():
    wave = wake_wave(0.005)
    with pytest.raises(MeasureError, match="no wake seen"):
        post_pd.wake_time(wave, SENSE_REF)


def test_pd_that_never_rises_fails():
    wave = wake_wave(0.1)
    wave["pd"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="never rises"):
        post_pd.wake_time(wave, SENSE_REF)


def entry_wave(current_a, span=110e-9):
    wave = base_wave(post_pd.ENTRY_VECTORS, span=span, points=55001)
    t = wave["time"]
    wave["pd"] = np.where(t < T_EDGE, 0.0, 1.2)
    # the source delivers 40 mA before PD and current_a after, with a ripple at the input frequency
    wave["i_vcc"] = -np.where(t < T_EDGE + 5e-9, 40e-3, current_a) * (1 + 0.5 * np.sin(2 * np.pi * 12e9 * t))
    # 1 mV a side at 24 GHz: -47 dBm into 100 ohm
    wave["out_p"] = 1e-3 * np.sin(2 * np.pi * 24e9 * t)
    wave["out_n"] = -wave["out_p"]
    return wave


@pytest.mark.parametrize("current", [2e-6, 4e-6])
def test_pd_current_is_the_delivered_current(current):
    assert post_pd.pd_current(entry_wave(current)) == pytest.approx(current, rel=1e-3)


def test_pd_current_needs_its_window():
    with pytest.raises(MeasureError, match="before the current window"):
        post_pd.pd_current(entry_wave(2e-6, span=100e-9))


@pytest.mark.parametrize("order", [1, -1])
def test_vce_peak_picks_the_worst_device_in_either_order(order):
    wave = entry_wave(2e-6)
    t = wave["time"]
    # quad collectors 1.7 V over ea before the edge, which does not count, then two peaks after it
    wave["col_p"] = np.where(t < T_EDGE, 2.7, 2.0)
    bumps = {"ca": 2.45, "fc": 2.3} if order > 0 else {"ca": 2.3, "fc": 2.45}
    for net, level in bumps.items():
        wave[net] = np.where((t > 20e-9) & (t < 21e-9), level, 1.0)
    worst, vce = post_pd.vce_peak(wave, T_EDGE)
    assert vce == pytest.approx(1.45)
    assert worst == ("replica_25" if order > 0 else "follower_p")


def test_settle_time_of_a_line():
    t = np.linspace(0, 60e-9, 6001)
    line = np.where(t < 12e-9, 0.0, 1.0)
    assert post_pd.settle_time(t, line, T_EDGE) == pytest.approx(10e-9, abs=0.02e-9)


def test_a_line_still_moving_at_the_end_fails():
    t = np.linspace(0, 60e-9, 6001)
    with pytest.raises(MeasureError, match="has not settled"):
        post_pd.settle_time(t, np.where(t < 59e-9, 0.0, 1.0), T_EDGE)


def test_a_line_that_never_moves_fails():
    t = np.linspace(0, 60e-9, 6001)
    with pytest.raises(MeasureError, match="no wake seen"):
        post_pd.settle_time(t, np.ones_like(t), T_EDGE)


def write_wrdata(path, wave, names):
    columns = []
    for name in names:
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


def test_entry_figures_from_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wave = entry_wave(3e-6)
    write_wrdata(tmp_path / "pd_entry.txt", wave, post_pd.ENTRY_VECTORS)
    post_pd.main("entry")
    printed = capsys.readouterr().out
    assert "current_ua = 3\n" in printed
    assert "pout_dbm = -47.06\n" in printed
    assert "vce_max_v = 0\n" in printed


def test_a_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "pd_wake_op.txt").write_text("sense_ref = 3e-4\n")
    with pytest.raises(MeasureError, match="cannot read"):
        post_pd.main("wake")


def test_a_garbled_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "pd_wake_op.txt").write_text("sense_ref = nan\n")
    write_wrdata(tmp_path / "pd_wake.txt", wake_wave(0.1), post_pd.WAKE_VECTORS)
    with pytest.raises(MeasureError):
        post_pd.main("wake")


def test_a_short_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wave = entry_wave(3e-6)
    write_wrdata(tmp_path / "pd_entry.txt", wave, post_pd.ENTRY_VECTORS[:-3])
    with pytest.raises(MeasureError):
        post_pd.main("entry")
