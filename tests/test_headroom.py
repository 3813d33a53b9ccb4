from pathlib import Path

import pytest

from lagless import MeasurementError
from lagless.headroom import DEVICES, SHAPER_DEVICES, SHAPER_STATES, STATES, find_devices, margins, probes, range_shift

CASES = Path(__file__).parent / "cases"


def printed(values):
    """ngspice print lines for every device at both states, from (vds, vdsat) pairs."""
    lines = []
    for state in STATES:
        for label in DEVICES:
            vds, vdsat = values.get((label, state), (0.5, 0.1))
            lines.append(f"{label}_{state}_vds = {vds:.6e}")
            lines.append(f"{label}_{state}_vdsat = {vdsat:.6e}")
    return "\n".join(lines)


def test_devices_found_in_schematic_orientation():
    found = find_devices((CASES / "preamp_extracted.spice").read_text())
    assert found["m1"] == ("x3", "sky130_fd_pr__nfet_01v8_lvt")
    assert found["load_cascode"] == ("x1", "sky130_fd_pr__pfet_01v8")
    assert found["follower_b"] == ("x11", "sky130_fd_pr__nfet_01v8_lvt")
    assert set(found) == set(DEVICES)


def test_missing_device_fails():
    text = (CASES / "preamp_extracted.spice").read_text().replace("X10 pre vsink vss", "X10 vss vsink pre")
    with pytest.raises(MeasurementError, match="sink_a"):
        find_devices(text)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError):
        find_devices((CASES / "preamp_extracted.spice").read_text().replace(".ends", ""))


def test_probe_path():
    found = find_devices((CASES / "preamp_extracted.spice").read_text())
    lines = probes(found, "xdut.xpre")["full"]
    assert "let m1_full_vds = @m.xdut.xpre.x3.msky130_fd_pr__nfet_01v8_lvt[vds]" in lines


def test_margin_known_answer():
    figures, worst = margins(printed({("m1", "idle"): (0.30, 0.10), ("load", "high_full"): (0.35, 0.10)}))
    assert figures["m1_idle_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["sink_a_full_mv"] == pytest.approx(400.0, abs=1e-6)
    assert figures["load_high_full_mv"] == pytest.approx(250.0, abs=1e-6)
    assert worst == "m1_idle_mv"


def test_pmos_signs_give_magnitudes():
    figures, _ = margins(printed({("load", "idle"): (-0.25, -0.20)}))
    assert figures["load_idle_mv"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.12, 0.15), (0.15, 0.12)])
def test_worst_in_both_orders(first, second):
    figures, worst = margins(printed({("load", "idle"): (first, 0.1), ("sink_b", "full"): (second, 0.1)}))
    assert figures["worst_mv"] == pytest.approx(1e3 * (min(first, second) - 0.1), abs=1e-6)
    assert worst == ("load_idle_mv" if first < second else "sink_b_full_mv")


def test_missing_value_fails():
    text = printed({}).replace("cascode2_full_vdsat", "cascode2_full_other")
    with pytest.raises(MeasurementError, match="cascode2"):
        margins(text)


def test_garbled_value_fails():
    with pytest.raises(MeasurementError):
        margins(printed({}).replace("5.000000e-01", "5.0e-0x", 1))


def test_shaper_devices_and_prefix():
    netlist = (CASES / "shaper_devices.spice").read_text()
    found = find_devices(netlist, "shaper", SHAPER_DEVICES)
    assert found["tail"] == ("xmt", "sky130_fd_pr__pfet_01v8")
    assert found["baseline_follower"] == ("xmbf", "sky130_fd_pr__nfet_01v8_lvt")
    lines = probes(found, "xdut.xshp", SHAPER_STATES, "shaper_")["idle"]
    assert "let shaper_tail_idle_vds = @m.xdut.xshp.xmt.msky130_fd_pr__pfet_01v8[vds]" in lines
    text = "\n".join(f"shaper_{label}_idle_{part} = {value}" for label in SHAPER_DEVICES
                     for part, value in (("vds", -0.30), ("vdsat", -0.20)))
    text = text.replace("shaper_tail_idle_vds = -0.3", "shaper_tail_idle_vds = -0.22")
    figures, worst = margins(text, SHAPER_DEVICES, SHAPER_STATES, "shaper_")
    assert figures["shaper_worst_mv"] == pytest.approx(20.0, abs=1e-6)
    assert worst == "shaper_tail_idle_mv"
    assert "worst_mv" not in figures


def shift_lines(values):
    return "\n".join(f"pre_{side}_{where} = {value:.6e}" for (side, where), value in values.items())


def test_range_shift_known_answer():
    text = shift_lines({("high", "code16_room"): 0.6290, ("low", "code16_room"): 0.6240,
                        ("high", "low_end_corner"): 0.6000, ("low", "low_end_corner"): 0.6020})
    shift, where = range_shift(text)
    assert shift == pytest.approx(5.0, abs=1e-6)
    assert where == "code16_room"


@pytest.mark.parametrize("first, second", [(0.003, 0.008), (0.008, 0.003)])
def test_range_shift_picks_the_worst_either_order(first, second):
    text = shift_lines({("high", "a"): 0.6, ("low", "a"): 0.6 - first, ("high", "b"): 0.6, ("low", "b"): 0.6 + second})
    shift, where = range_shift(text)
    assert shift == pytest.approx(8.0, abs=1e-6)
    assert where == ("a" if first > second else "b")


def test_range_shift_unpaired_fails():
    with pytest.raises(MeasurementError, match="one range only"):
        range_shift(shift_lines({("high", "code16_room"): 0.629}))


@pytest.mark.parametrize("garbled", ["nan(ind)", "nan", "inf"])
def test_range_shift_garbled_fails(garbled):
    with pytest.raises(MeasurementError, match="not a number"):
        range_shift(f"pre_high_code16_room = 6.29e-01\npre_low_code16_room = {garbled}")


def test_range_shift_missing_fails():
    with pytest.raises(MeasurementError, match="neither range"):
        range_shift("")
