from pathlib import Path

import numpy as np
import pytest

from rosense import sinc3
from rosense.spice import SimulationError, read_table

CASES = Path(__file__).parent / "cases"
FULL_SCALE = 0.08


def first_order(level, count=sinc3.WINDOW):
    """First-order delta-sigma bitstream of a DC input given as a fraction of full scale."""
    state = 0.0
    stream = []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        stream.append(bit)
        state += level - (2 * bit - 1)
    return np.array(stream)


def test_weights():
    weights = sinc3.weights()
    assert len(weights) == sinc3.TAPS == 190
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.allclose(weights, weights[::-1])
    assert np.argmax(weights) in (94, 95)
    assert weights[0] == pytest.approx(1 / 64**3)


@pytest.mark.parametrize("level", [0.3, -0.55])
def test_decode_dc(level):
    value = sinc3.decode(first_order(level), FULL_SCALE)
    assert value == pytest.approx(level * FULL_SCALE, abs=5e-4 * FULL_SCALE)


def test_decode_rails():
    assert sinc3.decode(np.ones(256, dtype=int), FULL_SCALE) == pytest.approx(FULL_SCALE)
    assert sinc3.decode(np.zeros(256, dtype=int), FULL_SCALE) == pytest.approx(-FULL_SCALE)


def test_decode_uses_last_190():
    stream = np.ones(256, dtype=int)
    stream[:66] = 0
    assert sinc3.decode(stream, FULL_SCALE) == pytest.approx(FULL_SCALE)
    stream[66] = 0
    assert sinc3.decode(stream, FULL_SCALE) < FULL_SCALE


@pytest.mark.parametrize("stream", [np.ones(255), np.ones(257), np.ones((2, 128)), []])
def test_decode_wrong_length(stream):
    with pytest.raises(ValueError):
        sinc3.decode(stream, FULL_SCALE)


@pytest.mark.parametrize("bad", [2, -1, 0.5, np.nan])
def test_decode_bad_value(bad):
    stream = np.ones(256)
    stream[100] = bad
    with pytest.raises(ValueError):
        sinc3.decode(stream, FULL_SCALE)


def square_clock(periods, period=10.0, high=1.0):
    """Clock rising at 0..1 and falling at 5..6 in each period, with a ramp signal equal to time."""
    time, level = [], []
    for k in range(periods):
        start = k * period
        time += [start, start + 1, start + 5, start + 6]
        level += [0.0, high, high, 0.0]
    return np.array(time), np.array(level)


def test_clock_samples_falling_edge():
    time, clk = square_clock(4)
    samples = sinc3.clock_samples(time, clk, time, 0.5)
    assert np.allclose(samples, [5.5, 15.5, 25.5, 35.5])


def test_clock_samples_threshold_interpolates():
    time, clk = square_clock(2)
    samples = sinc3.clock_samples(time, clk, 2 * time, 0.25)
    assert np.allclose(samples, [11.5, 31.5])


def test_clock_samples_garbled():
    time, clk = square_clock(2)
    with pytest.raises(SimulationError):
        sinc3.clock_samples(time, clk[:-1], time, 0.5)
    with pytest.raises(SimulationError):
        sinc3.clock_samples(time[::-1], clk, time, 0.5)
    signal = time.copy()
    signal[3] = np.nan
    with pytest.raises(SimulationError):
        sinc3.clock_samples(time, clk, signal, 0.5)


def test_bits_from_ngspice_table():
    table = read_table(CASES / "wrdata_clk_bs.txt", ["clk", "bs"])
    assert list(sinc3.bits(table["time"], table["clk"], table["bs"], 1.2)) == [1, 0]


def test_bits_synthetic():
    time, clk = square_clock(4)
    bs = np.array([1.1, 1.1, 1.1, 1.1, 0.05, 0.05, 0.05, 0.05, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2, 1.2, 1.2])
    assert list(sinc3.bits(time, clk * 1.2, bs, 1.2)) == [1, 0, 0, 1]


def test_bits_undecided():
    time, clk = square_clock(3)
    bs = np.full(len(time), 1.2)
    bs[4:8] = 0.6
    with pytest.raises(SimulationError, match="clock 1"):
        sinc3.bits(time, clk * 1.2, bs, 1.2)


def test_crossings_by_direction():
    time = np.arange(0.0, 10.0)
    signal = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1], dtype=float)
    assert sinc3.crossings(time, signal, 0.5, "rising") == pytest.approx([0.5, 2.5, 4.5, 6.5, 8.5])
    assert sinc3.crossings(time, signal, 0.5, "falling") == pytest.approx([1.5, 3.5, 5.5, 7.5])
    assert len(sinc3.crossings(time, signal, 0.5, "both")) == 9
    with pytest.raises(ValueError):
        sinc3.crossings(time, signal, 0.5, "up")
