import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import headroom  # noqa: E402
import integrator_bench as bench  # noqa: E402

NETLIST = """\
.subckt flats_cmfb_core outp vcm p2 p2b vdda vssa
* a transmission gate to the output and one to vcm
xsapoutn oap p2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapoutp oap p2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapcmn oap p2b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccp vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends flats_cmfb_core
.subckt flats_dac_unit botp g_inp inp vssa
xinp botp g_inp inp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1n gpp sel a_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends flats_dac_unit
xcm x1p vcm p2 p2b vdda vssa flats_cmfb_core
xu0 bot g_inp inp vssa flats_dac_unit
"""


def groups():
    cells, top = headroom.parse(NETLIST)
    return headroom.switches(headroom.flatten(cells, top))


def by_label(found):
    return {headroom.label(group): group for group in found}


# NETLIST
def test_flatten_maps_ports_and_inner_nets():
    cells, top = headroom.parse(NETLIST)
    devices = {device["path"]: device for device in headroom.flatten(cells, top)}
    assert devices["xcm.xsapoutn"]["nets"] == ["xcm.oap", "p2", "x1p", "vssa"]
    assert devices["xcm.xsapoutn"]["params"].startswith("w=1 l=0.15 ad=0.29")
    assert "xcm.xccp" not in devices


def test_transmission_gate_is_one_switch_and_logic_is_none():
    found = by_label(groups())
    assert sorted(found) == ["xcm_xsapcmn", "xcm_xsapoutn_xsapoutp", "xu0_xinp"]


def test_wrong_port_count_fails():
    cells, top = headroom.parse(NETLIST.replace("xu0 bot g_inp inp vssa", "xu0 bot g_inp inp"))
    with pytest.raises(bench.BenchError):
        headroom.flatten(cells, top)


# RULES
def test_signal_rule_unless_a_side_is_fixed():
    found = by_label(groups())
    assert headroom.rule_of(found["xcm_xsapoutn_xsapoutp"]) == "signal"
    assert headroom.rule_of(found["xu0_xinp"]) == "signal"
    assert headroom.rule_of(found["xcm_xsapcmn"]) == "fixed"


def test_boosted_gate_follows_the_level_and_a_plain_gate_stays():
    found = by_label(groups())
    volts = {"bot": 0.9, "g_inp": 2.3, "inp": 0.9, "vssa": 0.0}
    points = headroom.bias_points(found["xu0_xinp"], volts, vdd=1.62)
    assert len(points) == len(headroom.SIGNAL_RANGE)
    assert all(gate - level == pytest.approx(1.4) for _, level, gate, _, _ in points)
    volts = {"xcm.oap": 0.9, "p2": 1.62, "p2b": 0.0, "x1p": 0.9, "vssa": 0.0, "vdda": 1.62}
    points = headroom.bias_points(found["xcm_xsapoutn_xsapoutp"], volts, vdd=1.62)
    assert {gate for _, _, gate, _, _ in points} == {1.62, 0.0}


def test_margin_is_the_best_member_at_the_worst_level(monkeypatch, tmp_path):
    found = [by_label(groups())["xcm_xsapoutn_xsapoutp"]]
    states = {"p2": {"xcm.oap": 0.9, "p2": 1.62, "p2b": 0.0, "x1p": 0.9, "vssa": 0.0, "vdda": 1.62}}

    # an NMOS threshold of 0.4 + level and a PMOS one of 0.6 leave 0.15 V at mid-rail
    def thresholds(folder, points):
        return [0.4 + level if headroom.is_nmos(device) else 0.6 for device, level, _, _, _ in points]
    monkeypatch.setattr(headroom, "thresholds", thresholds)
    ((_, rule, value),) = headroom.margins(found, states, 1.62, tmp_path)
    assert rule == "signal"
    worst = min(max(1.62 - 2 * level - 0.4, level - 0.6) for level in headroom.SIGNAL_RANGE)
    assert value == pytest.approx(worst - headroom.SIGNAL_RULE)


def test_a_switch_never_on_fails(monkeypatch, tmp_path):
    found = [by_label(groups())["xcm_xsapcmn"]]
    states = {"p2": {"xcm.oap": 0.9, "p2b": 0.0, "vcm": 0.9, "vssa": 0.0}}
    monkeypatch.setattr(headroom, "thresholds", lambda folder, points: [0.5] * len(points))
    with pytest.raises(bench.BenchError):
        headroom.margins(found, states, 1.62, tmp_path)
