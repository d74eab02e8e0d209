"""Tests of the shared post-script steps"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import postlib  # noqa: E402
from measure import MeasureError  # noqa: E402

FIN = postlib.FIN_HZ


def settling(offset, tau=5e-9, start=0.2, t_stop=40e-9):
    """Sense nodes whose difference settles from start to offset, with 12 GHz ripple."""
    t = np.linspace(0, t_stop, 40001)
    error = offset + (start - offset) * np.exp(-t / tau) + 0.02 * np.sin(2 * np.pi * FIN * t)
    return t, 2.2 + error / 2, 2.2 - error / 2


def test_lock_is_judged_against_the_operating_point_offset():
    # the error settles to -20 mV, the amplifier's own offset; judged from it, lock is at
    # tau ln(220 mV / 15 mV) = 13.4 ns
    t, sense_a, sense_b = settling(-0.020)
    lock = postlib.locked_from(t, sense_a, sense_b, -0.020)
    assert lock == pytest.approx(5e-9 * np.log(0.22 / 0.015), abs=1 / FIN)


def test_lock_with_the_offset_of_the_wrong_sign_fails():
    t, sense_a, sense_b = settling(-0.020)
    with pytest.raises(MeasureError):
        postlib.locked_from(t, sense_a, sense_b, +0.020)


def test_lock_needs_a_window_after_it():
    # lock at 14 ns x ln(200 mV / 15 mV) = 36.3 ns leaves 1.2 ns, under one 2 ns window
    t, sense_a, sense_b = settling(0.0, tau=14e-9, t_stop=40e-9)
    with pytest.raises(MeasureError):
        postlib.locked_from(t[t < 37.5e-9], sense_a[t < 37.5e-9], sense_b[t < 37.5e-9], 0.0)


def test_output_harmonics_read_each_tone():
    t = np.linspace(0, 4e-9, 20001)
    out_p = 0.15 * np.cos(2 * np.pi * 2 * FIN * t) + 0.002 * np.cos(2 * np.pi * FIN * t)
    h1, h2 = postlib.output_harmonics(t, out_p, -out_p)
    assert h2 == pytest.approx(0.30, rel=1e-3)
    assert h1 == pytest.approx(0.004, rel=1e-2)


@pytest.mark.parametrize("best, value, expected", [(1.0, 0.4, 0.6), (0.4, 1.0, 0.0), (-2.0, -2.5, 0.5)])
def test_shortfall_in_both_orders(best, value, expected):
    assert postlib.shortfall_db(best, value) == pytest.approx(expected)


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        postlib.run_dir()


def test_window_mean_drops_the_ripple_and_keeps_the_sign():
    t = np.linspace(0, 4e-9, 20001)
    v = -0.125 + 0.05 * np.sin(2 * np.pi * FIN * t) + 0.02 * np.cos(2 * np.pi * 2 * FIN * t)
    assert postlib.window_mean(t, v, t[-1]) == pytest.approx(-0.125, abs=1e-4)
