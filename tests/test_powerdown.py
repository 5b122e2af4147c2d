import math
from pathlib import Path

import pytest

from measure.powerdown import powerdown
from measure.records import MeasureError
from measure.wake import wake

CASES = Path(__file__).parent / "cases"
TARGET = 0.2 + 63 * 0.0125


@pytest.mark.parametrize("name, irefh, irefl, forward, worst_well", [
    ("pd_refh_worse", 3.0, 1.0, 0.05, "forward_vbp_v"),
    ("pd_refl_worse", 1.0, 3.0, 0.08, "forward_vsn_v"),
])
def test_off_levels_and_the_worst_of_each(name, irefh, irefl, forward, worst_well):
    figures = powerdown(CASES / f"{name}.txt")
    assert figures["idd_na"] == pytest.approx(50.0, rel=1e-3)
    assert figures["irefh_na"] == pytest.approx(irefh, rel=1e-3)
    assert figures["irefl_na"] == pytest.approx(irefl, rel=1e-3)
    assert figures["ref_na"] == pytest.approx(3.0, rel=1e-3)
    assert figures["out_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["forward_v"] == pytest.approx(forward, abs=1e-6)
    assert figures[worst_well] == pytest.approx(forward, abs=1e-6)
    assert figures["idd_on_ua"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("name, running", [("pd_uneven_late_on", 20 * 0.81 / 0.91), ("pd_uneven_early_on", 20 * 0.1 / 0.91)])
def test_running_current_is_a_mean_over_time(name, running):
    # the samples span 1.0 to 1.91 us; a plain mean of them would read 1.8 and 18.2 uA
    assert powerdown(CASES / f"{name}.txt")["idd_on_ua"] == pytest.approx(running, rel=0.02)


@pytest.mark.parametrize("name", ["pd_swapped", "pd_no_wave", "pd_short", "record_empty"])
def test_swapped_edge_and_broken_records_fail(name):
    with pytest.raises(MeasureError):
        powerdown(CASES / f"{name}.txt")


@pytest.mark.parametrize("name, tau", [("wake_fast", 1e-6), ("wake_slow", 2e-6)])
def test_wake_time_of_a_known_rise(name, tau):
    figures = wake(CASES / f"{name}.txt")
    assert figures["wake_us"] == pytest.approx(tau * math.log(TARGET / 0.00625) * 1e6, rel=0.01)
    assert figures["state_error_lsb"] < 0.01


def test_drifting_output_counts_as_not_woken():
    assert wake(CASES / "wake_drifting.txt")["wake_us"] == 999.0


@pytest.mark.parametrize("name", ["wake_running", "wake_garbled", "record_empty"])
def test_wrong_edge_and_broken_records_fail(name):
    with pytest.raises(MeasureError):
        wake(CASES / f"{name}.txt")
