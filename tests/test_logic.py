import sys
from pathlib import Path

import pytest

from measure.logic import bench_failures, reset_unknowns
from measure.records import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_bench  # noqa: E402

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_passing_bench_gives_zero():
    assert bench_failures(text("logic_pass.log")) == 0


def test_failed_checks_are_counted():
    assert bench_failures(text("logic_three_fails.log")) == 3


def test_unknown_outputs_are_counted():
    assert reset_unknowns(text("reset_two_unknown.log")) == 2


@pytest.mark.parametrize("name, message", [
    ("logic_stopped.log", "stopped before"),
    ("logic_miscounted.log", "2, but 3 fail lines"),
    ("logic_garbled.log", "no 'failures = N'"),
    ("logic_nothing_checked.log", "judged nothing"),
])
def test_bench_that_stops_miscounts_or_checks_nothing_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        bench_failures(text(name))


def test_reset_test_that_stops_early_fails():
    with pytest.raises(MeasureError, match="stopped before"):
        reset_unknowns(text("reset_stopped.log"))


def test_bench_log_is_no_reset_log():
    with pytest.raises(MeasureError):
        reset_unknowns(text("logic_pass.log"))


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(logic_bench.VIEWS, "rtl", tmp_path / "no_such_ctrl.sv")
    with pytest.raises(MeasureError, match="no such file"):
        logic_bench.simulate(tmp_path, "rtl", "bench")


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken_ctrl.sv"
    broken.write_text("module strumdac_ctrl (input logic clk;\nendmodule\n")
    monkeypatch.setitem(logic_bench.VIEWS, "rtl", broken)
    with pytest.raises(MeasureError, match="iverilog failed"):
        logic_bench.simulate(tmp_path, "rtl", "bench")
