"""Tests of the deck handling and ratio of the 20 uA bench."""

import re

import pytest

from hatchpump import ugf


def test_inline_reads_relative_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.inc").write_text("* inner\nR1 a b 1k\n")
    (tmp_path / "core.inc").write_text("* core\n.include sub/inner.inc\nC1 a 0 1p\n")
    (tmp_path / "deck.sp").write_text("* title\n.include core.inc\n.include /abs/header.spice\n.end\n")
    text = ugf.inline(tmp_path / "deck.sp")
    assert "R1 a b 1k" in text and "C1 a 0 1p" in text
    assert ".include /abs/header.spice" in text


def test_deck_body_drops_title_control_and_end(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\nV1 a 0 1\n.control\nrun\n.endc\n.end\n")
    body = ugf.deck_body(tmp_path / "deck.sp")
    assert "title" not in body and "run" not in body and ".end" not in body
    assert "V1 a 0 1" in body


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include nothing.inc\n")
    with pytest.raises(FileNotFoundError):
        ugf.inline(tmp_path / "deck.sp")


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert ugf.main() == 1


def test_ratio_of_figures(tmp_path, monkeypatch, capsys):
    logs = {"converter": "fsw_hz = 1.5e+05\nvctrl_v = 0.41 from= 0 to= 1\n",
            "amplifier": "ugf_hz = 1.0e+04\nop_vctrl_v = 0.41\nop_current_na = 1e-07\nop_input_mv = 0.08\n"}

    def fake(deck, folder, name):
        path = tmp_path / f"{name}.log"
        path.write_text(logs[name])
        return path

    monkeypatch.setattr(ugf, "simulate", fake)
    monkeypatch.setattr(ugf, "measure_folder", lambda *names: (-1.5e2, 7))
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    assert ugf.main() == 0
    out = capsys.readouterr().out
    assert "fsw_over_ugf = 15" in out
    assert "vout_drift_mv_per_us = 0.15\n" in out


def test_missing_drift_record_fails(tmp_path, monkeypatch):
    print("checking that a 20 uA run without its VOUT record fails")

    def fake(deck, folder, name):
        path = tmp_path / f"{name}.log"
        path.write_text("fsw_hz = 1.5e+05\nvctrl_v = 0.41\ndrift_from_s = 3e-05\ndrift_to_s = 8e-05\nclock_level_v = 1.1\n")
        return path

    monkeypatch.setattr(ugf, "simulate", fake)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    assert ugf.main() == 1


def test_failed_measure_fails(tmp_path, monkeypatch):
    def fake(deck, folder, name):
        path = tmp_path / f"{name}.log"
        path.write_text("fsw_hz = failed\nvctrl_v = 0.41\n")
        return path

    monkeypatch.setattr(ugf, "simulate", fake)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    assert ugf.main() == 1


def test_amplifier_deck_holds_vctrl_at_the_target():
    print("checking that the open-loop deck holds VCTRL at the 20 uA level")
    deck = ugf.amplifier_deck("/h/header.spice", "/h/cells.spice", 0.4711)
    assert "VHOLD VCTRL 0 dc 0.4711 ac 0" in deck
    assert "meas dc fine when i(VHOLD)=0" in deck
    assert deck.index("alter VHOLD acmag = 1") > deck.index("let drive_in = i(VHOLD)")


def test_converter_deck_starts_from_an_operating_point():
    print("checking that the 20 uA deck solves an operating point with the supplies up")
    body = ugf.deck_body(ugf.ROOT / "benches/light_load.sp")
    deck = ugf.compose("* title", "header.spice", "netlist.spice", body, ugf.CONVERTER_TAIL)
    runs = [line for line in deck.splitlines() if line.lower().startswith(".tran")]
    assert runs and all("uic" not in line.lower() for line in runs)
    assert "VPIN PVIN 0 {vdd}" in deck
    assert "trtol=1" in deck


def test_converter_deck_sets_its_own_limit_and_method():
    print("checking that the 20 uA deck ends with Gear and its own 1.5 ns limit, on whose grid its window ends")
    body = ugf.deck_body(ugf.ROOT / "benches/light_load.sp")
    deck = ugf.compose("* title", "header.spice", "netlist.spice", body, ugf.CONVERTER_TAIL)
    methods = re.findall(r"(?im)^\.option\b.*\bmethod=(\w+)", deck)
    assert methods[-1].lower() == "gear"
    last = re.findall(r"(?m)^\.param iload=20u.*$", deck)[-1]
    assert "tmax=1.5n" in last and "tsettle=30u" in last and "tmeas=49.5u" in last
