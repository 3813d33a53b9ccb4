import sys
from pathlib import Path

import numpy as np
from scipy.stats import linregress

from lagless import MeasurementError, check_time, measure_pulses, read_wrdata, run

PULSES = 8


def deviations(charges, peaks, pulses=PULSES):
    """Each peak's distance from the least-squares line, in percent of the line at the largest charge,
    positive where the peak is larger in the pulses' own sense, and that full scale (V)."""
    if len(charges) != pulses:
        raise MeasurementError(f"found {len(charges)} pulses, expected {pulses}")
    if len(set(np.sign(charges))) != 1 or len(set(np.sign(peaks))) != 1 or 0 in np.sign(peaks):
        raise MeasurementError("the pulses or their peaks do not share one polarity")

    line = linregress(charges, peaks)
    fitted = line.intercept + line.slope * charges
    fullscale = fitted[np.argmax(np.abs(charges))]
    if fullscale == 0:
        raise MeasurementError("the full-scale peak is zero")
    return 100 * (peaks - fitted) / fullscale, abs(fullscale)


def linearity(charges, peaks, pulses=PULSES):
    """Worst distance from the least-squares line, in percent of the line at the largest charge, and that full scale."""
    spread, fullscale = deviations(charges, peaks, pulses)
    return np.max(np.abs(spread)), fullscale


def measure_record(path):
    time, (vout, current) = read_wrdata(path, (2,))
    check_time(time, path)
    charges, peaks = measure_pulses(time, vout, current)
    inl, fullscale = linearity(charges, peaks)
    return inl, fullscale, len(charges)


def measure(folder, names=("linearity.txt",)):
    """INL of each record. With several records, every one prints inl_pct and its own figures."""
    if len(names) == 1:
        inl, fullscale, pulses = measure_record(folder / names[0])
        return {"inl_pct": inl, "fullscale_peak_mv": fullscale * 1e3, "pulses": pulses}

    figures = []
    for name in names:
        case = Path(name).stem.removeprefix("linearity_")
        inl, fullscale, pulses = measure_record(folder / name)
        figures += [("inl_pct", inl), (f"inl_{case}_pct", inl), (f"fullscale_peak_{case}_mv", fullscale * 1e3), (f"pulses_{case}", pulses)]
    return figures


def main(arguments=()):
    names = tuple(arguments) or ("linearity.txt",)
    if len(set(names)) != len(names):
        print("lagless.inl: a record is named twice", file=sys.stderr)
        return 1
    return run(lambda folder: measure(folder, names), "lagless.inl")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
