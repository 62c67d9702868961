"""Datasheet builder tests"""

import json

import pytest

from hatchpump import datasheet


def test_limit_text():
    assert datasheet.limit_text({"min": 0.875, "max": 0.925, "unit": "V"}) == "0.875 to 0.925 V"
    assert datasheet.limit_text({"max": 30, "unit": "mV"}) == "30 mV or less"
    assert datasheet.limit_text({"min": 55}) == "55 or more"
    assert datasheet.limit_text({}) == "printed"


def test_corner_cells_keep_the_statistic():
    values = {"amp_offset": [{"where": "tt, sigma of 8 samples", "value": "3.6966", "netlist": "schematic"}]}
    cells = datasheet.corner_cells({"name": "amp_offset"}, values)
    assert cells == {"tt": "3.697 (sigma of 8 samples)", "ss": "", "ff": ""}


def test_corner_cells_read_rows_held_at_conditions():
    values = {"top_release_drift": [{"where": "tt temp=85 vdd=2.0", "value": "0.04761", "netlist": "schematic"},
                                    {"where": "ss temp=85 vdd=2.0", "value": "0.2631", "netlist": "schematic"}]}
    cells = datasheet.corner_cells({"name": "top_release_drift"}, values)
    assert cells == {"tt": "0.04761", "ss": "0.2631", "ff": ""}


def test_status_names_open_rows():
    items = {"a": {"status": "fail", "pending": "reason"}, "b": {"status": "pass"}, "c": {"status": "error"}}
    assert datasheet.status_of({"name": "a"}, items) == "open"
    assert datasheet.status_of({"name": "b"}, items) == "met"
    assert datasheet.status_of({"name": "c"}, items) == "not measured"
    assert datasheet.status_of({"name": "d", "stretch": True}, items) == "printed (stretch)"


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(tmp_path)


def test_missing_values_fail(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}, "figures": {}}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(tmp_path)


def test_missing_markers_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("no markers here", "table", "md")


def test_block_is_replaced_once():
    text = f"head\n{datasheet.START['md']}\nold\n{datasheet.END['md']}\ntail"
    out = datasheet.replace_block(text, "new", "md")
    assert "old" not in out and out.count("new") == 1 and out.endswith("tail")


def test_mim_area_of_the_converter():
    mim, _ = datasheet.block_areas(datasheet.subcircuits(), "hatchpump", {})
    # tank, four flying halves and the amplifier's plates
    assert 1.8e6 < mim < 2.0e6
