# ==============================================================================
# model_bench.py           Command bench feeding the TONAL model
# ==============================================================================
"""Runs the model's block decks at one corner and sample, feeds the model and
prints its figures beside the transistors' line figure.

signoff starts it from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VREF set. Every deck runs in its own
folder under SIGNOFF_DIR, and any failed simulation or unreadable table ends
the bench with a non-zero exit.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tonal import measure, model
from tonal.measure import MeasureError
from tonal.model import ModelError
from tonal.post import emit

ROOT = Path(__file__).resolve().parent.parent

LOW_LOADS     = (40e-9, 100e-9)         # A, low range
LINE_SPAN     = (1.08, 1.32)            # V, the line bench's sweep
HIGH_LOADS    = (0.5e-6, 5e-6)          # A, high range
BURST_LOADS   = (5e-6, 50e-6)           # A, burst range
RUN_LIMIT     = 600                     # s, a hung simulator is a failure
HELD_LIMIT    = 1e-4                    # vfb over fb in AC with the loop open

# ngspice reports a failed analysis in its log but still exits 0
FAILURE = re.compile(r"abort|too many iterations|timestep too small|error",
                     re.IGNORECASE)
FALLBACK = "Transient op started"
EXPECTED = re.compile(r"incomplete or empty netlist|no simulations run|"
                      r"\.plot\", \"\.print\"", re.IGNORECASE)


class BenchError(RuntimeError):
    """A deck that did not run to its end."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def run_deck(deck, folder, header, netlist, params=None, nodes=None):
    """Run one committed deck after the corner's header and cells, with
    nodesets where given, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / deck).read_text(encoding="utf-8").splitlines()
    body = "\n".join(lines[1:])
    settings = ""
    if params:
        settings = ".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items())
    if nodes:
        settings += "".join(f"\n.nodeset v({name})={value:.12g}"
                            for name, value in nodes.items())
    (folder / "run.sp").write_text(
        f"{lines[0]}\n.include {header}\n.include {netlist}\n{settings}\n{body}\n",
        encoding="utf-8")

    with open(folder / "run.log", "w", encoding="utf-8") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                    env=dict(os.environ, ROOT=str(ROOT)),
                                    stdout=log, stderr=subprocess.STDOUT,
                                    timeout=RUN_LIMIT, check=False)
        except subprocess.TimeoutExpired as exc:
            raise BenchError(f"{folder.name}: ngspice ran past {RUN_LIMIT} s") from exc
    if result.returncode != 0:
        raise BenchError(f"{folder.name}: ngspice exit {result.returncode}")
    log = (folder / "run.log").read_text(errors="replace")
    for line in log.splitlines():
        if FAILURE.search(line) and not EXPECTED.search(line):
            raise BenchError(f"{folder.name}: {line.strip()}")
    return log


def read_nodes(path):
    """(sweep value, node voltages) of each row of a 'wrdata all' table,
    for nodesets.

    Branch currents and the simulator's internal device nodes (named with
    '#') are left out, and so is the sweep's scale.
    """
    header, rows = measure.read_rows(path)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    result = []
    for values in rows:
        nodes = {}
        for name, value in zip(header, values):
            if "#" in name or name in ("v-sweep", "time"):
                continue
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            nodes[name] = value
        if "fb" not in nodes:
            raise MeasureError(f"{path}: no node fb")
        result.append((dict(zip(header, values)).get("v-sweep"), nodes))
    return result


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


# ------------------------------------------------------------------------------
# One operating point with the loop open in AC
# ------------------------------------------------------------------------------

@dataclass
class OpenLoop:
    supply:       float
    load:         float
    vout:         float
    vos:          float
    amp:          complex           # at 1 mHz
    stage_gain:   complex
    beta:         float
    coupling:     complex
    supply_gain:  complex
    z_out:        complex
    frequency:    np.ndarray        # noise grid, 10 Hz to 100 kHz
    amp_f:        np.ndarray
    stage_f:      np.ndarray
    divider_f:    np.ndarray
    input_noise:  np.ndarray

    def output_stage(self):
        return model.output_stage(self.stage_gain.real, self.supply_gain.real,
                                  self.coupling.real, self.z_out.real)

    def line_sensitivity(self):
        return model.line_sensitivity(self.amp.real, self.coupling.real,
                                      self.output_stage(), self.beta)

    def load_impedance(self):
        return model.load_impedance(self.amp.real, self.output_stage(), self.beta)


def on_grid(frequency, scale, values):
    """Complex ratio at the noise frequencies, interpolated in log f."""
    log_f = np.log10(scale)
    return (np.interp(np.log10(frequency), log_f, values.real)
            + 1j * np.interp(np.log10(frequency), log_f, values.imag))


def closed_start(folder, header, netlist, supply, sel, load, burst=0,
                 sweep=False, guess=None):
    """Closed-loop node voltages at the point, and over the line sweep if
    asked for. A guess from another point becomes the nodesets."""
    params = {"vsupply": supply, "sel": sel, "burst": burst, "iload": load}
    if sweep:
        run_deck("model_start.sp", folder, header, netlist, params, guess)
        (_, point), = read_nodes(folder / "model_nodes.txt")
        return point, read_nodes(folder / "model_sweep.txt")
    try:
        run_deck("model_point.sp", folder, header, netlist, params, guess)
        (_, point), = read_nodes(folder / "model_nodes.txt")
    except BenchError:
        # At ss_cold the DC point and its fallback can both fail (design
        # note 9.5); the state after a power-up then serves as the start.
        power = folder.with_name(folder.name + "_power")
        run_deck("model_power.sp", power, header, netlist, params)
        _, point = read_nodes(power / "model_nodes.txt")[-1]
    return point, []


def open_loop(folder, header, netlist, supply, sel, load, guess, burst=0):
    """Ratios and noise at one point, its DC solution started from the
    closed loop's node voltages there.

    The simulator's transient fallback cannot see through the 1e9 s break
    and returns a point that does not regulate, so a run that needed it
    fails.
    """
    nodes = dict(guess, hold=guess["fb"], vfb=guess["fb"])
    log = run_deck("model_open.sp", folder, header, netlist,
                   {"vsupply": supply, "sel": sel, "burst": burst,
                    "iload": load}, nodes)
    if FALLBACK in log:
        raise BenchError(f"{folder.name}: no DC operating point with the"
                         " loop open")
    return read_open_loop(folder, load)


def read_open_loop(folder, load):
    """An OpenLoop from the tables that the open deck wrote in folder."""
    point = measure.read_point(folder / "model_op.txt",
                               ["v(vout)", "v(vfb)", "v(vref)", "v(xcore.release)",
                                "v(vdd)"])
    if point["v(xcore.release)"] < 0.8 * point["v(vdd)"]:
        raise MeasureError(f"{folder.name}: release node low, no ib or the"
                           " hold has not released")

    ratios = measure.read_table(folder / "model_ratios.txt",
                                ["frequency", "amp_re", "amp_im", "stage_re",
                                 "stage_im", "divider_re", "divider_im"])
    supply_table = measure.read_table(folder / "model_supply.txt",
                                      ["frequency", "coupling_re", "coupling_im",
                                       "supply_re", "supply_im", "held"])
    zout = measure.read_table(folder / "model_zout.txt",
                              ["frequency", "zout_re", "zout_im", "held"])
    if max(supply_table["held"][0], zout["held"][0]) > HELD_LIMIT:
        raise MeasureError(f"{folder.name}: vfb not held in AC, the loop is"
                           " not open")
    noise = measure.read_table(folder / "model_noise.txt",
                               ["frequency", "inoise_spectrum"])

    scale = ratios["frequency"]
    amp = complex_column(ratios, "amp")
    stage = complex_column(ratios, "stage")
    divider = complex_column(ratios, "divider")
    frequency = noise["frequency"]
    if (frequency[0] > model.NOISE_START * (1 + 1e-6)
            or frequency[-1] < model.NOISE_STOP * (1 - 1e-6)):
        raise MeasureError(f"{folder.name}: noise covers {frequency[0]:g} to"
                           f" {frequency[-1]:g} Hz only")
    if frequency[0] < scale[0] or frequency[-1] > scale[-1] * (1 + 1e-9):
        raise MeasureError(f"{folder.name}: ratios do not span the noise grid")

    result = OpenLoop(
        supply=point["v(vdd)"], load=load, vout=point["v(vout)"],
        vos=point["v(vfb)"] - point["v(vref)"],
        amp=amp[0], stage_gain=stage[0], beta=divider[0].real,
        coupling=complex_column(supply_table, "coupling")[0],
        supply_gain=complex_column(supply_table, "supply")[0],
        z_out=complex_column(zout, "zout")[0],
        frequency=frequency,
        amp_f=on_grid(frequency, scale, amp),
        stage_f=on_grid(frequency, scale, stage),
        divider_f=on_grid(frequency, scale, divider),
        input_noise=noise["inoise_spectrum"])

    # the 1 mHz point stands for DC only while the loop gain there is real
    gain = model.loop_gain(result.amp, result.stage_gain, result.beta)
    if gain.real < 10 or abs(gain.imag) > 0.05 * gain.real:
        raise MeasureError(f"{folder.name}: loop gain {gain:.4g} at 1 mHz,"
                           " not a regulating loop near DC")
    return result


# ------------------------------------------------------------------------------
# Divider alone and the transistors' line case
# ------------------------------------------------------------------------------

def divider_block(folder, header, netlist):
    run_deck("model_divider.sp", folder, header, netlist)
    point = measure.read_point(folder / "model_divider_op.txt", ["v(fb)", "v(vout)"])
    noise = measure.read_table(folder / "model_divider_noise.txt",
                               ["frequency", "onoise_spectrum"])
    return point["v(fb)"] / point["v(vout)"], noise


def fixture_nodes(nodes):
    """Closed-loop node voltages renamed for a deck that places the
    regulator as xdut in the bench fixture."""
    inside = ("ib", "fb")
    return {(f"xdut.{name}" if "." in name or name in inside else name): value
            for name, value in nodes.items()}


def transistor_line(folder, header, netlist, start):
    """Signed output change of the line bench, 1.08 to 1.32 V.

    The sweep's first point is the closed-loop start at 1.08 V and 100 nA,
    passed as nodesets, because at ss_cold its DC point fails and the
    fallback from a supply step stopped in some mismatch samples.
    """
    run_deck("line.sp", folder, header, netlist, nodes=fixture_nodes(start))
    table = measure.read_table(folder / "line.txt",
                               ["v-sweep", "v(vout)", "v(xdut.xcore.release)",
                                "v(vdd)"])
    # only a dead loop is refused here, since the model's own rows judge
    # the output level
    measure.require_alive(table["v(vout)"],
                          table["v(xdut.xcore.release)"] / table["v(vdd)"],
                          vout_low=0.3, vout_high=0.9)
    return table["v(vout)"][-1] - table["v(vout)"][0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def write_density(path, frequency, density):
    rows = "\n".join(f"{f:.10e} {d:.10e}" for f, d in zip(frequency, density))
    path.write_text(f"frequency density\n{rows}\n", encoding="utf-8")


def predicted_window(point, vref, delta_div, loads):
    """Predicted output at a range's load ends, from one measured load."""
    return [model.output_voltage(vref, point.vos, delta_div,
                                 dv_load=-point.load_impedance() * (load - point.load))
            for load in loads]


def write_window(path, rows):
    lines = [f"{name} {load:.6e} {vout:.9f}" for name, load, vout in rows]
    path.write_text("range load vout\n" + "\n".join(lines) + "\n",
                    encoding="utf-8")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as exc:
        print(f"model_bench: signoff's environment is incomplete: {exc}",
              file=sys.stderr)
        return 2

    try:
        # closed-loop starts, low range with the line sweep, high range
        low_start, sweep_starts = closed_start(folder / "start_low", header,
                                               netlist, supply, 1, LOW_LOADS[1],
                                               sweep=True)
        burst_start, _ = closed_start(folder / "start_burst", header, netlist,
                                      supply, 1, BURST_LOADS[1], burst=1,
                                      guess=low_start)
        light_start, _ = closed_start(folder / "start_burst_light", header,
                                      netlist, supply, 1, BURST_LOADS[0],
                                      burst=1, guess=burst_start)
        high_start, _ = closed_start(folder / "start_high", header, netlist,
                                     supply, 0, HIGH_LOADS[1],
                                     guess=light_start)

        # block parameters at the corner's supply
        low = open_loop(folder / "open_low", header, netlist, supply, 1,
                        LOW_LOADS[1], low_start)
        high = open_loop(folder / "open_high", header, netlist, supply, 0,
                         HIGH_LOADS[1], high_start)
        burst = open_loop(folder / "open_burst", header, netlist, supply, 1,
                          BURST_LOADS[1], burst_start, burst=1)
        light = open_loop(folder / "open_burst_light", header, netlist,
                          supply, 1, BURST_LOADS[0], light_start, burst=1)
        beta, divider_noise = divider_block(folder / "divider", header, netlist)
        delta_div = model.divider_error(beta)

        # line over the supply sweep, low range at 100 nA
        sweep = []
        for vdd, start in sweep_starts:
            if abs(vdd - supply) < 1e-6:
                sweep.append(low)
                continue
            sweep.append(open_loop(folder / f"open_line_{vdd:.2f}", header,
                                   netlist, vdd, 1, LOW_LOADS[1], start))
        if (abs(sweep[0].supply - LINE_SPAN[0]) > 1e-6
                or abs(sweep[-1].supply - LINE_SPAN[1]) > 1e-6):
            raise MeasureError(f"line sweep covers {sweep[0].supply:g} to"
                               f" {sweep[-1].supply:g} V, not the line bench's"
                               f" {LINE_SPAN[0]:g} to {LINE_SPAN[1]:g} V")
        line_model = model.line_change([p.supply for p in sweep],
                                       [p.line_sensitivity() for p in sweep])
        line_transistors = transistor_line(folder / "line", header, netlist,
                                           sweep_starts[0][1])

        # output noise, both ranges
        noise = {}
        for name, point in (("lo", low), ("hi", high)):
            if not np.allclose(divider_noise["frequency"], point.frequency,
                               rtol=1e-9):
                raise MeasureError("divider noise on another frequency grid")
            density = model.output_noise_density(
                point.amp_f, point.stage_f, point.divider_f, point.input_noise,
                divider_noise["onoise_spectrum"])
            write_density(folder / f"noise_{name}.txt", point.frequency, density)
            noise[name] = model.integrated_noise(point.frequency, density)

        if line_transistors == 0:
            raise MeasureError("the transistors' line figure is exactly 0")
        window = [("low", load, vout) for load, vout in
                  zip(LOW_LOADS, predicted_window(low, vref, delta_div, LOW_LOADS))]
        window += [("high", load, vout) for load, vout in
                   zip(HIGH_LOADS, predicted_window(high, vref, delta_div,
                                                    HIGH_LOADS))]
        window += [("burst", BURST_LOADS[0],
                    predicted_window(light, vref, delta_div, BURST_LOADS)[0]),
                   ("burst", BURST_LOADS[1],
                    predicted_window(burst, vref, delta_div, BURST_LOADS)[1])]
        write_window(folder / "window.txt", window)
    except (BenchError, MeasureError, ModelError) as exc:
        print(f"model_bench: {exc}", file=sys.stderr)
        return 1

    stage = low.output_stage()
    emit("amp_gain", low.amp.real)
    emit("stage_gain", low.stage_gain.real)
    emit("coupling", low.coupling.real)
    emit("gm2_us", 1e6 * stage.gm2)
    emit("gds2_ns", 1e9 * stage.gds2)
    emit("g_load_ns", 1e9 * stage.g_l)
    emit("beta", beta)
    emit("vos_mv", 1e3 * low.vos)
    emit("line_model_mv", 1e3 * line_model)
    emit("line_tr_mv", 1e3 * line_transistors)
    emit("line_ratio", line_model / line_transistors)
    emit("line_agreement", model.line_agreement(line_model, line_transistors))
    emit("noise_lo_uvrms", 1e6 * noise["lo"])
    emit("noise_hi_uvrms", 1e6 * noise["hi"])
    emit("noise_uvrms", 1e6 * max(noise.values()))
    # burst terms, linear over the line span and the load step
    span = LINE_SPAN[1] - LINE_SPAN[0]
    step = BURST_LOADS[1] - BURST_LOADS[0]
    emit("burst_line_5u_mv", 1e3 * light.line_sensitivity() * span)
    emit("burst_line_50u_mv", 1e3 * burst.line_sensitivity() * span)
    emit("burst_load_5u_mv", 1e3 * light.load_impedance() * step)
    emit("burst_load_50u_mv", 1e3 * burst.load_impedance() * step)
    emit("vout_pred", model.output_voltage(vref, low.vos, delta_div))
    emit("vout_pred_min", min(vout for *_, vout in window))
    emit("vout_pred_max", max(vout for *_, vout in window))
    return 0


if __name__ == "__main__":
    sys.exit(main())
