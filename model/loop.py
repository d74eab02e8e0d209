"""Duty-cycle loop dynamics"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from .conversion import ModelError


MIRROR_START_HZ = 1e9
# The loop sees only the output against the input, so that response weighs most in the fit.
RESPONSE_WEIGHTS = (4.0, 1.0, 1.0, 1.0)


@dataclass
class Amplifier:
    """Two stages with Miller compensation through a nulling resistor."""

    gm1: float   # input pair, degenerated
    g1: float    # first-stage output conductance
    c1: float    # first-stage node capacitance
    gz: float    # nulling resistor conductance
    cc: float    # Miller capacitor
    gm2: float   # output device
    g2: float    # output conductance
    c2: float    # output node capacitance of the amplifier alone
    cf: float    # output device's gate-drain capacitance, stage1 to out
    mirror_hz: float = 1e12   # the mirror's pole, on the half of the signal that passes it

    def transconductance(self, s):
        """Input pair into a mirror: half the signal arrives directly, half behind the mirror's pole."""
        return self.gm1 * (1 + 1 / (1 + s / (2 * np.pi * self.mirror_hz))) / 2

    def matrices(self, s, load=0.0):
        """Node matrices of stage1, zero and out at each complex frequency, stacked."""
        s = np.asarray(s, dtype=complex)
        load = np.broadcast_to(np.asarray(load, dtype=complex), s.shape)
        matrix = np.zeros(s.shape + (3, 3), dtype=complex)
        matrix[..., 0, 0] = self.g1 + s * (self.c1 + self.cf) + self.gz
        matrix[..., 0, 1] = -self.gz
        matrix[..., 0, 2] = -s * self.cf
        matrix[..., 1, 0] = -self.gz
        matrix[..., 1, 1] = self.gz + s * self.cc
        matrix[..., 1, 2] = -s * self.cc
        matrix[..., 2, 0] = self.gm2 - s * self.cf
        matrix[..., 2, 1] = -s * self.cc
        matrix[..., 2, 2] = self.g2 + s * (self.c2 + self.cc + self.cf) + load
        return matrix

    def nodes(self, frequency, excitation, load=0.0):
        """Node voltages for a unit input ("drive") or a unit current into the output ("inject")."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        source = np.zeros(s.shape + (3,), dtype=complex)
        if excitation == "drive":
            source[..., 0] = -self.transconductance(s)
        elif excitation == "inject":
            source[..., 2] = 1.0
        else:
            raise ModelError(f"excitation must be drive or inject, got {excitation!r}")
        return np.linalg.solve(self.matrices(s, load), source[..., None])[..., 0]

    def gain(self, frequency, load=None):
        """v_out / (v_inp - v_inn) with an admittance load on the output node."""
        return self.nodes(frequency, "drive", 0.0 if load is None else load)[..., 2]

    @property
    def dc_gain(self):
        return self.gm1 * self.gm2 / (self.g1 * self.g2)

    @property
    def unity_gain_hz(self):
        return self.gm1 / (2 * math.pi * (self.cc + self.cf))


def fit_amplifier(drive, inject, f_max=1e9):
    """Least-squares fit of the node equations to two AC runs of the amplifier alone.

    drive holds e, stage1, zero and out for an input drive, inject the same for a unit current
    into the output. Each node's current sum is linear in the nine parameters, and the unit
    current fixes their scale. The linear solution then starts a fit of the four measured
    transfer functions themselves, which weighs every frequency alike.
    """
    rows, rhs = [], []
    for run, current in ((drive, 0.0), (inject, 1.0)):
        keep = np.asarray(run["frequency"]) <= f_max
        if np.count_nonzero(keep) < 4:
            raise ModelError("too few amplifier AC points to fit")
        s = 2j * np.pi * run["frequency"][keep]
        e, v1, vz, vo = (np.asarray(run[key])[keep] for key in ("e", "stage1", "zero", "out"))
        zero = np.zeros_like(s)
        # columns: gm1 g1 c1 gz cc gm2 g2 c2 cf
        node1 = np.stack([e, v1, s * v1, v1 - vz, zero, zero, zero, zero, s * (v1 - vo)], axis=1)
        nodez = np.stack([zero, zero, zero, vz - v1, s * (vz - vo), zero, zero, zero, zero], axis=1)
        nodeo = np.stack([zero, zero, zero, zero, s * (vo - vz), v1, vo, s * vo, s * (vo - v1)], axis=1)
        for block, value in ((node1, 0.0), (nodez, 0.0), (nodeo, current)):
            rows.append(block)
            rhs.append(np.full(block.shape[0], value, dtype=complex))
    matrix = np.concatenate(rows)
    target = np.concatenate(rhs)

    # weight each equation by the size of its terms, then refine once with the first estimate
    weight = 1 / np.maximum(np.abs(matrix).max(axis=1), 1e-30)
    params = _weighted_solve(matrix, target, weight)
    terms = np.abs(matrix * params).sum(axis=1) + np.abs(target)
    params = _weighted_solve(matrix, target, 1 / np.maximum(terms, 1e-30))
    params = np.maximum(np.abs(params), 1e-18)
    return _refine(Amplifier(*params, mirror_hz=MIRROR_START_HZ), drive, inject, f_max)


def _refine(start, drive, inject, f_max):
    """Fit the node model's own transfer functions to the measured ones in log terms."""
    keep = np.asarray(drive["frequency"]) <= f_max
    f = np.asarray(drive["frequency"])[keep]
    measured = [drive["out"][keep] / drive["e"][keep], drive["stage1"][keep] / drive["e"][keep],
                inject["out"][keep], inject["stage1"][keep]]
    if np.any(np.asarray(inject["frequency"])[keep] != f):
        raise ModelError("the two amplifier runs have different frequency axes")

    def responses(amp):
        drive_nodes = amp.nodes(f, "drive")
        inject_nodes = amp.nodes(f, "inject")
        return [drive_nodes[:, 2], drive_nodes[:, 0], inject_nodes[:, 2], inject_nodes[:, 0]]

    def residual(logs):
        model = responses(Amplifier(*np.exp(logs)))
        parts = [weight * log_difference(m, x) for weight, m, x in zip(RESPONSE_WEIGHTS, model, measured)]
        return np.concatenate([np.concatenate([p.real, p.imag]) for p in parts])

    start_logs = np.log([getattr(start, name) for name in Amplifier.__dataclass_fields__])
    result = optimize.least_squares(residual, start_logs, method="trf", max_nfev=400, x_scale="jac")
    if not np.all(np.isfinite(result.x)):
        raise ModelError("amplifier fit did not converge")
    return Amplifier(*np.exp(result.x))


def log_response(values):
    """Log magnitude and unwrapped phase, so a fit sees no jump where the phase passes 180 degrees."""
    values = np.asarray(values, dtype=complex)
    return np.log(np.abs(values)) + 1j * np.unwrap(np.angle(values))


def log_difference(model, measured):
    """log(model / measured) with the phase difference unwrapped and taken near zero at the start."""
    difference = log_response(model) - log_response(measured)
    turns = np.round(difference.imag[0] / (2 * np.pi))
    return difference - 2j * np.pi * turns


def _weighted_solve(matrix, target, weight):
    a = matrix * weight[:, None]
    b = target * weight
    real_a = np.concatenate([a.real, a.imag])
    real_b = np.concatenate([b.real, b.imag])
    scale = np.linalg.norm(real_a, axis=0)
    if np.any(scale == 0):
        raise ModelError("a parameter of the amplifier fit is not reached by any equation")
    solution, *_ = np.linalg.lstsq(real_a / scale, real_b, rcond=None)
    return solution / scale


def slew_current(t, out, cc, t_rise, t_fall):
    """Current that the first stage can push into the Miller capacitor, from the output's slopes."""
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    slope = np.gradient(out, t)
    rise = slope[(t > t_rise) & (t < t_fall)]
    fall = slope[t > t_fall]
    if rise.size < 2 or fall.size < 2:
        raise ModelError("the step record does not cover both edges")
    return cc * float(rise.max()), cc * float(-fall.min())


# rational fits for the plant shape and the vos_n load

@dataclass
class Poles:
    """Real-pole, real-zero response with a DC value: dc * prod(1 + s/z) / prod(1 + s/p)."""

    dc: float
    poles_hz: tuple
    zeros_hz: tuple = ()

    def response(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float)
        value = np.full(s.shape, self.dc, dtype=complex)
        for zero in self.zeros_hz:
            value *= 1 + s / zero
        for pole in self.poles_hz:
            value /= 1 + s / pole
        return value


def fit_poles(frequency, response, poles_start_hz, zeros_start_hz=(), f_max=3e9):
    """Fit real poles and zeros, from their starting values, to a measured response.

    The fit compares log magnitude and unwrapped phase, normalised to the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    poles = len(poles_start_hz)
    keep = (frequency <= f_max) & (np.abs(response) > 0)
    if np.count_nonzero(keep) < 2 * (poles + len(zeros_start_hz)) + 2:
        raise ModelError("too few points to fit the response")
    f = frequency[keep]
    h = response[keep]
    dc = h[0].real
    if dc == 0:
        raise ModelError("the response has no DC value")
    start = np.log(np.concatenate([poles_start_hz, zeros_start_hz]))

    def residual(logs):
        model = Poles(1.0, tuple(np.exp(logs[:poles])), tuple(np.exp(logs[poles:])))
        difference = log_difference(model.response(f), h / dc)
        return np.concatenate([difference.real, difference.imag])

    result = optimize.least_squares(residual, start, method="trf", x_scale="jac", max_nfev=2000)
    if not np.all(np.isfinite(result.x)):
        raise ModelError(f"pole fit failed: {result.message}")
    fitted = np.exp(result.x)
    return Poles(dc, tuple(sorted(fitted[:poles])), tuple(sorted(fitted[poles:])))


@dataclass
class Load:
    """vos_n load: a conductance, a direct capacitance, and capacitance behind a series resistance."""

    g: float
    c0: float
    r1: float
    c1: float

    def admittance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.g + s * self.c0 + s * self.c1 / (1 + s * self.r1 * self.c1)


def fit_load(frequency, impedance, f_max=3e9):
    frequency = np.asarray(frequency, dtype=float)
    keep = frequency <= f_max
    f = frequency[keep]
    y = 1 / np.asarray(impedance)[keep]
    g = y[0].real
    if g <= 0:
        raise ModelError("the vos_n load has no DC conductance")
    c_total = np.max(y.imag / (2 * np.pi * f))
    start = np.log([g, c_total / 2, 1e3, c_total / 2])

    def residual(logs):
        load = Load(*np.exp(logs))
        difference = log_difference(load.admittance(f), y)
        return np.concatenate([difference.real, difference.imag])

    result = optimize.least_squares(residual, start, method="lm", max_nfev=4000)
    if not result.success:
        raise ModelError(f"load fit failed: {result.message}")
    return Load(*np.exp(result.x))


# the loop

def loop_gain(frequency, amplifier, load, plant_gain, plant_shape):
    """T = A G (thesis, section 2.2.3, eq. 2.10), positive at DC for negative feedback.

    A is the amplifier with the vos_n load on its output node. G is the plant,
    d(sense_a - sense_b) / d(vos_n): its DC value plant_gain is the replica's large-signal gain
    at the drive (eq. 2.14), negative in this loop, and its shape is the sense filter's from the
    no-drive plant. The thesis finds the poles unmoved by the drive, so only the gain changes.
    """
    amp = amplifier.gain(frequency, load.admittance(frequency))
    return -plant_gain * amp * plant_shape.response(frequency) / plant_shape.dc


def phase_margin(frequency, loop):
    """Phase margin and crossover of a loop gain that falls through 1 once, phase unwrapped from DC."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.size != loop.size or frequency.size < 3:
        raise ModelError("frequency and loop must be equal vectors of at least three points")
    if not np.all(np.isfinite(loop)) or np.any(np.diff(frequency) <= 0):
        raise ModelError("loop must be finite on an ascending frequency axis")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ModelError("the loop gain is under 1 at the lowest frequency")
    if magnitude[-1] >= 1:
        raise ModelError("the loop gain does not fall under 1 in the frequency range")
    if loop[0].real <= 0:
        raise ModelError("the loop gain is not positive at the lowest frequency (positive feedback)")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    index = int(np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[-1])

    # interpolate the crossing in log frequency and log magnitude
    fraction = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    log_f = np.log(frequency[index]) + fraction * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180 + crossing_phase, float(np.exp(log_f))


def worst(values):
    """Key and value of the smallest entry of a mapping."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    key = min(values, key=values.get)
    return key, values[key]
