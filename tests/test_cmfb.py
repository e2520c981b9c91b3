import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rosense import cmfb
from rosense.spice import SimulationError, read_figures

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PERIOD = 325.52e-9
CLOCKS = 40


def steady(cm1, cm2, swing, clocks=CLOCKS):
    """One case's samples, with a constant common-mode error in each phase."""
    return {"cm_phase1": np.full(clocks, cm1), "cm_phase2": np.full(clocks, cm2),
            "side_phase1": np.full(clocks, swing), "side_phase2": np.full(clocks, swing)}


# ONE CASE

def test_case_error_known():
    error, swing = cmfb.case_error(steady(4e-3, 4e-3, 0.119), 0.12)
    assert error == pytest.approx(4e-3)
    assert swing == pytest.approx(0.119)


@pytest.mark.parametrize("cm1, cm2, expected", [
    (2e-3, -6e-3, -6e-3), (-6e-3, 2e-3, -6e-3), (6e-3, -2e-3, 6e-3), (-2e-3, 6e-3, 6e-3)])
def test_case_error_takes_larger_phase_with_its_sign(cm1, cm2, expected):
    error, _ = cmfb.case_error(steady(cm1, cm2, -0.23), -0.23)
    assert error == pytest.approx(expected)


def test_case_error_averages_the_window_only():
    samples = steady(0.0, 0.0, 0.12)
    samples["cm_phase2"][:CLOCKS - cmfb.WINDOW - 16] = 0.1
    samples["cm_phase2"][-cmfb.WINDOW:] = np.linspace(-3e-3, -5e-3, cmfb.WINDOW)
    error, _ = cmfb.case_error(samples, 0.12)
    assert error == pytest.approx(-4e-3)


def test_case_error_refuses_moving_common_mode():
    samples = steady(-20e-3, -20e-3, 0.12)
    samples["cm_phase1"][-cmfb.WINDOW - 8] = -22e-3
    with pytest.raises(SimulationError, match="unsettled"):
        cmfb.case_error(samples, 0.12)


@pytest.mark.parametrize("swing, nominal", [(0.06, 0.12), (-0.12, 0.12), (0.12, -0.12), (0.2, 0.23)])
def test_case_error_refuses_wrong_swing(swing, nominal):
    with pytest.raises(SimulationError, match="per side"):
        cmfb.case_error(steady(1e-3, 1e-3, swing), nominal)


def test_case_error_refuses_short_run():
    with pytest.raises(SimulationError):
        cmfb.case_error(steady(1e-3, 1e-3, 0.12, clocks=cmfb.WINDOW + 4), 0.12)


def test_case_error_refuses_unequal_phases():
    samples = steady(1e-3, 1e-3, 0.12)
    samples["cm_phase1"] = samples["cm_phase1"][1:]
    with pytest.raises(SimulationError, match="unequal"):
        cmfb.case_error(samples, 0.12)


# WORST CASE

def test_worst_both_orders():
    assert cmfb.worst({"ota1_p230": -8e-3, "ota2_p230": 5e-3}) == ("ota1_p230", -8e-3)
    assert cmfb.worst({"ota2_p230": 5e-3, "ota1_p230": -8e-3}) == ("ota1_p230", -8e-3)
    assert cmfb.worst({"ota1_p230": 8e-3, "ota2_p230": -5e-3}) == ("ota1_p230", 8e-3)
    assert cmfb.worst({"ota2_p230": -5e-3, "ota1_p230": 8e-3}) == ("ota1_p230", 8e-3)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_worst_refuses_non_finite(bad):
    with pytest.raises(ValueError):
        cmfb.worst({"ota1_p120": 1e-3, "ota2_p120": bad})


def test_worst_refuses_empty():
    with pytest.raises(ValueError):
        cmfb.worst({})


# COMMAND

def write_table(path, errors, swings, clocks=CLOCKS):
    """The deck's wrdata file, with each case's common mode and swing constant."""
    rows = []
    for clock in range(clocks):
        # strobes high early in each phase, low late in it
        for fraction, late1, late2 in ((0.1, 1, 0), (0.45, 0, 0), (0.6, 0, 1), (0.95, 0, 0)):
            values = [late1, late2]
            for case in cmfb.CASES:
                values += [errors[case], swings[case]]
            stamp = (clock + fraction) * PERIOD
            rows.append("".join(f" {stamp:.15e} {value:.15e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def run_cli(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "rosense.cmfb"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def known_cases():
    errors = {case: 1e-3 * (number + 1) * (-1) ** number for number, case in enumerate(cmfb.CASES)}
    swings = {case: 0.99 * nominal for case, nominal in cmfb.CASES.items()}
    return errors, swings


def test_cli_known(tmp_path):
    errors, swings = known_cases()
    write_table(tmp_path / cmfb.TABLE, errors, swings)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    for case in cmfb.CASES:
        assert figures[f"cm_error_{case}_mv"] == pytest.approx(1e3 * errors[case])
        assert figures[f"swing_{case}_mv"] == pytest.approx(1e3 * swings[case])
    # the last case, ota2_n230, has -8 mV
    assert errors["ota2_n230"] == pytest.approx(-8e-3)
    assert figures["cm_error_mv"] == pytest.approx(8.0)


def test_cli_known_reversed(tmp_path):
    errors, swings = known_cases()
    errors = dict(zip(errors, reversed(list(errors.values()))))
    write_table(tmp_path / cmfb.TABLE, errors, swings)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["cm_error_ota1_p120_mv"] == pytest.approx(-8.0)
    assert figures["cm_error_mv"] == pytest.approx(8.0)


def test_cli_refuses_one_bad_case(tmp_path):
    errors, swings = known_cases()
    swings["ota2_p120"] = 0.0
    write_table(tmp_path / cmfb.TABLE, errors, swings)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "ota2_p120" in result.stderr
    assert result.stdout == ""


def test_cli_missing_table(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert cmfb.TABLE in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case, reason", [("cmfb_garbled", "non-numeric"), ("cmfb_truncated", "columns")])
def test_cli_damaged_table(tmp_path, case, reason):
    shutil.copy(CASES / case / cmfb.TABLE, tmp_path / cmfb.TABLE)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert result.stdout == ""
