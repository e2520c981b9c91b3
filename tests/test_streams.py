import math
from pathlib import Path

import numpy as np
import pytest

from rosense import model, streams
from rosense.spice import SimulationError

CASES = Path(__file__).parent / "cases"
CLOCK_HZ = 3.072e6


def first_order(dc, tone=0.0, count=4096):
    """First-order delta-sigma bitstream of a DC and a 5 kHz sine, each a fraction of full scale."""
    state = 0.0
    stream = []
    for clock in range(count):
        level = dc + tone * math.sin(2 * math.pi * streams.TONE_HZ * clock / CLOCK_HZ)
        bit = 1 if state >= 0 else 0
        stream.append(bit)
        state += level - (2 * bit - 1)
    return np.array(stream)


@pytest.mark.parametrize("dc, tone", [(0.37, 0.0), (-0.8, 0.0), (0.0, 0.5), (0.1, -0.25)])
def test_fit_reads_a_known_stream(dc, tone):
    measured_dc, measured_tone = streams.fit(first_order(dc, tone), CLOCK_HZ)
    assert measured_dc == pytest.approx(dc, abs=0.005)
    assert measured_tone == pytest.approx(tone, abs=0.005)


def test_check_passes_the_stream_asked_for():
    streams.check("tone", first_order(0.0, 0.5), streams.Stream(0.0, 60, 0.5), CLOCK_HZ)
    streams.check("dc+0.37", first_order(0.37), streams.Stream(0.37, 60), CLOCK_HZ)


@pytest.mark.parametrize("stream", [
    streams.Stream(0.74, 60),          # twice the level
    streams.Stream(-0.37, 60),         # sign swapped
    streams.Stream(0.37, 60, 0.25),    # a tone that is not there
])
def test_check_refuses_another_dc_stream(stream):
    with pytest.raises(SimulationError):
        streams.check("dc+0.37", first_order(0.37), stream, CLOCK_HZ)


@pytest.mark.parametrize("stream", [streams.Stream(0.0, 60, 0.25), streams.Stream(0.0, 60, -0.5),
                                    streams.Stream(0.0, 60, 1.0)])
def test_check_refuses_another_tone(stream):
    with pytest.raises(SimulationError):
        streams.check("tone", first_order(0.0, 0.5), stream, CLOCK_HZ)


@pytest.mark.parametrize("bits", [np.array([0, 1, 2] * 300), np.ones(100, dtype=int), np.ones((10, 64))])
def test_garbled_or_short_bits_fail(bits):
    with pytest.raises(SimulationError):
        streams.fit(bits, CLOCK_HZ)


def test_streams_match_the_bench():
    # the bench plays these names and counts of outputs
    assert list(streams.STREAMS) == ["dc-0.80", "dc-0.50", "dc-0.10", "dc+0.00", "dc+0.05", "dc+0.37",
                                     "dc+0.70", "dc-0.30", "tone", "dc+0.80"]
    assert streams.STREAMS["dc+0.05"] == streams.Stream(0.05, 16)
    assert streams.STREAMS["tone"] == streams.Stream(0.0, 80, 0.5)


def test_write_streams_runs_the_model(tmp_path):
    streams.write_streams(CASES / "dr_run_known" / "model_parameters.txt", tmp_path)
    for name, stream in streams.STREAMS.items():
        text = (tmp_path / f"{name}.txt").read_text()
        assert text.endswith("\n") and set(text.strip()) == {"0", "1"}
        assert len(text.strip()) == stream.outputs * streams.DECIMATION + streams.SPARE_CLOCKS


def test_write_streams_refuses_a_model_that_does_not_follow_its_input(tmp_path):
    with pytest.raises(SimulationError, match="stream dc-0.80 reads"):
        streams.write_streams(CASES / "model_parameters_no_a2.txt", tmp_path)


def test_write_streams_refuses_a_missing_parameter_file(tmp_path):
    assert streams.main(["write", str(tmp_path / "absent.txt"), str(tmp_path / "streams")]) == 1


def test_keep_parameters_adds_the_header(tmp_path):
    source = CASES / "dr_run_known" / "model_parameters.txt"
    target = tmp_path / "parameters.txt"
    assert streams.main(["parameters", str(source.parent), str(target)]) == 0
    first, rest = target.read_text().split("\n", 1)
    assert first == streams.HEADER and "make model-parameters" in first
    assert rest == source.read_text()
    assert model.read_parameters(target) == model.read_parameters(source)


@pytest.mark.parametrize("folder", ["dr_run_garbled", "dr_run_no_table", "dr_run_absent"])
def test_keep_parameters_refuses_a_bad_run(tmp_path, folder):
    target = tmp_path / "parameters.txt"
    assert streams.main(["parameters", str(CASES / folder), str(target)]) == 1
    assert not target.exists()


def test_usage():
    assert streams.main(["write", "only_one"]) == 2
    assert streams.main(["copy", "a", "b"]) == 2
