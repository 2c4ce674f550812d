# ==============================================================================
# test_model.py            Known answers and bad inputs for the model
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from tonal import model, model_bench
from tonal.measure import MeasureError
from tonal.model import ModelError

CASES = Path(__file__).parent / "cases" / "model"


# ------------------------------------------------------------------------------
# Hand-worked parameter set
# ------------------------------------------------------------------------------
# G = -100, S = 2.1, k = 0.98, Zo = 25 MOhm, A = 40, beta = 5/6:
#   g_o  = 40 nS
#   gm2  = 100 x 40 nS                  = 4 uS
#   gds2 = (2.1 - 100 x 0.02) x 40 nS   = 4 nS
#   G_L  = 40 nS - 4 nS                 = 36 nS
#   line = (4 n + 4 u x 0.02) / (4 u x 40 x 5/6 + 4 n + 36 n)
#        = 84 nS / 133.3733 uS          = 6.29811e-4
#   load = 1 / 133.3733 uS              = 7497.75 Ohm

@pytest.fixture
def stage():
    return model.output_stage(-100.0, 2.1, 0.98, 25e6)


def test_output_stage_known(stage):
    assert stage.gm2 == pytest.approx(4e-6, rel=1e-9)
    assert stage.gds2 == pytest.approx(4e-9, rel=1e-9)
    assert stage.g_l == pytest.approx(36e-9, rel=1e-9)


def test_line_sensitivity_known(stage):
    assert model.line_sensitivity(40.0, 0.98, stage, 5 / 6) \
        == pytest.approx(6.29811e-4, rel=1e-5)


def test_line_sensitivity_sign_follows_coupling(stage):
    # an amplifier that follows more than the whole supply step turns the
    # numerator negative: 4 n + 4 u x (1 - 1.01) = -36 nS
    line = model.line_sensitivity(40.0, 1.01, stage, 5 / 6)
    assert line == pytest.approx(-36e-9 / 133.3733e-6, rel=1e-5)


def test_load_impedance_known(stage):
    assert model.load_impedance(40.0, stage, 5 / 6) \
        == pytest.approx(7497.75, rel=1e-5)


def test_line_change_trapezoid():
    assert model.line_change([1.08, 1.20, 1.32], [1e-3, 2e-3, 3e-3]) \
        == pytest.approx(4.8e-4, rel=1e-12)


# ------------------------------------------------------------------------------
# Output voltage
# ------------------------------------------------------------------------------
# vref 0.5 V, Vos -2 mV, divider ratio 0.8 for 5/6:
#   delta_div = (5/6) / 0.8 - 1 = 0.041667
#   Vout      = 0.498 V / 0.8   = 0.6225 V

def test_divider_error_known():
    assert model.divider_error(0.8) == pytest.approx(1 / 24, rel=1e-12)
    assert model.divider_error(5 / 6) == pytest.approx(0.0, abs=1e-15)


def test_output_voltage_known():
    delta = model.divider_error(0.8)
    assert model.output_voltage(0.5, -2e-3, delta) \
        == pytest.approx(0.6225, rel=1e-12)


def test_output_voltage_adds_line_and_load():
    assert model.output_voltage(0.5, 0.0, 0.0, 1e-3, -2e-3) \
        == pytest.approx(0.599, rel=1e-12)


def test_divider_slip_moves_output():
    # the top unit at twice its length: ratio 5/7, output 0.70 V
    delta = model.divider_error(5 / 7)
    assert model.output_voltage(0.5, 0.0, delta) == pytest.approx(0.70, rel=1e-12)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model_v, transistors_v, expected", [
    (0.20e-3, 0.16e-3, 0.04),           # below the 1 mV floor
    (5e-3, 4e-3, 1.0),                  # 25 % of 4 mV is the floor
    (10e-3, 8e-3, 1.0),                 # 25 % bound
    (-0.16e-3, 0.16e-3, 0.32),          # wrong sign, still under the floor
    (4e-3, 8e-3, 2.0),                  # a factor of 2
])
def test_line_agreement_known(model_v, transistors_v, expected):
    assert model.line_agreement(model_v, transistors_v) \
        == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_loop_gain_sign():
    assert model.loop_gain(10.0, -20.0, 0.5) == pytest.approx(100.0)


def test_noise_flat_known():
    # A G = -1e6 and beta 5/6 give a closed-loop gain of 1.2 (to 1e-6);
    # 300 and 400 nV add to 500 nV, so 600 nV/sqrt(Hz) at vout and
    # 600 nV x sqrt(99 990 Hz) = 189.73 uV from 10 Hz to 100 kHz
    frequency = np.logspace(1, 5, 41)
    ones = np.ones_like(frequency)
    density = model.output_noise_density(1000 * ones, -1000 * ones,
                                         5 / 6 * ones, 300e-9 * ones,
                                         400e-9 * ones)
    assert density == pytest.approx(600e-9 * ones, rel=1e-5)
    assert model.integrated_noise(frequency, density) \
        == pytest.approx(189.73e-6, rel=1e-4)


def test_noise_falls_with_loop_gain():
    # past the crossover A G -> 0 and the output no longer sees the inputs
    density = model.output_noise_density([1e-3], [-1.0], [5 / 6], [1e-6], [1e-6])
    assert density[0] == pytest.approx(np.sqrt(2) * 1e-9, rel=1e-2)


# ------------------------------------------------------------------------------
# Bad parameters
# ------------------------------------------------------------------------------

def test_rejects_non_inverting_stage():
    with pytest.raises(ModelError):
        model.output_stage(100.0, 2.1, 0.98, 25e6)


def test_rejects_bad_output_impedance():
    with pytest.raises(ModelError):
        model.output_stage(-100.0, 2.1, 0.98, -25e6)


@pytest.mark.parametrize("beta", [0.0, 1.2, -0.5, float("nan")])
def test_rejects_bad_divider(beta):
    with pytest.raises(ModelError):
        model.divider_error(beta)


def test_rejects_nan_parameter():
    with pytest.raises(ModelError):
        model.output_voltage(0.5, float("nan"), 0.0)


def test_rejects_short_band():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(ModelError):
        model.integrated_noise(frequency, np.ones_like(frequency))


def test_rejects_unordered_supplies():
    with pytest.raises(ModelError):
        model.line_change([1.32, 1.08], [1e-3, 1e-3])


def test_rejects_mismatched_noise():
    with pytest.raises(ModelError):
        model.integrated_noise(np.logspace(1, 5, 41), np.ones(40))


# ------------------------------------------------------------------------------
# Block results from the command bench's decks
# ------------------------------------------------------------------------------

def test_reads_open_loop_case():
    point = model_bench.read_open_loop(CASES / "open_low", 100e-9)
    first = {}
    for name in ("ratios", "supply", "zout"):
        path = CASES / "open_low" / f"model_{name}.txt"
        header = path.read_text().split("\n")[0].split()
        values = [float(x) for x in path.read_text().split("\n")[1].split()]
        first.update(zip(header, values))
    assert point.amp.real == pytest.approx(first["amp_re"], rel=1e-12)
    assert point.stage_gain.real == pytest.approx(first["stage_re"], rel=1e-12)
    assert point.coupling.real == pytest.approx(first["coupling_re"], rel=1e-12)

    # gm2 = -G / Zo, by hand from the same row
    stage = point.output_stage()
    assert stage.gm2 == pytest.approx(-first["stage_re"] / first["zout_re"],
                                      rel=1e-9)
    assert point.frequency[0] == pytest.approx(10.0)
    assert point.frequency[-1] == pytest.approx(1e5)


def corrupt(tmp_path, name, edit):
    folder = tmp_path / "open_low"
    shutil.copytree(CASES / "open_low", folder)
    path = folder / name
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    return folder


def replace_line(number, text):
    def edit(content):
        lines = content.split("\n")
        lines[number] = text
        return "\n".join(lines)
    return edit


@pytest.mark.parametrize("name, edit", [
    ("model_ratios.txt", None),
    ("model_noise.txt", None),
    ("model_op.txt", lambda text: ""),
    ("model_ratios.txt", lambda text: "\n".join(text.split("\n")[:1])),
    ("model_noise.txt", replace_line(5, " 2.0e+01 nan 1.0e-06")),
    ("model_supply.txt", replace_line(1, " 1.0e-03 0.98 0.0 1.98")),
    ("model_zout.txt", replace_line(0, " frequency zout_re zout_im")),
    ("model_noise.txt", lambda text: "\n".join(text.split("\n")[:20])),
])
def test_rejects_garbled_block_results(tmp_path, name, edit):
    folder = corrupt(tmp_path, name, edit)
    with pytest.raises(MeasureError):
        model_bench.read_open_loop(folder, 100e-9)


def test_rejects_loop_not_held(tmp_path):
    def unheld(text):
        lines = text.split("\n")
        fields = lines[1].split()
        fields[-1] = "1.0e-02"
        lines[1] = " ".join(fields)
        return "\n".join(lines)
    folder = corrupt(tmp_path, "model_supply.txt", unheld)
    with pytest.raises(MeasureError, match="not held"):
        model_bench.read_open_loop(folder, 100e-9)


def test_rejects_loop_that_does_not_regulate(tmp_path):
    def flat_stage(text):
        lines = text.split("\n")
        header = lines[0].split()
        for number in range(1, len(lines)):
            fields = lines[number].split()
            if fields:
                fields[header.index("stage_re")] = "-1.0e-04"
                lines[number] = " ".join(fields)
        return "\n".join(lines)
    folder = corrupt(tmp_path, "model_ratios.txt", flat_stage)
    with pytest.raises(MeasureError, match="regulating"):
        model_bench.read_open_loop(folder, 100e-9)


def test_reads_node_table(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" v-sweep fb n.x1.m#GP vsup#branch vout v-sweep\n"
                    " 1.08 0.4996 0.1 -1e-07 0.5995 1.08\n"
                    " 1.20 0.4997 0.1 -1e-07 0.5996 1.20\n")
    rows = model_bench.read_nodes(path)
    assert [supply for supply, _ in rows] == [1.08, 1.20]
    assert rows[1][1] == {"fb": 0.4997, "vout": 0.5996}


@pytest.mark.parametrize("content", [
    "",
    " fb vout\n",
    " fb vout\n 0.5 0.6 0.7\n",
    " fb vout\n 0.5 nan\n",
    " fb vout\n 0.5 x\n",
    " vout\n 0.6\n",
])
def test_rejects_garbled_node_table(tmp_path, content):
    path = tmp_path / "nodes.txt"
    path.write_text(content)
    with pytest.raises(MeasureError):
        model_bench.read_nodes(path)
