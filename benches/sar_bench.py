import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lagless import MeasurementError, read_wrdata, run_folder  # noqa: E402
from lagless.ngspice import built, compose, simulate  # noqa: E402
from lagless.sar import BITS, check_searches, held_pre, nearest_code, plan, reset_test_figures  # noqa: E402

HALF_STEP = 2.25e-3  # V, vref over the target
FIRST_SLOT = 0.55e-6  # s
SLOT = 3.2e-6
START_DELAY = 0.2e-6
START_WIDTH = 0.2e-6
VREF_EDGE = 10e-9


def reset_test(folder):
    """Failed checks and unknown outputs of the Icarus reset test."""
    testbench = built(ROOT / "build" / "sar_reset_tb.vvp")
    try:
        finished = subprocess.run(["vvp", "-n", str(testbench)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("vvp is not on the path") from None
    (folder / "sar_reset_tb.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise MeasurementError(f"vvp ended with {finished.returncode}, see sar_reset_tb.log")
    for line in finished.stdout.splitlines():
        if line.startswith("sar_reset_tb:"):
            print(line)
    return reset_test_figures(finished.stdout)


def tester(searches):
    """vref and start sources, one slot a search."""
    levels = [target + HALF_STEP for target, _ in searches]
    points = [f"0 {levels[0]:.6f}"]
    for index, level in enumerate(levels[1:], 1):
        begin = FIRST_SLOT + index * SLOT
        points += [f"{begin:.4e} {levels[index - 1]:.6f}", f"{begin + VREF_EDGE:.4e} {level:.6f}"]
    lines = ["vtester vref 0 pwl("] + [f"+ {point}" for point in points] + ["+ )"]
    lines.append(f"vstart start 0 pulse(0 {{vdd}} {FIRST_SLOT + START_DELAY:.4e} 2n 2n {START_WIDTH:.4e} {SLOT:.4e})")
    return "\n".join(lines) + "\n"


def main():
    folder = run_folder()
    testbench_failures, unknown_outputs = reset_test(folder)

    held = simulate(compose(ROOT / "benches" / "sar_codes.sp", corner=True, model=True), folder, "sar_codes")
    pre = held_pre(held)
    searches = plan(pre)

    (folder / "sar_tester.inc").write_text(tester(searches))
    (folder / "trim_sar.vvp").symlink_to(built(ROOT / "build" / "trim_sar.vvp"))
    simulate(compose(ROOT / "benches" / "sar_bench.sp", corner=True, model=True), folder, "sar_bench")
    _, vectors = read_wrdata(folder / "sar_bench.txt", [BITS + 3])
    found, failures = check_searches(vectors, searches, pre)

    for (target, _), code in zip(searches, found):
        print(f"target {target:.4f} V: code {code}, nearest {nearest_code(pre, target)}")
    for failure in failures:
        print(f"sar_bench: {failure}")
    print(f"failures = {testbench_failures + len(failures)}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        sys.exit(1)
