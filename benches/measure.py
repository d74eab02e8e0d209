"""Bench waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or sweep that cannot give a trustworthy figure."""


class SweepEndError(MeasureError):
    """The best point of a sweep lies on one of its ends."""


def _number(name, value, positive=False):
    array = np.asarray(value)
    if array.ndim != 0 or array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must be a real number, got {value!r}")
    number = float(array)
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {number}")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _count(name, value, minimum):
    number = _number(name, value)
    if number != int(number) or number < minimum:
        raise MeasureError(f"{name} must be a whole number of at least {minimum}, got {value!r}")
    return int(number)


def _vector(name, values, size=None):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must hold real numbers, got dtype {array.dtype}")
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} needs at least two samples in one dimension, got shape {array.shape}")
    if size is not None and array.size != size:
        raise MeasureError(f"{name} has {array.size} samples, the time axis has {size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array.astype(float)


def _time(t):
    t = _vector("t", t)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t must be strictly increasing")
    return t


def _waveform(t, v):
    t = _time(t)
    return t, _vector("v", v, t.size)


def _integral(t, v, at):
    # Integrate the linearly interpolated waveform exactly, from t[0] to each time in at
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[:-1] + v[1:]) / 2)))
    index = np.clip(np.searchsorted(t, at, side="right") - 1, 0, t.size - 2)
    return area[index] + (at - t[index]) * (v[index] + np.interp(at, t, v)) / 2


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file into {"time": t, name: values, ...}."""
    if isinstance(names, str) or not names:
        raise MeasureError(f"names must be a non-empty list of vector names, got {names!r}")
    names = list(names)
    if len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"names must be unique and must not include 'time', got {names}")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # parse rows
    width = 1 + len(names) if single_scale else 2 * len(names)
    rows, lines = [], []
    for line_number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != width:
            raise MeasureError(f"{path}:{line_number}: {len(tokens)} columns, expected {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: not a number in {line.strip()!r}") from None
        lines.append(line_number)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    data = np.array(rows)
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasureError(f"{path}:{lines[bad[0]]}: NaN or inf")

    # split time and values
    time = data[:, 0]
    if single_scale:
        values = data[:, 1:]
    else:
        values = data[:, 1::2]
        if np.any(data[:, 0::2] != time[:, None]):
            raise MeasureError(f"{path}: the time columns of the vectors differ")

    # drop repeated breakpoints
    step = np.diff(time)
    back = np.flatnonzero(step < 0)
    if back.size:
        row = back[0] + 1
        raise MeasureError(f"{path}:{lines[row]}: time goes back from {time[row - 1]:.6g} to {time[row]:.6g}")
    keep = np.concatenate(([True], step > 0))
    time, values = time[keep], values[keep]
    if time.size < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    return {"time": time, **dict(zip(names, values.T.copy()))}


def read_values(path, names):
    """Read the scalar lines 'name = value' that ngspice's print writes to a file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, number = line.partition("=")
        try:
            value = float(number)
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: not 'name = number': {line.strip()!r}") from None
        if not equals or not math.isfinite(value):
            raise MeasureError(f"{path}:{line_number}: not 'name = number': {line.strip()!r}")
        values[name.strip()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return {name: values[name] for name in names}


def harmonic(t, v, f0, k, periods, t_end=None):
    """Complex peak amplitude of harmonic k of f0 over whole periods ending at t_end.

    A*cos(2*pi*k*f0*t + phi) gives A*exp(j*phi).
    """
    t, v = _waveform(t, v)
    f0 = _number("f0", f0, positive=True)
    k = _count("k", k, 0)
    periods = _count("periods", periods, 1)
    t_end = t[-1] if t_end is None else _number("t_end", t_end)

    # place the window
    window = periods / f0
    t_begin = t_end - window
    if t_end > t[-1]:
        raise MeasureError(f"window ends at {t_end:.6g} s, after the last sample at {t[-1]:.6g} s")
    if t_begin < t[0] - 1e-9 * window:
        raise MeasureError(
            f"window of {periods} periods starts at {t_begin:.6g} s, before the first sample at {t[0]:.6g} s"
        )

    # resample and correlate
    points = 64 * max(k, 1) * periods
    grid = t_begin + window * np.arange(points) / points
    samples = np.interp(grid, t, v)
    scale = 1 if k == 0 else 2
    return complex(scale * np.mean(samples * np.exp(-2j * np.pi * k * f0 * grid)))


def power_dbm(amplitude_v, r_load_ohm):
    """Power in dBm of a sinusoid of peak amplitude amplitude_v across r_load_ohm."""
    amplitude = _number("amplitude_v", amplitude_v, positive=True)
    resistance = _number("r_load_ohm", r_load_ohm, positive=True)
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def ripple_average(t, v, period):
    """Moving average over one period, 16 points a period, at the window centres."""
    t, v = _waveform(t, v)
    period = _number("period", period, positive=True)
    span = t[-1] - t[0]
    if span < 2 * period:
        raise MeasureError(f"record of {span:.6g} s is shorter than two periods of {period:.6g} s")
    step = period / 16
    window_end = t[0] + period + step * np.arange(int((span - period) // step) + 1)
    average = (_integral(t, v, window_end) - _integral(t, v, window_end - period)) / period
    return window_end - period / 2, average


def lock_time(t, error, threshold, period, t_start=0.0):
    """Time from t_start after which the ripple-averaged error stays within +/-threshold."""
    threshold = _number("threshold", threshold, positive=True)
    t_start = _number("t_start", t_start)
    t_mid, average = ripple_average(t, error, period)
    excess = np.abs(average) - threshold
    if excess[-1] > 0:
        raise MeasureError(
            f"not locked: averaged error {average[-1]:.4g} is outside +/-{threshold:.4g} at the end of the record"
        )

    # find the last band entry
    outside = np.flatnonzero(excess > 0)
    if outside.size:
        i = outside[-1]
        t_lock = t_mid[i] + (t_mid[i + 1] - t_mid[i]) * excess[i] / (excess[i] - excess[i + 1])
    else:
        t_lock = t_mid[0]
    if t_mid[-1] - t_lock < 2 * period:
        raise MeasureError(
            f"lock undecided: the band is entered at {t_lock:.6g} s, less than two ripple periods before the end"
        )
    return float(t_lock - t_start)


def vce_max(t, collectors, emitters, t_from):
    """Device name and value of the largest collector-emitter voltage after t_from."""
    if not collectors or set(collectors) != set(emitters):
        raise MeasureError(
            f"collectors and emitters must name the same devices, got {sorted(collectors)} and {sorted(emitters)}"
        )
    t = _time(t)
    after = t >= _number("t_from", t_from)
    if not after.any():
        raise MeasureError(f"no sample after t_from = {t_from}")
    peaks = {}
    for name in collectors:
        collector = _vector(f"collector of {name}", collectors[name], t.size)
        emitter = _vector(f"emitter of {name}", emitters[name], t.size)
        peaks[name] = float(np.max((collector - emitter)[after]))
    worst = max(peaks, key=peaks.get)
    return worst, peaks[worst]


def best_point(x, y):
    """Sweep point of largest y; SweepEndError when it lies on an end of the sweep."""
    x = _vector("x", x)
    y = _vector("y", y, x.size)
    if x.size < 3:
        raise MeasureError(f"a sweep needs at least three points, got {x.size}")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x must be sorted ascending without repeats")
    best = int(np.argmax(y))
    if best in (0, x.size - 1):
        raise SweepEndError(f"best y = {y[best]:.6g} lies on the sweep end x = {x[best]:.6g}, widen the sweep")
    return float(x[best]), float(y[best])


def drift(t, v, t_from, t_to):
    """Mean of v over the last tenth of the window minus its mean over the first tenth."""
    t, v = _waveform(t, v)
    t_from = _number("t_from", t_from)
    t_to = _number("t_to", t_to)
    if t_to <= t_from:
        raise MeasureError(f"empty window from {t_from:.6g} s to {t_to:.6g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"window {t_from:.6g} s to {t_to:.6g} s runs outside the record")
    if np.count_nonzero((t >= t_from) & (t <= t_to)) < 2:
        raise MeasureError(f"window {t_from:.6g} s to {t_to:.6g} s holds fewer than two samples")
    tenth = (t_to - t_from) / 10
    area = _integral(t, v, np.array([t_from, t_from + tenth, t_to - tenth, t_to]))
    return float((area[3] - area[2] - area[1] + area[0]) / tenth)


def settling_tail(t, v, t_end, spacing, f0, periods):
    """Part of an exponential settling of v still to come after t_end, from three ripple-free means.

    The means end at t_end - 2 spacing, t_end - spacing and t_end. Their two steps d1 and d2 fall
    by r = d2 / d1 a spacing, so what is left after the last window's centre is d2 r / (1 - r),
    with the sign of d2.
    Steps that change sign leave at most the last step. Steps that do not shrink never settle.
    """
    spacing = _number("spacing", spacing, positive=True)
    t_end = _number("t_end", t_end)
    means = [harmonic(t, v, f0, 0, periods, t_end - n * spacing).real for n in (2, 1, 0)]
    first, last = means[1] - means[0], means[2] - means[1]
    if first == 0.0 or last == 0.0:
        return last
    ratio = last / first
    if ratio < 0:
        return last
    if ratio >= 1:
        raise MeasureError(f"not settling: the step of {last:.4g} is not smaller than the one before, {first:.4g}")
    return last * ratio / (1 - ratio)


def crossing_time(t, v, level, edge="rise", after=0.0):
    """First time after `after` at which v crosses level on the given edge, interpolated."""
    t, v = _waveform(t, v)
    above = v - _number("level", level)
    after = _number("after", after)
    if edge == "rise":
        segments = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    elif edge == "fall":
        segments = np.flatnonzero((above[:-1] > 0) & (above[1:] <= 0))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    times = t[segments] + (t[segments + 1] - t[segments]) * above[segments] / (above[segments] - above[segments + 1])
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level} after {after:.6g} s")
    return float(times[0])
