import argparse
import math
import os
import re
import sys
from pathlib import Path

from lagless import NUMBER, MeasurementError, run_folder
from lagless.ngspice import ROOT, built, compose, simulate

DEFAULT_TARGET = 0.629  # V, pre at code 16, tt, 27 C
NOMINAL_SUPPLY = 1.8  # V, for runs on the model outside signoff
LAST_CODE = 31
READ_BACK = ("search_code", "search_done", "search_pre")
PRINTED = re.compile(r"^(search_\w+)\s*=\s*(\S*)\s*$", re.M)
MODEL_PARTS = ["benches/sar_harness.inc", "benches/trim_model.inc"]
TRANSISTOR_PARTS = ["benches/sar_harness.inc", "benches/sensor.inc", "cells/channel.spice",
                    "benches/trim_transistors.inc"]


def read_search(text):
    """Code and pre (V) that the procedure's run printed, once each, after a finished search."""
    values = {}
    for name, value in PRINTED.findall(text):
        if name not in READ_BACK:
            continue
        if name in values:
            raise MeasurementError(f"the run printed {name} twice")
        if not NUMBER.fullmatch(value):
            raise MeasurementError(f"the run printed {name} = {value!r}")
        values[name] = float(value)
    missing = [name for name in READ_BACK if name not in values]
    if missing:
        raise MeasurementError(f"the run did not print {', '.join(missing)}")

    code, pre = values["search_code"], values["search_pre"]
    if values["search_done"] != 1:
        raise MeasurementError("the search did not finish: done is low at the end of the run")
    if code != int(code) or not 0 <= code <= LAST_CODE:
        raise MeasurementError(f"the run printed code {code:g}")
    if not math.isfinite(pre) or not 0 < pre < 2:
        raise MeasurementError(f"the run printed pre = {pre:g} V")
    return int(code), pre


def error_mv(target, pre):
    return 1e3 * (pre - target)


def verdict(code):
    """A search that ends on either end code may have wanted a code beyond it."""
    return "out of range" if code in (0, LAST_CODE) else "ok"


def log_line(target, code, pre):
    return (f"target {target:.4f} V  code {code:2d}  pre {pre:.4f} V  "
            f"error {error_mv(target, pre):+.2f} mV  {verdict(code)}")


def run(target, transistors, folder):
    """Code and pre of one trim, on the model or, inside signoff, on the corner's transistors."""
    folder.mkdir(parents=True, exist_ok=True)
    logic = folder / "trim_sar.vvp"
    if logic.is_symlink() or logic.exists():
        logic.unlink()
    logic.symlink_to(built(ROOT / "build" / "trim_sar.vvp"))

    parameters = [f".param target={target}"]
    if transistors:
        text = compose(ROOT / "benches" / "trim_procedure.sp", corner=True, parts=TRANSISTOR_PARTS, lines=parameters)
    else:
        parameters.append(f".param vdd={NOMINAL_SUPPLY}")
        text = compose(ROOT / "benches" / "trim_procedure.sp", model=True, parts=MODEL_PARTS, lines=parameters)
    return read_search(simulate(text, folder, "trim_procedure"))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lagless.trim", description="Trim of one channel at 27 C")
    parser.add_argument("--target", type=float, help=f"V, default $SIGNOFF_TARGET or {DEFAULT_TARGET}")
    parser.add_argument("--transistors", action="store_true",
                        help="on the corner's transistors, as a command bench inside signoff")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "trim", help="run folder for the model")
    options = parser.parse_args(arguments)

    try:
        target = options.target if options.target is not None else float(os.environ.get("SIGNOFF_TARGET", DEFAULT_TARGET))
        folder = run_folder() if options.transistors else options.folder
        code, pre = run(target, options.transistors, folder)
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"lagless.trim: {error}", file=sys.stderr)
        return 1

    print(log_line(target, code, pre))
    if options.transistors:
        print(f"code = {code}")
        print(f"pre_v = {pre:.6g}")
        print(f"error_mv = {error_mv(target, pre):.6g}")
        print(f"out_of_range = {int(verdict(code) != 'ok')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
