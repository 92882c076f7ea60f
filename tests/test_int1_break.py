import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import integrator_bench as bench  # noqa: E402

FLAT = (ROOT / "tests" / "cases" / "int1_flat.spice").read_text()


def devices(text):
    """Name to node list of each device line, continuation lines joined."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            positional = [word for word in words if "=" not in word]
            found[words[0]] = positional[1:-1]
    return found


def sources(text):
    return re.findall(r"(?m)^([vi]z[pnc]) (\S+) (\S+)", text)


# FLAT BREAK
def test_input_fingers_move_to_the_break():
    opened = devices(bench.opened_flat(FLAT))
    assert opened["X0"] == ["xota_tail", "brk_p", "ota_dp", "xota_tail"]
    assert opened["X1"] == ["ota_dp", "brk_p", "xota_tail", "xota_tail"]
    assert opened["X2"][1] == "brk_n"
    assert opened["X3"] == ["ota_dn", "brk_n", "xota_tail", "xota_tail"]


def test_vcmfb_gates_move_to_the_cm_break():
    opened = devices(bench.opened_flat(FLAT))
    assert opened["X5"] == ["outp", "brk_cm", "vdda", "vdda"]
    assert opened["X6"] == ["vdda", "brk_cm", "outn", "vdda"]


def test_other_devices_and_wires_stay():
    before, after = devices(FLAT), devices(bench.opened_flat(FLAT))
    for name in ("X4", "X7", "X8", "X9", "X10", "X11", "X12", "X13", "X14", "X15"):
        assert after[name] == before[name]
    opened = bench.opened_flat(FLAT)
    for wire in ("Cw0 sumn sump", "Cw1 sump topp", "Cw3 outp vcmfb", "Cw4 sump vssa"):
        assert wire in opened


def test_sources_of_the_break_go_inside_the_subcircuit():
    opened = bench.opened_flat(FLAT)
    assert sources(opened) == [("vzp", "brk_p", "sump"), ("vzn", "brk_n", "sumn"), ("izp", "0", "brk_p"),
                               ("izn", "0", "brk_n"), ("vzc", "brk_cm", "vcmfb"), ("izc", "0", "brk_cm")]
    assert opened.rstrip().endswith(".ends flats_int1")
    assert opened.index("vzp ") < opened.index(".ends")


def test_same_sources_as_the_schematic_break():
    schematic = bench.with_break(ROOT / "spice" / "flats_int1.spice")
    assert [name for name, _, _ in sources(schematic)] == [name for name, _, _ in sources(bench.opened_flat(FLAT))]


# REFUSALS
def test_no_input_fingers_is_refused():
    renamed = re.sub(r"\bsum([pn])\b", r"vg\1", FLAT)
    with pytest.raises(bench.BenchError, match="gate on sump"):
        bench.opened_flat(renamed)


def test_unequal_sides_are_refused():
    one_short = re.sub(r"(?m)^X2 .*\n", "", FLAT)
    with pytest.raises(bench.BenchError, match="2 input fingers on sump and 1 on sumn"):
        bench.opened_flat(one_short)


def test_nmos_gated_by_the_summing_node_is_refused():
    nmos = FLAT.replace(".ends", "X16 vcmi sump vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    with pytest.raises(bench.BenchError, match="X16 .* not a PMOS input finger"):
        bench.opened_flat(nmos)


def test_pmos_off_the_tail_is_refused():
    stray = FLAT.replace(".ends", "X16 outp sumn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                                   "X17 outn sump vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends")
    with pytest.raises(bench.BenchError, match="tails"):
        bench.opened_flat(stray)
    floating = FLAT.replace(".ends", "X16 outp sump ota_dp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends")
    with pytest.raises(bench.BenchError, match="X16 .* not a PMOS input finger"):
        bench.opened_flat(floating)


def test_no_vcmfb_gate_is_refused():
    without = re.sub(r"(?m)^X[56] .*\n", "", FLAT)
    with pytest.raises(bench.BenchError, match="gate on vcmfb"):
        bench.opened_flat(without)


def test_hierarchical_instance_on_the_summing_node_is_refused():
    nested = FLAT.replace(".ends", "X16 sump sumn outp outn vcmfb vbp vdda vssa a b flats_ota_core\n.ends")
    with pytest.raises(bench.BenchError, match="not flat"):
        bench.opened_flat(nested)


# NETLIST
def test_netlist_without_int1_takes_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench stab\n.subckt flats_bias ibias vdda vssa\n.ends flats_bias\n")
    parts = bench.cells(netlist)
    assert parts[0] == f'.include "{netlist}"'
    assert re.search(r"(?m)^xota brk_p brk_n outp outn brk_cm .*flats_ota_core", parts[1])
    assert ".subckt flats_int2" in parts[2]
    assert all("extracted" not in part for part in parts)


def test_netlist_with_the_extracted_int1_is_opened_in_place(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench stab\n" + FLAT + "\n.subckt flats_bias ibias vdda vssa\n.ends flats_bias\n")
    parts = bench.cells(netlist)
    assert len(parts) == 2
    assert parts[0].count(".subckt flats_int1") == 1
    assert "X0 xota_tail brk_p ota_dp xota_tail" in parts[0]
    assert ".subckt flats_bias" in parts[0]
    assert ".subckt flats_int2" in parts[1]


def test_extracted_int1_in_an_included_file_is_found(tmp_path):
    (tmp_path / "int1.spice").write_text(FLAT)
    netlist = tmp_path / "cells.spice"
    netlist.write_text('* The cells of bench stab\n.include "int1.spice"\n')
    parts = bench.cells(netlist)
    assert "X3 ota_dn brk_n xota_tail xota_tail" in parts[0]
    assert ".include" not in parts[0]


def test_schematic_int1_in_the_netlist_is_opened_at_its_ota(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice" / "flats_int1.spice").read_text() + (ROOT / "spice" / "flats_ota.spice").read_text())
    parts = bench.cells(netlist)
    assert re.search(r"(?m)^xota brk_p brk_n ", parts[0])
    assert re.search(r"(?m)^xcore inp inn outp outn vcmfb ", parts[0])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.cells(tmp_path / "cells.spice")
