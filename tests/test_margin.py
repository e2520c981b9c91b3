import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rosense import margin
from rosense.spice import read_figures

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def test_worst_both_orders():
    assert margin.worst({"1": 65.1, "2": 84.3}) == ("1", 65.1)
    assert margin.worst({"1": 84.3, "2": 65.1}) == ("2", 65.1)
    assert margin.worst({"2": 65.1, "1": 84.3}) == ("2", 65.1)


def test_worst_negative_margin():
    assert margin.worst({"1": -5.0, "2": 3.0}) == ("1", -5.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_worst_refuses_non_finite(bad):
    with pytest.raises(ValueError):
        margin.worst({"1": 60.0, "2": bad})


def test_worst_refuses_empty():
    with pytest.raises(ValueError):
        margin.worst({})


def run_cli(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "rosense.margin"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("case, pm, cm_pm, phase", [
    ("ota1_ac_phase1", 65.12345, 71.20554, 1),
    ("ota1_ac_phase2", 62.41973, 69.93302, 2),
])
def test_cli(case, pm, cm_pm, phase):
    result = run_cli(CASES / case)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        f"pm_deg = {pm:.6e}", f"cm_pm_deg = {cm_pm:.6e}", f"pm_worst_phase = {phase}"]
    assert read_figures(result.stdout) == {
        "pm_deg": pytest.approx(pm), "cm_pm_deg": pytest.approx(cm_pm), "pm_worst_phase": phase}


def test_cli_missing_figure():
    result = run_cli(CASES / "ota1_ac_missing")
    assert result.returncode != 0
    assert "cm_pm_phase2_deg" in result.stderr
    assert result.stdout == ""


def test_cli_missing_log(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr


def test_cli_garbled_log(tmp_path):
    shutil.copy(CASES / "ota1_ac_phase1" / "run.log", tmp_path / "run.log")
    with open(tmp_path / "run.log", "a") as log:
        log.write("pm_phase2_deg = 8.4e+0x\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
