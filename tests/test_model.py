import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_params_typical.txt"
UNIT = ROOT / "build" / "model" / "unit"


@pytest.fixture(scope="module")
def simulator():
    subprocess.run(["make", "-s", "model-build"], cwd=ROOT, check=True, capture_output=True)
    return model.binary()


@pytest.fixture(scope="module")
def unit_log():
    UNIT.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wall", "-Wno-BLKSEQ", "-Wno-DECLFILENAME",
         "-Wno-UNUSEDSIGNAL", "-Wno-UNUSEDPARAM", "--top-module", "tb_flats_model_unit", "-Mdir", str(UNIT),
         "-o", "unit", str(ROOT / "model" / "flats_model_pkg.sv"), str(ROOT / "tests" / "model" / "tb_flats_model_unit.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run([str(UNIT / "unit")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


# SETTLING
@pytest.mark.parametrize("case", [
    "Cs = 0 keeps the state",
    "Cpi = 0 gives the leak formula",
    "leak a alone",
    "Cpi on the virtual ground",
    "two poles settle to the same charge",
    "two poles against a fine Euler run",
    "infinite GBW settles exactly",
    "slewing all through p2d",
    "slewing, then settled",
    "slewing down",
    "p1 keeps the charge",
    "load joins empty",
    "p1 settling against the hand calculation",
])
def test_settling_case(unit_log, case):
    lines = [line for line in unit_log.splitlines() if line[5:].startswith(case + ":")]
    assert len(lines) == 1, unit_log
    assert lines[0].startswith("ok"), lines[0]


def test_unit_bench_counts_no_failure(unit_log):
    assert "failures = 0" in unit_log.splitlines()


# PARAMETER FILE
def write_variant(tmp_path, replace=None, drop=None, add=None):
    lines = TYPICAL.read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if replace:
        name, text = replace
        lines = [f"{name} = {text}" if line.startswith(name + " ") else line for line in lines]
    if add:
        lines.append(add)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_typical_file_runs(simulator, tmp_path):
    record = model.simulate(TYPICAL, tmp_path / "dc.txt", samples=128, warmup=16, dc="0.5", noise=0)
    codes = [int(line) for line in record.read_text().splitlines() if not line.startswith("#")]
    assert len(codes) == 128
    assert abs((2 * sum(codes) / 128 - 7) / 7 - 0.5) < 0.02


@pytest.mark.parametrize("variant", [
    {"drop": "int1_a0"},
    {"drop": "dac_n_6"},
    {"replace": ("int2_gbw_hz", "fast")},
    {"replace": ("c1", "2.1 extra")},
    {"replace": ("int1_rs_ohm", "0")},
    {"drop": "int1_hold_pole2_hz"},
    {"replace": ("int2_pole2_hz", "1e3")},
    {"replace": ("int1_join_f", "2e-12")},
    {"drop": "vref_v"},
    {"replace": ("phase_p2_fall_s", "2e-9")},
    {"replace": ("track_vin_v_4", "0.3")},
    {"add": "int1_a0 = 50"},
    {"add": "int3_a0 = 50"},
    {"add": "a line of text"},
])
def test_bad_parameter_file_is_refused(simulator, tmp_path, variant):
    path = write_variant(tmp_path, **variant)
    with pytest.raises(model.ModelError):
        model.simulate(path, tmp_path / "dc.txt", samples=16, warmup=4, dc="0", noise=0)


def test_missing_parameter_file_is_refused(simulator, tmp_path):
    with pytest.raises(model.ModelError):
        model.simulate(tmp_path / "none.txt", tmp_path / "dc.txt", samples=16, warmup=4, dc="0", noise=0)


# BENCH
def test_noise_seed_follows_the_sample():
    assert model.seed_of({"SIGNOFF_SEED": "3"}) == 3
    assert model.seed_of({}) == 1
    with pytest.raises(model.ModelError):
        model.seed_of({"SIGNOFF_SEED": "three"})
