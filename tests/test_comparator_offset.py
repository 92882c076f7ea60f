import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("comparator_offset", ROOT / "benches" / "comparator_offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

LOG = """Note: Simulation executed from .control section
offset_0 = -1.48828e-03
offset_1 = -3.94922e-03
offset_2 = -1.34766e-03
offset_3 = 3.855469e-03
offset_4 = -3.83203e-03
offset_5 = -3.63281e-04
offset_6 = 3.667969e-03
"""


def test_lsb_at_summing_node():
    # 1.2 V / 7 at the input scale, times gs
    assert offset.lsb_volts(0.2) == pytest.approx(0.2 * 1.2 / 7)
    assert offset.lsb_volts(0.17) == pytest.approx(0.029143, rel=1e-4)


def test_lsb_rejects_bad_gain():
    for gs in (0.0, -0.17, 1.5):
        with pytest.raises(ValueError):
            offset.lsb_volts(gs)


def test_thresholds_are_ascending_and_symmetric():
    refs = offset.thresholds(0.17)
    assert refs == sorted(refs)
    assert refs[3] == 0.0
    assert refs[6] == pytest.approx(-refs[0])
    assert refs[6] == pytest.approx(0.514286 * 0.17, rel=1e-5)
    assert refs[4] - refs[3] == pytest.approx(offset.lsb_volts(0.17))


def test_parse_known_log_in_millivolts():
    values = offset.parse_offsets(LOG)
    assert values[0] == pytest.approx(-1.48828)
    assert values[3] == pytest.approx(3.855469)
    assert len(values) == 7


def test_sigma_known_value():
    # sample deviation of 1, 3 is sqrt(2), not 1
    assert offset.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    assert offset.sigma([3.0, 1.0]) == pytest.approx(2 ** 0.5)
    assert offset.sigma([2.0, -2.0, 2.0, -2.0]) == pytest.approx(2.309401, rel=1e-6)


def test_sigma_in_lsb_is_not_off_by_two():
    # 2.9143 mV is 0.1 LSB at gs = 0.17; a half or double LSB would give 0.2 or 0.05
    sigma_mv = 2.9143
    assert sigma_mv * 1e-3 / offset.lsb_volts(0.17) == pytest.approx(0.1, rel=1e-3)


def test_missing_comparator_fails():
    truncated = "\n".join(line for line in LOG.splitlines() if not line.startswith("offset_4"))
    with pytest.raises(ValueError):
        offset.parse_offsets(truncated)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        offset.parse_offsets(LOG.replace("offset_2 = -1.34766e-03", "offset_2 = -1.34#66e-03"))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        offset.parse_offsets("")


def test_offset_at_search_edge_fails():
    with pytest.raises(ValueError):
        offset.parse_offsets(LOG.replace("3.855469e-03", "2.400000e-02"))


def test_sigma_needs_two_values():
    with pytest.raises(ValueError):
        offset.sigma([1.0])


def test_ladder_gain_is_read_from_the_subcircuit():
    text = ".subckt flats_ladder vrefp vrefn tap_m3 vssa gs=0.183\nr1 a b 1k\n.ends\n"
    assert offset.ladder_gain(text) == pytest.approx(0.183)
    with pytest.raises(ValueError):
        offset.ladder_gain(".subckt flats_ladder vrefp vrefn vssa\n.ends\n")


def test_sample_header_switches_mismatch_on():
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = offset.sample_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
    assert ".option seed=1 " not in text
    with pytest.raises(ValueError):
        offset.sample_header("* no switch\n", 7)


def test_deck_wires_each_comparator_to_its_own_taps():
    refs = offset.thresholds(0.17)
    text = offset.deck("header.spice", "netlist.spice", refs)
    # comparator k takes tap k-3 as refp and tap 3-k as refn, so comparator 0 sits at the lowest threshold
    assert "x0 inp0 inn0 tm3 tp3 strb nbias vrefp outp0 outn0 vdda 0 flats_strongarm" in text
    assert "x6 inp6 inn6 tp3 tm3 strb nbias vrefp outp6 outn6 vdda 0 flats_strongarm" in text
    assert "x3 inp3 inn3 t0 t0 " in text
    assert f"let lo0 = {refs[0] - offset.SPAN_MV * 1e-3}" in text
