#!/usr/bin/env python3
"""model: block runs at the corner that signoff gives, the R * C1 trim search, then the model over 65536 samples.

Every figure of a block comes from a simulation in this run. The noise density is an estimate from .noise of
the first integrator, because ngspice's devices are silent in a transient.
"""
import cmath
import json
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import numpy as np  # noqa: E402

import spectrum  # noqa: E402
from spicerun import ROOT, SimulationError, compose, need, read_figures, run  # noqa: E402

PERIOD = 156.25e-9
FS = 1 / PERIOD
VREF = 0.6
A1 = 0.25
SAMPLES = 65536
SKIP = 256
# Tones at -3 dBFS, spread over the band, each a prime bin of 65536 samples; bin 83 puts its third
# harmonic in band and is the ideal loop's worst.
TONE_BINS = (31, 83, 157, 233)
SINE_DBFS = -3.0
# The G = 8 floor is read under a small tone, because a quiet loop at zero input is full of idle tones.
FLOOR_BIN = 47
FLOOR_DBFS = -60.0
SEED = 7


def header_parts():
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for path in (header, netlist):
        if not path or not Path(path).is_file():
            raise SimulationError(f"missing input: {path or 'SIGNOFF_HEADER or SIGNOFF_NETLIST'}")
    return [f".include {header}", f".include {netlist}"]


def corner_temperature():
    return float(os.environ.get("SIGNOFF_TEMP", "27"))


# first integrator

def integrator_runs(workdir, tune):
    deck = compose(ROOT / "benches" / "model_integ1.sp", header_parts(), {"TUNE": str(tune)})
    figures, _ = run(deck, f"integ1_t{tune}", workdir)
    return figures


def trim_code(figures, g_in):
    """The tuning code whose R * C1 lies nearest T / a1, as production trim picks it from the same runs."""
    omega = 2 * math.pi * 10e3
    target = PERIOD / A1
    taus = {}
    for tune in range(8):
        c1 = g_in / (omega * need(figures, f"trim_h10k_{tune}", "model_integ1"))
        taus[tune] = c1 / g_in
    code = min(taus, key=lambda tune: abs(taus[tune] - target))
    return code, taus


def bandwidth(h_low, h_high, g_in, g_total, c1, frequency=1e6):
    """OTA1's unity-gain frequency whose one-pole integrator has the measured phase at 1 MHz."""
    a0 = h_low * g_total / g_in
    measured = cmath.phase(complex(*h_high))

    def phase(gbw):
        wu = 2 * math.pi * gbw
        s = 2j * math.pi * frequency
        return cmath.phase(g_in * wu / ((s + wu / a0) * (s * c1 + g_total) + s * c1 * wu))

    low, high = 1e5, 1e10
    if not phase(low) < measured < phase(high):
        raise SimulationError(f"model_integ1: phase {math.degrees(measured):.2f} deg at 1 MHz fits no OTA1 bandwidth")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if phase(middle) < measured:
            low = middle
        else:
            high = middle
    return a0, math.sqrt(low * high)


def noise_density(workdir, name):
    """Input-referred density averaged in power over 100 Hz to 25 kHz, flicker included (V/rtHz)."""
    path = Path(workdir) / f"{name}.txt"
    if not path.is_file():
        raise SimulationError(f"model_integ1: no {path.name} was written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise SimulationError(f"model_integ1: {path.name} holds no usable spectrum")
    frequency, density = data[:, 0], data[:, 1]
    power = np.sum((density[1:] ** 2 + density[:-1] ** 2) / 2 * np.diff(frequency))
    return math.sqrt(power / (frequency[-1] - frequency[0]))


def first_integrator(workdir):
    figures = integrator_runs(workdir, 4)
    g_in = need(figures, "g_in_dc", "model_integ1")
    code, taus = trim_code(figures, g_in)
    if code != 4:
        figures = integrator_runs(workdir, code)
        g_in = need(figures, "g_in_dc", "model_integ1")

    ratios = [code_index + 1 + need(figures, f"ratio_ppm_{code_index}", "model_integ1") * 1e-6 for code_index in range(8)]
    g_dac = g_in / ratios[0]
    c1 = g_in / (2 * math.pi * 10e3 * need(figures, "h10k_0", "model_integ1"))
    h_high = (need(figures, "h1meg_re", "model_integ1"), need(figures, "h1meg_im", "model_integ1"))
    a0, gbw = bandwidth(need(figures, "h1_hz", "model_integ1"), h_high, g_in, g_in + g_dac, c1)

    # OTA1 balances its own offset: the summing node sits at minus the offset, less x1 / a0
    offset = -(need(figures, "summing_v", "model_integ1") + need(figures, "x1_v", "model_integ1") / a0)

    noise_g1 = noise_density(workdir, "noise_g1")
    noise_g8 = noise_density(workdir, "noise_g8")
    # The rppd resistors alone give 16 k T R at G = 1. A figure below that means they made no noise.
    resistor_floor = math.sqrt(16 * 1.380649e-23 * (corner_temperature() + 273.15) / g_dac)
    if noise_g1 < 0.95 * resistor_floor:
        raise SimulationError(
            f"model_integ1: {noise_g1 * 1e9:.1f} nV/rtHz at G = 1 is below the resistors' own "
            f"{resistor_floor * 1e9:.1f} nV/rtHz, so the resistors made no noise"
        )
    return {
        "rc_code": code,
        "taus": taus,
        "ratios": ratios,
        "g_in": [ratio * g_dac for ratio in ratios],
        "g_dac": g_dac,
        "c1": c1,
        "a0_1": a0,
        "gbw1_hz": gbw,
        "offset1": offset,
        "noise_g1": noise_g1,
        "noise_g8": noise_g8,
    }


# second integrator, quantizer and DAC

def second_integrator(workdir):
    deck = compose(ROOT / "benches" / "stab2.sp", header_parts())
    figures, _ = run(deck, "ota2", workdir)
    return {
        "a0_2": 10 ** (need(figures, "ph2_dc_gain_db", "ota2") / 20),
        "gbw2_hz": need(figures, "ph2_gbw_hz", "ota2"),
        "beta2": need(figures, "ph2_beta", "ota2"),
    }


def threshold(output):
    """The x2 at which the ramped decisions rise from 0 to 1, from the deck's decision lines."""
    decisions = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] == "decision":
            decisions.append((float(fields[3]), int(float(fields[5]))))
    if len(decisions) != 21:
        raise SimulationError(f"quantizer: {len(decisions)} decisions read, 21 expected")
    bits = [bit for _, bit in decisions]
    flips = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if len(flips) != 1 or bits[0] != 0:
        raise SimulationError(f"quantizer: the ramp gave decisions {bits}, not one rise from 0 to 1")
    return (decisions[flips[0] - 1][0] + decisions[flips[0]][0]) / 2


def quantizer(workdir):
    deck = compose(ROOT / "benches" / "model_quant.sp", header_parts())
    figures, output = run(deck, "quantizer", workdir)
    return {
        "offset_q": -threshold(output),
        "dac_ns": need(figures, "dac_ns", "quantizer"),
        "sample_ns": need(figures, "sample_ns", "quantizer"),
    }


def driver(workdir):
    deck = compose(ROOT / "benches" / "model_dac.sp", header_parts())
    figures, _ = run(deck, "dac", workdir)
    return {"r_drive": (need(figures, "r_high_ohm", "dac") + need(figures, "r_low_ohm", "dac")) / 2}


def block_runs(workdir):
    """Every block run of the model at the corner, merged into one set of figures."""
    blocks = first_integrator(workdir)
    blocks.update(second_integrator(workdir))
    blocks.update(quantizer(workdir))
    blocks.update(driver(workdir))
    return blocks


# the model

def parameters(blocks):
    """The model's parameter values taken from the block runs, by the model's parameter names."""
    values = {f"g_in{code}": blocks["g_in"][code] for code in range(8)}
    values.update(
        g_dac=blocks["g_dac"],
        r_drive=blocks["r_drive"],
        c1=blocks["c1"],
        a0_1=blocks["a0_1"],
        gbw1_hz=blocks["gbw1_hz"],
        offset1=blocks["offset1"],
        a0_2=blocks["a0_2"],
        gbw2_hz=blocks["gbw2_hz"],
        beta2=blocks["beta2"],
        offset_q=blocks["offset_q"],
        sample_ns=blocks["sample_ns"],
        dac_ns=blocks["dac_ns"],
        noise_g1=blocks.get("noise_g1", 0.0),
        noise_g8=blocks.get("noise_g8", 0.0),
    )
    return values


def defines(blocks, seed=SEED):
    """The bench's MODEL_PARAMS macro."""
    overrides = [f".{name}({value:.9e})" for name, value in parameters(blocks).items()] + [f".seed({seed})"]
    return ["-DMODEL_PARAMS=" + ",".join(overrides)]


def compile_model(workdir, blocks, name="model", seed=SEED):
    image = Path(workdir) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + defines(blocks, seed) + [
        str(ROOT / "model" / "modulator.sv"),
        str(ROOT / "model" / "model_bench.sv"),
    ]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog: {result.stdout.strip()}")
    return image


def run_model(workdir, image, name, cycles, skip, gain=0, dc=0.0, amplitude=0.0, frequency=0.0):
    """One record; returns its samples as -1/+1, the swings it printed and its CPU seconds."""
    record = Path(workdir) / f"{name}.txt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+cycles={cycles}", f"+skip={skip}", f"+gain={gain}", f"+dc={dc:.9e}",
         f"+amplitude={amplitude:.9e}", f"+frequency={frequency:.9e}", f"+record={record}"],
        cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (Path(workdir) / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise SimulationError(f"{name}: vvp failed: {result.stdout.strip()[-300:]}")
    figures = read_figures(result.stdout)
    bits = np.loadtxt(record, dtype=int, ndmin=1)
    if bits.size != cycles or not np.all((bits == 0) | (bits == 1)):
        raise SimulationError(f"{name}: the record holds {bits.size} decisions, not {cycles} bits")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return 2 * bits - 1, figures, cpu


def amplitude_volts(dbfs, gain):
    return VREF / gain * 10 ** (dbfs / 20)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        blocks = block_runs(workdir)
        image = compile_model(workdir, blocks)
        (workdir / "model_parameters.json").write_text(json.dumps(blocks, indent=1) + "\n")
        (workdir / "model_overrides.json").write_text(json.dumps(parameters(blocks), indent=1) + "\n")

        # block figures
        print(f"rc_code = {blocks['rc_code']}")
        print(f"rc_tau_ns = {blocks['taus'][blocks['rc_code']] * 1e9:.2f}")
        for code in range(8):
            error = 100 * (blocks["ratios"][code] / (code + 1) - 1)
            print(f"path_ratio_error_pct_g{code + 1} = {error:.5f}")
        print(f"ota1_dc_gain_db = {20 * math.log10(blocks['a0_1']):.2f}")
        print(f"ota1_gbw_mhz = {blocks['gbw1_hz'] / 1e6:.3f}")
        print(f"ota1_offset_mv = {blocks['offset1'] * 1e3:.4f}")
        print(f"ota2_dc_gain_db = {20 * math.log10(blocks['a0_2']):.2f}")
        print(f"ota2_gbw_mhz = {blocks['gbw2_hz'] / 1e6:.3f}")
        print(f"ota2_beta = {blocks['beta2']:.4f}")
        print(f"quant_offset_mv = {blocks['offset_q'] * 1e3:.4f}")
        print(f"dac_delay_ns = {blocks['dac_ns']:.3f}")
        print(f"driver_ohm = {blocks['r_drive']:.1f}")
        print(f"noise_g1_nv = {blocks['noise_g1'] * 1e9:.2f}")
        print(f"noise_g8_nv = {blocks['noise_g8'] * 1e9:.2f}")

        # SNDR at G = 1, the worst of the tones
        results = []
        x1_peak = x2_peak = 0.0
        cpu = []
        for tone in TONE_BINS:
            frequency = tone * FS / SAMPLES
            samples, swings, seconds = run_model(
                workdir, image, f"sine_bin{tone}", SAMPLES, SKIP, 0, 0.0, amplitude_volts(SINE_DBFS, 1), frequency
            )
            cpu.append(seconds)
            result = spectrum.analyse(samples, FS, 25e3, tone_bin=tone)
            results.append(result)
            x1_peak = max(x1_peak, need(swings, "x1_peak", f"sine_bin{tone}"))
            x2_peak = max(x2_peak, need(swings, "x2_peak", f"sine_bin{tone}"))
            print(f"sndr_db_bin{tone} = {result['sndr_db']:.2f}")
            print(f"sfdr_db_bin{tone} = {result['sfdr_db']:.2f}")
            print(f"tone_hz_bin{tone} = {frequency:.2f}")
        worst = spectrum.worst(results)
        shutil.copy(workdir / f"sine_bin{worst['tone_bin']}.txt", workdir / "worst_tone.txt")
        print(f"worst_tone_bin = {worst['tone_bin']}")
        print(f"sndr_db = {worst['sndr_db']:.2f}")
        print(f"sfdr_db = {spectrum.worst(results, 'sfdr_db')['sfdr_db']:.2f}")

        # dynamic range: G = 1 full scale against the G = 8 floor referred to the input
        samples, _, seconds = run_model(
            workdir, image, "floor_g8", SAMPLES, SKIP, 7, 0.0, amplitude_volts(FLOOR_DBFS, 8), FLOOR_BIN * FS / SAMPLES
        )
        cpu.append(seconds)
        floor = spectrum.noise_floor(samples, FS, 25e3, tone_bin=FLOOR_BIN)
        gain8 = blocks["ratios"][7]
        dr = 10 * math.log10(0.5 / (floor / gain8**2))
        print(f"floor_g8_dbfs = {10 * math.log10(floor / 0.5):.2f}")
        print(f"dr_db = {dr:.2f}")
        print(f"x1_peak = {x1_peak:.4f}")
        print(f"x2_peak = {x2_peak:.4f}")
        print(f"model_cpu_s = {max(cpu):.2f}")
    except (SimulationError, ValueError, OSError) as problem:
        sys.exit(f"model: {problem}")


if __name__ == "__main__":
    main()
