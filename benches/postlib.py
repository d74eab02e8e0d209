"""Shared steps of the bench post scripts"""

import math
import os
import re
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
LSB_V = 0.010
ASSIGNMENT = r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a plain SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_param(name, deck="run.sp"):
    """Value of a top-level .param in the deck that ran.

    ngspice takes the last top-level definition of a name. signoff repeats the header's parameters
    just before .end, so a value given with --at wins over the deck's own line.
    """
    path = Path(deck) if os.path.isabs(deck) else run_dir() / deck
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from None
    # keep the last definition outside subcircuits and the control block
    value = None
    depth = 0
    in_control = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".end":
            break
        elif keyword == ".param" and depth == 0 and not in_control:
            rest = line.split(maxsplit=1)[1] if len(words) > 1 else ""
            assignments = re.findall(ASSIGNMENT, rest)
            if re.sub(ASSIGNMENT, "", rest).strip():
                raise measure.MeasureError(f"{path}: unparsed parameter line {line.strip()!r}")
            for key, text in assignments:
                if key.lower() == name.lower():
                    value = spice_number(text)
    if value is None:
        raise measure.MeasureError(f"{path} defines no .param {name}")
    return value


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


def dac_code(code):
    """A test-mode code, which must be a whole number from 0 to 63."""
    if code != int(code) or not 0 <= code <= 63:
        raise measure.MeasureError(f"code must be a whole number from 0 to 63, got {code!r}")
    return int(code)


def emit(name, value, digits=4):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()
