"""Tests of the trim check's code search."""

import re

import pytest

from hatchpump import trim_check
from hatchpump.measure import MeasureError


def test_crossing_interpolates():
    print("finding the zero crossing of a falling current")
    sweep = [-0.01, 0.0, 0.01, 0.02]
    current = [3e-9, 1e-9, -1e-9, -3e-9]
    assert trim_check.crossing(sweep, current) == pytest.approx(0.005)


def test_crossing_of_rising_current():
    print("finding the zero crossing of a rising current")
    assert trim_check.crossing([0.0, 0.01], [-1e-9, 3e-9]) == pytest.approx(0.0025)


def test_no_crossing_is_none():
    print("checking that a current of one sign has no crossing")
    assert trim_check.crossing([0.0, 0.01, 0.02], [1e-9, 2e-9, 3e-9]) is None


@pytest.mark.parametrize("first, second", [(-0.4e-3, 0.9e-3), (0.9e-3, -0.4e-3)])
def test_best_code_in_either_order(first, second):
    print(f"choosing between offsets {first * 1e3:+.1f} and {second * 1e3:+.1f} mV")
    found = {code: 0.01 for code in trim_check.CODES}
    found[11], found[12] = first, second
    found[0] = None
    assert trim_check.best_code(found) == (11 if abs(first) < abs(second) else 12)


def test_calibration_code_reads_bits():
    print("reading code 10110 from the trim nets")
    figures = {"cal_b4": 1.2, "cal_b3": 0.0, "cal_b2": 1.19, "cal_b1": 1.2, "cal_b0": 0.01}
    assert trim_check.calibration_code(figures, 1.2) == 0b10110


def test_calibration_code_rejects_a_middle_level():
    print("checking that a trim net halfway between levels fails")
    figures = {"cal_b4": 1.2, "cal_b3": 0.6, "cal_b2": 0.0, "cal_b1": 0.0, "cal_b0": 0.0}
    with pytest.raises(MeasureError):
        trim_check.calibration_code(figures, 1.2)


def write_codes(folder, offset_of, name="code", codes=trim_check.CODES):
    lines = []
    for code in codes:
        steps = range(trim_check.SWEEP_STEPS + 1)
        for step, x in zip(steps, trim_check.sweep_volts(code, steps)):
            lines.append(f" {step:.6e} {(x - offset_of(code)) * 1e-6:.6e}\n")
    (folder / f"{name}.txt").write_text("".join(lines))


def test_sweep_turns_at_every_code():
    print("checking that even codes sweep up, odd codes down, and each starts where the last ended")
    last = range(trim_check.SWEEP_STEPS + 1)
    assert trim_check.sweep_volts(0, [0, trim_check.SWEEP_STEPS]) == pytest.approx([-0.01, 0.01])
    assert trim_check.sweep_volts(1, [0, trim_check.SWEEP_STEPS]) == pytest.approx([0.01, -0.01])
    for code in range(1, 32):
        assert trim_check.sweep_volts(code, [0])[0] == pytest.approx(trim_check.sweep_volts(code - 1, last)[-1])


def test_offsets_of_odd_codes_read_downward(tmp_path):
    print("reading an offset of -7.3 mV from a code swept downward")
    write_codes(tmp_path, lambda code: -7.3e-3 if code == 5 else 0.0)
    assert trim_check.offsets(tmp_path)[5] == pytest.approx(-7.3e-3)


def test_offsets_find_the_best_code(tmp_path):
    print("searching 32 codes of 1 mV a step about an offset of 3.4 mV")
    write_codes(tmp_path, lambda code: 3.4e-3 - (code - 16) * 1e-3)
    found = trim_check.offsets(tmp_path)
    assert found[16] == pytest.approx(3.4e-3)
    assert trim_check.best_code(found) == 19


def test_missing_code_record_fails(tmp_path):
    print("checking that a missing code record fails")
    with pytest.raises(MeasureError):
        trim_check.offsets(tmp_path)


def test_short_record_fails(tmp_path):
    print("checking that a record of 31 codes fails")
    write_codes(tmp_path, lambda code: 0.0, codes=range(31))
    with pytest.raises(MeasureError):
        trim_check.offsets(tmp_path)


def test_garbled_record_fails(tmp_path):
    print("checking that a garbled record fails")
    (tmp_path / "code.txt").write_text(" 0.0 1e-9\n 1e-3 nothing\n")
    with pytest.raises(MeasureError):
        trim_check.offsets(tmp_path)


def test_no_crossing_anywhere_fails(tmp_path):
    print("checking that a search with no crossing at any code fails")
    write_codes(tmp_path, lambda code: 0.2)
    with pytest.raises(MeasureError):
        trim_check.offsets(tmp_path)


def test_main_fails_outside_signoff(monkeypatch):
    print("checking that the bench fails outside signoff")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim_check.main() == 1


def test_main_reports_the_distance(tmp_path, monkeypatch, capsys):
    print("running the bench on a simulated log and records")
    write_codes(tmp_path, lambda code: 2.2e-3 - (code - 16) * 1e-3)
    write_codes(tmp_path, lambda code: 1.2e-3 - (code - 16) * 1e-3, "boost")

    def fake(deck, folder, name):
        path = tmp_path / f"{name}.log"
        path.write_text("cal_b4 = 1.2\ncal_b3 = 0\ncal_b2 = 0\ncal_b1 = 0\ncal_b0 = 1.2\ncal_fault = 0\n")
        return path

    monkeypatch.setattr(trim_check, "simulate", fake)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    for name, value in (("SIGNOFF_VDD", "2.2"), ("SIGNOFF_VLOGIC", "1.2"), ("SIGNOFF_VREF", "0.9")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(trim_check, "VVP", tmp_path / "code.txt")
    assert trim_check.main() == 0
    out = capsys.readouterr().out
    assert "cal_code = 17" in out and "\nbest_code = 18" in out and "boost_best_code = 17" in out
    assert "trim_error_codes = 1" in out
    assert (tmp_path / "ctrl.vvp").is_symlink()


def test_search_deck_names_the_link():
    print("checking that the search deck names the controller's link, since ngspice lowers the case of the path")
    search = trim_check.deck("/h/header.spice", "/h/cells.spice", 2.2, 1.2, 0.9, "search", "./ctrl.vvp")
    assert 'sim_args=["./ctrl.vvp"]' in search and str(trim_check.VVP) not in search



def test_search_and_code_decks_split_the_run():
    print("checking that the search runs in d_cosim and the DC sweeps in a deck without it")
    search = trim_check.deck("/h/header.spice", "/h/cells.spice", 2.2, 1.2, 0.9, "search")
    codes = trim_check.deck("/h/header.spice", "/h/cells.spice", 2.2, 1.2, 0.9, "codes")
    assert "d_cosim" in search and "tran 1n" in search and "dc VX" not in search
    assert "d_cosim" not in codes and "tran " not in codes and "alter RL" not in codes
    assert "RSTRIM4 STRIM4 TRIM4 200" in codes and "RLTRIM4 LT4 TRIM4 200" in search
    assert f"dc VX 0 {trim_check.SWEEP_STEPS} 1 VCODE 0 31 1" in codes and trim_check.SWEEP_STEPS == 40
    assert "VX X 0 dc 20" in codes and "(0.5m*v(X)-10m)" in codes
    assert "VHOLD VH 0 dc 0.688" in codes
    assert "alter VHOLD dc = 0.42" in codes
    assert codes.count("dc VX") == 2
    assert search.rstrip().endswith(".end") and codes.rstrip().endswith(".end")


def test_both_decks_hold_the_same_instances_in_order():
    print("checking that one seed draws the same mismatch in both decks")
    def instances(text):
        return [line for line in text.splitlines() if line[:1] in "XM"]
    search = trim_check.deck("/h/header.spice", "/h/cells.spice", 2.2, 1.2, 0.9, "search")
    codes = trim_check.deck("/h/header.spice", "/h/cells.spice", 2.2, 1.2, 0.9, "codes")
    assert instances(search) == instances(codes)
    assert len(instances(codes)) >= 14


def test_timing_follows_the_controller():
    print("checking the bench's search timing against the controller's parameters")
    text = (trim_check.ROOT / "rtl/hatchpump_ctrl.sv").read_text()
    parameters = {name: int(value) for name, value in re.findall(r"parameter int (\w+) = (\d+)", text)}
    assert parameters["WAIT_CYCLES"] == trim_check.WAIT_CYCLES
    assert parameters["PRECHARGE_CYCLES"] == trim_check.PRECHARGE_CYCLES
    high, low = parameters["HIGH_STEP_CYCLES"], parameters["LOW_STEP_CYCLES"]
    assert trim_check.STEP_CYCLES == (high, high, low, low, low)
    assert trim_check.PRECHARGE_CYCLES < min(trim_check.STEP_CYCLES)
