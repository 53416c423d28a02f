"""Deck composition and ngspice runs shared by the command benches."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+)\s*=\s*(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|\berror\b|failed!", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def without_includes(path):
    """A deck or cell file without its .include lines, whose cells come from $SIGNOFF_NETLIST."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def compose(deck, parts, substitutions=None):
    """The deck's title line first, then the parts, then the rest of the deck without its own .include lines."""
    title, _, body = Path(deck).read_text().partition("\n")
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    for old, new in (substitutions or {}).items():
        if old not in body:
            raise SimulationError(f"{deck}: no '{old}' to set")
        body = body.replace(old, new)
    return "\n".join([title] + parts + [body]) + "\n"


def run(deck_text, name, workdir):
    """Run one deck in workdir and return its 'name = number' lines as a dict. Raises on any failure."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True
    )
    write_log(log, result)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    check_output(result, name, log)
    return read_figures(result.stdout), result.stdout


def write_log(path, result):
    """Both streams of a run, stdout first, each under its own heading."""
    Path(path).write_text(f"== stdout\n{result.stdout}\n== stderr\n{result.stderr}\n")


def check_output(result, name, log):
    """Raise on a failure line in either stream.

    ngspice writes notes such as 'Starting dynamic gmin stepping' on stderr, where they can land in the middle
    of a figure printed on stdout when both go to one pipe, so the two are kept apart and figures come from
    stdout alone.
    """
    for stream in (result.stdout, result.stderr):
        failures = [line for line in (stream or "").splitlines() if FAILURE.search(line) and "OSDI" not in line]
        if failures:
            raise SimulationError(f"{name}: {failures[0].strip()}; see {log}")


def read_figures(output):
    """Every 'name = number' line of a run's output."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, name, deck):
    if name not in figures:
        raise SimulationError(f"{deck}: no line '{name} = number' was printed")
    return figures[name]


def fail(message):
    sys.exit(f"error: {message}")
