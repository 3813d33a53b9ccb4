import numpy as np
import pytest

from lagless import MeasurementError
from lagless.settle import measure, ready_time

TIME = np.linspace(0, 120e-6, 24001)


def test_exponential_known_answer():
    tau = 5e-6
    values = 0.8 - 0.05 * np.exp(-TIME / tau)
    ready, final = ready_time(TIME, values)
    assert ready == pytest.approx(tau * np.log(0.05 / 0.2e-3), abs=0.02e-6)
    assert final == pytest.approx(0.8, abs=1e-6)


def test_sign_of_the_approach_does_not_matter():
    tau = 10e-6
    rising, _ = ready_time(TIME, 0.8 - 0.05 * np.exp(-TIME / tau))
    falling, _ = ready_time(TIME, 0.8 + 0.05 * np.exp(-TIME / tau))
    assert rising == pytest.approx(falling, abs=0.01e-6)
    assert rising == pytest.approx(tau * np.log(250), abs=0.02e-6)


@pytest.mark.parametrize("first, second", [(20e-6, 40e-6), (40e-6, 20e-6)])
def test_the_last_excursion_counts(first, second):
    values = np.full_like(TIME, 0.8)
    for at in (first, second):
        values[(TIME >= at) & (TIME < at + 1e-6)] += 1e-3
    ready, _ = ready_time(TIME, values)
    assert ready == pytest.approx(41e-6, abs=0.01e-6)


def test_still_moving_fails():
    with pytest.raises(MeasurementError, match="still moving"):
        ready_time(TIME, 0.8 - 0.05 * np.exp(-TIME / 60e-6))


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="too short"):
        ready_time(TIME[:1000], np.full(1000, 0.8))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "powerup.txt").write_text("0 0.8 0.6\n1e-6 nan 0.6\n2e-6 0.8 0.6\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path)
