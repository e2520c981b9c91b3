import math
import subprocess
import sys
from pathlib import Path

import pytest

from rosense import offset
from rosense.spice import SimulationError, read_figures

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
KNOWN_SIGMA_UV = 1.5 * math.sqrt((2 * 100 ** 2 + 2 * 300 ** 2) / 3)


def sample(offset_uv, change_0c=0.0, change_100c=0.0, factor=1.5):
    return {"offset_27c_uv": offset_uv, "change_0c_uv": change_0c, "change_100c_uv": change_100c,
            "referral_factor": factor}


# SUMMARY

def test_summary_known():
    result = offset.summary([sample(100, -5, 10), sample(-100, 30, -50), sample(300, -31, 40), sample(-300, 2, 20)])
    assert result["samples"] == 4
    assert result["offset_mean_uv"] == pytest.approx(0, abs=1e-9)
    assert result["offset_sigma_uv"] == pytest.approx(KNOWN_SIGMA_UV)
    assert result["offset_3sigma_mv"] == pytest.approx(3e-3 * KNOWN_SIGMA_UV)
    assert result["ota1_sigma_uv"] == pytest.approx(KNOWN_SIGMA_UV / 1.5)
    assert result["change_100c_uv"] == pytest.approx(-75)
    assert result["change_100c_sample"] == 2
    assert result["change_0c_uv"] == pytest.approx(-46.5)
    assert result["change_0c_sample"] == 3


def test_summary_doubles_with_spread():
    narrow = offset.summary([sample(100), sample(-100), sample(50)])
    wide = offset.summary([sample(200), sample(-200), sample(100)])
    assert wide["offset_3sigma_mv"] == pytest.approx(2 * narrow["offset_3sigma_mv"])


def test_summary_bound_keeps_the_mean_with_its_sign():
    shifted = offset.summary([sample(-1000), sample(-1100), sample(-900)])
    assert shifted["offset_mean_uv"] == pytest.approx(-1500)
    assert shifted["offset_bound_mv"] == pytest.approx(1.5 + 3e-3 * 150)


@pytest.mark.parametrize("changes, expected", [
    ([10.0, -40.0], (1, -40.0)), ([-40.0, 10.0], (0, -40.0)),
    ([40.0, -10.0], (0, 40.0)), ([-10.0, 40.0], (1, 40.0))])
def test_largest_both_orders_and_signs(changes, expected):
    assert offset.largest(changes) == expected


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_largest_refuses_non_finite(bad):
    with pytest.raises(ValueError):
        offset.largest([1.0, bad])


def test_largest_refuses_empty():
    with pytest.raises(ValueError):
        offset.largest([])


# SAMPLE RUNS

def test_read_samples_known():
    samples = offset.read_samples(CASES / "ota1_offset_known", 4)
    assert [entry["offset_27c_uv"] for entry in samples] == [100, -100, 300, -300]
    assert all(entry["referral_factor"] == 1.5 for entry in samples)


@pytest.mark.parametrize("case, count, message", [
    ("ota1_offset_garbled", 4, "no number"),
    ("ota1_offset_no_factor", 4, "referral_factor"),
    ("ota1_offset_short", 4, "3 sample runs"),
    ("ota1_offset_known", 30, "4 sample runs"),
    ("ota1_offset_absent", 4, "0 sample runs"),
    ("ota1_offset_known", 1, "no spread"),
])
def test_read_samples_refuses(case, count, message):
    with pytest.raises(SimulationError, match=message):
        offset.read_samples(CASES / case, count)


# COMMAND LINE

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "rosense.offset", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_known():
    result = run_cli(str(CASES / "ota1_offset_known"), "4")
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["offset_3sigma_mv"] == pytest.approx(3e-3 * KNOWN_SIGMA_UV, rel=1e-5)
    assert figures["change_100c_uv"] == pytest.approx(-75)


@pytest.mark.parametrize("arguments", [
    [str(CASES / "ota1_offset_garbled"), "4"], [str(CASES / "ota1_offset_known"), "four"],
    [str(CASES / "ota1_offset_known")]])
def test_cli_refuses(arguments):
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
