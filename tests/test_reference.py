import numpy as np
import pytest

from rosense import reference
from rosense.spice import SimulationError

VDD = 1.2
PERIOD = 10.0
REPEAT = 0.245e-12
TOGGLE = 0.145e-12


def bitstream(count, seed=3):
    return np.random.default_rng(seed).integers(0, 2, count)


def waveform(bits, repeat=REPEAT, toggle=TOGGLE):
    """clk rising at 0 and falling at 5 in each clock, bs settling at 1.5, and the
    reference delivering its charge in a trapezoidal pulse from 1.9 to 4.1."""
    time, clk, bs, current = [], [], [], []
    previous = bits[0]
    for k, bit in enumerate(bits):
        start = k * PERIOD
        charge = toggle if bit != previous else repeat
        for offset, c, b, i in [(0.0, 0, previous, 0), (0.5, 1, previous, 0), (1.0, 1, previous, 0),
                                (1.5, 1, bit, 0), (1.9, 1, bit, 0), (2.1, 1, bit, -charge / 2),
                                (3.9, 1, bit, -charge / 2), (4.1, 1, bit, 0), (5.0, 1, bit, 0),
                                (5.5, 0, bit, 0), (9.5, 0, bit, 0)]:
            time.append(start + offset)
            clk.append(c * VDD)
            bs.append(b * VDD)
            current.append(i)
        previous = bit
    return {"time": np.array(time), "v(clk)": np.array(clk), "v(bs)": np.array(bs), "i(vref)": np.array(current)}


def test_known_answer():
    result = reference.pattern(waveform(bitstream(64)), 12.0, VDD)
    assert result.toggle == pytest.approx(TOGGLE, rel=1e-3)
    assert result.repeat == pytest.approx(REPEAT, rel=1e-3)
    assert result.percent == pytest.approx(100 * 0.1 / 0.195, rel=1e-3)
    assert result.clocks == 61


def test_equal_charges_read_zero():
    result = reference.pattern(waveform(bitstream(64), toggle=REPEAT), 12.0, VDD)
    assert result.percent == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("repeat, toggle", [(REPEAT, TOGGLE), (TOGGLE, REPEAT)])
def test_both_signs(repeat, toggle):
    result = reference.pattern(waveform(bitstream(64), repeat, toggle), 12.0, VDD)
    assert result.toggle == pytest.approx(toggle, rel=1e-3)
    assert result.repeat == pytest.approx(repeat, rel=1e-3)
    assert result.percent == pytest.approx(100 * 0.1 / 0.195, rel=1e-3)


def test_window_start():
    bits = np.concatenate([np.tile([0, 1], 20), np.zeros(40, dtype=int), np.tile([1, 0], 20)])
    table = waveform(bits, repeat=REPEAT, toggle=TOGGLE)
    table["i(vref)"][table["time"] < 40 * PERIOD] *= 3
    result = reference.pattern(table, 39.5 * PERIOD, VDD)
    assert result.clocks == 79
    assert result.toggle == pytest.approx(TOGGLE, rel=1e-3)


def test_too_few_clocks():
    with pytest.raises(reference.Undefined):
        reference.pattern(waveform(bitstream(64)), 60 * PERIOD - 1, VDD)


def test_one_clock():
    with pytest.raises(SimulationError):
        reference.pattern(waveform(bitstream(64)), 63 * PERIOD - 1, VDD)


@pytest.mark.parametrize("bits", [np.ones(64, dtype=int), np.tile([0, 1], 32)])
def test_one_kind_of_clock(bits):
    with pytest.raises(reference.Undefined):
        reference.pattern(waveform(bits), 12.0, VDD)


@pytest.mark.parametrize("column", ["time", "v(clk)", "v(bs)", "i(vref)"])
def test_missing_column(column):
    table = waveform(bitstream(64))
    del table[column]
    with pytest.raises(SimulationError):
        reference.pattern(table, 12.0, VDD)


def test_non_finite_current():
    table = waveform(bitstream(64))
    table["i(vref)"][300] = np.nan
    with pytest.raises(SimulationError):
        reference.pattern(table, 12.0, VDD)


def test_undecided_bit():
    table = waveform(bitstream(64))
    table["v(bs)"][(table["time"] > 20 * PERIOD + 1.5) & (table["time"] < 21 * PERIOD)] = VDD / 2
    with pytest.raises(SimulationError):
        reference.pattern(table, 12.0, VDD)


def test_missing_clock():
    table = waveform(bitstream(64))
    table["v(clk)"][(table["time"] >= 30 * PERIOD + 5) & (table["time"] <= 31 * PERIOD + 0.5)] = VDD
    with pytest.raises(SimulationError):
        reference.pattern(table, 12.0, VDD)


def test_no_bit_before_the_first_clock():
    with pytest.raises(SimulationError):
        reference.pattern(waveform(bitstream(64)), 0.0, VDD)
