import math

import numpy as np
import pytest

from rosense import settle

CLOCKS = 320
WINDOW_START = 130
TOLERANCE = {"ib1": 0.2e-6, "cm1": 2e-3, "cm2": 2e-3}


def settled_run():
    clocks = np.arange(CLOCKS)
    ripple = np.where(clocks % 2 == 0, 1.0, -1.0)
    return {
        "ib1": 20e-6 * (1 - np.exp(-clocks / 8)) + 0.02e-6 * ripple,
        "cm1": 0.6 + 0.5e-3 * ripple,
        "cm2": 0.6 - 0.5 * np.exp(-clocks / 6) + 0.3e-3 * ripple,
    }


def test_settled_run_passes():
    spread = settle.check(settled_run(), WINDOW_START, TOLERANCE)
    assert set(spread) == set(TOLERANCE)
    assert spread["cm1"] == pytest.approx(1e-3, rel=1e-6)
    assert spread["cm2"] == pytest.approx(0.6e-3, rel=1e-3)
    assert spread["ib1"] < TOLERANCE["ib1"]


@pytest.mark.parametrize("name, ramp", [("ib1", 0.05e-6), ("cm1", 1e-3), ("cm2", -1e-3)])
def test_ramp_into_window_is_refused(name, ramp):
    samples = settled_run()
    samples[name] = samples[name] + ramp * np.maximum(0, np.arange(CLOCKS) - 100)
    with pytest.raises(settle.Unsettled, match=name):
        settle.check(samples, WINDOW_START, TOLERANCE)


def test_slow_start_is_refused_but_later_window_passes():
    samples = settled_run()
    samples["ib1"] = 20e-6 * (1 - np.exp(-np.arange(CLOCKS) / 30))
    with pytest.raises(settle.Unsettled, match="ib1"):
        settle.check(samples, 64, TOLERANCE)
    settle.check(samples, 300, TOLERANCE)


def test_only_lookback_counts():
    samples = settled_run()
    samples["cm1"][WINDOW_START - 17] = 0.9
    settle.check(samples, WINDOW_START, TOLERANCE)
    samples["cm1"][WINDOW_START - 16] = 0.9
    with pytest.raises(settle.Unsettled, match="cm1"):
        settle.check(samples, WINDOW_START, TOLERANCE)
    settle.check(samples, WINDOW_START, TOLERANCE, lookback=8)


def test_missing_signal():
    samples = settled_run()
    del samples["cm2"]
    with pytest.raises(settle.Unsettled, match="cm2"):
        settle.check(samples, WINDOW_START, TOLERANCE)


def test_signal_without_tolerance():
    samples = settled_run()
    samples["vcmi"] = np.full(CLOCKS, 0.24)
    with pytest.raises(settle.Unsettled, match="vcmi"):
        settle.check(samples, WINDOW_START, TOLERANCE)


def test_nan():
    samples = settled_run()
    samples["cm1"][10] = math.nan
    with pytest.raises(settle.Unsettled, match="cm1"):
        settle.check(samples, WINDOW_START, TOLERANCE)


def test_too_few_samples():
    samples = settled_run()
    samples["ib1"] = samples["ib1"][:WINDOW_START - 1]
    with pytest.raises(settle.Unsettled, match="ib1"):
        settle.check(samples, WINDOW_START, TOLERANCE)


def test_window_before_lookback():
    with pytest.raises(settle.Unsettled):
        settle.check(settled_run(), 15, TOLERANCE)


def test_nothing_to_check():
    with pytest.raises(settle.Unsettled):
        settle.check({}, WINDOW_START, {})
