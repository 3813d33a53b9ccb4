import re
import statistics
import sys
from pathlib import Path

from lagless import NUMBER, MeasurementError, report

SAMPLE = re.compile(r"_sample_(\d+)$")
FIGURES = ("offset_mv", "hysteresis_mv")


def read_sample(log):
    """Offset and hysteresis (mV) of one sample, or None where its ramps found no flip."""
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    text = log.read_text(errors="replace")
    values = []
    for name in FIGURES:
        printed = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not printed or printed[0] == "failed":
            return None
        if not NUMBER.fullmatch(printed[0]):
            raise MeasurementError(f"{log}: {name} reads {printed[0]!r}")
        values.append(float(printed[0]))
    return tuple(values)


def samples(folder):
    """Sample number and its log, for every sample run of the bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing")
    found = sorted((int(match[1]), path / "run.log") for path in folder.iterdir()
                   if path.is_dir() and (match := SAMPLE.search(path.name)))
    if not found:
        raise MeasurementError(f"{folder} holds no sample runs")
    return found


def summary(results):
    """Statistics of {sample: (offset, hysteresis) or None}."""
    good = {sample: values for sample, values in results.items() if values is not None}
    if len(good) < 2:
        raise MeasurementError(f"only {len(good)} samples found a flip, and a sigma needs two")
    offsets = [offset for offset, _ in good.values()]
    worst_sample = max(good, key=lambda sample: abs(good[sample][0]))
    hysteresis_sample = max(good, key=lambda sample: abs(good[sample][1]))
    return [
        ("samples", len(results)),
        ("failed_samples", len(results) - len(good)),
        ("offset_mean_mv", statistics.fmean(offsets)),
        ("offset_sigma_mv", statistics.stdev(offsets)),
        ("offset_worst_mv", good[worst_sample][0]),
        ("offset_worst_sample", worst_sample),
        ("hysteresis_worst_mv", good[hysteresis_sample][1]),
        ("hysteresis_worst_sample", hysteresis_sample),
    ] + [("failed_sample", sample) for sample, values in results.items() if values is None]


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m lagless.offset BENCH_FOLDER", file=sys.stderr)
        return 1
    try:
        report(summary({sample: read_sample(log) for sample, log in samples(arguments[0])}))
    except (MeasurementError, OSError, ValueError) as error:
        print(f"lagless.offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
