import argparse
import sys

import numpy as np

from lagless import ELECTRON, MeasurementError, check_time, measure_pulses, read_wrdata, run
from lagless.raw import block_densities, part_density

LOW_BAND = 1e5  # Hz, below it the CR does not shape the noise
BUDGET_CLOSURE = 0.02  # the blocks' powers must add up to the total within this share


def noise_power(frequency, density):
    """Integral of density squared over frequency, taken as a power law between points."""
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")

    power = density**2
    low, high = frequency[:-1], frequency[1:]
    first, last = power[:-1], power[1:]
    span = np.log(high / low)

    # Power law where both ends are above zero, trapezoid elsewhere
    both = (first > 0) & (last > 0)
    exponent = np.zeros_like(span)
    exponent[both] = np.log(last[both] / first[both]) / span[both] + 1
    divisor = np.where(exponent == 0, 1.0, exponent)
    growth = np.where(np.abs(exponent) > 1e-12, np.expm1(exponent * span) / divisor, span)
    segments = np.where(both, first * low * growth, 0.5 * (first + last) * (high - low))
    return float(np.sum(segments))


def power_below(frequency, density, corner):
    """Noise power from the first frequency up to the corner, the last segment cut on its power law."""
    if not frequency[0] < corner < frequency[-1]:
        raise MeasurementError(f"the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span {corner:.3g} Hz")
    below = frequency < corner
    # Power-law interpolation of the density at the corner, on the log-log line of its segment
    index = int(np.flatnonzero(below)[-1])
    share = np.log(corner / frequency[index]) / np.log(frequency[index + 1] / frequency[index])
    first, last = density[index], density[index + 1]
    at_corner = first * (last / first) ** share if first > 0 and last > 0 else first + (last - first) * share
    return noise_power(np.append(frequency[below], corner), np.append(density[below], at_corner))


def budget(folder, frequency, total):
    """Share of the output noise power of each block, in percent."""
    part_frequency, blocks = block_densities(folder / "noise_parts.raw")
    if not np.allclose(part_frequency, frequency, rtol=1e-9, atol=0):
        raise MeasurementError("noise_parts.raw and noise.txt have different frequencies")
    shares = {block: 100 * noise_power(frequency, density) / total for block, density in sorted(blocks.items())}
    if abs(sum(shares.values()) - 100) > 100 * BUDGET_CLOSURE:
        raise MeasurementError(f"the blocks add up to {sum(shares.values()):.4g} % of the output noise power")
    return {f"share_{block}_pct": share for block, share in shares.items()}


def peak_per_electron(time, vout, current):
    charges, peaks = measure_pulses(time, vout, current)
    if len(charges) != 1:
        raise MeasurementError(f"the response record holds {len(charges)} pulses, expected one")
    electrons = abs(charges[0]) / ELECTRON
    if electrons < 1:
        raise MeasurementError(f"the pulse carries {electrons:.3g} electrons")
    return abs(peaks[0]) / electrons


def measure(folder, part=None, by_block=False):
    frequency, densities = read_wrdata(folder / "noise.txt", (1, 2))
    if part:
        if len(densities) == 2:
            raise MeasurementError("noise.txt already holds a share, and a part was named too")
        part_frequency, density = part_density(folder / "noise_parts.raw", part)
        if not np.allclose(part_frequency, frequency, rtol=1e-9, atol=0):
            raise MeasurementError("noise_parts.raw and noise.txt have different frequencies")
        densities.append(density)
    time, (vout, current) = read_wrdata(folder / "response.txt", (2,))
    check_time(time, folder / "response.txt")

    total = noise_power(frequency, densities[0])
    gain = peak_per_electron(time, vout, current)
    if total <= 0:
        raise MeasurementError("the output noise is zero")

    figures = {
        "enc_e": np.sqrt(total) / gain,
        "peak_nv_per_e": gain * 1e9,
        "noise_uv": np.sqrt(total) * 1e6,
        "lf_share_pct": 100 * power_below(frequency, densities[0], LOW_BAND) / total,
    }
    if len(densities) == 2:
        shaper = noise_power(frequency, densities[1])
        figures["shaper_enc_e"] = np.sqrt(shaper) / gain
        figures["shaper_share_pct"] = 100 * shaper / total
    if by_block:
        figures |= budget(folder, frequency, total)
    return figures


def main(arguments=()):
    parser = argparse.ArgumentParser(prog="lagless.enc")
    parser.add_argument("--part", help="instance whose share of the noise is printed, from noise_parts.raw")
    parser.add_argument("--budget", action="store_true", help="share of each block of the output noise power, from noise_parts.raw")
    options = parser.parse_args(arguments)
    return run(lambda folder: measure(folder, options.part, options.budget), "lagless.enc")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
