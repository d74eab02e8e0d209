"""Tests of the start-up figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post_startup  # noqa: E402
from measure import MeasureError  # noqa: E402

SENSE_REF = 0.4e-3


def start_wave(error_at_hold, t_settled=12e-9):
    """Sense error held at error_at_hold until the 2 ns release, then falling linearly to zero."""
    t = np.linspace(0, 20e-9, 20001)
    ramp = np.clip((t_settled - t) / (t_settled - post_startup.RELEASE_S), 0, 1)
    error = error_at_hold * ramp
    offset = 0.16 + 0.5 * error
    return {"time": t, "sense_a": error + SENSE_REF, "sense_b": np.zeros_like(t),
            "vb_ref": np.full_like(t, 2.27), "vos_n": 2.27 - offset}


@pytest.mark.parametrize("error_at_hold", [0.1, -0.1])
def test_startup_time_from_either_side(error_at_hold):
    # 15 mV band on a 100 mV ramp over 10 ns: entered 8.5 ns after the release
    wave = start_wave(error_at_hold)
    assert post_startup.startup_time(wave, SENSE_REF) == pytest.approx(8.5e-9, abs=0.05e-9)


def test_startup_time_scales_with_the_ramp():
    wave = start_wave(0.1, t_settled=22e-9)
    wave = {name: np.concatenate((values, values[-1] + values[1:] - values[0])) if name == "time"
            else np.concatenate((values, np.full(values.size - 1, values[-1]))) for name, values in wave.items()}
    assert post_startup.startup_time(wave, SENSE_REF) == pytest.approx(17e-9, abs=0.05e-9)


def test_a_hold_inside_the_band_fails():
    wave = start_wave(0.005)
    with pytest.raises(MeasureError, match="did not rail"):
        post_startup.startup_time(wave, SENSE_REF)


def test_a_start_that_never_locks_fails():
    wave = start_wave(0.1, t_settled=1e-6)
    with pytest.raises(MeasureError, match="not locked"):
        post_startup.startup_time(wave, SENSE_REF)


def test_settled_offset_of_the_last_window():
    wave = start_wave(0.1)
    assert post_startup.settled_offset(wave) == pytest.approx(0.16, abs=1e-9)


@pytest.mark.parametrize("offset, expected", [(0.1605, 0.5e-3), (0.1595, -0.5e-3)])
def test_offset_shift_keeps_its_sign(offset, expected):
    assert post_startup.offset_shift(offset, 0.16) == pytest.approx(expected)


@pytest.mark.parametrize("offset", [0.162, 0.158, -0.16])
def test_false_lock_fails(offset):
    with pytest.raises(MeasureError, match="false lock"):
        post_startup.offset_shift(offset, 0.16)


def test_a_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "startup_op.txt").write_text("sense_ref = 4e-4\n")
    with pytest.raises(MeasureError, match="cannot read"):
        post_startup.main()


def test_a_garbled_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "startup_op.txt").write_text("sense_ref = nan\n")
    with pytest.raises(MeasureError):
        post_startup.main()
