import sys

from lagless import fit, run

RECORD = "shaper_cr.txt"


def measure(folder, name=RECORD):
    """The shaper's fitted poles from out over pre in an AC record of the model bench's form."""
    frequency, record = fit.read_ac(folder / name)
    shaper = fit.fit_shaper(frequency, record["pre"], record["out"])
    return {
        "tau_cr_ns": shaper["tau_cr"] * 1e9,
        "f_shaper_mhz": shaper["f_shaper"] * 1e-6,
        "q_shaper": shaper["q_shaper"],
        "tau_out_ns": shaper["tau_out"] * 1e9,
        "gain": shaper["gain"],
    }


def main(arguments=()):
    if len(arguments) > 1:
        print("lagless.cr: give at most one record", file=sys.stderr)
        return 1
    return run(lambda folder: measure(folder, *arguments), "lagless.cr")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
