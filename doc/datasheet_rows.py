# Writes the table of electrical characteristics in doc/datasheet.md, between its two markers,
# from the spec/values.csv and spec/table.md that signoff run leaves for each configuration.
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lagless import MeasurementError  # noqa: E402
from lagless.settle import CHANGE_RECORDS  # noqa: E402

BEGIN = "<!-- rows: written by doc/datasheet_rows.py -->"
END = "<!-- end of rows -->"
MODEL_BEGIN = "<!-- model card: written by doc/datasheet_rows.py -->"
MODEL_END = "<!-- end of model card -->"
MODEL_FIGURES = {
    "rf_kohm": "Rf at 27 C (kohm)",
    "rf_tc1_ppm_per_k": "Rf temperature coefficient (ppm/K)",
    "cf_pf": "Cf (pF)",
    "f_loop_mhz": "closed-loop pair (MHz)",
    "zeta_loop": "closed-loop damping",
    "tau_zero_ns": "closed-loop zero (ns)",
    "k2_per_v": "second-order term of pre (1/V)",
    "vin_v": "V(in) at 27 C (V)",
    "vin_tc1_mv_per_k": "V(in) temperature coefficient (mV/K)",
    "ilsb_na": "DAC step at 27 C (nA)",
    "ilsb_tc1_ppm_per_k": "DAC step temperature coefficient (ppm/K)",
    "tau_cr_ns": "CR time constant (ns)",
    "f_shaper_mhz": "Sallen-Key pair (MHz)",
    "q_shaper": "Sallen-Key Q",
    "tau_out_ns": "output RC (ns)",
    "gain": "shaper gain",
    "gain_low": "shaper gain in the low range",
    "baseline_v": "baseline of out (V)",
    "k2_out_per_v": "second-order term of out (1/V)",
    "k3_out_per_v2": "third-order term of out (1/V^2)",
    "idd_ma": "idle supply current (mA)",
    "peak_mv": "shaper peak, transistors, half scale (mV)",
    "model_peak_mv": "shaper peak, model, half scale (mV)",
    "peak_error_pct": "model against transistors (%)",
    "rf_low_kohm": "low range: Rf at 27 C (kohm)",
    "cf_low_pf": "low range: Cf (pF)",
    "f_loop_low_mhz": "low range: closed-loop pair (MHz)",
    "zeta_loop_low": "low range: closed-loop damping",
    "tau_zero_low_ns": "low range: closed-loop zero (ns)",
    "k2_low_per_v": "low range: second-order term of pre (1/V)",
    "ilsb_low_na": "low range: DAC step at 27 C (nA)",
    "idd_low_ma": "low range: idle supply current (mA)",
    "peak_low_mv": "low range: shaper peak, transistors, half scale (mV)",
    "model_peak_low_mv": "low range: shaper peak, model, half scale (mV)",
    "peak_error_low_pct": "low range: model against transistors (%)",
    "gain_ratio": "gain ratio of the ranges, transistors",
    "model_gain_ratio": "gain ratio of the ranges, model",
    "gain_ratio_error_pct": "gain ratio, model against transistors (%)",
}
# Pulses of the benches whose rows do not name them
PULSES = {"linearity": "triangular pulses, 2 ns rise, 40 ns fall"}
NOISE_BEGIN = "<!-- noise budget: written by doc/datasheet_rows.py -->"
NOISE_END = "<!-- end of noise budget -->"
RANGES_BEGIN = "<!-- ranges: written by doc/datasheet_rows.py -->"
RANGES_END = "<!-- end of ranges -->"
BLOCKS = {
    "xpre": "preamplifier core",
    "xpreb": "preamplifier bias (preamp_bias)",
    "xbias": "bias core and outputs",
    "xdac": "trim DAC",
    "xshp": "shaper (amplifier, network, baseline)",
    "xcmp": "comparator",
    "xsen": "sensor series resistance (20 ohm)",
}
CONFIGS = ("lagless", "preamp", "trimdac")
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
SOURCES = {
    "sar_bench": "Icarus and the model",
    "sar_flow": "routed layout",
    "model": "model fitted from the extracted channel",
}


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    path = ROOT / "signoff" / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def read_values(folder):
    path = folder / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: run signoff run first")
    with path.open(newline="") as handle:
        values = list(csv.DictReader(handle))
    if not values or set(values[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise MeasurementError(f"{path} is empty or has other columns")
    by_row = {}
    for line in values:
        try:
            number = float(line["value"])
        except ValueError:
            raise MeasurementError(f"{path}: {line['row']} holds {line['value']!r}") from None
        by_row.setdefault(line["row"], []).append((line["where"], number, line["netlist"]))
    return by_row


def read_worst(folder):
    """Worst value of each row as signoff's own table gives it, by the row's description."""
    path = folder / "table.md"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    worst = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            worst[cells[0]] = cells[2]
    return worst


def corner_of(where):
    return where.split()[0].rstrip(",")


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    text = f"{number(low)} to {number(high)}" if low is not None and high is not None else (
        f"at least {number(low)}" if low is not None else f"at most {number(high)}")
    return text + (" (stretch)" if row.get("stretch") else "")


def extracted_cells(folder, bench):
    """Cells whose extracted netlist a bench simulated, from the header of its cells file."""
    found = sorted(folder.glob(f"{bench}/*/cells.spice"))
    if not found:
        raise MeasurementError(f"{folder}/{bench} holds no run with a cells.spice")
    return {line.split()[1].rstrip(",") for line in found[0].read_text().splitlines()
            if line.startswith("* ") and line.endswith("extracted by Magic")}


def source_text(bench, folder, config):
    if bench in SOURCES:
        return SOURCES[bench]
    if config != "lagless":
        return f"{config} alone, extracted"
    drawn = extracted_cells(folder, bench)
    if drawn == {"preamp", "trimdac"}:
        return "extracted core and DAC, rest schematic"
    if drawn:
        return f"extracted {', '.join(sorted(drawn))}, rest schematic"
    return "schematic"


def span(values):
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def low_range(row):
    return row.get("at", {}).get("lowgain") == 1


def table_lines(config, folder, low=False):
    """Lines of the rows in the high range, or with low, of those taken in the low range."""
    values, worst = read_values(folder), read_worst(folder)
    lines = []
    for row in rows_of(config):
        if low_range(row) != low:
            continue
        bench = row["figure"].split(".")[0]
        about = row.get("about", row["name"])
        found = values.get(row["name"])
        if not found:
            raise MeasurementError(f"{folder}: no value for the row {row['name']}")
        typical = [value for where, value, _ in found if corner_of(where) == "tt"]
        corners = sorted({corner_of(where) for where, _, _ in found},
                         key=lambda name: CORNER_ORDER.index(name) if name in CORNER_ORDER else len(CORNER_ORDER))
        if row.get("statistic"):
            if about not in worst:
                raise MeasurementError(f"{folder}: table.md has no line for {row['name']}")
            cells = ["", worst[about], ""]
            about += f" ({row['statistic']} of {row.get('samples', 1)} samples)"
        else:
            every = [value for _, value, _ in found]
            cells = [number(min(every)), span(typical) if typical else "", number(max(every))]
        if bench in PULSES:
            about += f", {PULSES[bench]}"
        lines.append(f"| {about} | {' | '.join(cells)} | {row.get('unit', '')} | {limit_text(row)} | "
                     f"{', '.join(corners)} | {source_text(bench, folder, config)} |")
    return lines


def model_lines(folder):
    """The model bench's fitted figures at each corner, from what the bench printed."""
    printed = {}
    for corner in CORNER_ORDER:
        path = folder / "model" / corner / "command.log"
        figures = printed_figures(path)
        missing = [name for name in MODEL_FIGURES if name not in figures]
        if missing:
            raise MeasurementError(f"{path} printed no {', '.join(missing)}")
        printed[corner] = figures
    lines = [f"| Parameter | {' | '.join(CORNER_ORDER)} |", "|---|" + "---|" * len(CORNER_ORDER)]
    for name, label in MODEL_FIGURES.items():
        lines.append(f"| {label} | {' | '.join(number(printed[corner][name]) for corner in CORNER_ORDER)} |")
    return lines


def printed_figures(path):
    """Figures a bench or its post printed as name = number."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}: {name.strip()} holds {value!r}") from None
    return figures


def noise_lines(folder):
    """Shares of the output noise power by block, ENC and the share below 100 kHz, in the high range."""
    printed = {corner: printed_figures(folder / "noise" / corner / "post.log") for corner in CORNER_ORDER}
    names = [f"share_{block}_pct" for block in BLOCKS] + ["lf_share_pct", "enc_e"]
    for corner, figures in printed.items():
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasurementError(f"{folder}/noise/{corner}/post.log printed no {', '.join(missing)}")
    lines = [f"| Block | {' | '.join(CORNER_ORDER)} |", "|---|" + "---|" * len(CORNER_ORDER)]
    def row(label, name, form):
        return f"| {label} | {' | '.join(form.format(printed[corner][name]) for corner in CORNER_ORDER)} |"

    def share(label, name):
        cells = [f"{printed[corner][name]:.1f} %" if printed[corner][name] >= 0.05 else "under 0.1 %" for corner in CORNER_ORDER]
        return f"| {label} | {' | '.join(cells)} |"

    lines += [share(label, f"share_{block}_pct") for block, label in BLOCKS.items()]
    lines += [row("power below 100 kHz", "lf_share_pct", "{:.1f} %"), row("ENC", "enc_e", "{:.0f} e")]
    return lines


def range_lines(folder):
    """The gain ratio at each Cd and corner, and out and pre after each change of range."""
    values = read_values(folder).get("gain_ratio")
    if not values:
        raise MeasurementError(f"{folder}: no value for the row gain_ratio")
    ratio = {}
    for where, value, _ in values:
        words = where.split()
        ratio[words[0], words[1].removeprefix("cd=")] = value
    capacitances = sorted({cd for _, cd in ratio}, key=lambda text: float(text.rstrip("p")))
    lines = [f"| Cd | {' | '.join(CORNER_ORDER)} |", "|---|" + "---|" * len(CORNER_ORDER)]
    for cd in capacitances:
        if any((corner, cd) not in ratio for corner in CORNER_ORDER):
            raise MeasurementError(f"{folder}: the row gain_ratio lacks a corner at Cd {cd}F")
        lines.append(f"| {cd}F | {' | '.join(f'{ratio[corner, cd]:.3f}' for corner in CORNER_ORDER)} |")

    lines += ["", "| Corner | Code | To the low range: out settled (us), pre's excursion (mV) "
                  "| To the high range: out settled (us), pre's excursion (mV) |", "|---|---|---|---|"]
    for corner in CORNER_ORDER:
        figures = printed_figures(folder / "range_change" / corner / "post.log")
        code = printed_figures(folder / "range_change" / corner / "run.log").get("code_top")
        if code is None:
            raise MeasurementError(f"{folder}/range_change/{corner}/run.log printed no code_top")
        for record in CHANGE_RECORDS:
            try:
                cells = [f"{figures[f'out_settle_{record}_{index}_us']:.2f}, {figures[f'pre_excursion_{record}_{index}_mv']:+.0f}"
                         for index in (1, 2)]
            except KeyError as missing:
                raise MeasurementError(f"{folder}/range_change/{corner}/post.log printed no {missing}") from None
            lines.append(f"| {corner} | {16 if record == 'mid' else int(code)} | {' | '.join(cells)} |")
    return lines


def replace_between(text, begin, end, lines, document):
    if text.count(begin) != 1 or text.count(end) != 1:
        raise MeasurementError(f"{document} must hold each marker once")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_rows.py")
    parser.add_argument("--runs", default="build/signoff", help="folder of the signoff run's reports")
    parser.add_argument("--run", required=True, help="words that name the run, for the line under the table")
    options = parser.parse_args(arguments)
    lines = ["| Parameter | Min | Typ (tt) | Max | Unit | Limit | Corners | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        lines += table_lines(config, ROOT / options.runs / config / "spec")
    lines += ["", "In the low range (`range` high):", "", *lines[:2]]
    for config in CONFIGS:
        lines += table_lines(config, ROOT / options.runs / config / "spec", low=True)
    lines += ["", f"Every value above comes from {options.run}."]

    document = ROOT / "doc" / "datasheet.md"
    text = replace_between(document.read_text(), BEGIN, END, lines, document)
    card = model_lines(ROOT / options.runs / "lagless" / "spec")
    card += ["", f"Fitted by the model bench in {options.run}."]
    text = replace_between(text, MODEL_BEGIN, MODEL_END, card, document)
    budget = noise_lines(ROOT / options.runs / "lagless" / "spec")
    budget += ["", f"Noise bench in {options.run}."]
    text = replace_between(text, NOISE_BEGIN, NOISE_END, budget, document)
    ranges = range_lines(ROOT / options.runs / "lagless" / "spec")
    ranges += ["", f"Gain-ratio and range-change benches in {options.run}."]
    document.write_text(replace_between(text, RANGES_BEGIN, RANGES_END, ranges, document))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        sys.exit(1)
