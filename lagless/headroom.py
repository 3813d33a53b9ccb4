import math
import re

from lagless import MeasurementError

# Signal-path devices of the preamplifier core by drain, gate and source net
DEVICES = {
    "m1": ("d1", "in", "vss"),
    "injector": ("d1", "vbif", "sinj"),
    "cascode1": ("d2", "rc1", "d1"),
    "cascode2": ("hg", "rc2", "d2"),
    "load": ("y", "vbpf", "vdd"),
    "load_cascode": ("hg", "vbpc", "y"),
    "follower_a": ("vdd", "hg", "pre"),
    "sink_a": ("pre", "vsink", "vss"),
    "follower_b": ("vdd", "hg", "preb"),
    "sink_b": ("preb", "vsink", "vss"),
}
STATES = ("idle", "full", "low_full", "high_full")  # code 16, then the codes of the vref ends

# Shaper devices whose saturation the signal path needs. The CR blocks a steady input, so the
# shaper sees only its idle point in these operating points.
SHAPER_DEVICES = {
    "tail": ("tail", "pgate", "vdd"),
    "pair_sense": ("mirror", "sense", "tail"),
    "pair_plus": ("x", "plus", "tail"),
    "mirror_out": ("x", "mirror", "vss"),
    "second_stage": ("drive", "x", "vss"),
    "stage_load": ("drive", "pgate", "vdd"),
    "baseline_source": ("bloop", "bpgate", "vdd"),
    "baseline_follower": ("bloop", "bgate", "base"),
    "baseline_shunt": ("base", "bshunt", "vss"),
    "reference_source": ("bref", "pgate", "vdd"),
}
SHAPER_STATES = ("idle",)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
SHIFT = re.compile(r"^\s*pre_(high|low)_(\w+?)\s*=\s*(\S+)\s*$", re.M)


def subcircuit(netlist, name):
    """Instance lines of one subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0] == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise MeasurementError(f"the netlist holds no complete subcircuit {name}")


def find_devices(netlist, name="preamp", devices=DEVICES):
    """For each signal-path device, the first instance with its drain, gate and source, and its model."""
    found = {}
    for line in subcircuit(netlist, name):
        words = line.split()
        if len(words) < 6 or words[0][0].lower() not in "xm":
            continue
        terminals = tuple(word.lower() for word in words[1:4])
        for label, nets in devices.items():
            if label not in found and terminals == nets:
                found[label] = (words[0].lower(), words[5].lower())
    missing = sorted(set(devices) - set(found))
    if missing:
        raise MeasurementError(f"no instance found for {', '.join(missing)}")
    return found


def probes(found, path, states=STATES, prefix=""):
    """ngspice lines that print each device's Vds and Vdsat under a state's name."""
    lines = {}
    for state in states:
        block = []
        for label, (instance, model) in found.items():
            device = f"@m.{path}.{instance}.m{model}"
            name = f"{prefix}{label}_{state}"
            block.append(f"let {name}_vds = {device}[vds]")
            block.append(f"let {name}_vdsat = {device}[vdsat]")
            block.append(f"print {name}_vds {name}_vdsat")
        lines[state] = block
    return lines


def margins(text, devices=DEVICES, states=STATES, prefix=""):
    """Vds - Vdsat in mV for every device and state, and the smallest of them."""
    values = {}
    for name, number in VALUE.findall(text):
        try:
            values[name] = float(number)
        except ValueError:
            raise MeasurementError(f"{name} = {number} is not a number") from None
    figures = {}
    for state in states:
        for label in devices:
            name = f"{prefix}{label}_{state}"
            vds, vdsat = values.get(f"{name}_vds"), values.get(f"{name}_vdsat")
            if vds is None or vdsat is None:
                raise MeasurementError(f"the simulation printed no Vds or Vdsat for {prefix}{label} at {state}")
            figures[f"{name}_mv"] = 1e3 * (abs(vds) - abs(vdsat))
    worst = min(figures, key=figures.get)
    figures[f"{prefix}worst_mv"] = figures[worst]
    return figures, worst


def range_shift(text):
    """Largest move of pre between the ranges at the same code and temperature, in mV, and where."""
    pairs = {}
    for side, where, number in SHIFT.findall(text):
        try:
            value = float(number)
        except ValueError:
            value = float("nan")
        if not math.isfinite(value):
            raise MeasurementError(f"pre_{side}_{where} = {number} is not a number")
        if side in pairs.setdefault(where, {}):
            raise MeasurementError(f"pre_{side}_{where} is printed twice")
        pairs[where][side] = value
    if not pairs:
        raise MeasurementError("the simulation printed pre in neither range")
    unpaired = sorted(where for where, pair in pairs.items() if len(pair) != 2)
    if unpaired:
        raise MeasurementError(f"pre is printed in one range only at {', '.join(unpaired)}")
    shifts = {where: 1e3 * abs(pair["low"] - pair["high"]) for where, pair in pairs.items()}
    worst = max(shifts, key=shifts.get)
    return shifts[worst], worst
