import math
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise as blocks  # noqa: E402


def raw(path, names, values):
    """An ASCII raw file of one point."""
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:", " 0\t" + f"{values[0]:.9e}"]
    lines += [f"\t{value:.9e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def gain_files(folder, stage, moment, a0, pole1, pole2, zero, points=140):
    """wrdata files of the two injections into an amplifier whose gain into its load, with the summing
    node held, is A0 (1 + jf/zero) / ((1 + jf/pole1)(1 + jf/pole2)); Ci is 350 fF, the summing node has
    830 fF more, and the output 2 kOhm and 200 fF."""
    rows = {"sum": ["frequency vx vx vo vo"], "out": ["frequency vx vx vo vo"]}
    for k in range(points):
        frequency = 1e5 * 10 ** (k / 20)
        jw = 2j * math.pi * frequency
        coupling, source, load = jw * 350e-15, jw * 830e-15, 1 / 2e3 + jw * 200e-15
        gain = complex(blocks.model_response([frequency], a0, pole1, pole2, zero)[0])
        transfer = gain * (load + coupling)
        y = numpy.array([[source + coupling, -coupling], [transfer - coupling, load + coupling]])
        z = numpy.linalg.inv(y)
        for column, name in enumerate(("sum", "out")):
            vx, vo = z[0, column], z[1, column]
            rows[name].append(f"{frequency:.9e} {vx.real:.12e} {vx.imag:.12e} {vo.real:.12e} {vo.imag:.12e}")
    for name, lines in rows.items():
        (folder / f"{stage}_{moment}_{name}.dat").write_text("\n".join(lines) + "\n")


def params():
    values = {name: 1.0 for name in blocks.ORDER}
    values["thr_0"] = -0.86
    return values


# FIGURES
def test_figures_read_printed_names_and_numbers():
    log = "int1_rise = 1.6E+08\nnoise\ncap_track = -9.8e-14\nint1_fall           =  -5.6e+08 at=  6.6e-09\n"
    found = blocks.figures(log)
    assert found == {"int1_rise": 1.6e8, "cap_track": -9.8e-14}
    assert blocks.need(found, ["cap_track"]) == [-9.8e-14]


@pytest.mark.parametrize("log", ["gds_x = abc\n", "gds_x = nan\n", "gds_x = inf\n", "gds_x = 1\ngds_x = 2\n"])
def test_garbled_or_repeated_figures_are_refused(log):
    with pytest.raises(blocks.CharacteriseError):
        blocks.figures(log)


def test_a_missing_figure_is_refused():
    with pytest.raises(blocks.CharacteriseError, match="grid_hold"):
        blocks.need({"grid_integrate": 1.0}, ["grid_integrate", "grid_hold"])


def test_an_operating_point_that_fell_back_is_recognised():
    assert blocks.FALLBACK.search("Note: Transient op started")
    assert not blocks.FALLBACK.search("Note: Dynamic gmin stepping completed")


# WORST PICKS
@pytest.mark.parametrize("rise, fall, slower", [(160e6, -290e6, 160e6), (390e6, -120e6, 120e6)])
def test_slew_is_the_slower_edge_in_either_order(rise, fall, slower):
    assert blocks.slew(rise, fall) == pytest.approx(slower)


@pytest.mark.parametrize("rise, fall", [(-160e6, -290e6), (160e6, 290e6), (0.0, -1e8)])
def test_slopes_of_the_wrong_sign_are_refused(rise, fall):
    with pytest.raises(blocks.CharacteriseError, match="signs"):
        blocks.slew(rise, fall)


@pytest.mark.parametrize("reference, top, ohms", [
    ([[1e-3] * 7, [0.5e-3] * 7], [8e-3, 8e-3], 1 / 3.5e-3 + 125),
    ([[0.5e-3] * 7, [1e-3] * 7], [8e-3, 4e-3], 1 / 3.5e-3 + 125),
    ([[1e-3], [1e-3]], [2e-3, 1e-3], 1000 + 1000),
])
def test_series_resistance_takes_the_worse_side(reference, top, ohms):
    assert blocks.series_resistance(reference, top) == pytest.approx(ohms)


def test_a_switch_that_does_not_conduct_is_refused():
    with pytest.raises(blocks.CharacteriseError, match="conducts"):
        blocks.series_resistance([[1e-3, 0.0], [1e-3, 1e-3]], [1e-3, 1e-3])


# CAPACITANCES
def test_parasitics_follow_ota_char():
    caps = {"sum_sum": 1043.75e-15, "sum_top": -18.42e-15, "sum_out": -358.23e-15, "top_top": 449.93e-15,
            "top_out": 0.0}
    ci, cpi, cps = blocks.parasitics(caps, 350e-15)
    assert ci == pytest.approx(358.23e-15)
    assert cpi == pytest.approx(667.10e-15)
    assert cps == pytest.approx(81.51e-15)
    caps["sum_out"] = 358.23e-15
    with pytest.raises(blocks.CharacteriseError):
        blocks.parasitics(caps, 350e-15)


# AMPLIFIER FIT
def test_fit_recovers_two_poles_and_a_zero(tmp_path):
    gain_files(tmp_path, "int1", "integrate", 92.5, 3.1e6, 900e6, 2.4e9)
    checks = {}
    fitted, crossing = blocks.amplifier(tmp_path, "int1", "integrate", checks)
    assert fitted["a0"] == pytest.approx(92.5, rel=1e-4)
    assert fitted["pole1_hz"] == pytest.approx(3.1e6, rel=1e-3)
    assert fitted["pole2_hz"] == pytest.approx(900e6, rel=1e-3)
    assert fitted["zero_hz"] == pytest.approx(2.4e9, rel=1e-2)
    assert 250e6 < crossing < 290e6
    assert checks["int1_fit_error_db"] < 0.01 and checks["int1_fit_error_deg"] < 0.1


def test_the_feedforward_of_the_summing_node_is_taken_out(tmp_path):
    gain_files(tmp_path, "int1", "integrate", 92.5, 3.1e6, 900e6, 2.4e9)
    frequencies, values = blocks.gain(tmp_path / "int1_integrate_sum.dat", tmp_path / "int1_integrate_out.dat")
    rows = [line.split() for line in (tmp_path / "int1_integrate_sum.dat").read_text().splitlines()[1:]]
    closed = [-complex(float(row[3]), float(row[4])) / complex(float(row[1]), float(row[2])) for row in rows]
    expected = blocks.model_response(frequencies, 92.5, 3.1e6, 900e6, 2.4e9)
    assert numpy.allclose(values, expected, rtol=1e-6)
    assert abs(closed[-1]) > 2 * abs(expected[-1])


def test_fit_orders_the_poles_whatever_the_start(tmp_path):
    gain_files(tmp_path, "int2", "hold", 53.7, 600e6, 11e6, 5e9)
    checks = {}
    fitted, _ = blocks.amplifier(tmp_path, "int2", "hold", checks)
    assert fitted["pole1_hz"] == pytest.approx(11e6, rel=1e-3)
    assert fitted["pole2_hz"] == pytest.approx(600e6, rel=1e-3)
    assert "int2_hold_fit_error_db" in checks


def test_a_right_half_plane_zero_keeps_its_sign(tmp_path):
    gain_files(tmp_path, "int1", "integrate", 92.5, 5.2e6, 190e6, -950e6)
    checks = {}
    fitted, _ = blocks.amplifier(tmp_path, "int1", "integrate", checks)
    assert fitted["pole2_hz"] == pytest.approx(190e6, rel=1e-2)
    assert fitted["zero_hz"] == pytest.approx(-950e6, rel=1e-2)
    assert checks["int1_fit_error_deg"] < 0.1


def test_a_third_pole_is_a_poor_fit(tmp_path, monkeypatch):
    def three_poles(frequencies, a0, pole1, pole2, zero):
        return original(frequencies, a0, pole1, pole2, zero) / (1 + 1j * numpy.asarray(frequencies) / 300e6) ** 2
    original = blocks.model_response
    monkeypatch.setattr(blocks, "model_response", three_poles)
    gain_files(tmp_path, "int1", "integrate", 92.5, 3.1e6, 250e6, 1e13)
    monkeypatch.setattr(blocks, "model_response", original)
    with pytest.raises(blocks.CharacteriseError, match="misses"):
        blocks.amplifier(tmp_path, "int1", "integrate", {})


def test_a_short_missing_or_mismatched_gain_file_is_refused(tmp_path):
    gain_files(tmp_path, "int1", "integrate", 92.5, 3.1e6, 900e6, 2.4e9)
    (tmp_path / "int1_hold_sum.dat").write_text("1e5 1 0 -90 0\n")
    (tmp_path / "int1_hold_out.dat").write_text("1e5 1 0 -90 0\n")
    with pytest.raises(blocks.CharacteriseError):
        blocks.amplifier(tmp_path, "int1", "hold", {})
    with pytest.raises(blocks.CharacteriseError):
        blocks.amplifier(tmp_path, "int2", "integrate", {})
    gain_files(tmp_path, "int1", "hold", 92.5, 3.1e6, 900e6, 2.4e9, points=120)
    (tmp_path / "int1_hold_out.dat").write_text((tmp_path / "int1_integrate_out.dat").read_text())
    with pytest.raises(blocks.CharacteriseError, match="frequencies"):
        blocks.amplifier(tmp_path, "int1", "hold", {})


# INTEGRATORS
def loop_figures():
    """Figures of a loop run with plain numbers: Ci 350 fF and 150 fF, units of 50 fF, and switches whose
    conductances give 400 and 1000 Ohm."""
    found = {"grid_hold": 23e-9, "grid_integrate": 37e-9, "int1_rise": 3.2e8, "int1_fall": -5.6e8,
             "int2_rise_b": 4.3e8, "int2_fall_b": -1.5e6, "int2_rise_c": 1.8e5, "int2_fall_c": -3.9e8,
             "plates_on_vrefp": 1.198, "plates_on_vrefn": 0.601, "cap_track": 54.6e-15, "gds_track_in_p0": 2.5e-3,
             "units_int2_p": 150e-15, "units_int2_n": 150e-15}
    for unit in range(7):
        found[f"unit_int1_p{unit}"] = found[f"unit_int1_n{unit}"] = 50e-15
        found[f"gds_int1_ref_p{unit}"] = 1.5e-3
        found[f"gds_int1_ref_n{unit}"] = 0.5e-3
    for stage, ci, cs in (("int1", 350e-15, 350e-15), ("int2", 150e-15, 150e-15)):
        found.update({f"cap_{stage}_sum_sum": ci + 480e-15, f"cap_{stage}_sum_top": 0.0,
                      f"cap_{stage}_sum_out": -ci, f"cap_{stage}_top_top": cs + 9e-15, f"cap_{stage}_top_out": 0.0,
                      f"cap_{stage}_out_hold": 960e-15, f"cap_{stage}_out_integrate": 450e-15})
    found.update({"gds_int1_top_p": 7e-3, "gds_int1_top_n": 1 / (400 - 1 / 3.5e-3),
                  "gds_int2_top_p": 2e-3, "gds_int2_top_n": 2e-3, "gds_int2_bot_p": 2e-3, "gds_int2_bot_n": 2e-3})
    return found


def loop_files(folder):
    for stage in blocks.STAGES:
        for moment in ("integrate", "hold"):
            gain_files(folder, stage, moment, 90, 3e6, 900e6, 2.4e9)


def test_integrators_give_their_parameters(tmp_path):
    loop_files(tmp_path)
    checks = {}
    found = blocks.integrators(loop_figures(), tmp_path, checks)
    assert found["int1_cs_f"] == pytest.approx(350e-15)
    assert found["int1_ci_f"] == pytest.approx(350e-15)
    assert found["int1_cpi_f"] == pytest.approx(480e-15)
    assert found["int1_cps_f"] == pytest.approx(9e-15)
    assert found["int1_rs_ohm"] == pytest.approx(400)
    assert found["int2_rs_ohm"] == pytest.approx(1000)
    assert found["int1_slew_v_per_s"] == pytest.approx(3.2e8)
    assert found["int2_slew_v_per_s"] == pytest.approx(3.9e8)
    assert found["int1_join_f"] == pytest.approx(510e-15)
    assert found["vref_v"] == pytest.approx(0.597)
    assert found["dac_n_6"] == pytest.approx(50e-15)
    assert found["int2_hold_a0"] == pytest.approx(90, rel=1e-4)
    assert checks["track_gds_r_ohm_p0"] == pytest.approx(400)


@pytest.mark.parametrize("change, says", [
    ({"grid_hold": 24e-9}, "grid_hold"),
    ({"plates_on_vrefn": 1.198}, "references"),
    ({"unit_int1_p3": -50e-15}, "unit"),
    ({"gds_track_in_p0": 0.0}, "plate"),
])
def test_integrators_refuse_a_wrong_run(tmp_path, change, says):
    loop_files(tmp_path)
    found = loop_figures()
    found.update(change)
    with pytest.raises(blocks.CharacteriseError, match=says):
        blocks.integrators(found, tmp_path, {})


def test_integrators_need_every_unit(tmp_path):
    loop_files(tmp_path)
    found = loop_figures()
    del found["unit_int1_n4"]
    with pytest.raises(blocks.CharacteriseError, match="unit_int1_n4"):
        blocks.integrators(found, tmp_path, {})


# NOISE
def test_thermal_noise_leaves_out_every_flicker_term(tmp_path):
    names = ["v(onoise_total)", "v(onoise_total.m.x1.mn)", "v(onoise_total.m.x1.mn.id)",
             "v(onoise_total.m.x1.mn.1overf)", "v(onoise_total.m.x2.mn.1overf)", "v(inoise_total)"]
    path = raw(tmp_path / "noise.raw", names, [5e-4, 4.9e-4, 4e-4, 3e-4, 1e-4, 1.0])
    assert blocks.thermal_variance(path) == pytest.approx(25e-8 - 9e-8 - 1e-8)


def test_noise_without_a_total_or_with_too_much_flicker_is_refused(tmp_path):
    with pytest.raises(blocks.CharacteriseError, match="onoise_total"):
        blocks.thermal_variance(raw(tmp_path / "a.raw", ["v(inoise_total)", "v(x)"], [1.0, 2.0]))
    with pytest.raises(blocks.CharacteriseError, match="flicker"):
        blocks.thermal_variance(raw(tmp_path / "b.raw", ["v(onoise_total)", "v(onoise_total.m.x.1overf)"], [1e-4, 2e-4]))


# INPUT SWITCH AND KT/C PROBES
def switch_figures(kelvin, poly=1.0, switch=1.0):
    farads = 206e-15
    found = {f"track_v_{k}": 0.45 + 0.1125 * k for k in range(9)}
    found.update({f"track_r_{k}": 410 + 3 * k for k in range(9)})
    found.update({"probe_poly_c": farads, "probe_switch_c": farads,
                  "probe_poly_v": math.sqrt(poly * blocks.BOLTZMANN * kelvin / farads),
                  "probe_switch_v": math.sqrt(switch * blocks.BOLTZMANN * kelvin / farads)})
    return found


def test_input_switch_and_probes_pass_at_kt_over_c():
    checks = {}
    found = blocks.input_switch(switch_figures(300.15), 300.15, checks)
    assert found["track_r_ohm_8"] == pytest.approx(434)
    assert found["track_vin_v_0"] == pytest.approx(0.45)
    assert checks["probe_poly_ktc_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("poly, switch", [(0.5, 1.0), (2.0, 1.0), (1.0, 0.25), (1.0, 2.0)])
def test_probes_off_kt_over_c_are_refused(poly, switch):
    with pytest.raises(blocks.CharacteriseError, match="probe"):
        blocks.input_switch(switch_figures(300.15, poly, switch), 300.15, {})


def test_a_negative_switch_resistance_is_refused():
    found = switch_figures(300.15)
    found["track_r_4"] = -420
    with pytest.raises(blocks.CharacteriseError, match="Ohm"):
        blocks.input_switch(found, 300.15, {})


# THRESHOLDS
def test_thresholds_come_in_full_scale():
    found = blocks.thresholds([blocks.ideal_threshold(level) + 0.003 for level in range(7)])
    assert found[0] == pytest.approx(-6 / 7 + 0.005)
    assert found[6] == pytest.approx(6 / 7 + 0.005)


@pytest.mark.parametrize("level, value", [
    (2, blocks.ideal_threshold(2) + blocks.SEARCH_HALF_WIDTH * 0.999),
    (6, blocks.ideal_threshold(6) - blocks.SEARCH_HALF_WIDTH),
    (3, blocks.ideal_threshold(4) + 0.05),
])
def test_thresholds_at_an_edge_are_refused(level, value):
    levels = [blocks.ideal_threshold(k) for k in range(7)]
    levels[level] = value
    with pytest.raises(blocks.CharacteriseError, match="edge"):
        blocks.thresholds(levels)


def test_short_thresholds_are_refused():
    with pytest.raises(blocks.CharacteriseError, match="6 thresholds"):
        blocks.thresholds([blocks.ideal_threshold(level) for level in range(6)])


# SUMMER RATIOS
def test_summer_ratios_come_from_the_netlist_defaults():
    c1, c2 = blocks.summer_ratios((ROOT / "spice" / "flats_summer.spice").read_text())
    assert c1 == pytest.approx((0.98654 + 0.98112) / 0.93265)
    assert c2 == pytest.approx(0.98112 ** 2 / (0.93265 * 0.95983))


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
    with pytest.raises(blocks.CharacteriseError):
        blocks.summer_ratios(text)


# PHASES
PHASE_LOG = {"p2_rise_ns": 0.32069, "p2d_rise_ns": 3.806820, "p2_fall_ns": 15.42491, "p1_rise_ns": 15.97133,
             "p1e_fall_ns": 24.60886}


def test_phases_come_in_seconds():
    found = blocks.phases(PHASE_LOG)
    assert found["phase_p2d_rise_s"] == pytest.approx(3.80682e-9)
    assert found["phase_p1e_fall_s"] == pytest.approx(24.60886e-9)


@pytest.mark.parametrize("name, value", [("p2_fall_ns", 16.5), ("p1_rise_ns", -1.0), ("p1e_fall_ns", 26.0)])
def test_phases_out_of_order_or_outside_the_period_are_refused(name, value):
    with pytest.raises(blocks.CharacteriseError):
        blocks.phases({**PHASE_LOG, name: value})


def test_a_missing_phase_is_refused():
    found = dict(PHASE_LOG)
    del found["p2d_rise_ns"]
    with pytest.raises(blocks.CharacteriseError, match="p2d_rise_ns"):
        blocks.phases(found)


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
    with pytest.raises(blocks.CharacteriseError):
        blocks.check_sample(header, seed)


def test_unknown_parts_are_refused_before_any_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(CORNER)
    for parts in (["integrators", "noise"], []):
        with pytest.raises(blocks.CharacteriseError, match="parts"):
            blocks.characterise(tmp_path, header, tmp_path / "cells.spice", seed="", parts=parts)
    assert not list(tmp_path.glob("*.log"))


# DECKS
def test_top_files_include_the_header_netlist_and_deck():
    text = blocks.top_file("integrators", Path("/run/header.spice"), Path("/run/cells.spice"))
    assert text.splitlines()[0].startswith("*")
    assert '.include "/run/header.spice"\n.include "/run/cells.spice"\n' in text
    assert f'.include "{ROOT / "model" / "integrators.sp"}"' in text



def test_the_phases_bench_runs_from_any_folder(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(".subckt flats_clockgen clk rst_n p1 p1b p1e p1eb p2 p2b p2d p2db strb rst rstb vdda vssa\n.ends\n")
    text = blocks.top_file("phases", header, netlist)
    assert f'.include "{netlist}"' in text
    assert ".include spice/flats_clockgen.spice" not in text


def test_every_pin_gets_its_target_from_the_states():
    pins = re.findall(r"(?m)^(xq_\w+) (\S+) hold (?:short|join) pin$", (ROOT / "model" / "loop.sp").read_text())
    targets = re.findall(r"(?m)^alter i\.(xq_\w+)\.ih dc = 1000\*v\((\S+)\)\[\$at\]$",
                         (ROOT / "model" / "pin_targets.sp").read_text())
    assert len(pins) > 50
    assert sorted(targets) == sorted(pins)


# PARAMETER FILE
def test_parameters_are_written_and_read_back(tmp_path):
    values = params()
    values["int1_gbw_hz"] = 278.3239701e6
    path = tmp_path / "model_params.txt"
    blocks.write_params(path, values)
    text = path.read_text()
    assert "int1_gbw_hz = 278323970\n" in text
    assert "thr_0 = -0.86\n" in text
    assert text.index("noise_int_rms_v") < text.index("int1_pole1_hz") < text.index("phase_p1e_fall_s")
    assert blocks.read_params(text) == pytest.approx(values)


def test_the_parameters_of_the_old_file_are_all_kept():
    old = (ROOT / "tests" / "cases" / "model_params_tt.txt").read_text()
    names = re.findall(r"(?m)^(\w+) = ", old)
    assert names == blocks.ORDER[:len(names)]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("c1 = 1\n", ""),
    lambda text: text.replace("c2 = 1", "c2 = one"),
    lambda text: text.replace("c2 = 1", "c2 1"),
    lambda text: text + "c2 = 1\n",
    lambda text: text + "gain = 1\n",
    lambda text: text.replace("c2 = 1", "c2 = nan"),
    lambda text: text.replace("vref_v = 1\n", ""),
])
def test_a_broken_parameter_file_is_refused(tmp_path, edit):
    path = tmp_path / "model_params.txt"
    blocks.write_params(path, params())
    with pytest.raises(blocks.CharacteriseError):
        blocks.read_params(edit(path.read_text()))


def test_int1_alone_is_written_in_whole_parts(tmp_path):
    values = {name: 1.0 for part in blocks.INT1_PARTS for name in blocks.PART_NAMES[part]}
    text = "\n".join(blocks.lines(values))
    assert "int1_join_f = 1" in text and "phase_p2_rise_s = 1" in text and "thr_0" not in text
    del values["phase_p1_rise_s"]
    with pytest.raises(blocks.CharacteriseError, match="phase_p1_rise_s"):
        blocks.lines(values)
    values = {name: 1.0 for name in blocks.PART_NAMES["integrators"] + blocks.PART_NAMES["quantizer"]}
    with pytest.raises(blocks.CharacteriseError, match="missing"):
        blocks.lines(values)
    values = {name: 1.0 for part in blocks.INT1_PARTS for name in blocks.PART_NAMES[part]}
    values["thr_3"] = 0.0
    with pytest.raises(blocks.CharacteriseError, match="thr_3"):
        blocks.lines(values)


def test_every_parameter_belongs_to_one_part():
    names = [name for part in blocks.PART_NAMES.values() for name in part]
    assert sorted(names) == sorted(blocks.ORDER)


def test_incomplete_parameters_are_not_written(tmp_path):
    values = params()
    del values["int2_join_f"]
    with pytest.raises(blocks.CharacteriseError, match="int2_join_f"):
        blocks.write_params(tmp_path / "model_params.txt", values)
    assert not (tmp_path / "model_params.txt").exists()


def test_the_model_response_has_its_poles_and_zero():
    response = blocks.model_response(numpy.array([1.0, 3e6, 1e12]), 90, 3e6, 900e6, 2.4e9)
    assert abs(response[0]) == pytest.approx(90, rel=1e-6)
    assert abs(response[1]) == pytest.approx(90 / math.sqrt(2), rel=1e-2)
    assert numpy.angle(response[2]) < 0
