#!/usr/bin/env python3
"""mean512: the transistor modulator's 512-bit mean at G = 1 and 0.25 FS, then the model's at the same input.

The model starts from the same reset state (both integrators empty at time zero), takes its block parameters
from runs of the same cells at the same corner, and reads the same decisions, 64 to 575, counted from the
first rising clock edge.
"""
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402
from spicerun import ROOT, SimulationError, compose, need, run, without_includes  # noqa: E402

SETTLE = 64
WINDOW = 512
CYCLES = 576.5


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parts = model.header_parts() + [
            without_includes(ROOT / "cells" / "modulator.spice"),
            (ROOT / "benches" / "board.spice").read_text(),
        ]
        start = cpu_seconds()
        figures, _ = run(compose(ROOT / "benches" / "mean512.sp", parts), "transistors", workdir)
        transistor_cycle = (cpu_seconds() - start) / CYCLES
        mean = need(figures, "mean", "mean512")
        expected = need(figures, "expected", "mean512")
        pins = need(figures, "pins_v", "mean512")
        print(f"expected = {expected:.6f}")
        print(f"mean = {mean:.6f}")
        print(f"error_pct = {100 * abs(mean - expected):.4f}")

        # The transistors make no noise in a transient, so neither does the model here.
        blocks = model.block_runs(workdir)
        blocks.update(noise_g1=0.0, noise_g8=0.0)
        image = model.compile_model(workdir, blocks)
        samples, _, _ = model.run_model(workdir, image, "model_window", WINDOW, SETTLE, 0, pins)
        model_mean = float(samples.mean())
        print(f"model_mean = {model_mean:.6f}")
        print(f"model_gap_pct = {100 * abs(model_mean - mean):.4f}")
        print(f"ota1_offset_mv = {blocks['offset1'] * 1e3:.4f}")
        print(f"path_ratio_g1 = {blocks['ratios'][0]:.6f}")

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
