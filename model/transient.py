"""Large-signal lock of the duty-cycle loop"""

import numpy as np
from scipy import integrate, optimize

from . import conversion

GRID = conversion.phase_grid(1024)


def replica_share(drive, offset, switching):
    """Mean share of the replica current on the 25% side."""
    return float(np.mean(conversion.window(GRID, drive, offset, switching)))


def sense_error(drive, offset, switching, sense_scale):
    """sense_a - sense_b for a 3:1 sense: R I (1 - 4 share), zero at 25% conduction."""
    return sense_scale * (1 - 4 * replica_share(drive, offset, switching))


def replica_null(drive, switching):
    """Offset at which the replica conducts a quarter of the period."""
    def share_error(offset):
        return replica_share(drive, offset, switching) - 0.25

    high = drive + 20 * switching
    return float(optimize.brentq(share_error, -high, high, xtol=1e-7))


def lock_time(amplifier, slew, load, shape, drive, switching, sense_scale, band_v=0.010, stop_s=200e-9):
    """Time from zero offset until the offset stays within band_v of the null.

    The first stage's current is limited to its slew currents, the plant's static curve is the
    replica's window, and its sense filter (the fitted poles and zeros) and the amplifier's nodes
    are the fitted linear ones.
    The output stage is taken as linear.
    """
    null = replica_null(drive, switching)
    poles = 2 * np.pi * np.asarray(shape.poles_hz)
    # Each zero pairs with the pole of the same rank, lowest first: (1 + s/z) / (1 + s/p) passes
    # p/z of its input at once and the rest through the pole, so every section keeps unit DC gain.
    zeros = 2 * np.pi * np.asarray(shape.zeros_hz)
    if zeros.size > poles.size:
        raise conversion.ModelError("the plant shape has more zeros than poles")
    direct = np.zeros(poles.size)
    direct[:zeros.size] = poles[:zeros.size] / zeros
    rise, fall = slew

    # nodes: stage1, zero, out, load branch
    capacitance = np.array([
        [amplifier.c1 + amplifier.cf, 0, -amplifier.cf, 0],
        [0, amplifier.cc, -amplifier.cc, 0],
        [-amplifier.cf, -amplifier.cc, amplifier.c2 + amplifier.cc + amplifier.cf + load.c0, 0],
        [0, 0, 0, load.c1],
    ])
    conductance = np.array([
        [amplifier.g1 + amplifier.gz, -amplifier.gz, 0, 0],
        [-amplifier.gz, amplifier.gz, 0, 0],
        [amplifier.gm2, 0, amplifier.g2 + load.g + 1 / load.r1, -1 / load.r1],
        [0, 0, -1 / load.r1, 1 / load.r1],
    ])
    inverse = np.linalg.inv(capacitance)

    # tabulate the replica's static curve once; the run stays well inside this span
    offsets = np.linspace(-0.2, null + 0.3, 1501)
    errors = np.array([sense_error(drive, offset, switching, sense_scale) for offset in offsets])

    def derivative(_, state):
        nodes, filtered = state[:4], state[4:]
        error = np.interp(null - nodes[2], offsets, errors)
        rates = np.empty_like(filtered)
        previous = error
        for index, pole in enumerate(poles):
            rates[index] = pole * (previous - filtered[index])
            previous = direct[index] * previous + (1 - direct[index]) * filtered[index]
        stage1 = float(np.clip(amplifier.gm1 * previous, -fall, rise))
        currents = -conductance @ nodes - np.array([stage1, 0, 0, 0])
        return np.concatenate([inverse @ currents, rates])

    # start settled at zero offset: vos_n at vb_ref, null above the lock point
    out = null
    stage1 = -amplifier.g2 * out / amplifier.gm2
    start_error = sense_error(drive, 0.0, switching, sense_scale)
    state = np.concatenate([[stage1, stage1, out, out], np.full(poles.size, start_error)])
    solution = integrate.solve_ivp(derivative, (0, stop_s), state, method="LSODA",
                                   max_step=0.2e-9, rtol=1e-6, atol=1e-9, dense_output=False)
    if not solution.success:
        raise conversion.ModelError(f"lock simulation failed: {solution.message}")
    deviation = np.abs(solution.y[2])
    outside = np.flatnonzero(deviation > band_v)
    if outside.size and outside[-1] == deviation.size - 1:
        raise conversion.ModelError(f"no lock within {stop_s * 1e9:.0f} ns")
    return float(solution.t[outside[-1] + 1]) if outside.size else 0.0
