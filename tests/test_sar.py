import re
from pathlib import Path

import numpy as np
import pytest

from lagless import MeasurementError
from lagless.sar import check_searches, held_pre, nearest_code, plan, rises, reset_test_figures

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8  # V
GRID = 10e-9  # s, sample spacing
SLOT = 3.2e-6  # s, start to start
FINISH = 2.55e-6  # s, start to done
PRE = 0.557 + 4.5e-3 * np.arange(32)  # V


def record(codes, extra_done=None, hold_slip=None):
    """trim4 to trim0, done, start and vdd over one slot a search, each ending on its code.

    extra_done puts a second done pulse in that search, and hold_slip moves its code by one
    halfway through the hold.
    """
    time = np.arange(0, len(codes) * SLOT + 0.5e-6, GRID)
    code = np.full(len(time), 16)
    done = np.zeros(len(time))
    start = np.zeros(len(time))
    for index, found in enumerate(codes):
        begin = 0.2e-6 + index * SLOT
        finish = begin + FINISH
        following = begin + SLOT + 50e-9 if index + 1 < len(codes) else time[-1] + GRID
        start[(time >= begin) & (time < begin + 0.2e-6)] = SUPPLY
        code[(time >= begin + 50e-9) & (time < finish)] = 16
        code[(time >= finish - 0.1e-6) & (time < following)] = found
        done[(time >= finish) & (time < following)] = SUPPLY
        if index == extra_done:
            done[(time >= finish + 0.2e-6) & (time < finish + 0.3e-6)] = 0
        if index == hold_slip:
            code[(time >= finish + 0.3e-6) & (time < following)] = found + 1
    bits = [SUPPLY * ((code >> bit) & 1).astype(float) for bit in range(4, -1, -1)]
    return bits + [done, start, np.full(len(time), SUPPLY)]


def searches(*targets):
    return [(target, None) for target in targets]


def test_held_pre_reads_every_code():
    pre = held_pre((CASES / "sar_codes.log").read_text())
    assert len(pre) == 32
    assert pre[0] == 0.557
    assert pre[16] == 0.629
    assert pre[31] == 0.6965


@pytest.mark.parametrize("case", ["sar_codes_garbled.log", "empty.txt"])
def test_held_pre_garbled_or_empty_fails(case):
    with pytest.raises(MeasurementError):
        held_pre((CASES / case).read_text())


def test_held_pre_missing_or_repeated_code_fails():
    text = (CASES / "sar_codes.log").read_text()
    with pytest.raises(MeasurementError, match="missing \\[9\\]"):
        held_pre(re.sub(r"^pre_code_9 = .*$", "", text, flags=re.M))
    with pytest.raises(MeasurementError, match="twice"):
        held_pre(text + "pre_code_3 = 0.57\n")


def test_held_pre_falling_fails():
    text = "".join(f"pre_code_{code} = {0.7 - 0.004 * code}\n" for code in range(32))
    with pytest.raises(MeasurementError, match="falls"):
        held_pre(text)


def test_plan_covers_the_range_and_both_sides():
    steps = plan(PRE)
    assert len(steps) == 34
    assert steps[0] == (pytest.approx(0.557 - 0.009, abs=1e-12), 0)
    assert steps[-1] == (pytest.approx(0.6965 + 0.009, abs=1e-12), 31)
    inside = [target for target, expected in steps[1:-1]]
    assert inside[0] == pytest.approx(0.604, abs=1e-12)
    assert inside[-1] == pytest.approx(0.654, abs=1e-12)
    assert all(expected is None for _, expected in steps[1:-1])
    assert np.all(np.diff(inside) > 0)


@pytest.mark.parametrize("pre, target, code", [
    ([0.600, 0.605], 0.6035, 1),
    ([0.605, 0.600], 0.6035, 0),
    ([0.600, 0.605], 0.6010, 0),
    ([0.605, 0.600], 0.6010, 1),
])
def test_nearest_code_either_order(pre, target, code):
    assert nearest_code(pre, target) == code


def test_rises_only_upward():
    values = np.array([0, 0, 1.8, 1.8, 0, 0.9, 1.8, 1.8, 0])
    assert list(rises(values, np.full(len(values), 0.9))) == [2, 5]


def test_searches_read_their_codes():
    found, failures = check_searches(record([10, 16, 22]), searches(0.604, 0.629, 0.654), PRE)
    assert found == [10, 16, 22]
    assert failures == []


def test_code_one_step_off_passes_and_two_fail():
    found, failures = check_searches(record([11, 14]), searches(0.604, 0.629), PRE)
    assert found == [11, 14]
    assert len(failures) == 1
    assert "ended on code 14, the nearest is 16" in failures[0]


def test_out_of_range_must_end_on_the_end_code():
    steps = [(0.5, 0), (0.75, 31)]
    assert check_searches(record([0, 31]), steps, PRE)[1] == []
    found, failures = check_searches(record([1, 30]), steps, PRE)
    assert found == [1, 30]
    assert len(failures) == 2


def test_second_done_and_moved_code_fail():
    failures = check_searches(record([10, 16], extra_done=1), searches(0.604, 0.629), PRE)[1]
    assert failures == ["done rose 2 times in the search for 0.6290 V"]
    failures = check_searches(record([10, 16], hold_slip=0), searches(0.604, 0.629), PRE)[1]
    assert failures == ["the search for 0.6040 V did not hold its code until the next start"]


def test_missing_done_fails():
    vectors = record([10, 16])
    vectors[5][:] = 0
    found, failures = check_searches(vectors, searches(0.604, 0.629), PRE)
    assert found == [None, None]
    assert len(failures) == 2


def test_wrong_record_raises():
    with pytest.raises(MeasurementError, match="2 starts for 3 searches"):
        check_searches(record([10, 16]), searches(0.604, 0.629, 0.654), PRE)
    with pytest.raises(MeasurementError, match="7 vectors"):
        check_searches(record([10, 16])[:7], searches(0.604, 0.629), PRE)


def test_reset_test_figures_known():
    text = "sar_reset_tb: search for 0.6040 V ended on code 11, expected 10\nunknown_outputs = 3\nfailures = 1\n"
    assert reset_test_figures(text) == (1, 3)


@pytest.mark.parametrize("text", [
    "unknown_outputs = 0\n",
    "unknown_outputs = 0\nfailures = x\n",
    "unknown_outputs = 0\nfailures = 0\nfailures = 0\n",
    "",
])
def test_reset_test_figures_missing_or_garbled_fail(text):
    with pytest.raises(MeasurementError):
        reset_test_figures(text)
