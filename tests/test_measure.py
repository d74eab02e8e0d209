"""Tests of the bench waveform measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (  # noqa: E402
    MeasureError,
    SweepEndError,
    best_point,
    crossing_time,
    drift,
    harmonic,
    lock_time,
    power_dbm,
    read_values,
    read_wrdata,
    settling_tail,
    vce_max,
)

F0 = 12e9
RIPPLE = 1 / 24e9


def ngspice_grid(t_stop, step_min, step_max, seed=1):
    """Uneven time steps from 0 to t_stop, as an adaptive transient gives."""
    steps = np.random.default_rng(seed).uniform(step_min, step_max, int(2 * t_stop / step_min))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def phase_error(value, phase):
    return abs(np.angle(value * np.exp(-1j * phase)))


# harmonic

def test_harmonic_recovers_each_tone():
    t = ngspice_grid(2e-9, 0.1e-12, 0.5e-12)
    v = 0.3 * np.cos(2 * np.pi * F0 * t + 0.7) + 0.12 * np.cos(2 * np.pi * 2 * F0 * t - 1.9)
    first = harmonic(t, v, F0, 1, 8)
    second = harmonic(t, v, F0, 2, 8)
    assert abs(first) == pytest.approx(0.3, rel=1e-3)
    assert abs(second) == pytest.approx(0.12, rel=1e-3)
    assert phase_error(first, 0.7) < 0.01
    assert phase_error(second, -1.9) < 0.01


def test_harmonic_ignores_dc_and_honours_t_end():
    t = ngspice_grid(2e-9, 0.1e-12, 0.5e-12, seed=2)
    v = 0.9 + 0.05 * np.cos(2 * np.pi * 2 * F0 * t + 0.4)
    assert abs(harmonic(t, v, F0, 1, 8, t_end=1.6e-9)) < 1e-4
    assert abs(harmonic(t, v, F0, 2, 8, t_end=1.6e-9)) == pytest.approx(0.05, rel=1e-3)
    assert harmonic(t, v, F0, 0, 8).real == pytest.approx(0.9, rel=1e-4)


def test_harmonic_rejects_bad_windows_and_data():
    t = ngspice_grid(1e-9, 0.1e-12, 0.5e-12)
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="before the first sample"):
        harmonic(t, v, F0, 1, 13)
    with pytest.raises(MeasureError):
        harmonic(t, v, F0, 1, 2, t_end=2e-9)
    with pytest.raises(MeasureError):
        harmonic(t, v, F0, 1.5, 2)
    v[10] = np.nan
    with pytest.raises(MeasureError):
        harmonic(t, v, F0, 1, 2)
    with pytest.raises(MeasureError):
        harmonic(t[::-1], np.ones_like(t), F0, 1, 2)


# power_dbm

def test_power_dbm_uses_peak_amplitude():
    assert power_dbm(0.31623, 50) == pytest.approx(0.0, abs=0.01)
    assert power_dbm(1.0, 100) == pytest.approx(6.99, abs=0.01)
    assert power_dbm(0.2236, 50) == pytest.approx(-3.01, abs=0.01)


@pytest.mark.parametrize("amplitude, resistance", [(0, 50), (-0.1, 50), (0.1, 0), (0.1, -50), (np.nan, 50), (0.1j, 50)])
def test_power_dbm_rejects_bad_inputs(amplitude, resistance):
    with pytest.raises(MeasureError):
        power_dbm(amplitude, resistance)


# lock_time

def settling(sign=1.0, tau=4e-9, t_stop=30e-9, t_start=1e-9, start=0.2):
    t = ngspice_grid(t_stop, 0.5e-12, 1.5e-12)
    decay = start * np.exp(-np.clip(t - t_start, 0, None) / tau)
    return t, sign * decay + 0.03 * np.sin(2 * np.pi * t / RIPPLE)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_lock_time_of_exponential_settling(sign):
    t, error = settling(sign)
    expected = 4e-9 * math.log(0.2 / 0.01)
    assert lock_time(t, error, 0.01, RIPPLE, t_start=1e-9) == pytest.approx(expected, abs=RIPPLE)


def test_lock_time_raises_when_still_settling():
    t, error = settling(tau=40e-9)
    with pytest.raises(MeasureError, match="not locked"):
        lock_time(t, error, 0.01, RIPPLE, t_start=1e-9)


def test_lock_time_refers_to_zero_not_last_value():
    t = ngspice_grid(70e-9, 1e-12, 3e-12)
    error = 0.221 * np.exp(-t / 30e-9)
    with pytest.raises(MeasureError, match="not locked"):
        lock_time(t, error, 0.01, RIPPLE)


def test_lock_time_raises_when_entry_is_too_late():
    entry = 1e-9 + 4e-9 * math.log(0.2 / 0.01)
    t, error = settling(t_stop=entry + 2 * RIPPLE)
    with pytest.raises(MeasureError, match="undecided"):
        lock_time(t, error, 0.01, RIPPLE, t_start=1e-9)


# vce_max

def test_vce_max_names_worst_device_in_either_order():
    t = np.linspace(0, 10e-9, 2001)
    swing = np.sin(2 * np.pi * 1e9 * t)
    collectors = {"q1": 1.2 + 0.3 * swing, "q2": 2.0 + 0.2 * swing + 1.0 * (t < 2e-9)}
    emitters = {"q1": np.zeros_like(t), "q2": np.full_like(t, 0.8)}
    for order in (["q1", "q2"], ["q2", "q1"]):
        name, value = vce_max(t, {k: collectors[k] for k in order}, {k: emitters[k] for k in order}, 3e-9)
        assert name == "q1"
        assert value == pytest.approx(1.5, abs=1e-3)
    assert vce_max(t, collectors, emitters, 0.0)[0] == "q2"


def test_vce_max_rejects_mismatched_devices():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        vce_max(t, {"q1": np.ones(11)}, {"q2": np.zeros(11)}, 0.0)
    with pytest.raises(MeasureError):
        vce_max(t, {"q1": np.ones(10)}, {"q1": np.zeros(10)}, 0.0)


# best_point

def test_best_point_finds_middle_peak():
    x = np.linspace(0.1, 0.5, 9)
    assert best_point(x, -((x - 0.3) ** 2)) == pytest.approx((0.3, 0.0))


@pytest.mark.parametrize("peak", [0.1, 0.5])
def test_best_point_rejects_peak_at_either_end(peak):
    x = np.linspace(0.1, 0.5, 9)
    with pytest.raises(SweepEndError):
        best_point(x, -((x - peak) ** 2))


@pytest.mark.parametrize(
    "x, y",
    [([1, 2, 3], [1, 2]), ([1, 2], [1, 2]), ([1, 3, 2, 4], [0, 1, 2, 0]), ([1, 2, 2, 3], [0, 1, 2, 0])],
)
def test_best_point_rejects_bad_sweeps(x, y):
    with pytest.raises(MeasureError):
        best_point(x, y)


# crossing_time

def test_crossing_time_tells_edges_apart():
    t = np.linspace(0, 8e-9, 801)
    v = 2 - np.abs((t * 1e9) % 4 - 2)
    assert crossing_time(t, v, 1.5, "rise") == pytest.approx(1.5e-9)
    assert crossing_time(t, v, 1.5, "fall") == pytest.approx(2.5e-9)
    assert crossing_time(t, v, 1.5, "rise", after=2e-9) == pytest.approx(5.5e-9)
    with pytest.raises(MeasureError):
        crossing_time(t, v, 2.5)
    with pytest.raises(MeasureError):
        crossing_time(t, v, 1.5, "up")


# read_wrdata

GOOD_ROWS = [(0.0, 0.0, 1.2), (1e-12, 0.5, 1.1), (1e-12, 0.6, 1.0), (2e-12, 1.0, 0.9)]


def write_rows(path, rows):
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))
    return path


def test_read_wrdata_paired_and_single_scale(tmp_path):
    paired = write_rows(tmp_path / "paired.txt", [(t, a, t, b) for t, a, b in GOOD_ROWS])
    single = write_rows(tmp_path / "single.txt", GOOD_ROWS)
    for data in (read_wrdata(paired, ["v(a)", "v(b)"]), read_wrdata(single, ["v(a)", "v(b)"], single_scale=True)):
        assert list(data) == ["time", "v(a)", "v(b)"]
        np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 2e-12])
        np.testing.assert_array_equal(data["v(a)"], [0.0, 0.5, 1.0])
        np.testing.assert_array_equal(data["v(b)"], [1.2, 1.1, 0.9])


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        " 0.0 1.0 0.0 2.0\n 1e-12 1.1 1e-12 v(b)\n",
        " 0.0 1.0 0.0 2.0\n 1e-12 1.1 1e-12\n",
        " 0.0 1.0 0.0 2.0\n 1e-12 nan 1e-12 2.1\n",
        " 0.0 1.0 0.0 2.0\n 2e-12 1.1 2e-12 2.1\n 1e-12 1.2 1e-12 2.2\n",
        " 0.0 1.0 0.0 2.0\n 1e-12 1.1 2e-12 2.1\n",
    ],
    ids=["missing", "empty", "word", "short-row", "nan", "time-back", "time-mismatch"],
)
def test_read_wrdata_rejects_bad_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)", "v(b)"])


# drift

def test_drift_of_ramp_with_ripple():
    t = ngspice_grid(120e-9, 5e-12, 15e-12)
    v = 0.5 + 2e6 * t + 0.01 * np.sin(2 * np.pi * 1e9 * t)
    assert drift(t, v, 10e-9, 110e-9) == pytest.approx(2e6 * 0.9 * 100e-9, rel=1e-3)


def test_drift_rejects_empty_window():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        drift(t, t, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        drift(t, t, 5.2e-9, 5.8e-9)


# read_values


def test_read_values_reads_print_lines(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("ia1 = 1.250000e-03\nia2 = -3.5e-04\n")
    values = read_values(path, ["ia2", "ia1"])
    assert values == {"ia2": -3.5e-4, "ia1": 1.25e-3}


@pytest.mark.parametrize("text", ["", "ia1 = 1e-3\n", "ia1 = 1e-3\nia2 = abc\n", "ia1 1e-3\nia2 = 2\n",
                                  "ia1 = nan\nia2 = 1\n"])
def test_read_values_rejects_missing_and_garbled(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_values(path, ["ia1", "ia2"])


def test_read_values_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "absent.txt", ["ia1"])


def settling_wave(amplitude, tau, ripple=0.0):
    t = np.linspace(0.0, 40e-9, 40001)
    v = 0.2 - amplitude * np.exp(-t / tau) + ripple * np.sin(2 * np.pi * 24e9 * t)
    return t, v


@pytest.mark.parametrize("amplitude", [0.05, -0.05])
def test_settling_tail_of_an_exponential(amplitude):
    # 50 mV settling with 10 ns: 1.01 mV left after the last window's centre at 39 ns, signed as
    # the steps, ripple averaged out
    t, v = settling_wave(amplitude, 10e-9, ripple=0.02)
    tail = settling_tail(t, v, 40e-9, 5e-9, 12e9, 24)
    assert tail == pytest.approx(amplitude * np.exp(-3.9), rel=0.01)


def test_settling_tail_grows_with_the_time_constant():
    # the same last step with a slower loop leaves more to come
    t, fast = settling_wave(0.05, 5e-9)
    _, slow = settling_wave(0.05, 20e-9)
    fast_tail = settling_tail(t, fast, 40e-9, 5e-9, 12e9, 24)
    slow_tail = settling_tail(t, slow, 40e-9, 5e-9, 12e9, 24)
    assert fast_tail == pytest.approx(0.05 * np.exp(-7.8), rel=0.01)
    assert slow_tail == pytest.approx(0.05 * np.exp(-1.95), rel=0.01)


def test_settling_tail_refuses_a_ramp():
    t = np.linspace(0.0, 40e-9, 40001)
    with pytest.raises(MeasureError):
        settling_tail(t, 1e6 * t, 40e-9, 5e-9, 12e9, 24)


def test_settling_tail_of_a_ringing_wave_is_its_last_step():
    t = np.linspace(0.0, 40e-9, 40001)
    v = 0.01 * np.cos(2 * np.pi * t / 10e-9)
    means = [harmonic(t, v, 12e9, 0, 24, 40e-9 - n * 5e-9).real for n in (1, 0)]
    assert settling_tail(t, v, 40e-9, 5e-9, 12e9, 24) == pytest.approx(means[1] - means[0])


def test_settling_tail_needs_the_record():
    t, v = settling_wave(0.05, 10e-9)
    with pytest.raises(MeasureError):
        settling_tail(t, v, 11e-9, 5e-9, 12e9, 24)
    with pytest.raises(MeasureError):
        settling_tail(t, v[:-5], 40e-9, 5e-9, 12e9, 24)
