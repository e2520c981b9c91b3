import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rosense import trim, trim_dac
from rosense.spice import SimulationError, read_figures

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
STEP = 0.172e-3
CODES = list(trim_dac.CODES)


def staircase(step=STEP, jump=0.0):
    """Offsets of an ideal DAC, with a fixed coupling that adds +jump above code 0 and -jump below."""
    return {code: code * step + jump * np.sign(code) for code in CODES}


# FIGURES

def test_figures_known_step():
    values = trim_dac.figures(staircase())
    assert values["step_uv"] == pytest.approx(172.0)
    assert values["min_step_uv"] == pytest.approx(172.0)
    assert values["range_mv"] == pytest.approx(63 * 0.172)
    assert values["inl_uv"] == pytest.approx(0.0, abs=1e-9)
    assert values["step_neg_uv"] == pytest.approx(172.0)
    assert values["step_pos_uv"] == pytest.approx(172.0)


@pytest.mark.parametrize("jump", [33e-6, -33e-6])
def test_figures_sign_change_jump(jump):
    values = trim_dac.figures(staircase(jump=jump))
    assert values["step_neg_uv"] == pytest.approx(172.0 + 1e6 * jump)
    assert values["step_pos_uv"] == pytest.approx(172.0 + 1e6 * jump)
    assert values["step_uv"] == pytest.approx(max(172.0, 172.0 + 1e6 * jump))
    assert values["min_step_uv"] == pytest.approx(min(172.0, 172.0 + 1e6 * jump))


def test_figures_non_monotonic():
    # one MSB unit wired to bit 4's node: codes from 32 up lose two units
    offsets = {code: STEP * (code - 2 * (code >= 32)) for code in CODES}
    values = trim_dac.figures(offsets)
    assert values["min_step_uv"] == pytest.approx(-172.0)
    assert values["step_uv"] == pytest.approx(172.0)


@pytest.mark.parametrize("code", [-40, 40])
def test_figures_largest_step_either_side(code):
    offsets = staircase()
    for other in CODES:
        if other >= code:
            offsets[other] += 20e-6
    values = trim_dac.figures(offsets)
    assert values["step_uv"] == pytest.approx(192.0)
    assert values["min_step_uv"] == pytest.approx(172.0)


@pytest.mark.parametrize("plus, minus", [(11e-3, -10.5e-3), (10.5e-3, -11e-3)])
def test_figures_range_smaller_side(plus, minus):
    offsets = staircase()
    offsets[63], offsets[-63] = plus, minus
    assert trim_dac.figures(offsets)["range_mv"] == pytest.approx(10.5)


def test_figures_range_relative_to_code_zero():
    offsets = {code: value + 4e-3 for code, value in staircase().items()}
    assert trim_dac.figures(offsets)["range_mv"] == pytest.approx(63 * 0.172)


@pytest.mark.parametrize("code, deviation", [(-50, 40e-6), (50, -40e-6)])
def test_figures_inl(code, deviation):
    offsets = staircase()
    offsets[code] += deviation
    assert trim_dac.figures(offsets)["inl_uv"] == pytest.approx(40.0)


def test_figures_inl_uses_code_32():
    # a 1 % steeper line through code 32 leaves code -63 at 95 codes times 1.72 uV
    offsets = staircase()
    offsets[32] *= 1.01
    assert trim_dac.figures(offsets)["inl_uv"] == pytest.approx(63 * 0.01 * 172.0)


def test_figures_refuse_missing_and_nan():
    offsets = staircase()
    del offsets[-17]
    with pytest.raises(ValueError):
        trim_dac.figures(offsets)
    offsets = staircase()
    offsets[5] = float("nan")
    with pytest.raises(ValueError):
        trim_dac.figures(offsets)


# PINS

@pytest.mark.parametrize("code", CODES)
def test_decode_round_trip(code):
    assert trim_dac.decode(trim.pins(code)) == code


@pytest.mark.parametrize("levels", [[0, 0, 0, 0, 0, 0, 1], [1, 0, 0, 0, 0, 0], [2, 0, 0, 0, 0, 0, 0]])
def test_decode_refuses(levels):
    with pytest.raises(SimulationError):
        trim_dac.decode(levels)


# BEHAVIOURAL BENCH

def schedule():
    """(measured, pair, code, test, input) per clock, as the deck steps them."""
    clocks = [(0, 0, 0, 1, 0.0)] * 64
    for vin in (5e-3, -5e-3):
        clocks += [(0, 0, 0, 0, vin), (1, 0, 0, 0, vin), (1, 1, 0, 0, vin)] * 4
    for magnitude in range(64):
        half = [(0, 0, magnitude, 1, 0.0), (1, 0, magnitude, 1, 0.0), (1, 1, magnitude, 1, 0.0),
                (1, 0, -magnitude, 1, 0.0), (1, 1, -magnitude, 1, 0.0)]
        clocks += half * 2
    return clocks + [(0, 0, 0, 1, 0.0)]


def behave(offsets, gain=0.98, dac=0.08, offset=2e-3, amplifier=1000.0, leak=1.46, cubic=0.0, planted=None,
           order_offset=0.0, unsettled=0.0):
    """Per-clock samples of a leaky switched-capacitor integrator stepped through the schedule.

    The summing-node error follows the amplifier's inverse transfer, with an
    optional cubic term, and d follows the clock's parity on measured clocks and
    the sign of v1 on the others, as in the bench. At the end of phase 2 the
    error also holds a residual of unsettled times v1 cubed, signed by d, which
    leaks with the rest but has gone by late in phase 1. planted maps (code, d of
    the pair's first clock) to an input-referred offset added to both clocks of
    those pairs, and order_offset is added to every pair with d high first.
    """
    planted = planted or {}
    steps = schedule()
    v1 = np.zeros(len(steps))
    error = np.zeros(len(steps))
    end = np.zeros(len(steps))
    d = np.zeros(len(steps), dtype=int)
    state = 0.03
    end[0] = summing_error(state, amplifier, cubic)
    for clock, (measured, pair, code, test, vin) in enumerate(steps):
        v1[clock] = state
        error[clock] = summing_error(state, amplifier, cubic)
        d[clock] = clock % 2 if measured else int(state > 0)
        extra = planted.get((code, d[clock - pair]), 0.0) if measured and test else 0.0
        extra += order_offset if measured and d[clock - pair] else 0.0
        charge = gain * ((0.0 if test else vin) + offsets[code] + offset + extra) + dac * (1 - 2 * d[clock])

        # v1 - e(v1) holds the charge of every clock, less the leak of the error at the end of phase 2
        sign = 1 - 2 * d[clock]
        target = state - error[clock] + charge
        for _ in range(50):
            slope = -1 / amplifier - 3 * cubic * state**2
            residual = (state - (1 + leak) * summing_error(state, amplifier, cubic)
                        - leak * unsettled * sign * state**3 - target)
            state -= residual / (1 - (1 + leak) * slope - 3 * leak * unsettled * sign * state**2)
        if clock + 1 < len(steps):
            end[clock + 1] = summing_error(state, amplifier, cubic) + unsettled * sign * state**3

    return trim_dac.Clocks(v1=v1, summing=error, summing_end=end, cm=np.full(len(steps), 0.6), d=d,
                           pair=np.array([step[1] for step in steps]),
                           code=np.array([step[2] for step in steps]),
                           test=np.array([step[3] for step in steps]),
                           vin=np.array([step[4] for step in steps]))


def summing_error(v1, amplifier, cubic):
    return 0.4e-3 - v1 / amplifier - cubic * v1**3


# FIT

@pytest.mark.parametrize("offset", [-4e-3, 0.0, 4e-3])
@pytest.mark.parametrize("jump", [-33e-6, 33e-6])
def test_fit_recovers_staircase(offset, jump):
    result = trim_dac.fit(behave(staircase(jump=jump), offset=offset))
    expected = staircase(jump=jump)
    assert max(abs(result.offsets[code] - expected[code]) for code in CODES) < 1e-9
    assert result.gain == pytest.approx(0.98)
    assert result.leak == pytest.approx(1.46)
    assert result.peak < trim_dac.LINEAR_RANGE


def test_fit_removes_leak_of_a_nonlinear_amplifier():
    result = trim_dac.fit(behave(staircase(), amplifier=400.0, cubic=5.0, offset=3e-3))
    values = trim_dac.figures(result.offsets)
    assert values["step_uv"] == pytest.approx(172.0, abs=0.01)
    assert values["min_step_uv"] == pytest.approx(172.0, abs=0.01)
    assert values["inl_uv"] < 0.01


def test_fit_leaks_the_error_at_the_end_of_phase_2():
    clocks = behave(staircase(), unsettled=0.03, offset=3e-3)
    result = trim_dac.fit(clocks)
    assert max(abs(result.offsets[code] - code * STEP) for code in CODES) < 1e-9
    assert result.leak == pytest.approx(1.46)
    trim_dac.agree(result)
    # the same run corrected with the error late in phase 1 misses tens of microvolts
    clocks.summing_end = clocks.summing.copy()
    wrong = trim_dac.fit(clocks)
    assert max(abs(wrong.offsets[code] - code * STEP) for code in CODES) > 20e-6


def test_fit_planted_non_monotonic():
    offsets = {code: STEP * (code - 2 * (code >= 32)) for code in CODES}
    values = trim_dac.figures(trim_dac.fit(behave(offsets)).offsets)
    assert values["min_step_uv"] == pytest.approx(-172.0, abs=0.01)


def test_fit_untrimmed_offset():
    # the amplifier's summing-node offset adds leak times 0.4 mV over the gain
    result = trim_dac.fit(behave(staircase(), offset=-2.5e-3, gain=1.0))
    assert result.offset_zero == pytest.approx(-2.5e-3 + 1.46 * 0.4e-3, abs=1e-7)


def test_fit_refuses_unbalanced_pair():
    clocks = behave(staircase())
    second = int(np.nonzero(clocks.pair)[0][10])
    clocks.d[second] = clocks.d[second - 1]
    with pytest.raises(SimulationError, match="both clocks"):
        trim_dac.fit(clocks)


def test_fit_refuses_missing_code():
    clocks = behave(staircase())
    clocks.code[clocks.code == -37] = -36
    with pytest.raises(SimulationError, match="not measured"):
        trim_dac.fit(clocks)


def test_fit_refuses_missing_calibration():
    clocks = behave(staircase())
    clocks.vin[clocks.test == 0] = 5e-3
    with pytest.raises(SimulationError, match="calibration inputs"):
        trim_dac.fit(clocks)


def test_fit_refuses_unknown_leak():
    clocks = behave(staircase())
    clocks.summing_end[:] = 1e-4
    with pytest.raises(SimulationError, match="leak"):
        trim_dac.fit(clocks)


def test_fit_orders_read_alike():
    result = trim_dac.fit(behave(staircase(), amplifier=400.0, cubic=5.0, offset=3e-3))
    spread = trim_dac.agree(result)
    assert max(abs(value) for value in spread.values()) < 1e-9
    assert result.order_difference == pytest.approx(0.0, abs=1e-9)
    for order in trim_dac.ORDERS:
        assert result.by_order[order][-63] == pytest.approx(-63 * STEP, abs=1e-9)
        assert abs(result.levels[(-63, order)]) < trim_dac.LINEAR_RANGE
    assert result.levels[(5, 1)] != result.levels[(5, 0)]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("planted, refused", [(19e-6, False), (-19e-6, False), (21e-6, True), (-21e-6, True)])
def test_agree_refuses_pairs_apart(order, planted, refused):
    # one pair off moves the fitted leak a little, so its figures hold to 0.2 uV
    result = trim_dac.fit(behave(staircase(), planted={(23, order): planted}))
    assert result.by_order[order][23] == pytest.approx(23 * STEP + planted, abs=0.2e-6)
    assert result.by_order[1 - order][23] == pytest.approx(23 * STEP, abs=0.2e-6)
    assert result.offsets[23] == pytest.approx(23 * STEP + planted / 2, abs=0.2e-6)
    if refused:
        with pytest.raises(SimulationError, match="code 23 read"):
            trim_dac.agree(result)
    else:
        trim_dac.agree(result)


def test_agree_ignores_order_charge_common_to_every_code():
    # an order's charge shared by every pair leaves every offset alone
    result = trim_dac.fit(behave(staircase(), order_offset=50e-6))
    trim_dac.agree(result)
    assert result.order_difference == pytest.approx(50e-6, abs=1e-9)
    assert max(abs(result.offsets[code] - code * STEP) for code in CODES) < 1e-9


def test_fit_refuses_code_in_one_order():
    clocks = behave(staircase())
    # the d low first pair of code 9 measured in the other order
    for first in np.nonzero((clocks.code == 9) & (clocks.d == 0) & (clocks.pair == 0) & (clocks.test == 1))[0]:
        if clocks.pair[first + 1]:
            clocks.d[first], clocks.d[first + 1] = 1, 0
    with pytest.raises(SimulationError, match="code 9 with d low first"):
        trim_dac.fit(clocks)


def test_check_refuses_saturated_integrator():
    clocks = behave(staircase())
    result = trim_dac.fit(clocks)
    trim_dac.check(clocks, result.first)
    clocks.v1[200] = 0.25
    with pytest.raises(SimulationError, match="outside"):
        trim_dac.check(clocks, result.first)


def test_check_refuses_moving_common_mode():
    clocks = behave(staircase())
    first = trim_dac.fit(clocks).first
    clocks.cm[first - 10] += 0.02
    with pytest.raises(SimulationError, match="common mode"):
        trim_dac.check(clocks, first)


# COMMAND

def write_table(path, clocks, vdd=1.2, period=325.52e-9):
    """The deck's wrdata file, two points per clock either side of the strobe's fall."""
    rows = []
    for clock in range(len(clocks.v1)):
        pins = trim.pins(int(clocks.code[clock]))
        values = [clocks.v1[clock], clocks.summing[clock], clocks.summing_end[clock], clocks.cm[clock],
                  vdd * clocks.d[clock],
                  clocks.pair[clock], *[vdd * level for level in pins], vdd * clocks.test[clock],
                  clocks.vin[clock]]
        for time, strobe in ((0.3, 1.0), (0.5, 0.0)):
            row = [strobe, vdd, *values]
            stamp = (clock + time) * period
            rows.append("".join(f" {stamp:.15e} {value:.15e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def run_cli(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "rosense.trim_dac"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_cli(tmp_path):
    write_table(tmp_path / trim_dac.TABLE, behave(staircase(jump=-20e-6)))
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["step_uv"] == pytest.approx(172.0, abs=0.01)
    assert figures["min_step_uv"] == pytest.approx(152.0, abs=0.01)
    assert figures["step_neg_uv"] == pytest.approx(152.0, abs=0.01)
    assert figures["step_pos_uv"] == pytest.approx(152.0, abs=0.01)
    assert figures["range_mv"] == pytest.approx(63 * 0.172 - 0.02, abs=1e-5)
    assert figures["inl_uv"] == pytest.approx(20.0 * 31 / 32, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("trim_dac_missing", "missing"),
    ("trim_dac_garbled", "non-numeric"),
    ("trim_dac_truncated", "run ends"),
])
def test_cli_refuses(case, message):
    result = run_cli(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "step_uv" not in result.stdout


def run_case(name, directory):
    case = json.loads((CASES / name).read_text())
    offsets = staircase(step=case["step"], jump=case["jump"])
    planted = {(code, order): volts for code, order, volts in case["planted"]}
    clocks = behave(offsets, gain=case["gain"], leak=case["leak"], amplifier=case["amplifier"],
                    cubic=case["cubic"], offset=case["offset"], planted=planted)
    write_table(directory / trim_dac.TABLE, clocks)
    return case, run_cli(directory)


@pytest.mark.parametrize("name", ["trim_dac_known.json", "trim_dac_close.json"])
def test_cli_case_known_answer(name, tmp_path):
    case, result = run_case(name, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    for figure, value in case["expect"].items():
        assert figures[figure] == pytest.approx(value, abs=case["tolerance"]), figure
    for code in CODES:
        for label in trim_dac.ORDERS.values():
            assert f"{trim_dac.code_name(code)}_{label}_uv" in figures
            assert abs(figures[f"{trim_dac.code_name(code)}_{label}_v1_mv"]) < 1e3 * trim_dac.LINEAR_RANGE


def test_cli_case_pairs_apart(tmp_path):
    case, result = run_case("trim_dac_apart.json", tmp_path)
    assert result.returncode != 0
    assert case["refuse"] in result.stderr
    assert "more than 20 uV apart" in result.stderr
    assert "code_17_high_first_uv" in result.stderr
    assert "step_uv" not in result.stdout
    assert "code_17" not in result.stdout
