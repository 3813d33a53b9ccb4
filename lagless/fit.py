import re
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import least_squares

from lagless import MeasurementError, check_time, measure_pulses, read_wrdata
from lagless.inl import linearity

BAND = (100e3, 200e6)  # Hz, where the shaped pulse carries its energy
# The pin current also charges the input device's gate, which takes a share of it above a few
# tens of MHz, so the feedback network alone is fitted below this.
FEEDBACK_TOP = 20e6  # Hz
LEAST_POINTS = 12
PREAMP_TOLERANCE = 0.05  # of the largest transimpedance, worst distance in the band
SHAPER_TOLERANCE = 0.05  # of the shaper's peak gain
FEEDBACK_TOLERANCE = 0.03  # of Rf
ROOM = 27.0  # C, reference of the temperature coefficients
TEMPERATURES = (-40.0, 27.0, 105.0)  # C
TOP_CODE = 31
TRAIN_PULSES = 4
CURVE_TOLERANCE = 2e-4  # of the full-scale peak, worst distance of a peak from the cubic
CURVE_LIMIT = 0.1  # of the full-scale peak, largest share of the second- and third-order terms
PEAK_TIMES = np.arange(0, 200.25e-9, 0.25e-9)  # s after an impulse, searched for out's peak
POINT = re.compile(r"^point\s+(.*)$", re.M)


class FitError(MeasurementError):
    pass


# RECORDS
def read_ac(path):
    """Frequency and the complex pre, out, in and pin-current vectors of the AC record."""
    frequency, vectors = read_wrdata(path, (8,))
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequency does not rise from above zero")
    pre, out, vin, pin = (vectors[index] + 1j * vectors[index + 1] for index in range(0, 8, 2))
    return frequency, {"pre": pre, "out": out, "in": vin, "pin": pin}


def read_points(text):
    """Operating points printed as 'point TEMP CODE CURRENT VIN VPRE', voltages in uV, as rows of volts."""
    rows = []
    for line in POINT.findall(text):
        words = line.split()
        if len(words) != 5:
            raise FitError(f"operating point line holds {len(words)} values, expected 5: {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitError(f"operating point line is not numeric: {line!r}") from None
    table = np.array(rows)
    if rows:
        table[:, 3:] *= 1e-6
    if not rows or not np.all(np.isfinite(table)):
        raise FitError("no finite operating points were printed")
    return table


def read_tagged(text, tag, count):
    """The numbers of the one printed line that starts with the tag."""
    lines = re.findall(rf"^{re.escape(tag)}\s+(.*)$", text, re.M)
    if len(lines) != 1:
        raise FitError(f"'{tag}' was printed {len(lines)} times, expected once")
    words = lines[0].split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise FitError(f"the '{tag}' line is not numeric: {lines[0]!r}") from None
    if len(values) != count or not np.all(np.isfinite(values)):
        raise FitError(f"the '{tag}' line holds {len(values)} finite values, expected {count}")
    return values


def in_band(frequency, low, high):
    chosen = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(chosen) < LEAST_POINTS:
        raise FitError(f"{np.count_nonzero(chosen)} points between {low:.3g} and {high:.3g} Hz, need {LEAST_POINTS}")
    return chosen


def checked(values, names):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise FitError(f"non-finite fit of {', '.join(names)}: {values}")
    return values


# TRANSFER FUNCTIONS
def feedback_network(s, rf, cf):
    return rf / (1 + s * rf * cf)


def closed_loop(s, f_loop, zeta_loop, tau_zero):
    """Closed-loop factor T/(1+T): the zero that the feedback network puts in beta, over the pair."""
    w = 2 * np.pi * f_loop
    return (1 + s * tau_zero) / (1 + 2 * zeta_loop * s / w + (s / w) ** 2)


def transimpedance(s, rf, cf, f_loop, zeta_loop, tau_zero):
    """pre over the current into the sensor, which moves pre down."""
    return -feedback_network(s, rf, cf) * closed_loop(s, f_loop, zeta_loop, tau_zero)


def shaper(s, gain, tau_cr, f_shaper, q_shaper, tau_out):
    w = 2 * np.pi * f_shaper
    return gain * s * tau_cr / (1 + s * tau_cr) / (1 + s / (w * q_shaper) + (s / w) ** 2) / (1 + s * tau_out)


# FITS
def complex_fit(function, s, measured, starts, lower, upper, scale):
    """Least squares on real and imaginary parts, each point over the largest measured magnitude."""
    if not np.all(np.isfinite(measured)):
        raise FitError("the record holds a non-finite value")
    reference = np.max(np.abs(measured))
    if reference == 0:
        raise FitError("the record is zero in the band")

    def residual(parameters):
        error = (function(s, *parameters) - measured) / reference
        return np.concatenate([error.real, error.imag])

    best = None
    for start in starts:
        result = least_squares(residual, start, bounds=(lower, upper), x_scale=scale)
        if best is None or result.cost < best.cost:
            best = result
    error = np.max(np.abs(function(s, *best.x) - measured)) / reference
    return best.x, error


def at_bound(values, lower, upper, names):
    for value, low, high, name in zip(values, lower, upper, names):
        if np.isclose(value, low, rtol=1e-3, atol=0) or np.isclose(value, high, rtol=1e-3, atol=0):
            raise FitError(f"{name} ended at its bound ({value:.4g})")


def fit_feedback(frequency, vin, pre, pin):
    """Rf and Cf from the feedback network's impedance, (V(in) - V(pre)) over the pin current."""
    chosen = in_band(frequency, BAND[0], FEEDBACK_TOP)
    s = 2j * np.pi * frequency[chosen]
    impedance = (vin[chosen] - pre[chosen]) / pin[chosen]
    low = impedance[0].real
    if not np.isfinite(low) or low <= 0:
        raise FitError(f"the feedback network reads {low:.4g} ohm at {frequency[chosen][0]:.3g} Hz, so the record's sign or scale is wrong")
    lower, upper = [low / 10, 1e-15], [low * 10, 1e-10]
    (rf, cf), error = complex_fit(feedback_network, s, impedance, [[low, 20e-9 / low]], lower, upper, [low, 1e-13])
    if error > FEEDBACK_TOLERANCE:
        raise FitError(f"the feedback network misses its fit by {100 * error:.2f} % of Rf")
    at_bound((rf, cf), lower, upper, ("rf", "cf"))
    return dict(zip(("rf", "cf"), checked((rf, cf), ("rf", "cf"))))


def fit_preamp(frequency, pre, rf, cf):
    """Closed-loop pair and zero at Cd 20 pF, from pre over the current into the sensor."""
    chosen = in_band(frequency, *BAND)
    s = 2j * np.pi * frequency[chosen]
    names = ("f_loop", "zeta_loop", "tau_zero")
    lower, upper = [1e5, 0.05, 1e-11], [2e9, 10, 1e-6]
    starts = [[f_loop, zeta, rf * cf] for f_loop in (5e6, 15e6, 50e6) for zeta in (0.5, 1.0)]

    def model(s, f_loop, zeta_loop, tau_zero):
        return transimpedance(s, rf, cf, f_loop, zeta_loop, tau_zero)

    values, error = complex_fit(model, s, pre[chosen], starts, lower, upper, [1e7, 1, 1e-8])
    if error > PREAMP_TOLERANCE:
        raise FitError(f"the preamplifier misses its fit by {100 * error:.2f} % of its transimpedance")
    at_bound(values, lower, upper, names)
    return dict(zip(names, checked(values, names)))


def fit_shaper(frequency, pre, out):
    """Gain, CR, Sallen-Key pair and output RC from out over pre."""
    chosen = in_band(frequency, *BAND)
    s = 2j * np.pi * frequency[chosen]
    ratio = out[chosen] / pre[chosen]
    names = ("gain", "tau_cr", "f_shaper", "q_shaper", "tau_out")
    peak = np.max(np.abs(ratio))
    lower, upper = [-100 * peak, 1e-9, 1e5, 0.1, 1e-12], [100 * peak, 1e-5, 1e9, 10, 1e-6]
    starts = [[sign * peak, tau, f_shaper, q, 5e-9] for sign in (1, -1) for tau in (30e-9, 100e-9)
              for f_shaper in (3e6, 10e6) for q in (0.5, 1.0)]
    values, error = complex_fit(shaper, s, ratio, starts, lower, upper, [peak, 1e-8, 1e6, 1, 1e-9])
    if error > SHAPER_TOLERANCE:
        raise FitError(f"the shaper misses its fit by {100 * error:.2f} % of its peak gain")
    at_bound(values[1:], lower[1:], upper[1:], names[1:])
    if abs(values[0]) < 1e-3 * peak:
        raise FitError("the shaper's gain fitted to zero")
    return dict(zip(names, checked(ordered_poles(*values), names)))


def impulse_responses(frequency, response, times):
    """Impulse responses at the times from a one-sided frequency response (per unit charge), by the
    trapezoid rule on a linear frequency axis."""
    rotation = np.exp(2j * np.pi * np.outer(times, frequency))
    return 2 * trapezoid((response[None, :] * rotation).real, frequency, axis=1)


def peak_gain(frequency, measured, modelled, times=PEAK_TIMES):
    """Measured over modelled impulse response at the time of the measured one's largest excursion."""
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise FitError("a response for the peak gain holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("the frequencies for the peak gain do not increase")
    actual = impulse_responses(frequency, measured, times)
    at = int(np.argmax(np.abs(actual)))
    expected = impulse_responses(frequency, modelled, times[at:at + 1])[0]
    if at in (0, len(times) - 1) or abs(expected) < 1e-3 * abs(actual[at]):
        raise FitError(f"out's impulse response has no peak the model can match ({1e9 * times[at]:.3g} ns)")
    return float(actual[at] / expected)


def ordered_poles(gain, tau_cr, f_shaper, q_shaper, tau_out):
    """The same response with the slowest real pole as the CR and the fastest as the output RC.

    The fit can hand any real pole to the CR, since only gain times tau_cr is seen at low frequency.
    """
    w = 2 * np.pi * f_shaper
    if q_shaper <= 0.5:
        root = np.sqrt(1 - 4 * q_shaper**2)
        pair = sorted([(1 + root) / (2 * q_shaper * w), (1 - root) / (2 * q_shaper * w)])
        taus = sorted([tau_cr, tau_out, *pair])
        slow, fast = taus[-1], taus[0]
        middle = taus[1:3]
        f_shaper = 1 / (2 * np.pi * np.sqrt(middle[0] * middle[1]))
        q_shaper = np.sqrt(middle[0] * middle[1]) / (middle[0] + middle[1])
    else:
        slow, fast = max(tau_cr, tau_out), min(tau_cr, tau_out)
    return gain * tau_cr / slow, slow, f_shaper, q_shaper, fast


def fit_static(points):
    """V(in), Rf, Ilsb and their temperature coefficients from operating points.

    Every temperature needs code 0 and no current, code 0 with a test current, and code 31.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 5:
        raise FitError("operating points need five columns: temperature, code, current, V(in), V(pre)")
    temperatures = np.unique(points[:, 0])
    if len(temperatures) < 3 or not np.any(np.isclose(temperatures, ROOM)):
        raise FitError(f"operating points at {list(temperatures)} C, need three temperatures with {ROOM} C")

    def point(temperature, code, current):
        rows = points[np.isclose(points[:, 0], temperature) & (points[:, 1] == code) & np.isclose(points[:, 2], current, atol=1e-12)]
        if len(rows) != 1:
            raise FitError(f"{len(rows)} operating points at {temperature} C, code {code}, {current} A, expected one")
        return rows[0, 3], rows[0, 4]

    vin, rf, ilsb = [], [], []
    for temperature in temperatures:
        tested = points[np.isclose(points[:, 0], temperature) & (points[:, 1] == 0) & (points[:, 2] != 0)]
        if len(tested) != 1:
            raise FitError(f"{len(tested)} test-current points at {temperature} C, expected one")
        current = tested[0, 2]
        idle_in, idle_pre = point(temperature, 0, 0)
        test_in, test_pre = point(temperature, 0, current)
        top_in, top_pre = point(temperature, TOP_CODE, 0)
        vin.append(idle_in)
        rf.append(-((test_pre - test_in) - (idle_pre - idle_in)) / current)
        ilsb.append(((top_pre - top_in) - (idle_pre - idle_in)) / (TOP_CODE * rf[-1]))
    rf, ilsb = np.array(rf), np.array(ilsb)
    if np.any(rf <= 0):
        raise FitError(f"Rf reads {rf} ohm: the test current moved pre the wrong way")
    if np.any(ilsb <= 0):
        raise FitError(f"the DAC step reads {ilsb} A: code 31 moved pre the wrong way")

    offset = temperatures - ROOM
    vin_fit = np.polyfit(offset, vin, 2)
    rf_fit = np.polyfit(offset, rf, 1)
    ilsb_fit = np.polyfit(offset, ilsb, 1)
    names = ("vin", "vin_tc1", "vin_tc2", "rf_room", "rf_tc1", "ilsb", "ilsb_tc1")
    values = (vin_fit[2], vin_fit[1], vin_fit[0], rf_fit[1], rf_fit[0] / rf_fit[1], ilsb_fit[1], ilsb_fit[0] / ilsb_fit[1])
    return dict(zip(names, checked(values, names)))


def fit_k2(current, pre):
    """Second-order term of pre against a DC input current: pre = a - Rf I + k2 (Rf I)^2."""
    current, pre = np.asarray(current, dtype=float), np.asarray(pre, dtype=float)
    if current.shape != pre.shape or len(current) < 5:
        raise FitError(f"the DC sweep holds {len(current)} points, need five")
    checked(np.concatenate([current, pre]), ("the DC sweep",))
    if np.ptp(current) <= 0:
        raise FitError("the DC sweep's current does not move")
    square, linear, _ = np.polyfit(current, pre, 2)
    if linear >= 0:
        raise FitError("pre rises with the input current, so the sweep's sign is wrong")
    return {"k2": float(checked([square / linear**2], ("k2",))[0]), "rf_dc": -linear}


def read_sweep(path):
    current, (pre,) = read_wrdata(Path(path), (1,))
    return fit_k2(current, pre)


def fit_curvature(charges, peaks, pulses=TRAIN_PULSES):
    """Second- and third-order terms of out about its baseline, from shaper peaks against charge.

    The peaks are fitted as a cubic through zero, p = b1 x + b2 x^2 + b3 x^3 with x the charge over the
    largest. With the linear peak y = b1 x this reads p = y + k2_out y^2 + k3_out y^3, in the peak's own sign.
    """
    charges, peaks = np.asarray(charges, dtype=float), np.asarray(peaks, dtype=float)
    if charges.shape != (pulses,) or peaks.shape != (pulses,):
        raise FitError(f"the train holds {charges.size} charges and {peaks.size} peaks, expected {pulses}")
    checked(np.concatenate([charges, peaks]), ("the train's charges and peaks",))
    if not (np.all(charges * charges[0] > 0) and np.all(peaks * peaks[0] > 0)):
        raise FitError("the train's charges or peaks do not share one polarity")
    if len(np.unique(charges)) != pulses:
        raise FitError("the train holds the same charge twice")

    largest = int(np.argmax(np.abs(charges)))
    x = charges / charges[largest]
    basis = np.column_stack([x, x**2, x**3])
    coefficients = np.linalg.lstsq(basis, peaks, rcond=None)[0]
    linear, square, cube = coefficients
    fullscale = abs(peaks[largest])
    if np.sign(linear) != np.sign(peaks[largest]):
        raise FitError("the cubic's linear term has the opposite sign of the peaks")
    miss = np.max(np.abs(basis @ coefficients - peaks)) / fullscale
    if miss > CURVE_TOLERANCE:
        raise FitError(f"the peaks miss a cubic through zero by {100 * miss:.4f} % of full scale")
    bend = (abs(square) + abs(cube)) / abs(linear)
    if bend > CURVE_LIMIT:
        raise FitError(f"the second- and third-order terms reach {100 * bend:.2f} % of the peak at full scale")
    values = checked([square / linear**2, cube / linear**3], ("k2_out", "k3_out"))
    return {"k2_out": float(values[0]), "k3_out": float(values[1])}


def read_train(path, pulses=TRAIN_PULSES):
    """k2_out and k3_out from the train's record of out and the pin current, with the train's INL (%FS)."""
    time, (vout, current) = read_wrdata(Path(path), (2,))
    check_time(time, path)
    charges, peaks = measure_pulses(time, vout, current)
    if len(charges) != pulses:
        raise FitError(f"{path}: found {len(charges)} pulses, expected {pulses}")
    inl, _ = linearity(charges, peaks, pulses)
    return fit_curvature(charges, peaks, pulses) | {"train_inl": float(inl)}


# MODEL CARD
LOW_RANGE = ("rf", "cf", "f_loop", "zeta_loop", "tau_zero", "k2", "ilsb")
CARD_ORDER = ("vin", "vin_tc1", "vin_tc2", "rf", "rf_tc1", "cf", "f_loop", "zeta_loop", "tau_zero", "k2",
              "ilsb", "ilsb_tc1", "tau_cr", "f_shaper", "q_shaper", "tau_out", "gain", "gain_low", "baseline",
              "k2_out", "k3_out", "cmp_offset", "idd", *(f"{key}_low" for key in LOW_RANGE), "idd_low")


def card(name, parameters):
    missing = [key for key in CARD_ORDER if key not in parameters]
    if missing:
        raise FitError(f"the card lacks {', '.join(missing)}")
    values = checked([parameters[key] for key in CARD_ORDER], CARD_ORDER)
    lines = [f".model {name} lagless_channel"] + [f"+ {key}={value:.8g}" for key, value in zip(CARD_ORDER, values)]
    return "\n".join(lines) + "\n"


def read_card(text, name=None):
    """Parameters of a .model card of lagless_channel, as printed by card()."""
    label = re.escape(name) if name else r"\S+"
    found = re.search(rf"^\.model\s+({label})\s+lagless_channel\s*\n((?:\+.*\n?)+)", text, re.M | re.I)
    if not found:
        raise FitError("no lagless_channel card found")
    parameters = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", found[2]):
        try:
            parameters[key] = float(value)
        except ValueError:
            raise FitError(f"card value {key}={value} is not a number") from None
    missing = [key for key in CARD_ORDER if key not in parameters]
    if missing:
        raise FitError(f"the card lacks {', '.join(missing)}")
    return found[1], parameters
