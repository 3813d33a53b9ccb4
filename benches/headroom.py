# Extraction renumbers the devices, so the signal-path devices are found in the netlist by their
# drain, gate and source nets, and their operating points are probed under those names.
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lagless import MeasurementError  # noqa: E402
from lagless.headroom import SHAPER_DEVICES, SHAPER_STATES, STATES, find_devices, margins, probes, range_shift  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CENTRE = 0.629  # V, pre at code 16, tt, 27 C
REACH = 0.025  # V, vref either side of the centre
HALF_STEP = 2.25e-3  # V
FULL_SCALE = {"high": 2e-6, "low": 8e-6}  # A through Rf, moving pre by 0.2 V


def set_code(code, supply):
    """alter lines that put a code (an ngspice expression) on the trim pins."""
    bits = [f"floor(({code})/{2 ** bit}) - 2*floor(({code})/{2 ** (bit + 1)})" for bit in range(5)]
    return [f"alter vt{bit} dc = {supply}*({expression})" for bit, expression in enumerate(bits)]


def search(level, supply):
    """Binary search over operating points at 27 C for the code that puts pre just below a level."""
    # Every analysis opens a plot of its own, so the code is kept in a variable
    lines = ["option temp=27", "set code = 0"]
    for weight in (16, 8, 4, 2, 1):
        lines += [f"let trial = $code + {weight}", 'set trial = "$&trial"']
        lines += set_code("$trial", supply)
        lines += ["op", f"if v(xdut.pre) lt {level}", "  set code = $trial", "end"]
    return lines


def full_scale_states(probe, supply, temperature, current):
    """Full scale at code 16 and at the codes of both vref ends, found beforehand."""
    lines = [*set_code(16, supply), f"option temp={temperature}", f"alter isig dc={current}", "op", *probe["full"]]
    for end in ("low", "high"):
        lines += [*set_code(f"$code_{end}", supply), "op", *probe[f"{end}_full"]]
    return lines


def shift_points(supply, temperature):
    """pre in both ranges at code 16 and the codes of the vref ends, at 27 C and the corner's temperature."""
    lines = ["alter isig dc=0"]
    for place, code in (("code16", "16"), ("low_end", "$code_low"), ("high_end", "$code_high")):
        for moment, degrees in (("room", 27), ("corner", temperature)):
            lines += [*set_code(code, supply), f"option temp={degrees}"]
            for side, level in (("high", 0), ("low", supply)):
                name = f"pre_{side}_{place}_{moment}"
                lines += [f"alter vrange dc={level}", "op", f"let {name} = v(xdut.pre)", f"print {name}"]
    return lines + ["alter vrange dc=0"]


def deck(found, shaper):
    supply, temperature = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"]
    lines = (ROOT / "benches" / "headroom.sp").read_text().split("\n")
    probe = probes(found, "xdut.xpre")
    low_probe = probes(found, "xdut.xpre", STATES, "lowgain_")
    shaper_probe = probes(shaper, "xdut.xshp", SHAPER_STATES, "shaper_")
    control = [".control", "save v(xdut.pre)", "alter isig dc=0", "op", *probe["idle"], *shaper_probe["idle"]]

    # Codes that each end of the vref range gives, searched at 27 C in the high range
    for end, sign in (("low", -1), ("high", 1)):
        level = CENTRE + sign * REACH + HALF_STEP
        control += ["alter isig dc=0", *search(level, supply), f'echo "code_{end} = $code"', f"set code_{end} = $code"]
    control += full_scale_states(probe, supply, temperature, FULL_SCALE["high"])

    # Low range at the same codes, with four times the current for full scale
    control += ["alter isig dc=0", "alter vrange dc=" + supply, *set_code(16, supply), "op", *low_probe["idle"]]
    control += full_scale_states(low_probe, supply, temperature, FULL_SCALE["low"])
    control += shift_points(supply, temperature)
    control += [".endc", ".end"]

    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *control]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = find_devices(netlist)
    shaper = find_devices(netlist, "shaper", SHAPER_DEVICES)
    path = folder / "headroom_run.sp"
    path.write_text(deck(found, shaper))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "headroom_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise MeasurementError(f"ngspice failed on {path}, see headroom_run.log")
    figures, worst = margins(done.stdout)
    shaper_figures, shaper_worst = margins(done.stdout, SHAPER_DEVICES, SHAPER_STATES, "shaper_")
    low_figures, low_worst = margins(done.stdout, prefix="lowgain_")
    shift, shift_where = range_shift(done.stdout)
    for name, value in {**figures, **shaper_figures, **low_figures, "range_shift_mv": shift}.items():
        print(f"{name} = {value:.6g}")
    for line in done.stdout.splitlines():
        if line.startswith("code_"):
            print(line.strip())
    print(f"smallest margin: {worst}, in the shaper: {shaper_worst}, in the low range: {low_worst}")
    print(f"largest shift of pre between the ranges: {shift_where}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
