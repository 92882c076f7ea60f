import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_units  # noqa: E402
import integrator_bench as bench  # noqa: E402

UNIT = """\
.subckt flats_dac_unit sel p2d
xcp topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcn topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends flats_dac_unit
"""


def capacitances(values):
    """Every sample and side gets the same seven values."""
    return {f"s{sample}{side}{unit}": values[unit]
            for sample in range(dac_units.SAMPLES) for side in dac_units.SIDES for unit in range(dac_units.UNITS)}


# UNIT SIZE FROM THE NETLIST
def test_unit_size_is_read():
    assert dac_units.unit_size(UNIT) == (4.85, 4.85)


def test_units_of_two_sizes_fail():
    with pytest.raises(bench.BenchError, match="2 sizes"):
        dac_units.unit_size(UNIT.replace("xcn topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85", "xcn topn botn sky130_fd_pr__cap_mim_m3_1 w=4.9"))


def test_a_netlist_without_the_unit_fails():
    with pytest.raises(bench.BenchError, match="no flats_dac_unit"):
        dac_units.unit_size(".subckt other a\n.ends\n")


# SPREAD
def test_a_known_spread():
    # +-1% on two units of seven, the rest at the mean: pooled sigma sqrt(2/6) % and worst 1 %
    found = dac_units.errors(capacitances([1.01, 0.99, 1, 1, 1, 1, 1]))
    sigma, worst = dac_units.spread(found)
    assert sigma == pytest.approx((2 / 6) ** 0.5, rel=1e-9)
    assert worst == pytest.approx(1.0, rel=1e-9)


def test_worst_in_either_order():
    for values in ([1.02, 0.99, 0.99, 1, 1, 1, 1], [0.99, 0.99, 1.02, 1, 1, 1, 1]):
        _, worst = dac_units.spread(dac_units.errors(capacitances(values)))
        assert worst == pytest.approx(2.0, rel=1e-9)


def test_a_missing_unit_fails():
    names = list(capacitances([1] * 7))
    log = "\n".join(f"c_{name} = 5e-14" for name in names[:-1])
    with pytest.raises(bench.BenchError, match="no capacitance for 1"):
        dac_units.parse(log, names)


def test_a_negative_capacitance_fails():
    names = list(capacitances([1] * 7))
    log = "\n".join(f"c_{name} = {'-5e-14' if name == names[3] else '5e-14'}" for name in names)
    with pytest.raises(bench.BenchError, match="not positive"):
        dac_units.parse(log, names)
