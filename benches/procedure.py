#!/usr/bin/env python3
"""procedure: the production test procedure's worked example, on the model through the controller."""
import argparse
import json
import re
import sys
from pathlib import Path

from logic import FINISH, run_folder, simulate

SOURCES = ["rtl/testctl.sv", "model/modulator.sv", "benches/procedure_tb.sv"]
CODES = range(8)
KINDS = ("short", "plus", "minus")
OFFSET_CODE = 7

# The worked example's model: OTA1 1.5 mV off, the input paths 0.1% high at even codes and low at odd ones.
EXAMPLE = {"offset1": 1.5e-3}
for code in CODES:
    EXAMPLE[f"g_in{code}"] = (code + 1) / 240.0e3 * (1.001 if code % 2 == 0 else 0.999)

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
PARAMETER = re.compile(rf"^parameter (\w+) = ({NUMBER})$")
READING = re.compile(rf"^reading code=(\d+) input=(\w+) volts=({NUMBER}) window=(\d+) count=(\d+)$")
MODEL_NAMES = ("offset1", "vref", "g_dac", "r_drive", "a0_1", "b", "c")
MODEL_NAMES += tuple(f"g_in{code}" for code in CODES)


class ProcedureError(Exception):
    pass


# arithmetic of the procedure

def mean(count, window):
    """Bitstream mean of a count of ones, from -1 to +1."""
    if window <= 0 or not 0 <= count <= window:
        raise ProcedureError(f"count {count} does not fit a window of {window}")
    return 2.0 * count / window - 1.0


def gain(plus, minus, vref):
    """Gain from two DC readings, each (volts at the pins, mean); the offset drops out of the difference."""
    (volts_plus, mean_plus), (volts_minus, mean_minus) = plus, minus
    if volts_plus == volts_minus:
        raise ProcedureError("the two readings were taken at the same input")
    return vref * (mean_plus - mean_minus) / (volts_plus - volts_minus)


def ota1_offset(short_mean, measured_gain, vref):
    """OTA1's input offset from the shorted mean, which the loop scales by G + 1."""
    return vref * short_mean / (measured_gain + 1.0)


def input_offset(short_mean, measured_gain, vref):
    """The offset referred to the input pins at that code."""
    return vref * short_mean / measured_gain


def model_gain(parameters, code):
    """The model's own path ratio, and its DC gain, which OTA1's finite gain lowers.

    OTA1's summing node sits x1 / a0_1 away from its offset, and the second integrator holds the mean of x1 at
    (c / b) vref times the bitstream mean, so the count sees G / (1 + (G + 1) (c / b) / a0_1).
    """
    ratio = parameters[f"g_in{code}"] * (1.0 / parameters["g_dac"] + parameters["r_drive"])
    loading = (ratio + 1.0) * parameters["c"] / parameters["b"] / parameters["a0_1"]
    return ratio, ratio / (1.0 + loading)


def step_ratios(gains):
    """Each code's gain over that of code 0 (G = 1), in which the reference cancels."""
    if 0 not in gains:
        raise ProcedureError("no gain at code 0 to refer the steps to")
    if gains[0] == 0:
        raise ProcedureError("the gain at code 0 is zero")
    return {code: value / gains[0] for code, value in gains.items()}


def worst(gaps):
    """The code whose gap is largest in magnitude, and that gap."""
    if not gaps:
        raise ProcedureError("no gap to judge")
    code = max(gaps, key=lambda key: abs(gaps[key]))
    return code, gaps[code]


# bench output

def parse(lines):
    """The model's parameters and every reading, keyed (code, kind); anything else is an error."""
    parameters = {}
    readings = {}
    for line in lines:
        if match := PARAMETER.match(line):
            parameters[match.group(1)] = float(match.group(2))
        elif match := READING.match(line):
            key = (int(match.group(1)), match.group(2))
            if key in readings:
                raise ProcedureError(f"reading {key} printed twice")
            readings[key] = (float(match.group(3)), mean(int(match.group(5)), int(match.group(4))),
                             int(match.group(5)), int(match.group(4)))
        elif not FINISH.match(line):
            raise ProcedureError(f"unexpected line from the bench: {line!r}")
    missing = [name for name in MODEL_NAMES if name not in parameters]
    missing += [f"{code} {kind}" for code in CODES for kind in KINDS if (code, kind) not in readings]
    if missing:
        raise ProcedureError(f"missing from the bench's output: {', '.join(missing)}")
    return parameters, readings


def derive(parameters, readings, vref=None):
    """Per code: counts, the model's gains, the derived gain, step ratio and offsets, and their gaps to the model (%).

    vref is the tester's reading of VREFP - VREFN, the model's own reference when not given.
    """
    if vref is None:
        vref = parameters["vref"]
    if not vref > 0:
        raise ProcedureError(f"a reference of {vref} V")
    rows = []
    for code in CODES:
        short, plus, minus = (readings[(code, kind)] for kind in KINDS)
        window = short[3]
        ratio, dc_gain = model_gain(parameters, code)
        measured = gain(plus[:2], minus[:2], vref)
        rows.append({
            "code": code,
            "counts": (short[2], plus[2], minus[2]),
            "ratio": ratio,
            "dc_gain": dc_gain,
            "gain": measured,
            "gap_pct": 100.0 * (measured / dc_gain - 1.0),
            "offset1": ota1_offset(short[1], measured, vref),
            "input_offset": input_offset(short[1], measured, vref),
            "offset1_lsb": vref * 2.0 / window / (measured + 1.0),
            "gain_lsb_pct": 100.0 * 2.0 / window / (plus[1] - minus[1]),
        })

    # steps against code 0, from the readings and from the model alike
    steps = step_ratios({row["code"]: row["gain"] for row in rows})
    model_steps = step_ratios({row["code"]: row["dc_gain"] for row in rows})
    for row in rows:
        row["step"] = steps[row["code"]]
        row["model_step"] = model_steps[row["code"]]
        row["step_gap_pct"] = 100.0 * (row["step"] / row["model_step"] - 1.0)
    return rows


def report(parameters, rows, vref):
    print("| Code | Short | +0.5 FS | -0.5 FS | Path ratio | Model DC gain | Derived gain | Gap (%) "
          "| Model step | Derived step | Step gap (%) | OTA1 offset (mV) | Input offset (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        cells = [str(row["code"]), *(str(count) for count in row["counts"]), f"{row['ratio']:.5f}",
                 f"{row['dc_gain']:.5f}", f"{row['gain']:.5f}", f"{row['gap_pct']:+.3f}",
                 f"{row['model_step']:.5f}", f"{row['step']:.5f}", f"{row['step_gap_pct']:+.3f}",
                 f"{row['offset1'] * 1e3:.3f}", f"{row['input_offset'] * 1e3:.3f}"]
        print(f"| {' | '.join(cells)} |")
    code, gap = worst({row["code"]: row["gap_pct"] for row in rows})
    step_code, step_gap = worst({row["code"]: row["step_gap_pct"] for row in rows if row["code"] != 0})
    chosen = rows[OFFSET_CODE]
    print(f"vref_model_v = {parameters['vref']:.6f}")
    print(f"vref_reading_v = {vref:.6f}")
    print(f"offset1_model_mv = {parameters['offset1'] * 1e3:.4f}")
    print(f"offset1_derived_mv = {chosen['offset1'] * 1e3:.4f}")
    print(f"offset1_lsb_mv = {chosen['offset1_lsb'] * 1e3:.4f}")
    print(f"gain_gap_worst_code = {code}")
    print(f"gain_gap_worst_pct = {gap:+.4f}")
    print(f"gain_lsb_pct = {rows[code]['gain_lsb_pct']:.4f}")
    print(f"step_gap_worst_code = {step_code}")
    print(f"step_gap_worst_pct = {step_gap:+.4f}")


def model_defines(values):
    return "-DMODEL_PARAMS=" + ",".join(f".{name}({value!r})" for name, value in values.items())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path,
                        help="JSON of model parameters to run with, in place of the worked example's")
    parser.add_argument("--vref-reading", type=float, metavar="VOLTS",
                        help="the tester's reading of VREFP - VREFN, the model's own reference by default")
    arguments = parser.parse_args()
    values = EXAMPLE
    if arguments.params:
        try:
            values = json.loads(arguments.params.read_text())
        except (OSError, ValueError) as error:
            sys.exit(f"{arguments.params}: {error}")
        if not isinstance(values, dict) or not values:
            sys.exit(f"{arguments.params}: no model parameters")
        if not all(isinstance(value, (int, float)) for value in values.values()):
            sys.exit(f"{arguments.params}: every model parameter must be a number")

    lines = simulate(SOURCES, "procedure", run_folder("procedure"), [model_defines(values)])
    try:
        parameters, readings = parse(lines)
        vref = parameters["vref"] if arguments.vref_reading is None else arguments.vref_reading
        rows = derive(parameters, readings, vref)
    except ProcedureError as error:
        sys.exit(f"procedure: {error}")
    report(parameters, rows, vref)


if __name__ == "__main__":
    main()
