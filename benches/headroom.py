# Extraction renumbers the devices, so the signal-path devices are found in the netlist by their
# drain, gate and source nets, and their operating points are probed under those names.
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lagless import MeasurementError  # noqa: E402
from lagless.headroom import SHAPER_DEVICES, SHAPER_STATES, find_devices, margins, probes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CENTRE = 0.629  # V, pre at code 16, tt, 27 C
REACH = 0.025  # V, vref either side of the centre
HALF_STEP = 2.25e-3  # V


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


def deck(found, shaper):
    supply, temperature = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"]
    lines = (ROOT / "benches" / "headroom.sp").read_text().split("\n")
    probe = probes(found, "xdut.xpre")
    shaper_probe = probes(shaper, "xdut.xshp", SHAPER_STATES, "shaper_")
    control = [".control", "save v(xdut.pre)", "alter isig dc=0", "op", *probe["idle"], *shaper_probe["idle"]]
    control += ["alter isig dc=2u", "op", *probe["full"]]

    # Full scale at the codes that each end of the vref range gives
    for end, sign in (("low", -1), ("high", 1)):
        level = CENTRE + sign * REACH + HALF_STEP
        control += ["alter isig dc=0", *search(level, supply), f'echo "code_{end} = $code"']
        control += set_code("$code", supply)
        control += [f"option temp={temperature}", "alter isig dc=2u", "op", *probe[f"{end}_full"]]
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
    for name, value in {**figures, **shaper_figures}.items():
        print(f"{name} = {value:.6g}")
    for line in done.stdout.splitlines():
        if line.startswith("code_"):
            print(line.strip())
    print(f"smallest margin: {worst}, in the shaper: {shaper_worst}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
