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
from spicerun import ROOT, SimulationError, compose, need, read_figures, run, write_log  # noqa: E402

PERIOD = 156.25e-9
FS = 1 / PERIOD
VREF = 0.6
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
# The row's seeds, and a separate one for the tester's trim capture
SEEDS = (1, 2, 3, 4)
TRIM_SEED = 5
TRIM_BIN = 83
# Codes whose mean SNDR lies this close to the best mean count as best
NEAR_BEST_DB = 0.5
# The resistors' share of the G = 1 density, solved from both densities, against 16 k T R
RESISTOR_SHARE_TOLERANCE = 0.10
BOLTZMANN = 1.380649e-23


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


def code_taus(figures):
    """R * C1 at each tuning code, from the G = 1 transfer at 10 kHz that model_integ1 prints for every code."""
    omega = 2 * math.pi * 10e3
    return {tune: 1 / (omega * need(figures, f"trim_h10k_{tune}", "model_integ1")) for tune in range(8)}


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


def resistor_share(noise_g1, noise_g8, gain1, gain8, g_dac, celsius):
    """The resistors' share of the G = 1 input density (V^2/Hz), solved from the G = 1 and G = 8 densities.

    Referred to the input, the resistors give 8 k T R (G + 1) / G^2 with R = 1 / g_dac, and OTA1's own voltage
    noise e^2 (1 + 1 / G)^2. Two densities fix both. Returns the share and 16 k T R, its expected value.
    """
    kt8r = 8 * BOLTZMANN * (celsius + 273.15) / g_dac
    resistor1, resistor8 = (gain1 + 1) / gain1**2, (gain8 + 1) / gain8**2
    ota1, ota8 = (1 + 1 / gain1) ** 2, (1 + 1 / gain8) ** 2
    determinant = resistor1 * ota8 - resistor8 * ota1
    if not determinant:
        raise SimulationError("model_integ1: the two gains give no separate resistor and OTA shares")
    scale = (noise_g1**2 * ota8 - noise_g8**2 * ota1) / determinant
    return resistor1 * scale, kt8r * resistor1


def first_integrator(workdir, code=4):
    figures = integrator_runs(workdir, code)
    g_in = need(figures, "g_in_dc", "model_integ1")
    taus = code_taus(figures)

    ratios = [code_index + 1 + need(figures, f"ratio_ppm_{code_index}", "model_integ1") * 1e-6 for code_index in range(8)]
    g_dac = g_in / ratios[0]
    c1 = g_in / (2 * math.pi * 10e3 * need(figures, "h10k_0", "model_integ1"))
    h_high = (need(figures, "h1meg_re", "model_integ1"), need(figures, "h1meg_im", "model_integ1"))
    a0, gbw = bandwidth(need(figures, "h1_hz", "model_integ1"), h_high, g_in, g_in + g_dac, c1)

    # OTA1 balances its own offset: node + offset1 = -amp / a0 = x1 / a0
    offset = -(need(figures, "summing_v", "model_integ1") - need(figures, "x1_v", "model_integ1") / a0)

    noise_g1 = noise_density(workdir, "noise_g1")
    noise_g8 = noise_density(workdir, "noise_g8")
    share, expected = resistor_share(noise_g1, noise_g8, ratios[0], ratios[7], g_dac, corner_temperature())
    if abs(share / expected - 1) > RESISTOR_SHARE_TOLERANCE:
        raise SimulationError(
            f"model_integ1: the resistors' share of the G = 1 density is {math.sqrt(share) * 1e9:.1f} nV/rtHz "
            f"against {math.sqrt(expected) * 1e9:.1f} nV/rtHz from 16 k T R, more than "
            f"{100 * RESISTOR_SHARE_TOLERANCE:.0f}% apart in power"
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
        "resistor_noise_g1": math.sqrt(share),
        "resistor_noise_expected": math.sqrt(expected),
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


def block_runs(workdir, code=4):
    """Every block run of the model at the corner and tuning code, merged into one set of figures."""
    blocks = first_integrator(workdir, code)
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
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog: {(result.stdout + result.stderr).strip()}")
    return image


def run_model(workdir, image, name, cycles, skip, gain=0, dc=0.0, amplitude=0.0, frequency=0.0, states=None):
    """One record; returns its samples as -1/+1, the swings it printed and its CPU seconds.

    With states, a path, the bench also writes the integrators' states at each recorded decision there.
    """
    record = Path(workdir) / f"{name}.txt"
    extra = [f"+states={states}"] if states else []
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+cycles={cycles}", f"+skip={skip}", f"+gain={gain}", f"+dc={dc:.9e}",
         f"+amplitude={amplitude:.9e}", f"+frequency={frequency:.9e}", f"+record={record}"] + extra,
        cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_log(Path(workdir) / f"{name}.log", result)
    if result.returncode != 0 or "FATAL" in (result.stdout + result.stderr).upper():
        raise SimulationError(f"{name}: vvp failed: {(result.stdout + result.stderr).strip()[-300:]}")
    figures = read_figures(result.stdout)
    bits = np.loadtxt(record, dtype=int, ndmin=1)
    if bits.size != cycles or not np.all((bits == 0) | (bits == 1)):
        raise SimulationError(f"{name}: the record holds {bits.size} decisions, not {cycles} bits")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return 2 * bits - 1, figures, cpu


def amplitude_volts(dbfs, gain):
    return VREF / gain * 10 ** (dbfs / 20)


def coded(blocks, code):
    """The blocks with C1 set to that of another tuning code, from the code's measured R * C1."""
    return dict(blocks, c1=blocks["taus"][code] * blocks["g_in"][0], rc_code=code)


def sine_record(workdir, image, name, tone):
    samples, swings, seconds = run_model(
        workdir, image, name, SAMPLES, SKIP, 0, 0.0, amplitude_volts(SINE_DBFS, 1), tone * FS / SAMPLES
    )
    result = spectrum.analyse(samples, FS, 25e3, tone_bin=tone)
    result.update(x1_peak=need(swings, "x1_peak", name), x2_peak=need(swings, "x2_peak", name), cpu=seconds)
    return result


def trim_pick(captures):
    """The production trim: the middle code of the three adjacent codes whose capture SNDRs sum highest."""
    if sorted(captures) != list(range(8)):
        raise SimulationError(f"trim: captures at codes {sorted(captures)}, not 0 to 7")
    windows = {code: captures[code - 1] + captures[code] + captures[code + 1] for code in range(1, 7)}
    return max(windows, key=lambda code: (windows[code], -code))


def trim_distance(pick, means, near_db=NEAR_BEST_DB):
    """Codes from the pick to the nearest code whose mean SNDR lies within near_db of the best mean."""
    if pick not in means:
        raise SimulationError(f"trim: pick {pick} has no mean SNDR")
    best = max(means.values())
    good = [code for code, value in means.items() if value >= best - near_db]
    return min(abs(pick - code) for code in good), max(means, key=lambda code: (means[code], -code))


def trim(workdir, blocks):
    """The tester's capture at every code, and the row's seeds at every code to judge the pick."""
    tone = TRIM_BIN
    captures, means = {}, {}
    for code in range(8):
        parameters_at_code = coded(blocks, code)
        image = compile_model(workdir, parameters_at_code, f"trim_c{code}_s{TRIM_SEED}", TRIM_SEED)
        captures[code] = sine_record(workdir, image, f"trim_c{code}_s{TRIM_SEED}", tone)["sndr_db"]
        runs = []
        for seed in SEEDS:
            image = compile_model(workdir, parameters_at_code, f"trim_c{code}_s{seed}", seed)
            runs.append(sine_record(workdir, image, f"trim_c{code}_s{seed}", tone)["sndr_db"])
        means[code] = float(np.mean(runs))
    pick = trim_pick(captures)
    distance, best = trim_distance(pick, means)
    return pick, best, distance, captures, means


def print_blocks(blocks):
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
    print(f"resistor_noise_g1_nv = {blocks['resistor_noise_g1'] * 1e9:.2f}")
    print(f"resistor_noise_expected_nv = {blocks['resistor_noise_expected'] * 1e9:.2f}")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        blocks = block_runs(workdir)

        # production trim of R * C1, as the tester does it
        pick, best, distance, captures, means = trim(workdir, blocks)
        for code in range(8):
            print(f"trim_tau_ns_code{code} = {blocks['taus'][code] * 1e9:.2f}")
            print(f"trim_sndr_db_code{code} = {captures[code]:.2f}")
            print(f"trim_mean_sndr_db_code{code} = {means[code]:.2f}")
        print(f"trim_code = {pick}")
        print(f"trim_best_code = {best}")
        print(f"trim_off_codes = {distance}")

        # the rows at the picked code, with the first integrator as it runs there
        if pick != blocks["rc_code"]:
            blocks.update(first_integrator(workdir, pick))
        (workdir / "model_parameters.json").write_text(json.dumps(blocks, indent=1) + "\n")
        (workdir / "model_overrides.json").write_text(json.dumps(parameters(blocks), indent=1) + "\n")
        print(f"rc_code = {blocks['rc_code']}")
        print(f"rc_tau_ns = {blocks['taus'][blocks['rc_code']] * 1e9:.2f}")
        print_blocks(blocks)

        # SNDR and SFDR at G = 1: the worst over seeds and tones
        results, floors, cpu = [], [], []
        for seed in SEEDS:
            image = compile_model(workdir, blocks, f"model_s{seed}", seed)
            for tone in TONE_BINS:
                name = f"sine_s{seed}_bin{tone}"
                result = sine_record(workdir, image, name, tone)
                result.update(seed=seed, record=name)
                results.append(result)
                cpu.append(result["cpu"])
                print(f"sndr_db_seed{seed}_bin{tone} = {result['sndr_db']:.2f}")
                print(f"sfdr_db_seed{seed}_bin{tone} = {result['sfdr_db']:.2f}")

            # dynamic range: G = 1 full scale against the G = 8 floor referred to the input
            name = f"floor_g8_s{seed}"
            samples, _, seconds = run_model(
                workdir, image, name, SAMPLES, SKIP, 7, 0.0, amplitude_volts(FLOOR_DBFS, 8), FLOOR_BIN * FS / SAMPLES
            )
            cpu.append(seconds)
            floor = spectrum.noise_floor(samples, FS, 25e3, tone_bin=FLOOR_BIN)
            floors.append(10 * math.log10(0.5 / (floor / blocks["ratios"][7] ** 2)))
            print(f"floor_g8_dbfs_seed{seed} = {10 * math.log10(floor / 0.5):.2f}")
            print(f"dr_db_seed{seed} = {floors[-1]:.2f}")

        worst = spectrum.worst(results)
        shutil.copy(workdir / f"{worst['record']}.txt", workdir / "worst_tone.txt")
        for tone in TONE_BINS:
            print(f"tone_hz_bin{tone} = {tone * FS / SAMPLES:.2f}")
        print(f"worst_tone_bin = {worst['tone_bin']}")
        print(f"worst_seed = {worst['seed']}")
        print(f"sndr_db = {worst['sndr_db']:.2f}")
        print(f"sfdr_db = {spectrum.worst(results, 'sfdr_db')['sfdr_db']:.2f}")
        print(f"dr_db = {min(floors):.2f}")
        print(f"x1_peak = {max(result['x1_peak'] for result in results):.4f}")
        print(f"x2_peak = {max(result['x2_peak'] for result in results):.4f}")
        print(f"model_cpu_s = {max(cpu):.2f}")
    except (SimulationError, ValueError, OSError) as problem:
        sys.exit(f"model: {problem}")


if __name__ == "__main__":
    main()
