import sys

import numpy as np

from lagless import MeasurementError, check_time, read_wrdata, run

TOLERANCE = 0.2e-3  # V, 1 % of out's full scale at tt
FINAL_SPAN = 5e-6  # s, averaged for the final value
STILL = 0.25  # share of the tolerance the final value may move over the span before it


def ready_time(time, values, tolerance=TOLERANCE):
    """Time after which the values stay within the tolerance of their final mean."""
    check_time(time, "record")
    if time[-1] - time[0] < 4 * FINAL_SPAN:
        raise MeasurementError(f"the record is {1e6 * (time[-1] - time[0]):.3g} us long, too short to judge its end")
    last = time >= time[-1] - FINAL_SPAN
    before = (time >= time[-1] - 2 * FINAL_SPAN) & ~last
    final = float(np.mean(values[last]))
    moved = abs(final - float(np.mean(values[before])))
    if moved > STILL * tolerance:
        raise MeasurementError(f"still moving {1e3 * moved:.3g} mV over the last {1e6 * FINAL_SPAN:.3g} us")
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if len(outside) == 0:
        return float(time[0]), final
    if outside[-1] == len(values) - 1:
        raise MeasurementError("the last sample is outside the tolerance")
    return float(time[outside[-1] + 1]), final


def measure(folder):
    time, (out, pre) = read_wrdata(folder / "powerup.txt", (2,))
    ready, final = ready_time(time, out)
    pre_ready, _ = ready_time(time, pre, 1e-3)
    return {"ready_us": 1e6 * ready, "baseline_v": final, "pre_ready_us": 1e6 * pre_ready}


if __name__ == "__main__":
    sys.exit(run(measure, "settle"))
