import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_compare  # noqa: E402


def exponential(tau, window=50e-9, points=10001):
    times = np.linspace(0, window, points)
    return times, -0.3 + 0.6 * (1 - np.exp(-times / tau))


def hand_settling(tau):
    """0.2% of the step read against the value 50 ns after the start, for a single exponential."""
    final = -0.3 + 0.6 * (1 - math.exp(-50e-9 / tau))
    band = 0.002 * (final + 0.3)
    # -0.3 + 0.6 (1 - e^(-t/tau)) = final - band
    return -tau * math.log(1 - (final - band + 0.3) / 0.6)


# SETTLING
@pytest.mark.parametrize("tau", [1.0e-9, 1.6e-9])
def test_settling_of_an_exponential(tau):
    times, values = exponential(tau)
    assert model_compare.settling_time(times, values) == pytest.approx(hand_settling(tau), abs=2e-12)


def test_late_undershoot_counts():
    """A ring that starts 2 ns late and undershoots by 0.29% about 11 ns after the start: the last exit
    from the band follows that undershoot, and the trace stays inside the band after it."""
    times = np.linspace(0, 50e-9, 20001)
    zeta, wn = 0.68, 0.953e9
    wd = wn * math.sqrt(1 - zeta ** 2)
    late = np.clip(times - 2e-9, 0, None)
    ring = np.exp(-zeta * wn * late) * (np.cos(wd * late) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * late))
    values = 0.6 * (1 - ring)
    settled = model_compare.settling_time(times, values)
    assert 11.5e-9 < settled < 12.5e-9
    after = values[times > settled]
    assert np.all(np.abs(after - values[-1]) <= 0.002 * 0.6 + 1e-12)


def test_trace_that_ends_before_the_settled_value_fails():
    times, values = exponential(1.0e-9, window=11.5e-9, points=2301)
    with pytest.raises(model_compare.CompareError):
        model_compare.settling_time(times, values)


@pytest.mark.parametrize("times, values", [
    ([0, 1e-9], [0, 1]),
    ([0, 2e-9, 1e-9, 3e-9], [0, 1, 1, 1]),
    ([0, 1e-9, 2e-9, 3e-9], [0.1, 0.1, 0.1, 0.1]),
])
def test_bad_settling_trace_fails(times, values):
    with pytest.raises(model_compare.CompareError):
        model_compare.settling_time(times, values)


def test_difference_either_way():
    assert model_compare.settling_difference_ns(10.2, 10.7) == pytest.approx(0.5)
    assert model_compare.settling_difference_ns(10.7, 10.2) == pytest.approx(0.5)
    with pytest.raises(model_compare.CompareError):
        model_compare.settling_difference_ns(-1.0, 10.0)
    with pytest.raises(model_compare.CompareError):
        model_compare.settling_difference_ns(10.0, 60.0)


# CYCLE BY CYCLE
def test_rms_in_millivolts():
    assert model_compare.rms_mv([0.001, -0.001], [0.0, 0.0]) == pytest.approx(1.0)
    assert model_compare.rms_mv([0.0, 0.0], [0.003, -0.004]) == pytest.approx(math.sqrt(12.5))
    with pytest.raises(model_compare.CompareError):
        model_compare.rms_mv([0.0], [0.0, 0.1])


def test_trace_round_trip(tmp_path):
    path = tmp_path / "trace.txt"
    model_compare.write_trace(path, [0.1, -0.2, 0.05], [0.0, 0.01, -0.02], 0.3, [5, 6, 5])
    table = model_compare.read_table(path, 4)
    assert table.shape == (3, 4)
    assert list(table[:, 3]) == [5, 6, 5]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "0.1 0.2 0.3 4\n0.1 0.2\n", "0.1 0.2 0.3 4\n0.1 x 0.3 4\n"])
def test_bad_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(model_compare.CompareError):
        model_compare.read_table(path, 4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(model_compare.CompareError):
        model_compare.read_table(tmp_path / "none.txt", 4)


# RECORDED TRANSISTOR TRACE
@pytest.fixture(scope="module")
def simulator():
    import subprocess
    subprocess.run(["make", "-s", "model-build"], cwd=ROOT, check=True, capture_output=True)


def quarter_gbw(tmp_path):
    """The same parameters with OTA1's dominant pole, and so its gain-bandwidth, cut by four."""
    lines = []
    for line in (CASES / "model_params_cycle_tt.txt").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name in ("int1_pole1_hz", "int1_hold_pole1_hz"):
            line = f"{name} = {float(value) / 4:.9g}"
        lines.append(line)
    path = tmp_path / "quarter.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


CASES = ROOT / "tests" / "cases"


def test_model_follows_the_transistors_cycle_by_cycle(simulator, tmp_path):
    x1, x2 = model_compare.cycle_differences(CASES / "model_params_cycle_tt.txt", CASES / "cycle_trace_tt.txt", tmp_path)
    assert x1 <= 1.2
    assert x2 <= 1.2


def test_quarter_gbw_misses_the_transistors(simulator, tmp_path):
    x1, _ = model_compare.cycle_differences(quarter_gbw(tmp_path), CASES / "cycle_trace_tt.txt", tmp_path)
    assert x1 > 1.2


def test_quarter_gbw_settles_later(simulator, tmp_path):
    nominal = model_compare.model_settling_ns(CASES / "model_params_cycle_tt.txt", tmp_path)
    slow = model_compare.model_settling_ns(quarter_gbw(tmp_path), tmp_path)
    assert 9 < nominal < 11 < slow
