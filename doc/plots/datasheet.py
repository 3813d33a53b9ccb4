#!/usr/bin/env python3
import argparse
import json
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lagless import MeasurementError, main_lobe  # noqa: E402
from lagless import datasheet  # noqa: E402

CONFIG = "signoff/lagless.toml"
LIMITS = ROOT / "signoff/lagless.limits.toml"
PROJECT = ROOT / CONFIG
OUT = Path("build/datasheet")
PLOTS = Path("doc/plots")
RECORD = OUT / "runs.json"
PRE_TEMPERATURE_CSV = OUT / "pre_temperature.csv"

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "0.15", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
CAPACITANCES = ["10p", "15p", "20p", "25p", "30p"]
NOMINAL_CD = "20p"
HALF_SCALE = 28.5e-15  # C, 1 ns pulse
LOW_RANGE_CHARGE = 4  # the low range's full scale over the high range's
VREF_RANGE = (0.604, 0.654)  # V
SIZE = (6, 3.5)  # in
DPI = 100


@dataclass
class Run:
    name: str
    bench: str
    options: list = field(default_factory=list)
    points: int = len(CORNERS)
    misses_allowed: bool = False  # rows judged off their own point may miss and exit 1

    def command(self, cores):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(CORNERS), *self.options,
                "--out", str(OUT / self.name), "-j", str(min(cores, self.points))]

    def folder(self, corner, suffix=""):
        return OUT / self.name / "spec" / self.bench / (corner + suffix)


# The Cd sweep holds the extracted 20 pF point, so the response and the spectrum come from it too.
# Both noise runs judge every row at every corner they run, also the rows bound at tt alone, so
# they may exit 1 and are judged by the files they leave.
# The trim transfer deck sets 27 C itself, which signoff accepts only in a run held at 27 C.
RUNS = {
    "linearity": Run("linearity", "linearity"),
    "linearity_schematic": Run("linearity_schematic", "linearity", ["--schematic"]),
    "noise_cd": Run("noise_cd", "noise", ["--at", "cdet=" + ",".join(CAPACITANCES)], 2 * len(CORNERS) * len(CAPACITANCES), True),
    "noise_schematic": Run("noise_schematic", "noise", ["--schematic"], misses_allowed=True),
    "trim_transfer": Run("trim_transfer", "trim_transfer", ["--at", "temp=27"]),
}
SWEEP_SUFFIX = f"_cdet_{NOMINAL_CD}"
LOW_SUFFIX = f"_cdet_{NOMINAL_CD}_lowgain_1"
TRIM_SUFFIX = "_temp_27.0"


def limit(row, bound="max", source=LIMITS):
    rows = tomllib.loads(source.read_text())["spec"]
    found = [spec[bound] for spec in rows if spec["name"] == row and bound in spec]
    if len(found) != 1:
        raise MeasurementError(f"{source} has no {bound} for row {row}")
    return found[0]


# RUNS


def run_all(cores):
    """Runs every bench in the order of RUNS, several at once within the cores. Returns each run's record."""
    waiting = list(RUNS.values())
    running = {}
    records = {}
    while waiting or running:
        free = cores - sum(jobs for _, jobs, _ in running.values())
        while waiting and (min(cores, waiting[0].points) <= free or not running):
            run = waiting.pop(0)
            command = run.command(cores)
            jobs = int(command[-1])
            print(f"start {run.name}: {shlex.join(command)}", flush=True)
            with (ROOT / OUT / f"{run.name}.log").open("w") as log:
                running[run.name] = (subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), jobs, time.time())
            records[run.name] = {"command": shlex.join(command), "log": str(OUT / f"{run.name}.log")}
            free -= jobs

        time.sleep(2)
        for name, (process, _, started) in list(running.items()):
            if process.poll() is None:
                continue
            records[name]["exit"] = process.returncode
            records[name]["minutes"] = round((time.time() - started) / 60, 1)
            print(f"done {name}: exit {process.returncode} after {records[name]['minutes']} min", flush=True)
            del running[name]
    return records


# DATA


def read_all():
    values = ROOT / OUT / "noise_cd/spec/values.csv"
    enc = datasheet.sweep(values, "enc", CORNERS, "cdet", CAPACITANCES)
    low_enc = datasheet.sweep(values, "low_enc", CORNERS, "cdet", CAPACITANCES, {"lowgain": "1"})
    sweep, noise_schematic = RUNS["noise_cd"], RUNS["noise_schematic"]
    linearity, linearity_schematic = RUNS["linearity"], RUNS["linearity_schematic"]

    data = {"enc": enc, "low_enc": low_enc, "pulse": {}, "low_pulse": {}, "triangle": {}, "spectrum": {}, "inl": {},
            "transfer": {}, "files": {}}
    files = data["files"]
    for corner in CORNERS:
        low_folder = sweep.folder(corner, LOW_SUFFIX)
        data["low_pulse"][corner] = datasheet.read_response(ROOT / low_folder / "response.txt")
        files.setdefault("response.png", []).append(str(low_folder / "response.txt"))
        for netlist, noise_folder, linearity_folder in (
            ("extracted", sweep.folder(corner, SWEEP_SUFFIX), linearity.folder(corner)),
            ("schematic", noise_schematic.folder(corner), linearity_schematic.folder(corner)),
        ):
            data["pulse"][corner, netlist] = datasheet.read_response(ROOT / noise_folder / "response.txt")
            data["triangle"][corner, netlist] = datasheet.read_response(ROOT / linearity_folder / "linearity_low.txt")
            files.setdefault("response.png", []).extend([str(noise_folder / "response.txt"), str(linearity_folder / "linearity_low.txt")])
            if netlist == "extracted" or corner == "tt":
                data["spectrum"][corner, netlist] = datasheet.read_spectrum(ROOT / noise_folder / "noise.txt")
                files.setdefault("noise_spectrum.png", []).append(str(noise_folder / "noise.txt"))

        for end in ("low", "high"):
            path = linearity.folder(corner) / f"linearity_{end}.txt"
            data["inl"][corner, end] = datasheet.read_inl(ROOT / path)
            files.setdefault("inl.png", []).append(str(path))

        path = RUNS["trim_transfer"].folder(corner, TRIM_SUFFIX) / "transfer.txt"
        data["transfer"][corner] = datasheet.read_transfer(ROOT / path)
        files.setdefault("trim_transfer.png", []).append(str(path))
    files["enc_cd.png"] = [str(OUT / "noise_cd/spec/values.csv")]
    return data


# DRAWING


def figure(columns=1):
    fig, axes = plt.subplots(1, columns, figsize=(SIZE[0] * (1 + 0.35 * (columns - 1)), SIZE[1]), dpi=DPI)
    return fig, axes


def finish(fig, title, caption, name):
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.3", va="bottom")
    fig.tight_layout(rect=(0, 0.035 * (caption.count("\n") + 1) + 0.01, 1, 1))
    path = ROOT / PLOTS / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > 100_000:
        raise MeasurementError(f"{path} takes {size} bytes")
    return name


def corner_legend(axis, styles=True, **options):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    if styles:
        handles += [Line2D([], [], color="0.3", label="extracted"), Line2D([], [], color="0.3", linestyle="--", label="schematic")]
    axis.legend(handles=handles, fontsize=7, **options)


def draw_response(data, date):
    fig, (pulse, low, triangle) = figure(3)
    for corner in CORNERS:
        for netlist, style in (("extracted", "-"), ("schematic", "--")):
            offset, trace, charge = data["pulse"][corner, netlist]
            pulse.plot(offset * 1e9, trace * HALF_SCALE / abs(charge) * 1e3, style, color=COLOURS[corner], linewidth=1)
            offset, trace, charge = data["triangle"][corner, netlist]
            triangle.plot(offset * 1e9, trace * 1e3, style, color=COLOURS[corner], linewidth=1)
        offset, trace, charge = data["low_pulse"][corner]
        low.plot(offset * 1e9, trace * LOW_RANGE_CHARGE * HALF_SCALE / abs(charge) * 1e3, color=COLOURS[corner], linewidth=1)
    charge = abs(data["triangle"]["tt", "extracted"][2])
    pulse.set_title(f"High range, 1 ns pulse scaled to {HALF_SCALE * 1e15:g} fC", fontsize=9)
    low.set_title(f"Low range, 1 ns pulse scaled to {LOW_RANGE_CHARGE * HALF_SCALE * 1e15:g} fC", fontsize=9)
    triangle.set_title(f"High range, triangle 2 ns / 40 ns, {charge * 1e15:.0f} fC", fontsize=9)
    for axis in (pulse, low, triangle):
        axis.set_xlim(-20, 400)
        axis.set_xlabel("time from the pulse's start (ns)", fontsize=8)
        axis.set_ylabel("out from baseline (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    corner_legend(triangle, loc="lower right")
    return finish(fig, "Response at out, Cd 20 pF",
                  f"Noise bench (1 ns, both ranges) and linearity bench (largest charge, low vref end), run {date} UTC.\n"
                  "Solid: extracted core and DAC. Dashed: schematic. The low range is shown extracted only.", "response.png")


def draw_spectrum(data, date):
    fig, axis = figure()
    for corner in CORNERS:
        frequency, density = data["spectrum"][corner, "extracted"]
        axis.loglog(frequency, density * 1e9, color=COLOURS[corner], linewidth=1)
    frequency, density = data["spectrum"]["tt", "schematic"]
    axis.loglog(frequency, density * 1e9, "--", color=COLOURS["tt"], linewidth=1)
    axis.set_xlim(1e3, 1e9)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("output noise at out (nV/sqrt(Hz))", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    corner_legend(axis, loc="lower left")
    return finish(fig, "Output noise density at out, Cd 20 pF, code 16",
                  f"Noise bench, run {date} UTC. Solid: extracted core and DAC. Dashed: schematic, tt only.",
                  "noise_spectrum.png")


def draw_enc(data, date):
    fig, (high, low) = figure(2)
    capacitance = [datasheet.spice_value(value) * 1e12 for value in CAPACITANCES]
    for axis, key, rows in ((high, "enc", ("enc", "enc_typical")), (low, "low_enc", ("low_enc",))):
        for corner in CORNERS:
            axis.plot(capacitance, data[key][corner], "o-", color=COLOURS[corner], markersize=4, linewidth=1, label=corner)
        for row, style in zip(rows, ("-", ":")):
            bound = limit(row, source=PROJECT if row == "low_enc" else LIMITS)
            axis.axhline(bound, color="0.2", linestyle=style, linewidth=1)
            label = f"stretch {bound:g} e (tt)" if row == "enc_typical" else f"limit {bound:g} e"
            axis.text(capacitance[0], bound, label, fontsize=7, va="bottom")
        axis.set_ylim(0, 1.12 * limit(rows[0], source=PROJECT if key == "low_enc" else LIMITS))
        axis.set_xlabel("detector capacitance Cd (pF)", fontsize=8)
        axis.set_ylabel("ENC (electrons rms)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    high.set_title("High range", fontsize=9)
    low.set_title("Low range", fontsize=9)
    return finish(fig, "ENC against Cd, code 16, from 1 Hz",
                  f"Noise bench with cdet swept, extracted core and DAC, run {date} UTC.", "enc_cd.png")


def draw_inl(data, date):
    fig, axis = figure()
    for corner in CORNERS:
        for end, style in (("low", "o-"), ("high", "s--")):
            charges, spread, _ = data["inl"][corner, end]
            axis.plot(charges * 1e15, spread, style, color=COLOURS[corner], markersize=3, linewidth=1)
    axis.axhline(0, color="0.5", linewidth=0.8)
    axis.set_xlabel("charge, 2 ns / 40 ns triangle (fC)", fontsize=8)
    axis.set_ylabel("peak from the line (%FS)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", marker="o", markersize=3, label="low vref end"),
                Line2D([], [], color="0.3", marker="s", markersize=3, linestyle="--", label="high vref end")]
    axis.legend(handles=handles, fontsize=7, ncol=2)
    return finish(fig, "Shaper-peak deviation from the least-squares line",
                  f"Linearity bench, extracted core and DAC, run {date} UTC. Full scale is the line at the largest charge.",
                  "inl.png")


def draw_transfer(data, date):
    fig, axis = figure()
    axis.axhspan(*VREF_RANGE, color="0.85", label="vref range")
    for corner in CORNERS:
        codes, pre = data["transfer"][corner]
        axis.plot(codes, pre, "o-", color=COLOURS[corner], markersize=2.5, linewidth=1, label=corner)
    axis.set_xlim(-0.5, 31.5)
    axis.set_xticks(range(0, 32, 4))
    axis.set_xlabel("held code", fontsize=8)
    axis.set_ylabel("pre (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    return finish(fig, "pre against the held trim code at 27 C",
                  f"Trim transfer bench, extracted core and DAC, run {date} UTC.", "trim_transfer.png")


def draw_pre_temperature(csv_path):
    """pre against temperature from a CSV of corner, temp_c, pre_v, with the drift band around each 27 C value."""
    curves = datasheet.read_pre_temperature(ROOT / csv_path)
    band = limit("trim_drift") * 1e-3
    stamp = datetime.fromtimestamp((ROOT / csv_path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
    fig, axis = figure()
    order = [corner for corner in CORNERS if corner in curves] + sorted(set(curves) - set(CORNERS))
    for index, corner in enumerate(order):
        temps, pre, reference = curves[corner]
        colour = COLOURS.get(corner, f"C{index}")
        axis.hlines([reference - band, reference + band], temps[0], temps[-1], colors=colour, linestyles=":", linewidth=1)
        axis.plot(temps, pre, "o-", color=colour, markersize=3, linewidth=1, label=corner)
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("pre (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    return finish(fig, f"pre against temperature, 27 C code held, dotted {band * 1e3:g} mV either side of 27 C",
                  f"Behavioural model, {csv_path}, written {stamp} UTC.", "pre_temperature.png")


# RECORD OF THE RUNS


def write_record(records, data, drawn, started, commit):
    enc = data["enc"]
    lines = [
        "Generated by doc/plots/datasheet.py (make datasheet-plots). Do not edit.",
        "",
        "# Datasheet plot runs",
        "",
        f"Started {started} (date -u) on commit {commit}.",
        "",
        "| Run | Command | Exit | Minutes |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | `{record['command']}` | {record['exit']} | {record['minutes']} |" for name, record in records.items()]
    missed = [line for record in records.values() for line in datasheet.missed_rows(ROOT / record["log"])]
    if missed:
        lines += ["", "Rows missed in these runs, as signoff printed them:", ""]
        lines += [f"- {line}" for line in missed]

    lines += ["", "## ENC (e), noise bench, extracted core and DAC", "",
              "| Cd | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for index, capacitance in enumerate(CAPACITANCES):
        lines.append(f"| {capacitance}F | " + " | ".join(f"{enc[corner][index]:.0f}" for corner in CORNERS) + " |")
    lines += ["", "## ENC (e) in the low range, noise bench, extracted core and DAC", "",
              "| Cd | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for index, capacitance in enumerate(CAPACITANCES):
        lines.append(f"| {capacitance}F | " + " | ".join(f"{data['low_enc'][corner][index]:.0f}" for corner in CORNERS) + " |")

    lines += ["", "## Figures read from the data files", "",
              "| Corner | Half-scale peak, extracted (mV) | Half-scale peak, schematic (mV) | Full-scale triangle peak, extracted (mV) "
              "| Worst INL, low and high end (%FS) | pre at codes 0, 16, 31 (V) |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        peaks = []
        for netlist in ("extracted", "schematic"):
            _, trace, charge = data["pulse"][corner, netlist]
            peaks.append(f"{main_lobe(trace, 0) * HALF_SCALE / abs(charge) * 1e3:.2f}")
        triangle = main_lobe(data["triangle"][corner, "extracted"][1], 0) * 1e3
        inl = " and ".join(f"{max(abs(data['inl'][corner, end][1])):.3f}" for end in ("low", "high"))
        pre = data["transfer"][corner][1]
        lines.append(f"| {corner} | {peaks[0]} | {peaks[1]} | {triangle:.2f} | {inl} | {pre[0]:.4f}, {pre[16]:.4f}, {pre[31]:.4f} |")

    lines += ["", "## Files read", ""]
    for name in drawn:
        lines.append(f"- {name}: " + ", ".join(f"`{path}`" for path in data["files"].get(name, [])))
    (ROOT / PLOTS / "datasheet_runs.md").write_text("\n".join(lines) + "\n")


# MAIN


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return f"{head} with uncommitted changes" if dirty.strip() else head


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="Runs the benches behind the datasheet's plots and draws them.")
    parser.add_argument("--cores", type=int, default=6, help="cores for all runs together (default 6)")
    parser.add_argument("--reuse", action="store_true", help=f"draw from the runs recorded in {RECORD} without running again")
    parser.add_argument("--pre-temperature", nargs="?", const=str(PRE_TEMPERATURE_CSV), metavar="CSV",
                        help=f"draw pre_temperature.png from CSV (default {PRE_TEMPERATURE_CSV}), and fail without it")
    options = parser.parse_args(arguments)
    if options.cores < 1:
        parser.error("--cores must be at least 1")

    # Asked for, the temperature plot must have its CSV before the runs start
    if options.pre_temperature and not (ROOT / options.pre_temperature).is_file():
        print(f"datasheet: no CSV at {options.pre_temperature}, so pre_temperature.png cannot be drawn", file=sys.stderr)
        return 1

    # RUNS
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    if options.reuse:
        if not (ROOT / RECORD).is_file():
            print(f"datasheet: {RECORD} is missing, so there is no run to reuse", file=sys.stderr)
            return 1
        saved = json.loads((ROOT / RECORD).read_text())
        started, commit, records = saved["started"], saved["commit"], saved["runs"]
    else:
        (ROOT / RECORD).unlink(missing_ok=True)
        now = datetime.now(timezone.utc)
        started, commit = now.strftime("%a %b %d %H:%M:%S UTC %Y"), commit_name()
        records = run_all(options.cores)
        (ROOT / RECORD).write_text(json.dumps({"started": started, "commit": commit, "runs": records}, indent=1))
    # The noise runs exit 1 when a row misses away from its own Cd or corner, which is expected, so
    # they are judged by every point having printed its ENC and left its files
    failed = datasheet.run_failures(records, {name for name, run in RUNS.items() if run.misses_allowed}, RUNS)
    if failed:
        print("datasheet: runs failed, nothing drawn:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    date = datetime.strptime(started, "%a %b %d %H:%M:%S UTC %Y").strftime("%Y-%m-%d")

    # DATA, ALL READ BEFORE ANYTHING IS DRAWN
    try:
        data = read_all()
        curves_csv = options.pre_temperature or (str(PRE_TEMPERATURE_CSV) if (ROOT / PRE_TEMPERATURE_CSV).is_file() else None)
        if curves_csv:
            datasheet.read_pre_temperature(ROOT / curves_csv)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # PLOTS
    (ROOT / PLOTS).mkdir(parents=True, exist_ok=True)
    try:
        drawn = [draw(data, date) for draw in (draw_response, draw_spectrum, draw_enc, draw_inl, draw_transfer)]
        if curves_csv:
            drawn.append(draw_pre_temperature(curves_csv))
            data["files"]["pre_temperature.png"] = [curves_csv]
        else:
            print(f"datasheet: no CSV at {PRE_TEMPERATURE_CSV}, pre_temperature.png not drawn")
        write_record(records, data, drawn, started, commit)
    except (MeasurementError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print("datasheet: drew " + ", ".join(drawn) + f" and wrote {PLOTS / 'datasheet_runs.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
