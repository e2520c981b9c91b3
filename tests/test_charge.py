import numpy as np
import pytest

from rosense import charge, modulator

GAIN = 0.998
REFERENCE = 0.0786
LEAK = -0.002
CONSTANT = 30e-6


def run(gain=GAIN, reference=REFERENCE, leak=LEAK, constant=CONSTANT, noise=0.0):
    vin, d = charge.schedule()
    vin = np.array(vin)
    y = 2.0 * np.array(d) - 1.0
    v1 = np.zeros(len(vin) + 1)
    jitter = np.random.default_rng(3).normal(0.0, noise, len(vin)) if noise else np.zeros(len(vin))
    for clock in range(len(vin)):
        v1[clock + 1] = v1[clock] + gain * vin[clock] - reference * y[clock] + leak * v1[clock] + constant + jitter[clock]
    return charge.Steps(vin=vin, y=y, v1=v1)


def test_known_transfer():
    result = charge.fit(run())
    assert result.gain == pytest.approx(GAIN, rel=1e-9)
    assert result.reference == pytest.approx(REFERENCE, rel=1e-9)
    assert result.leak == pytest.approx(LEAK, abs=1e-9)
    assert result.full_scale == pytest.approx(REFERENCE / GAIN, rel=1e-9)
    assert result.offset == pytest.approx(-CONSTANT / GAIN, rel=1e-6)


@pytest.mark.parametrize("constant", [-40e-6, 40e-6])
def test_offset_of_both_signs(constant):
    assert charge.fit(run(constant=constant)).offset == pytest.approx(-constant / GAIN, rel=1e-6)


def test_full_scale_is_reference_over_gain():
    assert charge.fit(run(gain=0.99)).full_scale == pytest.approx(REFERENCE / 0.99, rel=1e-9)
    assert charge.fit(run(reference=0.081)).full_scale == pytest.approx(0.081 / GAIN, rel=1e-9)


def test_small_noise_is_averaged():
    result = charge.fit(run(noise=20e-6))
    assert result.full_scale == pytest.approx(REFERENCE / GAIN, rel=1e-3)


def test_unexplained_steps_fail():
    with pytest.raises(charge.ChargeError):
        charge.fit(run(noise=1e-3))


@pytest.mark.parametrize("reference", [-REFERENCE, 0.0])
def test_reversed_or_missing_reference_fails(reference):
    with pytest.raises(charge.ChargeError):
        charge.fit(run(reference=reference))


def test_runaway_v1_fails():
    with pytest.raises(charge.ChargeError):
        charge.fit(run(reference=0.5 * REFERENCE))


def test_garbled_steps_fail():
    good = run()
    with pytest.raises(charge.ChargeError):
        charge.fit(charge.Steps(vin=good.vin, y=good.y, v1=good.v1[:-2]))
    nan = good.v1.copy()
    nan[80] = np.nan
    with pytest.raises(charge.ChargeError):
        charge.fit(charge.Steps(vin=good.vin, y=good.y, v1=nan))
    half = good.y.copy()
    half[90] = 0.5
    with pytest.raises(charge.ChargeError):
        charge.fit(charge.Steps(vin=good.vin, y=half, v1=good.v1))


def table(v1, bias_drift=0.0):
    """A waveform holding each clock's v1 from its strobe on, the bias drifting as given per clock."""
    points = modulator.RAMP + np.arange(len(v1)) * modulator.PERIOD + charge.STROBE
    time = np.concatenate([[0.0], np.ravel(np.column_stack([points - 1e-9, points + 1e-9])), [points[-1] + 1e-7]])
    level = np.concatenate([[v1[0]], np.repeat(v1, 2), [v1[-1]]])
    bias = 0.6 + bias_drift * time / modulator.PERIOD
    return {"time": time, "v(v1p)": 0.6 + level / 2, "v(v1n)": 0.6 - level / 2, "v(ib1)": bias}


def test_steps_read_v1_at_each_strobe():
    good = run()
    measured = charge.steps(table(good.v1))
    assert measured.v1 == pytest.approx(good.v1, abs=1e-12)
    assert np.array_equal(measured.y, good.y)


def test_unsettled_bias_fails():
    with pytest.raises(charge.ChargeError):
        charge.steps(table(run().v1, bias_drift=1e-3))


def test_short_run_fails():
    short = table(run().v1)
    keep = short["time"] < short["time"][-1] - 2 * modulator.PERIOD
    with pytest.raises(charge.ChargeError):
        charge.steps({name: values[keep] for name, values in short.items()})
