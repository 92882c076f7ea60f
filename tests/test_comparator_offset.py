import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("comparator_offset", ROOT / "benches" / "comparator_offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

LOG = """Note: Simulation executed from .control section
level_0 = -7.225799561e-02
level_1 = -4.746551514e-02
level_2 = -2.351531982e-02
level_3 = -4.577636719e-06
level_4 = 2.3515319824e-02
level_5 = 4.7465515137e-02
level_6 = 7.2257995605e-02
"""
WIDE = [(-0.15, 0.15)] * 7


def test_lsb_from_outer_thresholds():
    # 144.5 mV between the outer thresholds is six steps
    thresholds = offset.parse_levels(LOG, WIDE)
    assert offset.lsb_volts(thresholds) == pytest.approx(0.144516 / 6, rel=1e-4)
    assert offset.lsb_volts([0.0, 1, 2, 3, 4, 5, 12e-3 * 6]) == pytest.approx(12e-3)


def test_lsb_rejects_descending_or_short_thresholds():
    with pytest.raises(ValueError):
        offset.lsb_volts([0.07, 0.05, 0.02, 0.0, -0.02, -0.05, -0.07])
    with pytest.raises(ValueError):
        offset.lsb_volts([-0.07, 0.07])


def test_parse_known_log_in_volts():
    values = offset.parse_levels(LOG, WIDE)
    assert values[0] == pytest.approx(-0.07225799561)
    assert values[3] == pytest.approx(-4.577636719e-06)
    assert len(values) == 7


def test_sigma_known_value():
    # sample deviation of 1, 3 is sqrt(2), not 1
    assert offset.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    assert offset.sigma([3.0, 1.0]) == pytest.approx(2 ** 0.5)
    assert offset.sigma([2.0, -2.0, 2.0, -2.0]) == pytest.approx(2.309401, rel=1e-6)


def test_sigma_in_lsb_is_not_off_by_two():
    # 2.4 mV is 0.1 LSB when the outer thresholds are 144 mV apart
    lsb = offset.lsb_volts([-0.072, -0.048, -0.024, 0.0, 0.024, 0.048, 0.072])
    assert 2.4e-3 / lsb == pytest.approx(0.1, rel=1e-6)


def test_missing_comparator_fails():
    truncated = "\n".join(line for line in LOG.splitlines() if not line.startswith("level_4"))
    with pytest.raises(ValueError):
        offset.parse_levels(truncated, WIDE)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        offset.parse_levels(LOG.replace("level_2 = -2.351531982e-02", "level_2 = -2.35#531982e-02"), WIDE)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        offset.parse_levels("", WIDE)


def test_level_at_window_edge_fails():
    windows = [(value - 0.024, value + 0.024) for value in offset.parse_levels(LOG, WIDE)]
    shifted = LOG.replace("level_5 = 4.7465515137e-02", "level_5 = 7.1465e-02")
    with pytest.raises(ValueError):
        offset.parse_levels(shifted, windows)
    low = LOG.replace("level_0 = -7.225799561e-02", "level_0 = -9.6257e-02")
    with pytest.raises(ValueError):
        offset.parse_levels(low, windows)


def test_sigma_needs_two_values():
    with pytest.raises(ValueError):
        offset.sigma([1.0])


def test_sample_header_switches_mismatch_on_and_off():
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = offset.sample_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
    assert ".option seed=1 " not in text
    nominal = offset.sample_header(header.replace("SWITCH=0", "SWITCH=1"))
    assert ".param MC_MM_SWITCH=0" in nominal
    assert "seed" not in nominal
    with pytest.raises(ValueError):
        offset.sample_header("* no switch\n", 7)


def test_deck_wires_each_comparator_to_its_own_references():
    windows = [(-0.1 + k * 0.01, 0.1 + k * 0.01) for k in range(7)]
    text = offset.deck("header.spice", "netlist.spice", windows, 11)
    # comparator k takes reference k-3 as refp and 3-k as refn, so comparator 0 sits at the lowest threshold
    assert "x0 inp0 inn0 ref_m3 ref_p3 strb nbias vrefp outp0 outn0 vdda 0 flats_strongarm" in text
    assert "x6 inp6 inn6 ref_p3 ref_m3 strb nbias vrefp outp6 outn6 vdda 0 flats_strongarm" in text
    assert "x3 inp3 inn3 tap_0 tap_0 " in text
    assert "xladder vrefp vrefn strb ref_m3 ref_m2 ref_m1 tap_0 ref_p1 ref_p2 ref_p3 nbias vdda 0 flats_ladder" in text
    assert "let lo2 = -0.08" in text and "let hi2 = 0.12" in text
    assert "repeat 11" in text
