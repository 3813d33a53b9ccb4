import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lagless import inl, pulse_regions

from helpers import close, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TAU = 46e-9  # s
STEP = 0.5e-9  # s, sample spacing
SPACING = 2e-6  # s, pulse to pulse
UNIT_CHARGE = 10e-15  # C, charge of the first pulse
GAIN = 0.025  # V, linear peak of the first pulse
COMPRESSION = 2e-4  # V, quadratic loss of the first pulse


def record(peaks, sign=1, current_sign=1):
    """Triangular pulses (2 ns rise, 40 ns fall) of charge k times the unit, each giving an exact main lobe."""
    count = len(peaks)
    time = np.arange(0, (count + 0.5) * SPACING, STEP)
    current = np.zeros_like(time)
    vout = np.full_like(time, 0.9)
    offset = np.arange(0, 30 * TAU, STEP)
    x = offset / TAU
    shape = (x - x**2 / 2) * np.exp(-x)
    shape /= shape.max()
    for k, peak in enumerate(peaks):
        start = (k + 0.5) * SPACING
        charge = (k + 1) * UNIT_CHARGE
        current += current_sign * np.interp(time, [start, start + 2e-9, start + 42e-9], [0, charge / 21e-9, 0], left=0, right=0)

        # Each pulse sits on a baseline 2 mV above the last, stepped in mid-gap
        vout[time >= start - SPACING / 2] += 0.002
        first = int(round(start / STEP))
        vout[first:first + len(shape)] += sign * peak * shape
    return time, vout, current


def quadratic_peaks(count=8):
    k = np.arange(1, count + 1)
    return GAIN * k - COMPRESSION * k**2


def linear_peaks(first_error, last_error):
    peaks = GAIN * np.arange(1, 9)
    peaks[0] += first_error
    peaks[-1] += last_error
    return peaks


def run_inl(folder, monkeypatch, capsys, time, vout, current):
    write_wrdata(folder / "linearity.txt", time, vout, current)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = inl.main()
    printed = capsys.readouterr()
    return code, printed


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# CLOSED FORMS


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("current_sign", [1, -1])
def test_quadratic_compression(sign, current_sign, tmp_path, monkeypatch, capsys):
    # Residuals of k^2 from its own line over k = 1..8 are k^2 - 9k + 15, largest 7 at both ends
    code, printed = run_inl(tmp_path, monkeypatch, capsys, *record(quadratic_peaks(), sign, current_sign))
    assert code == 0, printed.err
    found = figures(printed.out)
    fullscale = 8 * GAIN - 57 * COMPRESSION
    assert found["inl_pct"] == close(100 * 7 * COMPRESSION / fullscale, rel=1e-3)
    assert found["fullscale_peak_mv"] == close(1e3 * fullscale, rel=1e-4)
    assert found["pulses"] == 8


@pytest.mark.parametrize("first_error, last_error", [(2e-3, 1e-3), (1e-3, 2e-3)])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_pulse_at_either_end(first_error, last_error, sign, tmp_path, monkeypatch, capsys):
    # One error at an end leaves 7/12 of itself there and moves the other end by 1/6 of itself
    code, printed = run_inl(tmp_path, monkeypatch, capsys, *record(linear_peaks(first_error, last_error), sign))
    assert code == 0, printed.err
    found = figures(printed.out)
    worst = 7 / 12 * max(first_error, last_error) + 1 / 6 * min(first_error, last_error)
    fullscale = 8 * GAIN - first_error / 6 + 5 / 12 * last_error
    assert found["inl_pct"] == close(100 * worst / fullscale, rel=1e-3)
    assert found["fullscale_peak_mv"] == close(1e3 * fullscale, rel=1e-4)


def test_module_entry(tmp_path):
    write_wrdata(tmp_path / "linearity.txt", *record(quadratic_peaks()))
    done = subprocess.run([sys.executable, "-m", "lagless.inl"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["pulses"] == 8


# BAD INPUT


def test_seven_pulses_fail(tmp_path, monkeypatch, capsys):
    code, printed = run_inl(tmp_path, monkeypatch, capsys, *record(quadratic_peaks(7)))
    assert code == 1
    assert printed.out == ""
    assert "7 pulses" in printed.err


def test_nine_pulses_fail(tmp_path, monkeypatch, capsys):
    code, printed = run_inl(tmp_path, monkeypatch, capsys, *record(quadratic_peaks(9)))
    assert code == 1
    assert printed.out == ""


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "missing" in printed.err


@pytest.mark.parametrize("case", ["linearity_garbled.txt", "empty.txt", "noise_nan.txt"])
def test_garbled_file_fails(case, tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / case, tmp_path / "linearity.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("lagless.inl: ")


def test_mixed_polarity_fails(tmp_path, monkeypatch, capsys):
    peaks = quadratic_peaks()
    peaks[3] = -peaks[3]
    code, printed = run_inl(tmp_path, monkeypatch, capsys, *record(peaks))
    assert code == 1
    assert printed.out == ""


# BOTH ENDS OF THE VREF RANGE


def run_ends(folder, monkeypatch, capsys, records):
    for name, data in records.items():
        write_wrdata(folder / name, *data)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = inl.main(["linearity_low.txt", "linearity_high.txt"])
    return code, capsys.readouterr()


@pytest.mark.parametrize("low_error, high_error", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_each_end_reports_its_own_inl(low_error, high_error, tmp_path, monkeypatch, capsys):
    records = {"linearity_low.txt": record(linear_peaks(0, low_error)),
               "linearity_high.txt": record(linear_peaks(0, high_error))}
    code, printed = run_ends(tmp_path, monkeypatch, capsys, records)
    assert code == 0, printed.err
    pairs = [(name.strip(), float(value)) for name, value in (line.split("=") for line in printed.out.splitlines())]
    found = dict(pairs)
    for case, error in (("low", low_error), ("high", high_error)):
        fullscale = 8 * GAIN + 5 / 12 * error
        assert found[f"inl_{case}_pct"] == close(100 * 7 / 12 * error / fullscale, rel=1e-3)
        assert found[f"fullscale_peak_{case}_mv"] == close(1e3 * fullscale, rel=1e-4)
        assert found[f"pulses_{case}"] == 8
    assert [value for name, value in pairs if name == "inl_pct"] == [found["inl_low_pct"], found["inl_high_pct"]]


def test_missing_end_fails(tmp_path, monkeypatch, capsys):
    code, printed = run_ends(tmp_path, monkeypatch, capsys, {"linearity_low.txt": record(quadratic_peaks())})
    assert code == 1
    assert printed.out == ""
    assert "linearity_high.txt is missing" in printed.err


def test_garbled_end_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "linearity_garbled.txt", tmp_path / "linearity_high.txt")
    code, printed = run_ends(tmp_path, monkeypatch, capsys, {"linearity_low.txt": record(quadratic_peaks())})
    assert code == 1
    assert printed.out == ""


def test_record_named_twice_fails(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "linearity_low.txt", *record(quadratic_peaks()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main(["linearity_low.txt", "linearity_low.txt"]) == 1
    assert capsys.readouterr().out == ""


# RINGING AFTER A PULSE

def ringing_record(glitch_delay):
    """Two triangles 1 us apart, with one sample of ringing above the threshold after the first's fall."""
    time = np.arange(0, 2e-6, 0.2e-9)
    current = np.zeros_like(time)
    for start in (0.3e-6, 1.3e-6):
        current += np.interp(time, [start, start + 2e-9, start + 42e-9], [0, 4e-6, 0], left=0, right=0)
    current[np.searchsorted(time, 0.3e-6 + 42e-9 + glitch_delay)] = 0.2e-6
    return time, current


def test_ringing_joins_its_pulse():
    time, current = ringing_record(2e-9)
    regions = pulse_regions(current, time)
    assert len(regions) == 2
    assert time[regions[0][1]] == pytest.approx(0.3e-6 + 44.2e-9, abs=0.3e-9)


def test_late_excursion_stays_a_pulse():
    time, current = ringing_record(100e-9)
    assert len(pulse_regions(current, time)) == 3


def test_without_time_every_crossing_counts():
    time, current = ringing_record(2e-9)
    assert len(pulse_regions(current)) == 3
