import math
from pathlib import Path

import pytest

from measure.records import MeasureError
from measure.trim_glitch import figures

CASES = Path(__file__).parent / "cases"
RECOVER_BIG = 0.3 * math.log(20 / 6.25)


@pytest.mark.parametrize("name, codes, difference, rise, fall", [
    ("trim_glitch_rise_worse", (11, 2), 9, 21.0, 9.0),
    ("trim_glitch_fall_worse", (-3, 4), 7, 9.0, 21.0),
])
def test_codes_and_each_direction(name, codes, difference, rise, fall):
    result = figures(str(CASES / f"{name}.txt"))
    assert (result["code_lp"], result["code_fast"]) == codes
    assert result["code_difference"] == difference
    assert result["peak_rise_mv"] == pytest.approx(rise, rel=0.01)
    assert result["peak_fall_mv"] == pytest.approx(fall, rel=0.01)
    assert result["peak_mv"] == pytest.approx(21.0, rel=0.01)
    assert result["recover_us"] == pytest.approx(RECOVER_BIG, rel=0.02)
    # the wave settles 1 mV higher after its edge into fast mode
    assert result["shift_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["shift_lsb"] == pytest.approx(0.08, abs=0.001)


def test_no_sign_change_counts_as_999():
    result = figures(str(CASES / "trim_glitch_no_sign_change.txt"))
    assert result["peak_mv"] == 999
    assert result["code_difference"] == 999
    assert result["shift_lsb"] == 999


@pytest.mark.parametrize("name", ["trim_glitch_code_range", "trim_glitch_code_fraction", "trim_glitch_no_codes",
                                  "trim_glitch_codes_twice", "record_empty"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        figures(str(CASES / f"{name}.txt"))
