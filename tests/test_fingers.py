from pathlib import Path

import pytest

from rosense import fingers

CASES = Path(__file__).parent / "cases"


def mos(lines):
    return [fingers.parse_mos(line) for line in lines if fingers.is_mos(line)]


def test_parallel_fingers_merge_with_each_diffusion_on_its_net():
    merged = mos(fingers.merge((CASES / "fingers_known.spice").read_text().splitlines()))
    assert len(merged) == 2
    name, drain, gate, source, bulk, model, parameters = merged[0]
    assert (name, drain, source, model) == ("X0", "a", "b", "sg13_lv_pmos")
    assert parameters["ng"] == "3"
    assert fingers.value(parameters["w"]) == pytest.approx(12e-6)
    # a collects 2 + 2 + 2 pF, b collects 1 + 1 + 1 pF
    assert fingers.value(parameters["ad"]) == pytest.approx(6e-12)
    assert fingers.value(parameters["as"]) == pytest.approx(3e-12)
    assert fingers.value(parameters["pd"]) == pytest.approx(30e-6)
    assert fingers.value(parameters["ps"]) == pytest.approx(18e-6)


def test_other_length_and_other_devices_stay_apart():
    lines = fingers.merge((CASES / "fingers_known.spice").read_text().splitlines())
    merged = mos(lines)
    assert merged[1][5] == "sg13_lv_nmos" and merged[1][6]["ng"] == "1"
    assert "C0 a b 1e-15" in lines
    assert "X4 a b cap_cmim l=1.8u w=1.8u" in lines


def test_order_of_the_fingers_does_not_matter():
    lines = (CASES / "fingers_known.spice").read_text().splitlines()
    reordered = lines[:2] + [lines[3], lines[2]] + lines[4:]
    second = mos(fingers.merge(reordered))[0]
    # the swapped finger now comes first, so b is the drain and collects 1 + 1 + 1 pF
    assert second[1] == "b"
    second = second[6]
    assert fingers.value(second["ad"]) == pytest.approx(3e-12)
    assert fingers.value(second["as"]) == pytest.approx(6e-12)


def test_garbled_size_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge((CASES / "fingers_garbled.spice").read_text().splitlines())


def test_netlist_without_mos_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge([".subckt empty a b", "C0 a b 1e-15", ".ends empty"])


def test_missing_width_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(["X0 a g b vdd sg13_lv_pmos l=1u"])
