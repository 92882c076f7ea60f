import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import integrator_bench as bench  # noqa: E402
import modulator  # noqa: E402

NAMES = ["time", "v(xmod.x1p)", "v(xmod.x1n)", "v(d0)", "v(d1)", "v(d2)", "v(level_vddd)"]


def write_waves(path, rows, names=NAMES):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_rows():
    """x1p rising 1 V a microsecond against a flat x1n, and D counting one a cycle from 0."""
    rows = []
    for time in np.arange(0, 300e-9, 0.1e-9):
        code = int((time - 25.4e-9) // 25e-9) % 8 if time > 25.4e-9 else 0
        bits = [1.8 * ((code >> bit) & 1) for bit in range(3)]
        rows.append([time, 0.9 + 1e6 * time, 0.9, *bits, 1.8])
    return rows


# WAVE FILE
def test_columns_are_read_by_name(tmp_path):
    waves = modulator.read_waves(write_waves(tmp_path / "waves.txt", ramp_rows()))
    assert set(waves) == set(NAMES)
    assert waves["v(xmod.x1n)"][5] == pytest.approx(0.9)


def test_a_missing_or_short_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="not written"):
        modulator.read_waves(tmp_path / "none.txt")
    with pytest.raises(bench.BenchError):
        modulator.read_waves(write_waves(tmp_path / "short.txt", ramp_rows()[:1]))


def test_a_garbled_file_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt", ramp_rows())
    path.write_text(path.read_text().replace("1.800000000e+00", "1.8e+00x", 1))
    with pytest.raises(bench.BenchError):
        modulator.read_waves(path)
    with pytest.raises(bench.BenchError):
        modulator.read_waves(write_waves(tmp_path / "names.txt", ramp_rows(), NAMES[:-1]))


def test_time_running_backwards_fails(tmp_path):
    rows = ramp_rows()
    rows[10], rows[11] = rows[11], rows[10]
    with pytest.raises(bench.BenchError, match="forward"):
        modulator.read_waves(write_waves(tmp_path / "waves.txt", rows))


# ONCE A CYCLE
def test_states_are_taken_after_each_clock_edge(tmp_path):
    waves = modulator.read_waves(write_waves(tmp_path / "waves.txt", ramp_rows()))
    states = modulator.states_at(waves, [2, 4], modulator.X1)
    assert states == pytest.approx([1e6 * (1.3e-9 + 50e-9), 1e6 * (1.3e-9 + 100e-9)], abs=1e-6)
    with pytest.raises(bench.BenchError, match="outside"):
        modulator.states_at(waves, [20], modulator.X1)


def test_codes_keep_their_bit_order(tmp_path):
    waves = modulator.read_waves(write_waves(tmp_path / "waves.txt", ramp_rows()))
    assert modulator.codes_at(waves, range(8)) == [0, 1, 2, 3, 4, 5, 6, 7]
    assert modulator.codes_at(waves, [5, 2]) == [5, 2]


# PRINTED FIGURES
def test_printed_figures_are_read_once():
    log = "a = 1.5\nb = 2\n"
    assert modulator.printed(log, ("a", "b")) == {"a": 1.5, "b": 2.0}
    with pytest.raises(bench.BenchError, match="twice"):
        modulator.printed(log + "a = 3\n", ("a",))
    with pytest.raises(bench.BenchError, match="no c"):
        modulator.printed(log, ("a", "c"))
    with pytest.raises(bench.BenchError, match="no number"):
        modulator.printed("a = 1.5.1\n", ("a",))


# BRIDGE DELAYS OF THE CORNER
def test_each_corner_gets_its_own_routed_delays():
    typical = modulator.bridge_lines("tt", 1.8, 27)
    cold = modulator.bridge_lines("ss", 1.62, -40)
    assert typical != cold
    assert len(typical) == len(cold) == 1 + len(modulator.bridge_delays.BRIDGE_PARAMETERS)
    assert all("{" not in line for line in typical + cold)


def test_bridge_values_are_copied_from_the_include(tmp_path):
    include = tmp_path / "bridges.spice"
    names = modulator.bridge_delays.BRIDGE_PARAMETERS
    include.write_text("".join(f".param {name}_ss_100C_1v60 = {k + 1}.5n\n" for k, name in enumerate(names)))
    lines = modulator.bridge_lines("ss", 1.62, 125, include)
    assert lines[1] == f".param {names[0]} = 1.5n"
    assert lines[-1] == f".param {names[-1]} = {len(names)}.5n"


def test_a_missing_or_doubled_bridge_value_fails(tmp_path):
    include = tmp_path / "bridges.spice"
    names = modulator.bridge_delays.BRIDGE_PARAMETERS
    include.write_text("".join(f".param {name}_tt_025C_1v80 = 1n\n" for name in names[1:]))
    with pytest.raises(bench.BenchError, match=names[0]):
        modulator.bridge_lines("tt", 1.8, 27, include)
    include.write_text("".join(f".param {name}_tt_025C_1v80 = 1n\n" for name in names + names[:1]))
    with pytest.raises(bench.BenchError, match="2 times"):
        modulator.bridge_lines("tt", 1.8, 27, include)
    with pytest.raises(bench.BenchError, match="missing"):
        modulator.bridge_lines("tt", 1.8, 27, tmp_path / "none.spice")


def test_an_unknown_process_fails():
    with pytest.raises(bench.BenchError, match="Liberty"):
        modulator.bridge_lines("nokit", 1.8, 27)
