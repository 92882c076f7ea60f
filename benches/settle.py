#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise  # noqa: E402
import integrator_bench as bench  # noqa: E402
import model  # noqa: E402
import model_compare  # noqa: E402
import modulator  # noqa: E402

DECK = bench.ROOT / "benches" / "settle.sp"


def main():
    try:
        found = modulator.environment(("dir", "header", "netlist"))
        folder, header, netlist = Path(found["dir"]), Path(found["header"]), Path(found["netlist"])
        log = bench.run(modulator.whole_deck(DECK, header, netlist, {}, []), "settle", folder)
        figures = modulator.printed(log, ("step_v", "t_settle_ns"))

        # MODEL OF THE SAME STEP
        # int1's block runs at this corner and sample, then the step from the model alone
        (folder / "model").mkdir(exist_ok=True)
        params = folder / "model" / "model_params.txt"
        characterise.write_params(params, characterise.characterise(folder / "model", header, netlist,
                                                                    parts=characterise.INT1_PARTS))
        model_ns = model_compare.model_settling_ns(params, folder / "model")
        difference = model_compare.settling_difference_ns(figures["t_settle_ns"], model_ns)
    except (bench.BenchError, model.ModelError, model_compare.CompareError, characterise.CharacteriseError,
            OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    modulator.report({**figures, "model_t_settle_ns": model_ns, "model_diff_ns": difference})
    return 0


if __name__ == "__main__":
    sys.exit(main())
