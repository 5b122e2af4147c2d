from pathlib import Path

import pytest

from measure.records import MeasureError
from measure.trim import FAILED, figures, search, two_complement

CASES = Path(__file__).parent / "cases"


def figures_of(name):
    return figures(str(CASES / f"{name}.txt"))


@pytest.mark.parametrize("name, code, residual_mv", [
    ("trim_needs_lowest", -32, -0.1),
    ("trim_needs_highest", 31, 0.1),
    ("trim_upper_better", 3, 0.1),
    ("trim_lower_better", 2, -0.2),
])
def test_code_found(name, code, residual_mv):
    result = figures_of(name)
    assert result["code"] == code
    assert result["residual_signed_mv"] == pytest.approx(residual_mv, abs=1e-6)
    assert result["residual_mv"] == pytest.approx(abs(residual_mv), abs=1e-6)
    assert result["drift_mv"] == pytest.approx(1.2)


def test_no_sign_change_fails_the_sample():
    result = figures_of("trim_no_sign_change")
    assert result["code"] == FAILED
    assert result["residual_mv"] == FAILED
    assert result["drift_mv"] == FAILED


def test_halving_steps_from_code_zero():
    visited = []

    def offset_at(code):
        visited.append(code)
        return (code + 11.4) * 0.7e-3

    assert search(offset_at) == -11
    assert visited == [0, -16, -8, -12, -10, -11]


def test_lowest_code_takes_one_more_step():
    visited = []

    def offset_at(code):
        visited.append(code)
        return (code + 31.9) * 0.7e-3

    assert search(offset_at) == -32
    assert visited == [0, -16, -24, -28, -30, -31, -32]


def test_step_range_and_current():
    result = figures_of("trim_boundary_dip")
    assert result["step_mv"] == pytest.approx((0.7 * 63 - 0.2) / 63)
    assert result["step_min_mv"] == pytest.approx(0.5)
    assert result["step_max_mv"] == pytest.approx(0.7)
    assert result["range_down_mv"] == pytest.approx(22.4)
    assert result["range_up_mv"] == pytest.approx(0.7 * 31 - 0.2)
    assert result["range_mv"] == pytest.approx(0.7 * 31 - 0.2)
    assert result["untrimmed_mv"] == pytest.approx(-1.9)
    assert result["low_power_code"] == 5
    assert result["current_ua"] == pytest.approx(0.3)
    assert result["pin_na"] == pytest.approx(64.0)


@pytest.mark.parametrize("name", ["trim_code_missing", "trim_garbled", "trim_no_supply", "trim_no_drift", "trim_no_untrimmed",
                                  "trim_code_twice", "record_empty", "no_such_record"])
def test_incomplete_records_fail(name):
    with pytest.raises(MeasureError):
        figures_of(name)


def test_register_lines():
    assert two_complement(0) == [0, 0, 0, 0, 0, 0]
    assert two_complement(-32) == [0, 0, 0, 0, 0, 1]
    assert two_complement(31) == [1, 1, 1, 1, 1, 0]
    assert two_complement(-1) == [1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        two_complement(32)
