#!/usr/bin/env python3
"""reset: the test controller's reset test in Icarus, from registers that start unknown."""
import re
import sys

from logic import FINISH, run_folder, simulate

SOURCES = ["rtl/testctl.sv", "benches/reset_tb.sv"]
FIGURE = re.compile(r"^(samples|unknown_outputs) = (\d+)$")
REPORTED = re.compile(r"^unknown at \d+\.\d+ ns: controller \w+ \w+ = [xz]$")


def unknown_outputs(lines):
    """The count of unknown output samples; a run that checked nothing, or printed more, is an error."""
    figures = {}
    for line in lines:
        if match := FIGURE.match(line):
            if match.group(1) in figures:
                sys.exit(f"reset: '{match.group(1)}' printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif not (REPORTED.match(line) or FINISH.match(line)):
            sys.exit(f"reset: unexpected line from the bench: {line!r}")
    for name in ("samples", "unknown_outputs"):
        if name not in figures:
            sys.exit(f"reset: the bench printed no '{name} = N' line")
    if figures["samples"] == 0:
        sys.exit("reset: no output was sampled")
    return figures["unknown_outputs"]


def main():
    workdir = run_folder("reset")
    lines = simulate(SOURCES, "reset", workdir)
    print(f"unknown_outputs = {unknown_outputs(lines)}")


if __name__ == "__main__":
    main()
