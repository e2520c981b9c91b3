import math
from pathlib import Path

import numpy as np
import pytest

from rosense import model, sinc3
from rosense.spice import SimulationError

CAPACITORS = {"cs": 6e-12, "cr1": 2.4e-12, "ci1": 6e-12, "c2s": 0.5e-12, "c2r": 0.4e-12, "ci2": 1e-12,
              "other": 0.4e-12}


def sweep(gain=1000.0, offset=20e-6, limit=0.4):
    held = np.linspace(-1.5e-3, 1.5e-3, 601)
    return np.clip(gain * (held - offset), -limit, limit), held


def test_gain_table_gives_offset_and_held_input():
    offset, start, table = model.gain_table(*sweep())
    assert offset == pytest.approx(20e-6, abs=1e-9)
    assert start == pytest.approx(-0.4, abs=2e-3)
    grid = start + model.TABLE_STEP * np.arange(len(table))
    # the ends sit on the clipped corner, within one step of the sweep
    assert table[1:-1] == pytest.approx(grid[1:-1] / 1000, abs=1e-9)


def test_gain_table_of_an_inverting_sweep_reads_the_same():
    output, held = sweep(offset=0.0)
    _, _, rising = model.gain_table(output, held)
    _, _, falling = model.gain_table(-output, held)
    assert falling == pytest.approx(rising, abs=1e-12)


@pytest.mark.parametrize("output, held", [
    (np.zeros(5), np.zeros(5)),
    (np.full(601, np.nan), np.linspace(-1, 1, 601)),
    sweep(limit=0.1),
])
def test_garbled_or_short_sweep_fails(output, held):
    with pytest.raises(SimulationError):
        model.gain_table(output, held)


def test_parameters_of_the_signal_plan():
    values = model.parameters(CAPACITORS, (14e6, 9e6), 1e-16, 1e-12, 0.0, 27.0, 0.1)
    assert values["a1"] == pytest.approx(1.0)
    assert values["full_scale"] == pytest.approx(0.08)
    assert values["referral"] == pytest.approx(8.8 / 6)
    assert values["a2"] == pytest.approx(0.5)
    assert values["b2"] == pytest.approx(0.08)
    # 4 kT (Cs + Cr1) / Cs^2 at 300.15 K, about 62 uV
    assert values["ktc_sigma"] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 8.4e-12) / 6e-12)
    assert values["white_sigma"] == pytest.approx(math.sqrt(1e-16 * math.pi / 2 * 9e6))
    assert values["settle2"] > values["settle1"]


def test_parameters_follow_the_temperature():
    cold = model.parameters(CAPACITORS, (14e6, 9e6), 1e-16, 1e-12, 0.0, 0.0, 0.1)
    hot = model.parameters(CAPACITORS, (14e6, 9e6), 1e-16, 1e-12, 0.0, 100.0, 0.1)
    assert hot["ktc_sigma"] ** 2 / cold["ktc_sigma"] ** 2 == pytest.approx(373.15 / 273.15)


@pytest.mark.parametrize("change", [{"cs": 0.0}, {"ci2": float("nan")}, {"cr1": None}])
def test_missing_capacitor_fails(change):
    capacitors = {name: value for name, value in {**CAPACITORS, **change}.items() if value is not None}
    with pytest.raises(SimulationError):
        model.parameters(capacitors, (14e6, 9e6), 1e-16, 1e-12, 0.0, 27.0, 0.1)


def test_decimate_known_streams():
    assert model.decimate(np.ones(640, dtype=int), 0.08) == pytest.approx(0.08)
    assert model.decimate(np.zeros(640, dtype=int), 0.08) == pytest.approx(-0.08)
    alternating = np.tile([0, 1], 320)
    assert np.max(np.abs(model.decimate(alternating, 0.08))) < 1e-3
    # one output ends on the last bit, as sinc3.decode takes the last 190 of a window
    bits = np.random.default_rng(3).integers(0, 2, 1000)
    assert model.decimate(bits, 0.08)[-1] == pytest.approx(sinc3.decode(bits[-256:], 0.08))


@pytest.mark.parametrize("bits", [np.array([0, 1, 2] * 100), np.ones(100, dtype=int), np.ones((10, 64))])
def test_garbled_bits_fail(bits):
    with pytest.raises(SimulationError):
        model.decimate(bits, 0.08)


@pytest.mark.parametrize("vin", [-0.03, 0.02])
def test_quiet_model_follows_a_dc_input(tmp_path, vin):
    values = model.parameters(CAPACITORS, (14e6, 9e6), 1e-30, 1e-30, 0.0, 27.0, 0.1)
    values["ktc_sigma"] = 0.0
    values["white_sigma"] = 0.0
    output, held = sweep(gain=1e5, offset=0.0)
    offset, start, table = model.gain_table(output, held)
    model.write_parameters(tmp_path / "parameters.txt", values, start, table)
    binary = model.compile_model(tmp_path)
    bits = model.run(binary, tmp_path / "parameters.txt", tmp_path / "bits.txt", 2048, 1, dc=vin)
    outputs = model.decimate(bits, values["full_scale"])
    assert outputs[-1] == pytest.approx(vin, abs=20e-6)


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    (tmp_path / "parameters.txt").write_text("a1 1.0\nnonsense 2.0\n")
    binary = model.compile_model(tmp_path)
    with pytest.raises(SimulationError):
        model.run(binary, tmp_path / "parameters.txt", tmp_path / "bits.txt", 100, 1)


def test_model_and_reader_skip_a_comment_line(tmp_path):
    values = model.parameters(CAPACITORS, (14e6, 9e6), 1e-30, 1e-30, 0.0, 27.0, 0.1)
    values["ktc_sigma"] = 0.0
    values["white_sigma"] = 0.0
    offset, start, table = model.gain_table(*sweep(gain=1e5, offset=0.0))
    model.write_parameters(tmp_path / "plain.txt", values, start, table)
    (tmp_path / "commented.txt").write_text("# made by a test\n" + (tmp_path / "plain.txt").read_text())
    assert model.read_parameters(tmp_path / "commented.txt") == model.read_parameters(tmp_path / "plain.txt")
    binary = model.compile_model(tmp_path)
    plain = model.run(binary, tmp_path / "plain.txt", tmp_path / "plain_bits.txt", 1024, 1, dc=0.02)
    commented = model.run(binary, tmp_path / "commented.txt", tmp_path / "commented_bits.txt", 1024, 1, dc=0.02)
    assert np.array_equal(plain, commented)


def test_reader_refuses_a_value_that_is_not_a_number():
    with pytest.raises(SimulationError):
        model.read_parameters(Path(__file__).parent / "cases" / "model_parameters_not_a_number.txt")


@pytest.mark.parametrize("leak", [-5e-3, 5e-3])
def test_quiet_model_with_a_leak(tmp_path, leak):
    values = model.parameters(CAPACITORS, (14e6, 9e6), 1e-30, 1e-30, 0.0, 27.0, 0.1)
    values.update(ktc_sigma=0.0, white_sigma=0.0, leak=leak)
    offset, start, table = model.gain_table(*sweep(gain=1e5, offset=0.0))
    model.write_parameters(tmp_path / "parameters.txt", values, start, table)
    binary = model.compile_model(tmp_path)
    bits = model.run(binary, tmp_path / "parameters.txt", tmp_path / "bits.txt", 2048, 1, dc=-0.03)
    # v1 holds (b2 / a2) of the mean decision, so the leak balances part of the input
    carried = values["b2"] / values["a2"]
    expected = -0.03 * values["a1"] * values["full_scale"] / (values["a1"] * values["full_scale"] - leak * carried)
    assert model.decimate(bits, values["full_scale"])[-1] == pytest.approx(expected, abs=20e-6)


def test_hold_slope_is_the_inverse_gain():
    offset, start, table = model.gain_table(*sweep(gain=1000.0, offset=0.0))
    assert model.hold_slope(start, table) == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("start, table", [(0.01, np.linspace(0, 1e-3, 100)), (-0.05, -np.linspace(-1e-4, 1e-4, 101)),
                                          (-0.05, np.full(101, np.nan))])
def test_hold_slope_refuses_a_garbled_table(start, table):
    with pytest.raises(SimulationError):
        model.hold_slope(start, table)
