from pathlib import Path

import pytest

from lagless import MeasurementError
from lagless.trim import error_mv, log_line, read_search, verdict

CASES = Path(__file__).parent / "cases"
RUN = (CASES / "trim_model.log").read_text()


def test_read_search_of_a_model_run():
    code, pre = read_search(RUN)
    assert code == 13
    assert pre == pytest.approx(0.6155, abs=1e-9)


def test_error_sign_and_scale():
    assert error_mv(0.629, 0.6312) == pytest.approx(2.2, abs=1e-9)
    assert error_mv(0.629, 0.6268) == pytest.approx(-2.2, abs=1e-9)


@pytest.mark.parametrize("code, word", [(0, "out of range"), (31, "out of range"), (1, "ok"), (16, "ok"), (30, "ok")])
def test_end_codes_are_out_of_range(code, word):
    assert verdict(code) == word


def test_log_line():
    assert log_line(0.6173, 13, 0.6155) == "target 0.6173 V  code 13  pre 0.6155 V  error -1.80 mV  ok"
    assert log_line(0.55, 0, 0.557) == "target 0.5500 V  code  0  pre 0.5570 V  error +7.00 mV  out of range"


@pytest.mark.parametrize("case", ["trim_model_garbled.log", "empty.txt"])
def test_garbled_or_empty_run_fails(case):
    with pytest.raises(MeasurementError):
        read_search((CASES / case).read_text())


@pytest.mark.parametrize("old, new, message", [
    ("search_done = 1.000000e+00", "search_done = 0.000000e+00", "did not finish"),
    ("search_code = 1.300000e+01", "search_code = 1.350000e+01", "code 13.5"),
    ("search_code = 1.300000e+01", "search_code = 3.200000e+01", "code 32"),
    ("search_pre = 6.155000e-01", "", "did not print search_pre"),
    ("search_pre = 6.155000e-01", "search_pre = 6.155000e-01\nsearch_pre = 6.155000e-01", "twice"),
])
def test_wrong_read_back_fails(old, new, message):
    assert old in RUN
    with pytest.raises(MeasurementError, match=message):
        read_search(RUN.replace(old, new))
