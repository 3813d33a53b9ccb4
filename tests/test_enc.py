import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lagless import ELECTRON, enc, main_lobe

from helpers import close, write_raw, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TAU = 46e-9  # s
RF = 100e3  # ohm
FREQUENCY = np.logspace(3, 10, 141)  # 20 points a decade, as .noise dec 20 would give
WHITE = 10e-9  # V/sqrt(Hz) at the shaper input
FLICKER = 1e-12  # V^2, density squared times frequency
PEAK_LOBE = 2 - np.sqrt(2)  # x of the main lobe of (x - x^2/2) exp(-x)


def shaper_power_gain(frequency):
    u = 2 * np.pi * frequency * TAU
    return u**2 / (1 + u**2) ** 3


def impulse_shape(time, start):
    """Ideal CR-RC^2 response to a unit charge, in 1/s."""
    x = np.clip((time - start) / TAU, 0, None)
    return (x - x**2 / 2) * np.exp(-x) / TAU


def triangle(time, start, rise, fall, charge):
    peak = 2 * charge / (rise + fall)
    return np.interp(time, [start, start + rise, start + rise + fall], [0, peak, 0], left=0, right=0)


def response_record(charge, sign=1, current_sign=1):
    """A 20 ps wide charge at 200 ns through Rf and the ideal shaper, sampled every 23 ps."""
    width = 20e-12
    time = np.union1d(np.arange(0, 1e-6, TAU / 2000), [200e-9, 200e-9 + width / 2, 200e-9 + width])
    current = current_sign * triangle(time, 200e-9, width / 2, width / 2, charge)
    vout = 0.9 + sign * RF * charge * impulse_shape(time, 200e-9 + width / 2)
    return time, vout, current


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# CLOSED FORMS


def test_white_noise():
    density = WHITE * np.sqrt(shaper_power_gain(FREQUENCY))
    assert enc.noise_power(FREQUENCY, density) == close(WHITE**2 / (32 * TAU), rel=5e-3)


def test_flicker_noise():
    density = np.sqrt(FLICKER / FREQUENCY * shaper_power_gain(FREQUENCY))
    assert enc.noise_power(FREQUENCY, density) == close(FLICKER / 4, rel=5e-3)


# LOW BAND


@pytest.mark.parametrize("points", [181, 64])
def test_flicker_share_below_corner(points):
    # Density squared K/f from 1 Hz to 1 GHz holds K ln(f) of power, so 5/9 of it lies below 100 kHz
    frequency = np.logspace(0, 9, points)
    density = np.sqrt(FLICKER / frequency)
    share = enc.power_below(frequency, density, 1e5) / enc.noise_power(frequency, density)
    assert share == close(5 / 9, rel=1e-6)


def test_white_share_below_corner():
    frequency = np.logspace(0, 9, 181)
    density = np.full_like(frequency, WHITE)
    share = enc.power_below(frequency, density, 1e5) / enc.noise_power(frequency, density)
    assert share == close((1e5 - 1) / (1e9 - 1), rel=1e-6)


def test_corner_outside_spectrum_fails():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(enc.MeasurementError):
        enc.power_below(frequency, np.full_like(frequency, WHITE), 1e5)


def test_noise_needs_rising_frequency():
    with pytest.raises(enc.MeasurementError):
        enc.noise_power(FREQUENCY[::-1], np.ones_like(FREQUENCY))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("current_sign", [1, -1])
def test_bipolar_peak(sign, current_sign):
    time, vout, current = response_record(57e-15, sign, current_sign)
    expected = RF * ELECTRON * (PEAK_LOBE - PEAK_LOBE**2 / 2) * np.exp(-PEAK_LOBE) / TAU
    assert enc.peak_per_electron(time, vout, current) == close(expected, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_unipolar_peak(sign):
    time = np.linspace(0, 2e-6, 20001)
    current = triangle(time, 300e-9, 2e-9, 40e-9, 80e-15)
    x = np.clip((time - 300e-9) / TAU, 0, None)
    vout = 0.5 + sign * 0.1 * x**2 * np.exp(-x)
    expected = 0.1 * 4 * np.exp(-2) / (80e-15 / ELECTRON)
    assert enc.peak_per_electron(time, vout, current) == close(expected, rel=1e-4)


def test_leakage_with_packed_samples():
    # 87 nA of leakage, and ten times more samples inside the pulse than outside it
    time = np.union1d(np.arange(0, 2e-6, 5e-9), np.arange(300e-9, 342e-9, 10e-12))
    current = 87e-9 + triangle(time, 300e-9, 2e-9, 40e-9, 80e-15)
    x = np.clip((time - 300e-9) / TAU, 0, None)
    vout = 0.5 + 0.1 * x**2 * np.exp(-x)
    expected = 0.1 * 4 * np.exp(-2) / (80e-15 / ELECTRON)
    assert enc.peak_per_electron(time, vout, current) == close(expected, rel=1e-3)


@pytest.mark.parametrize("first, second", [(1, -3), (-3, 1), (3, -1), (-1, 3)])
def test_larger_lobe_wins(first, second):
    time = np.linspace(0, 1, 1001)
    values = 2 + first * np.exp(-((time - 0.3) / 0.05) ** 2) + second * np.exp(-((time - 0.6) / 0.05) ** 2)
    assert main_lobe(values, 2) == close(first if abs(first) > abs(second) else second, rel=1e-6)


# WHOLE MEASUREMENT


def write_run(folder, with_shaper=True):
    white = WHITE**2 * shaper_power_gain(FREQUENCY)
    flicker = FLICKER / FREQUENCY * shaper_power_gain(FREQUENCY)
    densities = [np.sqrt(white + flicker), np.sqrt(white)] if with_shaper else [np.sqrt(white + flicker)]
    write_wrdata(folder / "noise.txt", FREQUENCY, *densities)
    time, vout, current = response_record(57e-15)
    write_wrdata(folder / "response.txt", time, vout, current)


def test_enc(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main() == 0
    found = figures(capsys.readouterr().out)

    white, flicker = WHITE**2 / (32 * TAU), FLICKER / 4
    gain = RF * ELECTRON * (PEAK_LOBE - PEAK_LOBE**2 / 2) * np.exp(-PEAK_LOBE) / TAU
    assert found["noise_uv"] == close(np.sqrt(white + flicker) * 1e6, rel=5e-3)
    assert found["peak_nv_per_e"] == close(gain * 1e9, rel=1e-3)
    assert found["enc_e"] == close(np.sqrt(white + flicker) / gain, rel=5e-3)
    assert found["shaper_enc_e"] == close(np.sqrt(white) / gain, rel=5e-3)
    assert found["shaper_share_pct"] == close(100 * white / (white + flicker), rel=5e-3)


def test_enc_without_shaper_share(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, with_shaper=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main() == 0
    assert set(figures(capsys.readouterr().out)) == {"enc_e", "peak_nv_per_e", "noise_uv", "lf_share_pct"}


def test_module_entry(tmp_path):
    write_run(tmp_path)
    done = subprocess.run([sys.executable, "-m", "lagless.enc"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "enc_e" in figures(done.stdout)


# BAD INPUT


def no_noise(folder):
    (folder / "noise.txt").unlink()


def no_response(folder):
    (folder / "response.txt").unlink()


def empty_noise(folder):
    shutil.copy(CASES / "empty.txt", folder / "noise.txt")


def garbled_noise(folder):
    shutil.copy(CASES / "noise_garbled.txt", folder / "noise.txt")


def nan_noise(folder):
    shutil.copy(CASES / "noise_nan.txt", folder / "noise.txt")


def no_pulse(folder):
    time, vout, current = response_record(57e-15)
    write_wrdata(folder / "response.txt", time, vout, 0 * current)


def no_response_at_out(folder):
    time, vout, current = response_record(57e-15)
    write_wrdata(folder / "response.txt", time, 0 * vout + 0.9, current)


def two_pulses(folder):
    time, vout, current = response_record(57e-15)
    write_wrdata(folder / "response.txt", time, vout, current + np.roll(current, 20000))


@pytest.mark.parametrize("spoil", [no_noise, no_response, empty_noise, garbled_noise, nan_noise,
                                   no_pulse, no_response_at_out, two_pulses])
def test_bad_input_fails(spoil, tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    spoil(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("lagless.enc: ")


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert enc.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def write_parts(folder):
    """The same white and 1/f densities as generators of a raw file: 1/f in the preamplifier, white in the shaper."""
    white = np.sqrt(WHITE**2 * shaper_power_gain(FREQUENCY))
    flicker = np.sqrt(FLICKER / FREQUENCY * shaper_power_gain(FREQUENCY))
    write_raw(folder / "noise_parts.raw", {
        "frequency": FREQUENCY, "onoise.m.xdut.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt": flicker,
        "onoise_r.xdut.xshp.xr2.rbody": white, "onoise_spectrum": np.sqrt(white**2 + flicker**2)})


@pytest.mark.parametrize("part, share", [("xshp", "white"), ("xpre", "flicker")])
def test_enc_share_from_raw(tmp_path, monkeypatch, capsys, part, share):
    write_run(tmp_path, with_shaper=False)
    write_parts(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main(["--part", part]) == 0
    found = figures(capsys.readouterr().out)
    powers = {"white": WHITE**2 / (32 * TAU), "flicker": FLICKER / 4}
    assert found["shaper_share_pct"] == close(100 * powers[share] / sum(powers.values()), rel=5e-3)


def write_blocks(folder, drop_bias=False):
    """White in the shaper, 1/f in the preamplifier, and the bias cell's output device to the shaper, named xshp."""
    white = np.sqrt(WHITE**2 * shaper_power_gain(FREQUENCY))
    flicker = np.sqrt(FLICKER / FREQUENCY * shaper_power_gain(FREQUENCY))
    bias = np.sqrt(3) * white
    columns = {"frequency": FREQUENCY,
               "onoise.m.xdut.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt": flicker,
               "onoise.m.xdut.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": flicker,
               "onoise_r.xdut.xshp.xr2.rbody": white,
               "onoise_r.xdut.xshp.xr2.rbody_thermal": white,
               "onoise.m.xdut.xbias.xshp.msky130_fd_pr__pfet_01v8": bias,
               "onoise.m.xdut.xbias.xshp.msky130_fd_pr__pfet_01v8.id": bias,
               "onoise_spectrum": np.sqrt(white**2 + flicker**2 + bias**2)}
    if drop_bias:
        del columns["onoise.m.xdut.xbias.xshp.msky130_fd_pr__pfet_01v8"]
        del columns["onoise.m.xdut.xbias.xshp.msky130_fd_pr__pfet_01v8.id"]
    write_raw(folder / "noise_parts.raw", columns)
    write_wrdata(folder / "noise.txt", FREQUENCY, columns["onoise_spectrum"])
    time, vout, current = response_record(57e-15)
    write_wrdata(folder / "response.txt", time, vout, current)
    return {"xshp": WHITE**2 / (32 * TAU), "xpre": FLICKER / 4, "xbias": 3 * WHITE**2 / (32 * TAU)}


def test_budget_by_block(tmp_path, monkeypatch, capsys):
    powers = write_blocks(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main(["--part", "xshp", "--budget"]) == 0
    found = figures(capsys.readouterr().out)
    total = sum(powers.values())
    for block, power in powers.items():
        assert found[f"share_{block}_pct"] == close(100 * power / total, rel=5e-3)
    assert found["shaper_share_pct"] == close(100 * powers["xshp"] / total, rel=5e-3)


def test_budget_that_does_not_close_fails(tmp_path, monkeypatch, capsys):
    write_blocks(tmp_path, drop_bias=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main(["--budget"]) == 1
    assert "add up" in capsys.readouterr().err


def test_budget_without_raw_fails(tmp_path, monkeypatch):
    write_run(tmp_path, with_shaper=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main(["--budget"]) == 1


def test_enc_part_without_raw_fails(tmp_path, monkeypatch):
    write_run(tmp_path, with_shaper=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main(["--part", "xshp"]) == 1


def test_enc_part_twice_fails(tmp_path, monkeypatch):
    write_run(tmp_path, with_shaper=True)
    write_parts(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main(["--part", "xshp"]) == 1
