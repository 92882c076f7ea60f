import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import integrator_bench as bench  # noqa: E402
import ota_offset  # noqa: E402


def raw(path, names, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


NAMES = ["time", "v(xint1.sump)", "v(xint1.sumn)", "v(x1p)"]


# ARITHMETIC
def test_review_case_of_8_mv():
    worst, percent = ota_offset.summary([0.008], cs=350e-15, cps=70e-15)
    assert worst == pytest.approx(9.6)
    assert percent == pytest.approx(1.6)


def test_worst_is_the_largest_magnitude_in_either_order():
    for offsets in ([-0.005, 0.003], [0.003, -0.005]):
        worst, percent = ota_offset.summary(offsets, cs=100e-15, cps=0)
        assert worst == pytest.approx(5.0)
        assert percent == pytest.approx(5.0 / 6)


def test_referral_factor_and_full_scale_amplitude():
    assert ota_offset.referred([0.01], cs=100e-15, cps=50e-15) == [pytest.approx(0.015)]
    assert ota_offset.referred([-0.01], cs=100e-15, cps=50e-15) == [pytest.approx(-0.015)]
    # 6 mV is 1% of the 0.6 V amplitude, not 0.5% of the 1.2 V span
    assert ota_offset.summary([0.006], cs=1.0, cps=0)[1] == pytest.approx(1.0)


def test_no_offsets_or_bad_capacitors_fail():
    with pytest.raises(bench.BenchError):
        ota_offset.summary([], cs=1.0, cps=0)
    with pytest.raises(bench.BenchError):
        ota_offset.referred([0.001], cs=0, cps=0)


# SIMULATOR OUTPUT
def test_offset_from_summing_nodes(tmp_path):
    path = raw(tmp_path / "hold.raw", NAMES, [[1e-9, 0.300, 0.302, 0.9], [3e-9, 0.300, 0.306, 0.9]])
    names, rows = bench.read_raw(path)
    assert ota_offset.summing_offset(names, rows, 2e-9) == pytest.approx(0.004)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_raw(tmp_path / "absent.raw")


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "hold.raw"
    path.write_text("Title: test\nNo. Variables: 4\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t1e-9\n\t0.3\n")
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


def test_raw_with_a_word_for_a_number_fails(tmp_path):
    path = raw(tmp_path / "hold.raw", NAMES, [[1e-9, 0.3, 0.3, 0.9], [2e-9, 0.3, 0.3, 0.9]])
    path.write_text(path.read_text().replace("3.000000000000000e-01", "nan-ish", 1))
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


def test_truncated_raw_fails(tmp_path):
    path = raw(tmp_path / "hold.raw", NAMES, [[1e-9, 0.3, 0.3, 0.9], [2e-9, 0.3, 0.3, 0.9]])
    path.write_text(path.read_text().rsplit("\t", 2)[0])
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


def test_raw_without_the_summing_nodes_fails(tmp_path):
    path = raw(tmp_path / "hold.raw", ["time", "v(x1p)"], [[1e-9, 0.9], [3e-9, 0.9]])
    names, rows = bench.read_raw(path)
    with pytest.raises(bench.BenchError):
        ota_offset.summing_offset(names, rows, 2e-9)


def test_time_outside_the_run_fails(tmp_path):
    path = raw(tmp_path / "hold.raw", NAMES, [[1e-9, 0.3, 0.3, 0.9], [3e-9, 0.3, 0.3, 0.9]])
    names, rows = bench.read_raw(path)
    with pytest.raises(bench.BenchError):
        ota_offset.summing_offset(names, rows, 5e-9)


# MISMATCH HEADER
def test_header_draws_mismatch_with_its_seed():
    text = ota_offset.mismatch_header(".param MC_MM_SWITCH=0\n.include x\n.option seed=1 reltol=1e-4\n", 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7 reltol=1e-4" in text


def test_header_without_the_switch_fails():
    with pytest.raises(bench.BenchError):
        ota_offset.mismatch_header(".include x\n.option seed=1\n", 3)


# IMPORTED BY OTHER BENCHES
def test_worst_keeps_its_sign():
    assert ota_offset.worst_signed([0.002, -0.005, 0.004]) == pytest.approx(-0.005)
    assert ota_offset.worst_signed([-0.002, 0.003]) == pytest.approx(0.003)
    with pytest.raises(bench.BenchError):
        ota_offset.worst_signed([])


def test_seeded_offsets_are_referred_and_signed(monkeypatch, tmp_path):
    raw_offsets = [0.001 * (seed if seed % 2 else -seed) for seed in ota_offset.SEEDS]
    monkeypatch.setattr(ota_offset, "measure", lambda folder, header, workers=4: (raw_offsets, 100e-15, 10e-15))
    values, worst = ota_offset.seeded_offsets(tmp_path, header="* corner\n")
    assert sorted(values) == list(ota_offset.SEEDS)
    assert values[3] == pytest.approx(0.0033)
    assert values[4] == pytest.approx(-0.0044)
    assert worst == pytest.approx(-0.011)


def test_seeded_offsets_pass_a_failed_run_on(monkeypatch, tmp_path):
    def failing(folder, header, workers=4):
        raise bench.BenchError("ngspice failed on hold")
    monkeypatch.setattr(ota_offset, "measure", failing)
    with pytest.raises(bench.BenchError):
        ota_offset.seeded_offsets(tmp_path, header="* corner\n")
