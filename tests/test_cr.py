import shutil
from pathlib import Path

import numpy as np
import pytest

from lagless import cr, fit

from helpers import close, write_wrdata

CASES = Path(__file__).parent / "cases"
PREAMP = {"rf": 100e3, "cf": 0.2e-12, "f_loop": 15e6, "zeta_loop": 0.9, "tau_zero": 18e-9}
SHAPER = {"gain": 0.32, "tau_cr": 67e-9, "f_shaper": 6.7e6, "q_shaper": 0.77, "tau_out": 9.5e-9}
LOOP_GAIN = 5000


def cr_record(folder, shaper=SHAPER):
    """The deck's record: 100 kHz to 200 MHz at 20 points a decade, 1 A into the sensor."""
    frequency = 1e5 * 10 ** (np.arange(67) / 20)
    s = 2j * np.pi * frequency
    pre = fit.transimpedance(s, **PREAMP)
    out = pre * fit.shaper(s, **shaper)
    vin = -pre / LOOP_GAIN
    pin = (vin - pre) / fit.feedback_network(s, PREAMP["rf"], PREAMP["cf"])
    columns = [part(vector) for vector in (pre, out, vin, pin) for part in (np.real, np.imag)]
    write_wrdata(folder / cr.RECORD, frequency, *columns)


def printed(capsys, folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = cr.main()
    text = capsys.readouterr()
    figures = dict(line.split(" = ") for line in text.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, text.err


# KNOWN ANSWERS


def test_cr_comes_back(tmp_path, capsys, monkeypatch):
    cr_record(tmp_path)
    status, figures, _ = printed(capsys, tmp_path, monkeypatch)
    assert status == 0
    assert figures["tau_cr_ns"] == close(67, rel=1e-4)
    assert figures["tau_out_ns"] == close(9.5, rel=1e-4)
    assert figures["f_shaper_mhz"] == close(6.7, rel=1e-4)


def test_half_cr_capacitor_halves_the_figure(tmp_path, capsys, monkeypatch):
    cr_record(tmp_path, SHAPER | {"tau_cr": SHAPER["tau_cr"] / 2})
    status, figures, _ = printed(capsys, tmp_path, monkeypatch)
    assert status == 0
    assert figures["tau_cr_ns"] == close(33.5, rel=1e-4)


# BAD RECORDS


def test_missing_record_fails(tmp_path, capsys, monkeypatch):
    status, figures, error = printed(capsys, tmp_path, monkeypatch)
    assert status == 1
    assert not figures
    assert "missing" in error


@pytest.mark.parametrize("case, message", [("model_ac_nan.txt", "finite"), ("model_ac_columns.txt", "vectors"),
                                           ("model_ac_short.txt", "points"), ("empty.txt", "fewer than two")])
def test_garbled_record_fails(tmp_path, capsys, monkeypatch, case, message):
    shutil.copy(CASES / case, tmp_path / cr.RECORD)
    status, figures, error = printed(capsys, tmp_path, monkeypatch)
    assert status == 1
    assert not figures
    assert message in error


def test_second_record_name_is_refused(tmp_path, capsys):
    assert cr.main(["a.txt", "b.txt"]) == 1
    assert "at most one" in capsys.readouterr().err
