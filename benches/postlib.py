"""Shared steps of the bench post scripts"""

import math
import os
import sys
from pathlib import Path

import measure

# A 10 mV offset error moves the sense error by 10 mV times the plant gain. The least plant gain
# seen over drive and corners is taken as 1.5 V/V, so 15 mV of ripple-averaged sense error
# bounds 10 mV of offset error. The error is taken from the sense error of the settled no-drive
# operating point, which holds the error amplifier's own offset, never from the run's last value.
LOCK_BAND_V = 0.015
FIN_HZ = 12e9
WINDOW_PERIODS = 24
BOLTZMANN_OVER_Q = 8.617333e-5


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_temp():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    return float(value)


def thermal_voltage():
    return BOLTZMANN_OVER_Q * (corner_temp() + 273.15)


def read(name, vectors):
    return measure.read_wrdata(run_dir() / name, vectors)


def locked_from(t, sense_a, sense_b, sense_ref, fin=FIN_HZ, t_start=0.0):
    """Time from which the loop holds lock, with one measuring window left after it."""
    lock = measure.lock_time(t, sense_a - sense_b - sense_ref, LOCK_BAND_V, 1.0 / fin, t_start)
    window = WINDOW_PERIODS / fin
    if t[-1] - (t_start + lock) < window:
        raise measure.MeasureError(
            f"lock at {lock * 1e9:.1f} ns leaves less than one {window * 1e9:.1f} ns window")
    return t_start + lock


def output_harmonics(t, out_p, out_n, fin=FIN_HZ, t_end=None):
    vd = out_p - out_n
    h1 = measure.harmonic(t, vd, fin, 1, WINDOW_PERIODS, t_end)
    h2 = measure.harmonic(t, vd, fin, 2, WINDOW_PERIODS, t_end)
    return abs(h1), abs(h2)


def window_mean(t, v, t_end, fin=FIN_HZ):
    """Ripple-free mean of v over the measuring window ending at t_end."""
    return measure.harmonic(t, v, fin, 0, WINDOW_PERIODS, t_end).real


def shortfall_db(best_db, value_db):
    """How far value lies below best; a value above best lies no distance below it."""
    return max(best_db - value_db, 0.0)


def emit(name, value, digits=4):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()
