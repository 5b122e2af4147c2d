"""Parameters of the Verilog-A model of strumdac from simulations of its blocks."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from measure.records import MeasureError, read_records, table
from measure.waves import read_wrdata

UNITS = 64
VCM = 0.6
VREFL = 0.2
VREFH = 1.0
CLOAD = 10e-12
PATH_DEGREE = 6
ERROR_DEGREE = 7
ERROR_SPAN = 0.41
CAP_HZ = 1e6
INPUT_CAP_HZ = 1e5
MODES = {1: "fast", 0: "lp"}

# edges of the amplifier's step: start of the fall, and its width in each mode (see decks/amp.sp)
AMP_WINDOWS = {"start": 1e-6, "fast": 5e-6 + 1e-9, "lp": 10e-6 + 1e-9}


class FitError(MeasureError):
    """A block simulation cannot give a model parameter."""


def string_units(taps, current):
    """Unit resistances from the 63 inner tap voltages and the string current."""
    if sorted(taps) != list(range(1, UNITS)):
        raise FitError("the string record needs taps 1 to 63 once each")
    if not current > 0:
        raise FitError(f"string current {current} is not positive")
    volts = [VREFL] + [taps[k] for k in range(1, UNITS)] + [VREFH]
    steps = np.diff(volts)
    if np.any(steps <= 0):
        raise FitError("the tap voltages do not rise from vrefl to vrefh")
    return list(steps / current)


def path_fit(tap_volts, r_path, degree=PATH_DEGREE):
    """Coefficients of the path conductance against V(tap) - vcm, lowest order first, and the
    worst resistance residual.

    The conductance, the sum of the two devices' own, is fitted because the resistance peaks
    sharply where both devices are weak."""
    tap_volts = np.asarray(tap_volts, dtype=float)
    r_path = np.asarray(r_path, dtype=float)
    if tap_volts.size != UNITS or r_path.size != UNITS:
        raise FitError("the path record needs one row per code")
    if np.any(r_path <= 0):
        raise FitError("a path resistance is not positive")
    coefficients = np.polynomial.polynomial.polyfit(tap_volts - VCM, 1 / r_path, degree)
    conductance = np.polynomial.polynomial.polyval(tap_volts - VCM, coefficients)
    if np.any(conductance <= 0):
        raise FitError("the fitted path conductance is not positive")
    residual = r_path - 1 / conductance
    return list(coefficients), float(np.max(np.abs(residual)))


def resistance(volts, amperes):
    """Least-squares resistance through the origin of a set of voltage and current pairs."""
    volts = np.asarray(volts, dtype=float)
    amperes = np.asarray(amperes, dtype=float)
    conductance = np.dot(volts, amperes) / np.dot(volts, volts)
    if not conductance > 0:
        raise FitError("a resistance is not positive")
    return 1.0 / conductance


def gain_values(gain_rows, cap_rows):
    """Rin, Rf in each mode, Cf and the network's share of C(sum), from the gain network runs.

    A gain row is mode, V(tap), V(sum), I(tap source), I(out source), with V(out) = 1.2 V - V(tap).
    A cap row is mode, frequency and the imaginary parts of the sum, out and tap source currents
    for 1 V ac on sum.
    """
    values = {}
    for mode, name in MODES.items():
        rows = [row for row in gain_rows if row[0] == mode]
        if len(rows) < 2:
            raise FitError(f"the gain network needs two points or more in mode {mode}")
        rows = np.array(rows)
        tap, sum_, i_tap, i_out = rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 4]
        out = 2 * VCM - tap
        values[f"rin_{name}"] = resistance(sum_ - tap, i_tap)
        values[f"rf_{name}"] = resistance(sum_ - out, i_out)
        caps = [row for row in cap_rows if row[0] == mode]
        if len(caps) != 1:
            raise FitError(f"the gain network needs one ac point in mode {mode}")
        _, hertz, y_sum, y_out, y_tap = caps[0]
        omega = 2 * math.pi * hertz
        values[f"cf_{name}"] = y_out / omega
        values[f"csum_net_{name}"] = (-y_sum - y_out - y_tap) / omega
        if values[f"cf_{name}"] <= 0 or values[f"csum_net_{name}"] < 0:
            raise FitError(f"a gain network capacitance is negative in mode {mode}")
    return values


def error_fit(out_volts, sum_volts, degree=ERROR_DEGREE, span=ERROR_SPAN):
    """Input error vcm - V(sum) against u = V(out) - vcm as a polynomial, lowest order first.

    Only points with |u| <= span are fitted. The gain at u is the inverse of the slope.
    """
    u = np.asarray(out_volts, dtype=float) - VCM
    error = VCM - np.asarray(sum_volts, dtype=float)
    inside = np.abs(u) <= span
    if np.count_nonzero(inside) < 2 * (degree + 1):
        raise FitError("too few dc points inside the output range")
    if np.ptp(u[inside]) < span:
        raise FitError("the dc sweep does not cover the output range")
    coefficients = np.polynomial.polynomial.polyfit(u[inside], error[inside], degree)
    slope = np.polynomial.polynomial.polyval(u[inside], np.polynomial.polynomial.polyder(coefficients))
    if np.any(slope <= 0):
        raise FitError("the amplifier's gain changes sign inside the output range")
    residual = error[inside] - np.polynomial.polynomial.polyval(u[inside], coefficients)
    return list(coefficients), float(np.max(np.abs(residual)))


def crossing(frequency, magnitude, level=1.0):
    """First frequency at which magnitude falls through level, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the gain does not fall through unity inside the sweep")
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    return math.exp(x0 + (x1 - x0) * (math.log(level) - y0) / (y1 - y0))


def unity_gain(ac, zout, cload=CLOAD):
    """Unity-gain frequency and output resistance of the amplifier.

    ac: columns f, re, im of V(out) and f, re, im of V(sum); zout: f, re, im of V(out) for 1 A.
    The output resistance is |Z(out)| at the unity-gain frequency with the load capacitor
    taken out, and the model's integrator frequency is raised so that its gain, with the
    pole of that resistance and the load, is unity at the same frequency.
    """
    frequency = ac[:, 0]
    gain = (ac[:, 1] + 1j * ac[:, 2]) / (ac[:, 4] + 1j * ac[:, 5])
    f_unity = crossing(frequency, np.abs(gain))
    z_load = zout[:, 1] + 1j * zout[:, 2]
    z_amp = 1 / (1 / z_load - 2j * math.pi * zout[:, 0] * cload)
    rout = float(np.exp(np.interp(math.log(f_unity), np.log(zout[:, 0]), np.log(np.abs(z_amp)))))
    pole = 2 * math.pi * f_unity * rout * cload
    return f_unity, rout, f_unity * math.sqrt(1 + pole * pole)


def input_cap(ac, rin, hertz=INPUT_CAP_HZ):
    """Capacitance into the amplifier's sum pin, from the ac run with 1 V through rin."""
    k = int(np.argmin(np.abs(ac[:, 0] - hertz)))
    v_sum = ac[k, 4] + 1j * ac[k, 5]
    admittance = (1 - v_sum) / rin / v_sum
    cap = admittance.imag / (2 * math.pi * ac[k, 0])
    if cap <= 0:
        raise FitError("the amplifier's input capacitance is not positive")
    return float(cap)


def slew_rates(tran, t_fall, t_rise, low=0.3, high=0.7):
    """Slew rates in V/s of the falling edge after t_fall and the rising edge after t_rise.

    Each is the swing between the low and high shares of the step over the time between
    their crossings; the step starts at the level just before the edge and ends at the
    level just before the next one.
    """
    time, volts = tran[:, 0], tran[:, 1]
    edges = {"fall": (t_fall, t_rise), "rise": (t_rise, time[-1])}
    rates = {}
    for name, (start, stop) in edges.items():
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 3:
            raise FitError(f"no samples in the {name} window")
        before = float(np.interp(start, time, volts))
        after = float(volts[window][-1])
        swing = after - before
        if (swing < 0) != (name == "fall") or abs(swing) < 0.1:
            raise FitError(f"the output does not {name} by 0.1 V or more after {start} s")
        t = time[window]
        share = (volts[window] - before) / swing
        crossings = []
        for level in (low, high):
            k = int(np.argmax(share >= level))
            if share[k] < level or k == 0:
                raise FitError(f"the {name} edge does not reach {level:.0%} of its step")
            crossings.append(t[k - 1] + (t[k] - t[k - 1]) * (level - share[k - 1]) / (share[k] - share[k - 1]))
        if crossings[1] <= crossings[0]:
            raise FitError(f"the {name} edge crosses its levels out of order")
        rates[name] = (high - low) * abs(swing) / (crossings[1] - crossings[0])
    return rates["rise"], rates["fall"]


def amp_values(folder, mode, rin, windows):
    """Amplifier parameters of one mode from amp_*_MODE.dat in folder."""
    folder = Path(folder)
    name = MODES[mode]
    dc = read_wrdata(folder / f"amp_dc_{mode}.dat", 4)
    ac = read_wrdata(folder / f"amp_ac_{mode}.dat", 6)
    zout = read_wrdata(folder / f"amp_zout_{mode}.dat", 3)
    tran = read_wrdata(folder / f"amp_tran_{mode}.dat", 2)
    coefficients, residual = error_fit(dc[:, 1], dc[:, 3])
    f_unity, rout, f_integrator = unity_gain(ac, zout)
    t_fall = windows["start"]
    sr_rise, sr_fall = slew_rates(tran, t_fall, t_fall + windows[name])
    values = {f"vos_{name}": coefficients[0]}
    for order in range(1, ERROR_DEGREE + 1):
        values[f"g{order}_{name}"] = coefficients[order]
    values.update({
        f"ugf_{name}": f_integrator,
        f"sr_rise_{name}": sr_rise,
        f"sr_fall_{name}": sr_fall,
        f"rout_{name}": rout,
    })
    report = {
        f"error_residual_{name}_v": residual,
        f"unity_gain_{name}_hz": f_unity,
        f"gain_mid_{name}": 1 / coefficients[1],
        f"csum_amp_{name}": input_cap(ac, rin),
    }
    return values, report


def block_values(folder):
    """Gain network values from blocks.txt, needed before the amplifier runs."""
    path = Path(folder) / "blocks.txt"
    records = read_records(path)
    return gain_values(table(records, "gain", 5, path), table(records, "cap", 5, path))


def fit(folder):
    """Every model parameter from the block records in folder, and a report of the fit."""
    folder = Path(folder)
    path = folder / "blocks.txt"
    records = read_records(path)
    string = table(records, "string", 2, path)
    if len(string) != 1:
        raise FitError(f"{path}: one string row expected")
    taps = {}
    for tap, volts in table(records, "tap", 2, path):
        if tap != int(tap) or int(tap) in taps:
            raise FitError(f"{path}: bad or repeated tap {tap}")
        taps[int(tap)] = volts
    units = string_units(taps, -string[0][0])

    rows = sorted(table(records, "path", 3, path))
    if [row[0] for row in rows] != list(range(UNITS)):
        raise FitError(f"{path}: the path record needs every code from 0 to 63 once")
    path_coefficients, path_residual = path_fit([row[1] for row in rows], [row[2] for row in rows])

    gain = gain_values(table(records, "gain", 5, path), table(records, "cap", 5, path))

    parameters = {f"r{k + 1}": value for k, value in enumerate(units)}
    parameters.update({f"path_g{k}": value for k, value in enumerate(path_coefficients)})
    report = {"path_residual_ohm": path_residual}
    for mode, name in MODES.items():
        values, amp_report = amp_values(folder, mode, gain[f"rin_{name}"], AMP_WINDOWS)
        parameters.update(values)
        report.update(amp_report)
        parameters[f"rf_{name}"] = gain[f"rf_{name}"]
        parameters[f"cf_{name}"] = gain[f"cf_{name}"]
        parameters[f"csum_{name}"] = gain[f"csum_net_{name}"] + amp_report[f"csum_amp_{name}"]
    parameters["rin"] = 0.5 * (gain["rin_fast"] + gain["rin_lp"])
    return parameters, report


def model_card(parameters, name="strumdac_fit"):
    """An ngspice .model card for the OSDI model, one parameter a line."""
    lines = [f".model {name} strumdac_model"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


def write(folder, parameters, report):
    folder = Path(folder)
    (folder / "strumdac_model.json").write_text(
        json.dumps({"parameters": parameters, "report": report}, indent=1) + "\n")
    (folder / "strumdac_model.inc").write_text(
        "* written by model/fit.py from the block runs in this folder\n" + model_card(parameters))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.fit FOLDER", file=sys.stderr)
        return 2
    try:
        parameters, report = fit(argv[0])
    except MeasureError as error:
        print(f"fit error: {error}", file=sys.stderr)
        return 1
    write(argv[0], parameters, report)
    for key, value in report.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
