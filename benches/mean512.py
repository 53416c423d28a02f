#!/usr/bin/env python3
"""mean512: the transistor modulator's 512-bit mean at G = 1 and 0.25 FS, then the model's at the same input.

The model starts from the same reset state (both integrators empty at time zero), takes its block parameters
from runs of the same cells at the same corner and tuning code, and reads the same decisions, 64 to 575,
counted from the first rising clock edge. At 0.25 FS the bitstream repeats every 8 bits, so the two means
agree whatever the loop's coefficients. The integrator states at the sample instants follow the coefficients,
and their swings are compared as well.
"""
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import model  # noqa: E402
from spicerun import ROOT, SimulationError, compose, need, run, without_includes  # noqa: E402

SETTLE = 64
WINDOW = 512
CYCLES = 576.5
STATES = ("x1", "x2")
TRANSISTOR_HEADER = ["decision", "sample_ns", "x1_v", "x2_v"]
# The phase generator's delay is a few nanoseconds. A later fall is the next cycle's.
SAMPLE_LIMIT_NS = 10.0


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck_code(text):
    """The tuning code that a deck's t2 t1 t0 pins set."""
    levels = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[1] in ("t0", "t1", "t2") and fields[2] == "pin":
            name, _, value = fields[3].partition("=")
            if name != "level" or value not in ("0", "1"):
                raise SimulationError(f"mean512: unreadable pin line '{line.strip()}'")
            levels[fields[1]] = int(value)
    if sorted(levels) != ["t0", "t1", "t2"]:
        raise SimulationError(f"mean512: the deck drives tuning pins {sorted(levels)}, not t0, t1 and t2")
    return 4 * levels["t2"] + 2 * levels["t1"] + levels["t0"]


# sampled states

def read_table(path, columns, header=None):
    """Rows of numbers with exactly the given number of columns, after an optional header line."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"mean512: no {path.name} was written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if header is not None:
        if not lines or lines[0].split() != header:
            raise SimulationError(f"mean512: {path.name} does not begin with '{' '.join(header)}'")
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, start=2 if header else 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != columns or not np.all(np.isfinite(values)):
            raise SimulationError(f"mean512: {path.name} line {number} is not {columns} numbers: '{line.strip()}'")
        rows.append(values)
    return np.array(rows, dtype=float).reshape(-1, columns)


def transistor_states(path, first=SETTLE, count=WINDOW):
    """x1 and x2 of the deck's decisions first to first + count - 1, and the delays of ph1's falls."""
    table = read_table(path, 4, TRANSISTOR_HEADER)
    decisions = list(range(first, first + count))
    if table[:, 0].tolist() != decisions:
        raise SimulationError(
            f"mean512: {Path(path).name} holds {len(table)} decisions, not {first} to {first + count - 1}"
        )
    delays = table[:, 1]
    if not np.all((delays > 0) & (delays < SAMPLE_LIMIT_NS)):
        late = delays[(delays <= 0) | (delays >= SAMPLE_LIMIT_NS)][0]
        raise SimulationError(f"mean512: ph1 fell {late:.3f} ns after the clock, outside 0 to {SAMPLE_LIMIT_NS:g} ns")
    return table[:, 2:], delays


def model_states(path, count=WINDOW):
    table = read_table(path, 2)
    if len(table) != count:
        raise SimulationError(f"mean512: {Path(path).name} holds {len(table)} decisions, not {count}")
    return table


def swing(values):
    """rms about the mean and the largest magnitude of one sampled state."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a sampled state needs two or more finite values")
    return float(np.std(values)), float(np.max(np.abs(values)))


def gap_pct(transistor, model_value):
    if not transistor > 0:
        raise ValueError(f"a transistor swing of {transistor} can't be compared")
    return 100 * abs(model_value - transistor) / transistor


def state_gaps(transistor, model_run):
    """rms and peak of x1 and x2 for both, the model's gaps from the transistors' in percent, and the largest."""
    transistor = np.asarray(transistor, dtype=float)
    model_run = np.asarray(model_run, dtype=float)
    if transistor.ndim != 2 or transistor.shape[1] != len(STATES) or transistor.shape != model_run.shape:
        raise ValueError(f"state tables of shapes {transistor.shape} and {model_run.shape} can't be compared")
    figures = {}
    for column, state in enumerate(STATES):
        rms, peak = swing(transistor[:, column])
        model_rms, model_peak = swing(model_run[:, column])
        figures[f"{state}_rms_mv"] = 1e3 * rms
        figures[f"{state}_peak_mv"] = 1e3 * peak
        figures[f"model_{state}_rms_mv"] = 1e3 * model_rms
        figures[f"model_{state}_peak_mv"] = 1e3 * model_peak
        figures[f"{state}_rms_gap_pct"] = gap_pct(rms, model_rms)
        figures[f"{state}_peak_gap_pct"] = gap_pct(peak, model_peak)
    figures["state_gap_pct"] = max(value for name, value in figures.items() if name.endswith("_gap_pct"))
    return figures


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        deck = ROOT / "benches" / "mean512.sp"
        code = deck_code(deck.read_text())
        states_file = workdir / "states.txt"
        model_states_file = workdir / "model_states.txt"
        for stale in (states_file, model_states_file):
            stale.unlink(missing_ok=True)

        parts = model.header_parts() + [
            without_includes(ROOT / "cells" / "modulator.spice"),
            (ROOT / "benches" / "board.spice").read_text(),
        ]
        start = cpu_seconds()
        figures, _ = run(compose(deck, parts), "transistors", workdir)
        transistor_cycle = (cpu_seconds() - start) / CYCLES
        mean = need(figures, "mean", "mean512")
        expected = need(figures, "expected", "mean512")
        pins = need(figures, "pins_v", "mean512")
        states, delays = transistor_states(states_file)
        print(f"expected = {expected:.6f}")
        print(f"mean = {mean:.6f}")
        print(f"error_pct = {100 * abs(mean - expected):.4f}")

        # The transistors make no noise in a transient, so neither does the model here.
        blocks = model.block_runs(workdir, code)
        blocks.update(noise_g1=0.0, noise_g8=0.0)
        image = model.compile_model(workdir, blocks)
        samples, _, _ = model.run_model(
            workdir, image, "model_window", WINDOW, SETTLE, 0, pins, states=model_states_file
        )
        model_mean = float(samples.mean())
        print(f"model_mean = {model_mean:.6f}")
        print(f"model_gap_pct = {100 * abs(model_mean - mean):.4f}")
        print(f"ota1_offset_mv = {blocks['offset1'] * 1e3:.4f}")
        print(f"path_ratio_g1 = {blocks['ratios'][0]:.6f}")

        # integrator states at the sample instants
        print(f"rc_code = {code}")
        print(f"sample_ns = {float(np.mean(delays)):.3f}")
        print(f"model_sample_ns = {blocks['sample_ns']:.3f}")
        for name, value in state_gaps(states, model_states(model_states_file)).items():
            print(f"{name} = {value:.4f}")

        # speed, in this run: the transistors' CPU a cycle against the model's a sample, on the sine of the SNDR row
        tone = model.TONE_BINS[1]
        _, _, model_seconds = model.run_model(
            workdir, image, "model_speed", model.SAMPLES, 0, 0, 0.0,
            model.amplitude_volts(model.SINE_DBFS, 1), tone * model.FS / model.SAMPLES,
        )
        print(f"transistor_cpu_s_per_cycle = {transistor_cycle:.3f}")
        print(f"model_cpu_s_65536 = {model_seconds:.2f}")
        print(f"model_speed_ratio = {transistor_cycle / (model_seconds / model.SAMPLES):.0f}")
    except (SimulationError, ValueError, OSError) as problem:
        sys.exit(f"mean512: {problem}")


if __name__ == "__main__":
    main()
