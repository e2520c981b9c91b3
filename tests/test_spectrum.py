import math

import numpy as np
import pytest

from rosense import spectrum

COUNT = 4096
SIGNAL_BIN = 85
TONE_BIN = 263


def record(amplitude=1.0, sigma=1e-3, tone=1e-3, offset=0.0, seed=5):
    n = np.arange(COUNT)
    noise = np.random.default_rng(seed).normal(0, sigma, COUNT)
    return (offset + amplitude * np.sin(2 * np.pi * SIGNAL_BIN * n / COUNT + 0.3)
            + tone * np.sin(2 * np.pi * TONE_BIN * n / COUNT) + noise)


def test_known_tone_in_white_noise():
    # 1 V peak against 1 mV rms over the whole band: 0.5 / 1e-6
    result = spectrum.dynamic_range(record(tone=1e-2), SIGNAL_BIN, TONE_BIN, 1, COUNT // 2)
    assert result.dr_db == pytest.approx(10 * math.log10(0.5e6), abs=0.2)
    assert result.signal_power == pytest.approx(0.5, rel=0.01)
    assert result.tone_power == pytest.approx(0.5e-4, rel=0.02)


def test_half_band_halves_the_noise():
    result = spectrum.dynamic_range(record(), SIGNAL_BIN, TONE_BIN, 1, COUNT // 4)
    assert result.dr_db == pytest.approx(10 * math.log10(1e6), abs=0.25)


def test_offset_leaves_the_band():
    clean = spectrum.dynamic_range(record(), SIGNAL_BIN, TONE_BIN, 1, COUNT // 2)
    shifted = spectrum.dynamic_range(record(offset=0.5), SIGNAL_BIN, TONE_BIN, 1, COUNT // 2)
    assert shifted.dr_db == pytest.approx(clean.dr_db, abs=1e-6)


def test_louder_noise_lowers_the_range():
    quiet = spectrum.dynamic_range(record(sigma=1e-3), SIGNAL_BIN, TONE_BIN, 1, COUNT // 2)
    loud = spectrum.dynamic_range(record(sigma=2e-3), SIGNAL_BIN, TONE_BIN, 1, COUNT // 2)
    assert quiet.dr_db - loud.dr_db == pytest.approx(20 * math.log10(2), abs=0.3)


@pytest.mark.parametrize("outputs", [
    np.array([]),
    np.ones(4095),
    np.full(COUNT, np.nan),
    np.ones((64, 64)),
])
def test_garbled_record_fails(outputs):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dynamic_range(outputs, SIGNAL_BIN, TONE_BIN, 1, COUNT // 2)


@pytest.mark.parametrize("signal_bin, tone_bin, first_bin, last_bin", [
    (SIGNAL_BIN, SIGNAL_BIN + 2, 1, COUNT // 2),
    (1, TONE_BIN, 1, COUNT // 2),
    (SIGNAL_BIN, TONE_BIN, 0, COUNT // 2),
    (SIGNAL_BIN, TONE_BIN, 1, COUNT // 2 + 1),
    (SIGNAL_BIN, TONE_BIN, 1, 200),
])
def test_bins_outside_the_band_fail(signal_bin, tone_bin, first_bin, last_bin):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dynamic_range(record(), signal_bin, tone_bin, first_bin, last_bin)


def test_silent_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dynamic_range(np.zeros(COUNT), SIGNAL_BIN, TONE_BIN, 1, COUNT // 2)
