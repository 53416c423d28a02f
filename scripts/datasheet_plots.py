#!/usr/bin/env python3
"""The datasheet's plots, made from recorded signoff run folders and the model's SNDR sweep."""

import argparse
import json
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spectrum  # noqa: E402

GENERATOR = "scripts/datasheet_plots.py"
FS = 6.4e6
BAND = 25e3
SAMPLES = 65536
SKIP = 256
SEED = 7
SWEEP_GAINS = (1, 8)
SWEEP_DBFS = tuple(range(-100, 1, 10)) + (-6, -3)
SNDR_LIMIT_DB = 76.0
SNDR_LIMIT_DBFS = -3.0
GAIN_LIMIT_PCT = 1.0
POWER_LIMIT_UW = 120.0
VDD = 1.2

# Supply-current budget at G = 8 (drystone-baseband architecture, Budgets), in uA
MODULATOR_BUDGET_UA = {
    "ota1": 40,
    "ota2": 15,
    "bias": 6,
    "quantizer and retiming": 2,
    "phase generator, DAC drivers, output": 8,
}
CONTROLLER_BUDGET_UA = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})$")
GAIN_CODE = re.compile(rf"^code (\d+): gain ({NUMBER}), error ({NUMBER}) %, offset ({NUMBER}) V$")


class InputError(ValueError):
    pass


# run folders

def bench_folders(run, bench):
    """The corner and the folders that signoff sim left for bench under run/spec/bench.

    A mismatch run leaves one folder a sample (tt_sample_1, ...), all of one corner.
    """
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise InputError(f"{run}: no {bench} run (no {base})")
    folders = sorted(path for path in base.iterdir() if path.is_dir())
    corners = {re.sub(r"_sample_\d+$", "", path.name) for path in folders}
    if len(corners) != 1:
        raise InputError(f"{base}: corners {sorted(corners)}, one expected")
    return corners.pop(), folders


def corner_folder(run, bench):
    """The one corner folder of a run without mismatch samples."""
    corner, folders = bench_folders(run, bench)
    if len(folders) != 1:
        raise InputError(f"{Path(run) / 'spec' / bench}: {len(folders)} folders, one expected")
    return corner, folders[0]


def netlist_source(run):
    """Which cells of the run came from layout and which from schematic, as a short phrase."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise InputError(f"{run}: no netlists folder, so the source is unknown")
    schematic, extracted = [], []
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name[: -len(".schematic.spice")])
        else:
            extracted.append(path.stem)
    if not schematic and not extracted:
        raise InputError(f"{folder}: no cell netlists")
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted")
    if schematic:
        parts.append(f"{', '.join(schematic)} schematic")
    return "; ".join(parts)


def run_name(run):
    return Path(run).as_posix().rstrip("/")


# printed figures

def read_figures(path):
    """The 'name = number' lines of a log. A name printed twice, or a 'name =' line that is no number, fails."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no log {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        match = FIGURE.match(text)
        if match:
            name = match.group(1)
            if name in figures:
                raise InputError(f"{path}:{number}: {name} printed twice")
            figures[name] = float(match.group(2))
        elif re.match(r"^\w+\s*=", text):
            raise InputError(f"{path}:{number}: not a figure: {text!r}")
    return figures


def need(figures, name, path):
    if name not in figures:
        raise InputError(f"{path}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise InputError(f"{path}: {name} = {value}")
    return value


def read_model_run(run):
    """Corner, folder, parameters and printed figures of a model run."""
    corner, folder = corner_folder(run, "model")
    log = folder / "command.log"
    figures = read_figures(log)
    for name in ("worst_tone_bin", "sndr_db", "sfdr_db", "dr_db"):
        need(figures, name, log)
    tone = figures["worst_tone_bin"]
    if tone != int(tone) or tone < 1:
        raise InputError(f"{log}: worst_tone_bin = {tone} is no bin")
    parameters_path = folder / "model_parameters.json"
    try:
        parameters = json.loads(parameters_path.read_text())
    except OSError as error:
        raise InputError(f"cannot read {parameters_path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{parameters_path}: {error}") from None
    for key in ("g_in", "g_dac", "c1", "noise_g1", "noise_g8"):
        if key not in parameters:
            raise InputError(f"{parameters_path}: no {key}")
    return {
        "corner": corner,
        "folder": folder,
        "figures": figures,
        "parameters": parameters,
        "tone_bin": int(tone),
        "source": netlist_source(run),
    }


def read_gain_log(path):
    """Signed error in % of each gain code, keyed by G = code + 1, from the gain bench's log.

    The bench prints the error as a magnitude, so the sign is taken from the printed gain, and the two must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no gain log {path}")
    errors = {}
    printed_worst = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if "a ramp missed its window" in text:
            raise InputError(f"{path}:{number}: {text}")
        if re.match(r"^code \d+:", text):
            match = GAIN_CODE.match(text)
            if not match:
                raise InputError(f"{path}:{number}: not a gain line: {text!r}")
            code, gain, error = int(match.group(1)), float(match.group(2)), float(match.group(3))
            ratio = code + 1
            if code > 7 or ratio in errors:
                raise InputError(f"{path}:{number}: code {code} is out of range or repeated")
            # six printed digits of the gain hold the error to about 0.001%
            from_gain = 100 * (gain / ratio - 1)
            if error < 0 or abs(abs(from_gain) - error) > 2e-3:
                raise InputError(f"{path}:{number}: gain {gain} gives {from_gain:.4f}%, the log says {error}%")
            errors[ratio] = math.copysign(error, from_gain)
        elif text.startswith("error_pct"):
            match = FIGURE.match(text)
            if not match:
                raise InputError(f"{path}:{number}: not a figure: {text!r}")
            printed_worst = float(match.group(2))
    missing = sorted(set(range(1, 9)) - set(errors))
    if missing:
        raise InputError(f"{path}: no gain line for G = {', '.join(map(str, missing))}")
    if printed_worst is None:
        raise InputError(f"{path}: no error_pct, so the bench gave no figures")
    if abs(max(abs(value) for value in errors.values()) - printed_worst) > 2e-3:
        raise InputError(f"{path}: error_pct = {printed_worst} is not the worst of the codes")
    return errors


def worst_codes(samples):
    """Per code, the error of largest magnitude over the samples, sign kept."""
    samples = list(samples)
    if not samples:
        raise InputError("no gain samples")
    return {ratio: max((sample[ratio] for sample in samples), key=abs) for ratio in samples[0]}


def read_gain_run(run):
    """Corner, per-code errors (worst over the run's samples), their spread and the sample count of a gain run."""
    corner, folders = bench_folders(run, "gain")
    samples = [read_gain_log(folder / "run.log") for folder in folders]
    spread = {ratio: (min(sample[ratio] for sample in samples), max(sample[ratio] for sample in samples))
              for ratio in samples[0]}
    return {
        "corner": corner,
        "errors": worst_codes(samples),
        "spread": spread,
        "samples": len(samples),
        "source": netlist_source(run),
    }


def read_power_run(run):
    corner, folder = corner_folder(run, "power")
    log = folder / "command.log"
    figures = read_figures(log)
    modulator = need(figures, "modulator_uw", log)
    logic = need(figures, "logic_uw", log)
    total = need(figures, "total_uw", log)
    if modulator <= 0 or logic <= 0:
        raise InputError(f"{log}: a power that is not positive")
    if abs(modulator + logic - total) > 0.02:
        raise InputError(f"{log}: modulator_uw + logic_uw = {modulator + logic:.3f}, total_uw = {total}")
    return {"corner": corner, "modulator_uw": modulator, "logic_uw": logic, "total_uw": total,
            "source": netlist_source(run)}


# SNDR sweep table

def write_sweep(path, rows, header):
    lines = [f"# SNDR sweep of the model, written by {GENERATOR} sweep"]
    lines += [f"# {key} = {value}" for key, value in header.items()]
    lines.append("gain,dbfs,sndr_db")
    lines += [f"{gain},{dbfs:g},{sndr:.3f}" for gain, dbfs, sndr in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path):
    """Header and {gain: [(dbfs, sndr_db), ...] ascending} of a sweep table."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no sweep table {path}")
    header, curves, columns = {}, {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            match = re.match(r"^#\s*(\w+)\s*=\s*(.+)$", text)
            if match:
                header[match.group(1)] = match.group(2).strip()
            continue
        if columns is None:
            columns = text.split(",")
            if columns != ["gain", "dbfs", "sndr_db"]:
                raise InputError(f"{path}:{number}: columns {text!r}, not gain,dbfs,sndr_db")
            continue
        fields = text.split(",")
        try:
            gain, dbfs, sndr = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise InputError(f"{path}:{number}: not a row: {text!r}") from None
        if len(fields) != 3 or not (math.isfinite(dbfs) and math.isfinite(sndr)):
            raise InputError(f"{path}:{number}: not a row: {text!r}")
        curve = curves.setdefault(gain, {})
        if dbfs in curve:
            raise InputError(f"{path}:{number}: G = {gain} at {dbfs:g} dBFS twice")
        curve[dbfs] = sndr
    for key in ("run", "corner", "tone_bin", "seed", "samples", "source"):
        if key not in header:
            raise InputError(f"{path}: no '# {key} = ...' line")
    if sorted(curves) != list(SWEEP_GAINS):
        raise InputError(f"{path}: gains {sorted(curves)}, not {list(SWEEP_GAINS)}")
    for gain, curve in curves.items():
        if SNDR_LIMIT_DBFS not in curve or len(curve) < 3:
            raise InputError(f"{path}: G = {gain} has {len(curve)} points, or none at {SNDR_LIMIT_DBFS:g} dBFS")
    return header, {gain: sorted(curve.items()) for gain, curve in curves.items()}


def zero_crossing(curve):
    """The input level (dBFS) at which SNDR reaches 0 dB, interpolated between the points either side.

    The curve is read upwards from its lowest point, so overload near full scale does not count.
    """
    for (low_dbfs, low_sndr), (high_dbfs, high_sndr) in zip(curve, curve[1:]):
        if low_sndr < 0 <= high_sndr:
            return low_dbfs + (high_dbfs - low_dbfs) * (0 - low_sndr) / (high_sndr - low_sndr)
    raise InputError("the SNDR curve does not rise through 0 dB")


def peak(curve):
    return max(curve, key=lambda point: point[1])


def dynamic_range(curves):
    """Per gain, the range from the 0 dB SNDR point to full scale, and the G = 1 full scale over the G = 8 one."""
    ranges = {gain: -zero_crossing(curve) for gain, curve in curves.items()}
    # dBFS of G = 8 sit 20 log 8 below those of G = 1 at the input pins
    ranges["g1_fs_over_g8"] = ranges[8] + 20 * math.log10(8)
    return ranges


# plots

def figure_axes():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(8, 4.5), dpi=100)
    return pyplot, figure, axes


def shrink(path):
    """Store the PNG with a 128-colour palette. A spectrum's dense trace otherwise costs 100 kB in anti-aliasing."""
    from PIL import Image

    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=128)
    small.save(path, optimize=True)


def finish(pyplot, figure, path, caption):
    lines = textwrap.wrap(caption, 150)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.03 * len(lines), 1, 1))
    figure.savefig(path)
    pyplot.close(figure)
    shrink(path)


def plot_sndr(path, header, curves):
    pyplot, figure, axes = figure_axes()
    ranges = dynamic_range(curves)
    for gain, color in zip(SWEEP_GAINS, ("tab:blue", "tab:orange")):
        levels, sndr = zip(*curves[gain])
        at_limit = dict(curves[gain])[SNDR_LIMIT_DBFS]
        axes.plot(levels, sndr, "o-", color=color, markersize=4,
                  label=f"G = {gain}: {at_limit:.2f} dB at -3 dBFS, 0 dB at {-ranges[gain]:.1f} dBFS")
    axes.plot([SNDR_LIMIT_DBFS], [SNDR_LIMIT_DB], "v", color="tab:red", markersize=9,
              label=f"limit: {SNDR_LIMIT_DB:g} dB at -3 dBFS, G = 1")
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlim(-105, 5)
    axes.set_xlabel("Input amplitude (dBFS of the gain's full scale)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(
        f"Model SNDR at {header['corner']}, tone bin {header['tone_bin']} of {header['samples']}, 25 kHz band\n"
        f"Dynamic range from 0 dB SNDR at G = 8 to full scale at G = 1: {ranges['g1_fs_over_g8']:.1f} dB",
        fontsize=10,
    )
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    caption = (
        f"Model with the {header['corner']} parameters of {header['run']} ({header['source']}), seed {header['seed']}. "
        f"Noise from .noise densities (estimate). {GENERATOR}"
    )
    finish(pyplot, figure, path, caption)
    return ranges


def check_model_record(record, model_run, run):
    """The worst tone's record must give the SNDR that its run printed."""
    result = spectrum.analyse(record, FS, BAND, tone_bin=model_run["tone_bin"])
    logged = model_run["figures"]["sndr_db"]
    if abs(result["sndr_db"] - logged) > 0.01:
        raise InputError(f"{run}: the record gives {result['sndr_db']:.2f} dB, the log {logged:.2f} dB")
    return result


def draw_spectrum(axes, record, tone, label, color):
    """One record's spectrum in dBFS, scaled as spectrum.plot scales it, so that a tone reads its level."""
    bits = spectrum.check_record(record)
    count = bits.size
    result = spectrum.analyse(bits, FS, BAND, tone_bin=tone)
    bandwidth = spectrum.noise_bandwidth(count)
    power = spectrum.power_spectrum(bits) * bandwidth / spectrum.FULL_SCALE_POWER
    frequency = np.arange(power.size) * FS / count
    axes.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-25)), color=color, linewidth=0.6,
                  label=f"{label}: SNDR {result['sndr_db']:.1f} dB, {count} samples, NBW {bandwidth * FS / count:.0f} Hz")
    return result


def band_edge_line(axes):
    axes.axvline(BAND, color="black", linestyle="--", linewidth=1)
    axes.text(BAND, 5, " band edge", va="bottom", fontsize=8)
    axes.set_xlabel("Frequency (Hz)")
    axes.grid(True, which="both", linewidth=0.3)


def plot_model_spectrum(path, record, model_run, run):
    pyplot, figure, axes = figure_axes()
    result = draw_spectrum(axes, record, model_run["tone_bin"], "model", "tab:blue")
    band_edge_line(axes)
    axes.set_xlim(FS / len(record), FS / 2)
    axes.set_ylim(-160, 20)
    axes.set_ylabel("dBFS in the NBW")
    axes.set_title(
        f"Model output at {model_run['corner']}, G = 1, {result['signal_dbfs']:.2f} dBFS at {result['tone_hz']:.1f} Hz "
        f"(bin {model_run['tone_bin']}, the worst tone)\n"
        f"SNDR {result['sndr_db']:.2f} dB, SFDR {result['sfdr_db']:.2f} dB in 25 kHz",
        fontsize=10,
    )
    caption = (
        f"Model run {run_name(run)}, parameters from its {model_run['corner']} block decks ({model_run['source']}). "
        f"Noise from .noise densities (estimate). {GENERATOR}"
    )
    finish(pyplot, figure, path, caption)


def read_transistor_run(run):
    corner, folder = corner_folder(run, "spectrum")
    return {"corner": corner, "record": spectrum.read_record(folder / "spectrum_bits.txt"),
            "source": netlist_source(run)}


def plot_spectra(path, model_record, model_run, run, transistor, transistor_run):
    pyplot, figure, axes = figure_axes()
    summaries = [
        draw_spectrum(axes, model_record, model_run["tone_bin"], f"model, {run_name(run)}", "tab:blue"),
        draw_spectrum(axes, transistor["record"], None, f"transistor, {run_name(transistor_run)}", "tab:orange"),
    ]
    band_edge_line(axes)
    axes.set_xlim(FS / min(len(model_record), len(transistor["record"])), FS / 2)
    axes.set_ylim(-160, 20)
    axes.set_ylabel("dBFS in each record's NBW")
    axes.set_title(
        f"Model ({model_run['corner']}) and transistor ({transistor['corner']}) spectra, G = 1, -3 dBFS", fontsize=10
    )
    axes.legend(loc="lower right", fontsize=8)
    caption = (
        f"Model parameters: {model_run['source']}. Transistor run: {transistor['source']}. "
        f"Model noise from .noise densities (estimate), and the transistor transient carries no device noise. {GENERATOR}"
    )
    finish(pyplot, figure, path, caption)
    return summaries


def plot_gain(path, runs):
    pyplot, figure, axes = figure_axes()
    ratios = np.arange(1, 9)
    width = 0.8 / len(runs)
    for index, (run, gain) in enumerate(runs):
        errors = [gain["errors"][ratio] for ratio in ratios]
        places = ratios + (index - (len(runs) - 1) / 2) * width
        axes.bar(places, errors, width, label=f"{gain['corner']} ({run_name(run)})")
        if gain["samples"] > 1:
            low, high = zip(*(gain["spread"][ratio] for ratio in ratios))
            axes.vlines(places, low, high, color="black", linewidth=1)
    for sign in (1, -1):
        axes.axhline(sign * GAIN_LIMIT_PCT, color="tab:red", linestyle="--", linewidth=1)
    axes.text(8.95, GAIN_LIMIT_PCT, "limit", color="tab:red", ha="right", va="bottom", fontsize=8)
    axes.axhline(0, color="0.3", linewidth=0.6)
    axes.set_xticks(ratios)
    axes.set_xlim(0.4, 9.0)
    axes.set_ylim(-1.25 * GAIN_LIMIT_PCT, 1.25 * GAIN_LIMIT_PCT)
    axes.set_xlabel("Gain G = code + 1")
    axes.set_ylabel("Gain error against G (%)")
    counts = sorted({gain["samples"] for _, gain in runs})
    if counts == [1]:
        sampled = "one run a corner"
    else:
        sampled = f"bars the largest of {'/'.join(map(str, counts))} mismatch samples, lines their range"
    axes.set_title(f"Gain error of each code against G, transistor gain bench\n{sampled}", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    sources = sorted({gain["source"] for _, gain in runs})
    finish(pyplot, figure, path, f"Transistor gain bench: {' / '.join(sources)}. {GENERATOR}")


def plot_power(path, run, power):
    pyplot, figure, axes = figure_axes()
    budget_modulator = VDD * sum(MODULATOR_BUDGET_UA.values())
    budget_controller = VDD * CONTROLLER_BUDGET_UA
    labels = ["budget at 1.2 V", f"power bench, {power['corner']}"]
    modulator = [budget_modulator, power["modulator_uw"]]
    controller = [budget_controller, power["logic_uw"]]
    axes.barh(labels, modulator, color="tab:blue", label="modulator")
    axes.barh(labels, controller, left=modulator, color="tab:orange", label="test controller, held in reset")
    for row, (first, second) in enumerate(zip(modulator, controller)):
        axes.text(first / 2, row, f"{first:.2f}", color="white", ha="center", va="center", fontsize=9)
        axes.text(first + second + 1, row, f"+ {second:.2f} = {first + second:.1f} uW", va="center", fontsize=9)
    axes.axvline(POWER_LIMIT_UW, color="tab:red", linestyle="--", linewidth=1)
    axes.text(POWER_LIMIT_UW - 1, 1.45, f"limit {POWER_LIMIT_UW:g} uW", color="tab:red", ha="right", fontsize=8)
    axes.set_xlim(0, 1.1 * POWER_LIMIT_UW)
    axes.set_ylim(-0.6, 1.6)
    axes.set_xlabel("Supply power at G = 8 (uW)")
    axes.set_title(f"Supply power at G = 8, {power['corner']}, against the supply-current budget", fontsize=10)
    axes.legend(loc="lower right", fontsize=8)
    caption = (
        f"Power bench run {run_name(run)} ({power['source']}). Budget: supply current at G = 8 from the "
        f"Budgets of the drystone-baseband architecture, at 1.2 V. {GENERATOR}"
    )
    finish(pyplot, figure, path, caption)


# commands

def sweep(arguments):
    """Run the model over the amplitude grid at both gains and write the table."""
    benches = Path(__file__).resolve().parents[1] / "benches"
    sys.path.insert(0, str(benches))
    import model as bench  # noqa: E402

    model_run = read_model_run(arguments.model_run)
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tone = model_run["tone_bin"]
    frequency = tone * FS / SAMPLES
    image = bench.compile_model(work, model_run["parameters"], "sweep", SEED)
    rows = []
    for gain in SWEEP_GAINS:
        for dbfs in sorted(SWEEP_DBFS):
            name = f"sweep_g{gain}_{-dbfs}dbfs"
            amplitude = bench.amplitude_volts(dbfs, gain)
            samples, _, _ = bench.run_model(work, image, name, SAMPLES, SKIP, gain - 1, 0.0, amplitude, frequency)
            result = spectrum.analyse(samples, FS, BAND, tone_bin=tone)
            rows.append((gain, dbfs, result["sndr_db"]))
            print(f"G = {gain}, {dbfs:4d} dBFS: SNDR {result['sndr_db']:7.2f} dB", flush=True)

    # The recorded run used the same seed, tone and skip, so its -3 dBFS point must come back.
    logged = model_run["figures"].get(f"sndr_db_bin{tone}")
    again = dict(((gain, dbfs), sndr) for gain, dbfs, sndr in rows)[(1, -3)]
    if logged is None or abs(again - logged) > 0.01:
        raise InputError(f"the sweep gives {again:.2f} dB at G = 1, -3 dBFS, the recorded run {logged}")
    header = {
        "run": run_name(arguments.model_run),
        "corner": model_run["corner"],
        "tone_bin": tone,
        "seed": SEED,
        "samples": SAMPLES,
        "source": model_run["source"],
    }
    write_sweep(arguments.table, rows, header)
    print(f"wrote {arguments.table}")


def plots(arguments):
    out = Path(arguments.out)
    if not out.is_dir():
        raise InputError(f"no folder {out}")

    # read every input before writing any plot
    header, curves = read_sweep(arguments.sweep)
    model_run = read_model_run(arguments.model_run)
    if header["run"] != run_name(arguments.model_run):
        raise InputError(f"{arguments.sweep} is a sweep of {header['run']}, not of {arguments.model_run}")
    record = spectrum.read_record(model_run["folder"] / f"sine_bin{model_run['tone_bin']}.txt")
    result = check_model_record(record, model_run, arguments.model_run)
    gains = [(run, read_gain_run(run)) for run in arguments.gain_run]
    if len({gain["corner"] for _, gain in gains}) != len(gains):
        raise InputError("two gain runs at one corner")
    power = read_power_run(arguments.power_run)
    transistor = read_transistor_run(arguments.transistor_run) if arguments.transistor_run else None

    ranges = plot_sndr(out / "sndr_vs_amplitude.png", header, curves)
    for gain in SWEEP_GAINS:
        best = peak(curves[gain])
        at_limit = dict(curves[gain])[SNDR_LIMIT_DBFS]
        print(f"sndr_g{gain}_minus3_db = {at_limit:.2f}")
        print(f"sndr_g{gain}_peak_db = {best[1]:.2f} at {best[0]:g} dBFS")
        print(f"dr_g{gain}_db = {ranges[gain]:.2f}")
    print(f"dr_g1_fs_over_g8_db = {ranges['g1_fs_over_g8']:.2f}")

    plot_model_spectrum(out / "spectrum_model.png", record, model_run, arguments.model_run)
    print(f"spectrum_model_sndr_db = {result['sndr_db']:.2f}")
    if transistor is not None:
        both = plot_spectra(out / "spectrum_model_transistor.png", record, model_run, arguments.model_run,
                            transistor, arguments.transistor_run)
        print(f"spectrum_transistor_sndr_db = {both[1]['sndr_db']:.2f}")
    else:
        print("no transistor run given, so no spectrum_model_transistor.png")

    plot_gain(out / "gain_codes.png", gains)
    for run, gain in gains:
        errors = ", ".join(f"G{ratio} {gain['errors'][ratio]:+.3f}" for ratio in range(1, 9))
        print(f"gain error % at {gain['corner']} ({gain['samples']} runs): {errors}")

    plot_power(out / "power.png", arguments.power_run, power)
    print(f"power_uw = {power['modulator_uw']:.2f} + {power['logic_uw']:.2f} = {power['total_uw']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from recorded signoff runs")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep_parser = commands.add_parser("sweep", help="run the model's SNDR sweep and write its table")
    sweep_parser.add_argument("--model-run", required=True, help="signoff --out folder of a model run")
    sweep_parser.add_argument("--work", required=True, help="folder for the sweep's records")
    sweep_parser.add_argument("--table", required=True, help="the sweep table to write")

    plots_parser = commands.add_parser("plots", help="write the PNGs")
    plots_parser.add_argument("--model-run", required=True)
    plots_parser.add_argument("--sweep", required=True, help="table written by the sweep command")
    plots_parser.add_argument("--gain-run", required=True, action="append", help="one per corner")
    plots_parser.add_argument("--power-run", required=True)
    plots_parser.add_argument("--transistor-run", help="signoff --out folder of a transistor spectrum run")
    plots_parser.add_argument("--out", required=True, help="folder for the PNGs")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sweep":
            sweep(arguments)
        else:
            plots(arguments)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
