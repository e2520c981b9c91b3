import math

import pytest

from rosense import trim


@pytest.mark.parametrize("code, levels", [
    (0, [0, 0, 0, 0, 0, 0, 0]),
    (5, [1, 0, 1, 0, 0, 0, 0]),
    (-5, [1, 0, 1, 0, 0, 0, 1]),
    (-33, [1, 0, 0, 0, 0, 1, 1]),
    (32, [0, 0, 0, 0, 0, 1, 0]),
    (63, [1, 1, 1, 1, 1, 1, 0]),
    (-63, [1, 1, 1, 1, 1, 1, 1]),
])
def test_pins(code, levels):
    assert trim.pins(code) == levels


@pytest.mark.parametrize("code", [64, -64, 2.5, math.nan])
def test_pins_out_of_range(code):
    with pytest.raises(ValueError):
        trim.pins(code)


def offsets(ideal_code, step=0.2):
    """Offsets at codes 0 and +32 whose exact trim code is ideal_code."""
    offset_zero = -ideal_code * step
    return offset_zero, offset_zero + 32 * step


@pytest.mark.parametrize("ideal, code", [
    (3.4, 3), (3.6, 4), (-3.4, -3), (-3.6, -4), (0.2, 0), (-0.2, 0),
    (62.6, 63), (70.0, 63), (-62.6, -63), (-200.0, -63),
])
def test_code_from(ideal, code):
    assert trim.code_from(*offsets(ideal)) == (code, pytest.approx(0.2))


@pytest.mark.parametrize("ideal, code", [(2.5, 3), (-2.5, -3)])
def test_code_from_half_away_from_zero(ideal, code):
    assert trim.code_from(*offsets(ideal, step=0.25))[0] == code


def test_code_from_step_and_sign():
    code, step = trim.code_from(1.5, 1.5 + 32 * 0.172)
    assert step == pytest.approx(0.172)
    assert code == -9


@pytest.mark.parametrize("offset_zero, offset_32", [
    (1.0, 1.0), (1.0, -4.0), (1.0, math.nan), (math.inf, 1.0),
])
def test_code_from_refuses_bad_step(offset_zero, offset_32):
    with pytest.raises(ValueError):
        trim.code_from(offset_zero, offset_32)


@pytest.mark.parametrize("code, residual, expected", [
    (4, 0.13, 3), (4, -0.13, 5), (4, 0.12, None), (4, -0.12, None),
    (-63, -0.5, -62), (-63, 0.5, None), (63, -0.5, None), (63, 0.5, 62),
])
def test_neighbour(code, residual, expected):
    assert trim.neighbour(code, residual, 0.2) == expected


@pytest.mark.parametrize("step", [0.0, -0.2, math.nan])
def test_neighbour_refuses_bad_step(step):
    with pytest.raises(ValueError):
        trim.neighbour(3, 0.5, step)


class LinearDac:
    """Offset o + c step, with a fixed read error per code."""

    def __init__(self, offset, step, errors):
        self.offset = offset
        self.step = step
        self.errors = errors
        self.calls = []

    def offset_at(self, code):
        return self.offset + code * self.step + self.errors.get(code, 0.0)

    def pair(self):
        return self.offset_at(0), self.offset_at(32)

    def measure(self, code):
        self.calls.append(code)
        return self.offset_at(code)


def test_procedure_takes_better_neighbour():
    # read errors of +30 and -40 uV push the code from -3.35 to -4
    dac = LinearDac(0.67, 0.2, {0: 0.03, 32: -0.04})
    result = trim.procedure(dac.pair, dac.measure)
    assert result.step == pytest.approx((6.4 - 0.07) / 32)
    assert dac.calls == [-4, -3]
    assert result.tried == [(-4, pytest.approx(-0.13)), (-3, pytest.approx(0.07))]
    assert result.code == -3
    assert result.residual == pytest.approx(0.07)


def test_procedure_compares_both_orders():
    # a verification read 40 uV high sends the search down to code 2, which is better
    dac = LinearDac(-0.51, 0.2, {3: 0.04})
    result = trim.procedure(dac.pair, dac.measure)
    assert dac.calls == [3, 2]
    assert result.tried == [(3, pytest.approx(0.13)), (2, pytest.approx(-0.11))]
    assert result.code == 2

    # the same with code 2 read 30 uV low, which makes code 3 the better one
    dac = LinearDac(-0.51, 0.2, {3: 0.04, 2: -0.03})
    result = trim.procedure(dac.pair, dac.measure)
    assert dac.calls == [3, 2]
    assert result.code == 3
    assert result.residual == pytest.approx(0.13)


def test_procedure_measures_once_when_close():
    dac = LinearDac(-2.05, 0.2, {})
    result = trim.procedure(dac.pair, dac.measure)
    assert dac.calls == [10]
    assert result.code == 10
    assert result.residual == pytest.approx(-0.05)
    assert len(result.tried) == 1
    assert result.offset_zero == pytest.approx(-2.05)
    assert result.offset_32 == pytest.approx(4.35)


def test_procedure_refuses_reversed_dac():
    dac = LinearDac(1.0, -0.2, {})
    with pytest.raises(ValueError):
        trim.procedure(dac.pair, dac.measure)
    assert dac.calls == []


def test_procedure_refuses_nan_measurement():
    dac = LinearDac(1.0, 0.2, {-5: math.nan})
    with pytest.raises(ValueError):
        trim.procedure(dac.pair, dac.measure)
