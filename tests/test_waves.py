import math
from pathlib import Path

import numpy as np
import pytest

from measure.loop import loops, output_range, phase_margin, range_margin
from measure.records import MeasureError, read_records
from measure.selector import selector, share_lsb
from measure.settle import NOT_SETTLED, settle_time, settling
from measure.startup import startup

CASES = Path(__file__).parent / "cases"
TOLERANCE = 0.00625


def expected_settle(tau, swing):
    return tau * math.log(swing / TOLERANCE)


@pytest.mark.parametrize("name, rise, fall", [("settle_rise_slow", 0.4e-6, 0.2e-6), ("settle_fall_slow", 0.2e-6, 0.4e-6)])
def test_settling_reports_each_edge_and_the_worst(name, rise, fall):
    figures = settling(str(CASES / f"{name}.txt"))
    swing = 0.7875
    assert figures["settle_to63_us"] == pytest.approx(expected_settle(rise, swing) * 1e6, rel=0.01)
    assert figures["settle_to0_us"] == pytest.approx(expected_settle(fall, swing) * 1e6, rel=0.01)
    assert figures["settle_us"] == pytest.approx(expected_settle(0.4e-6, swing) * 1e6, rel=0.01)


def test_swapped_finals_never_settle():
    time = np.linspace(0, 4e-6, 401)
    volts = 0.9875 - 0.7875 * np.exp(-time / 0.2e-6)
    assert settle_time(time, volts, 0.0, 4e-6, 0.2) == NOT_SETTLED
    assert settle_time(time, volts, 0.0, 4e-6, 0.9875) == pytest.approx(expected_settle(0.2e-6, 0.7875), rel=0.01)


def test_settling_without_waveform_raises():
    with pytest.raises(MeasureError):
        settling(str(CASES / "settle_missing.txt"))


def test_phase_margin_of_a_known_two_pole_loop():
    exact = np.loadtxt(CASES / "loop_two_pole" / "exact.dat")
    freq, gain = exact[:, 0], exact[:, 1] + 1j * exact[:, 2]
    margin, crossover = phase_margin(freq, gain)
    figures = loops(str(CASES / "loop_two_pole" / "loop.txt"))
    assert figures["pm_ota_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["crossover_ota_hz"] == pytest.approx(crossover, rel=0.02)
    assert 20 < margin < 90


def test_single_pole_margin_is_ninety_degrees():
    freq = np.logspace(0, 8, 161)
    gain = 1e4 / (1 + 1j * freq / 100.0)
    margin, crossover = phase_margin(freq, gain)
    assert margin == pytest.approx(90.0, abs=0.2)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_loop_that_never_reaches_unity_scores_zero():
    freq = np.logspace(0, 8, 161)
    margin, crossover = phase_margin(freq, 0.5 / (1 + 1j * freq / 100.0))
    assert (margin, crossover) == (0.0, 0.0)
    figures = loops(str(CASES / "loop_dead" / "loop.txt"))
    assert figures["pm_deg"] == 0.0
    assert loops(str(CASES / "loop_two_pole" / "loop.txt"))["pm_deg"] > 20


def test_railed_loop_counts_zero_and_wrong_sign_fails():
    assert loops(str(CASES / "loop_railed" / "loop.txt"))["pm_deg"] == 0.0
    assert loops(str(CASES / "loop_wrong_sign" / "loop.txt"))["pm_deg"] == 0.0


def test_range_margin_takes_the_nearer_end():
    assert range_margin(0.1, 0.0, 1.2) == pytest.approx(0.1)
    assert range_margin(1.1, 0.0, 1.2) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        range_margin(0.5, 1.2, 0.0)


def test_startup_known_answer():
    figures = startup(str(CASES / "startup_ok.txt"))
    assert figures["time_us"] == pytest.approx(2.0 + 2.0 * math.log(42 * 0.0125 / TOLERANCE), rel=0.02)


@pytest.mark.parametrize("name", ["startup_stuck", "startup_wrong_mode"])
def test_startup_into_a_wrong_state_fails(name):
    assert startup(str(CASES / f"{name}.txt"))["time_us"] == NOT_SETTLED


def test_selector_share_of_a_known_bump():
    figures = selector(str(CASES / "selector_bump.txt"))
    taps = np.array([1.0 - c * 0.0125 for c in range(64)])
    bump = 5e3 + 2e3 * np.exp(-((taps - 0.75) / 0.1) ** 2)
    line = bump[-1] + (bump[0] - bump[-1]) * (taps - taps[-1]) / (taps[0] - taps[-1])
    expected = np.max(np.abs(taps - 0.6) * np.abs(bump - line)) / 400e3 / 0.0125
    assert figures["share_lsb"] == pytest.approx(expected, rel=1e-3)
    assert figures["r_path_max_kohm"] == pytest.approx(7.0, abs=0.01)
    assert share_lsb(taps[::-1], bump[::-1]) == pytest.approx(expected, rel=1e-3)


def test_selector_short_record_raises():
    with pytest.raises(MeasureError):
        selector(str(CASES / "selector_short.txt"))


@pytest.mark.parametrize("name", ["record_nan.txt", "record_empty.txt"])
def test_record_reader_rejects_garbage(name):
    with pytest.raises(MeasureError):
        read_records(CASES / name)


def test_output_range_of_a_tanh_stage():
    vin = np.linspace(-0.2, 0.2, 801)
    vout = 0.5 + 0.3 * np.tanh(vin / 0.02)
    low, high = output_range(vin, vout)
    assert low == pytest.approx(0.5 - 0.3 / math.sqrt(2), abs=2e-3)
    assert high == pytest.approx(0.5 + 0.3 / math.sqrt(2), abs=2e-3)
    low, high = output_range(vin, 0.5 - 0.3 * np.tanh(vin / 0.02))
    assert (low, high) == pytest.approx((0.5 - 0.3 / math.sqrt(2), 0.5 + 0.3 / math.sqrt(2)), abs=2e-3)


def test_output_range_needs_a_rising_sweep():
    with pytest.raises(MeasureError):
        output_range([0.3, 0.2, 0.1, 0.0, -0.1], [0, 1, 2, 3, 4])


def test_loop_level_against_its_measured_range():
    inside = loops(str(CASES / "loop_level_inside" / "loop.txt"))
    outside = loops(str(CASES / "loop_level_outside" / "loop.txt"))
    assert inside["pm_deg"] > 20
    assert inside["range_ota_high_v"] == pytest.approx(0.5 + 0.3 / math.sqrt(2), abs=6e-3)
    assert outside["pm_deg"] == 0.0
