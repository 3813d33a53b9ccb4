from pathlib import Path

import numpy as np
import pytest

from lagless import MeasurementError
from lagless import datasheet

from helpers import close, write_wrdata

CASES = Path(__file__).parent / "cases"
STEP = 0.1e-9  # s
TAU = 26e-9  # s, CR-RC^2 peak at 2 tau
BASE = 0.8  # V
GAIN = 0.3e12  # V/C at the peak


def shaped(time, start, peak):
    x = np.clip(time - start, 0, None) / TAU
    return peak * (x / 2) ** 2 * np.exp(2 - x)


def one_ns_record(charges, spacing=1e-6, sign=-1):
    """1 ns pulses (0.1 ns edges) a spacing apart from 300 ns, each giving a CR-RC^2 lobe of gain times charge."""
    time = np.arange(0, 300e-9 + len(charges) * spacing, STEP)
    current = np.full_like(time, 1e-10)
    vout = np.full_like(time, BASE)
    for index, charge in enumerate(charges):
        start = 300e-9 + index * spacing
        current += np.interp(time, [start, start + 0.1e-9, start + 1e-9, start + 1.1e-9], [0, charge / 1e-9, charge / 1e-9, 0], left=0, right=0)
        vout += shaped(time, start, sign * GAIN * charge)
    return time, vout, current


def triangle_record(peaks, sign=1):
    """Eight 2 ns / 40 ns triangles of k times 10 fC, 1 us apart, each with the given peak."""
    time = np.arange(0, (len(peaks) + 0.5) * 1e-6, 0.5e-9)
    current = np.zeros_like(time)
    vout = np.full_like(time, BASE)
    for k, peak in enumerate(peaks, 1):
        start = (k - 0.5) * 1e-6
        charge = k * 10e-15
        current += np.interp(time, [start, start + 2e-9, start + 42e-9], [0, charge / 21e-9, 0], left=0, right=0)
        vout += shaped(time, start, sign * peak)
    return time, vout, current


# NUMBERS AS WRITTEN IN A DECK


@pytest.mark.parametrize("text, value", [("10p", 1e-11), ("2.5P", 2.5e-12), ("1.5meg", 1.5e6), ("3m", 3e-3), ("1e-11", 1e-11), ("-4u", -4e-6)])
def test_spice_value(text, value):
    assert datasheet.spice_value(text) == close(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "10 p", "10pf", "ten"])
def test_spice_value_garbled_fails(text):
    with pytest.raises(MeasurementError):
        datasheet.spice_value(text)


# ROW VALUES OVER A SWEEP


def test_sweep_reads_each_point_in_its_place():
    table = datasheet.sweep(CASES / "datasheet_values.csv", "enc", ["tt", "ss_cold"], "cdet", ["10p", "20p"])
    assert table == {"tt": [1810.96, 2023.55], "ss_cold": [1890.25, 2150.5]}


def test_sweep_settings_in_either_order():
    table = datasheet.sweep(CASES / "datasheet_values.csv", "enc", ["ss_cold", "tt"], "cdet", ["20p", "10p"])
    assert table == {"ss_cold": [2150.5, 1890.25], "tt": [2023.55, 1810.96]}


def test_sweep_setting_written_otherwise():
    table = datasheet.sweep(CASES / "datasheet_values.csv", "enc", ["tt"], "cdet", ["1e-11", "20e-12"])
    assert table == {"tt": [1810.96, 2023.55]}


@pytest.mark.parametrize("corners, settings", [(["ff_hot"], ["10p"]), (["tt"], ["10p", "30p"]), (["tt"], ["15p"])])
def test_sweep_missing_point_fails(corners, settings):
    with pytest.raises(MeasurementError, match="no value"):
        datasheet.sweep(CASES / "datasheet_values.csv", "enc", corners, "cdet", settings)


@pytest.mark.parametrize("settings", [["10p", "20p"], ["20p", "10p"]])
def test_sweep_with_a_fixed_parameter(settings):
    table = datasheet.sweep(CASES / "datasheet_values.csv", "low_enc", ["tt"], "cdet", settings, {"lowgain": "1"})
    expected = {"10p": 6120.5, "20p": 6618.14}
    assert table["tt"] == [expected[setting] for setting in settings]


def test_sweep_with_a_fixed_parameter_missing_fails():
    with pytest.raises(MeasurementError):
        datasheet.sweep(CASES / "datasheet_values.csv", "low_enc", ["ss_cold"], "cdet", ["10p"], {"lowgain": "1"})


def test_sweep_missing_row_fails():
    with pytest.raises(MeasurementError, match="no value"):
        datasheet.sweep(CASES / "datasheet_values.csv", "inl", ["tt"], "cdet", ["10p"])


@pytest.mark.parametrize("case", ["datasheet_values_garbled.csv", "datasheet_values_twice.csv", "empty.txt", "missing.csv"])
def test_sweep_bad_file_fails(case):
    with pytest.raises(MeasurementError):
        datasheet.sweep(CASES / case, "enc", ["tt"], "cdet", ["10p", "20p"])


# PULSE RESPONSE


def test_pulse_trace_known_pulse(tmp_path):
    time, vout, current = one_ns_record([10e-15])
    write_wrdata(tmp_path / "response.txt", time, vout, current)
    offset, trace, charge = datasheet.read_response(tmp_path / "response.txt")
    assert charge == close(10e-15, rel=2e-3)
    assert offset[np.argmin(trace)] == pytest.approx(2 * TAU, abs=2 * STEP)
    assert trace.min() == close(-GAIN * 10e-15, rel=1e-3)
    assert abs(trace[np.searchsorted(offset, -1e-9)]) < 1e-9
    assert offset[0] < -100e-9


@pytest.mark.parametrize("charges", [[5e-15, 20e-15], [20e-15, 5e-15]])
def test_pulse_trace_takes_largest_charge(charges, tmp_path):
    time, vout, current = one_ns_record(charges)
    offset, trace, charge = datasheet.pulse_trace(time, vout, current)
    assert charge == close(20e-15, rel=2e-3)
    assert trace.min() == close(-GAIN * 20e-15, rel=2e-3)
    assert offset[-1] < 1e-6


def test_pulse_trace_positive_lobe():
    time, vout, current = one_ns_record([10e-15], sign=1)
    _, trace, _ = datasheet.pulse_trace(time, vout, current)
    assert trace.max() == close(GAIN * 10e-15, rel=1e-3)


@pytest.mark.parametrize("case", ["linearity_garbled.txt", "empty.txt", "missing.txt"])
def test_response_bad_file_fails(case):
    with pytest.raises(MeasurementError):
        datasheet.read_response(CASES / case)


# INL POINTS


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_points_quadratic(sign, tmp_path):
    # Residuals of k^2 from its own line over k = 1..8 are k^2 - 9k + 15
    gain, compression = 0.025, 2e-4
    k = np.arange(1, 9)
    write_wrdata(tmp_path / "linearity_low.txt", *triangle_record(gain * k - compression * k**2, sign))
    charges, spread, fullscale = datasheet.read_inl(tmp_path / "linearity_low.txt")
    expected = -100 * compression * (k**2 - 9 * k + 15) / (8 * gain - 57 * compression)
    assert charges == pytest.approx(k * 10e-15, rel=2e-3)
    assert spread == pytest.approx(expected, rel=2e-3, abs=2e-4)
    assert fullscale == close(8 * gain - 57 * compression, rel=1e-3)


def test_inl_points_seven_pulses_fail(tmp_path):
    write_wrdata(tmp_path / "linearity_low.txt", *triangle_record(0.025 * np.arange(1, 8)))
    with pytest.raises(MeasurementError, match="expected 8"):
        datasheet.read_inl(tmp_path / "linearity_low.txt")


def test_inl_points_garbled_fails():
    with pytest.raises(MeasurementError):
        datasheet.read_inl(CASES / "linearity_garbled.txt")


# NOISE SPECTRUM


def test_spectrum_known(tmp_path):
    frequency = np.logspace(3, 9, 121)
    write_wrdata(tmp_path / "noise.txt", frequency, 1e-7 / np.sqrt(frequency / 1e3))
    found, density = datasheet.read_spectrum(tmp_path / "noise.txt")
    assert found[0] == close(1e3, rel=1e-9)
    assert density[-1] == close(1e-7 / np.sqrt(1e6), rel=1e-6)


@pytest.mark.parametrize("high", [1e8, 5e8])
def test_spectrum_short_fails(high, tmp_path):
    frequency = np.logspace(3, np.log10(high), 50)
    write_wrdata(tmp_path / "noise.txt", frequency, np.full_like(frequency, 1e-8))
    with pytest.raises(MeasurementError, match="short of"):
        datasheet.read_spectrum(tmp_path / "noise.txt")


def test_spectrum_zero_density_fails(tmp_path):
    frequency = np.logspace(3, 9, 61)
    density = np.full_like(frequency, 1e-8)
    density[30] = 0
    write_wrdata(tmp_path / "noise.txt", frequency, density)
    with pytest.raises(MeasurementError, match="not above zero"):
        datasheet.read_spectrum(tmp_path / "noise.txt")


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_nan.txt", "empty.txt", "missing.txt"])
def test_spectrum_bad_file_fails(case):
    with pytest.raises(MeasurementError):
        datasheet.read_spectrum(CASES / case)


# TRIM TRANSFER


def test_transfer_known(tmp_path):
    codes = np.arange(32.0)
    write_wrdata(tmp_path / "transfer.txt", codes, 0.557 + 4.5e-3 * codes)
    found, pre = datasheet.read_transfer(tmp_path / "transfer.txt")
    assert list(found) == list(range(32))
    assert pre[16] == close(0.629, rel=1e-9)


@pytest.mark.parametrize("codes", [np.arange(31.0), np.arange(1.0, 33.0), np.arange(31.0, -1.0, -1.0)])
def test_transfer_wrong_codes_fail(codes, tmp_path):
    write_wrdata(tmp_path / "transfer.txt", codes, 0.557 + 4.5e-3 * codes)
    with pytest.raises(MeasurementError, match="codes"):
        datasheet.read_transfer(tmp_path / "transfer.txt")


@pytest.mark.parametrize("case", ["noise_garbled.txt", "empty.txt", "missing.txt"])
def test_transfer_bad_file_fails(case):
    with pytest.raises(MeasurementError):
        datasheet.read_transfer(CASES / case)


# PRE AGAINST TEMPERATURE


def test_pre_temperature_known():
    curves = datasheet.read_pre_temperature(CASES / "pre_temperature.csv")
    assert set(curves) == {"tt", "ff_hot"}
    temps, pre, reference = curves["tt"]
    assert list(temps) == [-40, 27, 105]
    assert list(pre) == [0.611, 0.630, 0.652]
    assert reference == 0.630
    assert curves["ff_hot"][2] == 0.618


@pytest.mark.parametrize("case, message", [
    ("pre_temperature_no27.csv", "27 C"),
    ("pre_temperature_garbled.csv", "not a number"),
    ("pre_temperature_columns.csv", "no column"),
    ("empty.txt", "no rows"),
    ("missing.csv", "missing"),
])
def test_pre_temperature_bad_file_fails(case, message):
    with pytest.raises(MeasurementError, match=message):
        datasheet.read_pre_temperature(CASES / case)


# RUNS


RECORDS = {
    "linearity": {"exit": 0, "log": "linearity.log"},
    "noise_cd": {"exit": 1, "log": "noise_cd.log"},
    "trim_transfer": {"exit": 0, "log": "trim_transfer.log"},
}


def test_runs_all_passed():
    assert datasheet.run_failures(RECORDS, {"noise_cd"}, RECORDS) == []


@pytest.mark.parametrize("name, code", [("linearity", 1), ("trim_transfer", 2), ("noise_cd", 2), ("noise_cd", -9), ("linearity", None)])
def test_run_failure_found(name, code):
    records = {run: dict(record) for run, record in RECORDS.items()}
    records[name]["exit"] = code
    failed = datasheet.run_failures(records, {"noise_cd"}, records)
    assert len(failed) == 1 and failed[0].startswith(name)


def test_run_never_started_fails():
    failed = datasheet.run_failures(RECORDS, {"noise_cd"}, [*RECORDS, "noise_schematic"])
    assert failed == ["noise_schematic has no exit code"]


def test_missed_rows():
    missed = datasheet.missed_rows(CASES / "datasheet_sweep.log")
    assert [line.split(",")[0] for line in missed] == ["row enc_typical", "row shaper_noise_share"]


def test_missed_rows_missing_log_fails():
    with pytest.raises(MeasurementError):
        datasheet.missed_rows(CASES / "missing.log")
