# ==============================================================================
# measure.py               Waveform measurements for the TONAL benches
# ==============================================================================
"""Measurements on the waveforms that the ngspice benches write with wrdata.

SI units throughout: s, V, A, Hz; angles in degrees. Every function raises
MeasureError (a ValueError) on input it cannot measure rather than return a
number that would pass for a result.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np

__all__ = [
    "MeasureError",
    "read_table",
    "read_point",
    "read_rows",
    "deviation",
    "settling_time",
    "phase_margin",
    "time_to_regulation",
    "require_alive",
    "peak",
    "first_crossing",
]


class MeasureError(ValueError):
    """Input that cannot be measured: missing, garbled or out of range."""


# ------------------------------------------------------------------------------
# Reading wrdata tables
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_rows(path):
    """Header and checked float rows of a wrdata table, every column."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc

    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0][1]
    if all(_is_number(field) for field in header):
        raise MeasureError(f"{path}: first line is data, not a header")

    rows = []
    for n, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{n}: {len(fields)} fields,"
                               f" header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as exc:
            raise MeasureError(f"{path}:{n}: non-numeric field") from exc
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"{path}:{n}: NaN or infinite value")
        rows.append(row)
    return header, rows


def _parse(path, columns):
    """Header, requested names and checked float rows of a wrdata table."""
    names = [columns] if isinstance(columns, str) else list(columns)
    if not names:
        raise MeasureError("no column requested")
    header, rows = read_rows(path)
    for name in names:
        if header.count(name) != 1:
            raise MeasureError(f"{path}: column {name!r} missing or repeated"
                               f" in header {header}")
    return header, names, rows


def read_table(path, columns):
    """Read a wrdata table (header of vector names, then rows of floats).

    Returns {name: array} for the requested column names. The first column
    is the scale (time or frequency) and must be strictly increasing.
    """
    header, names, rows = _parse(path, columns)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s), need 2")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: scale {header[0]!r} not strictly"
                           " increasing")
    return {name: data[:, header.index(name)].copy() for name in names}


def read_point(path, columns):
    """Read a one-row wrdata table written in an operating-point plot.

    Returns {name: float}, with the same checks as read_table except that
    exactly one data row is required.
    """
    header, names, rows = _parse(path, columns)
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} data rows, need exactly 1")
    return {name: rows[0][header.index(name)] for name in names}


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not a number: {value!r}") from exc
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def _positive(value, name):
    value = _scalar(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value:g}")
    return value


def _samples(values, name):
    try:
        values = np.atleast_1d(np.asarray(values, dtype=float)).ravel()
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not numeric") from exc
    if values.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def _series(x, y, names=("t", "v")):
    """Check a waveform: same lengths, finite, scale strictly increasing."""
    x, y = _samples(x, names[0]), _samples(y, names[1])
    if x.size != y.size:
        raise MeasureError(f"{names[0]} and {names[1]} lengths differ:"
                           f" {x.size} != {y.size}")
    if x.size < 2:
        raise MeasureError(f"{names[0]} has fewer than 2 samples")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{names[0]} is not strictly increasing")
    return x, y


def _window(t, t_start, t_stop, open_start=False):
    """Mask of samples in [t_start, t_stop] (or (t_start, t_stop])."""
    t_start = t[0] if t_start is None else _scalar(t_start, "t_start")
    t_stop = t[-1] if t_stop is None else _scalar(t_stop, "t_stop")
    slack = 1e-9 * (t[-1] - t[0])
    if not t[0] - slack <= t_start < t_stop <= t[-1] + slack:
        raise MeasureError(f"window [{t_start:g}, {t_stop:g}] empty or outside"
                           f" data [{t[0]:g}, {t[-1]:g}]")
    inside = (t > t_start if open_start else t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window [{t_start:g}, {t_stop:g}] holds fewer"
                           " than 2 samples")
    return inside, t_start, t_stop


def _mean(t, v):
    """Time average of v by the trapezoidal rule."""
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def _last_exit(t, v, lo, hi):
    """Instant after which v stays in [lo, hi]; None if it never leaves.

    Interpolated linearly between the last outside sample and the next one.
    Raises if v is outside at the last sample.
    """
    outside = (v < lo) | (v > hi)
    if outside[-1]:
        raise MeasureError(f"{v[-1]:.6g} outside [{lo:.6g}, {hi:.6g}] at"
                           f" t = {t[-1]:g}: never settled")
    if not outside.any():
        return None
    k = np.flatnonzero(outside)[-1]
    edge = hi if v[k] > hi else lo
    return float(t[k] + (edge - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


# ------------------------------------------------------------------------------
# Transient measurements
# ------------------------------------------------------------------------------

def deviation(t, v, reference, t_start, t_stop):
    """Largest |v - reference| (V) over the samples in [t_start, t_stop]."""
    t, v = _series(t, v)
    reference = _scalar(reference, "reference")
    inside, _, _ = _window(t, t_start, t_stop)
    return float(np.max(np.abs(v[inside] - reference)))


def peak(t, v, t_start=None, t_stop=None):
    """Largest v over [t_start, t_stop] (default: the whole record)."""
    t, v = _series(t, v)
    inside, _, _ = _window(t, t_start, t_stop)
    return float(np.max(v[inside]))


def first_crossing(t, v, level, rising=True, t_start=None):
    """First instant after t_start at which v crosses level in the given
    direction, interpolated linearly. Raises if it never does."""
    t, v = _series(t, v)
    level = _scalar(level, "level")
    inside, _, _ = _window(t, t_start, None)
    start = int(np.flatnonzero(inside)[0])
    if rising:
        hits = (v[start:-1] < level) & (v[start + 1:] >= level)
    else:
        hits = (v[start:-1] > level) & (v[start + 1:] <= level)
    if not hits.any():
        way = "rise" if rising else "fall"
        raise MeasureError(f"never {way}s through {level:.6g} after"
                           f" t = {t[start]:g}")
    k = start + int(np.flatnonzero(hits)[0])
    return float(t[k] + (level - v[k]) / (v[k + 1] - v[k])
                 * (t[k + 1] - t[k]))


def settling_time(t, v, t_edge, tolerance, final=None, t_stop=None):
    """Seconds from t_edge until v stays within final +/- tolerance.

    Looks at (t_edge, t_stop]; t_stop defaults to the end of the record and
    final to the time average of v over the last 10 % of that window.
    Returns 0 if v never leaves the band; raises if v is outside at t_stop.
    """
    t, v = _series(t, v)
    tolerance = _positive(tolerance, "tolerance")
    inside, t_edge, t_stop = _window(t, t_edge, t_stop, open_start=True)
    t, v = t[inside], v[inside]
    if final is None:
        tail = t >= t_stop - 0.1 * (t_stop - t_edge)
        if np.count_nonzero(tail) < 2:
            raise MeasureError("fewer than 2 samples to average the final"
                               " value")
        final = _mean(t[tail], v[tail])
    final = _scalar(final, "final")
    exit_time = _last_exit(t, v, final - tolerance, final + tolerance)
    return 0.0 if exit_time is None else exit_time - t_edge


def time_to_regulation(t, v, low=0.570, high=0.630, tolerance=0.005,
                       window=200e-6, t_start=0.0):
    """Seconds from t_start until v stays in regulation.

    In regulation: v within [low, high] and within tolerance of its time
    average over the final window seconds of the record. Raises if the record
    is shorter than 2 * window after t_start, if v ends outside [low, high]
    or if v still moves in the final window (peak-to-peak > 2 * tolerance).
    """
    t, v = _series(t, v)
    low, high = _scalar(low, "low"), _scalar(high, "high")
    if not low < high:
        raise MeasureError(f"empty band [{low:g}, {high:g}]")
    tolerance = _positive(tolerance, "tolerance")
    window = _positive(window, "window")
    t_start = _scalar(t_start, "t_start")
    if t_start < t[0] - 1e-9 * (t[-1] - t[0]):
        raise MeasureError(f"t_start {t_start:g} before the record {t[0]:g}")
    if t[-1] - t_start < 2 * window:
        raise MeasureError(f"record of {t[-1] - t_start:g} s after t_start is"
                           f" shorter than 2 * window = {2 * window:g} s")

    tail = t >= t[-1] - window
    if np.count_nonzero(tail) < 2:
        raise MeasureError("fewer than 2 samples in the final window")
    if not low <= v[-1] <= high:
        raise MeasureError(f"ends at {v[-1]:.6g} V, outside [{low:g},"
                           f" {high:g}] V: not regulating")
    swing = np.ptp(v[tail])
    if swing > 2 * tolerance:
        raise MeasureError(f"still moves {swing:.3g} V peak-to-peak in the"
                           f" final {window:g} s")

    final = _mean(t[tail], v[tail])
    run = t >= t_start
    exit_time = _last_exit(t[run], v[run], max(low, final - tolerance),
                           min(high, final + tolerance))
    return 0.0 if exit_time is None else exit_time - t_start


def require_alive(vout, released, vout_low=0.570, vout_high=0.630,
                  released_min=0.8):
    """Raise unless every vout is in [vout_low, vout_high] V and every
    released >= released_min (scalars or arrays).

    released is the core's release node as a fraction of vdd. A copy of ib
    lifts that node to vdd through the release mirror, and the hold's
    comparator pulls it down, so it is high only while the bias reference
    runs and the hold has released the pass gate.
    """
    vout = _samples(vout, "vout")
    released = _samples(released, "released")
    vout_low = _scalar(vout_low, "vout_low")
    vout_high = _scalar(vout_high, "vout_high")
    released_min = _scalar(released_min, "released_min")
    bad = vout[(vout < vout_low) | (vout > vout_high)]
    if bad.size:
        raise MeasureError(f"vout {bad[0]:.6g} V outside [{vout_low:g},"
                           f" {vout_high:g}] V: regulator not alive")
    if np.min(released) < released_min:
        raise MeasureError(f"release node at {np.min(released):.3g} of vdd,"
                           f" below {released_min:.3g}: no ib or the hold"
                           " has not released")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def phase_margin(f, re, im):
    """Worst phase margin (deg) and its crossover frequency (Hz).

    L = re + j*im is the loop gain, large, positive and real at low frequency
    (closed loop A / (1 + L)). At every crossing of |L| = 1, interpolated in
    log frequency and dB, margin = 180 + unwrapped phase of L. Raises if
    |L| <= 1 at the lowest frequency, if |L| never crosses 1, or if the phase
    there is beyond +/-90 deg (loop broken with the wrong sign).
    """
    f, re = _series(f, re, ("f", "re"))
    _, im = _series(f, im, ("f", "im"))
    if f[0] <= 0:
        raise MeasureError(f"frequency {f[0]:g} Hz is not positive")
    magnitude = np.hypot(re, im)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    gain = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.arctan2(im, re)))
    if gain[0] <= 0:
        raise MeasureError(f"|L| = {magnitude[0]:.3g} <= 1 at the lowest"
                           f" frequency {f[0]:g} Hz")
    if abs(phase[0]) > 90:
        raise MeasureError(f"phase of L is {phase[0]:.1f} deg at {f[0]:g} Hz,"
                           " not near 0: wrong sign convention")

    above = gain > 0
    k = np.flatnonzero(above[:-1] != above[1:])
    if k.size == 0:
        raise MeasureError(f"|L| never crosses 1 up to {f[-1]:g} Hz")
    frac = gain[k] / (gain[k] - gain[k + 1])
    log_f = np.log10(f)
    crossover = 10 ** (log_f[k] + frac * (log_f[k + 1] - log_f[k]))
    margin = 180 + phase[k] + frac * (phase[k + 1] - phase[k])
    worst = np.argmin(margin)
    return float(margin[worst]), float(crossover[worst])

