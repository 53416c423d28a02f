#!/usr/bin/env python3
"""power: supply power at G = 8, phase generator and test controller included.

The figure is the sum of two transients at the corner that signoff gives:

- benches/power_modulator.sp: the whole modulator on its board at G = 8 and 0.25 of its full scale,
  supply power averaged over 64 cycles after 64;
- benches/power_logic.sp: the test controller's kit-cell netlist, held in reset and clocked from the
  board's clock, with dout toggling at every cycle, averaged over 8 cycles.

The two share nothing but the supply, the clock and dout. The clock and dout are driven, so their
edges are the same in both runs, and both supplies are ideal sources whose current is read. Running
the controller in its own transient keeps its 37 flip-flops out of the modulator's 128 cycles, which
would cost about ten times as much.

Prints modulator_uw, logic_uw and total_uw. Exits non-zero when either simulation fails or does not print
its figure.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spicerun import ROOT, SimulationError, compose, need, run, without_includes  # noqa: E402


def main():
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    kit_cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    controller = ROOT / "build" / "testctl.spice"
    for path in (header, netlist, kit_cells, controller):
        if not path or not Path(path).is_file():
            sys.exit(f"missing input: {path}")

    modulator = compose(
        ROOT / "benches" / "power_modulator.sp",
        [
            f".include {header}",
            f".include {netlist}",
            without_includes(ROOT / "cells" / "modulator.spice"),
            (ROOT / "benches" / "board.spice").read_text(),
        ],
    )
    logic = compose(
        ROOT / "benches" / "power_logic.sp",
        [f".include {header}", f".include {kit_cells}", f".include {controller}"],
    )

    try:
        modulator_uw = need(run(modulator, "modulator", workdir)[0], "modulator_uw", "power_modulator")
        logic_uw = need(run(logic, "logic", workdir)[0], "logic_uw", "power_logic")
    except SimulationError as problem:
        sys.exit(f"power: {problem}")
    print(f"modulator_uw = {modulator_uw:.4g}")
    print(f"logic_uw = {logic_uw:.4g}")
    print(f"total_uw = {modulator_uw + logic_uw:.4g}")


if __name__ == "__main__":
    main()
