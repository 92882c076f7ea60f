import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dwa_directed.txt"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    directory = tmp_path_factory.mktemp("dwa")
    subprocess.run(
        ["make", "-s", "-j2", "-f", str(ROOT / "mk" / "dwa.mk"), f"DWA_BUILD={directory}", "dwa-sim", "dwa-cosim"],
        cwd=ROOT, check=True, capture_output=True, text=True,
    )
    return directory


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1, output[-2000:]
    return int(values[0])


def icarus(build, bench, *plusargs):
    result = subprocess.run(["vvp", "-n", str(build / "icarus" / f"{bench}.vvp"), *plusargs],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.stdout


def verilator(build, bench, *plusargs):
    result = subprocess.run([str(build / "verilator" / bench / "bench"), *plusargs],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.stdout


# TESTBENCHES
@pytest.mark.parametrize("simulate", [icarus, verilator])
def test_self_checking_bench_passes(build, simulate):
    output = simulate(build, "tb_flats_dwa", f"+cases={CASES}")
    assert figure(output, "failures") == 0


def test_reset_leaves_no_unknown_output(build):
    assert figure(icarus(build, "tb_flats_dwa_reset"), "unknown_outputs") == 0


@pytest.mark.parametrize("simulate", [icarus, verilator])
def test_invalid_pointer_and_edge_aligned_controls_recover(build, simulate):
    output = simulate(build, "tb_flats_dwa_recovery")
    assert "invalid pointer states 242" in output
    assert figure(output, "failures") == 0


def test_wrong_expectation_in_a_case_is_caught(build, tmp_path):
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(CASES.read_text().replace("1 1 0000111 1100001 5", "1 1 0000111 0000111 5"))
    assert figure(icarus(build, "tb_flats_dwa", f"+cases={wrong}"), "failures") >= 1


def test_garbled_or_missing_cases_fail(build, tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 1 00001x1 0000011\n")
    assert figure(icarus(build, "tb_flats_dwa", f"+cases={garbled}"), "failures") >= 1
    assert figure(icarus(build, "tb_flats_dwa", f"+cases={tmp_path / 'absent.txt'}"), "failures") >= 1


def test_bench_script_fails_without_results(tmp_path):
    result = subprocess.run(["bash", str(ROOT / "benches" / "dwa_bench.sh"), str(ROOT), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# CO-SIMULATION
def routed(name, corner="tt_025C_1v80"):
    text = (ROOT / "spice" / "flats_dwa_bridges.spice").read_text()
    values = re.findall(rf"^\.param {name}_{corner} = ([\d.]+)n$", text, re.MULTILINE)
    assert len(values) == 1, name
    return float(values[0])


def test_cosim_deck_shows_rotation_reset_and_delays(build):
    deck = (ROOT / "benches" / "dwa_cosim_demo.sp").read_text()
    deck = deck.replace("$ROOT/build/dwa", str(build)).replace("$ROOT", str(ROOT))
    deck = deck.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (build / "demo.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "demo.sp"], cwd=build, capture_output=True, text=True, timeout=600)
    assert figure(result.stdout, "cosim_mismatches") == 0
    delays = dict(re.findall(r"^(sel_delay_ns|d_delay_ns|rst_sync_delay_ns) = ([\d.]+)$", result.stdout, re.MULTILINE))

    # logic delay plus half an output edge, and the clock bridge ahead of it for the registers
    logic, clock = routed("dwa_logic_delay"), routed("dwa_bridge_clock_delay")
    assert float(delays["sel_delay_ns"]) == pytest.approx(logic + routed("dwa_bridge_select_rise") / 2, abs=0.02)
    assert float(delays["d_delay_ns"]) == pytest.approx(clock + logic + routed("dwa_bridge_register_rise") / 2, abs=0.04)
    assert float(delays["rst_sync_delay_ns"]) == pytest.approx(clock + logic + routed("dwa_bridge_reset_rise") / 2,
                                                               abs=0.04)
