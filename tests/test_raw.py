import numpy as np
import pytest

from lagless import MeasurementError
from lagless.raw import part_density, read_ascii_raw

from helpers import write_raw

FREQUENCY = np.array([1e3, 1e5, 1e7])
SHAPER_ID = np.array([3e-9, 2e-9, 1e-9])  # V/sqrt(Hz)
SHAPER_FLICKER = np.array([4e-9, 1e-9, 0.0])
FEEDBACK = np.array([12e-9, 5e-9, 2e-9])


def spectrum(order):
    device = "onoise.m.xdut.xshp.xm1.msky130_fd_pr__nfet_01v8"
    columns = {
        device: np.sqrt(SHAPER_ID**2 + SHAPER_FLICKER**2),
        device + ".id": SHAPER_ID,
        device + ".1overf": SHAPER_FLICKER,
        "onoise_r.xdut.xpre.xrf.rbody": FEEDBACK,
        "onoise_r.xdut.xpre.xrf.rbody_thermal": FEEDBACK,
    }
    names = sorted(columns, reverse=order)
    total = np.sqrt(SHAPER_ID**2 + SHAPER_FLICKER**2 + FEEDBACK**2)
    return {"frequency": FREQUENCY, **{name: columns[name] for name in names}, "onoise_spectrum": total}


@pytest.mark.parametrize("order", [False, True])
def test_part_sums_leaves_in_power(tmp_path, order):
    write_raw(tmp_path / "noise_parts.raw", spectrum(order))
    frequency, density = part_density(tmp_path / "noise_parts.raw", "xshp")
    assert np.array_equal(frequency, FREQUENCY)
    assert density == pytest.approx(np.sqrt(SHAPER_ID**2 + SHAPER_FLICKER**2), rel=1e-12, abs=0)
    _, feedback = part_density(tmp_path / "noise_parts.raw", "xpre")
    assert feedback == pytest.approx(FEEDBACK, rel=1e-12, abs=0)


def test_part_absent_fails(tmp_path):
    write_raw(tmp_path / "noise_parts.raw", spectrum(False))
    with pytest.raises(MeasurementError, match="no noise generator"):
        part_density(tmp_path / "noise_parts.raw", "xdac")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_ascii_raw(tmp_path / "noise_parts.raw")


def test_short_raw_fails(tmp_path):
    path = tmp_path / "noise_parts.raw"
    write_raw(path, spectrum(False))
    path.write_text("\n".join(path.read_text().split("\n")[:-4]))
    with pytest.raises(MeasurementError, match="values for"):
        read_ascii_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "noise_parts.raw"
    write_raw(path, spectrum(False))
    path.write_text(path.read_text().replace("1.000000000000000e+05", "1.0e+0five", 1))
    with pytest.raises(MeasurementError, match="not an ascii raw"):
        read_ascii_raw(path)
