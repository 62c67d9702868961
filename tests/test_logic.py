"""Tests of the logic bench's runner."""

import pytest

from hatchpump import logic
from hatchpump.measure import MeasureError


def test_figure_reads_count():
    print("reading failures = 3 among progress lines")
    text = "case clean start-up\n  READY after 80 cycles\nfailures = 3\n"
    assert logic.figure(text, "failures", "log") == 3


def test_figure_ignores_other_names():
    print("reading unknown_outputs beside a line that only starts alike")
    text = "unknown_outputs_seen = 7\nunknown_outputs = 0\n"
    assert logic.figure(text, "unknown_outputs", "log") == 0


@pytest.mark.parametrize("text", [
    "",
    "case clean start-up\n",
    "failures = 0\nfailures = 0\n",
    "failures = 1.5\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 0 more\n",
])
def test_figure_fails_on_missing_or_garbled(text):
    print(f"rejecting {text!r}")
    with pytest.raises(MeasureError):
        logic.figure(text, "failures", "log")


def test_bench_fails_on_missing_source(tmp_path):
    print("failing when a source of the bench is missing")
    with pytest.raises(MeasureError, match="missing"):
        logic.bench(tmp_path, "logic", (logic.ROOT / "benches/no_such_bench.sv",), "failures")


def test_main_needs_run_folder(monkeypatch):
    print("failing outside a signoff run")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1


@pytest.mark.parametrize("body, message", [
    ("initial $fatal(1, \"stop\");", "vvp exited"),
    ("initial begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end", "vvp exited"),
    ("initial undeclared = 1;", "iverilog exited"),
    ("initial $display(\"case only\");", "no figure"),
])
def test_bench_fails_on_broken_simulation(tmp_path, body, message):
    print(f"failing a bench whose source is {body!r}")
    source = tmp_path / "broken.sv"
    source.write_text(f"module broken;\n  {body}\nendmodule\n")
    with pytest.raises(MeasureError, match=message):
        logic.bench(tmp_path, "broken", (source,), "failures")


def test_bench_reads_figure_of_simulation(tmp_path):
    print("reading failures = 2 from a small simulation")
    source = tmp_path / "tiny.sv"
    source.write_text('module tiny;\n  initial $display("failures = 2");\nendmodule\n')
    assert logic.bench(tmp_path, "tiny", (source,), "failures") == 2
