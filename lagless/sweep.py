import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from lagless import MeasurementError, check_time, measure_pulses, ngspice, read_wrdata
from lagless.fit import read_card
from lagless.inl import linearity

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
VREF = 0.629  # V, centre of the vref range at 27 C
ROOM = 27  # C
TEMPERATURES = np.arange(-40, 106, 5)  # C
DRIFT_LIMIT = 150  # mV, the specification's trim drift
INL_LIMIT = 1  # %FS, the specification's INL
CHARGES = 64
BENCH_CHARGES = 8  # the linearity testbench's, 1/8 to 1 of full scale
FULL_SCALE = 83e-15  # C, triangle of 2 ns rise and 40 ns fall that moves pre 0.2 V at tt
RANGES = {"high": 1, "low": 4}  # full scale over the high range's
SPACING = 1e-6  # s
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed", re.I | re.M)
CARD = "lagless_fit"


class SweepError(Exception):
    pass


# MEASUREMENTS
CURVES = ROOT / "build" / "datasheet" / "pre_temperature.csv"


def best_code(pre_by_code, target):
    """The code whose pre lies nearest the target; the lower code on a tie."""
    pre_by_code = np.asarray(pre_by_code, dtype=float)
    if pre_by_code.shape != (32,) or not np.all(np.isfinite(pre_by_code)):
        raise MeasurementError("need a finite pre for each of the 32 codes")
    if np.any(np.diff(pre_by_code) <= 0):
        raise MeasurementError("pre does not rise with the code")
    return int(np.argmin(np.abs(pre_by_code - target)))


def largest_drift(temperatures, pre, room_pre):
    """Largest distance of pre from its value at 27 C (V), and the temperature where it lies (C)."""
    temperatures, pre = np.asarray(temperatures, dtype=float), np.asarray(pre, dtype=float)
    if temperatures.shape != pre.shape or len(pre) < 2 or not np.all(np.isfinite(pre)) or not np.isfinite(room_pre):
        raise MeasurementError("the temperature sweep is empty, uneven or not finite")
    moves = pre - room_pre
    worst = int(np.argmax(np.abs(moves)))
    return float(moves[worst]), float(temperatures[worst])


def triangle_train(charges, spacing=SPACING):
    """PWL points of triangular pulses (2 ns rise, 40 ns fall), one every spacing from spacing on."""
    points = [(0.0, 0.0)]
    for index, charge in enumerate(charges, 1):
        start = index * spacing
        points += [(start, 0.0), (start + 2e-9, charge / 21e-9), (start + 42e-9, 0.0)]
    return points


# DECKS
def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff" / "lagless.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner["vdd"], corner["temp"]
    raise SweepError(f"no corner {name} in signoff/lagless.limits.toml")


def code_pins(code, supply):
    return [f"vt{bit} trim{bit} 0 {supply * ((code >> bit) & 1)}" for bit in range(5)]


def model_deck(title, card, supply, temperature, body, control, gain_range="high"):
    level = supply if gain_range == "low" else 0
    lines = [title, f".temp {temperature}", f"vdd vdd 0 {supply}", f"vref vref 0 {VREF}", "vclk clk_cmp 0 0",
             f"vrange range 0 {level}",
             *body, f"nmodel in out pre vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range 0 vdd 0 {CARD}",
             "cload out 0 2p", card, ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = ROOT / "build" / "lagless_channel.osdi"
    if not osdi.is_file():
        raise SweepError("build/lagless_channel.osdi is missing: run make model")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi '{osdi}'\n")
    return ngspice.simulate(deck, folder, name, FAILED, dict(os.environ, SPICE_USERINIT_DIR=str(folder)))


def search_code(folder, card, supply, gain_range="high"):
    """pre of every code at 27 C, and the code nearest vref."""
    control = []
    for code in range(32):
        control += [f"alter vt{bit} dc = {supply * ((code >> bit) & 1)}" for bit in range(5)]
        control += ["op", "let pre_uv = 1e6*v(pre)", f'echo "code {code} $&pre_uv"']
    deck = model_deck(f"model alone: pre at every code, 27 C, {gain_range} range", card, supply, ROOM,
                      [*code_pins(0, supply), "cin in 0 20p"], control, gain_range)
    printed = simulate(folder, f"code_search_{gain_range}", deck)
    found = dict((int(code), float(value) * 1e-6) for code, value in re.findall(r"^code (\d+) (\S+)$", printed, re.M))
    if sorted(found) != list(range(32)):
        raise SweepError(f"the code search printed {len(found)} of 32 codes")
    return best_code([found[code] for code in range(32)], VREF), found


def temperature_sweep(folder, card, supply, code, room_pre, gain_range="high"):
    step = TEMPERATURES[1] - TEMPERATURES[0]
    control = [f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {step}", "wrdata temperature.txt v(pre)"]
    deck = model_deck(f"model alone: pre against temperature, code held, {gain_range} range", card, supply, ROOM,
                      [*code_pins(code, supply), "cin in 0 20p"], control, gain_range)
    simulate(folder, f"temperature_{gain_range}", deck)
    temperatures, (pre,) = read_wrdata(folder / "temperature.txt", (1,))
    if len(temperatures) != len(TEMPERATURES) or not np.allclose(temperatures, TEMPERATURES):
        raise SweepError(f"the sweep ran over {len(temperatures)} temperatures, expected {len(TEMPERATURES)}")
    return (*largest_drift(temperatures, pre, room_pre), temperatures, pre)


def inl_sweep(folder, card, supply, temperature, code, gain_range="high"):
    charges = RANGES[gain_range] * FULL_SCALE * np.arange(1, CHARGES + 1) / CHARGES
    points = triangle_train(charges)
    train = "itrain 0 pad pwl(" + " ".join(f"{time:.6e} {current:.6e}" for time, current in points) + ")"
    body = [*code_pins(code, supply), f".include {ROOT / 'benches' / 'sensor.inc'}", "xsen pad 0 sensor cd=20p",
            train, "vq pad in 0"]
    stop = (CHARGES + 1) * SPACING
    control = ["save v(out) i(vq)", f"tran 0.5n {stop:.6e} 0 0.5n", "wrdata inl.txt v(out) i(vq)"]
    deck = model_deck(f"model alone: shaper peaks of {CHARGES} triangular charges, {gain_range} range", card, supply,
                      temperature, body, control, gain_range)
    simulate(folder, f"inl_{gain_range}", deck)
    time, (vout, current) = read_wrdata(folder / "inl.txt", (2,))
    check_time(time, folder / "inl.txt")
    measured, peaks = pulses_by_window(time, vout, current, CHARGES)
    inl, fullscale = linearity(measured, peaks, CHARGES)
    return inl, fullscale, coarse_inl(measured, peaks)


def coarse_inl(charges, peaks, count=BENCH_CHARGES):
    """INL over every (n/count)th charge of an even sweep, from 1/count of full scale up."""
    charges, peaks = np.asarray(charges, dtype=float), np.asarray(peaks, dtype=float)
    if charges.shape != peaks.shape or len(charges) < count or len(charges) % count:
        raise MeasurementError(f"{len(charges)} charges and {len(peaks)} peaks do not fall into {count} even steps")
    step = len(charges) // count
    inl, _ = linearity(charges[step - 1::step], peaks[step - 1::step], count)
    return inl


def pulses_by_window(time, vout, current, count, spacing=SPACING):
    """Charge and peak of each pulse, one window around each.

    The smallest of 64 charges lies under the pulse finder's threshold of 2 % of the largest
    current, so every pulse is found within its own window instead.
    """
    charges, peaks = [], []
    for index in range(1, count + 1):
        window = (time >= (index - 0.5) * spacing) & (time < (index + 0.5) * spacing)
        found_charges, found_peaks = measure_pulses(time[window], vout[window], current[window])
        if len(found_charges) != 1:
            raise MeasurementError(f"window {index} holds {len(found_charges)} pulses, expected one")
        charges.append(found_charges[0])
        peaks.append(found_peaks[0])
    return np.array(charges), np.array(peaks)


# MODEL BENCH
def model_card(corner):
    """Runs the model bench at the corner and returns its fitted card, with the bench's verdict line."""
    out = ROOT / "build" / "sweeps" / corner
    done = subprocess.run(["signoff", "sim", "signoff/lagless.toml", "model", "--corner", corner, "--out", str(out.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / "sweeps").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "sweeps" / f"{corner}.log").write_text(done.stdout + done.stderr)
    verdict = next((line for line in done.stdout.splitlines() if line.startswith("row model_agreement")), "")
    log = out / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise SweepError(f"the model bench left no log at {corner} (signoff sim ended with {done.returncode})")
    text = log.read_text()
    try:
        _, parameters = read_card(text, CARD)
    except MeasurementError as error:
        raise SweepError(f"the model bench at {corner} printed no card: {error}") from None
    card = re.search(rf"^\.model {CARD} lagless_channel\n(?:\+.*\n)+", text, re.M)[0]
    return card, parameters, verdict


# REPORT
def report(command, date, runs, sweeps):
    lines = ["# Model sweeps", "",
             "Every figure on this page comes from the Verilog-A model (`model/lagless_channel.va`) with the card that "
             "the model bench fitted at each corner, not from the transistors. The model bench ran first at each corner "
             "(`signoff sim signoff/lagless.toml model --corner C --out build/sweeps/C`), and its card was read from that run's log.", "",
             f"- Command: `{command}` (`make sweeps`, `make sweep-temperature` or `make sweep-inl`)", f"- Date: {date}", f"- Corners: {', '.join(CORNERS)}", ""]

    if "temperature" in sweeps:
        lines += ["## Temperature drift with the code held", "",
                  f"The code is the model's own nearest to vref {VREF} V at 27 C. pre is swept from {TEMPERATURES[0]} to "
                  f"{TEMPERATURES[-1]} C in {TEMPERATURES[1] - TEMPERATURES[0]} C steps, and the largest move from its 27 C "
                  f"value is held against the specification's {DRIFT_LIMIT} mV. The low range holds the code found in the "
                  "high range, as the trim at 27 C is made in the high range only.", "",
                  "| Corner | Range | Code | pre at 27 C (V) | Largest move (mV) | At (C) | Result |", "|---|---|---|---|---|---|---|"]
        for corner in CORNERS:
            run = runs[corner]
            for gain_range in RANGES:
                if ("temperature", gain_range) in run:
                    code, move, at, room = run["temperature", gain_range]
                    verdict = "met" if abs(move) * 1e3 <= DRIFT_LIMIT else "failed"
                    lines.append(f"| {corner} | {gain_range} | {code} | {room:.4f} | {move * 1e3:+.1f} | {at:.0f} | {verdict} |")
                else:
                    lines.append(f"| {corner} | {gain_range} | | | | | failed: {run.get('error', 'not run')} |")
        lines.append("")

    if "inl" in sweeps:
        lines += ["## INL over 64 charges", "",
                  f"{CHARGES} triangular charges (2 ns rise, 40 ns fall) from 1/{CHARGES} of full scale ({FULL_SCALE * 1e15:.0f} fC) "
                  "up to full scale, at Cd 20 pF, the corner's temperature and the same code. INL is the largest distance "
                  "of the shaper peaks from their least-squares line, over the line at full scale (`lagless.inl`), held "
                  f"against the specification's {INL_LIMIT} %FS. The model bends at `out` by k2_out and k3_out, which the "
                  "model bench fits from the transistors' shaper peaks of four triangular charges at code 16, so this INL "
                  "carries the channel's large-signal curvature as well as k2 at `pre`.", "",
                  f"The last INL is taken over every {CHARGES // BENCH_CHARGES}th charge alone, 1/{BENCH_CHARGES} to 1 of "
                  "full scale, which are the charges of the linearity testbench. It compares directly with the "
                  "specification's INL row on transistors. The same curve reads higher over all 64 charges, because "
                  "the least-squares line then reaches down to 1/64 of full scale and the curve's ends lie further from it. "
                  f"The low range's charges are {RANGES['low']} times the high range's.", "",
                  f"| Corner | Range | Code | Full-scale peak (mV) | INL, {CHARGES} charges (%FS) | INL, {BENCH_CHARGES} charges (%FS) | Result |",
                  "|---|---|---|---|---|---|---|"]
        for corner in CORNERS:
            run = runs[corner]
            for gain_range in RANGES:
                if ("inl", gain_range) in run:
                    code, inl, fullscale, coarse = run["inl", gain_range]
                    verdict = "met" if inl <= INL_LIMIT else "failed"
                    lines.append(f"| {corner} | {gain_range} | {code} | {fullscale * 1e3:.3f} | {inl:.4f} | {coarse:.4f} | {verdict} |")
                else:
                    lines.append(f"| {corner} | {gain_range} | | | | | | failed: {run.get('error', 'not run')} |")
        lines.append("")

    lines += ["## Fitted cards", ""]
    for corner in CORNERS:
        run = runs[corner]
        lines.append(f"### {corner}")
        lines.append("")
        if "card" in run:
            if run["verdict"]:
                lines += [f"Model bench: {run['verdict']}", ""]
            lines += ["```", run["card"].rstrip("\n"), "```", ""]
        else:
            lines += [f"No card: {run['error']}", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lagless.sweep")
    parser.add_argument("sweeps", nargs="+", choices=("temperature", "inl"))
    parser.add_argument("--output", default="doc/model_sweeps.md")
    options = parser.parse_args(arguments)
    command = "python3 -m lagless.sweep " + " ".join(options.sweeps)
    if options.output != parser.get_default("output"):
        command += f" --output {options.output}"
    date = subprocess.run(["date", "-u"], capture_output=True, text=True, check=True).stdout.strip()

    runs, failures, curves = {}, 0, []
    for corner in CORNERS:
        run = runs.setdefault(corner, {})
        folder = ROOT / "build" / "sweeps" / corner / "model_alone"
        try:
            run["card"], parameters, run["verdict"] = model_card(corner)
            supply, temperature = corner_settings(corner)
            code, room_pre = search_code(folder, run["card"], supply)
            for gain_range in RANGES:
                if gain_range != "high":
                    _, room_pre = search_code(folder, run["card"], supply, gain_range)
                room = room_pre[code]
                if "temperature" in options.sweeps:
                    move, at, temperatures, pre = temperature_sweep(folder, run["card"], supply, code, room, gain_range)
                    run["temperature", gain_range] = (code, move, at, room)
                    # The 5 C grid misses 27 C, where the code was found and the drift is taken from
                    if gain_range == "high":
                        points = sorted([*zip(temperatures, pre), (ROOM, room)])
                        curves += [f"{corner},{temperature_c:g},{value:.6f}" for temperature_c, value in points]
                    failures += abs(move) * 1e3 > DRIFT_LIMIT
                if "inl" in options.sweeps:
                    inl, fullscale, coarse = inl_sweep(folder, run["card"], supply, temperature, code, gain_range)
                    run["inl", gain_range] = (code, inl, fullscale, coarse)
                    failures += inl > INL_LIMIT
        except (SweepError, MeasurementError, OSError) as error:
            run["error"] = str(error).replace("|", "/")
            failures += 1
        print(f"{corner}: {run.get('error', 'swept')}", file=sys.stderr)

    (ROOT / options.output).write_text(report(command, date, runs, options.sweeps))

    # pre against temperature for the datasheet's plot, every corner or none
    if "temperature" in options.sweeps and all(("temperature", "high") in run for run in runs.values()):
        CURVES.parent.mkdir(parents=True, exist_ok=True)
        CURVES.write_text("\n".join(["corner,temp_c,pre_v", *curves]) + "\n")
    print(f"wrote {options.output}, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
