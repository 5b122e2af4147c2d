from pathlib import Path

import pytest

from measure.flow import flow_figures, pin_timing, read_figures, route_drc, timing_table
from measure.records import MeasureError

CASES = Path(__file__).parent / "cases"


def figures(name, drc=0):
    return flow_figures(read_figures(CASES / name), drc)


def test_worst_corner_is_picked_in_one_order():
    result = figures("flow_slow_setup_fast_hold.txt")
    assert result["setup_slack_ns"] == pytest.approx(4.4)
    assert result["hold_slack_ns"] == pytest.approx(0.27)


def test_worst_corner_is_picked_in_the_other_order():
    result = figures("flow_fast_setup_slow_hold.txt")
    assert result["setup_slack_ns"] == pytest.approx(4.4)
    assert result["hold_slack_ns"] == pytest.approx(0.27)


def test_route_violations_add_drc_and_antennas():
    assert figures("flow_slow_setup_fast_hold.txt", drc=2)["route_violations"] == 3
    assert figures("flow_fast_setup_slow_hold.txt", drc=0)["route_violations"] == 0


def test_pin_timing_known_answer():
    inputs, outputs = pin_timing(read_figures(CASES / "flow_slow_setup_fast_hold.txt"))
    rows = {(corner, name): (first, second) for corner, _, name, first, second in inputs + outputs}
    # setup is the period less the setup slack, hold is minus the hold slack
    assert rows[("slow", "code")] == pytest.approx((4.0, -1.5))
    assert rows[("fast", "load")] == pytest.approx((5.5 / 8, -3.7 / 8))
    # clock to output: min from the hold slack, max from the period less the setup slack
    assert rows[("slow", "s")] == pytest.approx((4.8, 5.4))
    assert rows[("fast", "mode_b")] == pytest.approx((3.8 / 8, 4.4 / 8))
    assert rows[("slow", "trim")] == pytest.approx((4.2, -1.3))
    assert rows[("fast", "en")] == pytest.approx((3.8 / 8, -1.4 / 8))
    assert rows[("slow", "on")] == pytest.approx((4.0, 4.6))
    assert rows[("fast", "tr_b")] == pytest.approx((3.6 / 8, 4.3 / 8))
    assert [row[0] for row in inputs[:3]] == ["slow"] * 3


def test_table_names_the_libraries():
    table = timing_table(read_figures(CASES / "flow_slow_setup_fast_hold.txt"))
    assert "sky130_fd_sc_hd__ss_n40C_1v28     code       4.000  -1.500" in table
    assert "sky130_fd_sc_hd__ff_n40C_1v56     s          0.600   0.675" in table


@pytest.mark.parametrize("name, message", [
    ("flow_truncated.txt", "before its end line"),
    ("flow_garbled.txt", "unreadable number"),
    ("flow_no_output.txt", "no output tr_b at fast"),
    ("flow_resized_driver.txt", "kit cells differ"),
    ("no_such_report.txt", "no such report"),
])
def test_truncated_garbled_incomplete_or_missing_report_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_figures(CASES / name)


@pytest.mark.parametrize("name, cell", [
    ("power_drive", "sky130_fd_sc_hd__buf_2"),
    ("trim_drive\\[5\\].complement_drive", "sky130_fd_sc_hd__inv_2"),
])
def test_resized_power_down_or_trim_driver_fails(tmp_path, name, cell):
    lines = (CASES / "flow_slow_setup_fast_hold.txt").read_text().splitlines()
    changed = [f"cell {name} {cell}" if line.startswith(f"cell {name} ") else line for line in lines]
    assert changed != lines
    (tmp_path / "report.txt").write_text("\n".join(changed) + "\n")
    with pytest.raises(MeasureError, match="kit cells differ"):
        read_figures(tmp_path / "report.txt")


def test_drc_count_from_report_and_router():
    assert route_drc(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.log") == 2


@pytest.mark.parametrize("report, log", [
    ("flow_drc_two.rpt", "flow_route_zero.log"),
    ("flow_drc_two.rpt", "flow_route_cut.log"),
    ("no_such.rpt", "flow_route_two.log"),
])
def test_disagreeing_or_missing_drc_reports_fail(report, log):
    with pytest.raises(MeasureError):
        route_drc(CASES / report, CASES / log)
