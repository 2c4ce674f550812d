# ==============================================================================
# test_measure.py          Tests of the TONAL waveform measurements
# ==============================================================================
"""Known-answer and bad-input tests for tonal.measure.

Expected values are computed in closed form from the analytic test signals,
or, for loops with several crossovers, by bisection on the analytic |L|.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from tonal.measure import (
    MeasureError,
    deviation,
    first_crossing,
    peak,
    phase_margin,
    read_point,
    read_table,
    require_alive,
    settling_time,
    time_to_regulation,
)

CASES = Path(__file__).resolve().parent / "cases"
TRAN = ["time", "v(vout)", "i(vload)"]


def bump(t, center, width):
    """Gaussian pulse of unit height."""
    return np.exp(-0.5 * ((t - center) / width) ** 2)


def step(t, t_edge):
    return (t >= t_edge).astype(float)


# ------------------------------------------------------------------------------
# read_table
# ------------------------------------------------------------------------------

def test_read_table_transient():
    data = read_table(CASES / "tran_good.txt", TRAN)
    assert list(data) == TRAN
    np.testing.assert_array_equal(data["time"], [0.0, 1e-6, 2e-6, 3e-6])
    np.testing.assert_array_equal(data["v(vout)"],
                                  [0.6, 0.6012, 0.5991, 0.6003])
    np.testing.assert_array_equal(data["i(vload)"], [1e-8, 1e-8, 1e-6, 1e-6])


def test_read_table_subset_and_single_name():
    data = read_table(CASES / "tran_good.txt", ["i(vload)", "time"])
    assert sorted(data) == ["i(vload)", "time"]
    np.testing.assert_array_equal(data["i(vload)"], [1e-8, 1e-8, 1e-6, 1e-6])
    data = read_table(CASES / "tran_good.txt", "v(vout)")
    assert list(data) == ["v(vout)"]
    assert data["v(vout)"][1] == 0.6012


def test_read_table_ac():
    data = read_table(CASES / "ac_good.txt", ["frequency", "lg_re", "lg_im"])
    np.testing.assert_array_equal(data["frequency"], [1.0, 10.0, 100.0])
    np.testing.assert_array_equal(data["lg_re"], [1000.0, 999.9, 990.0])
    np.testing.assert_array_equal(data["lg_im"], [-1.0, -10.0, -99.0])


@pytest.mark.parametrize("name, columns", [
    ("empty.txt", TRAN),
    ("tran_truncated.txt", TRAN),
    ("tran_extra_field.txt", TRAN),
    ("tran_nonnumeric.txt", TRAN),
    ("tran_missing_column.txt", TRAN),
    ("tran_nonmonotonic.txt", TRAN),
    ("tran_repeated_time.txt", TRAN),
    ("tran_nan.txt", TRAN),
    ("tran_inf.txt", TRAN),
    ("tran_no_header.txt", TRAN),
    ("tran_one_row.txt", TRAN),
    ("tran_header_only.txt", TRAN),
    ("tran_good.txt", ["time", "v(absent)"]),
    ("tran_good.txt", []),
])
def test_read_table_rejects(name, columns):
    with pytest.raises(MeasureError):
        read_table(CASES / name, columns)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", TRAN)


def test_read_table_scale_checked_even_if_not_requested():
    with pytest.raises(MeasureError):
        read_table(CASES / "tran_nonmonotonic.txt", ["v(vout)"])


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# ------------------------------------------------------------------------------
# deviation
# ------------------------------------------------------------------------------

T_MS = np.linspace(0.0, 1e-3, 1001)          # 1 us steps, bumps on samples


@pytest.mark.parametrize("first, second", [
    (-0.030, +0.020),    # worse first, below the reference
    (+0.020, -0.030),    # worse last, below the reference
    (+0.030, -0.020),    # worse first, above the reference
    (-0.020, +0.030),    # worse last, above the reference
])
def test_deviation_picks_worst(first, second):
    v = 0.6 + first * bump(T_MS, 200e-6, 10e-6) \
        + second * bump(T_MS, 600e-6, 10e-6)
    assert deviation(T_MS, v, 0.6, 0.0, 1e-3) == pytest.approx(0.030, rel=1e-6)
    # A window around the second event only sees the second event.
    assert deviation(T_MS, v, 0.6, 400e-6, 1e-3) == pytest.approx(
        abs(second), rel=1e-6)


def test_deviation_below_reference_is_positive():
    v = 0.6 - 0.025 * bump(T_MS, 500e-6, 10e-6)
    assert deviation(T_MS, v, 0.6, 0.0, 1e-3) == pytest.approx(0.025, rel=1e-6)


def test_deviation_against_other_reference():
    v = np.full_like(T_MS, 0.61)
    assert deviation(T_MS, v, 0.6, 0.0, 1e-3) == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("t_start, t_stop", [
    (500.2e-6, 500.8e-6),    # no sample inside
    (500.0e-6, 500.5e-6),    # one sample inside
    (600e-6, 400e-6),        # reversed
    (500e-6, 500e-6),        # empty
    (-1e-3, 500e-6),         # starts before the record
    (500e-6, 2e-3),          # ends after the record
])
def test_deviation_bad_window(t_start, t_stop):
    with pytest.raises(MeasureError):
        deviation(T_MS, np.full_like(T_MS, 0.6), 0.6, t_start, t_stop)


# ------------------------------------------------------------------------------
# peak
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_peak_picks_highest(first, second):
    v = 0.6 + first * bump(T_MS, 200e-6, 10e-6) \
        + second * bump(T_MS, 600e-6, 10e-6)
    assert peak(T_MS, v) == pytest.approx(0.65, rel=1e-9)
    assert peak(T_MS, v, 0.0, 400e-6) == pytest.approx(0.6 + first, rel=1e-9)
    assert peak(T_MS, v, t_start=400e-6) == pytest.approx(0.6 + second,
                                                          rel=1e-9)


def test_peak_is_not_largest_magnitude():
    v = 0.6 - 0.05 * bump(T_MS, 500e-6, 10e-6)
    assert peak(T_MS, v) == pytest.approx(0.6, rel=1e-9)
    i = -1e-6 - 5e-6 * bump(T_MS, 500e-6, 10e-6)  # negative current
    assert peak(T_MS, i) == pytest.approx(-1e-6, rel=1e-9)


@pytest.mark.parametrize("t_start, t_stop", [
    (500.2e-6, 500.8e-6), (600e-6, 400e-6), (2e-3, None), (None, -1e-6),
])
def test_peak_bad_window(t_start, t_stop):
    with pytest.raises(MeasureError):
        peak(T_MS, np.full_like(T_MS, 0.6), t_start, t_stop)


# ------------------------------------------------------------------------------
# first_crossing
# ------------------------------------------------------------------------------

def dip(t):
    """Supply at 1.2 V that falls to 0.5 V at 300 us and returns at 600 us,
    each edge 10 us long."""
    down = np.clip((t - 300e-6) / 10e-6, 0, 1)
    up = np.clip((t - 600e-6) / 10e-6, 0, 1)
    return 1.2 - 0.7 * down + 0.7 * up


def test_crossing_ramp():
    v = np.clip(T_MS / 100e-6, 0, 1) * 1.2
    assert first_crossing(T_MS, v, 1.08) == pytest.approx(90e-6, rel=1e-9)


@pytest.mark.parametrize("rising, expected", [(False, 302.857e-6),
                                              (True, 607.143e-6)])
def test_crossing_direction(rising, expected):
    v = dip(T_MS)
    assert first_crossing(T_MS, v, 1.0, rising=rising) == \
        pytest.approx(expected, rel=1e-5)


def test_crossing_after_start():
    v = dip(T_MS) + dip(T_MS - 350e-6) - 1.2
    assert first_crossing(T_MS, v, 1.0) == pytest.approx(607.143e-6, rel=1e-5)
    assert first_crossing(T_MS, v, 1.0, t_start=700e-6) == \
        pytest.approx(957.143e-6, rel=1e-5)


def test_crossing_never_raises():
    with pytest.raises(MeasureError):
        first_crossing(T_MS, np.full_like(T_MS, 1.2), 1.08)
    with pytest.raises(MeasureError):
        first_crossing(T_MS, dip(T_MS), 1.0, t_start=650e-6)


@pytest.mark.parametrize("defect", ["nan", "short", "reversed"])
def test_crossing_bad_input(defect):
    t, v = T_MS.copy(), dip(T_MS)
    if defect == "nan":
        v[10] = np.nan
    elif defect == "short":
        v = v[:-1]
    else:
        t = t[::-1]
    with pytest.raises(MeasureError):
        first_crossing(t, v, 1.0)


# ------------------------------------------------------------------------------
# settling_time
# ------------------------------------------------------------------------------

T_SETTLE = np.linspace(0.0, 500e-6, 5001)    # 0.1 us steps
TAU = 10e-6


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("tolerance", [5e-3, 2.5e-3])
@pytest.mark.parametrize("final", [None, 0.6])
def test_settling_exponential(sign, tolerance, final):
    t_edge = 100e-6
    v = 0.6 + sign * 0.02 * np.exp(-(T_SETTLE - t_edge) / TAU) \
        * step(T_SETTLE, t_edge)
    expected = TAU * math.log(0.02 / tolerance)    # tau*ln4 at 5 mV
    assert settling_time(T_SETTLE, v, t_edge, tolerance, final=final) \
        == pytest.approx(expected, rel=2e-3)


def two_events():
    """Up step at 100 us (tau 10 us), down step at 300 us (tau 4 us)."""
    t = T_SETTLE
    return 0.6 + 0.02 * np.exp(-(t - 100e-6) / TAU) * step(t, 100e-6) \
        - 0.02 * np.exp(-(t - 300e-6) / 4e-6) * step(t, 300e-6)


def test_settling_measured_from_its_own_edge():
    t, v = T_SETTLE, two_events()
    first = settling_time(t, v, 100e-6, 5e-3, t_stop=290e-6)
    second = settling_time(t, v, 300e-6, 5e-3)
    assert first == pytest.approx(TAU * math.log(4), rel=2e-3)
    assert second == pytest.approx(4e-6 * math.log(4), rel=2e-3)
    # Without t_stop the window runs to the end and includes the second event.
    assert settling_time(t, v, 100e-6, 5e-3) == pytest.approx(
        200e-6 + 4e-6 * math.log(4), rel=2e-3)


def test_settling_is_last_exit_not_first_entry():
    # Decays into the band, then a later bump leaves it again.
    t_edge, tau = 100e-6, 5e-6
    center, width = 150e-6, 5e-6
    v = 0.6 + 0.02 * np.exp(-(T_SETTLE - t_edge) / tau) \
        * step(T_SETTLE, t_edge) + 0.01 * bump(T_SETTLE, center, width)
    expected = center + width * math.sqrt(2 * math.log(2)) - t_edge
    assert settling_time(T_SETTLE, v, t_edge, 5e-3, final=0.6) \
        == pytest.approx(expected, rel=2e-3)


def test_settling_never_leaves_band():
    v = np.full_like(T_SETTLE, 0.601)
    assert settling_time(T_SETTLE, v, 100e-6, 5e-3) == 0.0
    assert settling_time(T_SETTLE, v, 100e-6, 5e-3, final=0.6) == 0.0


def test_settling_not_settled_raises():
    ramp = 0.32 + 600.0 * T_SETTLE                 # 24 mV over the last 10 %
    with pytest.raises(MeasureError):
        settling_time(T_SETTLE, ramp, 100e-6, 5e-3, final=0.6)
    with pytest.raises(MeasureError):
        settling_time(T_SETTLE, ramp, 100e-6, 5e-3)
    # Settled, but to another value than the one asked for.
    flat = np.full_like(T_SETTLE, 0.62)
    with pytest.raises(MeasureError):
        settling_time(T_SETTLE, flat, 100e-6, 5e-3, final=0.6)


@pytest.mark.parametrize("kwargs", [
    dict(t_edge=100e-6, tolerance=0.0),
    dict(t_edge=100e-6, tolerance=-5e-3),
    dict(t_edge=100e-6, tolerance=float("nan")),
    dict(t_edge=-1e-6, tolerance=5e-3),
    dict(t_edge=600e-6, tolerance=5e-3),
    dict(t_edge=100e-6, tolerance=5e-3, t_stop=50e-6),
    dict(t_edge=100e-6, tolerance=5e-3, final=float("inf")),
])
def test_settling_bad_arguments(kwargs):
    with pytest.raises(MeasureError):
        settling_time(T_SETTLE, np.full_like(T_SETTLE, 0.6), **kwargs)


# ------------------------------------------------------------------------------
# phase_margin
# ------------------------------------------------------------------------------

def pole(f, fp):
    return 1 / (1 + 1j * f / fp)


def zero(f, fz):
    return 1 + 1j * f / fz


def resonance(f, f0, q):
    x = f / f0
    return 1 / (1 - x ** 2 + 1j * x / q)


def loop_worst_last(f):
    """Pole plus a resonant pair peaking above 1: crossings PM ~90, 63, -57."""
    return [100.0, pole(f, 1e2), resonance(f, 1e5, 20.0)]


def loop_worst_first(f):
    """Two poles, two zeros, resonant peak: crossings PM ~40, 125, 58."""
    return [1000.0, pole(f, 1.0), pole(f, 1.0), zero(f, 100.0),
            zero(f, 100.0), resonance(f, 1e4, 12.0)]


def loop(factors, f):
    value = np.ones_like(f, dtype=complex)
    for factor in factors(f):
        value = value * factor
    return value


def reference_crossings(factors, f_lo, f_hi):
    """(margin, frequency) at each |L| = 1, by bisection on the analytic |L|.

    The phase is the sum of the factor angles, each continuous over the
    range, so it needs no unwrapping.
    """
    def log_mag(x):
        return sum(np.log(np.abs(c)) for c in factors(10.0 ** x))

    x = np.linspace(math.log10(f_lo), math.log10(f_hi), 200_001)
    g = log_mag(x)
    found = []
    for i in np.flatnonzero((g[:-1] > 0) != (g[1:] > 0)):
        a, b = x[i], x[i + 1]
        for _ in range(60):
            m = 0.5 * (a + b)
            if (log_mag(np.array([m]))[0] > 0) == (g[i] > 0):
                a = m
            else:
                b = m
        fc = 10.0 ** (0.5 * (a + b))
        phase = sum(np.angle(c) for c in factors(np.array([fc])))
        found.append((180.0 + math.degrees(float(np.real(phase).item())), fc))
    return found


def two_pole_closed_form(a0, fp1, fp2):
    """Crossover (Hz) and margin (deg) of a0 / ((1 + jf/fp1)(1 + jf/fp2))."""
    # |L| = 1  <=>  u^2/(fp1 fp2)^2 + u (1/fp1^2 + 1/fp2^2) + 1 - a0^2 = 0
    a = 1 / (fp1 * fp2) ** 2
    b = 1 / fp1 ** 2 + 1 / fp2 ** 2
    c = 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(fc / fp1) + math.atan(fc / fp2))
    return pm, fc


F = np.logspace(0, 8, 8 * 200 + 1)              # 200 points per decade


@pytest.mark.parametrize("a0, fp1, fp2", [
    (1000.0, 1e3, 1e6),      # PM ~52 deg near 0.8 MHz
    (1e6, 0.1, 1e5),         # phase already -84 deg at the lowest frequency
    (100.0, 1e3, 1e4),       # low margin, PM ~18 deg
])
def test_phase_margin_two_pole(a0, fp1, fp2):
    pm_ref, fc_ref = two_pole_closed_form(a0, fp1, fp2)
    lg = a0 * pole(F, fp1) * pole(F, fp2)
    pm, fc = phase_margin(F, lg.real, lg.imag)
    assert fc == pytest.approx(fc_ref, rel=1e-2)
    assert pm == pytest.approx(pm_ref, rel=1e-2)


@pytest.mark.parametrize("a0, fp1, fp2", [
    (1000.0, 1e3, 1e6), (1e6, 0.1, 1e5), (100.0, 1e3, 1e4),
])
def test_phase_margin_interpolates_between_samples(a0, fp1, fp2):
    # 10 points per decade, offset so that no sample lands on a crossover.
    f = np.logspace(0.037, 8.037, 81)
    pm_ref, fc_ref = two_pole_closed_form(a0, fp1, fp2)
    lg = a0 * pole(f, fp1) * pole(f, fp2)
    pm, fc = phase_margin(f, lg.real, lg.imag)
    assert fc == pytest.approx(fc_ref, rel=5e-3)
    assert pm == pytest.approx(pm_ref, abs=0.3)


@pytest.mark.parametrize("factors, worst_index", [
    (loop_worst_first, 0),
    (loop_worst_last, 2),
])
def test_phase_margin_three_crossings(factors, worst_index):
    reference = reference_crossings(factors, F[0], F[-1])
    assert len(reference) == 3
    margins = [m for m, _ in reference]
    assert int(np.argmin(margins)) == worst_index
    assert sorted(margins)[1] - sorted(margins)[0] > 10.0   # clearly unequal
    pm_ref, fc_ref = reference[worst_index]
    lg = loop(factors, F)
    pm, fc = phase_margin(F, lg.real, lg.imag)
    assert fc == pytest.approx(fc_ref, rel=1e-2)
    assert pm == pytest.approx(pm_ref, rel=2e-2)


def test_phase_margin_inverted_sign_raises():
    lg = -1000.0 * pole(F, 1e3) * pole(F, 1e6)
    with pytest.raises(MeasureError):
        phase_margin(F, lg.real, lg.imag)
    lg = -loop(loop_worst_last, F)
    with pytest.raises(MeasureError):
        phase_margin(F, lg.real, lg.imag)


def test_phase_margin_below_one_at_low_frequency_raises():
    lg = 0.5 * pole(F, 1e3)
    with pytest.raises(MeasureError):
        phase_margin(F, lg.real, lg.imag)


def test_phase_margin_never_crosses_raises():
    f = np.logspace(0, 4, 401)                 # |L| still ~100 at 10 kHz
    lg = 1000.0 * pole(f, 1e3) * pole(f, 1e6)
    with pytest.raises(MeasureError):
        phase_margin(f, lg.real, lg.imag)


@pytest.mark.parametrize("defect", ["length", "nan", "order", "zero_freq"])
def test_phase_margin_bad_input(defect):
    f = F.copy()
    lg = 1000.0 * pole(f, 1e3) * pole(f, 1e6)
    re, im = lg.real.copy(), lg.imag.copy()
    if defect == "length":
        im = im[:-1]
    elif defect == "nan":
        re[10] = np.nan
    elif defect == "order":
        f[[10, 11]] = f[[11, 10]]
    elif defect == "zero_freq":
        f[0] = 0.0
    with pytest.raises(MeasureError):
        phase_margin(f, re, im)


# ------------------------------------------------------------------------------
# time_to_regulation
# ------------------------------------------------------------------------------

T_REG = np.linspace(0.0, 2e-3, 2001)           # 1 us steps over 2 ms
TAU_REG = 50e-6


def test_regulation_startup():
    v = 0.6 * (1 - np.exp(-T_REG / TAU_REG))
    # Mean-band edge 0.595 V: 0.6 exp(-t/tau) = 5 mV.
    expected = TAU_REG * math.log(0.6 / 0.005)
    assert time_to_regulation(T_REG, v) == pytest.approx(expected, rel=1e-3)
    assert time_to_regulation(T_REG, v, t_start=100e-6) == pytest.approx(
        expected - 100e-6, rel=1e-3)


def test_regulation_from_above():
    v = 0.6 + 0.1 * np.exp(-T_REG / TAU_REG)
    assert time_to_regulation(T_REG, v) == pytest.approx(
        TAU_REG * math.log(0.1 / 0.005), rel=1e-3)


def test_regulation_window_edge_limits():
    # Final 0.628 V: the 0.630 V limit is tighter than the mean + 5 mV band.
    v = 0.628 + 0.05 * np.exp(-T_REG / TAU_REG)
    assert time_to_regulation(T_REG, v) == pytest.approx(
        TAU_REG * math.log(0.05 / 0.002), rel=1e-3)


def test_regulation_counts_late_glitch():
    center, width = 1e-3, 20e-6
    v = 0.6 - 0.05 * bump(T_REG, center, width)
    expected = center + width * math.sqrt(2 * math.log(10))
    assert time_to_regulation(T_REG, v) == pytest.approx(expected, rel=1e-3)


def test_regulation_flat_in_band_is_zero():
    assert time_to_regulation(T_REG, np.full_like(T_REG, 0.6)) == 0.0


@pytest.mark.parametrize("level", [0.95, 0.0, 0.565, 0.635])
def test_regulation_dead_reference_raises(level):
    v = np.full_like(T_REG, level)
    with pytest.raises(MeasureError):
        time_to_regulation(T_REG, v)
    with pytest.raises(MeasureError):
        require_alive(v, 1.0)


def test_regulation_still_ramping_raises():
    # Slow start: ends at 0.519 V, below the band.
    slow = 0.6 * (1 - np.exp(-T_REG / 1e-3))
    with pytest.raises(MeasureError):
        time_to_regulation(T_REG, slow)
    # Linear ramp that reaches 0.6 V only at the last sample: still moving.
    ramp = 0.6 * T_REG / T_REG[-1]
    with pytest.raises(MeasureError):
        time_to_regulation(T_REG, ramp)


def test_regulation_sustained_oscillation_raises():
    # Rings +/-8 mV around 0.6 V to the end; the last sample is on 0.6 V.
    v = 0.6 + 0.008 * np.sin(2 * np.pi * 50e3 * T_REG)
    with pytest.raises(MeasureError):
        time_to_regulation(T_REG, v)


def test_regulation_short_record_raises():
    t = np.linspace(0.0, 300e-6, 301)
    with pytest.raises(MeasureError):
        time_to_regulation(t, np.full_like(t, 0.6))
    with pytest.raises(MeasureError):
        time_to_regulation(T_REG, np.full_like(T_REG, 0.6), t_start=1.7e-3)


@pytest.mark.parametrize("kwargs", [
    dict(tolerance=0.0),
    dict(window=0.0),
    dict(low=0.63, high=0.57),
    dict(t_start=-1e-3),
])
def test_regulation_bad_arguments(kwargs):
    with pytest.raises(MeasureError):
        time_to_regulation(T_REG, np.full_like(T_REG, 0.6), **kwargs)


# ------------------------------------------------------------------------------
# require_alive
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vout, released", [
    (0.6, 1.0),
    (0.570, 0.8),
    (0.630, 0.8),
    (np.array([0.59, 0.60, 0.61]), np.array([0.85, 0.99, 1.0])),
])
def test_require_alive_passes(vout, released):
    assert require_alive(vout, released) is None


@pytest.mark.parametrize("vout, released", [
    (0.95, 1.0),                                # dead reference, high
    (0.0, 1.0),                                 # output collapsed
    (0.6, 0.0),                                 # no ib, or hold not released
    (0.6, 0.79),                                # release only part way up
    (0.6, -1.0),                                # wrong sign
    (np.array([0.60, 0.65, 0.60]), 1.0),        # one sample out
    (0.6, np.array([1.0, 1.0, 0.0])),           # one sample off
    (float("nan"), 1.0),
    (0.6, float("nan")),
    (np.array([]), 1.0),
])
def test_require_alive_raises(vout, released):
    with pytest.raises(MeasureError):
        require_alive(vout, released)


def test_require_alive_custom_limits():
    require_alive(0.40, 0.5, vout_low=0.35, vout_high=0.45, released_min=0.4)
    with pytest.raises(MeasureError):
        require_alive(0.6, 0.5, vout_low=0.35, vout_high=0.45, released_min=0.4)


# ------------------------------------------------------------------------------
# read_point
# ------------------------------------------------------------------------------

def test_read_point_operating_point():
    point = read_point(CASES / "op_good.txt", ["v(vout)", "v(vdd)"])
    assert point == {"v(vout)": 0.60039183305, "v(vdd)": 1.2}


@pytest.mark.parametrize("name", ["op_two_rows.txt", "op_nan.txt",
                                  "op_short_row.txt", "empty.txt",
                                  "tran_no_header.txt", "missing.txt"])
def test_read_point_garbled_raises(name):
    with pytest.raises(MeasureError):
        read_point(CASES / name, ["v(vout)"])


def test_read_point_missing_column_raises():
    with pytest.raises(MeasureError):
        read_point(CASES / "op_good.txt", ["v(xdut.fb)"])


# ------------------------------------------------------------------------------
# Common input checks
# ------------------------------------------------------------------------------

CALLS = {
    "deviation": lambda t, v: deviation(t, v, 0.6, 0.0, 2e-3),
    "peak": lambda t, v: peak(t, v),
    "settling_time": lambda t, v: settling_time(t, v, 100e-6, 5e-3),
    "time_to_regulation": lambda t, v: time_to_regulation(t, v),
}


@pytest.mark.parametrize("name", sorted(CALLS))
@pytest.mark.parametrize("defect", ["length", "nan_v", "nan_t", "order",
                                    "single", "text"])
def test_waveform_bad_input(name, defect):
    t, v = T_REG.copy(), np.full_like(T_REG, 0.6)
    if defect == "length":
        v = v[:-1]
    elif defect == "nan_v":
        v[1500] = np.nan
    elif defect == "nan_t":
        t[1500] = np.nan
    elif defect == "order":
        t[[1500, 1501]] = t[[1501, 1500]]
    elif defect == "single":
        t, v = t[:1], v[:1]
    elif defect == "text":
        v = ["0.6", "abc"] + [0.6] * (len(t) - 2)
    with pytest.raises(MeasureError):
        CALLS[name](t, v)
