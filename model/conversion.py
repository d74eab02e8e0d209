"""Doubler conversion against duty cycle and drive"""

# Sections and equations cited are those of L. Piotto, "Frequency Doublers and Phase Shifters for
# D-band Phased Arrays in SiGe BiCMOS Technology", Ph.D. thesis, University of Pavia, 2024.

import math

import numpy as np

POINTS = 4096
BOLTZMANN_OVER_Q = 8.617333e-5


class ModelError(ValueError):
    """Parameters that the model cannot use."""


def phase_grid(points=POINTS):
    return 2 * np.pi * np.arange(points) / points


def fourier(values, k):
    """Complex peak amplitude of harmonic k of one period sampled on phase_grid."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise ModelError("a period needs at least 8 finite samples")
    theta = phase_grid(values.size)
    scale = 1 if k == 0 else 2
    return complex(scale * np.mean(values * np.exp(-1j * k * theta)))


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# duty cycle and offset, section 2.1.2

def offset_for_duty(duty, drive):
    """Eq. (2.7): V_OS = V cos(pi delta)."""
    return drive * math.cos(math.pi * duty)


def duty_from_offset(offset, drive):
    """Eq. (2.13), limited to full or no conduction beyond the drive's reach."""
    if drive <= 0:
        return 0.5 if offset == 0 else float(offset < 0)
    return math.acos(min(max(offset / drive, -1.0), 1.0)) / math.pi


def window(theta, drive, offset, switching=0.0, shift=0.0):
    """Conduction of a pair's 25% side: drive sin(theta + shift) against the offset.

    switching = 0 gives the hard switch of section 2.1.1; a positive switching voltage gives the
    logistic split of a bipolar pair, whose effective voltage includes its emitter resistance.
    """
    return _split(drive * np.sin(theta + shift) - offset, switching)


def tail_currents(theta, dc, peak, skew=0.0):
    """Eq. (2.1), with the n side's input phase skewed by skew radians."""
    return dc + peak * np.sin(theta), dc - peak * np.sin(theta + skew)


def output_current(theta, dc, peak, drive, offset, switching=0.0, window_shift=0.0,
                   pair_offsets=(0.0, 0.0), skew=0.0):
    """Eq. (2.2): i_OD = (i_P sgn[v_P] + i_N sgn[v_N]) / 2, with real windows.

    pair_offsets adds each pair's own V_BE offset to the common offset; skew moves in_n off
    anti-phase, which reaches the n side's tail current and both pairs' drive.
    """
    i_p, i_n = tail_currents(theta, dc, peak, skew)

    # both pairs see in_p - in_n, in opposite polarity
    v_p = drive * (np.sin(theta + window_shift) + np.sin(theta + window_shift + skew)) / 2
    w_a = _split(v_p - offset - pair_offsets[0], switching)
    w_b = _split(-v_p - offset - pair_offsets[1], switching)
    return 0.5 * (i_p * (2 * w_a - 1) + i_n * (2 * w_b - 1))


def _split(v, switching):
    if switching <= 0:
        return (v > 0).astype(float)
    return 0.5 * (1 + np.tanh(v / (2 * switching)))


def coefficients(duty, dc_over_peak=1.0):
    """a0 and a2 of the hard-switched quad at a duty cycle (section 2.1.1, Fig. 2.4b)."""
    if not 0 < duty <= 0.5:
        raise ModelError(f"duty must lie in (0, 0.5], got {duty}")
    theta = phase_grid()
    drive = 1.0
    offset = offset_for_duty(duty, drive)
    current = output_current(theta, dc_over_peak, 1.0, drive, offset)
    return fourier(current, 0).real, abs(fourier(current, 2))


def mean_current_hard(duty):
    """Eq. (2.12), I_pk = I_DC: mean of i_OD over I_pk."""
    return 2 * duty - 1 + 2 / math.pi * math.sin(math.pi * duty)


# gm pair, degenerated

def gm_current(theta, amplitude, dc, degeneration, vt):
    """Collector current of a degenerated device whose base carries amplitude sin(theta).

    Solves amplitude sin(theta) = vt ln(i / dc) + degeneration (i - dc) for i by Newton steps,
    so the current compresses at the trough and expands at the crest as the device does.
    """
    if dc <= 0 or degeneration <= 0 or vt <= 0:
        raise ModelError("gm current needs a positive dc, degeneration and thermal voltage")
    drive = amplitude * np.sin(theta)
    current = np.full_like(drive, dc)
    for _ in range(60):
        residual = vt * np.log(current / dc) + degeneration * (current - dc) - drive
        slope = vt / current + degeneration
        current = np.maximum(current - residual / slope, dc * 1e-9)
    return current


# output chain

def output_power_dbm(second_harmonic_a, tank_ohm, buffer_gain, load_ohm=100.0):
    """Collector current at 2 f0 into the tank, through the buffer, into the differential load.

    tank_ohm is the differential voltage for half an ampere into each collector in opposite
    directions, as the tank bench drives it, so a differential current i_OD gives 2 i_OD Z.
    """
    swing = 2 * abs(second_harmonic_a) * abs(tank_ohm) * abs(buffer_gain)
    if swing <= 0:
        raise ModelError("no output swing")
    return 10 * math.log10(swing**2 / (2 * load_ohm) / 1e-3)
