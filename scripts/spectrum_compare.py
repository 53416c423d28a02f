#!/usr/bin/env python3
"""Harmonic of the transistor spectrum record against the noiseless model at the same tone and length."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "benches")]

import model as bench  # noqa: E402
import spectrum  # noqa: E402

# benches/spectrum.sp: -3 dBFS at G = 1, bin 5 of 4096 (7812.5 Hz), after 200 cycles
SAMPLES = 4096
SKIP = 200
TONE_BIN = 5
SINE_DBFS = -3.0

# The noiseless model's harmonic moves by several dB from one 4096-sample window to the next, so it is also
# read over the windows that follow the first, to show how far a difference between one pair of windows means.
WINDOWS = 16


def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    try:
        blocks = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    if not isinstance(blocks, dict):
        raise ValueError(f"{path}: model parameters must be a JSON object")
    for name in ("noise_g1", "noise_g8"):
        if not isinstance(blocks.get(name), (int, float)) or isinstance(blocks.get(name), bool):
            raise ValueError(f"{path}: no number {name}, so not a model run's parameters")
    return blocks


def read_harmonic(samples, order, levels="bits"):
    """The record's harmonic, which must come from a record of the bench's length with the tone at its bin."""
    result = spectrum.harmonic(samples, order, levels=levels)
    if result["samples"] != SAMPLES or result["tone_bin"] != TONE_BIN:
        raise ValueError(
            f"record of {result['samples']} samples with its tone at bin {result['tone_bin']}, "
            f"not {SAMPLES} at bin {TONE_BIN}"
        )
    return result


def model_records(blocks, work):
    """The model's windows at the bench's tone and length, back to back, with its noise sources off.

    The first is taken where the transistor record is, after the bench's skipped cycles.
    """
    quiet = dict(blocks, noise_g1=0.0, noise_g8=0.0)
    try:
        image = bench.compile_model(work, quiet, "compare")
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise ValueError(f"the model parameters do not compile: {error!r}") from None
    frequency = TONE_BIN * spectrum.FS / SAMPLES
    amplitude = bench.amplitude_volts(SINE_DBFS, 1)
    cycles = SAMPLES * WINDOWS
    bits, _, _ = bench.run_model(work, image, f"compare_bin{TONE_BIN}", cycles, SKIP, 0, 0.0, amplitude, frequency)
    if len(bits) != cycles:
        raise ValueError(f"the model gave {len(bits)} decisions, not {cycles}")
    return np.reshape(bits, (WINDOWS, SAMPLES))


def compare(transistor, windows, order=3, levels="bits"):
    """Transistor against the model's first window, with the lowest and highest over every window."""
    if len(windows) == 0:
        raise ValueError("no model record to compare with")
    ours = read_harmonic(transistor, order, levels)
    theirs = [read_harmonic(window, order, levels) for window in windows]
    levels_dbc = [result["dbc"] for result in theirs]
    return {
        "order": order,
        "transistor_dbc": ours["dbc"],
        "model_dbc": theirs[0]["dbc"],
        "difference_db": ours["dbc"] - theirs[0]["dbc"],
        "transistor_dbfs": ours["signal_dbfs"],
        "model_dbfs": theirs[0]["signal_dbfs"],
        "windows": len(theirs),
        "model_lowest_dbc": min(levels_dbc),
        "model_highest_dbc": max(levels_dbc),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="harmonic of a transistor spectrum record against the noiseless model, one bit a line"
    )
    parser.add_argument("record", help="the transistor record, +1 or -1 a line")
    parser.add_argument("--parameters", required=True, help="model_parameters.json of a model run")
    parser.add_argument("--work", required=True, help="folder for the model's files")
    parser.add_argument("--harmonic", type=int, default=3, metavar="N")
    arguments = parser.parse_args(argv)

    # every input checked before the model runs
    try:
        record = spectrum.read_record(arguments.record)
        read_harmonic(record, arguments.harmonic)
        blocks = read_parameters(arguments.parameters)
        work = Path(arguments.work)
        work.mkdir(parents=True, exist_ok=True)
        windows = model_records(blocks, work.resolve())
        result = compare(record, windows, arguments.harmonic)
    except (ValueError, OSError, bench.SimulationError) as error:
        print(f"spectrum_compare: {error}", file=sys.stderr)
        return 1

    order = result["order"]
    print(f"model_tone_hz = {TONE_BIN * spectrum.FS / SAMPLES:.1f}")
    print(f"model_samples = {SAMPLES}")
    print(f"model_skipped_cycles = {SKIP}")
    print(f"model_windows = {result['windows']}")
    print(f"transistor_signal_dbfs = {result['transistor_dbfs']:.2f}")
    print(f"model_signal_dbfs = {result['model_dbfs']:.2f}")
    print(f"transistor_harmonic{order}_dbc = {result['transistor_dbc']:.2f}")
    print(f"model_harmonic{order}_dbc = {result['model_dbc']:.2f}")
    print(f"harmonic{order}_difference_db = {result['difference_db']:.2f}")
    print(f"model_harmonic{order}_dbc_lowest = {result['model_lowest_dbc']:.2f}")
    print(f"model_harmonic{order}_dbc_highest = {result['model_highest_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
