import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dc  # noqa: E402
import integrator_bench as bench  # noqa: E402
import modulator  # noqa: E402

LOG = """\
mean_code = 5.012
x_out = 0.4320
err_pct = 6.8
power_mw = 2.1
vdda_mw = 1.9
dac_mismatch_cycles = 0
late_selection_cycles = 0
units_early = 3
"""


# PRINTED FIGURES
def test_figures_are_read():
    found = dc.figures(LOG)
    assert found["err_pct"] == pytest.approx(6.8)
    assert found["dac_mismatch_cycles"] == 0


def test_a_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="dac_mismatch_cycles"):
        dc.figures(LOG.replace("dac_mismatch_cycles = 0\n", ""))


def test_a_garbled_figure_fails():
    with pytest.raises(bench.BenchError, match="no number"):
        dc.figures(LOG.replace("power_mw = 2.1", "power_mw = 2.1.3"))


def test_a_repeated_figure_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        dc.figures(LOG + "err_pct = 1\n")


# OFFSET IN THE UNFAVOURABLE DIRECTION
def test_offset_adds_to_the_error():
    assert dc.with_offset(0.4, 0.85) == pytest.approx(1.25)
    assert dc.with_offset(0.85, 0.4) == pytest.approx(1.25)


def test_a_negative_magnitude_fails():
    with pytest.raises(bench.BenchError):
        dc.with_offset(-0.1, 0.5)


# DECK ASSEMBLY
def test_levels_are_pasted_and_drawn_ones_left_out(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt flats_int1 a b\n.ends\n")
    text = modulator.whole_deck(dc.DECK, header, netlist, {"xin": 0.5}, [])
    assert text.startswith("*")
    assert ".param xin=0.5" in text
    assert ".subckt flats_modulator" in text
    assert "$ROOT" not in text
    assert ".subckt flats_int1 " not in text.split(f'.include "{netlist}"')[1]
    assert f"source {dc.ROOT / 'benches' / 'd_against_dac.sp'}" in text


def test_a_missing_level_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include spice/nothing_here.spice\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(bench.BenchError, match="missing"):
        modulator.whole_deck(deck, header, netlist, {"xin": 0.5}, [])


# MODEL AGREEMENT
def test_a_code_step_is_two_sevenths_of_full_scale():
    assert dc.model_difference(3.0, 3.5) == pytest.approx(100 / 7)
    assert dc.model_difference(5.25, 5.2479) == pytest.approx(0.0021 * 2 / 7 * 100)


def test_the_difference_has_no_order():
    assert dc.model_difference(1.73, 1.75) == pytest.approx(dc.model_difference(1.75, 1.73))


def test_a_code_out_of_range_is_refused():
    with pytest.raises(bench.BenchError):
        dc.model_difference(7.2, 5.0)
    with pytest.raises(bench.BenchError):
        dc.model_difference(5.0, -0.1)
