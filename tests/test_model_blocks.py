import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_blocks as blocks  # noqa: E402

HIER = """\
.subckt cell a b vss w=1
xm a g vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15
c1 g b 1f
.ends cell
.subckt top in out vss
xc in mid vss cell w=2
xd mid out vss cell
r1 mid inner 10
.ends top
xdut p q 0 top
v1 p 0 dc 1 ac 1
.control
op
.endc
"""


def raw(path, names, values):
    """An ASCII raw file of one point."""
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:", " 0\t" + f"{values[0]:.9e}"]
    lines += [f"\t{value:.9e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def params():
    values = {name: 1.0 for name in blocks.ORDER}
    values["thr_0"] = -0.86
    return values


# FLATTENING
def test_flatten_names_nodes_and_leaves_as_ngspice_does():
    nodes, devices = blocks.flatten(HIER)
    assert nodes == {"p", "q", "xdut.mid", "xdut.inner", "xdut.xc.g", "xdut.xd.g"}
    assert ("xdut.xc.xm", "sky130_fd_pr__nfet_01v8", ["p", "xdut.xc.g", "0", "0"]) in devices
    assert ("xdut.xd.xm", "sky130_fd_pr__nfet_01v8", ["xdut.mid", "xdut.xd.g", "0", "0"]) in devices
    assert blocks.mos_name("xdut.xc.xm", "sky130_fd_pr__nfet_01v8") == "m.xdut.xc.xm.msky130_fd_pr__nfet_01v8"


def test_switches_are_found_either_way_round():
    devices = [("x1", "sky130_fd_pr__nfet_01v8_lvt", ["a", "g", "b", "0"]),
               ("x2", "sky130_fd_pr__pfet_01v8_lvt", ["b", "g", "a", "vdd"]),
               ("x3", "sky130_fd_pr__nfet_01v8", ["a", "g", "c", "0"]),
               ("x4", "sky130_fd_pr__cap_mim_m3_1", ["a", "b"])]
    assert [device[0] for device in blocks.between(devices, "a", "b")] == ["x1", "x2"]


@pytest.mark.parametrize("text, says", [
    ("xa p q sub\n.subckt sub a\nr1 a 0 1\n.ends", "ports"),
    ("q1 c b e npn", "unknown kind"),
    (".subckt sub a\nr1 a 0 1\n", "no .ends"),
    ("+ r1 a 0 1", "continuation"),
    ("r1 a", "fewer than 2"),
])
def test_flatten_refuses_a_broken_netlist(text, says):
    with pytest.raises(blocks.BenchError, match=says):
        blocks.flatten(text)


def test_units_must_all_be_there():
    devices = [(f"xint1.x{unit}", "sky130_fd_pr__cap_mim_m3_1", ["xint1.topp", f"xint1.xdac_xu{unit}_botp"])
               for unit in range(7)]
    devices += [(f"xint1.y{unit}", "sky130_fd_pr__cap_mim_m3_1", ["xint1.topn", f"xint1.xdac_xu{unit}_botn"])
                for unit in range(7)]
    found = blocks.units_of(devices, "xint1", 7)
    assert [entry[2] for entry in found["n"]][3] == "xint1.xdac_xu3_botn"
    with pytest.raises(blocks.BenchError, match="side p"):
        blocks.units_of(devices[1:], "xint1", 7)


# FIGURES
def test_figures_read_names_and_numbers():
    found = blocks.figures("slope_int1_rise = 1.6E+08\nnoise\ncap_track = -9.8e-14\n")
    assert found == {"slope_int1_rise": 1.6e8, "cap_track": -9.8e-14}
    assert blocks.need(found, ["cap_track"]) == [-9.8e-14]


@pytest.mark.parametrize("log", ["gds_x_0 = abc\n", "gds_x_0 = nan\n", "gds_x_0 = inf\n"])
def test_garbled_figures_are_refused(log):
    with pytest.raises(blocks.BenchError):
        blocks.figures(log)


def test_a_missing_figure_is_refused():
    with pytest.raises(blocks.BenchError, match="grid_hold"):
        blocks.need({"grid_integrate": 1.0}, ["grid_integrate", "grid_hold"])


# WORST PICKS
@pytest.mark.parametrize("rise, fall, slower", [(160e6, -290e6, 160e6), (390e6, -120e6, 120e6)])
def test_slew_is_the_slower_edge_in_either_order(rise, fall, slower):
    assert blocks.slew(rise, fall) == pytest.approx(slower)


@pytest.mark.parametrize("rise, fall", [(-160e6, -290e6), (160e6, 290e6), (0.0, -1e8)])
def test_slopes_of_the_wrong_sign_are_refused(rise, fall):
    with pytest.raises(blocks.BenchError, match="signs"):
        blocks.slew(rise, fall)


@pytest.mark.parametrize("reference, top, ohms", [
    ([[1e-3] * 7, [0.5e-3] * 7], [8e-3, 8e-3], 1 / 3.5e-3 + 125),
    ([[0.5e-3] * 7, [1e-3] * 7], [8e-3, 4e-3], 1 / 3.5e-3 + 125),
    ([[1e-3], [1e-3]], [2e-3, 1e-3], 1000 + 1000),
])
def test_series_resistance_takes_the_worse_side(reference, top, ohms):
    assert blocks.series_resistance(reference, top) == pytest.approx(ohms)


def test_conductance_adds_the_fingers_and_refuses_none():
    found = {"gds_int1_top_p_0": 4e-3, "gds_int1_top_p_1": 4e-3, "gds_int1_top_pn_0": 1.0}
    assert blocks.conductance(found, "int1_top_p") == pytest.approx(8e-3)
    with pytest.raises(blocks.BenchError):
        blocks.conductance(found, "int1_top_n")


# AMPLIFIER AND CAPACITANCES
def test_single_pole_amplifier_gives_its_gain_and_unity_frequency(tmp_path):
    gain, unity = 92.5, 280e6
    pole = unity / gain
    rows = ["frequency vx vo"]
    for k in range(60):
        frequency = 1e5 * 10 ** (k / 10)
        vo = -gain / (1 + 1j * frequency / pole)
        rows.append(f"{frequency:.6e} 1 0 {vo.real:.9e} {vo.imag:.9e}")
    path = tmp_path / "int1_ac.dat"
    path.write_text("\n".join(rows) + "\n")
    a0, gbw = blocks.amplifier(path)
    assert a0 == pytest.approx(gain, rel=1e-3)
    assert gbw == pytest.approx(unity * math.sqrt(1 - 1 / gain ** 2), rel=0.01)


def test_short_amplifier_file_is_refused(tmp_path):
    path = tmp_path / "int1_ac.dat"
    path.write_text("frequency vx vo\n1e5 1 0 -90 0\n")
    with pytest.raises(blocks.BenchError):
        blocks.amplifier(path)


def test_parasitics_follow_ota_char():
    caps = {"int1_sum_sum": 1043.75e-15, "int1_sum_top": -18.42e-15, "int1_sum_out": -358.23e-15,
            "int1_top_top": 449.93e-15, "int1_top_out": 0.0}
    ci, cpi, cps = blocks.parasitics(caps, "int1", 350e-15)
    assert ci == pytest.approx(358.23e-15)
    assert cpi == pytest.approx(667.10e-15)
    assert cps == pytest.approx(81.51e-15)
    caps["int1_sum_out"] = 358.23e-15
    with pytest.raises(blocks.BenchError):
        blocks.parasitics(caps, "int1", 350e-15)


# NOISE
def test_thermal_noise_leaves_out_every_flicker_term(tmp_path):
    names = ["v(onoise_total)", "v(onoise_total.m.x1.mn)", "v(onoise_total.m.x1.mn.id)",
             "v(onoise_total.m.x1.mn.1overf)", "v(onoise_total.m.x2.mn.1overf)", "v(inoise_total)"]
    path = raw(tmp_path / "noise.raw", names, [5e-4, 4.9e-4, 4e-4, 3e-4, 1e-4, 1.0])
    thermal, values = blocks.thermal_variance(path)
    assert thermal == pytest.approx(25e-8 - 9e-8 - 1e-8)
    assert blocks.contribution(values, "m.x1.mn") == pytest.approx(4.9e-4 ** 2)


def test_noise_without_a_total_or_with_too_much_flicker_is_refused(tmp_path):
    with pytest.raises(blocks.BenchError, match="onoise_total"):
        blocks.thermal_variance(raw(tmp_path / "a.raw", ["v(inoise_total)", "v(x)"], [1.0, 2.0]))
    with pytest.raises(blocks.BenchError, match="flicker"):
        blocks.thermal_variance(raw(tmp_path / "b.raw", ["v(onoise_total)", "v(onoise_total.m.x.1overf)"], [1e-4, 2e-4]))
    with pytest.raises(blocks.BenchError, match="breakdown"):
        blocks.contribution({}, "m.x1.mn")


# THRESHOLDS
def test_thresholds_come_in_full_scale():
    levels = [blocks.ideal_threshold(level) + 0.003 for level in range(7)]
    found = blocks.thresholds(levels)
    assert found[0] == pytest.approx(-6 / 7 + 0.005)
    assert found[6] == pytest.approx(6 / 7 + 0.005)


@pytest.mark.parametrize("change, says", [
    ({2: blocks.ideal_threshold(2) + blocks.SEARCH_HALF_WIDTH * 0.999}, "edge"),
    ({6: blocks.ideal_threshold(6) - blocks.SEARCH_HALF_WIDTH}, "edge"),
    ({3: blocks.ideal_threshold(4) + 0.05}, "edge"),
])
def test_thresholds_at_an_edge_are_refused(change, says):
    levels = [blocks.ideal_threshold(level) for level in range(7)]
    for level, value in change.items():
        levels[level] = value
    with pytest.raises(blocks.BenchError, match=says):
        blocks.thresholds(levels)


def test_short_thresholds_are_refused():
    with pytest.raises(blocks.BenchError, match="6 thresholds"):
        blocks.thresholds([blocks.ideal_threshold(level) for level in range(6)])


# SUMMER RATIOS
def test_summer_ratios_come_from_the_netlist_defaults():
    c1, c2 = blocks.summer_ratios((ROOT / "spice" / "flats_summer.spice").read_text())
    assert c1 == pytest.approx((0.98731 + 0.98094) / 0.93529)
    assert c2 == pytest.approx(0.98094 ** 2 / (0.93529 * 0.95941))


SUMMER = ".subckt flats_summer a b\n+ a1=0.9 a2=0.8 b1=0.5 b2=0.25 cu=280f\n.param c1 = {C1}\n.param c2 = {C2}\n.ends flats_summer\n"


def test_summer_formulas_are_evaluated_as_written():
    c1, c2 = blocks.summer_ratios(SUMMER.replace("C1", "(a1 + a2) / b1").replace("C2", "sqrt(a2 * a2) / (b1 * b2)"))
    assert (c1, c2) == (pytest.approx(3.4), pytest.approx(6.4))


@pytest.mark.parametrize("text", [
    SUMMER.replace("C1", "(a1 + a2) / b1").replace("C2", "__import__('os')"),
    SUMMER.replace("C1", "(a1 + a3) / b1").replace("C2", "a2"),
    SUMMER.replace("C1", "(a1 + a2) / b1").replace(".param c2 = {C2}\n", ""),
    SUMMER.replace(" b2=0.25", "").replace("C1", "a1").replace("C2", "a2"),
    "* no summer here\n",
])
def test_broken_summer_is_refused(text):
    with pytest.raises(blocks.BenchError):
        blocks.summer_ratios(text)


# SAMPLES
CORNER = ".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-3\n.temp 27\n"
SAMPLE = ".param MC_MM_SWITCH=1\n.option seed=2 reltol=1e-3\n.temp 27\n"


def test_corner_and_sample_headers_are_told_apart():
    assert blocks.mismatch_state(CORNER) == (0, 1)
    assert blocks.mismatch_state(SAMPLE) == (1, 2)
    blocks.check_sample(CORNER, "")
    blocks.check_sample(SAMPLE, "2")
    assert blocks.temperature(CORNER) == pytest.approx(300.15)


@pytest.mark.parametrize("header, seed", [(CORNER, "2"), (SAMPLE, ""), (SAMPLE, "3"), ("* nokit\n", "")])
def test_a_header_that_does_not_match_the_run_is_refused(header, seed):
    with pytest.raises(blocks.BenchError):
        blocks.check_sample(header, seed)


# PARAMETER FILE
def test_parameters_are_written_and_read_back(tmp_path):
    values = params()
    values["int1_gbw_hz"] = 278.3239701e6
    path = tmp_path / "model_params.txt"
    blocks.write_params(path, values)
    text = path.read_text()
    assert "int1_gbw_hz = 278323970\n" in text
    assert "thr_0 = -0.86\n" in text
    assert blocks.read_params(text) == pytest.approx(values)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("c1 = 1\n", ""),
    lambda text: text.replace("c2 = 1", "c2 = one"),
    lambda text: text.replace("c2 = 1", "c2 1"),
    lambda text: text + "c2 = 1\n",
    lambda text: text + "gain = 1\n",
    lambda text: text.replace("c2 = 1", "c2 = nan"),
])
def test_a_broken_parameter_file_is_refused(tmp_path, edit):
    path = tmp_path / "model_params.txt"
    blocks.write_params(path, params())
    with pytest.raises(blocks.BenchError):
        blocks.read_params(edit(path.read_text()))


def test_incomplete_parameters_are_not_written(tmp_path):
    values = params()
    del values["noise_int_rms_v"]
    with pytest.raises(blocks.BenchError, match="noise_int_rms_v"):
        blocks.write_params(tmp_path / "model_params.txt", values)
    assert not (tmp_path / "model_params.txt").exists()


# DECK
LEAVES = ("ota", "cmfb", "bias", "bootstrap", "dac_unit", "clockgen", "summer", "ladder", "strongarm")


def test_schematic_deck_pins_every_node_and_finds_its_switches(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"flats_{cell}.spice").read_text() for cell in LEAVES))
    body = blocks.circuit_body(netlist)
    layout = blocks.Layout(body)
    assert layout.track_node == "xint1.xdac.xu0.botp"
    assert [entry[1] for entry in layout.units["int2"]["n"]] == ["xint2.xcsn0", "xint2.xcsn1", "xint2.xcsn2"]
    assert [path for path, _, _ in layout.switches["int2_bot_p"]] == ["xint2.xbvpn", "xint2.xbvpp"]
    assert "xint1.brk_p" not in layout.pin and "vdda" not in layout.pin
    deck = blocks.main_deck(tmp_path / "header.spice", body, layout, tmp_path / "switch.cir")
    number = layout.pin["xint1.sump"]
    assert f"lq{number} xint1.sump q{number} 1e+06\n" in deck
    assert f"alter iq{number} dc = v(xint1.sump)[{blocks.grid_index(blocks.T_HOLD_NS)}]/0.001\n" in deck
    assert deck.count("\nlq") == len(layout.nodes)
    assert "@c.xint1.xdac.xu6.xcn.c1[capacitance]" in deck


def test_quantizer_search_stops_after_every_round(tmp_path):
    deck = blocks.quantizer_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    rounds = blocks.SEARCH_STEPS
    assert deck.count("\nstop when time = ") == rounds - 1 and deck.count("\nresume\n") == rounds - 1
    assert deck.count("\ntran ") == 1
    last = (rounds - 1) * 175 + 6 * 25 + 13.5 + 4
    assert f"meas tran q{rounds - 1}6 find v(t6) at={last:g}n\n" in deck
    assert "meas tran q03 find v(t3) at=92.5n\n" in deck
    assert "let lo0 = -0.600000\nlet hi0 = -0.428571\n" in deck
