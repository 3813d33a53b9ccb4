import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

ELECTRON = 1.602176634e-19  # C
PULSE_FLOOR = 1e-9  # A, smallest peak current taken as a pulse
PULSE_THRESHOLD = 0.02  # of the largest current, marks a pulse
RESPONSE_FLOOR = 1e-6  # V, smallest excursion taken as a response, near ngspice's vntol
BASELINE_SHARE = 0.2  # last part of the quiet gap averaged for a baseline
RINGING = 5e-9  # s, a region that begins this soon after the last one ends is part of it

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MeasurementError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_wrdata(path, vector_counts):
    """Scale and vectors of an ngspice wrdata file, with or without a repeated scale column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]

    # Optional vector names
    if lines and not any(NUMBER.fullmatch(word) for word in lines[0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")

    width = len(lines[0])
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != width:
            raise MeasurementError(f"{path}: row {number} has {len(words)} columns, the first has {width}")
        for word in words:
            if not NUMBER.fullmatch(word):
                raise MeasurementError(f"{path}: row {number} holds {word!r}, which is not a finite number")
        rows.append([float(word) for word in words])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value out of range")

    scale = table[:, 0]
    repeated = width % 2 == 0 and all(np.array_equal(table[:, column], scale) for column in range(0, width, 2))
    vectors = [table[:, column] for column in range(1, width, 2)] if repeated else [table[:, column] for column in range(1, width)]
    if len(vectors) not in vector_counts:
        raise MeasurementError(f"{path} holds {len(vectors)} vectors, expected {' or '.join(map(str, vector_counts))}")
    return scale, vectors


def check_time(time, path):
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError(f"{path}: time does not increase")


def pulse_regions(current, time=None):
    """Index ranges [start, stop) in which the current stands out, in the sense of its largest excursion.

    The trapezoidal rule can ring for a few samples at the end of a pulse's fall and cross the
    threshold again, so with the time given a region that begins within RINGING of the last one's
    end is joined to it.
    """
    largest = current[np.argmax(np.abs(current))]
    if abs(largest) < PULSE_FLOOR:
        raise MeasurementError(f"no input pulse: the largest current is {abs(largest):.3g} A")
    active = current * np.sign(largest) > PULSE_THRESHOLD * abs(largest)
    if active[0]:
        raise MeasurementError("the record begins inside a pulse, so it has no baseline")
    edges = np.flatnonzero(np.diff(active.astype(int))) + 1
    starts = [edge for edge in edges if active[edge]]
    stops = [edge for edge in edges if not active[edge]]
    if active[-1]:
        stops.append(len(current))
    regions = []
    for start, stop in zip(starts, stops):
        if regions and time is not None and time[start] - time[regions[-1][1]] < RINGING:
            regions[-1] = (regions[-1][0], stop)
        else:
            regions.append((start, stop))
    return regions


def baseline(time, values, start, stop):
    """Mean over the last part of the quiet stretch [start, stop)."""
    if stop - start < 2:
        raise MeasurementError(f"no quiet stretch before the pulse at {time[min(stop, len(time) - 1)]:.4g} s")
    since = time[stop - 1] - BASELINE_SHARE * (time[stop - 1] - time[start])
    return float(np.mean(values[start:stop][time[start:stop] >= since]))


def main_lobe(values, level):
    """Signed excursion from the level of the larger lobe."""
    high, low = np.max(values) - level, np.min(values) - level
    return float(high if high >= -low else low)


def quiet_level(time, values):
    """Median by time, since the simulator packs its samples into the pulses."""
    share = np.gradient(time)
    order = np.argsort(values)
    middle = np.searchsorted(np.cumsum(share[order]), 0.5 * np.sum(share))
    return float(values[order][min(middle, len(values) - 1)])


def measure_pulses(time, vout, current):
    """Charge (C) and main-lobe peak (V) of every pulse in a record."""
    # Pulses fill a small part of the record, so the median takes out a steady sensor leakage
    current = current - quiet_level(time, current)
    regions = pulse_regions(current, time)
    charges, peaks = [], []
    for index, (start, stop) in enumerate(regions):
        quiet_start = regions[index - 1][1] if index else 0
        next_start = regions[index + 1][0] if index + 1 < len(regions) else len(time)
        window_start = (quiet_start + start) // 2 if index else 0
        window_stop = (stop + next_start) // 2 if index + 1 < len(regions) else len(time)
        charges.append(float(trapezoid(current[window_start:window_stop], time[window_start:window_stop])))
        level = baseline(time, vout, quiet_start, start)
        peaks.append(main_lobe(vout[start:next_start], level))
        if abs(peaks[-1]) < RESPONSE_FLOOR:
            raise MeasurementError(f"no response at out to the pulse at {time[start]:.4g} s")
    return np.array(charges), np.array(peaks)


def report(figures):
    """Prints figures given as a mapping, or as pairs where a name may repeat."""
    for name, value in figures.items() if isinstance(figures, dict) else figures:
        print(f"{name} = {value:.6g}")


def run(measure, name):
    try:
        report(measure(run_folder()))
    except (MeasurementError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
