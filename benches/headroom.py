# Extraction renumbers the devices, so the signal-path devices are found in the netlist by their
# drain, gate and source nets, and their operating points are probed under those names.
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lagless import MeasurementError  # noqa: E402
from lagless.headroom import find_devices, margins, probes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def deck(found):
    lines = (ROOT / "benches" / "headroom.sp").read_text().split("\n")
    probe = probes(found, "xdut.xpre")
    control = [".control", "alter isig dc=0", "op", *probe["idle"], "alter isig dc=2u", "op", *probe["full"], ".endc", ".end"]
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *control]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = find_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    path = folder / "headroom_run.sp"
    path.write_text(deck(found))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "headroom_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise MeasurementError(f"ngspice failed on {path}, see headroom_run.log")
    figures, worst = margins(done.stdout)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"smallest margin: {worst}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
