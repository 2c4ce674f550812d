# ==============================================================================
# post.py                  Figures from the TONAL bench waveforms
# ==============================================================================
"""Turns the tables that each bench writes into the figures that signoff
judges. Run from the project root as ``python3 -m tonal.post BENCH``; the
tables are read from $SIGNOFF_DIR (or the folder given after BENCH).

Each bench first checks that the regulator is alive at its operating points
(vout within 0.570-0.630 V and the release node high, which shows that
the bias reference runs and the hold has released the pass gate), so a dead
regulator prints no figure and the run fails.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from tonal import measure, model
from tonal.measure import MeasureError
from tonal.model import ModelError

VOUT = "v(vout)"
RELEASE = "v(xdut.xcore.release)"
VDD = "v(vdd)"

VOUT_TARGET = 0.600
SETTLE_BAND = 5e-3
BEFORE = 50e-6
SUPPLY_GOOD = 1.08 - 1e-3
WINDOW = 0.030
CC_OVER_CL = 10.0 / 50.0
DIP_START = 1.0e-3
STEP_EDGES = (0.70e-3, 1.30e-3)
STEP_END = 1.90e-3

# accuracy windows in each range's record: light load, then heavy load
ACCURACY_WINDOWS = ((0.90e-3, 1.00e-3), (1.20e-3, 1.30e-3))

# burst sequence: burst rises, four load edges, burst falls, record ends
BURST_ENTER = 0.10e-3
BURST_EDGES = (0.20e-3, 0.45e-3, 0.70e-3, 0.95e-3)
BURST_LEAVE = 1.05e-3
BURST_END = 1.35e-3

# iq windows: low range 40 nA, high range 500 nA, burst at 100 nA and 50 uA,
# low and high range at 50 uA
IQ_WINDOWS = {"iq_lo_na":          (0.40e-3, 0.60e-3),
              "iq_hi_na":          (1.00e-3, 1.20e-3),
              "iq_burst_sleep_na": (1.60e-3, 1.80e-3),
              "iq_burst_na":       (2.10e-3, 2.20e-3),
              "iq_lo_50u_na":      (2.40e-3, 2.50e-3),
              "iq_hi_50u_na":      (2.70e-3, 2.80e-3)}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def emit(name, value):
    print(f"{name} = {value:.6g}")


def transient(path):
    table = measure.read_table(path, ["time", VOUT, RELEASE, VDD])
    return table["time"], table[VOUT], table[RELEASE] / table[VDD]


def supply_transient(path):
    table = measure.read_table(path, ["time", VOUT, RELEASE, VDD])
    return (table["time"], table[VOUT], table[VDD],
            table[RELEASE] / table[VDD])


def window(t, values, t_start, t_stop):
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window [{t_start:g}, {t_stop:g}] holds fewer"
                           " than 2 samples")
    return [v[inside] for v in values]


def settled(t, vout, released, t_start, t_stop):
    """Check the operating point over a window and return its mean vout."""
    v, on = window(t, [vout, released], t_start, t_stop)
    measure.require_alive(v, on)
    return float(np.mean(v))


def step_response(path, edges, t_end):
    """Worst deviation and settling time over the edges of one record."""
    t, vout, released = transient(path)
    worst_dev, worst_settle = 0.0, 0.0
    stops = list(edges[1:]) + [t_end]
    for edge, stop in zip(edges, stops):
        before = settled(t, vout, released, edge - BEFORE, edge)
        worst_dev = max(worst_dev,
                        measure.deviation(t, vout, before, edge, stop))
        worst_settle = max(worst_settle, measure.settling_time(
            t, vout, edge, SETTLE_BAND, t_stop=stop))
        settled(t, vout, released, stop - BEFORE, stop)
    return worst_dev, worst_settle


def records(folder, pattern, count):
    """The tables that match pattern, exactly as many as the deck writes.

    A case whose analysis stopped writes no table, so a short count fails
    instead of leaving that case out of the figure.
    """
    paths = sorted(folder.glob(pattern))
    if len(paths) != count:
        raise MeasureError(f"{len(paths)} tables match {pattern} in {folder},"
                           f" the deck writes {count}")
    return paths


def ac_records(folder, bench, columns, count):
    """Each operating point of an AC bench with its response table.

    The deck writes BENCH_op_CASE.txt and BENCH_CASE.txt for every case.
    """
    for op_path in records(folder, f"{bench}_op_*.txt", count):
        point = measure.read_point(op_path, columns)
        response = op_path.with_name(op_path.name.replace(f"{bench}_op_",
                                                          f"{bench}_"))
        yield point, response


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def regulate(folder):
    t, vout, released = transient(folder / "regulate.txt")
    windows = [(0.90e-3, 1.00e-3), (1.40e-3, 1.50e-3),
               (1.90e-3, 2.00e-3), (2.40e-3, 2.50e-3)]
    errors = [abs(settled(t, vout, released, *w) - VOUT_TARGET)
              for w in windows]
    emit("vout_err_mv", 1e3 * max(errors))


def accuracy(folder):
    """Output extremes over the settled windows at both ranges' load ends."""
    levels = []
    for name in ("accuracy_lo.txt", "accuracy_hi.txt"):
        t, vout, released = transient(folder / name)
        levels += [settled(t, vout, released, *w) for w in ACCURACY_WINDOWS]
    emit("vout_min", min(levels))
    emit("vout_max", max(levels))


def line(folder):
    table = measure.read_table(folder / "line.txt", [VOUT, RELEASE, VDD])
    measure.require_alive(table[VOUT], table[RELEASE] / table[VDD])
    emit("dvout_mv", 1e3 * np.ptp(table[VOUT]))


def load_lo(folder):
    results = [step_response(path, [0.2e-3, 1.0e-3], 1.8e-3)
               for path in records(folder, "load_lo_c*.txt", 2)]
    emit("dev_mv", 1e3 * max(r[0] for r in results))
    emit("settle_us", 1e6 * max(r[1] for r in results))


def load_hi(folder):
    results = [step_response(path, [0.1e-3, 0.5e-3], 0.9e-3)
               for path in records(folder, "load_hi_c*.txt", 2)]
    emit("dev_mv", 1e3 * max(r[0] for r in results))


def range_change(folder):
    results = [step_response(path, [0.2e-3, 0.8e-3], 1.4e-3)
               for path in records(folder, "range_*.txt", 3)]
    emit("dev_mv", 1e3 * max(r[0] for r in results))


def quiescent(path):
    """Supply less load in each window of the iq record, in nA."""
    table = measure.read_table(path, ["time", VOUT, RELEASE, VDD, "i(vsup)",
                                      "v(iset)", "i(vdomain)"])
    t = table["time"]
    released = table[RELEASE] / table[VDD]
    supply = -table["i(vsup)"] - table["v(iset)"] - table["i(vdomain)"]
    figures = {}
    for name, (t_start, t_stop) in IQ_WINDOWS.items():
        settled(t, table[VOUT], released, t_start, t_stop)
        (current,) = window(t, [supply], t_start, t_stop)
        figures[name] = 1e9 * float(np.mean(current))
    figures["iq_step_na"] = figures["iq_hi_na"] - figures["iq_lo_na"]
    figures["iq_step_full_na"] = (figures["iq_hi_50u_na"]
                                  - figures["iq_lo_50u_na"])
    figures["iq_step_burst_na"] = (figures["iq_burst_na"]
                                   - figures["iq_hi_50u_na"])
    return figures


def iq(folder):
    """Worst of the two driving domains, then the vdd-driven figures."""
    chip = quiescent(folder / "iq_vout.txt")
    logic = quiescent(folder / "iq_vdd.txt")
    for name in chip:
        pick = min if name.startswith("iq_step") else max
        emit(name, pick(chip[name], logic[name]))
    for name, value in logic.items():
        emit(name.replace("_na", "_vdd_na"), value)


def burst(folder):
    """Movement entering and leaving burst, and the worst deviation and
    settling over the load edges, of every record."""
    enter, leave, deviations, settling = [], [], [], []
    for path in records(folder, "burst_*.txt", 2):
        t, vout, released = transient(path)
        level = settled(t, vout, released, BURST_ENTER - BEFORE, BURST_ENTER)
        enter.append(measure.deviation(t, vout, level, BURST_ENTER,
                                       BURST_EDGES[0]))

        stops = list(BURST_EDGES[1:]) + [BURST_LEAVE]
        for edge, stop in zip(BURST_EDGES, stops):
            (before,) = window(t, [vout], edge - BEFORE, edge)
            deviations.append(measure.deviation(t, vout, np.mean(before),
                                                edge, stop))
            # the sleep ramp settles across the fall of burst
            end = BURST_END if edge == BURST_EDGES[-1] else stop
            settling.append(measure.settling_time(t, vout, edge, SETTLE_BAND,
                                                  t_stop=end))

        (before,) = window(t, [vout], BURST_LEAVE - BEFORE, BURST_LEAVE)
        leave.append(measure.deviation(t, vout, np.mean(before), BURST_LEAVE,
                                       BURST_END))
        settled(t, vout, released, BURST_END - BEFORE, BURST_END)
    emit("enter_mv", 1e3 * max(enter))
    emit("dev_mv", 1e3 * max(deviations))
    emit("settle_us", 1e6 * max(settling))
    emit("leave_mv", 1e3 * max(leave))


def burst_dc(folder):
    lowest, highest, line_change = np.inf, -np.inf, None
    for path in records(folder, "burst_dc_*.txt", 2):
        table = measure.read_table(path, [VOUT, RELEASE, VDD])
        measure.require_alive(table[VOUT], table[RELEASE] / table[VDD])
        lowest = min(lowest, table[VOUT].min())
        highest = max(highest, table[VOUT].max())
        if path.name == "burst_dc_50u.txt":
            line_change = np.ptp(table[VOUT])
    if line_change is None:
        raise MeasureError(f"no 50 uA record in {folder}")
    emit("vout_min", lowest)
    emit("vout_max", highest)
    emit("line_mv", 1e3 * line_change)


def startup(folder):
    """Locked time from the 10 us ramps, own figures from every ramp."""
    fast, peaks, after_supply = [], [], []
    for path in records(folder, "startup_*.txt", 14):
        t, vout, vdd, released = supply_transient(path)
        if "_10u_" in path.name:
            fast.append(measure.time_to_regulation(t, vout))
        supply_good = measure.first_crossing(t, vdd, SUPPLY_GOOD)
        after_supply.append(measure.time_to_regulation(
            t, vout, tolerance=WINDOW, t_start=supply_good))
        peaks.append(measure.peak(t, vout))
        settled(t, vout, released, t[-1] - 200e-6, t[-1])
    if not fast:
        raise MeasureError(f"no 10 us ramp record in {folder}")
    emit("t_reg_us", 1e6 * max(fast))
    emit("t_supply_us", 1e6 * max(after_supply))
    emit("vout_peak", max(peaks))


def brownout(folder):
    """Peak and recovery after each dip, timed from the returning supply."""
    peaks, returns = [], []
    for path in records(folder, "brownout_*.txt", 4):
        t, vout, vdd, released = supply_transient(path)
        settled(t, vout, released, DIP_START - BEFORE, DIP_START)
        supply_back = measure.first_crossing(t, vdd, SUPPLY_GOOD,
                                             t_start=DIP_START)
        returns.append(measure.time_to_regulation(t, vout,
                                                  t_start=supply_back))
        peaks.append(measure.peak(t, vout))
        settled(t, vout, released, t[-1] - 200e-6, t[-1])
    emit("t_return_us", 1e6 * max(returns))
    emit("vout_peak", max(peaks))


def line_step(folder):
    """Output extremes from the rising edge on, and settling after each edge.

    The extremes are printed before settling is judged. An edge after which
    the output is still outside the band or still moving when the next edge
    comes gets its whole window, 600 us, as a settling time, so an unsettled
    case reads as a failing number instead of voiding the run.
    """
    lowest, highest, worst_settle = np.inf, -np.inf, 0.0
    rise, fall = STEP_EDGES
    cases = [supply_transient(path)
             for path in records(folder, "line_step_*.txt", 4)]
    for t, vout, vdd, released in cases:
        settled(t, vout, released, rise - BEFORE, rise)
        highest = max(highest, measure.peak(t, vout, rise, STEP_END))
        lowest = min(lowest, -measure.peak(t, -vout, rise, STEP_END))
    emit("vout_min", lowest)
    emit("vout_max", highest)

    for t, vout, vdd, released in cases:
        for edge, stop in ((rise, fall), (fall, STEP_END)):
            worst_settle = max(worst_settle,
                               edge_settling(t, vout, released, edge, stop))
    emit("settle_us", 1e6 * worst_settle)


def edge_settling(t, vout, released, edge, stop):
    """Settling after one supply edge, or the whole window if unsettled."""
    try:
        settled(t, vout, released, stop - BEFORE, stop)
        return measure.settling_time(t, vout, edge, SETTLE_BAND, t_stop=stop)
    except MeasureError as exc:
        print(f"line_step: not settled {1e6 * (stop - edge):.0f} us after"
              f" the edge at {1e3 * edge:.2f} ms ({exc})", file=sys.stderr)
        return stop - edge


def loop(folder):
    """Margin at each load, keyed by range; the selects swing to vout."""
    margins = {}
    columns = [VOUT, "v(xcore.release)", VDD, "v(iset)", "v(range_hi)",
               "v(burst)"]
    for point, gain_path in ac_records(folder, "loop", columns, 21):
        measure.require_alive(point[VOUT],
                              point["v(xcore.release)"] / point[VDD])
        gain = measure.read_table(gain_path, ["frequency", "lg_re", "lg_im"])
        pm, fc = measure.phase_margin(gain["frequency"], gain["lg_re"],
                                      gain["lg_im"])
        level = 0.5 * point[VOUT]
        if point["v(burst)"] > level:
            mode = "burst"
        elif point["v(range_hi)"] > level:
            mode = "high"
        else:
            mode = "low"
        key = (mode, round(point["v(iset)"] * 1e9))
        margins[key] = min(margins.get(key, (np.inf, 0.0)), (pm, fc))

    locked = [("low", 40), ("low", 100), ("high", 500), ("high", 5000)]
    own = {"pm_edge_deg":        [("high", 100)],
           "pm_hi40_deg":        [("high", 40)],
           "pm_noload_deg":      [("low", 0)],
           "pm_follow_deg":      [("high", 200), ("high", 300)],
           "pm_burst_light_deg": [("burst", 40), ("burst", 300),
                                  ("burst", 1000)],
           "pm_burst_deg":       [("burst", 5000), ("burst", 50000)]}
    wanted = locked + [key for keys in own.values() for key in keys]
    missing = [key for key in wanted if key not in margins]
    if missing:
        raise MeasureError(f"loop gain missing for {missing}")
    for key in locked:
        pm, fc = margins[key]
        emit("pm_deg", pm)
        emit("fc_khz", fc / 1e3)
    for name, keys in own.items():
        for key in keys:
            emit(name, margins[key][0])


def psrr(folder):
    worst = np.inf
    for point, gain_path in ac_records(folder, "psrr", [VOUT, RELEASE, VDD], 2):
        measure.require_alive(point[VOUT], point[RELEASE] / point[VDD])
        gain = measure.read_table(gain_path, ["frequency", "h_re", "h_im"])
        gain_db = 20 * np.log10(np.hypot(gain["h_re"], gain["h_im"]))
        at_10k = np.interp(np.log10(10e3), np.log10(gain["frequency"]),
                           gain_db)
        worst = min(worst, -float(at_10k))
    emit("psrr_db", worst)


def openloop(folder):
    """Crossover over output pole, and the two stage gains at 1 Hz.

    Between the load pole and the Miller zero the output stage falls as
    gm2 / (w (C_L + Cc)), and p2 is close to gm2 / C_L, so at the crossover
    wc / p2 = 1 / ((1 + Cc / C_L) |v(vout) / v(gate)|).
    """
    columns = [VOUT, "v(xcore.release)", VDD, "v(iset)", "v(range_hi)"]
    for sel, suffix in (("1", "lo"), ("0", "hi")):
        point = measure.read_point(folder / f"openloop_op_{sel}.txt", columns)
        measure.require_alive(point[VOUT],
                              point["v(xcore.release)"] / point[VDD])
        gain = measure.read_table(folder / f"openloop_{sel}.txt",
                                  ["frequency", "lg_re", "lg_im", "ea_mag",
                                   "stage_mag"])
        f = gain["frequency"]
        _, fc = measure.phase_margin(f, gain["lg_re"], gain["lg_im"])
        stage_at_fc = np.interp(np.log10(fc), np.log10(f),
                                gain["stage_mag"])
        ratio = 1 / ((1 + CC_OVER_CL) * stage_at_fc)
        emit(f"fc_{suffix}_khz", fc / 1e3)
        emit(f"p2_{suffix}_khz", fc / ratio / 1e3)
        emit(f"wc_over_p2_{suffix}", ratio)
        emit(f"ea_gain_{suffix}_db", 20 * np.log10(gain["ea_mag"][0]))
        emit(f"stage_gain_{suffix}_db", 20 * np.log10(gain["stage_mag"][0]))


def noise_closed(folder):
    for suffix in ("lo", "hi"):
        point = measure.read_point(folder / f"noise_closed_op_{suffix}.txt",
                                   [VOUT, RELEASE, VDD])
        measure.require_alive(point[VOUT], point[RELEASE] / point[VDD])
        density = measure.read_table(folder / f"noise_closed_{suffix}.txt",
                                     ["frequency", "onoise_spectrum"])
        rms = model.integrated_noise(density["frequency"],
                                     density["onoise_spectrum"])
        emit(f"noise_{suffix}_uvrms", 1e6 * rms)


BENCHES = {
    "regulate": regulate,
    "accuracy": accuracy,
    "line": line,
    "load_lo": load_lo,
    "load_hi": load_hi,
    "range": range_change,
    "iq": iq,
    "startup": startup,
    "brownout": brownout,
    "line_step": line_step,
    "loop": loop,
    "psrr": psrr,
    "openloop": openloop,
    "noise_closed": noise_closed,
    "burst": burst,
    "burst_dc": burst_dc,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m tonal.post {{{'|'.join(BENCHES)}}} [FOLDER]",
              file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR",
                                                                 "."))
    try:
        BENCHES[argv[0]](folder)
    except (MeasureError, ModelError) as exc:
        print(f"{argv[0]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
