"""Tests of the start-up bench's decks and phase census."""

import re
from pathlib import Path

import pytest

from hatchpump import startup, trim_check
from hatchpump.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_phase_usage_takes_differences():
    print("splitting running totals into the three phases")
    text = (CASES / "startup_phases.log").read_text()
    usage = startup.phase_usage(text, "case")
    assert list(usage) == ["ramp", "calibration", "settling"]
    assert usage["ramp"]["accept"] == 5401
    assert usage["calibration"]["accept"] == 22401 - 5401
    assert usage["calibration"]["trantime"] == pytest.approx(100.0)
    assert usage["settling"]["rejected"] == 13134 - 3134


def test_phase_usage_needs_every_phase():
    print("checking that a log cut after the calibration fails")
    text = (CASES / "startup_phases.log").read_text().split("phase settling")[0]
    with pytest.raises(MeasureError, match="not ramp, calibration, settling"):
        startup.phase_usage(text, "case")


def test_phase_usage_rejects_a_garbled_line():
    print("checking that a garbled usage line fails")
    text = (CASES / "startup_phases.log").read_text().replace("Accepted timepoints = 22401", "Accepted timepoints: 22401")
    with pytest.raises(MeasureError, match="phase calibration has no line 'Accepted timepoints"):
        startup.phase_usage(text, "case")


def test_level_deck_sets_the_code():
    print("writing the 1 mA deck at code 21")
    text = startup.level_deck("header.spice", "cells.spice", 21)
    assert re.findall(r"(?m)^\.param trim=\d+", text) == [".param trim=21"]
    assert text.startswith("* Converter at 1 mA after calibration\n.include \"header.spice\"\n.include \"cells.spice\"")
    assert "XDUT PVIN AVIN VOUT" in text and ".include" not in text.split("cells.spice", 1)[1]


@pytest.mark.parametrize("code", [-1, 32, 14.5])
def test_level_deck_rejects_a_code_outside_the_range(code):
    print(f"checking that trim code {code} is refused")
    with pytest.raises(MeasureError, match="not a whole number"):
        startup.level_deck("header.spice", "cells.spice", code)


def test_startup_deck_names_the_link():
    print("writing the start-up deck with the controller linked beside it")
    text = startup.startup_deck("header.spice", "cells.spice", "./ctrl.vvp")
    assert 'sim_args=["./ctrl.vvp"]' in text and "$ROOT" not in text
    assert "XDUT PVIN AVIN VOUT" in text


def test_sample_deck_ends_where_hold_falls():
    print("writing the start-up deck of a mismatch sample, which ends where HOLD falls")
    whole = startup.startup_deck("header.spice", "cells.spice", "./ctrl.vvp")
    short = startup.startup_deck("header.spice", "cells.spice", "./ctrl.vvp", settle=False)
    assert re.findall(r"(?m)^\.param settle=\d", whole) == [".param settle=1"]
    assert re.findall(r"(?m)^\.param settle=\d", short) == [".param settle=0"]
    assert ".csparam settle={settle}" in short and "if settle < 0.5" in short


def test_deck_ends_a_phase_that_stopped_short():
    print("checking that the deck quits where a phase stopped short, rather than resume from 0")
    text = startup.startup_deck("header.spice", "cells.spice", "./ctrl.vvp")
    control = text.split(".control", 1)[1]
    ramp, calibration = control.index("if v(RSTN)[last] < 0.5"), control.index("if v(HOLD)[last] > 0.5")
    resumes = [match.start() for match in re.finditer(r"(?m)^resume\s*$", control)]
    assert len(resumes) == 2 and ramp < resumes[0] < calibration < resumes[1]


def fake_runs(folder, startup_text, calls):
    """A simulate() that writes the start-up and level logs and records that it was called."""
    def fake(deck, run_folder, name):
        calls.append((name, deck))
        path = folder / f"{name}.log"
        usage = "Transient analysis time = 1\nTransient iterations = 1\nTransient timepoints = 1\nAccepted timepoints = 1\nRejected timepoints = 0\n"
        if name == "startup":
            path.write_text(startup_text.replace("USAGE", usage))
        else:
            path.write_text("phase level\n" + usage + "vout_1m_v = 0.9\nvctrl_1m_v = 0.7\nlevel_bottom_min_v = -0.1\n")
        return path
    return fake


def test_sample_reads_only_the_code_and_the_level(tmp_path, monkeypatch, capsys):
    print("running a mismatch sample on simulated logs")
    calls = []
    text = "phase ramp\nUSAGE" + "phase calibration\nUSAGE" + "b4 = 1.2\nb3 = 0\nb2 = 0\nb1 = 1.2\nb0 = 0\nfault_v = 0\n"
    monkeypatch.setattr(startup, "simulate", fake_runs(tmp_path, text, calls))
    monkeypatch.setattr(startup, "measure_folder", lambda *args: (1e2, 3))
    monkeypatch.setattr(trim_check, "VVP", tmp_path / "ctrl.txt")
    (tmp_path / "ctrl.txt").write_text("")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert startup.main() == 0
    out = capsys.readouterr().out
    assert "trim_code = 18" in out and "vout_1m_v = 0.90000" in out and "vout_1m_drift_mv_per_us = 0.1" in out
    assert "settle_us" not in out and "bottom_min_v = " not in out.replace("level_bottom_min_v = ", "")
    assert [name for name, _ in calls] == ["startup", "level"] and ".param settle=0" in calls[0][1]


def test_both_decks_hold_the_same_instances():
    print("checking that both decks instantiate the same subcircuits in the same order")
    def instances(text):
        return re.findall(r"(?im)^(x\S*)\s", text)
    start = startup.startup_deck("header.spice", "cells.spice", "./ctrl.vvp")
    level = startup.level_deck("header.spice", "cells.spice", 3)
    assert instances(start) == instances(level) and instances(start)


def test_loaded_startup_deck_names_the_link_and_the_load():
    print("writing the start-up deck into 900 ohm with the controller linked beside it")
    from hatchpump import startup_load
    text = startup.startup_deck("header.spice", "cells.spice", "./ctrl.vvp", startup_load.DECK)
    assert 'sim_args=["./ctrl.vvp"]' in text and "$ROOT" not in text
    assert re.search(r"(?m)^\.param rload=900\b", text)
    assert re.search(r"(?m)^RLOAD VOUT 0 \{rload\}", text)


def test_loaded_startup_deck_measures_from_ready():
    print("checking that the loaded start-up's window starts 0.5 us after READY")
    from hatchpump import startup_load
    text = startup_load.DECK.read_text()
    assert "let from = ready_s + 0.5u" in text
    assert re.search(r"(?m)^meas tran vout_mean_v avg v\(VOUT\) from=\$&from to=\$&tend$", text)


def test_a_deck_without_the_controller_is_refused(tmp_path):
    print("refusing a deck that does not name the controller's simulation file")
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain deck\nR1 A 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        startup.startup_deck("header.spice", "cells.spice", "./ctrl.vvp", deck)
