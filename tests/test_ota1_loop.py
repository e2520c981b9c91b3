import os
import subprocess
import sys
from pathlib import Path

import pytest

from rosense import ota1_loop

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FLAT = (CASES / "ota1_loop_flat.spice").read_text()
HEADER = (".subckt integrator1_open " + " ".join(ota1_loop.PORTS)
          + " sump sumn loop_gatep loop_gaten xamp_feedback loop_control xamp_reference bottomp bottomn")


def opened(text):
    return ota1_loop.open_loops(text).splitlines()


def device(lines, name):
    found = [line for line in lines if line.split()[0] == name]
    assert len(found) == 1, name
    return found[0].split()


def test_flat_core_moves_only_the_pair_and_control_gates():
    lines = opened(FLAT)
    assert lines[0] == HEADER
    assert lines[-1] == ".ends integrator1_open"
    # the minus side's device takes sumn, so its gate moves to loop_gaten
    assert device(lines, "X0")[1:5] == ["xamp_xcore_foldp", "loop_gaten", "xamp_xcore_tail", "xamp_xcore_tail"]
    assert device(lines, "X2")[1:5] == ["xamp_xcore_foldn", "loop_gatep", "xamp_xcore_tail", "xamp_xcore_tail"]
    assert device(lines, "X43")[2] == "loop_control"
    assert device(lines, "X172")[2] == "loop_control"
    # a gate on sump whose source is not the tail stays, as do the switches on the nets
    assert device(lines, "X11")[2] == "sump"
    assert device(lines, "X289")[1:4] == ["xamp_xcmfb_bottom", "p1", "xamp_feedback"]
    assert device(lines, "X8")[3] == "sump"
    assert device(lines, "Cw356")[1:3] == ["sumn", "xamp_feedback"]
    # every other line is copied as it was
    original = [line for line in FLAT.splitlines() if line.startswith(("X", "C"))]
    changed = [line for line in original if line not in lines]
    assert [line.split()[0] for line in changed] == ["X0", "X2", "X43", "X172"]
    assert len(lines) == len(original) + 2


def test_schematic_is_flattened_with_magic_names():
    lines = opened((CASES / "ota1_loop_hierarchy.spice").read_text())
    assert lines[0] == HEADER
    assert device(lines, "xamp_xcore_xinput_p")[1:5] == ["xamp_xcore_foldn", "loop_gatep", "xamp_xcore_tail",
                                                       "xamp_xcore_tail"]
    assert device(lines, "xamp_xcore_xinput_n")[1:5] == ["xamp_xcore_foldp", "loop_gaten", "xamp_xcore_tail",
                                                       "xamp_xcore_tail"]
    assert device(lines, "xamp_xcore_xsource_p")[1:3] == ["outp", "loop_control"]
    assert device(lines, "xamp_xcore_xsource_n")[1:3] == ["outn", "loop_control"]
    assert device(lines, "xamp_xcmfb_xcontrol_n")[1:4] == ["xamp_xcmfb_bottom", "p1", "xamp_feedback"]
    assert device(lines, "xamp_xcmfb_xsense_p")[1:3] == ["outp", "xamp_feedback"]
    assert device(lines, "xamp_xcore_xtail") == ["xamp_xcore_xtail", "xamp_xcore_tail", "ib1", "vdd", "vdd",
                                                 "sg13_lv_pmos", "w=64u", "l=1u", "ng=16"]
    assert device(lines, "xci_n")[1:3] == ["sump", "outn"]


def test_missing_input_gate_fails():
    with pytest.raises(ota1_loop.NetlistError, match="0 MOS with gate sump"):
        ota1_loop.open_loops((CASES / "ota1_loop_missing.spice").read_text())


def test_duplicate_input_gate_fails():
    with pytest.raises(ota1_loop.NetlistError, match="2 MOS with gate sump"):
        ota1_loop.open_loops((CASES / "ota1_loop_duplicate.spice").read_text())


@pytest.mark.parametrize("old, new, message", [
    ("X172 xamp_xcore_sourcen xamp_feedback", "X172 xamp_xcore_sourcen vdd", "1 MOS with gate xamp_feedback"),
    ("X36 xamp_reference xamp_reference", "X36 xamp_reference xamp_feedback", "3 MOS with gate xamp_feedback"),
    ("X10 topn bottomn", "X10 topn topn", "no net bottomn"),
    ("Cw109 ib1 xamp_feedback", "Cw109 ib1 loop_control", "loop_control is already a net"),
    (" outp outn\n", " outn outp\n", "has ports"),
    (".subckt integrator1 ", ".subckt integrator2 ", "no subcircuit integrator1"),
    (".ends integrator1\n", "", "no .ends"),
])
def test_garbled_core_fails(old, new, message):
    assert old in FLAT
    with pytest.raises(ota1_loop.NetlistError, match=message):
        ota1_loop.open_loops(FLAT.replace(old, new, 1))


def test_summing_node_with_only_the_gate_fails():
    text = "\n".join(line for line in FLAT.splitlines() if " sump " not in line or line.startswith("X2 "))
    with pytest.raises(ota1_loop.NetlistError, match="nothing but the moved gates is on sump"):
        ota1_loop.open_loops(text)


def test_wrong_node_count_on_an_instance_fails():
    text = (CASES / "ota1_loop_hierarchy.spice").read_text().replace("ib1 vcmo p1 p1_b p2 p2_b ota1", "ib1 vcmo p1 p1_b p2 ota1")
    with pytest.raises(ota1_loop.NetlistError, match="gives 11 nodes to ota1"):
        ota1_loop.open_loops(text)


def run_cli(directory, netlist):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), PYTHONPATH=str(ROOT),
                       SIGNOFF_HEADER=str(directory / "header.spice"), SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, "-m", "rosense.ota1_loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_cli_missing_netlist(tmp_path):
    result = run_cli(tmp_path, tmp_path / "cells.spice")
    assert result.returncode != 0
    assert "cells.spice" in result.stderr
    assert result.stdout == ""


def test_cli_refused_netlist(tmp_path):
    result = run_cli(tmp_path, CASES / "ota1_loop_duplicate.spice")
    assert result.returncode != 0
    assert "2 MOS with gate sump" in result.stderr
    assert result.stdout == ""


def test_cli_missing_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "rosense.ota1_loop"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_repeated_identical_subcircuits_are_read_once():
    text = (CASES / "ota1_loop_hierarchy.spice").read_text()
    repeated = text + text[text.index(".subckt ota1 "):]
    assert opened(repeated) == opened(text)


def test_repeated_different_subcircuits_fail():
    text = (CASES / "ota1_loop_hierarchy.spice").read_text()
    other = text[text.index(".subckt ota1_core"):].replace("w=64u", "w=32u")
    with pytest.raises(ota1_loop.NetlistError, match="ota1_core is defined twice, differently"):
        ota1_loop.open_loops(text + other)
