import csv
import math
import re
from pathlib import Path

import numpy as np

from lagless import MeasurementError, baseline, check_time, measure_pulses, pulse_regions, quiet_level, read_wrdata
from lagless.inl import deviations

SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
CODES = 32
SPECTRUM_SPAN = (1e3, 1e9)  # Hz
TRIM_TEMP = 27  # C


def spice_value(text):
    """A number written as in a deck, such as 10p or 1.5meg."""
    match = SPICE_VALUE.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[suffix]


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    return rows


def finite(text, path, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{path}: {what} holds {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {what} is not finite")
    return value


# SIGNOFF SIM RUNS


def run_failures(records, tolerant, names):
    """The runs among names that failed, from records holding each run's exit code. A tolerant run may exit 1,
    which signoff sim does when a row misses, and must have its figures checked by the caller."""
    failed = []
    for name in names:
        code = records.get(name, {}).get("exit")
        if code is None:
            failed.append(f"{name} has no exit code")
        elif code != 0 and not (name in tolerant and code == 1):
            failed.append(f"{name} exited {code} (see {records[name].get('log')})")
    return failed


def missed_rows(path):
    """Lines of a signoff sim log that report a row as missed."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return [line.strip() for line in path.read_text(errors="replace").splitlines() if line.startswith("row ") and ", missed" in line]


# FIGURES FROM SIGNOFF'S VALUES.CSV


def row_values(path, row):
    """Values of one row by point, the point being its corner and its parameters ("tt", (("cdet", "10p"),))."""
    values = {}
    for line in read_csv(path, ("row", "where", "value")):
        if line["row"] != row:
            continue
        words = line["where"].split()
        if not words or any(word.count("=") != 1 for word in words[1:]):
            raise MeasurementError(f"{path}: point {line['where']!r} of row {row} is not understood")
        point = (words[0], tuple(sorted(tuple(word.split("=")) for word in words[1:])))
        if point in values:
            raise MeasurementError(f"{path}: row {row} holds {line['where']!r} twice")
        values[point] = finite(line["value"], path, f"row {row} at {line['where']}")
    return values


def sweep(path, row, corners, parameter, settings, fixed=None):
    """One row's values at every corner and setting of one parameter, as a list for each corner. Points
    whose other parameters are not exactly those fixed (name to value) are left out."""
    fixed = fixed or {}
    values = row_values(path, row)
    found = {}
    for (corner, parameters), value in values.items():
        named = dict(parameters)
        if set(named) != {parameter, *fixed} or any(spice_value(named[key]) != spice_value(wanted) for key, wanted in fixed.items()):
            continue
        found[corner, spice_value(named[parameter])] = value

    table = {}
    for corner in corners:
        table[corner] = []
        for setting in settings:
            key = (corner, spice_value(setting))
            if key not in found:
                raise MeasurementError(f"{path}: row {row} has no value at {corner} {parameter}={setting}")
            table[corner].append(found[key])
    return table


# WAVEFORMS AND SPECTRA


def pulse_trace(time, vout, current):
    """Time from the start of the largest pulse (s), out from its own baseline (V) and the pulse's charge (C),
    over the stretch from mid-gap before the pulse to the next pulse."""
    charges, _ = measure_pulses(time, vout, current)
    regions = pulse_regions(current - quiet_level(time, current), time)
    index = int(np.argmax(np.abs(charges)))
    start, _ = regions[index]
    quiet_start = regions[index - 1][1] if index else 0
    stop = regions[index + 1][0] if index + 1 < len(regions) else len(time)
    level = baseline(time, vout, quiet_start, start)
    first = (quiet_start + start) // 2
    return time[first:stop] - time[start], vout[first:stop] - level, charges[index]


def read_response(path):
    time, (vout, current) = read_wrdata(path, (2,))
    check_time(time, path)
    return pulse_trace(time, vout, current)


def read_spectrum(path):
    """Frequency (Hz) and output noise density (V/sqrt(Hz)) over the plotted span."""
    frequency, (density,) = read_wrdata(path, (1,))
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not increase")
    low, high = SPECTRUM_SPAN
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasurementError(f"{path} spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, short of {low:.0e} to {high:.0e}")
    if np.any(density <= 0):
        raise MeasurementError(f"{path} holds a density that is not above zero")
    return frequency, density


def read_transfer(path):
    """Codes 0 to 31 and pre (V) at each."""
    codes, (pre,) = read_wrdata(path, (1,))
    if len(codes) != CODES or not np.allclose(codes, np.arange(CODES), rtol=0, atol=1e-6):
        raise MeasurementError(f"{path} does not hold codes 0 to {CODES - 1} in order")
    return np.arange(CODES), pre


def read_inl(path):
    """Charge of each pulse (C, positive) and its peak's distance from the line (%FS), and full scale (V)."""
    time, (vout, current) = read_wrdata(path, (2,))
    check_time(time, path)
    charges, peaks = measure_pulses(time, vout, current)
    spread, fullscale = deviations(charges, peaks)
    return np.abs(charges), spread, fullscale


# PRE AGAINST TEMPERATURE


def read_pre_temperature(path):
    """pre (V) against temperature (C) for each corner, sorted by temperature, from columns corner, temp_c, pre_v.
    Every corner needs a point at 27 C, which the drift is taken from."""
    points = {}
    for number, line in enumerate(read_csv(path, ("corner", "temp_c", "pre_v")), 2):
        corner = (line["corner"] or "").strip()
        if not corner:
            raise MeasurementError(f"{path}: line {number} names no corner")
        temp = finite(line["temp_c"], path, f"line {number}, temp_c")
        pre = finite(line["pre_v"], path, f"line {number}, pre_v")
        if temp in points.setdefault(corner, {}):
            raise MeasurementError(f"{path}: {corner} holds {temp:g} C twice")
        points[corner][temp] = pre

    curves = {}
    for corner, by_temp in points.items():
        if TRIM_TEMP not in by_temp:
            raise MeasurementError(f"{path}: {corner} has no point at {TRIM_TEMP} C")
        temps = np.array(sorted(by_temp))
        curves[corner] = (temps, np.array([by_temp[temp] for temp in temps]), by_temp[TRIM_TEMP])
    return curves
