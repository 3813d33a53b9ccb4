import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lagless import MeasurementError  # noqa: E402
from lagless import fit, ngspice  # noqa: E402

# Every measure of these decks feeds the fit, so a failed one voids the run
STRICT = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed", re.I | re.M)
CARD = "lagless_fit"
CHARGE_RATIO = 4  # low-range charge over high-range charge in model_pulse.sp


class BenchError(Exception):
    pass


def simulate(deck, folder, name, lowgain, extra=""):
    """One of the bench's decks in one range, with the corner's models and cells in front, run in the folder."""
    lines = [f".param lowgain={lowgain}", extra]
    return ngspice.simulate(ngspice.compose(ROOT / deck, corner=True, lines=lines), folder, name, STRICT)


def block_runs(folder, lowgain, shared=None):
    """Preamplifier, DAC and supply parameters of one range, and the shaper's from its AC run."""
    suffix = "_low" if lowgain else ""
    simulate("benches/model_ac.sp", folder, f"model_ac{suffix}", lowgain)
    frequency, record = fit.read_ac(folder / "model_ac.txt")
    parameters = fit.fit_feedback(frequency, record["in"], record["pre"], record["pin"])
    parameters |= fit.fit_preamp(frequency, record["pre"], parameters["rf"], parameters["cf"])
    shaper = fit.fit_shaper(frequency, record["pre"], record["out"])

    # out's peak per charge on the transistors over the model's, with the high range's shaper
    s = 2j * np.pi * frequency
    loop = [parameters[key] for key in ("rf", "cf", "f_loop", "zeta_loop", "tau_zero")]
    modelled = fit.transimpedance(s, *loop) * fit.shaper(s, **(shared or shaper))
    parameters["peak_gain"] = fit.peak_gain(frequency, record["out"], modelled)

    printed = simulate("benches/model_op.sp", folder, f"model_op{suffix}", lowgain)
    static = fit.fit_static(fit.read_points(printed))
    parameters |= {key: static[key] for key in ("vin", "vin_tc1", "vin_tc2", "rf_tc1", "ilsb", "ilsb_tc1")}
    parameters |= fit.read_sweep(folder / "model_dc.txt")
    idd_ma, parameters["baseline"] = fit.read_tagged(printed, "quiescent", 2)
    parameters["idd"] = idd_ma * 1e-3

    # The card's Rf is the one at 27 C, so the band's Rf is moved back by its own coefficient
    corner_rf = parameters["rf"]
    parameters["rf"] = corner_rf / (1 + parameters["rf_tc1"] * (float(os.environ["SIGNOFF_TEMP"]) - fit.ROOM))
    parameters["rf_op"] = static["rf_room"]
    return parameters, shaper


def fitted(folder):
    """Parameters of the model card from the block runs of this corner, in both ranges."""
    parameters, shaper = block_runs(folder, 0)
    parameters |= shaper
    simulate("benches/model_train.sp", folder, "model_train", 0)
    parameters |= fit.read_train(folder / "model_train.txt")

    # The shaper and the temperature coefficients are shared, the low range's loop, Rf, Cf and DAC are its own.
    # Follower A's second sink moves hg, so follower B and out see a slightly other gain in the low
    # range: its gain is the shared one scaled by the ranges' peak gains against the model.
    low, _ = block_runs(folder, 1, shaper)
    parameters |= {f"{key}_low": low[key] for key in fit.LOW_RANGE}
    parameters["gain_low"] = parameters["gain"] * low["peak_gain"] / parameters["peak_gain"]
    parameters["idd_low"] = low["idd"]
    parameters["rf_op_low"] = low["rf_op"]

    # A clocked offset search would take longer than the rest of the bench
    parameters["cmp_offset"] = 0.0
    return parameters


def compare(folder, card, lowgain):
    """Shaper peak and its time at out, transistors and model, for the half-scale 1 ns pulse."""
    suffix = "_low" if lowgain else ""
    pulse = simulate("benches/model_pulse.sp", folder, f"model_pulse{suffix}", lowgain, card)
    peak_mv, model_peak_mv, peak_ns, model_peak_ns = fit.read_tagged(pulse, "pulse", 4)
    if peak_mv <= 0:
        raise BenchError("the transistors gave no peak at out")
    return {f"peak{suffix}_mv": peak_mv, f"model_peak{suffix}_mv": model_peak_mv, f"peak{suffix}_ns": peak_ns,
            f"model_peak{suffix}_ns": model_peak_ns,
            f"peak_error{suffix}_pct": 100 * abs(model_peak_mv - peak_mv) / peak_mv}


def gain_ratios(figures):
    """High-range peak per charge over the low range's, transistors and model."""
    ratio = CHARGE_RATIO * figures["peak_mv"] / figures["peak_low_mv"]
    model_ratio = CHARGE_RATIO * figures["model_peak_mv"] / figures["model_peak_low_mv"]
    return {"gain_ratio": ratio, "model_gain_ratio": model_ratio,
            "gain_ratio_error_pct": 100 * abs(model_ratio - ratio) / ratio}


# Figures of each range: parameter, unit and scale. The low range's carry _low ahead of the unit.
RANGE_FIGURES = (("rf", "kohm", 1e-3), ("rf_op", "kohm", 1e-3), ("cf", "pf", 1e12), ("f_loop", "mhz", 1e-6),
                 ("zeta_loop", "", 1), ("tau_zero", "ns", 1e9), ("k2", "per_v", 1), ("ilsb", "na", 1e9), ("idd", "ma", 1e3))


def range_figures(parameters, suffix=""):
    return {"_".join(filter(None, (key + suffix, unit))): parameters[key + suffix] * scale for key, unit, scale in RANGE_FIGURES}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters = fitted(folder)
    card = fit.card(CARD, parameters)
    print(card)

    figures = range_figures(parameters) | {
        "rf_dc_kohm": parameters["rf_dc"] * 1e-3,
        "rf_tc1_ppm_per_k": parameters["rf_tc1"] * 1e6,
        "tau_cr_ns": parameters["tau_cr"] * 1e9,
        "f_shaper_mhz": parameters["f_shaper"] * 1e-6,
        "q_shaper": parameters["q_shaper"],
        "tau_out_ns": parameters["tau_out"] * 1e9,
        "gain": parameters["gain"],
        "gain_low": parameters["gain_low"],
        "baseline_v": parameters["baseline"],
        "k2_out_per_v": parameters["k2_out"],
        "k3_out_per_v2": parameters["k3_out"],
        "train_inl_pct": parameters["train_inl"],
        "vin_v": parameters["vin"],
        "vin_tc1_mv_per_k": parameters["vin_tc1"] * 1e3,
        "vin_tc2_uv_per_k2": parameters["vin_tc2"] * 1e6,
        "ilsb_tc1_ppm_per_k": parameters["ilsb_tc1"] * 1e6,
        "cmp_offset_mv": parameters["cmp_offset"] * 1e3,
    } | range_figures(parameters, "_low")
    figures |= compare(folder, card, 0) | compare(folder, card, 1)
    figures |= gain_ratios(figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("cmp_offset: set to 0 for the nominal sample, not fitted; the trim rows carry the comparator's offset")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
