# ==============================================================================
# records.py               Long model records outside CI
# ==============================================================================
"""Runs the model over the supply and temperature grid at each corner, its
30 mismatch samples at each corner, and the transistors' closed-loop noise,
and writes the results, failures too, to doc/model_record.rst. Run from the
project root as ``python3 -m tonal.records [WORKERS]``.
"""

from __future__ import annotations

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tonal import measure
from tonal.measure import MeasureError

CONFIG   = "signoff/tonal.toml"
RECORDS  = "benches/records.toml"
OUT      = Path("build/records")
REPORT   = Path("doc/model_record.rst")

CORNERS  = ["tt", "ss_cold", "ff_hot", "ff_wcs"]
SUPPLIES = [1.08, 1.20, 1.32]
TEMPS    = [0, 27, 70]
SAMPLES  = 30
WINDOW   = (0.570, 0.630)
DECADES  = [10, 100, 1e3, 1e4, 1e5]

FIGURES  = re.compile(r"^(\w+) (\S+)(?: temp=(\S+) vdd=(\S+))?( mismatch)?: (.*)$")
SIGMA    = re.compile(r"(\w+)=(\S+)\.\.(\S+)\(sigma (\S+)\)")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def signoff(args, cores):
    result = subprocess.run(["signoff", "sim", *args, "-j", str(cores)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(text):
    """{(temp, vdd, mismatch): {name: value or (low, high, sigma)}}."""
    found = {}
    for line in text.splitlines():
        match = FIGURES.match(line)
        if not match or "=" not in match.group(6):
            continue
        _, _, temp, vdd, mismatch, rest = match.groups()
        key = (temp and float(temp), vdd and float(vdd), bool(mismatch))
        if mismatch:
            found[key] = {name: (float(low), float(high), float(sigma))
                          for name, low, high, sigma in SIGMA.findall(rest)}
        else:
            values = {}
            for item in rest.split(", "):
                name, _, value = item.partition("=")
                try:
                    values[name] = float(value)
                except ValueError:
                    continue
            found[key] = values
    return found


def window_runs(corner, cores):
    code, text = signoff(
        [CONFIG, "model", "--corner", corner, "--samples", "0",
         "--at", "vdd=" + ",".join(f"{v:g}" for v in SUPPLIES),
         "--at", "temp=" + ",".join(f"{t:g}" for t in TEMPS),
         "--out", str(OUT / f"window_{corner}")], cores)
    return code, text, figures(text)


def sample_runs(corner, cores):
    code, text = signoff([CONFIG, "model", "--corner", corner, "--samples",
                          str(SAMPLES), "--out", str(OUT / f"samples_{corner}")],
                         cores)
    return code, text, figures(text)


def noise_runs(corner, cores):
    code, text = signoff([RECORDS, "noise_closed", "--corner", corner,
                          "--out", str(OUT / f"noise_{corner}")], cores)
    return code, text, figures(text)


def last_line(text):
    lines = [line for line in text.strip().splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# ------------------------------------------------------------------------------
# Tables read back from the run folders
# ------------------------------------------------------------------------------

def window_table(corner, temp, vdd):
    folder = OUT / f"window_{corner}" / "spec" / "model" / \
        f"{corner}_temp_{float(temp)}_vdd_{vdd:g}"
    rows = (folder / "window.txt").read_text(encoding="utf-8").split("\n")[1:]
    return [(name, float(load), float(vout))
            for name, load, vout in (row.split() for row in rows if row.strip())]


def densities(corner, temp, vdd):
    base = OUT / f"window_{corner}" / "spec" / "model" / \
        f"{corner}_temp_{float(temp)}_vdd_{vdd:g}"
    noise = OUT / f"noise_{corner}" / "spec" / "noise_closed" / corner
    result = {}
    for suffix in ("lo", "hi"):
        modelled = measure.read_table(base / f"noise_{suffix}.txt",
                                      ["frequency", "density"])
        closed = measure.read_table(noise / f"noise_closed_{suffix}.txt",
                                    ["frequency", "onoise_spectrum"])
        result[suffix] = [(f, np.interp(np.log10(f), np.log10(modelled["frequency"]),
                                        modelled["density"]),
                           np.interp(np.log10(f), np.log10(closed["frequency"]),
                                     closed["onoise_spectrum"]))
                          for f in DECADES]
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def corner_point(corner):
    return {"tt": (27, 1.20), "ss_cold": (0, 1.08), "ff_hot": (70, 1.32),
            "ff_wcs": (70, 1.32)}[corner]


def write(results):
    misses = []
    lines = [
        ".. Generated by tonal/records.py (make records); do not edit.",
        "",
        "==========================",
        "TONAL model records",
        "==========================",
        "",
        "The model's command bench was run with ``signoff sim`` on the drawn",
        "core extracted and the other blocks from their schematics: once at",
        "every supply and temperature of the grid at each corner, and with",
        f"{SAMPLES} mismatch samples at each corner's own point. The closed",
        "regulator's output noise on transistors (``noise_closed``) was run",
        "beside it at each corner's own point.",
        "",
        "1. Output window",
        "================",
        "",
        "The model predicts the output at each range's minimum and maximum",
        "load from the block parameters at the maximum load. The window adds",
        "three times the spread of the corner's samples to the nominal",
        "extremes.",
        "",
    ]
    header = ["Corner", "Temperature", "Supply", "Low range", "High range",
              "Window with 3 sigma", "Within 0.570-0.630 V"]
    for corner in CORNERS:
        code, text, found = results[("window", corner)]
        _, stext, sfound = results[("samples", corner)]
        spread = sfound.get((None, None, True), {})
        sigma = max(spread.get("vout_pred_min", (0, 0, np.nan))[2],
                    spread.get("vout_pred_max", (0, 0, np.nan))[2])
        rows = []
        for temp in TEMPS:
            for vdd in SUPPLIES:
                if (float(temp), vdd, False) not in found:
                    rows.append([corner, f"{temp} C", f"{vdd:.2f} V",
                                 "did not run", "", "", "no"])
                    misses.append(f"window at {corner}, {temp} C, {vdd:.2f} V:"
                                  f" {last_line(text)}")
                    continue
                try:
                    window = window_table(corner, temp, vdd)
                except (OSError, ValueError) as exc:
                    rows.append([corner, f"{temp} C", f"{vdd:.2f} V",
                                 "no window table", "", "", "no"])
                    misses.append(f"window at {corner}, {temp} C, {vdd:.2f} V: {exc}")
                    continue
                low = [v for name, _, v in window if name == "low"]
                high = [v for name, _, v in window if name == "high"]
                bottom = min(low + high) - 3 * sigma
                top = max(low + high) + 3 * sigma
                inside = WINDOW[0] <= bottom and top <= WINDOW[1]
                if not inside:
                    misses.append(f"window at {corner}, {temp} C, {vdd:.2f} V:"
                                  f" {bottom:.4f}-{top:.4f} V")
                rows.append([corner, f"{temp} C", f"{vdd:.2f} V",
                             f"{min(low):.4f}-{max(low):.4f} V",
                             f"{min(high):.4f}-{max(high):.4f} V",
                             f"{bottom:.4f}-{top:.4f} V",
                             "yes" if inside else "no"])
        if np.isnan(sigma):
            misses.append(f"samples at {corner}: {last_line(stext)}")
        lines += [f"The grid at {corner} (sample spread {1e3 * sigma:.2f} mV"
                  " rms) follows.", ""]
        lines += table(header, rows)

    lines += [
        "2. Output noise",
        "===============",
        "",
        "The model's density comes from the blocks' ``.noise`` runs shaped by",
        "the closed loop; the transistors' from ``.noise`` on the closed",
        "regulator. Both are integrated from 10 Hz to 100 kHz.",
        "",
    ]
    rows = []
    spectra = []
    for corner in CORNERS:
        temp, vdd = corner_point(corner)
        _, _, found = results[("window", corner)]
        code, text, closed = results[("noise", corner)]
        modelled = found.get((float(temp), vdd, False), {})
        transistors = closed.get((None, None, False), {})
        for suffix, name in (("lo", "low, 100 nA"), ("hi", "high, 5 uA")):
            key = f"noise_{suffix}_uvrms"
            if key not in modelled or key not in transistors:
                rows.append([corner, name, "did not run", "", ""])
                misses.append(f"noise at {corner}, {name}: {last_line(text)}")
                continue
            rows.append([corner, name, f"{modelled[key]:.1f} uV",
                         f"{transistors[key]:.1f} uV",
                         f"{modelled[key] / transistors[key]:.3f}"])
        try:
            spectra.append((corner, densities(corner, temp, vdd)))
        except (OSError, MeasureError) as exc:
            misses.append(f"noise spectrum at {corner}: {exc}")
    lines += ["The integrated noise of model and transistors follows.", ""]
    lines += table(["Corner", "Range and load", "Model", "Transistors",
                    "Model over transistors"], rows)
    for corner, spectrum in spectra:
        lines += [f"The densities at {corner} follow, in nV per root hertz"
                  " (model / transistors).", ""]
        rows = [[f"{f:g} Hz"] + [f"{1e9 * m:.0f} / {1e9 * t:.0f}"
                                 for _, m, t in (spectrum[s][n] for s in ("lo", "hi"))]
                for n, f in enumerate(DECADES)]
        lines += table(["Frequency", "Low range, 100 nA", "High range, 5 uA"], rows)

    lines += ["3. Misses", "=========", ""]
    if misses:
        lines += ["These points missed the window or did not run:", ""]
        lines += [f"- {miss}" for miss in misses] + [""]
    else:
        lines += ["Every point ran and every window lies within 0.570-0.630 V.", ""]
    REPORT.write_text("\n".join(lines), encoding="utf-8")
    return misses


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    workers = int(argv[0]) if argv else 8
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(kind, corner) for corner in CORNERS
            for kind in ("window", "samples", "noise")]
    runners = {"window": window_runs, "samples": sample_runs, "noise": noise_runs}
    cores = max(1, workers // 4)
    with ThreadPoolExecutor(max_workers=4) as pool:
        outcomes = pool.map(lambda job: runners[job[0]](job[1], cores), jobs)
        results = dict(zip(jobs, outcomes))
    misses = write(results)
    print(f"{len(jobs)} runs, {len(misses)} misses; see {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
