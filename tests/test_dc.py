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


@pytest.mark.parametrize("transistor", INPUTS)
def test_model_difference_of_both_signs(transistor):
    assert dc.model_difference(transistor + 120e-6, transistor) == pytest.approx(120e-6, rel=1e-9)
    assert dc.model_difference(transistor - 120e-6, transistor) == pytest.approx(120e-6, rel=1e-9)


def test_model_difference_is_not_scaled():
    assert dc.model_difference(0.045, 0.0453) == pytest.approx(300e-6, rel=1e-6)


@pytest.mark.parametrize("stuck", [-0.08, 0.08])
def test_stuck_model_fails_agreement(stuck):
    assert all(dc.model_difference(stuck, vin) > 150e-6 for vin in INPUTS)


@pytest.mark.parametrize("model_output, transistor_output", [(math.nan, 0.0), (0.0, math.inf), (math.inf, math.inf)])
def test_model_difference_refuses_garbage(model_output, transistor_output):
    with pytest.raises(ValueError):
        dc.model_difference(model_output, transistor_output)


def transistor_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VIN", "0.045")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(dc.modulator, "deck", lambda *args, **kwargs: "deck")
    cost = {"seconds": 320.0, "points": 3200.0, "iterations": 6400.0}
    monkeypatch.setattr(dc.modulator, "simulate", lambda name, text: ({"vref_avg": -1.7e-6, "supply_avg": -4e-4}, {}, cost))
    monkeypatch.setattr(dc.modulator, "windows", lambda table, starts, vref: [0.0456])
    monkeypatch.setattr(dc.reference, "pattern", lambda table, first, vdd: dc.reference.Pattern(0.5, 1e-12, 1e-12, 100))


def test_failed_model_keeps_transistor_figures(monkeypatch, capsys):
    transistor_run(monkeypatch)

    def broken(*args):
        raise dc.spice.SimulationError("iverilog: no model")
    monkeypatch.setattr(dc, "model_output", broken)
    assert dc.main() == 0
    printed = capsys.readouterr()
    assert "error_mv = 0.600000" in printed.out
    assert "vref_pattern_pct" in printed.out
    assert "model_diff_uv" not in printed.out
    assert "no model" in printed.err


def test_model_difference_is_printed(monkeypatch, capsys):
    transistor_run(monkeypatch)
    transfer = dc.charge.Transfer(gain=1.0, reference=0.0787, leak=0.0, constant=0.0, residual=1e-6)
    monkeypatch.setattr(dc, "model_output", lambda *args: (0.04572, transfer))
    assert dc.main() == 0
    assert "model_diff_uv = 120.000" in capsys.readouterr().out


@pytest.mark.parametrize("core_leak, expected", [(-0.004, 1.47e-3 - 0.004), (-0.0005, 1.47e-3 - 0.0005)])
def test_extra_leak_of_both_signs(core_leak, expected):
    transfer = dc.charge.Transfer(gain=1.0, reference=0.0787, leak=core_leak, constant=0.0, residual=1e-6)
    values = {"a1": 1.0, "settle2": 0.0, "top_over_integrating": 1.47}
    assert dc.extra_leak(transfer, values, 1e-3) == pytest.approx(expected, rel=1e-9)


def test_extra_leak_follows_the_drive_over_the_core_gain():
    transfer = dc.charge.Transfer(gain=0.5, reference=0.04, leak=-0.004, constant=0.0, residual=1e-6)
    values = {"a1": 1.0, "settle2": 0.0, "top_over_integrating": 1.47}
    assert dc.extra_leak(transfer, values, 0.0) == pytest.approx(-0.008, rel=1e-9)
