import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from rosense import spice
from rosense.spice import SimulationError

CASES = Path(__file__).parent / "cases"

RC_DECK = """rc step
v1 a 0 pulse(0 1 1n 1n 1n 50n 100n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 0.1n 10n
meas tran vb find v(b) at=5n
echo "error_mv = 1.5"
.endc
.end
"""


def test_read_figures_ngspice_log():
    figures = spice.read_figures((CASES / "ota1_ac_phase1" / "run.log").read_text())
    assert figures == {
        "gain_db": pytest.approx(-1.714526e-08),
        "f3db": pytest.approx(1.5878e7),
        "pm_phase1_deg": pytest.approx(65.12345),
        "pm_phase2_deg": pytest.approx(84.30112),
        "cm_pm_phase1_deg": pytest.approx(78.91876),
        "cm_pm_phase2_deg": pytest.approx(71.20554),
    }


def test_read_figures_rules():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "No. of Data Rows : 61\n"
            "code = 5\n"
            "tdelay              =  1.000000e-09 targ=  2.000000e-09 trig=  1.000000e-09\n"
            "code = -7\n")
    assert spice.read_figures(text) == {"code": -7.0, "tdelay": 1e-9}
    assert spice.read_figures("") == {}


@pytest.mark.parametrize("line", [
    "pm_phase1_deg = 6.5e+0x",
    "pm_phase1_deg = failed",
    "pm_phase1_deg = nan",
    "pm_phase1_deg = 65 degrees",
])
def test_read_figures_garbled(line):
    with pytest.raises(SimulationError, match="pm_phase1_deg"):
        spice.read_figures("gain_db = 56.1\n" + line + "\n")


def test_read_table_good():
    table = spice.read_table(CASES / "wrdata_clk_bs.txt", ["clk", "bs"])
    assert set(table) == {"time", "clk", "bs"}
    assert len(table["time"]) == len(table["clk"]) == len(table["bs"]) == 134
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(700e-9)
    row = np.nonzero(np.isclose(table["time"], 173.45e-9, rtol=0, atol=1e-15))[0][0]
    assert table["clk"][row] == pytest.approx(0.36)
    assert table["bs"][row] == pytest.approx(1.2)


@pytest.mark.parametrize("case", ["wrdata_truncated.txt", "wrdata_garbled.txt"])
def test_read_table_damaged(case):
    with pytest.raises(SimulationError):
        spice.read_table(CASES / case, ["clk", "bs"])


def test_read_table_wrong_names():
    with pytest.raises(SimulationError, match="columns"):
        spice.read_table(CASES / "wrdata_clk_bs.txt", ["clk"])
    with pytest.raises(SimulationError, match="columns"):
        spice.read_table(CASES / "wrdata_clk_bs.txt", ["clk", "bs", "vcm"])


def test_read_table_missing_and_empty(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.read_table(tmp_path / "absent.txt", ["clk", "bs"])
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(SimulationError, match="empty"):
        spice.read_table(tmp_path / "empty.txt", ["clk", "bs"])


def test_read_table_time_columns(tmp_path):
    (tmp_path / "skew.txt").write_text("0 0 0 1\n1e-9 0.5 2e-9 1\n")
    with pytest.raises(SimulationError, match="bs"):
        spice.read_table(tmp_path / "skew.txt", ["clk", "bs"])
    (tmp_path / "back.txt").write_text("0 0 0 1\n2e-9 0.5 2e-9 1\n1e-9 0.5 1e-9 1\n")
    with pytest.raises(SimulationError, match="increase"):
        spice.read_table(tmp_path / "back.txt", ["clk", "bs"])
    # a time printed with nine digits, as wrdata does without numdgt=15
    with pytest.raises(SimulationError, match="increase"):
        spice.read_table(CASES / "wrdata_repeated_time.txt", ["clk", "bs"])


def test_run_good_deck(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    log = spice.run(tmp_path / "rc.sp", tmp_path, tmp_path / "rc.log", timeout_s=60)
    assert log == (tmp_path / "rc.log").read_text()
    figures = spice.read_figures(log)
    assert figures["vb"] == pytest.approx(1 - np.exp(-3.5), abs=0.02)
    assert figures["error_mv"] == 1.5
    assert re.search(r"^ngspice CPU seconds = \d+\.\d{3}$", log, re.MULTILINE)


def test_run_unknown_subcircuit(tmp_path):
    (tmp_path / "bad.sp").write_text(RC_DECK.replace("c1 b 0 1p", "x1 b 0 nosuchcell"))
    with pytest.raises(SimulationError):
        spice.run(tmp_path / "bad.sp", tmp_path, tmp_path / "bad.log", timeout_s=60)
    assert "nosuchcell" in (tmp_path / "bad.log").read_text()


def test_run_error_with_zero_exit(tmp_path):
    deck = RC_DECK.replace("at=5n", "at=5n\nmeas tran never when v(b)=5")
    (tmp_path / "meas.sp").write_text(deck)
    with pytest.raises(SimulationError, match="rror"):
        spice.run(tmp_path / "meas.sp", tmp_path, tmp_path / "meas.log", timeout_s=60)


def test_run_timeout(tmp_path):
    deck = RC_DECK.replace("tran 0.1n 10n", "tran 1p 1 0 1p")
    (tmp_path / "long.sp").write_text(deck)
    with pytest.raises(SimulationError, match="no result"):
        spice.run(tmp_path / "long.sp", tmp_path, tmp_path / "long.log", timeout_s=1)


def test_run_missing_deck(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.run(tmp_path / "absent.sp", tmp_path, tmp_path / "absent.log")


def test_run_without_ngspice(tmp_path, monkeypatch):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice"):
        spice.run(tmp_path / "rc.sp", tmp_path, tmp_path / "rc.log", timeout_s=60)


def test_ngspice_installed():
    assert shutil.which("ngspice"), "ngspice is needed by the product code and is not on PATH"


def fake_ngspice(directory, output, status=0):
    script = directory / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{output}\nLOG\nexit {status}\n")
    script.chmod(0o755)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 b 0 nosuchcell",
    "ERROR: no such vector v(bs)",
    "internal error -- segmentation violation",
    "Fatal error(s) detected during BSIM4.6.0 parameter checking",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-21",
    "    Simulation interrupted due to error!",
    "run simulation(s) aborted",
])
def test_run_failure_lines(tmp_path, monkeypatch, line):
    fake_ngspice(tmp_path, f"Circuit: rc step\n{line}\nvb = 9.7e-01")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    (tmp_path / "rc.sp").write_text(RC_DECK)
    with pytest.raises(SimulationError):
        spice.run(tmp_path / "rc.sp", tmp_path, tmp_path / "rc.log", timeout_s=60)


def test_run_clean_log_is_accepted(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "Circuit: dc point\nerror_mv = 1.2e-02\nrel_error = 3e-3\nvb = 9.7e-01")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    (tmp_path / "rc.sp").write_text(RC_DECK)
    log = spice.run(tmp_path / "rc.sp", tmp_path, tmp_path / "rc.log", timeout_s=60)
    assert spice.read_figures(log)["error_mv"] == pytest.approx(0.012)


def test_run_nonzero_exit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "Circuit: rc step\nvb = 9.7e-01", status=1)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    (tmp_path / "rc.sp").write_text(RC_DECK)
    with pytest.raises(SimulationError, match="exited with 1"):
        spice.run(tmp_path / "rc.sp", tmp_path, tmp_path / "rc.log", timeout_s=60)


def test_cost_known_log():
    cost = spice.read_cost((CASES / "rusage.log").read_text())
    assert cost == {"seconds": 12.5, "points": 5399.0, "iterations": 13660.0}


@pytest.mark.parametrize("text", [
    "",
    "ngspice CPU seconds = 12.5\nTransient iterations = 13660\n",
    "ngspice CPU seconds = fast\nTransient iterations = 1\nAccepted timepoints = 1\n",
    "ngspice CPU seconds = 0\nTransient iterations = 1\nAccepted timepoints = 1\n",
    "ngspice CPU seconds = 1\nngspice CPU seconds = 2\nTransient iterations = 1\nAccepted timepoints = 1\n",
])
def test_cost_missing_or_garbled_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.read_cost(text)
