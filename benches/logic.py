#!/usr/bin/env python3
"""logic: the test controller's self-checking bench around the modulator model, in Icarus."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/testctl.sv", "model/modulator.sv", "benches/logic_tb.sv"]
CHECK = re.compile(r"^check (\S+): (pass|FAIL) \(got .*, expected .*\)$")
FAILURES = re.compile(r"^failures = (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def run_folder(name):
    """$SIGNOFF_DIR when signoff runs the bench, a fresh temporary folder otherwise."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        path = Path(folder)
        path.mkdir(parents=True, exist_ok=True)
        return path
    return Path(tempfile.mkdtemp(prefix=f"{name}-"))


def simulate(sources, name, workdir, options=()):
    """Compiles the sources with iverilog and any extra options, runs vvp, and returns its output lines.

    Exits non-zero on a missing source, a failed compile, a failed run or a $fatal.
    """
    paths = [ROOT / source for source in sources]
    for path in paths:
        if not path.is_file():
            sys.exit(f"missing input: {path}")

    image = workdir / f"{name}.vvp"
    compile_log = workdir / f"{name}.iverilog.log"
    command = ["iverilog", "-g2012", "-Wall", *options, "-o", str(image)] + [str(path) for path in paths]
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        sys.exit("iverilog not found")
    compile_log.write_text(result.stdout)
    if result.stdout:
        print(result.stdout, end="")
    if result.returncode != 0:
        sys.exit(f"{name}: iverilog exited with {result.returncode}; see {compile_log}")

    run_log = workdir / f"{name}.log"
    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        sys.exit("vvp not found")
    run_log.write_text(result.stdout)
    print(result.stdout, end="")
    if result.returncode != 0:
        sys.exit(f"{name}: vvp exited with {result.returncode}; see {run_log}")
    lines = result.stdout.splitlines()
    if any("FATAL" in line for line in lines):
        sys.exit(f"{name}: the bench stopped with $fatal; see {run_log}")
    return lines


def failures(lines):
    """The bench's own failure count, held against its check lines; any other line is an error."""
    checks = []
    counts = []
    for line in lines:
        if match := CHECK.match(line):
            checks.append(match.group(2))
        elif match := FAILURES.match(line):
            counts.append(int(match.group(1)))
        elif not FINISH.match(line):
            sys.exit(f"logic: unexpected line from the bench: {line!r}")
    if len(counts) != 1:
        sys.exit("logic: the bench printed no single 'failures = N' line")
    if not checks:
        sys.exit("logic: the bench printed no check")
    if counts[0] != checks.count("FAIL"):
        sys.exit(f"logic: failures = {counts[0]}, but {checks.count('FAIL')} checks failed")
    return counts[0]


def main():
    workdir = run_folder("logic")
    lines = simulate(SOURCES, "logic", workdir)
    print(f"failures = {failures(lines)}")


if __name__ == "__main__":
    main()
