import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import integrator_bench as bench  # noqa: E402

FREQUENCIES = [1e5 * 10 ** (k / 40) for k in range(0, 241)]


def two_pole(gain, first, second, sign=1):
    return [(f, sign * gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) for f in FREQUENCIES]


def expected_margin(gain, first, second):
    low, high = FREQUENCIES[0], FREQUENCIES[-1]
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / abs((1 + 1j * middle / first) * (1 + 1j * middle / second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


def test_two_pole_loop_gives_its_margin():
    frequency, degrees, dc = bench.margin(two_pole(1000, 1e6, 400e6))
    want, crossover = expected_margin(1000, 1e6, 400e6)
    assert degrees == pytest.approx(want, abs=0.5)
    assert frequency == pytest.approx(crossover, rel=0.03)
    assert dc == pytest.approx(1000, rel=0.01)


def test_twice_the_gain_has_less_margin():
    _, base, _ = bench.margin(two_pole(1000, 1e6, 400e6))
    _, doubled, _ = bench.margin(two_pole(2000, 1e6, 400e6))
    want, _ = expected_margin(2000, 1e6, 400e6)
    assert doubled == pytest.approx(want, abs=0.5)
    assert base - doubled > 5


def test_regenerative_loop_has_no_margin():
    _, degrees, _ = bench.margin(two_pole(1000, 1e6, 400e6, sign=-1))
    assert degrees == -180


def test_garbled_phase_is_refused():
    garbled = [(f, gain * cmath.exp(1j * math.pi / 2)) for f, gain in two_pole(1000, 1e6, 400e6)]
    with pytest.raises(bench.BenchError):
        bench.margin(garbled)


def test_loop_without_crossover_is_refused():
    with pytest.raises(bench.BenchError):
        bench.margin(two_pole(0.5, 1e6, 400e6))
    with pytest.raises(bench.BenchError):
        bench.margin([(f, 1e6 + 0j) for f in FREQUENCIES])
