# Extraction renumbers the devices, so the shunt device of the baseline buffer is found in the
# netlist by its drain, gate and source nets, and its gm is probed under that name.
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lagless import MeasurementError, ngspice  # noqa: E402
from lagless.headroom import SHAPER_DEVICES, find_devices  # noqa: E402


FIGURES = ("pm_deg", "ugf_mhz", "loop_dc_db", "gm_shunt_us", "zout_ohm", "zout_dc_ohm")


def control(instance, model):
    device = f"@m.xdut.xshp.{instance}.m{model}"
    return [
        ".control",
        "op",
        f"let gm_shunt = {device}[gm]",
        "* Each analysis opens a plot of its own, so gm is kept in a variable",
        'set gm_value = "$&gm_shunt"',
        "",
        "* CLOSED LOOP, IMPEDANCE AT BASE",
        "ac dec 40 1k 1g",
        "let zbase = mag(v(xdut.xshp.base))",
        "meas ac zout_ohm find zbase at=3meg",
        "meas ac zout_dc_ohm find zbase at=1k",
        "",
        "* OPEN LOOP",
        "alter @gcancel[gain] = $gm_value",
        "ac dec 40 1k 1g",
        "let tloop = -$gm_value*v(xdut.xshp.bshunt)",
        "let mag = db(tloop)",
        "let phase = 180/pi*cph(tloop)",
        "meas ac ugf when mag=0 fall=1",
        "meas ac phase_ugf find phase at=ugf",
        "let phase_start = phase[0]",
        "let turns = floor(phase_start/360 + 0.5)",
        "let phase_from_start = phase_ugf - 360*turns",
        "let pm_deg = 180 - abs(phase_from_start)",
        "let ugf_mhz = ugf/1e6",
        "let loop_dc_db = mag[0]",
        "let gm_shunt_us = $gm_value*1e6",
        "print pm_deg ugf_mhz loop_dc_db gm_shunt_us",
        ".endc",
    ]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = find_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "shaper",
                         {"baseline_shunt": SHAPER_DEVICES["baseline_shunt"]})
    deck = ngspice.compose(ROOT / "benches" / "baseline_loop.sp", corner=True)
    body, end, _ = deck.rpartition("\n.end")
    if not end:
        raise MeasurementError("benches/baseline_loop.sp has no .end")
    printed = ngspice.simulate("\n".join([body, *control(*found["baseline_shunt"]), ".end\n"]), folder, "baseline_loop_run")
    figures = {}
    for line in printed.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in FIGURES:
            figures[name.strip()] = value.split()[0]
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"baseline_loop: {error}", file=sys.stderr)
        sys.exit(1)
