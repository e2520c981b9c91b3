import subprocess
import sys
from pathlib import Path

import pytest

from rosense import typical

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
INPUTS = [-0.045, -0.02, 0.0, 0.02, 0.045]


def line(vin, error):
    return f"dc tt vin={vin}: output_mv={1e3 * vin + error:.4f}, error_mv={error}, vref_ua=1.3"


def test_limit_from_the_locked_file():
    bench, figure, maximum, inputs = typical.limit()
    assert (bench, figure, maximum) == ("dc", "error_mv", 2.5)
    assert inputs == INPUTS


def test_figures_known_values():
    text = "\n".join(line(vin, 0.1 * number) for number, vin in enumerate(INPUTS))
    found = typical.figures(text, "dc", "error_mv")
    assert found == {vin: pytest.approx(0.1 * number) for number, vin in enumerate(INPUTS)}


def test_figures_skip_other_corners_and_benches():
    text = "\n".join([line(0.02, 0.1), line(0.02, 9.0).replace("dc tt", "dc slow"),
                      line(0.02, 9.0).replace("dc tt", "power tt")])
    assert typical.figures(text, "dc", "error_mv") == {0.02: pytest.approx(0.1)}


@pytest.mark.parametrize("errors", [[0.1, 0.2, 0.3, 0.4, 1.9], [1.9, 0.4, 0.3, 0.2, 0.1]])
def test_judge_reports_largest_error(errors):
    met, lines = typical.judge(dict(zip(INPUTS, errors)), 2.5, INPUTS)
    assert met
    worst = INPUTS[errors.index(1.9)]
    assert f"largest error 1.9000 mV at {1e3 * worst:+.0f} mV" in lines[-2]


@pytest.mark.parametrize("index", [0, 4])
def test_judge_over_limit_either_end(index):
    errors = [0.1] * 5
    errors[index] = 2.6
    met, lines = typical.judge(dict(zip(INPUTS, errors)), 2.5, INPUTS)
    assert not met
    assert "NOT MET" in lines[-2]


def test_judge_missing_input_is_not_met():
    found = {vin: 0.1 for vin in INPUTS if vin != 0.0}
    met, lines = typical.judge(found, 2.5, INPUTS)
    assert not met
    assert any("no figure" in text for text in lines)


def test_judge_names_the_waiting_row():
    _, lines = typical.judge(dict.fromkeys(INPUTS, 0.1), 2.5, INPUTS)
    assert "model_agreement" in lines[-1]


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "rosense.typical", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_met():
    result = run_cli(CASES / "typical_met.log")
    assert result.returncode == 0, result.stderr
    assert "function_typ met: largest error 0.1878 mV at +45 mV" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("typical_missing.log", "no figure"),
    ("typical_over.log", "over the limit"),
    ("typical_garbled.log", "not a number"),
    ("typical_absent.log", "No such file"),
])
def test_cli_refuses(case, message):
    result = run_cli(CASES / case)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "function_typ met" not in result.stdout
