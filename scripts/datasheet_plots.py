#!/usr/bin/env python3
"""The datasheet's plots, made from recorded signoff run folders and the model's SNDR sweep."""

import argparse
import json
import math
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spectrum  # noqa: E402

GENERATOR = "scripts/datasheet_plots.py"
FS = 6.4e6
BAND = 25e3
SAMPLES = 65536
SKIP = 256
SWEEP_GAINS = (1, 8)
SWEEP_DBFS = tuple(range(-100, 1, 10)) + (-6, -3)
SNDR_LIMIT_DB = 76.0
SNDR_LIMIT_DBFS = -3.0
GAIN_LIMIT_PCT = 1.0

# R * C1 sweep at G = 1, -3 dBFS: the loop's k = c / (a1 * b) with c = 1/7, b = 1/4 and a1 = T / (R * C1)
RC_TAUS_NS = (420, 460, 500, 540, 580, 620, 660, 700, 760, 820, 880, 940, 1000)
RC_SEEDS = (1, 2, 3, 4)
RC_TONE_BINS = (31, 83, 157, 233)
RC_DBFS = -3.0
RC_JOBS = 3
K_PER_NS = 4.0 / (7.0 * 156.25)
RC_COLUMNS = ["corner", "tau_ns", "k", "seed", "bin", "sndr_db", "sfdr_db", "x1_peak", "x2_peak"]
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLORS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
TRIM_CODES = range(8)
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
HEADER = re.compile(r"^#\s*(\w+)\s*=\s*(.+)$")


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


def read_model_parameters(run):
    """Corner, folder, parameters and netlist source of a model run."""
    corner, folder = corner_folder(run, "model")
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
    return {"corner": corner, "folder": folder, "parameters": parameters, "source": netlist_source(run)}


def read_model_run(run):
    """A model run's parameters and printed figures, with the seed, tone and record of its worst SNDR."""
    model_run = read_model_parameters(run)
    log = model_run["folder"] / "command.log"
    figures = read_figures(log)
    for name in ("worst_tone_bin", "worst_seed", "sndr_db", "sfdr_db", "dr_db"):
        need(figures, name, log)
    tone, seed = figures["worst_tone_bin"], figures["worst_seed"]
    if tone != int(tone) or tone < 1:
        raise InputError(f"{log}: worst_tone_bin = {tone} is no bin")
    if seed != int(seed) or seed < 1:
        raise InputError(f"{log}: worst_seed = {seed} is no seed")
    model_run.update(
        figures=figures,
        tone_bin=int(tone),
        seed=int(seed),
        record=model_run["folder"] / f"sine_s{int(seed)}_bin{int(tone)}.txt",
    )
    return model_run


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


# R * C1 sweep table

def code_taus_ns(parameters, where):
    """R * C1 of the eight tuning codes, in ns, from the taus of a model run's parameters."""
    taus = parameters.get("taus")
    if not isinstance(taus, dict):
        raise InputError(f"{where}: no taus")
    values = []
    for code in TRIM_CODES:
        value = taus.get(str(code), taus.get(code))
        if not isinstance(value, (int, float)) or not 0 < value < 1e-5:
            raise InputError(f"{where}: no R * C1 for code {code}")
        values.append(value * 1e9)
    if values != sorted(values):
        raise InputError(f"{where}: R * C1 does not rise with the code")
    return values


def at_tau(parameters, tau_ns):
    """The run's parameters with C1 set for R * C1 = tau at the G = 1 input conductance."""
    changed = dict(parameters)
    changed["c1"] = tau_ns * 1e-9 * parameters["g_in"][0]
    return changed


def write_rc_table(path, rows, header):
    lines = [f"# R * C1 sweep of the model at G = 1, {RC_DBFS:g} dBFS, written by {GENERATOR} rc-sweep"]
    lines += [f"# {key} = {value}" for key, value in header.items()]
    lines.append(",".join(RC_COLUMNS))
    for row in rows:
        lines.append(f"{row['corner']},{row['tau_ns']:g},{row['k']:.4f},{row['seed']},{row['bin']},"
                     f"{row['sndr_db']:.3f},{row['sfdr_db']:.3f},{row['x1_peak']:.5f},{row['x2_peak']:.5f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_rc_table(path):
    """Header and rows of an R * C1 sweep table. Every corner must hold the same full grid of taus, seeds and bins."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no R * C1 sweep table {path}")
    header, rows, columns, seen = {}, [], None, set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            match = HEADER.match(text)
            if match:
                header[match.group(1)] = match.group(2).strip()
            continue
        if columns is None:
            columns = text.split(",")
            if columns != RC_COLUMNS:
                raise InputError(f"{path}:{number}: columns {text!r}, not {','.join(RC_COLUMNS)}")
            continue
        fields = text.split(",")
        try:
            if len(fields) != len(RC_COLUMNS):
                raise ValueError
            row = {"corner": fields[0], "tau_ns": float(fields[1]), "k": float(fields[2]), "seed": int(fields[3]),
                   "bin": int(fields[4]), "sndr_db": float(fields[5]), "sfdr_db": float(fields[6]),
                   "x1_peak": float(fields[7]), "x2_peak": float(fields[8])}
        except ValueError:
            raise InputError(f"{path}:{number}: not a row: {text!r}") from None
        if not all(math.isfinite(row[key]) for key in RC_COLUMNS[1:] if isinstance(row[key], float)):
            raise InputError(f"{path}:{number}: not a row: {text!r}")
        if abs(row["k"] - K_PER_NS * row["tau_ns"]) > 1e-3:
            raise InputError(f"{path}:{number}: k = {row['k']} does not belong to {row['tau_ns']:g} ns")
        key = (row["corner"], row["tau_ns"], row["seed"], row["bin"])
        if key in seen:
            raise InputError(f"{path}:{number}: {key} twice")
        seen.add(key)
        rows.append(row)
    if columns is None or not rows:
        raise InputError(f"{path}: no rows")
    corners = sorted({row["corner"] for row in rows},
                     key=lambda name: (CORNERS.index(name) if name in CORNERS else len(CORNERS), name))
    grid = None
    for corner in corners:
        for key in (f"run_{corner}", f"source_{corner}", f"code_taus_ns_{corner}"):
            if key not in header:
                raise InputError(f"{path}: no '# {key} = ...' line")
        mine = {(row["tau_ns"], row["seed"], row["bin"]) for row in rows if row["corner"] == corner}
        taus = {tau for tau, _, _ in mine}
        seeds = {seed for _, seed, _ in mine}
        bins = {tone for _, _, tone in mine}
        if len(mine) != len(taus) * len(seeds) * len(bins) or len(taus) < 3:
            raise InputError(f"{path}: {corner} holds {len(mine)} points, not a full grid of taus, seeds and bins")
        if grid is not None and (taus, seeds, bins) != grid:
            raise InputError(f"{path}: {corner} was swept over another grid than {corners[0]}")
        grid = (taus, seeds, bins)
        try:
            codes = [float(value) for value in header[f"code_taus_ns_{corner}"].split()]
        except ValueError:
            raise InputError(f"{path}: code_taus_ns_{corner} is not a list of numbers") from None
        if len(codes) != len(TRIM_CODES):
            raise InputError(f"{path}: code_taus_ns_{corner} holds {len(codes)} values, not 8")
    return header, corners, rows


def worst_over_seeds_and_tones(rows, corner):
    """Per tau of one corner: (tau_ns, k, worst SNDR, its seed, its bin, largest x1 and x2 peaks), ascending in tau."""
    by_tau = {}
    for row in rows:
        if row["corner"] == corner:
            by_tau.setdefault(row["tau_ns"], []).append(row)
    if not by_tau:
        raise InputError(f"no rows at {corner}")
    points = []
    for tau in sorted(by_tau):
        worst = min(by_tau[tau], key=lambda row: row["sndr_db"])
        points.append((tau, worst["k"], worst["sndr_db"], worst["seed"], worst["bin"],
                       max(row["x1_peak"] for row in by_tau[tau]), max(row["x2_peak"] for row in by_tau[tau])))
    return points


def below_limit(points, limit=SNDR_LIMIT_DB):
    """The taus whose worst SNDR misses the limit, ascending."""
    return sorted(tau for tau, _, sndr, *_ in points if sndr < limit)


# model bench's trim

def read_trim(path):
    """The trim figures that the model bench printed: taus, capture and mean SNDR at each code, and the pick."""
    figures = read_figures(path)
    trim = {"tau_ns": [], "capture_db": [], "mean_db": []}
    for code in TRIM_CODES:
        trim["tau_ns"].append(need(figures, f"trim_tau_ns_code{code}", path))
        trim["capture_db"].append(need(figures, f"trim_sndr_db_code{code}", path))
        trim["mean_db"].append(need(figures, f"trim_mean_sndr_db_code{code}", path))
    for name in ("trim_code", "trim_best_code"):
        value = need(figures, name, path)
        if value != int(value) or int(value) not in TRIM_CODES:
            raise InputError(f"{path}: {name} = {value} is no tuning code")
        trim[name] = int(value)
    trim["sndr_db"] = need(figures, "sndr_db", path)
    if trim["tau_ns"] != sorted(trim["tau_ns"]):
        raise InputError(f"{path}: R * C1 does not rise with the code")
    extra = sorted(name for name in figures if re.match(r"^trim_\w+_code(\d+)$", name)
                   and int(re.search(r"(\d+)$", name).group(1)) not in TRIM_CODES)
    if extra:
        raise InputError(f"{path}: figures for codes outside 0 to 7: {', '.join(extra)}")
    return trim


def read_trim_run(run):
    corner, folder = corner_folder(run, "model")
    return {"corner": corner, "trim": read_trim(folder / "command.log"), "source": netlist_source(run)}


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


def plot_sndr(path, header, curves, bench_dr_db):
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
        f"DR here {ranges['g1_fs_over_g8']:.1f} dB: G = 1 full scale over the input at which the G = 8 curve "
        f"crosses 0 dB SNDR (interpolated)",
        fontsize=10,
    )
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    caption = (
        f"Model with the {header['corner']} parameters of {header['run']} ({header['source']}), seed {header['seed']}. "
        f"The model bench's dr_db of that run, {bench_dr_db:.2f} dB (the lowest of its seeds), is G = 1 full scale "
        f"over the in-band noise floor at G = 8 under a -60 dBFS tone, referred to the input by code 7's path ratio "
        f"squared. "
        f"Noise from .noise densities (estimate). {GENERATOR}"
    )
    finish(pyplot, figure, path, caption)
    return ranges


def plot_rc(path, header, corners, rows):
    pyplot, figure, axes = figure_axes()
    summaries, outside = {}, []
    for corner in corners:
        points = worst_over_seeds_and_tones(rows, corner)
        summaries[corner] = points
        taus = [point[0] for point in points]
        worst = [point[2] for point in points]
        color = CORNER_COLORS.get(corner, "0.3")
        axes.plot(taus, worst, "o-", color=color, markersize=3, linewidth=1.2, label=corner)

        # tuning codes on the line, those outside the sweep named in the caption instead
        codes = [float(value) for value in header[f"code_taus_ns_{corner}"].split()]
        inside = [code for code, tau in enumerate(codes) if taus[0] <= tau <= taus[-1]]
        outside += [f"{corner} code {code} ({tau:.0f} ns)" for code, tau in enumerate(codes) if code not in inside]
        if inside:
            marks = [codes[code] for code in inside]
            levels = np.interp(marks, taus, worst)
            axes.plot(marks, levels, "|", color=color, markersize=12, markeredgewidth=1.5)
            for index in (0, -1):
                axes.annotate(str(inside[index]), (marks[index], levels[index]), textcoords="offset points",
                              xytext=(-3, 8), fontsize=7, color=color)
    axes.axhline(SNDR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1)
    axes.text(min(row["tau_ns"] for row in rows), SNDR_LIMIT_DB, f" limit {SNDR_LIMIT_DB:g} dB", color="tab:red",
              ha="left", va="bottom", fontsize=8)
    axes.set_xlabel("R * C1 (ns)")
    axes.set_ylabel("SNDR, worst of seeds and tones (dB)")
    scale = axes.secondary_xaxis("top", functions=(lambda tau: K_PER_NS * tau, lambda k: k / K_PER_NS))
    scale.set_xlabel("k = c / (a1 * b) = (16/7) * R * C1 / 625 ns", fontsize=8)
    seeds = sorted({row["seed"] for row in rows})
    bins = sorted({row["bin"] for row in rows})
    axes.set_title(
        f"Model SNDR at G = 1, {RC_DBFS:g} dBFS, against R * C1 at each corner's parameters\n"
        f"worst of seeds {', '.join(map(str, seeds))} and tone bins {', '.join(map(str, bins))}; "
        f"ticks mark the tuning codes",
        fontsize=10,
    )
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    runs = "; ".join(f"{corner}: {header[f'run_{corner}']} ({header[f'source_{corner}']})" for corner in corners)
    beyond = f" Below or above the sweep: {', '.join(outside)}." if outside else ""
    made = f" Sweep at commit {header['commit']}." if "commit" in header else ""
    caption = (f"Model with each corner's parameters, C1 set for each R * C1. Runs {runs}.{beyond}{made} "
               f"Noise from .noise densities (estimate). {GENERATOR}")
    finish(pyplot, figure, path, caption)
    return summaries


def plot_codes(path, trims):
    pyplot, figure, axes = figure_axes()
    codes = np.array(list(TRIM_CODES))
    for index, (run, trim_run) in enumerate(trims):
        corner, trim = trim_run["corner"], trim_run["trim"]
        color = CORNER_COLORS.get(corner, f"C{index}")
        pick = trim["trim_code"]
        axes.plot(codes, trim["capture_db"], "o-", color=color, markersize=4, linewidth=1.2,
                  label=f"{corner}: capture; pick code {pick} ({trim['tau_ns'][pick]:.0f} ns), "
                        f"sndr_g1 {trim['sndr_db']:.2f} dB there")
        axes.plot(codes, trim["mean_db"], "s--", color=color, markersize=3, linewidth=0.8,
                  label=f"{corner}: mean over the bench's seeds, best at code {trim['trim_best_code']}")
        axes.plot([pick], [trim["capture_db"][pick]], "*", color=color, markersize=16, markeredgecolor="black")
    axes.axhline(SNDR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1)
    axes.text(7.3, SNDR_LIMIT_DB, f"limit {SNDR_LIMIT_DB:g} dB", color="tab:red", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(codes)
    axes.set_xlim(-0.3, 7.3)
    axes.set_xlabel("Tuning code t2 t1 t0 (C1 rises with the code)")
    axes.set_ylabel("SNDR at G = 1, -3 dBFS, bin 83 (dB)")
    axes.set_title("Production trim on the model: SNDR against tuning code at each corner\n"
                   "stars mark the pick, the middle of the best three adjacent captures",
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower center", fontsize=7)
    runs = "; ".join(f"{trim_run['corner']}: {run_name(run)} ({trim_run['source']})" for run, trim_run in trims)
    caption = f"Model bench runs {runs}. Noise from .noise densities (estimate). {GENERATOR}"
    finish(pyplot, figure, path, caption)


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
    # A record too short for an SNDR, such as the transistor spectrum's, is labelled with its third harmonic.
    try:
        result = spectrum.analyse(bits, FS, BAND, tone_bin=tone)
        figure = f"SNDR {result['sndr_db']:.1f} dB"
    except spectrum.TooFewNoiseBins:
        result = spectrum.harmonic(bits, 3, FS, BAND, tone_bin=tone)
        figure = f"third harmonic {result['dbc']:.1f} dBc"
    bandwidth = spectrum.noise_bandwidth(count)
    power = spectrum.power_spectrum(bits) * bandwidth / spectrum.FULL_SCALE_POWER
    frequency = np.arange(power.size) * FS / count
    axes.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-25)), color=color, linewidth=0.6,
                  label=f"{label}: {figure}, {count} samples, NBW {bandwidth * FS / count:.0f} Hz")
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
        f"(bin {model_run['tone_bin']}, seed {model_run['seed']}, the worst of the bench's tones and seeds)\n"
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
    seed = model_run["seed"]
    image = bench.compile_model(work, model_run["parameters"], "sweep", seed)
    rows = []
    for gain in SWEEP_GAINS:
        for dbfs in sorted(SWEEP_DBFS):
            name = f"sweep_g{gain}_{-dbfs}dbfs"
            amplitude = bench.amplitude_volts(dbfs, gain)
            samples, _, _ = bench.run_model(work, image, name, SAMPLES, SKIP, gain - 1, 0.0, amplitude, frequency)
            result = spectrum.analyse(samples, FS, BAND, tone_bin=tone)
            rows.append((gain, dbfs, result["sndr_db"]))
            print(f"G = {gain}, {dbfs:4d} dBFS: SNDR {result['sndr_db']:7.2f} dB", flush=True)

    # The recorded run's worst record used the same seed, tone and skip, so its -3 dBFS point must come back.
    logged = model_run["figures"].get(f"sndr_db_seed{seed}_bin{tone}")
    again = dict(((gain, dbfs), sndr) for gain, dbfs, sndr in rows)[(1, -3)]
    if logged is None or abs(again - logged) > 0.01:
        raise InputError(f"the sweep gives {again:.2f} dB at G = 1, -3 dBFS, the recorded run {logged}")
    header = {
        "run": run_name(arguments.model_run),
        "corner": model_run["corner"],
        "tone_bin": tone,
        "seed": seed,
        "samples": SAMPLES,
        "source": model_run["source"],
    }
    write_sweep(arguments.table, rows, header)
    print(f"wrote {arguments.table}")


def sweep_point(bench, work, parameters, corner, tau, seed):
    """The model at one corner, R * C1 and seed, over every tone; one row a tone."""
    name = f"{corner}_tau{tau:g}_seed{seed}"
    image = bench.compile_model(work, at_tau(parameters, tau), name, seed)
    rows = []
    for tone in RC_TONE_BINS:
        record = f"{name}_bin{tone}"
        samples, swings, _ = bench.run_model(work, image, record, SAMPLES, SKIP, 0, 0.0,
                                             bench.amplitude_volts(RC_DBFS, 1), tone * FS / SAMPLES)
        result = spectrum.analyse(samples, FS, BAND, tone_bin=tone)
        for swing in ("x1_peak", "x2_peak"):
            if swing not in swings or not math.isfinite(swings[swing]):
                raise InputError(f"{record}: the model printed no {swing}")
        rows.append({"corner": corner, "tau_ns": tau, "k": K_PER_NS * tau, "seed": seed, "bin": tone,
                     "sndr_db": result["sndr_db"], "sfdr_db": result["sfdr_db"],
                     "x1_peak": swings["x1_peak"], "x2_peak": swings["x2_peak"]})
        (work / f"{record}.txt").unlink()
    return rows


def commit():
    """The checkout's commit, and whether the model or its bench differ from it."""
    import subprocess

    root = Path(__file__).resolve().parents[1]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "model", "benches/model.py"], cwd=root)
    except OSError:
        return "unknown"
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes to the model" if changed.returncode != 0 else "")


def rc_sweep(arguments):
    """Run the model over the R * C1 grid at each model run's corner and write the table."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import model as bench  # noqa: E402

    if not 1 <= arguments.jobs <= RC_JOBS:
        raise InputError(f"--jobs {arguments.jobs}: from 1 to {RC_JOBS}")
    runs = [(run, read_model_parameters(run)) for run in arguments.model_run]
    if len({model_run["corner"] for _, model_run in runs}) != len(runs):
        raise InputError("two model runs at one corner")
    header, tasks = {}, []
    for run, model_run in runs:
        corner = model_run["corner"]
        where = model_run["folder"] / "model_parameters.json"
        header[f"run_{corner}"] = run_name(run)
        header[f"source_{corner}"] = model_run["source"]
        taus = code_taus_ns(model_run["parameters"], where)
        header[f"code_taus_ns_{corner}"] = " ".join(f"{tau:.2f}" for tau in taus)
        work = Path(arguments.work).resolve() / corner
        work.mkdir(parents=True, exist_ok=True)
        tasks += [(bench, work, model_run["parameters"], corner, tau, seed) for tau in RC_TAUS_NS for seed in RC_SEEDS]

    rows = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for found in pool.map(lambda task: sweep_point(*task), tasks):
            rows += found
            worst = min(found, key=lambda row: row["sndr_db"])
            print(f"{worst['corner']} {worst['tau_ns']:g} ns seed {worst['seed']}: worst {worst['sndr_db']:.2f} dB "
                  f"at bin {worst['bin']}", flush=True)
    header["commit"] = commit()
    write_rc_table(arguments.table, rows, header)
    print(f"wrote {arguments.table}")


def rc_plot(arguments):
    out = Path(arguments.out)
    if not out.is_dir():
        raise InputError(f"no folder {out}")
    header, corners, rows = read_rc_table(arguments.table)
    summaries = plot_rc(out / "sndr_vs_rc.png", header, corners, rows)
    for corner, points in summaries.items():
        for tau, k, sndr, seed, tone, x1, x2 in points:
            print(f"{corner} {tau:6g} ns k {k:.3f}: worst {sndr:6.2f} dB (seed {seed}, bin {tone}), "
                  f"x1 {x1:.4f} V, x2 {x2:.4f} V")
        missed = below_limit(points)
        print(f"{corner}: below {SNDR_LIMIT_DB:g} dB at " + (", ".join(f"{tau:g}" for tau in missed) + " ns"
                                                             if missed else "no R * C1 of the sweep"))


def code_plot(arguments):
    out = Path(arguments.out)
    if not out.is_dir():
        raise InputError(f"no folder {out}")
    trims = [(run, read_trim_run(run)) for run in arguments.model_run]
    if len({trim_run["corner"] for _, trim_run in trims}) != len(trims):
        raise InputError("two model runs at one corner")
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import model as bench  # noqa: E402

    for run, trim_run in trims:
        trim = trim_run["trim"]
        expected = bench.trim_pick(dict(enumerate(trim["capture_db"])))
        if trim["trim_code"] != expected:
            raise InputError(f"{run}: the pick, code {trim['trim_code']}, is not the trim's pick from the printed "
                             f"captures, code {expected}")
    plot_codes(out / "sndr_vs_code.png", trims)
    for run, trim_run in trims:
        trim = trim_run["trim"]
        print(f"trim at {trim_run['corner']}: code {trim['trim_code']} ({trim['tau_ns'][trim['trim_code']]:.1f} ns), "
              f"best mean code {trim['trim_best_code']}, sndr_db {trim['sndr_db']:.2f}")


def plots(arguments):
    out = Path(arguments.out)
    if not out.is_dir():
        raise InputError(f"no folder {out}")

    # read every input before writing any plot
    header, curves = read_sweep(arguments.sweep)
    model_run = read_model_run(arguments.model_run)
    if header["run"] != run_name(arguments.model_run):
        raise InputError(f"{arguments.sweep} is a sweep of {header['run']}, not of {arguments.model_run}")
    record = spectrum.read_record(model_run["record"])
    result = check_model_record(record, model_run, arguments.model_run)
    gains = [(run, read_gain_run(run)) for run in arguments.gain_run]
    if len({gain["corner"] for _, gain in gains}) != len(gains):
        raise InputError("two gain runs at one corner")
    power = read_power_run(arguments.power_run)
    transistor = read_transistor_run(arguments.transistor_run) if arguments.transistor_run else None

    ranges = plot_sndr(out / "sndr_vs_amplitude.png", header, curves, model_run["figures"]["dr_db"])
    for gain in SWEEP_GAINS:
        best = peak(curves[gain])
        at_limit = dict(curves[gain])[SNDR_LIMIT_DBFS]
        print(f"sndr_g{gain}_minus3_db = {at_limit:.2f}")
        print(f"sndr_g{gain}_peak_db = {best[1]:.2f} at {best[0]:g} dBFS")
        print(f"dr_g{gain}_db = {ranges[gain]:.2f}")
    print(f"dr_g1_fs_over_g8_db = {ranges['g1_fs_over_g8']:.2f}")
    print(f"dr_bench_floor_db = {model_run['figures']['dr_db']:.2f}")

    plot_model_spectrum(out / "spectrum_model.png", record, model_run, arguments.model_run)
    print(f"spectrum_model_sndr_db = {result['sndr_db']:.2f}")
    if transistor is not None:
        both = plot_spectra(out / "spectrum_model_transistor.png", record, model_run, arguments.model_run,
                            transistor, arguments.transistor_run)
        if "sndr_db" in both[1]:
            print(f"spectrum_transistor_sndr_db = {both[1]['sndr_db']:.2f}")
        else:
            print(f"spectrum_transistor_harmonic3_dbc = {both[1]['dbc']:.2f}")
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

    rc_parser = commands.add_parser("rc-sweep", help="run the model over R * C1 at each corner and write its table")
    rc_parser.add_argument("--model-run", required=True, action="append", help="one per corner")
    rc_parser.add_argument("--work", required=True, help="folder for the sweep's records")
    rc_parser.add_argument("--table", required=True, help="the table to write")
    rc_parser.add_argument("--jobs", type=int, default=RC_JOBS, help=f"model runs at a time, at most {RC_JOBS}")

    rc_plot_parser = commands.add_parser("rc-plot", help="write sndr_vs_rc.png from the R * C1 sweep table")
    rc_plot_parser.add_argument("--table", required=True)
    rc_plot_parser.add_argument("--out", required=True)

    code_parser = commands.add_parser("code-plot", help="write sndr_vs_code.png from the model bench's trim")
    code_parser.add_argument("--model-run", required=True, action="append", help="one per corner")
    code_parser.add_argument("--out", required=True)

    arguments = parser.parse_args(argv)
    try:
        commands = {"sweep": sweep, "plots": plots, "rc-sweep": rc_sweep, "rc-plot": rc_plot, "code-plot": code_plot}
        commands[arguments.command](arguments)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
