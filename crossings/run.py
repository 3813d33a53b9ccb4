# Runs each block's shortest bench at the crossings of the specification's ranges and writes
# doc/crossings.md. A bench that fails to run is entered as a miss with its exit status. Named
# benches (run.py trim) are run again and replace their own lines in the table.
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "ss_lowv_cold": "ss, 1.7 V, -40 C, passives typical",
    "ff_lowv_hot": "ff, 1.7 V, 105 C, passives typical",
    "ff_highv_cold": "ff, 1.95 V, -40 C, passives typical",
    "ss_rc_low": "ss, 1.7 V, -40 C, res and cap low",
    "ff_rc_high": "ff, 1.95 V, 105 C, res and cap high",
    "tt_rc_low": "tt, 1.8 V, 27 C, res and cap low",
    "tt_rc_high": "tt, 1.8 V, 27 C, res and cap high",
}
BENCHES = {
    "startup": ("lagless", "bias"),
    "powerup": ("lagless", "bias and shaper baseline"),
    "noise": ("lagless", "channel"),
    "loop": ("lagless", "preamplifier"),
    "headroom": ("lagless", "preamplifier"),
    "pulse": ("lagless", "preamplifier"),
    "shaper_loop": ("lagless", "shaper"),
    "shaper_pulse": ("lagless", "shaper"),
    "shaper_overload": ("lagless", "shaper"),
    "comparator_offset": ("lagless", "comparator"),
    "comparator_kickback": ("lagless", "comparator"),
    "trimdac_dnl": ("trimdac", "DAC"),
    "trim": ("lagless", "DAC, comparator and trim logic"),
    "range_settle": ("lagless", "preamplifier, both ranges"),
    "powerdown": ("lagless", "power-down"),
}

# The tester trims at 27 C, as the trim rows' own condition says. --samples 0 leaves those rows
# out, and their temperature with them, so the crossing runs set it again.
AT = {"trim": ["--at", "temp=27"]}

# Rows that hold only at the sign-off corners leave no table at a crossing, so these figures are
# taken from what the bench printed.
PRINTED = {
    "trim": ("error_low_mv", "error_high_mv", "drift_mv"),
    "comparator_offset": ("offset_mv",),
}
MARK = "| Bench | Block | Row | Limit | Worst | Where | Status | Run |"
EARLIER_MARK = "| Bench | Block | Row | Limit | Worst | Where | Status |"
RUN_DATE = re.compile(r"run once on (\d{4}-\d{2}-\d{2})")


def typical_only():
    """Descriptions of the rows that the specification bounds at the typical corner only."""
    config = tomllib.loads((ROOT / "signoff" / "lagless.toml").read_text())
    rows = tomllib.loads((ROOT / config["include"]).read_text()).get("spec", []) + config.get("spec", [])
    return {row.get("about", row["name"]) for row in rows if row.get("corners") == ["tt"]}


TYPICAL = typical_only()


def table_rows(table):
    """Rows of the table that signoff sim leaves: description, limit, worst, unit, where, status."""
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{table}: unexpected row {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        rows.append((about, limit, f"{worst} {unit}".strip(), where, status))
    return rows


def run_bench(bench):
    results = []
    for corner in CORNERS:
        config = BENCHES[bench][0]
        command = ["signoff", "sim", f"crossings/{config}.toml", bench, "--corner", corner, "--samples", "0", *AT.get(bench, [])]
        table = ROOT / "build" / "signoff" / f"crossings-{config}.sim.{bench}" / "spec" / "table.md"
        table.unlink(missing_ok=True)

        # signoff sim also exits 1 when a row is missed, so only a missing table means no run
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if not table.is_file():
            results.append((bench, "", "", "", corner, f"did not run (exit {done.returncode})"))
            continue
        # A crossing has no typical corner, so a row bound at tt alone is shown as printed
        rows = [(about, limit, worst, where, "printed; its row holds at tt only" if about in TYPICAL else status)
                for about, limit, worst, where, status in table_rows(table)]
        if rows:
            results += [(bench, *row) for row in rows]
            continue
        printed = re.search(rf"^{bench} {corner}\b[^:]*: (.*)$", done.stdout, re.M)
        figures = dict(re.findall(r"(\w+)=([^,\s]+)", printed[1])) if printed else {}
        wanted = [f"{name} = {figures[name]}" for name in PRINTED.get(bench, ()) if name in figures]
        if not wanted:
            results.append((bench, "", "", "", corner, "no row at this corner and no figure printed"))
            continue
        where = " ".join([corner, *AT.get(bench, [])[1::2]])
        results.append((bench, ", ".join(wanted), "", "", where, "printed; its rows hold at the sign-off corners only"))
    return results


def earlier_lines(path, benches):
    """Table lines of a previous run for the benches not run now, each with the date of its run."""
    if not path.is_file():
        return {}
    text = path.read_text()
    mark = MARK if MARK in text else EARLIER_MARK
    dated = RUN_DATE.search(text)
    kept = {}
    for line in text.split(mark, 1)[-1].splitlines()[2:]:
        cells = line.strip().strip("|").split("|")
        bench = cells[0].strip()
        if bench not in BENCHES or bench in benches:
            continue
        if mark == EARLIER_MARK:
            if not dated:
                raise ValueError(f"{path}: an undated table")
            line = f"{line.rstrip()} {dated[1]} |"
        kept.setdefault(bench, []).append(line)
    return kept


def main(arguments):
    unknown = [name for name in arguments if name not in BENCHES]
    if unknown:
        print(f"no such bench: {', '.join(unknown)}", file=sys.stderr)
        return 2
    benches = arguments or list(BENCHES)
    document = ROOT / "doc" / "crossings.md"
    kept = earlier_lines(document, benches)
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = [line for lines in pool.map(run_bench, benches) for line in lines]
    today = datetime.date.today().isoformat()
    fresh = {}
    for bench, about, limit, worst, where, status in results:
        fresh.setdefault(bench, []).append(f"| {bench} | {BENCHES[bench][1]} | {about} | {limit} | {worst} | {where} | {status} | {today} |")
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once by `make crossings` "
        "(`signoff sim crossings/CONFIG.toml BENCH --corner CORNER --samples 0`, nominal devices, and "
        "`--at temp=27` for the trim search, as the tester trims at 27 C), on the date in its line, on the "
        "netlists that the configurations in signoff/ name (the drawn preamplifier core and DAC extracted, "
        "the rest schematic). This file is written by crossings/run.py; a miss that was mended keeps "
        "its note under doc/notes/. Figures marked printed are judged by no row here; where one "
        "exceeds the specification's limit, signoff/pending lists it.",
        "",
        "| Corner | Conditions |",
        "|---|---|",
        *[f"| {name} | {text} |" for name, text in CORNERS.items()],
        "",
        MARK,
        "|---|---|---|---|---|---|---|---|",
        *[line for bench in BENCHES for line in fresh.get(bench, kept.get(bench, [f"| {bench} | {BENCHES[bench][1]} |  |  |  |  | not run |  |"]))],
        "",
    ]
    document.write_text("\n".join(lines))
    misses = [line for line in results if not line[5].startswith(("met", "printed"))]
    print(f"{len(results)} results, {len(misses)} neither met nor printed; table in doc/crossings.md")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
