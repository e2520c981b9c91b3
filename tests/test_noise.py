import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rosense import noise
from rosense.spice import SimulationError, read_figures

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FREQUENCY = 10 ** (np.arange(0, 161) / 20)
WHITE = 1e-16
FLICKER = 2e-12
LEAKAGE = 1e-9
BAND = math.log(24e3 / 11.7)


def spectrum(white=WHITE, flicker=FLICKER, leakage=LEAKAGE):
    """Input-referred density with the bench's leakage roll-off below 20 Hz and poles above 30 MHz."""
    power = white + flicker / FREQUENCY + leakage / (FREQUENCY ** 2 + 400)
    return np.sqrt(power * (1 + (FREQUENCY / 30e6) ** 2))


# FIT

def test_fit_known():
    white, flicker, leakage, error = noise.fit(FREQUENCY, spectrum())
    assert white == pytest.approx(WHITE, rel=0.01)
    assert flicker == pytest.approx(FLICKER, rel=0.01)
    assert leakage == pytest.approx(LEAKAGE, rel=0.05)
    assert error < 0.01


def test_figures_known():
    result = noise.figures(FREQUENCY, spectrum(), 1.5)
    assert result["white_nv"] == pytest.approx(15.0, rel=0.01)
    assert result["corner_hz"] == pytest.approx(20e3, rel=0.02)
    assert result["flicker_uv"] == pytest.approx(1.5e6 * math.sqrt(FLICKER * BAND), rel=0.01)
    assert result["flicker_input_uv"] == pytest.approx(1e6 * math.sqrt(FLICKER * BAND), rel=0.01)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_flicker_follows_its_part_alone(scale):
    base = noise.figures(FREQUENCY, spectrum(), 1.5)
    scaled = noise.figures(FREQUENCY, spectrum(flicker=scale * FLICKER), 1.5)
    assert scaled["flicker_uv"] / base["flicker_uv"] == pytest.approx(math.sqrt(scale), rel=0.01)
    assert scaled["white_nv"] == pytest.approx(base["white_nv"], rel=0.01)
    assert scaled["corner_hz"] / base["corner_hz"] == pytest.approx(scale, rel=0.02)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_white_follows_its_part_alone(scale):
    base = noise.figures(FREQUENCY, spectrum(), 1.5)
    scaled = noise.figures(FREQUENCY, spectrum(white=scale * WHITE), 1.5)
    assert scaled["white_nv"] / base["white_nv"] == pytest.approx(math.sqrt(scale), rel=0.01)
    assert scaled["flicker_uv"] == pytest.approx(base["flicker_uv"], rel=0.01)


def test_leakage_is_left_out():
    quiet = noise.figures(FREQUENCY, spectrum(leakage=LEAKAGE / 100), 1.5)
    loud = noise.figures(FREQUENCY, spectrum(leakage=LEAKAGE * 4), 1.5)
    assert loud["flicker_uv"] == pytest.approx(quiet["flicker_uv"], rel=0.02)


def test_factor_scales_referred_figures():
    one = noise.figures(FREQUENCY, spectrum(), 1.0)
    two = noise.figures(FREQUENCY, spectrum(), 2.0)
    assert two["flicker_uv"] == pytest.approx(2 * one["flicker_uv"])
    assert two["white_nv"] == pytest.approx(2 * one["white_nv"])
    assert two["flicker_input_uv"] == pytest.approx(one["flicker_input_uv"])


@pytest.mark.parametrize("factor", [0.0, -1.47, 0.5, 30.0, math.nan])
def test_refuses_wrong_factor(factor):
    with pytest.raises(SimulationError):
        noise.figures(FREQUENCY, spectrum(), factor)


def test_refuses_spectrum_off_the_model():
    density = spectrum()
    density[(FREQUENCY > 1e4) & (FREQUENCY < 3e4)] *= 1.5
    with pytest.raises(SimulationError, match="misses"):
        noise.fit(FREQUENCY, density)


def test_refuses_white_only():
    with pytest.raises(SimulationError, match="positive"):
        noise.fit(FREQUENCY, np.full_like(FREQUENCY, 1e-8) * (1 - 1e-3 / FREQUENCY))


def test_refuses_short_spectrum():
    inside = FREQUENCY < 1e5
    with pytest.raises(SimulationError):
        noise.fit(FREQUENCY[inside], spectrum()[inside])


def test_refuses_zero_density():
    density = spectrum()
    density[100] = 0
    with pytest.raises(SimulationError, match="zero"):
        noise.fit(FREQUENCY, density)


# COMMAND LINE

def run_cli(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "rosense.noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_cli_known():
    result = run_cli(CASES / "ota1_noise_known")
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["white_nv"] == pytest.approx(15.0, rel=0.01)
    assert figures["corner_hz"] == pytest.approx(20e3, rel=0.02)
    assert figures["flicker_uv"] == pytest.approx(1.5e6 * math.sqrt(FLICKER * BAND), rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("ota1_noise_no_factor", "referral_factor"),
    ("ota1_noise_garbled", "non-numeric"),
    ("ota1_noise_truncated", "span"),
    ("ota1_noise_absent", "cannot read"),
])
def test_cli_refuses(case, message):
    result = run_cli(CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_refuses_missing_table(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "ota1_noise_known" / "run.log").read_text())
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
