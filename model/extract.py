"""Model parameters read from the block simulations"""

import math

import numpy as np

from benches import measure

from .conversion import ModelError

FIN_HZ = 12e9
WINDOW_PERIODS = 24


def sense_null(offsets, errors):
    """Offset at which the sense error crosses zero, and the error's slope there (V/V).

    A parabola through the held points gives both; the null must lie inside the swept span
    or no further outside it than one step, because a parabola is not trusted beyond that.
    """
    offsets = np.asarray(offsets, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or errors.shape != offsets.shape:
        raise ModelError("a sense sweep needs at least three offsets with one error each")
    if not np.all(np.isfinite(errors)) or np.any(np.diff(offsets) <= 0):
        raise ModelError("a sense sweep needs finite errors on ascending offsets")
    a, b, c = np.polyfit(offsets, errors, 2)
    roots = np.roots([a, b, c]) if abs(a) > 1e-12 else np.array([-c / b])
    roots = roots[np.isreal(roots)].real
    step = float(np.max(np.diff(offsets)))
    inside = roots[(roots >= offsets[0] - step) & (roots <= offsets[-1] + step)]
    if inside.size != 1:
        raise ModelError(f"no single sense null near the swept offsets {offsets} (errors {errors})")
    null = float(inside[0])
    slope = float(2 * a * null + b)
    if slope <= 0:
        raise ModelError(f"the sense error falls with the offset at the null (slope {slope:.3g})")
    return null, slope


def degeneration(emitter_sum, collector_dc):
    """Collector-referred degeneration of one gm instance from the no-drive operating point.

    emitter_sum is the sum of every gm instance's emitter voltage and collector_dc the quad's
    whole collector current, which the instances share equally.
    """
    if emitter_sum <= 0 or collector_dc <= 0:
        raise ModelError("degeneration needs positive emitter voltages and collector current")
    return emitter_sum / collector_dc


def switching_voltage(vcc, sense_b, plant_gain):
    """Effective switching voltage of the replica pair at its 25% null, with no drive.

    At the null the 75% side carries 3/4 of the replica current, so R I = (vcc - sense_b) / 0.75;
    a logistic split then gives a plant gain of 0.75 R I / V_s = (vcc - sense_b) / V_s.
    """
    drop = vcc - sense_b
    if drop <= 0 or plant_gain == 0:
        raise ModelError("switching voltage needs a sense drop and a plant gain")
    return drop / abs(plant_gain)


def core_drive(wave, degeneration_ohm, fin=FIN_HZ, periods=WINDOW_PERIODS, t_end=None):
    """Tail currents, quad drive and offset of the core over whole periods ending at t_end."""
    t = wave["time"]
    i_p = sum(wave[f"egp{k}"] for k in range(1, 5)) / degeneration_ohm
    i_n = sum(wave[f"egn{k}"] for k in range(1, 5)) / degeneration_ohm
    drive_a = wave["bq1"] - wave["bq2"]
    drive_b = wave["bq3"] - wave["bq4"]

    def mean(v):
        return measure.harmonic(t, v, fin, 0, periods, t_end).real

    def first(v):
        return measure.harmonic(t, v, fin, 1, periods, t_end)

    tail_p, tail_n = first(i_p), first(i_n)
    quad_a, quad_b = first(drive_a), first(drive_b)
    gm_base = first(wave["bgm_p"] - wave["bgm_n"]) / 2
    return {
        "dc": (mean(i_p) + mean(i_n)) / 2,
        "peak": (abs(tail_p) + abs(tail_n)) / 2,
        "drive": (abs(quad_a) + abs(quad_b)) / 2,
        "offset": -(mean(drive_a) + mean(drive_b)) / 2,
        # window centre against the tail-current peak, both pairs averaged
        "shift": float(np.angle(quad_a / tail_p) + np.angle(quad_b / tail_n)) / 2,
        "gm_base": abs(gm_base),
    }


def output_harmonics(wave, fin=FIN_HZ, periods=WINDOW_PERIODS, t_end=None):
    """Output amplitudes at f0 and 2 f0 over whole periods ending at t_end."""
    vd = wave["out_p"] - wave["out_n"]
    return (abs(measure.harmonic(wave["time"], vd, fin, 1, periods, t_end)),
            abs(measure.harmonic(wave["time"], vd, fin, 2, periods, t_end)))


def at_frequency(frequency, values, target):
    """Complex value of a sampled response at target, interpolated in real and imaginary parts."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target:.4g} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return complex(np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag))


def power_dbm(amplitude_v, load_ohm=100.0):
    if not amplitude_v > 0 or not math.isfinite(amplitude_v):
        raise ModelError(f"no output amplitude ({amplitude_v})")
    return 10 * math.log10(amplitude_v**2 / (2 * load_ohm) / 1e-3)
