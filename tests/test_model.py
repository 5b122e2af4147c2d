import math
from pathlib import Path

import numpy as np
import pytest

from measure.model import compare, inl_error
from measure.records import MeasureError
from model import fit
from model.bench import ROOT, without_drawn

CASES = Path(__file__).parent / "cases"
LSB = 0.0125


def straight(peak=0.0, at=None):
    """0.2 V + code LSB, with a bump of peak LSB at one code."""
    return {c: 0.2 + LSB * (c + (peak if c == at else 0.0)) for c in range(64)}


# string

def test_string_units_from_tap_voltages():
    current = 62.5e-6
    taps = {k: 0.2 + 0.0125 * k for k in range(1, 64)}
    units = fit.string_units(taps, current)
    assert len(units) == 64
    assert units[0] == pytest.approx(200.0, rel=1e-9)
    assert units[63] == pytest.approx(200.0, rel=1e-9)


def test_one_long_unit_is_found_where_it_is():
    current = 0.8 / (63 * 200 + 800)
    volts, taps = 0.2, {}
    for k in range(1, 64):
        volts += current * (800 if k == 32 else 200)
        taps[k] = volts
    units = fit.string_units(taps, current)
    assert units[31] == pytest.approx(800.0, rel=1e-9)
    assert units[30] == pytest.approx(200.0, rel=1e-9)
    assert units[63] == pytest.approx(200.0, rel=1e-9)


@pytest.mark.parametrize("taps, current", [
    ({k: 0.2 + 0.0125 * k for k in range(1, 63)}, 62.5e-6),
    ({k: 1.0 - 0.0125 * k for k in range(1, 64)}, 62.5e-6),
    ({k: 0.2 + 0.0125 * k for k in range(1, 64)}, -62.5e-6),
])
def test_missing_reversed_or_negative_string_fails(taps, current):
    with pytest.raises(fit.FitError):
        fit.string_units(taps, current)


def test_blocks_record_with_a_missing_tap_fails(tmp_path):
    (tmp_path / "blocks.txt").write_text((CASES / "blocks_tap_missing.txt").read_text())
    with pytest.raises(MeasureError):
        fit.fit(tmp_path)


# selector path

def test_path_conductance_fit_recovers_a_known_curve():
    volts = 0.2125 + 0.0125 * np.arange(64)
    conductance = 1e-3 * (0.4 + 2.0 * (volts - 0.6) ** 2)
    coefficients, residual = fit.path_fit(volts, 1 / conductance)
    assert coefficients[0] == pytest.approx(0.4e-3, rel=1e-6)
    assert coefficients[1] == pytest.approx(0.0, abs=1e-9)
    assert coefficients[2] == pytest.approx(2.0e-3, rel=1e-6)
    assert residual < 1e-3


@pytest.mark.parametrize("r_path", [np.full(63, 2e3), np.r_[np.full(63, 2e3), -1.0]])
def test_short_or_negative_path_record_fails(r_path):
    with pytest.raises(fit.FitError):
        fit.path_fit(0.2125 + 0.0125 * np.arange(r_path.size), r_path)


# gain network

def gain_rows(rin, rf_fast, rf_lp):
    rows = []
    for mode, rf in ((0, rf_lp), (1, rf_fast)):
        for tap in (0.2, 0.4, 0.8, 1.0):
            out = 1.2 - tap
            rows.append([mode, tap, 0.6, (0.6 - tap) / rin, (0.6 - out) / rf])
    return rows


def cap_rows(cf, csum):
    omega = 2 * math.pi * 1e6
    return [[mode, 1e6, -omega * (cf + csum), omega * cf, 0.0] for mode in (0, 1)]


def test_gain_network_values_and_modes_are_not_swapped():
    values = fit.gain_values(gain_rows(400e3, 417e3, 423e3), cap_rows(0.3e-12, 0.07e-12))
    assert values["rin_fast"] == pytest.approx(400e3, rel=1e-9)
    assert values["rf_fast"] == pytest.approx(417e3, rel=1e-9)
    assert values["rf_lp"] == pytest.approx(423e3, rel=1e-9)
    assert values["cf_lp"] == pytest.approx(0.3e-12, rel=1e-9)
    assert values["csum_net_fast"] == pytest.approx(0.07e-12, rel=1e-9)


def test_gain_network_with_reversed_currents_fails():
    rows = [[row[0], row[1], row[2], -row[3], -row[4]] for row in gain_rows(400e3, 417e3, 423e3)]
    with pytest.raises(fit.FitError):
        fit.gain_values(rows, cap_rows(0.3e-12, 0.07e-12))


def test_gain_network_missing_a_mode_fails():
    rows = [row for row in gain_rows(400e3, 417e3, 423e3) if row[0] == 0]
    with pytest.raises(fit.FitError):
        fit.gain_values(rows, cap_rows(0.3e-12, 0.07e-12))


# amplifier

def test_input_error_fit_gives_offset_sign_and_gain():
    out = np.linspace(0.15, 1.05, 181)
    u = out - 0.6
    error = -0.5e-3 + u / 700 + 2e-3 * u**3
    coefficients, residual = fit.error_fit(out, 0.6 - error)
    assert coefficients[0] == pytest.approx(-0.5e-3, abs=1e-9)
    assert 1 / coefficients[1] == pytest.approx(700, rel=1e-6)
    assert coefficients[3] == pytest.approx(2e-3, rel=1e-6)
    assert residual < 1e-9


def test_input_error_with_the_wrong_sign_fails():
    out = np.linspace(0.15, 1.05, 181)
    with pytest.raises(fit.FitError):
        fit.error_fit(out, 0.6 + (out - 0.6) / 700)


def test_input_error_sweep_too_narrow_fails():
    out = np.linspace(0.55, 0.65, 181)
    with pytest.raises(fit.FitError):
        fit.error_fit(out, 0.6 - (out - 0.6) / 700)


def one_pole(frequency, a0=1000.0, pole=1e3):
    return a0 / (1 + 1j * frequency / pole)


def test_unity_gain_and_output_resistance_of_a_known_amplifier():
    frequency = np.logspace(1, 8, 281)
    gain = -one_pole(frequency)
    v_sum = np.full(frequency.size, 1e-3 + 0j)
    ac = np.column_stack([frequency, (gain * v_sum).real, (gain * v_sum).imag,
                          frequency, v_sum.real, v_sum.imag])
    rout, cload = 5e3, 10e-12
    z = 1 / (1 / rout + 2j * math.pi * frequency * cload)
    zout = np.column_stack([frequency, z.real, z.imag])
    f_unity, r_found, f_integrator = fit.unity_gain(ac, zout)
    assert f_unity == pytest.approx(1e6, rel=0.01)
    assert r_found == pytest.approx(rout, rel=0.01)
    pole = 2 * math.pi * f_unity * rout * cload
    assert f_integrator == pytest.approx(f_unity * math.sqrt(1 + pole**2), rel=1e-6)


def test_gain_that_never_reaches_unity_fails():
    frequency = np.logspace(1, 3, 41)
    with pytest.raises(fit.FitError):
        fit.crossing(frequency, np.full(frequency.size, 10.0))


def ramp_wave(fall_rate, rise_rate):
    time = np.linspace(0, 11e-6, 11001)
    volts = np.full(time.size, 1.0)
    falling = (time >= 1e-6) & (time < 6e-6)
    volts[falling] = np.maximum(1.0 - fall_rate * (time[falling] - 1e-6), 0.2)
    rising = time >= 6e-6
    volts[rising] = np.minimum(0.2 + rise_rate * (time[rising] - 6e-6), 1.0)
    return np.column_stack([time, volts])


@pytest.mark.parametrize("fall_rate, rise_rate", [(5e6, 2e6), (2e6, 5e6)])
def test_slew_rates_keep_their_edges(fall_rate, rise_rate):
    rise, fall = fit.slew_rates(ramp_wave(fall_rate, rise_rate), 1e-6, 6e-6)
    assert rise == pytest.approx(rise_rate, rel=0.01)
    assert fall == pytest.approx(fall_rate, rel=0.01)


def test_output_that_does_not_move_fails():
    wave = ramp_wave(5e6, 2e6)
    wave[:, 1] = 0.6
    with pytest.raises(fit.FitError):
        fit.slew_rates(wave, 1e-6, 6e-6)


def test_model_card_lists_every_parameter():
    card = fit.model_card({"r1": 200.0, "ugf_fast": 4e6})
    assert card.splitlines() == [".model strumdac_fit strumdac_model", "+ r1=200", "+ ugf_fast=4000000"]


# comparison of the transfer curves

@pytest.mark.parametrize("transistor, model", [
    (straight(), straight(0.2, 20)),
    (straight(0.2, 20), straight()),
])
def test_inl_error_is_the_same_in_both_orders(transistor, model):
    error, code, _, _ = inl_error(transistor, model)
    assert error == pytest.approx(0.2, abs=1e-9)
    assert code == 20


def test_inl_error_picks_the_larger_of_two_bumps():
    model = straight(0.1, 10)
    model[40] += 0.3 * LSB
    error, code, _, _ = inl_error(straight(), model)
    assert error == pytest.approx(0.3, abs=1e-9)
    assert code == 40


def test_inl_error_ignores_a_shared_offset_and_gain():
    model = {c: 0.01 + 1.02 * v for c, v in straight(0.2, 20).items()}
    error, _, _, _ = inl_error(straight(0.2, 20), model)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_inl_error_needs_every_code():
    model = straight()
    del model[40]
    with pytest.raises(MeasureError):
        inl_error(straight(), model)


@pytest.mark.parametrize("folder", ["model_bowed", "model_straight"])
def test_bench_folder_gives_known_figures(folder, tmp_path):
    for record in (CASES / folder).iterdir():
        (tmp_path / record.name).write_text(record.read_text())
    figures = compare(tmp_path)
    assert figures["inl_error_lsb"] == pytest.approx(0.3, abs=0.002)
    model_peak = 0.3 if folder == "model_bowed" else 0.0
    assert figures["inl_lsb"] == pytest.approx(model_peak, abs=0.002)
    assert figures["model_settle_us"] == pytest.approx(0.0, abs=0.01)
    rows = np.loadtxt(tmp_path / "model_table.txt")
    assert rows.shape == (64, 5)
    assert rows[32, 4] - rows[32, 2] == pytest.approx(0.3 if folder == "model_bowed" else -0.3, abs=0.002)


def test_garbled_model_record_fails(tmp_path):
    for record in (CASES / "model_garbled").iterdir():
        (tmp_path / record.name).write_text(record.read_text())
    with pytest.raises(MeasureError):
        compare(tmp_path)


def test_missing_transistor_record_fails(tmp_path):
    for record in (CASES / "model_bowed").iterdir():
        if record.name != "linearity.txt":
            (tmp_path / record.name).write_text(record.read_text())
    with pytest.raises(MeasureError):
        compare(tmp_path)


# drawn blocks in the model bench

def netlist_of(tmp_path, *cells):
    path = tmp_path / "netlist.spice"
    path.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    return path


def test_drawn_selector_leaves_its_schematic_out(tmp_path):
    netlist = netlist_of(tmp_path, "strumdac_selector", "strumdac_tg")
    deck = (f"title\n.include {netlist}\n.include {ROOT}/spice/strumdac_selector.spice\n"
            ".include spice/strumdac_gain.spice\n")
    kept = without_drawn(deck, netlist)
    assert "strumdac_selector.spice" not in kept
    assert "spice/strumdac_gain.spice" in kept
    assert f".include {netlist}" in kept


def test_undrawn_selector_keeps_its_schematic(tmp_path):
    netlist = netlist_of(tmp_path, "strumdac_tg")
    deck = f"title\n.include {ROOT}/spice/strumdac_selector.spice\n"
    assert "strumdac_selector.spice" in without_drawn(deck, netlist)


def test_missing_project_netlist_fails(tmp_path):
    netlist = netlist_of(tmp_path, "strumdac_tg")
    with pytest.raises(OSError):
        without_drawn("title\n.include spice/strumdac_nowhere.spice\n", netlist)
