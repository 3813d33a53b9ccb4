# d_cosim cannot restart Icarus for a second analysis, so each held code runs in an ngspice
# process of its own. Every deck places the channel ahead of any other instance, which keeps a
# mismatch sample's draws the same in all runs.
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lagless import MeasurementError  # noqa: E402
from lagless import ngspice  # noqa: E402

ENDS = ("_low", "_high")
DRIFT = re.compile(r"^(?:\w+\.)?drift_mv\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def simulate(deck, folder, name, extra=""):
    """The deck with the corner's models and cells in front, run in the folder; its output is echoed."""
    output = ngspice.simulate(ngspice.compose(ROOT / deck, corner=True, lines=[extra]), folder, name)
    print(output)
    return output


def printed(name, text):
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"the search printed {name} {len(values)} times, expected once")
    return values[0]


def found_code(text, end=""):
    code, flag = printed(f"code{end}", text), printed(f"done{end}" if end else "done_flag", text)
    if float(flag) != 1:
        raise BenchError(f"the search{end} did not finish")
    if float(code) != int(float(code)) or not 0 <= float(code) <= 31:
        raise BenchError(f"the search{end} printed code {code}")
    return int(float(code))


def main(arguments):
    if len(arguments) != 2:
        raise BenchError("usage: held_code.py SEARCH_DECK HELD_DECK")
    folder = Path(os.environ["SIGNOFF_DIR"])
    model = ROOT / "build" / "trim_sar.vvp"
    if not model.is_file():
        raise BenchError("build/trim_sar.vvp is missing: run make rtl")
    (folder / "trim_sar.vvp").symlink_to(model)
    search = simulate(arguments[0], folder, "search")

    # A search deck that covers both ends of the vref range prints a code for each
    if not re.search(r"^code_low\s*=", search, re.M):
        simulate(arguments[1], folder, "held", f".param code={found_code(search)}\n")
        return
    for end in ENDS:
        held = simulate(arguments[1], folder, f"held{end}", f".param code={found_code(search, end)}\n")
        drifts = DRIFT.findall(held)
        if len(drifts) != 1:
            raise BenchError(f"the held run{end} printed drift_mv {len(drifts)} times, expected once")
        print(f"drift{end}_mv = {drifts[0]}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasurementError, KeyError) as error:
        print(f"held_code: {error}", file=sys.stderr)
        sys.exit(1)
