# Runs each block's shortest bench at the crossings of the specification's ranges and writes
# doc/crossings.md. A bench that fails to run is entered as a miss with its exit status.
import datetime
import subprocess
import sys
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
}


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
        command = ["signoff", "sim", f"crossings/{config}.toml", bench, "--corner", corner, "--samples", "0"]
        table = ROOT / "build" / "signoff" / f"crossings-{config}.sim.{bench}" / "spec" / "table.md"
        table.unlink(missing_ok=True)

        # signoff sim also exits 1 when a row is missed, so only a missing table means no run
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if not table.is_file():
            results.append((bench, "", "", "", corner, f"did not run (exit {done.returncode})"))
            continue
        results += [(bench, *row) for row in table_rows(table)]
    return results


def main():
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = [line for lines in pool.map(run_bench, BENCHES) for line in lines]
    today = datetime.date.today().isoformat()
    lines = [
        "# Crossings",
        "",
        f"Each block's shortest bench was run once on {today} by `make crossings` "
        "(`signoff sim crossings/CONFIG.toml BENCH --corner CORNER --samples 0`, nominal devices), on the "
        "netlists that the configurations in signoff/ name (the drawn preamplifier core and DAC extracted, "
        "the rest schematic). This file is written by crossings/run.py.",
        "",
        "| Corner | Conditions |",
        "|---|---|",
        *[f"| {name} | {text} |" for name, text in CORNERS.items()],
        "",
        "| Bench | Block | Row | Limit | Worst | Where | Status |",
        "|---|---|---|---|---|---|---|",
        *[f"| {bench} | {BENCHES[bench][1]} | {about} | {limit} | {worst} | {where} | {status} |"
          for bench, about, limit, worst, where, status in results],
        "",
    ]
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines))
    misses = [line for line in results if not line[5].startswith("met")]
    print(f"{len(results)} results, {len(misses)} not met; table in doc/crossings.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
