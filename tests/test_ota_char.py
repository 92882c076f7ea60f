import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import integrator_bench as bench  # noqa: E402
import ota_char  # noqa: E402
from leak import integrator as leak  # noqa: E402

# A HAND-WORKED HALF CIRCUIT
# S to O 350 (Ci), S to T 20, S to ground 80, S to its mirror 15; T to ground 40 besides Cs (7 units of 50),
# T to its mirror 6, T to O 2. With p at +1 and n at -1:
# S driven: Q_S = 350 + 20 + 80 + 2 * 15 = 480, Q_T = -20, Q_O = -350
# T driven: Q_T = 350 + 40 + 20 + 2 + 2 * 6 = 424, Q_O = -2
CHARGES = {"int1_sum_sum": 480.0, "int1_sum_top": -20.0, "int1_sum_out": -350.0, "int1_top_top": 424.0,
           "int1_top_out": -2.0, "unit": 50.0}


def test_parasitics_of_the_hand_worked_case():
    ci, cs, cpi, cps = ota_char.parasitics(CHARGES, "int1", 7)
    assert (ci, cs, cpi, cps) == pytest.approx((352, 350, 108, 54))


@pytest.mark.parametrize("a0", [30.0, 90.0, 1e4])
def test_leak_matches_the_charge_balance(a0):
    # p1 holds (Q_SS + Q_ST) V_S on the summing node, p2 needs (Q_SS + Q_TT + 2 Q_ST) V_S on the joined plates,
    # and both see -(Q_SO + Q_TO) = 352 towards the output
    ci, cs, cpi, cps = ota_char.parasitics(CHARGES, "int1", 7)
    a, _ = leak(a0, ci, cs, cps, cpi)
    assert a == pytest.approx((a0 * 352 + 460) / (a0 * 352 + 864), rel=1e-12)


def test_coupling_to_the_own_top_plate_is_no_parasitic():
    base = ota_char.parasitics(CHARGES, "int1", 7)
    coupled = dict(CHARGES, int1_sum_sum=CHARGES["int1_sum_sum"] + 10, int1_top_top=CHARGES["int1_top_top"] + 10,
                   int1_sum_top=CHARGES["int1_sum_top"] - 10)
    assert ota_char.parasitics(coupled, "int1", 7) == pytest.approx(base)


def test_missing_feedback_is_refused():
    with pytest.raises(bench.BenchError, match="int1"):
        ota_char.parasitics(dict(CHARGES, int1_sum_out=0.0, int1_top_out=0.0), "int1", 7)
