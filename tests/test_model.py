"""Tests of the model and its fits"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError  # noqa: E402
from model import conversion, extract, loop, sims, transient  # noqa: E402
from model.conversion import ModelError  # noqa: E402

F0 = 12e9


# conversion, section 2.1.1 of the thesis

def test_coefficient_at_half_duty_is_full_wave_rectifier():
    print("a2 at 50% duty against 4/(3 pi)")
    a0, a2 = conversion.coefficients(0.5)
    assert a2 == pytest.approx(4 / (3 * math.pi), abs=2e-3)
    assert a0 == pytest.approx(2 / math.pi, abs=2e-3)


def test_coefficient_at_quarter_duty_matches_thesis():
    print("a2 at 25% duty against the thesis's 1.23, three times the 50% figure")
    _, a2 = conversion.coefficients(0.25)
    assert a2 == pytest.approx(1.23, abs=0.01)
    assert a2 / conversion.coefficients(0.5)[1] == pytest.approx(2.9, abs=0.1)


def test_mean_current_matches_closed_form():
    for duty in (0.2, 0.25, 0.3, 0.45):
        a0, _ = conversion.coefficients(duty)
        assert a0 == pytest.approx(conversion.mean_current_hard(duty), abs=3e-3)


def test_a0_nulls_just_above_quarter_duty():
    null = optimize.brentq(conversion.mean_current_hard, 0.2, 0.35)
    assert 0.25 < null < 0.27


def test_offset_and_duty_invert():
    assert conversion.offset_for_duty(0.25, 0.3) == pytest.approx(0.3 / math.sqrt(2))
    assert conversion.duty_from_offset(0.3 / math.sqrt(2), 0.3) == pytest.approx(0.25)
    assert conversion.duty_from_offset(0.5, 0.3) == 0.0
    assert conversion.duty_from_offset(-0.5, 0.3) == 1.0


def test_output_power_known_swing():
    # 5 mA into 100 ohm gives 1 V differential, 5 mW into 100 ohm
    assert conversion.output_power_dbm(5e-3, 100.0, 1.0) == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert conversion.output_power_dbm(5e-3, 100.0, 0.5) == pytest.approx(10 * math.log10(5) - 6.0206, abs=1e-3)


def test_gm_current_small_signal():
    theta = conversion.phase_grid()
    vt = conversion.thermal_voltage(27)
    current = conversion.gm_current(theta, 1e-3, 1.5e-3, 367.0, vt)
    peak = abs(conversion.fourier(current, 1))
    assert peak == pytest.approx(1e-3 / (367.0 + vt / 1.5e-3), rel=1e-3)


def test_balanced_core_leaks_no_fundamental():
    theta = conversion.phase_grid()
    balanced = conversion.output_current(theta, 6e-3, 2e-3, 0.25, 0.17, 0.05)
    offset = conversion.output_current(theta, 6e-3, 2e-3, 0.25, 0.17, 0.05, pair_offsets=(4e-3, -4e-3))
    assert abs(conversion.fourier(balanced, 1)) < 1e-9
    assert abs(conversion.fourier(offset, 1)) > 1e-5


def test_fourier_rejects_short_period():
    with pytest.raises(ModelError):
        conversion.fourier([1.0, 2.0], 1)


# loop

def two_pole(frequency, dc, p1, p2):
    s = 1j * frequency
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_two_pole_phase_margin():
    print("phase margin of a two-pole loop against its closed form")
    frequency = np.geomspace(1e3, 1e10, 4001)
    dc, p1, p2 = 1e4, 1e4, 1e8
    crossing = optimize.brentq(lambda f: abs(two_pole(f, dc, p1, p2)) - 1, 1e5, 1e10)
    expected = 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))
    margin, found = loop.phase_margin(frequency, two_pole(frequency, dc, p1, p2))
    assert margin == pytest.approx(expected, abs=0.1)
    assert found == pytest.approx(crossing, rel=1e-3)
    assert 45 < margin < 60


def test_phase_margin_fails_on_positive_feedback_and_no_crossing():
    frequency = np.geomspace(1e3, 1e10, 401)
    with pytest.raises(ModelError):
        loop.phase_margin(frequency, -two_pole(frequency, 1e4, 1e4, 1e8))
    with pytest.raises(ModelError):
        loop.phase_margin(frequency, two_pole(frequency, 1e4, 1e4, 1e8) * 1e6)
    with pytest.raises(ModelError):
        loop.phase_margin(frequency, np.full(frequency.size, np.nan, dtype=complex))


def test_worst_in_both_orders():
    assert loop.worst({"none": 60.0, "+3": 50.0}) == ("+3", 50.0)
    assert loop.worst({"none": 50.0, "+3": 60.0}) == ("none", 50.0)
    with pytest.raises(ModelError):
        loop.worst({})


def amplifier_runs(amp, frequency):
    """AC runs of the node model itself, as the amplifier deck records them."""
    runs = {}
    for key in ("drive", "inject"):
        values = amp.nodes(frequency, key)
        e = np.ones(frequency.size, dtype=complex) if key == "drive" else np.zeros(frequency.size, dtype=complex)
        runs[key] = {"frequency": frequency, "e": e, "stage1": values[:, 0], "zero": values[:, 1],
                     "out": values[:, 2]}
    return runs


def test_amplifier_gain_at_dc_and_unity():
    amp = loop.Amplifier(9e-5, 2.5e-6, 0.5e-12, 1 / 1.1e3, 2e-12, 3e-3, 9e-5, 0.2e-12, 0.2e-12)
    assert abs(amp.gain([1.0])[0]) == pytest.approx(amp.dc_gain, rel=1e-3)
    assert amp.gain([1.0])[0].real > 0
    assert abs(amp.gain([1e6])[0]) == pytest.approx(amp.unity_gain_hz / 1e6, rel=0.05)


def test_amplifier_fit_recovers_miller_cap():
    print("amplifier fit on a known node model, at 2 pF and at a fifth of it")
    frequency = np.geomspace(1e3, 1e9, 121)
    for cc in (2e-12, 0.4e-12):
        known = loop.Amplifier(9e-5, 2.5e-6, 0.5e-12, 1 / 1.1e3, cc, 3e-3, 9e-5, 0.2e-12, 0.2e-12)
        runs = amplifier_runs(known, frequency)
        fitted = loop.fit_amplifier(runs["drive"], runs["inject"])
        assert fitted.cc == pytest.approx(cc, rel=0.02)
        assert fitted.gm1 == pytest.approx(9e-5, rel=0.02)
        assert 1 / fitted.gz == pytest.approx(1.1e3, rel=0.02)
        assert fitted.dc_gain == pytest.approx(known.dc_gain, rel=0.02)


def test_pole_fit_recovers_poles():
    frequency = np.geomspace(1e4, 5e9, 121)
    known = loop.Poles(-8.0, (2e8, 8e8, 1.4e9))
    fitted = loop.fit_poles(frequency, known.response(frequency), (1e8, 5e8, 3e9))
    assert fitted.dc == pytest.approx(-8.0)
    assert np.allclose(fitted.poles_hz, known.poles_hz, rtol=0.02)


def test_pole_fit_finds_a_doublet():
    frequency = np.geomspace(1e4, 5e9, 121)
    known = loop.Poles(-11.0, (33e6, 280e6, 1e9, 4e9), (31e6,))
    fitted = loop.fit_poles(frequency, known.response(frequency), (1.05e7, 3e8, 8e8, 3e9), (1e7,))
    assert fitted.zeros_hz[0] == pytest.approx(31e6, rel=0.02)
    assert fitted.poles_hz[0] == pytest.approx(33e6, rel=0.02)


def test_load_fit_recovers_load():
    frequency = np.geomspace(1e4, 3e9, 121)
    known = loop.Load(7.7e-5, 0.1e-12, 250.0, 0.9e-12)
    fitted = loop.fit_load(frequency, 1 / known.admittance(frequency))
    assert fitted.c1 == pytest.approx(0.9e-12, rel=0.02)
    assert fitted.r1 == pytest.approx(250.0, rel=0.02)


def test_slew_current_takes_each_edge():
    t = np.linspace(0, 140e-9, 14001)
    out = np.interp(t, [0, 20e-9, 30e-9, 80e-9, 85e-9, 140e-9], [2.0, 2.0, 2.5, 2.5, 2.0, 2.0])
    rise, fall = loop.slew_current(t, out, 2e-12, 20e-9, 80e-9)
    assert rise == pytest.approx(2e-12 * 0.5 / 10e-9, rel=1e-3)
    assert fall == pytest.approx(2e-12 * 0.5 / 5e-9, rel=1e-3)


# parameters read from the simulations

def test_sense_null_of_a_parabola():
    offsets = np.array([0.145, 0.17, 0.195])
    errors = 1.5 * (offsets - 0.16) + 10 * (offsets - 0.16) ** 2
    null, slope = extract.sense_null(offsets, errors)
    assert null == pytest.approx(0.16, abs=1e-9)
    assert slope == pytest.approx(1.5, rel=1e-6)


def test_sense_null_fails_on_wrong_sign_or_far_null():
    offsets = np.array([0.145, 0.17, 0.195])
    with pytest.raises(ModelError):
        extract.sense_null(offsets, -(offsets - 0.16))
    with pytest.raises(ModelError):
        extract.sense_null(offsets, offsets + 1.0)
    with pytest.raises(ModelError):
        extract.sense_null(offsets, np.array([0.1, np.nan, 0.2]))
    with pytest.raises(ModelError):
        extract.sense_null(offsets[::-1], offsets - 0.16)


def test_switching_voltage_of_a_logistic_replica():
    switching, ri, vcc = 0.039, 0.46, 2.5
    null = switching * math.log(3)

    def error(offset):
        share = 1 / (1 + math.exp(offset / switching))
        return ri * (1 - 4 * share)

    gain = (error(null + 1e-6) - error(null - 1e-6)) / 2e-6
    sense_b = vcc - 0.75 * ri
    assert extract.switching_voltage(vcc, sense_b, -gain) == pytest.approx(switching, rel=1e-4)


def synthetic_core(shift, dc=6e-3, peak=1.8e-3, drive=0.26, offset=0.16, r_e=367.0):
    t = np.arange(0, 3e-9, 1e-12)
    theta = 2 * np.pi * F0 * t
    wave = {"time": t}
    for k in range(1, 5):
        wave[f"egp{k}"] = r_e * (dc + peak * np.sin(theta)) / 4
        wave[f"egn{k}"] = r_e * (dc - peak * np.sin(theta)) / 4
    v_p = drive * np.sin(theta + shift)
    wave["bq1"] = 2.1 + v_p / 2 - offset / 2
    wave["bq2"] = 2.1 - v_p / 2 + offset / 2
    wave["bq3"] = 2.1 - v_p / 2 - offset / 2
    wave["bq4"] = 2.1 + v_p / 2 + offset / 2
    wave["bgm_p"] = 1.45 + 0.18 * np.sin(theta)
    wave["bgm_n"] = 1.45 - 0.18 * np.sin(theta)
    return wave


def test_core_drive_reads_known_core():
    print("core drive, currents and window phase from a synthetic core, both signs of phase")
    for shift in (0.1, -0.1):
        core = extract.core_drive(synthetic_core(shift), 367.0)
        assert core["dc"] == pytest.approx(6e-3, rel=1e-3)
        assert core["peak"] == pytest.approx(1.8e-3, rel=1e-3)
        assert core["drive"] == pytest.approx(0.26, rel=1e-3)
        assert core["offset"] == pytest.approx(0.16, rel=1e-3)
        assert core["shift"] == pytest.approx(shift, abs=1e-3)
        assert core["gm_base"] == pytest.approx(0.18, rel=1e-3)


def test_core_drive_fails_on_a_short_record():
    wave = synthetic_core(0.0)
    short = {name: values[:500] for name, values in wave.items()}
    with pytest.raises(MeasureError):
        extract.core_drive(short, 367.0)


def test_frequency_interpolation_stays_inside_the_sweep():
    frequency = np.array([20e9, 24e9, 28e9])
    values = np.array([1 + 1j, 2 + 2j, 3 + 3j])
    assert extract.at_frequency(frequency, values, 22e9) == pytest.approx(1.5 + 1.5j)
    with pytest.raises(ModelError):
        extract.at_frequency(frequency, values, 30e9)


# simulations that fail

@pytest.fixture
def runner(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / sims.KIT_SPICEINIT
    kit.parent.mkdir(parents=True)
    kit.write_text("* stand-in for the kit's spiceinit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return sims.Runner(tmp_path / "run", header, netlist)


def test_missing_output_fails(runner):
    print("a deck that writes nothing must fail")
    body = "R1 a 0 1k\nV1 a 0 1"
    with pytest.raises(sims.SimulationError, match="wrote no"):
        runner.simulate("quiet", "quiet deck", body, "op", ["quiet.txt"])


def test_ngspice_error_fails(runner):
    body = "R1 a 0 1k\nV1 a 0 1\nXnothing a 0 nosuchcell"
    with pytest.raises(sims.SimulationError):
        runner.simulate("broken", "broken deck", body, "op\nprint v(a) > broken.txt", ["broken.txt"])


def test_good_deck_reads_back(runner):
    body = "R1 a b 1k\nR2 b 0 3k\nV1 a 0 4"
    runner.simulate("divider", "divider deck", body, "op\nlet vb = v(b)\nprint vb > divider.txt", ["divider.txt"])
    assert runner.values("divider.txt", ["vb"])["vb"] == pytest.approx(3.0)


def test_garbled_output_fails(runner):
    (runner.run / "garbled.txt").write_text("1e-12 0.5 1e-12\n2e-12 nan 2e-12 0.4\n")
    with pytest.raises(MeasureError):
        runner.waves("garbled.txt", ["a", "b"])
    with pytest.raises(MeasureError):
        runner.values("missing.txt", ["vb"])


def test_bench_without_signoff_environment_exits_non_zero(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "FAILED" in result.stderr
    assert " = " not in result.stdout


# large-signal lock

def test_replica_null_of_a_hard_switch_is_eq_2_7():
    assert transient.replica_null(0.3, 1e-4) == pytest.approx(0.3 / math.sqrt(2), abs=1e-3)


def test_replica_null_with_no_drive_is_vt_ln3():
    assert transient.replica_null(0.0, 0.026) == pytest.approx(0.026 * math.log(3), rel=1e-4)


def test_sense_error_rises_through_the_null():
    null = transient.replica_null(0.25, 0.04)
    assert transient.sense_error(0.25, null, 0.04, 0.46) == pytest.approx(0.0, abs=1e-6)
    assert transient.sense_error(0.25, null + 0.02, 0.04, 0.46) > 0 > transient.sense_error(0.25, null - 0.02, 0.04, 0.46)


def test_lock_is_slower_for_a_slower_amplifier():
    print("lock time of the loop model with the Miller cap at 2 pF and at 4 pF")
    frequency_load = loop.Load(7.7e-5, 0.1e-12, 250.0, 0.9e-12)
    shape = loop.Poles(-8.0, (2.7e8, 7.3e8, 3.3e9))
    times = []
    for cc in (2e-12, 4e-12):
        amp = loop.Amplifier(9.3e-5, 2.5e-6, 0.5e-12, 1 / 1.1e3, cc, 2.9e-3, 9.2e-5, 0.1e-12, 0.2e-12)
        times.append(transient.lock_time(amp, (47e-6, 47e-6), frequency_load, shape, 0.24, 0.039, 0.46))
    assert 5e-9 < times[0] < 60e-9
    assert times[1] > 1.5 * times[0]


def test_lock_takes_the_plant_zeros():
    print("lock time with a low pole-zero doublet in the plant: the zero must cancel most of the pole")
    frequency_load = loop.Load(7.7e-5, 0.1e-12, 250.0, 0.9e-12)
    amp = loop.Amplifier(9.3e-5, 2.5e-6, 0.5e-12, 1 / 1.1e3, 2e-12, 2.9e-3, 9.2e-5, 0.1e-12, 0.2e-12)
    plain = loop.Poles(-8.0, (2.7e8, 7.3e8, 3.3e9))
    doublet = loop.Poles(-8.0, (3.6e5, 2.7e8, 7.3e8, 3.3e9), (3.4e5,))
    lone_pole = loop.Poles(-8.0, (3.6e5, 2.7e8, 7.3e8, 3.3e9))
    base = transient.lock_time(amp, (47e-6, 47e-6), frequency_load, plain, 0.24, 0.039, 0.46)
    near = transient.lock_time(amp, (47e-6, 47e-6), frequency_load, doublet, 0.24, 0.039, 0.46)
    # the 6% left to the doublet's slow tail delays the lock a little, not by a factor of 2
    assert base < near < 1.5 * base
    with pytest.raises(conversion.ModelError):
        transient.lock_time(amp, (47e-6, 47e-6), frequency_load, lone_pole, 0.24, 0.039, 0.46)
    with pytest.raises(conversion.ModelError):
        transient.lock_time(amp, (47e-6, 47e-6), frequency_load, loop.Poles(-8.0, (2.7e8,), (1e8, 2e8)),
                            0.24, 0.039, 0.46)
