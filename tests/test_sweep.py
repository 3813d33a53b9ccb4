import numpy as np
import pytest
from scipy.integrate import trapezoid

from lagless import MeasurementError, sweep
from lagless.inl import linearity

from helpers import close

STEP = 0.5e-9  # s
TAU = 30e-9  # s
GAIN = 0.3  # V per pC


def codes(step=4.5e-3, start=0.557):
    return start + step * np.arange(32)


# BEST CODE


@pytest.mark.parametrize("target, expected", [(0.629, 16), (0.557, 0), (0.8, 31), (0.5, 0), (0.6315, 17), (0.6311, 16)])
def test_best_code(target, expected):
    assert sweep.best_code(codes(), target) == expected


def test_best_code_on_a_tie_takes_the_lower():
    assert sweep.best_code(codes(0.25, 0), 4.125) == 16


@pytest.mark.parametrize("pre", [codes()[:31], np.append(codes()[:31], np.nan), codes()[::-1]])
def test_bad_code_table_fails(pre):
    with pytest.raises(MeasurementError):
        sweep.best_code(pre, 0.629)


# DRIFT


@pytest.mark.parametrize("cold, hot, expected", [(-0.02, 0.01, (-0.02, -40)), (-0.01, 0.02, (0.02, 105))])
def test_largest_drift_either_end(cold, hot, expected):
    temperatures = sweep.TEMPERATURES.astype(float)
    pre = 0.63 + np.interp(temperatures, [-40, 27, 105], [cold, 0, hot])
    move, at = sweep.largest_drift(temperatures, pre, 0.63)
    assert move == close(expected[0], rel=1e-9)
    assert at == expected[1]


def test_drift_from_room_value_not_from_a_sweep_point():
    temperatures = np.array([25.0, 30.0])
    move, at = sweep.largest_drift(temperatures, np.array([0.631, 0.6305]), 0.63)
    assert move == close(1e-3, rel=1e-9)
    assert at == 25


@pytest.mark.parametrize("temperatures, pre", [([25.0], [0.63]), ([25.0, 30.0], [0.63, np.nan]), ([25.0, 30.0], [0.63])])
def test_bad_drift_sweep_fails(temperatures, pre):
    with pytest.raises(MeasurementError):
        sweep.largest_drift(np.array(temperatures), np.array(pre), 0.63)


# PULSE TRAIN


def test_triangles_carry_their_charge():
    charges = [1e-15, 83e-15]
    points = np.array(sweep.triangle_train(charges))
    for index, charge in enumerate(charges, 1):
        inside = (points[:, 0] >= index * sweep.SPACING) & (points[:, 0] <= index * sweep.SPACING + 42e-9)
        assert trapezoid(points[inside, 1], points[inside, 0]) == close(charge, rel=1e-9)
    assert np.all(np.diff(points[:, 0]) > 0)


def train_record(charges, compression=0.0, sign=1):
    """Current and an out whose peak is GAIN times the charge, less a quadratic compression."""
    count = len(charges)
    time = np.arange(0, (count + 1) * sweep.SPACING, STEP)
    points = np.array(sweep.triangle_train(charges))
    current = np.interp(time, points[:, 0], points[:, 1])
    vout = np.full_like(time, 0.8)
    offset = np.arange(0, 20 * TAU, STEP)
    shape = (offset / TAU) * np.exp(1 - offset / TAU)
    for index, charge in enumerate(charges, 1):
        peak = GAIN * charge * 1e12 - compression * (charge * 1e12) ** 2
        first = int(round(index * sweep.SPACING / STEP))
        vout[first:first + len(shape)] += sign * peak * shape
    return time, vout, current


@pytest.mark.parametrize("sign", [1, -1])
def test_sixty_four_charges_are_all_found(sign):
    charges = sweep.FULL_SCALE * np.arange(1, 65) / 64
    time, vout, current = train_record(charges, sign=sign)
    found, peaks = sweep.pulses_by_window(time, vout, current, 64)
    assert len(found) == 64
    assert found == pytest.approx(charges, rel=2e-3)
    assert peaks == pytest.approx(sign * GAIN * charges * 1e12, rel=1e-6)
    inl, fullscale = linearity(found, peaks, 64)
    assert inl < 0.2
    assert fullscale == close(GAIN * sweep.FULL_SCALE * 1e12, rel=2e-3)


def test_compression_reads_as_inl():
    charges = sweep.FULL_SCALE * np.arange(1, 65) / 64
    compression = 0.01  # V per pC^2
    time, vout, current = train_record(charges, compression=compression)
    found, peaks = sweep.pulses_by_window(time, vout, current, 64)
    inl, _ = linearity(found, peaks, 64)
    # A parabola's least-squares line leaves a sixth of its curvature times the squared span at both ends
    span = sweep.FULL_SCALE * 1e12 * 63 / 64
    fullscale = GAIN * 0.083 - compression * 0.083**2
    assert inl == pytest.approx(100 * compression * span**2 / 6 / fullscale, rel=0.03)


def test_coarse_inl_takes_the_linearity_benchs_charges():
    charges = sweep.FULL_SCALE * np.arange(1, 65) / 64
    peaks = -GAIN * charges * 1e12 * (1 + 3 * charges * 1e12)
    bench = sweep.FULL_SCALE * np.arange(1, 9) / 8
    expected, _ = linearity(bench, -GAIN * bench * 1e12 * (1 + 3 * bench * 1e12), 8)
    assert sweep.coarse_inl(charges, peaks) == close(expected, rel=1e-9)
    assert sweep.coarse_inl(charges, peaks) < 0.8 * linearity(charges, peaks, 64)[0]


@pytest.mark.parametrize("count", [63, 4])
def test_coarse_inl_of_an_uneven_sweep_fails(count):
    charges = sweep.FULL_SCALE * np.arange(1, count + 1) / count
    with pytest.raises(MeasurementError):
        sweep.coarse_inl(charges, GAIN * charges)


def test_missing_pulse_fails():
    charges = sweep.FULL_SCALE * np.arange(1, 65) / 64
    charges[10] = 0
    time, vout, current = train_record(charges)
    with pytest.raises(MeasurementError):
        sweep.pulses_by_window(time, vout, current, 64)


def test_corner_settings_come_from_the_specification():
    assert sweep.corner_settings("ss_cold") == (1.7, -40)
    with pytest.raises(sweep.SweepError):
        sweep.corner_settings("nokit_corner")
