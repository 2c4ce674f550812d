# ==============================================================================
# model.py                 TONAL error and noise model
# ==============================================================================
"""Output error and noise of the TONAL regulator from its block parameters.

A is the amplifier gain, k the share of a vdd step that the pass gate
follows, gm2 and gds2 the pass device's conductances, G_L the load and
divider conductance and beta the divider ratio. SI units: V, A, S, Ohm, Hz.
The parameters come from the model's command bench (tonal.model_bench),
which measures them as port and labelled-net ratios with the loop opened
for AC only.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

BETA_DESIGN  = 5.0 / 6.0        # divider ratio, one unit over five
NOISE_START  = 10.0             # Hz
NOISE_STOP   = 100e3            # Hz
LINE_FLOOR   = 1e-3             # V, the agreement bound's floor
LINE_SHARE   = 0.25             # the agreement bound's relative part


class ModelError(ValueError):
    """Parameters that the model cannot use."""


def _finite(name, value):
    value = np.asarray(value)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise ModelError(f"{name} is empty, NaN or infinite")
    return value


# ------------------------------------------------------------------------------
# Output stage from port ratios
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class OutputStage:
    gm2:  float                 # pass device transconductance, S
    gds2: float                 # pass device output conductance, S
    g_l:  float                 # load and divider conductance, S


def output_stage(stage_gain, supply_gain, coupling, z_out):
    """gm2, gds2 and G_L from open-loop ratios at one operating point.

    stage_gain  = v(vout)/v(gate)   = -gm2 / g_o
    supply_gain = v(vout)/v(vdd)    = (gds2 + gm2 (1 - k)) / g_o
    coupling    = v(gate)/v(vdd)    = k
    z_out       = v(vout)/i(vout)   = 1 / g_o,  g_o = gds2 + G_L
    """
    for name, value in (("stage_gain", stage_gain), ("supply_gain", supply_gain),
                        ("coupling", coupling), ("z_out", z_out)):
        _finite(name, value)
    if stage_gain >= 0:
        raise ModelError(f"stage gain {stage_gain:g} is not inverting")
    if z_out <= 0:
        raise ModelError(f"output impedance {z_out:g} Ohm is not positive")

    g_o = 1.0 / z_out
    gm2 = -stage_gain * g_o
    gds2 = (supply_gain + stage_gain * (1.0 - coupling)) * g_o
    return OutputStage(gm2=gm2, gds2=gds2, g_l=g_o - gds2)


# ------------------------------------------------------------------------------
# Output voltage, line and load
# ------------------------------------------------------------------------------

def divider_error(beta):
    """delta_div: relative error of the divider's gain 1/beta."""
    _finite("beta", beta)
    if not 0 < beta < 1:
        raise ModelError(f"divider ratio {beta:g} outside (0, 1)")
    return BETA_DESIGN / beta - 1.0


def output_voltage(vref, vos, delta_div, dv_line=0.0, dv_load=0.0):
    """Vout = (Vref + Vos)/beta + Vref delta_div/beta + dV_line + dV_load.

    The product Vos delta_div/beta is kept as well, so the sum is exact for
    a divider of ratio beta/(1 + delta_div).
    """
    for name, value in (("vref", vref), ("vos", vos), ("delta_div", delta_div),
                        ("dv_line", dv_line), ("dv_load", dv_load)):
        _finite(name, value)
    beta = BETA_DESIGN
    return ((vref + vos) / beta + vref * delta_div / beta
            + vos * delta_div / beta + dv_line + dv_load)


def line_sensitivity(amp_gain, coupling, stage, beta):
    """dVout/dVdd = (gds2 + gm2 (1 - k)) / (gm2 A beta + gds2 + G_L)."""
    _finite("amp_gain", amp_gain)
    _finite("coupling", coupling)
    return ((stage.gds2 + stage.gm2 * (1.0 - coupling))
            / (stage.gm2 * amp_gain * beta + stage.gds2 + stage.g_l))


def load_impedance(amp_gain, stage, beta):
    """-dVout/dI = 1 / (gm2 A beta + gds2 + G_L)."""
    _finite("amp_gain", amp_gain)
    return 1.0 / (stage.gm2 * amp_gain * beta + stage.gds2 + stage.g_l)


def _curve(x_name, x, y_name, y):
    """Finite samples y(x), two or more, with x increasing."""
    x = _finite(x_name, x).astype(float)
    y = _finite(y_name, y).astype(float)
    if x.shape != y.shape or x.size < 2:
        raise ModelError(f"need matching {x_name} and {y_name}, two or more")
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{x_name} must increase")
    return x, y


def line_change(supplies, sensitivities):
    """dV_line over a supply sweep: the sensitivity integrated over vdd."""
    supplies, sensitivities = _curve("supplies", supplies,
                                     "sensitivities", sensitivities)
    return float(np.trapezoid(sensitivities, supplies))


def line_agreement(model, transistors):
    """|model - transistors| / max(25 % of |transistors|, 1 mV)."""
    _finite("model", model)
    _finite("transistors", transistors)
    return abs(model - transistors) / max(LINE_SHARE * abs(transistors),
                                          LINE_FLOOR)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def loop_gain(amp, stage, divider):
    """T = -A G beta(f), positive and real at low frequency."""
    return -np.asarray(amp) * np.asarray(stage) * np.asarray(divider)


def output_noise_density(amp, stage, divider, input_noise, divider_noise):
    """Closed-loop output noise density, V/sqrt(Hz), at each frequency.

    amp, stage, divider   open-loop A, G and beta (complex)
    input_noise           the open loop's density at vout over |A G|: the
                          amplifier, reference, bias and pass device referred
                          to vfb
    divider_noise         the divider's density at fb with vout held

    Both enter at vfb and reach vout through A G / (1 + T).
    """
    amp, stage, divider = (np.asarray(x, dtype=complex)
                           for x in (amp, stage, divider))
    input_noise, divider_noise = (
        _finite(name, x).astype(float) for name, x in
        (("input_noise", input_noise), ("divider_noise", divider_noise)))
    _finite("amp", amp)
    _finite("stage", stage)
    _finite("divider", divider)

    closed = 1.0 + loop_gain(amp, stage, divider)
    return np.abs(amp * stage / closed) * np.sqrt(input_noise ** 2
                                                  + divider_noise ** 2)


def integrated_noise(frequency, density, start=NOISE_START, stop=NOISE_STOP):
    """rms of a density from start to stop, trapezoids in linear frequency."""
    frequency, density = _curve("frequency", frequency, "density", density)
    if frequency[0] > start * (1 + 1e-6) or frequency[-1] < stop * (1 - 1e-6):
        raise ModelError(f"density covers {frequency[0]:g}-{frequency[-1]:g} Hz,"
                         f" not {start:g}-{stop:g} Hz")
    inside = (frequency >= start * (1 - 1e-6)) & (frequency <= stop * (1 + 1e-6))
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))
