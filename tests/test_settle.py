import numpy as np
import pytest

from lagless import MeasurementError
from lagless.settle import changes, excursions, main, measure, measure_change, measure_range, ready_time, settle_times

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


# CHANGES OF RANGE
RANGE_TIME = np.linspace(0, 30e-6, 30001)


def range_record(events, taus, steps):
    """pre with an exponential step after each event, and the range pin toggling at each."""
    pre = np.full_like(RANGE_TIME, 0.63)
    level = np.zeros_like(RANGE_TIME)
    for index, (event, tau, step) in enumerate(zip(events, taus, steps)):
        after = RANGE_TIME >= event
        pre[after] += step * np.exp(-(RANGE_TIME[after] - event) / tau)
        level[after] = 1.8 * ((index + 1) % 2)
    return pre, level


def test_range_settle_known_answer():
    pre, level = range_record([2e-6, 12e-6], [0.5e-6, 0.25e-6], [0.02, -0.02])
    times = settle_times(RANGE_TIME, pre, changes(RANGE_TIME, level))
    assert times[0] == pytest.approx(0.5e-6 * np.log(20), abs=0.01e-6)
    assert times[1] == pytest.approx(0.25e-6 * np.log(20), abs=0.01e-6)


@pytest.mark.parametrize("taus", [(0.2e-6, 0.8e-6), (0.8e-6, 0.2e-6)])
def test_range_settle_reports_each_and_worst(taus, tmp_path):
    pre, level = range_record([2e-6, 12e-6], taus, [0.05, 0.05])
    rows = "\n".join(f"{t:.9e} {p:.9e} {v:.6e}" for t, p, v in zip(RANGE_TIME, pre, level))
    (tmp_path / "range_settle.txt").write_text(rows + "\n")
    figures = measure_range(tmp_path)
    assert figures["settle_us"] == pytest.approx(0.8 * np.log(50), abs=0.02)
    assert figures["settle_1_us"] == pytest.approx(1e6 * taus[0] * np.log(50), abs=0.02)


def test_range_change_too_late_fails():
    pre, level = range_record([2e-6, 25e-6], [0.2e-6, 0.2e-6], [0.01, 0.01])
    with pytest.raises(MeasurementError, match="record ends"):
        settle_times(RANGE_TIME, pre, changes(RANGE_TIME, level))


def test_no_range_change_fails():
    with pytest.raises(MeasurementError, match="never rises"):
        changes(RANGE_TIME, np.zeros_like(RANGE_TIME))


def test_missing_range_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        measure_range(tmp_path)


# OUT AFTER A CHANGE OF RANGE
CHANGE_TIME = np.linspace(0, 37e-6, 37001)
CHANGE_EVENTS = (5e-6, 21e-6)


def change_record(out_taus, pre_steps):
    """out returning to 0.8 V and pre to 0.63 V exponentially after a change at 5 us and one at 21 us."""
    out = np.full_like(CHANGE_TIME, 0.8)
    pre = np.full_like(CHANGE_TIME, 0.63)
    level = np.zeros_like(CHANGE_TIME)
    for index, (event, tau, step) in enumerate(zip(CHANGE_EVENTS, out_taus, pre_steps)):
        after = CHANGE_TIME >= event
        out[after] += 20e-3 * np.exp(-(CHANGE_TIME[after] - event) / tau)
        pre[after] += step * np.exp(-(CHANGE_TIME[after] - event) / 0.4e-6)
        level[after] = 1.8 * ((index + 1) % 2)
    return out, pre, level


def write_change(folder, record, out_taus, pre_steps):
    out, pre, level = change_record(out_taus, pre_steps)
    rows = "\n".join(f"{t:.9e} {o:.9e} {p:.9e} {v:.6e}" for t, o, p, v in zip(CHANGE_TIME, out, pre, level))
    (folder / f"range_change_{record}.txt").write_text(rows + "\n")


def test_excursion_keeps_its_sign():
    _, pre, level = change_record((1e-6, 1e-6), (0.196, -0.052))
    found = excursions(CHANGE_TIME, pre, changes(CHANGE_TIME, level))
    assert found == [pytest.approx(0.196, abs=1e-3), pytest.approx(-0.052, abs=1e-3)]


@pytest.mark.parametrize("slow", ["mid", "top"])
def test_change_reports_each_and_worst(slow, tmp_path):
    for record in ("mid", "top"):
        taus = (1.5e-6, 0.5e-6) if record == slow else (0.5e-6, 0.5e-6)
        steps = (0.35, -0.09) if record == "top" else (0.196, -0.052)
        write_change(tmp_path, record, taus, steps)
    figures = measure_change(tmp_path)
    assert figures["out_settle_us"] == pytest.approx(1.5 * np.log(100), abs=0.02)
    assert figures[f"out_settle_{slow}_1_us"] == pytest.approx(1.5 * np.log(100), abs=0.02)
    assert figures[f"out_settle_{slow}_2_us"] == pytest.approx(0.5 * np.log(100), abs=0.02)
    assert figures["pre_excursion_top_2_mv"] == pytest.approx(-90, abs=1)
    assert figures["pre_excursion_mv"] == pytest.approx(350, abs=1)


def test_change_with_one_record_missing_fails(tmp_path, monkeypatch, capsys):
    write_change(tmp_path, "mid", (0.5e-6, 0.5e-6), (0.196, -0.052))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--change"]) == 1
    assert "range_change_top.txt is missing" in capsys.readouterr().err


def test_change_with_garbled_record_fails(tmp_path):
    write_change(tmp_path, "mid", (0.5e-6, 0.5e-6), (0.196, -0.052))
    (tmp_path / "range_change_top.txt").write_text("0 0.8 0.63 0\n1e-6 0.8 nan 0\n")
    with pytest.raises(MeasurementError):
        measure_change(tmp_path)


def test_change_that_never_settles_fails(tmp_path):
    for record in ("mid", "top"):
        write_change(tmp_path, record, (30e-6, 0.5e-6), (0.196, -0.052))
    with pytest.raises(MeasurementError, match="still moving"):
        measure_change(tmp_path)
