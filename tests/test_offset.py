import subprocess
import sys
from pathlib import Path

import pytest

from lagless import offset

from helpers import close

ROOT = Path(__file__).resolve().parents[1]


def write_samples(folder, values):
    """One run folder a sample, each log printing as ngspice's .meas does."""
    for sample, value in enumerate(values, 1):
        run = folder / f"tt_sample_{sample}"
        run.mkdir()
        if value is None:
            text = "up_flip             =   failed\noffset_mv           =   failed\nhysteresis_mv       =   failed\n"
        else:
            text = f"up_flip             =  6.3e-01\noffset_mv           =  {value[0]:e}\nhysteresis_mv       =  {value[1]:e}\n"
        (run / "run.log").write_text("Circuit: comparator input offset\n" + text)


def run_offset(folder, capsys):
    code = offset.main([str(folder)])
    printed = capsys.readouterr()
    pairs = [(name.strip(), float(value)) for name, value in (line.split("=") for line in printed.out.splitlines())]
    return code, pairs, printed.err


def test_sigma_mean_and_worst(tmp_path, capsys):
    write_samples(tmp_path, [(1.0, 0.0), (-1.0, 0.25), (2.0, -0.5), (-2.0, 0.0)])
    code, pairs, error = run_offset(tmp_path, capsys)
    assert code == 0, error
    found = dict(pairs)
    assert found["samples"] == 4
    assert found["failed_samples"] == 0
    assert found["offset_mean_mv"] == pytest.approx(0, abs=1e-12)
    assert found["offset_sigma_mv"] == close((10 / 3) ** 0.5, rel=1e-5)
    assert abs(found["offset_worst_mv"]) == 2.0
    assert found["hysteresis_worst_mv"] == -0.5
    assert found["hysteresis_worst_sample"] == 3


@pytest.mark.parametrize("values, worst, sample", [
    ([(0.5, 0.0), (-3.0, 0.0), (1.0, 0.0)], -3.0, 2),
    ([(3.0, 0.0), (-0.5, 0.0), (1.0, 0.0)], 3.0, 1),
])
def test_worst_of_either_sign(values, worst, sample, tmp_path, capsys):
    write_samples(tmp_path, values)
    code, pairs, error = run_offset(tmp_path, capsys)
    assert code == 0, error
    found = dict(pairs)
    assert found["offset_worst_mv"] == worst
    assert found["offset_worst_sample"] == sample


def test_failed_samples_are_listed(tmp_path, capsys):
    write_samples(tmp_path, [(1.0, 0.0), None, (-1.0, 0.0), None])
    code, pairs, error = run_offset(tmp_path, capsys)
    assert code == 0, error
    found = dict(pairs)
    assert found["failed_samples"] == 2
    assert [value for name, value in pairs if name == "failed_sample"] == [2, 4]
    assert found["offset_sigma_mv"] == close(2 ** 0.5, rel=1e-5)


def test_module_entry(tmp_path):
    write_samples(tmp_path, [(1.0, 0.0), (-1.0, 0.0)])
    done = subprocess.run([sys.executable, "-m", "lagless.offset", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "offset_sigma_mv = 1.41421" in done.stdout


# BAD INPUT


def test_missing_folder_fails(tmp_path, capsys):
    code, pairs, error = run_offset(tmp_path / "absent", capsys)
    assert code == 1
    assert pairs == []
    assert "missing" in error


def test_empty_folder_fails(tmp_path, capsys):
    code, pairs, error = run_offset(tmp_path, capsys)
    assert code == 1
    assert "no sample runs" in error


def test_missing_log_fails(tmp_path, capsys):
    write_samples(tmp_path, [(1.0, 0.0), (-1.0, 0.0)])
    (tmp_path / "tt_sample_3").mkdir()
    code, pairs, error = run_offset(tmp_path, capsys)
    assert code == 1
    assert pairs == []


def test_garbled_value_fails(tmp_path, capsys):
    write_samples(tmp_path, [(1.0, 0.0), (-1.0, 0.0)])
    (tmp_path / "tt_sample_2" / "run.log").write_text("offset_mv = 1.2.3\nhysteresis_mv = 0\n")
    code, pairs, error = run_offset(tmp_path, capsys)
    assert code == 1
    assert pairs == []
    assert "offset_mv" in error


def test_one_good_sample_fails(tmp_path, capsys):
    write_samples(tmp_path, [(1.0, 0.0), None])
    code, pairs, error = run_offset(tmp_path, capsys)
    assert code == 1
    assert "sigma needs two" in error


def test_no_arguments_fail(capsys):
    assert offset.main([]) == 1
    assert "usage" in capsys.readouterr().err
