import pytest

from lagless import MeasurementError
from lagless.ngspice import ROOT, compose, simulate


def test_compose_makes_project_includes_absolute(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include benches/sar_harness.inc\n.include tester.inc\nr1 a 0 1\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    lines = compose(deck, corner=True).split("\n")
    assert lines[:3] == ["title line", ".include /corner/header.spice", ".include /corner/cells.spice"]
    assert lines[3] == f".include {ROOT / 'benches' / 'sar_harness.inc'}"
    assert lines[4] == ".include tester.inc"


def test_compose_without_the_corner_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.end\n")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        compose(deck, corner=True)


def test_simulate_returns_the_printout(tmp_path):
    printed = simulate("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n", tmp_path, "divider")
    assert "v(b) = 5.000000e-01" in printed
    assert (tmp_path / "divider.log").is_file()


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice"):
        simulate("broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path, "broken")
