import math
from pathlib import Path

import pytest

from measure.glitch import excursions
from measure.records import MeasureError

CASES = Path(__file__).parent / "cases"
RECOVER_BIG = 0.3 * math.log(20 / 6.25)
RECOVER_SMALL = 0.3 * math.log(8 / 6.25)


@pytest.mark.parametrize("name, rise, fall", [
    ("glitch_rise_worse", (21.0, RECOVER_BIG), (9.0, RECOVER_SMALL)),
    ("glitch_fall_worse", (9.0, RECOVER_SMALL), (21.0, RECOVER_BIG)),
])
def test_each_direction_and_the_worst(name, rise, fall):
    figures = excursions(str(CASES / f"{name}.txt"))
    assert figures["peak_rise_mv"] == pytest.approx(rise[0], rel=0.01)
    assert figures["peak_fall_mv"] == pytest.approx(fall[0], rel=0.01)
    assert figures["recover_rise_us"] == pytest.approx(rise[1], rel=0.02)
    assert figures["recover_fall_us"] == pytest.approx(fall[1], rel=0.02)
    assert figures["peak_mv"] == pytest.approx(21.0, rel=0.01)
    assert figures["recover_us"] == pytest.approx(RECOVER_BIG, rel=0.02)


@pytest.mark.parametrize("name", ["glitch_one_edge", "glitch_unknown_direction", "glitch_no_wave", "record_empty"])
def test_incomplete_records_fail(name):
    with pytest.raises(MeasureError):
        excursions(str(CASES / f"{name}.txt"))
