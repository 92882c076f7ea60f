#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import integrator_bench as bench  # noqa: E402
import model  # noqa: E402
import model_blocks  # noqa: E402
import ota_offset  # noqa: E402

ROOT = bench.ROOT
DECK = ROOT / "benches" / "dc.sp"
FIGURES = ("mean_code", "x_out", "err_pct", "power_mw", "vdda_mw", "dac_mismatch_cycles")


def subcircuits(text):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))


def whole_deck(deck, header, netlist, xin):
    """The plain dc deck made runnable from any folder.

    Levels above the leaf cells are pasted in with $ROOT filled in, since d_cosim needs an absolute path.
    A level that the netlist already holds (a drawn block) is left out, as signoff does for plain decks."""
    given = subcircuits(Path(netlist).read_text())
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise bench.BenchError(f"{deck.name} has no title line")
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    if not re.search(r"(?im)^\.param\s+xin\s*=", Path(header).read_text()):
        body.append(f".param xin={xin}")
    for line in lines[1:]:
        included = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.I)
        sourced = re.fullmatch(r"(\s*)source\s+(\S+)\s*", line)
        if included:
            path = ROOT / included.group(1)
            if not path.exists():
                raise bench.BenchError(f"{deck.name} includes {included.group(1)}, which is missing")
            text = path.read_text()
            if subcircuits(text) and subcircuits(text) <= given:
                continue
            body.append(text.replace("$ROOT", str(ROOT)))
        elif sourced:
            path = ROOT / sourced.group(2)
            if not path.exists():
                raise bench.BenchError(f"{deck.name} sources {sourced.group(2)}, which is missing")
            body.append(f"{sourced.group(1)}source {path}")
        else:
            body.append(line)
    return "\n".join(body) + "\n"


def figures(log):
    """The deck's printed figures; a missing or repeated one is an error."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", log):
        if name in FIGURES:
            if name in found:
                raise bench.BenchError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise bench.BenchError(f"{name} = {value} is no number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise bench.BenchError(f"the dc deck printed no {', '.join(missing)}")
    return found


def with_offset(error_pct, worst_offset_pct):
    """DC error with OTA1's worst seeded offset added in the unfavourable direction."""
    if error_pct < 0 or worst_offset_pct < 0:
        raise bench.BenchError("an error or offset magnitude can't be negative")
    return error_pct + worst_offset_pct


def model_difference(transistor_code, model_code):
    """Difference of two mean output codes in per cent of FS, a code step being 2/7 of FS."""
    for code in (transistor_code, model_code):
        if not 0.0 <= code <= 7.0:
            raise bench.BenchError(f"a mean code of {code} lies outside 0 to 7")
    return abs(model_code - transistor_code) * 2 / 7 * 100


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        xin = float(os.environ["SIGNOFF_XIN"])
        deck = whole_deck(DECK, header, netlist, xin)
        found = figures(bench.run(deck, "modulator", folder))
        (folder / "offset").mkdir(exist_ok=True)
        offsets, worst = ota_offset.seeded_offsets(folder / "offset", header.read_text(), workers=1)
        worst_pct = 100 * abs(worst) / ota_offset.FULL_SCALE
        total = with_offset(found["err_pct"], worst_pct)

        # MODEL AT THE SAME POINT
        # its own block runs at this corner, no mismatch and no noise, as the transistor run
        (folder / "model").mkdir(exist_ok=True)
        params = folder / "model" / "model_params.txt"
        model_blocks.write_params(params, model_blocks.characterise(folder / "model", header, netlist))
        model_code = model.dc_mean_code(folder / "model", params, xin)
        difference = model_difference(found["mean_code"], model_code)
    except (bench.BenchError, model.ModelError, KeyError, ValueError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        if name != "err_pct":
            print(f"{name} = {found[name]:.6g}")
    for seed, offset in offsets.items():
        print(f"ota1_offset_seed{seed}_mv = {offset * 1e3:.4g}")
    print(f"err_no_mismatch_pct = {found['err_pct']:.4g}")
    print(f"ota1_offset_pct = {worst_pct:.4g}")
    print(f"err_pct = {total:.4g}")
    print(f"model_mean_code = {model_code:.6g}")
    print(f"model_diff_pct = {difference:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
