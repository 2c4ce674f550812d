# ==============================================================================
# rhigh_noise.py           Thermal noise of each rhigh unit in .noise
# ==============================================================================
"""Runs benches/rhigh_noise.sp at tt on the schematics and compares each rhigh
unit's thermal noise at the output node with 4kTR through its divider ratio.
Prints one row a unit and exits non-zero when a unit is silent or off by
more than 3 %. Run from the project root as ``python3 -m tonal.rhigh_noise``.
"""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tonal import measure
from tonal.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "rhigh_noise"

BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15 + 27.0
UNIT_CURRENT = 100e-9
TOLERANCE   = 0.03

DIVIDER_UNITS = ["xdivider.xrt"] + [f"xdivider.xrb[{n}]" for n in range(5)]
RZ_UNITS      = ["xmiller.xrz[1]", "xmiller.xrz[0]"]


# ------------------------------------------------------------------------------
# ASCII raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """{name: values} of a real-valued ASCII raw file."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as exc:
        raise MeasureError(f"{path}: not an ASCII raw file") from exc

    names = [lines[start + n].split("\t")[2] for n in range(count)]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise MeasureError(f"{path}: {len(fields)} fields for {points} points"
                           f" of {count} variables")
    data = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return dict(zip(names, data.T))


def thermal(raw, unit):
    """A unit's thermal density at the output node, body and both ends."""
    parts = [values[0] for name, values in raw.items()
             if name.startswith(f"onoise_n.{unit}.") and name.endswith("thermal noise")]
    if len(parts) != 3:
        raise MeasureError(f"{unit}: {len(parts)} thermal noise sources, expected 3")
    return float(np.sqrt(np.sum(np.square(parts))))


# ------------------------------------------------------------------------------
# Expected densities
# ------------------------------------------------------------------------------

def johnson(resistance):
    return np.sqrt(4 * BOLTZMANN * KELVIN * resistance)


def expected(op):
    current = -op["i(vout)"]
    taps = [op["v(vout)"], op["v(fb)"]] + [op[f"v(xdivider.n{n})"]
                                           for n in range(1, 5)] + [0.0]
    top = (taps[0] - taps[1]) / current
    bottom = [(taps[n] - taps[n + 1]) / current for n in range(1, 6)]
    string = top + sum(bottom)

    # bottom units are listed from fb down: RB[4] sits at fb, RB[0] at vss
    result = {"xdivider.xrt": (top, johnson(top) * sum(bottom) / string)}
    for n, resistance in zip(range(4, -1, -1), bottom):
        result[f"xdivider.xrb[{n}]"] = (resistance,
                                        johnson(resistance) * top / string)

    unit = (op["v(unit)"] - op["v(unit_end)"]) / UNIT_CURRENT
    for name in RZ_UNITS:
        result[name] = (unit, johnson(unit))
    return result


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    with open(FOLDER / "run.log", "w", encoding="utf-8") as log:
        run = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "rhigh_noise.sp")],
                             cwd=FOLDER, env=dict(os.environ, ROOT=str(ROOT)),
                             stdout=log, stderr=subprocess.STDOUT, check=False)
    if run.returncode != 0:
        print(f"rhigh_noise: ngspice exit {run.returncode}, see {FOLDER}/run.log",
              file=sys.stderr)
        return 1

    try:
        op = measure.read_point(FOLDER / "rhigh_noise_op.txt",
                                ["v(vout)", "v(fb)", "v(xdivider.n1)",
                                 "v(xdivider.n2)", "v(xdivider.n3)",
                                 "v(xdivider.n4)", "i(vout)", "v(unit)",
                                 "v(unit_end)"])
        raws = {"fb": read_raw(FOLDER / "rhigh_noise_divider.raw"),
                "rc": read_raw(FOLDER / "rhigh_noise_rz.raw")}
        targets = expected(op)
        rows = [(unit, node, thermal(raws[node], unit))
                for node, units in (("fb", DIVIDER_UNITS), ("rc", RZ_UNITS))
                for unit in units]
    except MeasureError as exc:
        print(f"rhigh_noise: {exc}", file=sys.stderr)
        return 1

    print(f"{'unit':18} {'node':4} {'R':>9} {'4kTR share':>12} {'.noise':>10} {'ratio':>7}")
    failed = 0
    for unit, node, density in rows:
        resistance, target = targets[unit]
        ratio = density / target
        failed += not (1 - TOLERANCE <= ratio <= 1 + TOLERANCE)
        print(f"{unit:18} {node:4} {resistance / 1e3:7.1f} k {target * 1e9:9.2f} nV"
              f" {density * 1e9:7.2f} nV {ratio:7.4f}")
    print(f"{len(rows) - failed} of {len(rows)} units within {TOLERANCE:.0%} of 4kTR")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
