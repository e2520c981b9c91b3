from pathlib import Path

import pytest

from rosense import datasheet
from rosense.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def outputs(corner, high, low):
    return [("dc", f"{corner}_vin_0.045", "output_mv", high), ("dc", f"{corner}_vin_-0.045", "output_mv", low),
            ("dc", f"{corner}_vin_0.0", "output_mv", 0.0)]


def test_gain_error_known_answer_both_signs():
    errors = datasheet.gain_errors(outputs("tt", 45.9, -45.9) + outputs("slow", 44.1, -44.1))
    assert errors["tt"] == pytest.approx(2.0)
    assert errors["slow"] == pytest.approx(-2.0)


def test_gain_error_needs_both_ends():
    figures = outputs("tt", 45.0, -45.0)[:1] + [("power", "tt", "power_uw", 264.0)]
    assert datasheet.gain_errors(figures) == {}


def test_summary_in_both_orders():
    assert datasheet.summary([3.0, 1.0, 2.0], [2.0, 4.0]) == (1.0, 3.0, 3.0)
    assert datasheet.summary([2.0, 1.0, 3.0], [4.0, 2.0]) == (1.0, 3.0, 3.0)


def test_summary_of_nothing_fails():
    with pytest.raises(SimulationError):
        datasheet.summary([], [])


def test_values_with_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\npower,tt,264\n")
    with pytest.raises(SimulationError):
        datasheet.read_values(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| power | at most 600 | 264 |\n")
    with pytest.raises(SimulationError):
        datasheet.read_statuses(path)


def test_table_status_is_read():
    path = CASES / "datasheet_table.md"
    assert datasheet.read_statuses(path) == {"supply power": "met on the schematic", "dr": "not measured"}


def test_view_names_the_drawn_cells_of_a_bench():
    config = {"cell": [{"name": "core", "layout": "x.gds"}, {"name": "bias", "schematic": "b.sp"}],
              "bench": [{"name": "dc", "cell": ["bias", "core"]}, {"name": "bias_only", "cell": "bias"}]}
    assert datasheet.drawn_cells(config, "dc") == ["core"]
    assert datasheet.drawn_cells(config, "bias_only") == []
    assert datasheet.drawn_cells(config, "missing") == []
    assert datasheet.view({"schematic"}, "function", ["core"]) == "extracted core, schematic of the other blocks"
    assert datasheet.view({"schematic"}, "function", []) == "schematic"
    assert datasheet.view({"layout"}, "trim_step", ["core"]) == "layout"
    assert datasheet.view({"schematic"}, "dr", ["core"], "dr") == "model, from block runs on the extracted core and schematic"
    assert datasheet.view(set(), "dr", ["core"], "dr") == ""
