import math

import pytest

from rosense import dc

INPUTS = [-0.045, -0.02, 0.0, 0.02, 0.045]


@pytest.mark.parametrize("vin", INPUTS)
def test_error_of_both_signs(vin):
    assert dc.error(vin + 1.2e-3, vin) == pytest.approx(1.2e-3)
    assert dc.error(vin - 1.2e-3, vin) == pytest.approx(1.2e-3)


@pytest.mark.parametrize("stuck", [-0.08, 0.08])
def test_stuck_bitstream_fails_every_input(stuck):
    assert all(dc.error(stuck, vin) > 2.5e-3 for vin in INPUTS)


def test_error_is_not_scaled():
    assert dc.error(0.021, 0.02) == pytest.approx(1e-3, rel=1e-9)


@pytest.mark.parametrize("output", [math.nan, math.inf])
def test_error_refuses_garbage(output):
    with pytest.raises(ValueError):
        dc.error(output, 0.0)
