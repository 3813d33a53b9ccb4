import re

import numpy as np

from lagless import NUMBER, MeasurementError

CODES = 32
LOW_END = 0.604  # V, vref range
HIGH_END = 0.654
TARGETS = 32
BEYOND = 2  # steps past either end of the DAC's reach, for the out-of-range targets
BITS = 5

HELD_LINE = re.compile(r"^pre_code_(\S+)\s*=\s*(\S*)\s*$", re.M)
TESTBENCH_LINE = re.compile(r"^(failures|unknown_outputs)\s*=\s*(\S*)\s*$", re.M)


def held_pre(text):
    """pre (V) at each code, from the lines 'pre_code_N = V' of the held-code run."""
    found = {}
    for code, value in HELD_LINE.findall(text):
        if not code.isdigit() or not NUMBER.fullmatch(value):
            raise MeasurementError(f"the held-code run printed pre_code_{code} = {value!r}")
        if int(code) in found:
            raise MeasurementError(f"the held-code run printed pre at code {code} twice")
        found[int(code)] = float(value)
    if sorted(found) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(found))
        raise MeasurementError(f"the held-code run printed codes {sorted(found)}, missing {missing}")
    pre = np.array([found[code] for code in range(CODES)])
    if pre[-1] <= pre[0]:
        raise MeasurementError(f"pre falls from {pre[0]:.4f} V at code 0 to {pre[-1]:.4f} V at code 31")
    return pre


def plan(pre):
    """(target, code it must end on or None) of every search, in order.

    The in-range targets are judged against the nearest code, and the two beyond the DAC's reach
    must end on code 0 and code 31.
    """
    step = (pre[-1] - pre[0]) / (CODES - 1)
    inside = LOW_END + (HIGH_END - LOW_END) * np.arange(TARGETS) / (TARGETS - 1)
    return [(pre[0] - BEYOND * step, 0), *((float(target), None) for target in inside),
            (pre[-1] + BEYOND * step, CODES - 1)]


def nearest_code(pre, target):
    return int(np.argmin(np.abs(np.asarray(pre) - target)))


def rises(values, threshold):
    """Indices of the first sample at or above the threshold after one below it."""
    high = values >= threshold
    return np.flatnonzero(~high[:-1] & high[1:]) + 1


def pin_codes(bits, threshold):
    """Code on the trim pins, most significant bit first."""
    code = np.zeros(len(threshold), dtype=int)
    for bit in bits:
        code = 2 * code + (bit >= threshold)
    return code


def check_searches(vectors, searches, pre):
    """Code of every search and the failed checks, from trim4 to trim0, done, start and vdd."""
    if len(vectors) != BITS + 3:
        raise MeasurementError(f"the search record holds {len(vectors)} vectors, expected {BITS + 3}")
    bits, done, start, supply = vectors[:BITS], vectors[BITS], vectors[BITS + 1], vectors[BITS + 2]
    threshold = supply / 2
    starts = rises(start, threshold)
    if len(starts) != len(searches):
        raise MeasurementError(f"the record holds {len(starts)} starts for {len(searches)} searches")
    code = pin_codes(bits, threshold)
    done_high = done >= threshold
    done_rises = rises(done, threshold)

    failures, found = [], []
    if np.any(done_rises < starts[0]):
        failures.append("done rose before the first start")
    for index, ((target, expected), begin) in enumerate(zip(searches, starts)):
        end = starts[index + 1] if index + 1 < len(starts) else len(code)
        finished = done_rises[(done_rises >= begin) & (done_rises < end)]
        if len(finished) != 1:
            failures.append(f"done rose {len(finished)} times in the search for {target:.4f} V")
            found.append(None)
            continue

        held = code[finished[0]:end]
        if np.any(held != held[-1]) or not np.all(done_high[finished[0]:end]):
            failures.append(f"the search for {target:.4f} V did not hold its code until the next start")
        result = int(held[-1])
        found.append(result)

        nearest = nearest_code(pre, target)
        if expected is not None and result != expected:
            failures.append(f"the search for {target:.4f} V ended on code {result}, expected {expected}")
        elif expected is None and abs(result - nearest) > 1:
            failures.append(f"the search for {target:.4f} V ended on code {result}, the nearest is {nearest}")
    return found, failures


def reset_test_figures(text):
    """Failed checks and unknown outputs that the reset testbench printed, once each."""
    figures = {}
    for name, value in TESTBENCH_LINE.findall(text):
        if name in figures:
            raise MeasurementError(f"the reset test printed {name} twice")
        if not value.isdigit():
            raise MeasurementError(f"the reset test printed {name} = {value!r}")
        figures[name] = int(value)
    for name in ("failures", "unknown_outputs"):
        if name not in figures:
            raise MeasurementError(f"the reset test did not print {name}")
    return figures["failures"], figures["unknown_outputs"]
