import shutil
from pathlib import Path

import numpy as np
import pytest

from lagless import MeasurementError, fit

from helpers import close, write_wrdata

CASES = Path(__file__).parent / "cases"
PREAMP = {"rf": 100e3, "cf": 0.2e-12, "f_loop": 15e6, "zeta_loop": 0.9, "tau_zero": 18e-9}
SHAPER = {"gain": 0.32, "tau_cr": 77e-9, "f_shaper": 6.7e6, "q_shaper": 0.77, "tau_out": 9.5e-9}
LOOP_GAIN = 5000  # pre over V(in), for a small virtual-ground swing


def ac_record(path, preamp=PREAMP, shaper=SHAPER, extra=None):
    """An AC record of a sensor current of 1 A, written as the model bench's deck writes it."""
    frequency = np.logspace(4, 9, 101)
    s = 2j * np.pi * frequency
    pre = fit.transimpedance(s, **preamp)
    out = pre * fit.shaper(s, **shaper) * (extra(s) if extra else 1)
    vin = -pre / LOOP_GAIN
    pin = (vin - pre) / fit.feedback_network(s, preamp["rf"], preamp["cf"])
    columns = [part(vector) for vector in (pre, out, vin, pin) for part in (np.real, np.imag)]
    write_wrdata(path, frequency, *columns)
    return path


def fitted_ac(path):
    frequency, record = fit.read_ac(path)
    found = fit.fit_feedback(frequency, record["in"], record["pre"], record["pin"])
    found |= fit.fit_preamp(frequency, record["pre"], found["rf"], found["cf"])
    found |= fit.fit_shaper(frequency, record["pre"], record["out"])
    return found


# AC KNOWN ANSWERS


def test_ac_parameters_come_back(tmp_path):
    found = fitted_ac(ac_record(tmp_path / "ac.txt"))
    for key, value in (PREAMP | SHAPER).items():
        assert found[key] == close(value, rel=1e-4), key


@pytest.mark.parametrize("factor", [0.5, 2])
def test_rf_scales(tmp_path, factor):
    preamp = PREAMP | {"rf": factor * PREAMP["rf"], "cf": PREAMP["cf"] / factor}
    found = fitted_ac(ac_record(tmp_path / "ac.txt", preamp=preamp))
    assert found["rf"] == close(factor * PREAMP["rf"], rel=1e-4)
    assert found["cf"] == close(PREAMP["cf"] / factor, rel=1e-4)
    assert found["gain"] == close(SHAPER["gain"], rel=1e-4)


def test_negative_shaper_gain_is_kept(tmp_path):
    found = fitted_ac(ac_record(tmp_path / "ac.txt", shaper=SHAPER | {"gain": -0.32}))
    assert found["gain"] == close(-0.32, rel=1e-4)
    assert found["tau_cr"] == close(SHAPER["tau_cr"], rel=1e-4)


def test_double_shaper_gain(tmp_path):
    found = fitted_ac(ac_record(tmp_path / "ac.txt", shaper=SHAPER | {"gain": 0.64}))
    assert found["gain"] == close(0.64, rel=1e-4)


def test_slow_output_pole_is_not_taken_for_the_cr(tmp_path):
    # With the output RC slower than the CR, the fit must still name the slow pole the CR
    shaper = SHAPER | {"tau_cr": 20e-9, "tau_out": 31e-9}
    found = fitted_ac(ac_record(tmp_path / "ac.txt", shaper=shaper))
    assert found["tau_cr"] == close(31e-9, rel=1e-4)
    assert found["tau_out"] == close(20e-9, rel=1e-4)
    assert found["gain"] == close(0.32 * 20 / 31, rel=1e-4)


def test_half_cr_moves_tau_cr(tmp_path):
    found = fitted_ac(ac_record(tmp_path / "ac.txt", shaper=SHAPER | {"tau_cr": SHAPER["tau_cr"] / 2}))
    assert found["tau_cr"] == close(SHAPER["tau_cr"] / 2, rel=1e-4)


def test_ordered_poles_keep_the_response():
    s = 2j * np.pi * np.logspace(5, 8.3, 60)
    for values in [(0.3, 20e-9, 6e6, 0.6, 31e-9), (0.3, 20e-9, 3e6, 0.3, 5e-9), (-0.3, 80e-9, 3e6, 0.45, 5e-9)]:
        ordered = fit.ordered_poles(*values)
        assert np.max(np.abs(fit.shaper(s, *ordered) - fit.shaper(s, *values))) < 1e-12
        assert ordered[1] >= ordered[4]
        assert np.sign(ordered[0]) == np.sign(values[0])


# AC BAD RECORDS


def test_swapped_preamplifier_sign_fails(tmp_path):
    path = ac_record(tmp_path / "ac.txt")
    frequency, record = fit.read_ac(path)
    with pytest.raises(fit.FitError, match="sign"):
        fit.fit_feedback(frequency, -record["in"], -record["pre"], record["pin"])


def test_resonance_the_shaper_cannot_hold_fails(tmp_path):
    def resonance(s):
        w = 2 * np.pi * 4e6
        return 1 / (1 + s / (5 * w) + (s / w) ** 2)

    path = ac_record(tmp_path / "ac.txt", extra=resonance)
    frequency, record = fit.read_ac(path)
    with pytest.raises(fit.FitError, match="misses its fit"):
        fit.fit_shaper(frequency, record["pre"], record["out"])


@pytest.mark.parametrize("case, message", [("model_ac_nan.txt", "finite"), ("model_ac_columns.txt", "vectors"),
                                           ("model_ac_short.txt", "points"), ("empty.txt", "fewer than two")])
def test_garbled_ac_record_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "ac.txt")
    with pytest.raises(MeasurementError, match=message):
        fitted_ac(tmp_path / "ac.txt")


def test_missing_ac_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        fit.read_ac(tmp_path / "ac.txt")


# OPERATING POINTS


def static_points(rf=100e3, rf_tc1=500e-6, ilsb=45e-9, ilsb_tc1=2200e-6, vin=0.557, vin_tc1=-0.42e-3, vin_tc2=0.57e-6, test=1e-6, sign=1):
    rows = []
    for temperature in fit.TEMPERATURES:
        offset = temperature - fit.ROOM
        rf_t, ilsb_t = rf * (1 + rf_tc1 * offset), ilsb * (1 + ilsb_tc1 * offset)
        vin_t = vin + vin_tc1 * offset + vin_tc2 * offset**2
        rows += [[temperature, 0, 0, vin_t, vin_t], [temperature, 0, test, vin_t + 2e-5, vin_t + 2e-5 - sign * rf_t * test],
                 [temperature, 31, 0, vin_t - 3e-5, vin_t - 3e-5 + 31 * rf_t * ilsb_t]]
    return np.array(rows)


def test_static_parameters_come_back():
    found = fit.fit_static(static_points())
    expected = {"rf_room": 100e3, "rf_tc1": 500e-6, "ilsb": 45e-9, "ilsb_tc1": 2200e-6, "vin": 0.557, "vin_tc1": -0.42e-3, "vin_tc2": 0.57e-6}
    for key, value in expected.items():
        assert found[key] == close(value, rel=1e-6), key


def test_double_rf_reads_double():
    found = fit.fit_static(static_points(rf=200e3))
    assert found["rf_room"] == close(200e3, rel=1e-6)
    assert found["ilsb"] == close(45e-9, rel=1e-6)


def test_negative_temperature_coefficient_is_kept():
    found = fit.fit_static(static_points(rf_tc1=-300e-6, ilsb_tc1=-1000e-6))
    assert found["rf_tc1"] == close(-300e-6, rel=1e-6)
    assert found["ilsb_tc1"] == close(-1000e-6, rel=1e-6)


def test_test_current_that_raises_pre_fails():
    with pytest.raises(fit.FitError, match="wrong way"):
        fit.fit_static(static_points(sign=-1))


def test_code_31_that_lowers_pre_fails():
    points = static_points()
    top = points[:, 1] == 31
    points[top, 4] = points[top, 3] - 0.1
    with pytest.raises(fit.FitError, match="wrong way"):
        fit.fit_static(points)


def test_missing_operating_point_fails():
    with pytest.raises(fit.FitError, match="expected one"):
        fit.fit_static(static_points()[1:])


def test_two_temperatures_fail():
    points = static_points()
    with pytest.raises(fit.FitError, match="three temperatures"):
        fit.fit_static(points[points[:, 0] != 105])


def test_printed_points_are_read():
    text = "noise\npoint -40 0 1e-6 587823 489435\npoint 27 31 0 557144 698679\n"
    table = fit.read_points(text)
    assert table.shape == (2, 5)
    assert table[0, 4] == close(0.489435, rel=1e-9)
    assert table[1, 1] == 31


@pytest.mark.parametrize("text", ["point -40 0 0 587823\n", "point -40 0 0 nan 1\n", "point -40 0 0 x 1\n", "nothing\n"])
def test_garbled_points_fail(text):
    with pytest.raises(fit.FitError):
        fit.read_points(text)


# DC SWEEP


@pytest.mark.parametrize("k2", [0.05, -0.05])
@pytest.mark.parametrize("rf", [100e3, 200e3])
def test_k2_comes_back(k2, rf):
    current = np.linspace(0, 2e-6, 21)
    pre = 0.63 - rf * current + k2 * (rf * current) ** 2
    found = fit.fit_k2(current, pre)
    assert found["k2"] == close(k2, rel=1e-6)
    assert found["rf_dc"] == close(rf, rel=1e-6)


def test_rising_sweep_fails():
    current = np.linspace(0, 2e-6, 21)
    with pytest.raises(fit.FitError, match="sign"):
        fit.fit_k2(current, 0.63 + 1e5 * current)


@pytest.mark.parametrize("count", [0, 4])
def test_short_sweep_fails(count):
    current = np.linspace(0, 2e-6, count)
    with pytest.raises(fit.FitError, match="need five"):
        fit.fit_k2(current, 0.63 - 1e5 * current)


def test_sweep_with_nan_fails():
    current = np.linspace(0, 2e-6, 21)
    pre = 0.63 - 1e5 * current
    pre[4] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit_k2(current, pre)


def test_sweep_record_is_read(tmp_path):
    current = np.linspace(0, 2e-6, 21)
    write_wrdata(tmp_path / "dc.txt", current, 0.63 - 1e5 * current)
    assert fit.read_sweep(tmp_path / "dc.txt")["rf_dc"] == close(1e5, rel=1e-6)


# SHAPER CURVATURE
TRAIN_CHARGES = 83e-15 * np.array([0.25, 0.5, 0.75, 1.0])  # C
TRAIN_GAIN = -0.34e12  # V/C, out's linear peak, negative first
STEP = 0.5e-9  # s
TAU = 30e-9  # s


def bent(linear, k2_out, k3_out):
    return linear + k2_out * linear**2 + k3_out * linear**3


def train_record(path, k2_out, k3_out, charges=TRAIN_CHARGES, gain=TRAIN_GAIN):
    """Triangles 1 us apart, and an out whose peak is the bent linear peak, as the train deck writes them."""
    time = np.arange(0, (len(charges) + 0.6) * 1e-6, STEP)
    current = np.zeros_like(time)
    vout = np.full_like(time, 0.8)
    offset = np.arange(0, 20 * TAU, STEP)
    shape = (offset / TAU) * np.exp(1 - offset / TAU)
    for index, charge in enumerate(charges):
        start = (index + 0.3) * 1e-6
        current += np.interp(time, [start, start + 2e-9, start + 42e-9], [0, charge / 21e-9, 0], left=0, right=0)
        first = int(round(start / STEP))
        vout[first:first + len(shape)] += bent(gain * charge, k2_out, k3_out) * shape
    write_wrdata(path, time, vout, current)
    return path


@pytest.mark.parametrize("k2_out, k3_out", [(-0.2, 2.5), (0.2, 2.5), (-0.2, -2.5), (-0.4, 5.0)])
@pytest.mark.parametrize("gain", [TRAIN_GAIN, -TRAIN_GAIN])
def test_curvature_comes_back(tmp_path, k2_out, k3_out, gain):
    found = fit.read_train(train_record(tmp_path / "train.txt", k2_out, k3_out, gain=gain))
    assert found["k2_out"] == close(k2_out, rel=1e-3)
    assert found["k3_out"] == close(k3_out, rel=1e-3)


def test_straight_train_has_no_curvature(tmp_path):
    found = fit.read_train(train_record(tmp_path / "train.txt", 0, 0))
    assert abs(found["k2_out"]) < 1e-3
    assert abs(found["k3_out"]) < 1e-2
    assert found["train_inl"] < 1e-4


def test_curvature_reads_as_the_trains_inl(tmp_path):
    # A parabola's least-squares line over four even steps misses every point by the curvature
    # times the squared step
    found = fit.read_train(train_record(tmp_path / "train.txt", -0.2, 0))
    fullscale = abs(TRAIN_GAIN) * TRAIN_CHARGES[-1]
    step = fullscale / 4
    assert found["train_inl"] == close(100 * 0.2 * step**2 / fullscale, rel=0.01)


def test_curvature_is_kept_in_the_charges_order():
    linear = TRAIN_GAIN * TRAIN_CHARGES
    order = [3, 0, 2, 1]
    found = fit.fit_curvature(TRAIN_CHARGES[order], bent(linear, -0.2, 2.5)[order])
    assert found["k2_out"] == close(-0.2, rel=1e-6)
    assert found["k3_out"] == close(2.5, rel=1e-6)


def test_kinked_peak_fails():
    peaks = bent(TRAIN_GAIN * TRAIN_CHARGES, -0.2, 2.5)
    peaks[1] *= 1.01
    with pytest.raises(fit.FitError, match="miss a cubic"):
        fit.fit_curvature(TRAIN_CHARGES, peaks)


def test_curvature_beyond_small_signal_fails():
    with pytest.raises(fit.FitError, match="reach"):
        fit.fit_curvature(TRAIN_CHARGES, bent(TRAIN_GAIN * TRAIN_CHARGES, -20, 0))


@pytest.mark.parametrize("charges, peaks", [
    (TRAIN_CHARGES[:3], TRAIN_GAIN * TRAIN_CHARGES[:3]),
    (TRAIN_CHARGES, np.append(TRAIN_GAIN * TRAIN_CHARGES[:3], np.nan)),
    (TRAIN_CHARGES, TRAIN_GAIN * TRAIN_CHARGES * [1, 1, -1, 1]),
    (TRAIN_CHARGES[[0, 1, 1, 3]], TRAIN_GAIN * TRAIN_CHARGES[[0, 1, 1, 3]]),
])
def test_bad_train_fails(charges, peaks):
    with pytest.raises(fit.FitError):
        fit.fit_curvature(charges, peaks)


def test_train_with_a_missing_pulse_fails(tmp_path):
    path = train_record(tmp_path / "train.txt", -0.2, 2.5, charges=TRAIN_CHARGES[[0, 1, 3]])
    with pytest.raises(fit.FitError, match="found 3 pulses"):
        fit.read_train(path)


def test_missing_train_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        fit.read_train(tmp_path / "train.txt")


@pytest.mark.parametrize("case, message", [("model_train_garbled.txt", "not a finite number"), ("model_train_columns.txt", "vectors"),
                                           ("empty.txt", "fewer than two")])
def test_garbled_train_record_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "train.txt")
    with pytest.raises(MeasurementError, match=message):
        fit.read_train(tmp_path / "train.txt")


# PRINTED LINES AND THE CARD


def test_tagged_line_is_read():
    assert fit.read_tagged("x\nquiescent 1.45 0.797\n", "quiescent", 2) == [1.45, 0.797]


@pytest.mark.parametrize("text", ["", "quiescent 1\nquiescent 2\n", "quiescent 1.45\n", "quiescent 1.45 abc\n"])
def test_garbled_tagged_line_fails(text):
    with pytest.raises(fit.FitError):
        fit.read_tagged(text, "quiescent", 2)


def card_parameters():
    return {key: 1.0 + index for index, key in enumerate(fit.CARD_ORDER)}


def test_card_reads_back():
    parameters = card_parameters() | {"gain": -0.3, "tau_cr": 7.7e-8}
    name, found = fit.read_card("text before\n" + fit.card("lagless_fit", parameters) + "\nafter\n")
    assert name == "lagless_fit"
    assert found == pytest.approx(parameters, rel=1e-7)


def test_card_without_a_parameter_fails():
    parameters = card_parameters()
    del parameters["tau_out"]
    with pytest.raises(fit.FitError, match="tau_out"):
        fit.card("lagless_fit", parameters)


def test_card_with_nan_fails():
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.card("lagless_fit", card_parameters() | {"rf": np.nan})


def test_missing_card_fails():
    with pytest.raises(fit.FitError, match="no lagless_channel card"):
        fit.read_card("rf_kohm = 100\n")


# PEAK GAIN
PEAK_FREQUENCY = np.logspace(4, 9, 101)
PEAK_SHAPER = {"gain": 0.36, "tau_cr": 67e-9, "f_shaper": 6.9e6, "q_shaper": 0.71, "tau_out": 10.7e-9}


def peak_response(scale=1.0):
    s = 2j * np.pi * PEAK_FREQUENCY
    return scale * fit.transimpedance(s, 100e3, 0.2e-12, 16e6, 0.98, 18e-9) * fit.shaper(s, **PEAK_SHAPER)


def test_impulse_response_of_a_pole():
    # 1/(1 + s tau) has the impulse response exp(-t/tau)/tau
    tau = 50e-9
    frequency = np.linspace(0, 20e9, 400001)
    found = fit.impulse_responses(frequency, 1 / (1 + 2j * np.pi * frequency * tau), np.array([50e-9, 100e-9]))
    assert found == pytest.approx(np.exp([-1, -2]) / tau, rel=2e-3)


@pytest.mark.parametrize("scale", [1.02, 0.5, -1.0])
def test_peak_gain_comes_back(scale):
    assert fit.peak_gain(PEAK_FREQUENCY, peak_response(scale), peak_response()) == pytest.approx(scale, rel=1e-9)


def test_peak_gain_is_taken_at_the_peak():
    # A measured response twice the model's but a tenth slower still reads near 2 at its own peak
    s = 2j * np.pi * PEAK_FREQUENCY
    slower = 2 * fit.transimpedance(s, 100e3, 0.2e-12, 16e6, 0.98, 18e-9) * fit.shaper(s, **(PEAK_SHAPER | {"tau_cr": 73.7e-9}))
    assert 1.9 < fit.peak_gain(PEAK_FREQUENCY, slower, peak_response()) < 2.3


def test_peak_gain_with_nan_fails():
    measured = peak_response()
    measured[40] = np.nan
    with pytest.raises(fit.FitError):
        fit.peak_gain(PEAK_FREQUENCY, measured, peak_response())


def test_peak_gain_without_a_peak_fails():
    with pytest.raises(fit.FitError):
        fit.peak_gain(PEAK_FREQUENCY, peak_response(), np.zeros_like(PEAK_FREQUENCY, dtype=complex))
