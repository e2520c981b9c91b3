import numpy as np
import pytest

from rosense import edges
from rosense.spice import SimulationError, read_table
from pathlib import Path

CASES = Path(__file__).parent / "cases"
PERIOD = 325.52e-9
VDD = 1.2


def square(time, delay):
    """A clock-like node that rises delay after each rising clock edge and falls delay after each falling one."""
    phase = np.mod(time - delay, PERIOD)
    return np.where(phase < PERIOD / 2, VDD, 0.0)


def table(delays):
    time = np.arange(0, 12 * PERIOD, 0.1e-9)
    result = {"time": time, "v(clk)": square(time, 0.0), "v(vdd)": np.full_like(time, VDD)}
    for name, delay in delays.items():
        result[name] = square(time, delay)
    return result


def test_known_delay():
    latest = edges.latest_edges(table({"a": 37e-9}))
    assert latest["a"] == pytest.approx(37e-9, abs=0.2e-9)


def test_worst_in_both_orders():
    for delays in ({"a": 10e-9, "b": 45e-9}, {"a": 45e-9, "b": 10e-9}):
        latest = edges.latest_edges(table(delays))
        worst = max(latest, key=latest.get)
        assert delays[worst] == 45e-9
        assert latest[worst] == pytest.approx(45e-9, abs=0.2e-9)


def test_edge_after_falling_clock_counts_from_it():
    # a node that falls 60 ns after the falling clock edge, far from the rising one
    time = np.arange(0, 12 * PERIOD, 0.1e-9)
    data = table({})
    phase = np.mod(time, PERIOD)
    data["late"] = np.where((phase > 20e-9) & (phase < PERIOD / 2 + 60e-9), VDD, 0.0)
    assert edges.latest_edges(data)["late"] == pytest.approx(60e-9, abs=0.2e-9)


def test_quiet_nodes_fail():
    data = table({})
    data["flat"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError):
        edges.latest_edges(data)


def test_too_few_clock_edges_fail():
    data = table({"a": 5e-9})
    data["v(clk)"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError):
        edges.latest_edges(data)


def test_missing_and_garbled_tables_fail():
    with pytest.raises(SimulationError):
        read_table(CASES / "edges_missing.txt", edges.VECTORS)
    with pytest.raises(SimulationError):
        read_table(CASES / "edges_garbled.txt", edges.VECTORS)
