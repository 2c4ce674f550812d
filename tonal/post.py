# ==============================================================================
# post.py                  Figures from the TONAL bench waveforms
# ==============================================================================
"""Turns the tables that each bench writes into the figures that signoff
judges. Run from the project root as ``python3 -m tonal.post BENCH``; the
tables are read from $SIGNOFF_DIR (or the folder given after BENCH).

Each bench first checks that the regulator is alive at its operating points
(vout within 0.570-0.630 V and the tail carrying current), so a dead
regulator prints no figure and the run fails.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from tonal import measure
from tonal.measure import MeasureError

VOUT = "v(vout)"
RELEASE = "v(xdut.xcore.release)"
VDD = "v(vdd)"

VOUT_TARGET = 0.600
SETTLE_BAND = 5e-3
BEFORE = 50e-6


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def emit(name, value):
    print(f"{name} = {value:.6g}")


def transient(path):
    table = measure.read_table(path, ["time", VOUT, RELEASE, VDD])
    return table["time"], table[VOUT], table[RELEASE] / table[VDD]


def window(t, values, t_start, t_stop):
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window [{t_start:g}, {t_stop:g}] holds fewer"
                           " than 2 samples")
    return [v[inside] for v in values]


def settled(t, vout, tail_on, t_start, t_stop):
    """Check the operating point over a window and return its mean vout."""
    v, on = window(t, [vout, tail_on], t_start, t_stop)
    measure.require_alive(v, on)
    return float(np.mean(v))


def step_response(path, edges, t_end):
    """Worst deviation and settling time over the edges of one record."""
    t, vout, tail_on = transient(path)
    worst_dev, worst_settle = 0.0, 0.0
    stops = list(edges[1:]) + [t_end]
    for edge, stop in zip(edges, stops):
        before = settled(t, vout, tail_on, edge - BEFORE, edge)
        worst_dev = max(worst_dev,
                        measure.deviation(t, vout, before, edge, stop))
        worst_settle = max(worst_settle, measure.settling_time(
            t, vout, edge, SETTLE_BAND, t_stop=stop))
        settled(t, vout, tail_on, stop - BEFORE, stop)
    return worst_dev, worst_settle


def records(folder, pattern):
    paths = sorted(folder.glob(pattern))
    if not paths:
        raise MeasureError(f"no table matches {pattern} in {folder}")
    return paths


def ac_records(folder, bench, columns):
    """Each operating point of an AC bench with its response table.

    The deck writes BENCH_op_CASE.txt and BENCH_CASE.txt for every case.
    """
    for op_path in records(folder, f"{bench}_op_*.txt"):
        point = measure.read_point(op_path, columns)
        response = op_path.with_name(op_path.name.replace(f"{bench}_op_",
                                                          f"{bench}_"))
        yield point, response


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def regulate(folder):
    t, vout, tail_on = transient(folder / "regulate.txt")
    windows = [(0.90e-3, 1.00e-3), (1.40e-3, 1.50e-3),
               (1.90e-3, 2.00e-3), (2.40e-3, 2.50e-3)]
    errors = [abs(settled(t, vout, tail_on, *w) - VOUT_TARGET)
              for w in windows]
    emit("vout_err_mv", 1e3 * max(errors))


def accuracy(folder):
    lowest, highest = np.inf, -np.inf
    for name in ("accuracy_low.txt", "accuracy_high.txt"):
        table = measure.read_table(folder / name, [VOUT, RELEASE, VDD])
        measure.require_alive(table[VOUT], table[RELEASE] / table[VDD])
        lowest = min(lowest, table[VOUT].min())
        highest = max(highest, table[VOUT].max())
    emit("vout_min", lowest)
    emit("vout_max", highest)


def line(folder):
    table = measure.read_table(folder / "line.txt", [VOUT, RELEASE, VDD])
    measure.require_alive(table[VOUT], table[RELEASE] / table[VDD])
    emit("dvout_mv", 1e3 * np.ptp(table[VOUT]))


def load_lo(folder):
    results = [step_response(path, [0.2e-3, 1.0e-3], 1.8e-3)
               for path in records(folder, "load_lo_c*.txt")]
    emit("dev_mv", 1e3 * max(r[0] for r in results))
    emit("settle_us", 1e6 * max(r[1] for r in results))


def load_hi(folder):
    results = [step_response(path, [0.1e-3, 0.5e-3], 0.9e-3)
               for path in records(folder, "load_hi_c*.txt")]
    emit("dev_mv", 1e3 * max(r[0] for r in results))


def range_change(folder):
    results = [step_response(path, [0.2e-3, 0.8e-3], 1.4e-3)
               for path in records(folder, "range_c*.txt")]
    emit("dev_mv", 1e3 * max(r[0] for r in results))


def iq(folder):
    table = measure.read_table(folder / "iq.txt", ["time", VOUT, RELEASE, VDD,
                                                   "i(vsup)", "v(iset)"])
    t = table["time"]
    tail_on = table[RELEASE] / table[VDD]
    supply = -table["i(vsup)"] - table["v(iset)"]
    figures = {}
    for name, (t_start, t_stop) in (("iq_lo_na", (0.4e-3, 0.6e-3)),
                                    ("iq_hi_na", (1.0e-3, 1.2e-3))):
        settled(t, table[VOUT], tail_on, t_start, t_stop)
        (current,) = window(t, [supply], t_start, t_stop)
        figures[name] = 1e9 * float(np.mean(current))
    figures["iq_step_na"] = figures["iq_hi_na"] - figures["iq_lo_na"]
    for name, value in figures.items():
        emit(name, value)


def startup(folder):
    times, peaks = [], []
    for path in records(folder, "startup_*.txt"):
        t, vout, tail_on = transient(path)
        times.append(measure.time_to_regulation(t, vout))
        peaks.append(measure.peak(t, vout))
        settled(t, vout, tail_on, t[-1] - 200e-6, t[-1])
    emit("t_reg_us", 1e6 * max(times))
    emit("vout_peak", max(peaks))


def loop(folder):
    margins = {}
    columns = [VOUT, "v(xcore.release)", VDD, "v(iset)", "v(range_hi)"]
    for point, gain_path in ac_records(folder, "loop", columns):
        measure.require_alive(point[VOUT],
                              point["v(xcore.release)"] / point[VDD])
        gain = measure.read_table(gain_path, ["frequency", "lg_re", "lg_im"])
        pm, fc = measure.phase_margin(gain["frequency"], gain["lg_re"],
                                      gain["lg_im"])
        high = point["v(range_hi)"] > 0.5 * point[VDD]
        key = (high, round(point["v(iset)"] * 1e9))
        margins[key] = min(margins.get(key, (np.inf, 0.0)), (pm, fc))

    locked = [(False, 40), (False, 100), (True, 500), (True, 5000)]
    missing = [key for key in locked + [(True, 100)] if key not in margins]
    if missing:
        raise MeasureError(f"loop gain missing for {missing}")
    for key in locked:
        pm, fc = margins[key]
        emit("pm_deg", pm)
        emit("fc_khz", fc / 1e3)
    emit("pm_edge_deg", margins[(True, 100)][0])


def psrr(folder):
    worst = np.inf
    for point, gain_path in ac_records(folder, "psrr", [VOUT, RELEASE, VDD]):
        measure.require_alive(point[VOUT], point[RELEASE] / point[VDD])
        gain = measure.read_table(gain_path, ["frequency", "h_re", "h_im"])
        gain_db = 20 * np.log10(np.hypot(gain["h_re"], gain["h_im"]))
        at_10k = np.interp(np.log10(10e3), np.log10(gain["frequency"]),
                           gain_db)
        worst = min(worst, -float(at_10k))
    emit("psrr_db", worst)


def openloop(folder):
    caps = measure.read_point(folder / "openloop_caps.txt",
                              ["c_load", "c_miller"])
    c_load, c_miller = caps["c_load"], caps["c_miller"]
    for sel, suffix in (("1", "lo"), ("0", "hi")):
        names = ["vo", "release", "supply", "gm2", "id2", "cgg2", "gm1", "id1",
                 "gds1", "cdd1", "gm3", "id3", "gds4", "cdd4", "beta"]
        p = measure.read_point(folder / f"openloop_op_{sel}.txt", names)
        measure.require_alive(p["vo"], p["release"] / p["supply"])

        # gate node: pass gate, drains of the output pair and mirror, wiring
        c_gate = abs(p["cgg2"]) + abs(p["cdd1"]) + abs(p["cdd4"]) + 20e-15
        p2 = p["gm2"] / (c_load + c_gate + c_gate * c_load / c_miller)
        wc = p["beta"] * p["gm1"] / c_miller
        emit(f"gm2_{suffix}_us", 1e6 * p["gm2"])
        emit(f"p2_{suffix}_krad", p2 / 1e3)
        emit(f"wc_{suffix}_krad", wc / 1e3)
        emit(f"wc_over_p2_{suffix}", wc / p2)
        emit(f"ea_gain_{suffix}_db",
             20 * np.log10(p["gm1"] / (abs(p["gds1"]) + abs(p["gds4"]))))
        emit(f"gmid_pair_{suffix}", p["gm1"] / abs(p["id1"]))
        emit(f"gmid_mirror_{suffix}", p["gm3"] / abs(p["id3"]))
        emit(f"c_gate_{suffix}_ff", 1e15 * c_gate)
    emit("c_load_pf", 1e12 * c_load)
    emit("c_miller_pf", 1e12 * c_miller)


BENCHES = {
    "regulate": regulate,
    "accuracy": accuracy,
    "line": line,
    "load_lo": load_lo,
    "load_hi": load_hi,
    "range": range_change,
    "iq": iq,
    "startup": startup,
    "loop": loop,
    "psrr": psrr,
    "openloop": openloop,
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
    except MeasureError as exc:
        print(f"{argv[0]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
