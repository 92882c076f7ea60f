import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "leak.py"
sys.path.insert(0, str(TOOL.parent))

import leak  # noqa: E402

STAGE_1 = {"a0": 20.0, "ci_ff": 350.0, "cs_ff": 350.0, "cps_ff": 0.0, "cpi_ff": 70.0}
STAGE_2 = {"a0": 10.0, "ci_ff": 150.0, "cs_ff": 150.0, "cps_ff": 15.0, "cpi_ff": 15.0}


def run(path):
    return subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)


def figures_of(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def write_figures(path, corners, design_corner="tt"):
    lines = [f'design_corner = "{design_corner}"']
    for corner, stages in corners:
        for stage, values in zip(("int1", "int2"), stages):
            lines.append(f"[corner.{corner}.{stage}]")
            lines += [f"{name} = {value}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# EQUATIONS
def test_nothing_switched_gives_no_leak():
    a, b = leak.integrator(a0=20, ci=350, cs=0, cps=0, cpi=70)
    assert a == 1
    assert b == 0


@pytest.mark.parametrize("a0, ci, cs, cps", [(20, 350, 350, 70), (30, 150, 150, 30), (8, 350, 120, 5)])
def test_no_virtual_ground_parasitic_gives_the_specification_leak(a0, ci, cs, cps):
    a, _ = leak.integrator(a0, ci, cs, cps, cpi=0)
    assert a == pytest.approx((a0 + 1) * ci / ((a0 + 1) * ci + cs + cps), rel=1e-12)


def test_hand_worked_first_integrator():
    # D = 21 * 350 + 350 + 0 + 70 = 7770, so 1 - a = 350 / 7770 = 5/111 and b = 7000 / 7770 = 100/111
    a, b = leak.integrator(**{"a0": 20, "ci": 350, "cs": 350, "cps": 0, "cpi": 70})
    assert 1 - a == pytest.approx(5 / 111, rel=1e-12)
    assert 1 - a == pytest.approx(0.045, abs=1e-3)
    assert b == pytest.approx(100 / 111, rel=1e-12)


def test_hand_worked_gain_above_one():
    # D = 11 * 100 + 200 = 1300, so a = 11/13 and b = 2000 / 1300 = 20/13
    assert leak.integrator(a0=10, ci=100, cs=200, cps=0, cpi=0) == pytest.approx((11 / 13, 20 / 13), rel=1e-12)


def test_ideal_integrators_give_the_ideal_loop():
    a, b = leak.integrator(a0=1e12, ci=350, cs=350, cps=0, cpi=0)
    assert leak.feedforward(a, b, a, b) == pytest.approx((2.0, 1.0), rel=1e-9)


def test_hand_worked_coefficients_tell_the_stages_apart():
    # a1 = 106/111, b1 = 100/111; int2: D = 11 * 150 + 150 + 15 + 15 = 1830, a2 = 111/122, b2 = 50/61
    # c1 = 1.06 + 12321/12200 = 2.069918, c2 = (12321 * 6771) / (14884 * 5000) = 1.121009
    a1, b1 = Fraction(106, 111), Fraction(100, 111)
    a2, b2 = Fraction(111, 122), Fraction(50, 61)
    c1, c2 = (a1 + a2) / b1, a2**2 / (b1 * b2)
    assert leak.integrator(10, 150, 150, 15, 15) == pytest.approx((float(a2), float(b2)), rel=1e-12)
    assert leak.feedforward(float(a1), float(b1), float(a2), float(b2)) == pytest.approx(
        (float(c1), float(c2)), rel=1e-12
    )
    assert float(c1) == pytest.approx(2.069918, abs=1e-6)
    assert float(c2) == pytest.approx(1.121009, abs=1e-6)


# COMMAND
def test_example_prints_the_summer_ratio():
    result = run(ROOT / "tests" / "cases" / "leak_example.toml")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["summer_c0"] == 1
    assert figures["summer_c1"] == pytest.approx(2.06992, abs=1e-5)
    assert figures["summer_c2"] == pytest.approx(1.121009, abs=1e-5)
    assert figures["leak1_tt"] == pytest.approx(5 / 111, rel=1e-5)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_leak_in_either_order(tmp_path, order):
    leakier = dict(STAGE_1, a0=12.0)
    stages = {"tt": (STAGE_1, STAGE_2), "ss_cold": (leakier, STAGE_2)}
    path = write_figures(tmp_path / "figures.toml", [(corner, stages[corner]) for corner in order])
    result = run(path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    a, _ = leak.integrator(12, 350, 350, 0, 70)
    assert figures["leak1_worst"] == pytest.approx(1 - a, rel=1e-5)
    assert figures["leak1_worst"] > figures["leak1_tt"]
    assert figures["c1"] == pytest.approx(2.06992, abs=1e-5)


@pytest.mark.parametrize(
    "text, message",
    [
        ("design_corner = \"tt\"\n[corner.tt.int1]\na0 = 20\n", "int1 and int2"),
        ("design_corner = \"tt\"\n[corner.tt.int1\na0 = 20\n", "figures.toml"),
        ("design_corner = \"ff\"\n[corner.tt.int1]\na0 = 1\n[corner.tt.int2]\na0 = 1\n", "design_corner"),
        ("", "no [corner.NAME] tables"),
    ],
)
def test_garbled_figures_are_refused(tmp_path, text, message):
    path = tmp_path / "figures.toml"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize(
    "name, value, message",
    [("a0", '"high"', "not a number"), ("cs_ff", "-350.0", "negative"), ("ci_ff", "0.0", "above zero"),
     ("cpi_ff", "nan", "not a number"), ("cpi_ff", "true", "not a number")],
)
def test_bad_values_are_refused(tmp_path, name, value, message):
    path = write_figures(tmp_path / "figures.toml", [("tt", (STAGE_1, STAGE_2))])
    path.write_text(path.read_text().replace(f"{name} = {STAGE_1[name]}", f"{name} = {value}", 1))
    result = run(path)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_figure_is_refused(tmp_path):
    partial = {name: value for name, value in STAGE_1.items() if name != "cpi_ff"}
    result = run(write_figures(tmp_path / "figures.toml", [("tt", (partial, STAGE_2))]))
    assert result.returncode != 0
    assert "cpi_ff" in result.stderr


def test_missing_file_is_refused(tmp_path):
    result = run(tmp_path / "absent.toml")
    assert result.returncode != 0
    assert "absent.toml" in result.stderr


def test_no_switched_capacitor_at_the_design_corner_is_refused(tmp_path):
    result = run(write_figures(tmp_path / "figures.toml", [("tt", (dict(STAGE_1, cs_ff=0.0), STAGE_2))]))
    assert result.returncode != 0
    assert "cs_ff = 0" in result.stderr
