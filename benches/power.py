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
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|error", re.IGNORECASE)


def modulator_top():
    """cells/modulator.spice without its .include lines: the leaf cells come from $SIGNOFF_NETLIST."""
    lines = (ROOT / "cells" / "modulator.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def compose(title_deck, parts):
    """The deck's title line first, then the parts, then the rest of the deck."""
    text = title_deck.read_text()
    title, _, body = text.partition("\n")
    return "\n".join([title] + parts + [body])


def run(deck_text, name, workdir):
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
    )
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.exit(f"{name}: ngspice exited with {result.returncode}; see {log}")
    failures = [line for line in result.stdout.splitlines() if FAILURE.search(line)]
    if failures:
        sys.exit(f"{name}: {failures[0].strip()}; see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures, name, deck):
    if name not in figures:
        sys.exit(f"{deck}: no line '{name} = number' was printed")
    return figures[name]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    kit_cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    controller = ROOT / "build" / "testctl.spice"
    for path in (header, netlist, kit_cells, controller):
        if not Path(path).is_file():
            sys.exit(f"missing input: {path}")

    modulator = compose(
        ROOT / "benches" / "power_modulator.sp",
        [
            f".include {header}",
            f".include {netlist}",
            modulator_top(),
            (ROOT / "benches" / "board.spice").read_text(),
        ],
    )
    logic = compose(
        ROOT / "benches" / "power_logic.sp",
        [f".include {header}", f".include {kit_cells}", f".include {controller}"],
    )

    modulator_uw = figure(run(modulator, "modulator", workdir), "modulator_uw", "power_modulator")
    logic_uw = figure(run(logic, "logic", workdir), "logic_uw", "power_logic")
    print(f"modulator_uw = {modulator_uw:.4g}")
    print(f"logic_uw = {logic_uw:.4g}")
    print(f"total_uw = {modulator_uw + logic_uw:.4g}")


if __name__ == "__main__":
    main()
