import argparse
import sys

import numpy as np

from lagless import MeasurementError, check_time, read_wrdata, run

TOLERANCE = 0.2e-3  # V, 1 % of out's full scale at tt
FINAL_SPAN = 5e-6  # s, averaged for the final value
STILL = 0.25  # share of the tolerance the final value may move over the span before it
RANGE_TOLERANCE = 1e-3  # V at pre
RANGE_WINDOW = 7e-6  # s after each change of range, the changes being 8 us apart
RANGE_SPAN = 1.5e-6  # s averaged for pre's final value in each window
CHANGE_WINDOW = 15e-6  # s after each change of range in which out is judged
CHANGE_SPAN = 2e-6  # s averaged for out's final baseline in each window
CHANGE_RECORDS = ("mid", "top")  # code 16, and the highest code the trim reaches


def ready_time(time, values, tolerance=TOLERANCE, span=FINAL_SPAN):
    """Time after which the values stay within the tolerance of their final mean over the span."""
    check_time(time, "record")
    if time[-1] - time[0] < 4 * span:
        raise MeasurementError(f"the record is {1e6 * (time[-1] - time[0]):.3g} us long, too short to judge its end")
    last = time >= time[-1] - span
    before = (time >= time[-1] - 2 * span) & ~last
    final = float(np.mean(values[last]))
    moved = abs(final - float(np.mean(values[before])))
    if moved > STILL * tolerance:
        raise MeasurementError(f"still moving {1e3 * moved:.3g} mV over the last {1e6 * span:.3g} us")
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if len(outside) == 0:
        return float(time[0]), final
    if outside[-1] == len(values) - 1:
        raise MeasurementError("the last sample is outside the tolerance")
    return float(time[outside[-1] + 1]), final


def changes(time, level):
    """Times at which a pin crosses half of its highest level."""
    check_time(time, "record")
    threshold = np.max(level) / 2
    if threshold <= 0:
        raise MeasurementError("the range pin never rises")
    above = level > threshold
    return time[1:][above[1:] != above[:-1]]


def settle_times(time, values, events, window=RANGE_WINDOW, tolerance=RANGE_TOLERANCE, span=RANGE_SPAN):
    """For each event, the time from it until the values stay within the tolerance of their mean at the window's end."""
    if len(events) == 0:
        raise MeasurementError("the record holds no change of range")
    times = []
    for event in events:
        if time[-1] < event + window:
            raise MeasurementError(f"the record ends {1e6 * (time[-1] - event):.3g} us after the change at {1e6 * event:.3g} us")
        chosen = (time >= event) & (time <= event + window)
        ready, _ = ready_time(time[chosen], values[chosen], tolerance, span)
        times.append(ready - event)
    return times


def measure_range(folder):
    time, (pre, level) = read_wrdata(folder / "range_settle.txt", (2,))
    times = settle_times(time, pre, changes(time, level))
    figures = {f"settle_{index}_us": 1e6 * value for index, value in enumerate(times, 1)}
    return figures | {"settle_us": 1e6 * max(times)}


def excursions(time, values, events, window=CHANGE_WINDOW, span=CHANGE_SPAN):
    """For each event, the signed largest distance of the values from their mean at the window's end."""
    found = []
    for event in events:
        chosen = (time >= event) & (time <= event + window)
        final = float(np.mean(values[chosen & (time >= event + window - span)]))
        distance = values[chosen] - final
        found.append(float(distance[np.argmax(np.abs(distance))]))
    return found


def measure_change(folder):
    figures, settled, moved = {}, [], []
    for record in CHANGE_RECORDS:
        time, (out, pre, level) = read_wrdata(folder / f"range_change_{record}.txt", (3,))
        events = changes(time, level)
        if len(events) != 2:
            raise MeasurementError(f"range_change_{record}.txt holds {len(events)} changes of range, expected two")
        ready = settle_times(time, out, events, CHANGE_WINDOW, TOLERANCE, CHANGE_SPAN)
        excursion = excursions(time, pre, events)
        for index, (time_to_settle, distance) in enumerate(zip(ready, excursion), 1):
            figures[f"out_settle_{record}_{index}_us"] = 1e6 * time_to_settle
            figures[f"pre_excursion_{record}_{index}_mv"] = 1e3 * distance
        settled += ready
        moved += excursion
    return figures | {"out_settle_us": 1e6 * max(settled), "pre_excursion_mv": 1e3 * max(map(abs, moved))}


def measure(folder):
    time, (out, pre) = read_wrdata(folder / "powerup.txt", (2,))
    ready, final = ready_time(time, out)
    pre_ready, _ = ready_time(time, pre, 1e-3)
    return {"ready_us": 1e6 * ready, "baseline_v": final, "pre_ready_us": 1e6 * pre_ready}


def main(arguments=()):
    parser = argparse.ArgumentParser(prog="lagless.settle")
    chosen = parser.add_mutually_exclusive_group()
    chosen.add_argument("--range", action="store_true", help="pre after each change of range, from range_settle.txt")
    chosen.add_argument("--change", action="store_true", help="out and pre after each change of range, from range_change_*.txt")
    options = parser.parse_args(arguments)
    return run(measure_range if options.range else measure_change if options.change else measure, "lagless.settle")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
