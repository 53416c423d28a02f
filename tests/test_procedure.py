"""Tests of the arithmetic and parsing in benches/procedure.py, the production test's worked example."""
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT / "benches"))

import procedure  # noqa: E402
from procedure import ProcedureError  # noqa: E402

# Every code reads 2058 shorted and 3072 / 1024 at +-0.5 of its full scale, except code 5, whose plus
# reading is two counts high (4 / 4096 in the mean). The model has no driver resistance and an OTA1 of
# near-infinite gain.
READINGS = (PROJECT / "tests" / "cases" / "procedure_readings.txt").read_text().splitlines()
SHORT_MEAN = 20.0 / 4096.0


def test_mean_of_a_count():
    assert procedure.mean(2048, 4096) == 0.0
    assert procedure.mean(3072, 4096) == 0.5
    assert procedure.mean(1024, 4096) == -0.5
    assert procedure.mean(0, 256) == -1.0
    assert procedure.mean(256, 256) == 1.0
    assert procedure.mean(2049, 4096) == pytest.approx(2.0 / 4096.0)


@pytest.mark.parametrize("count, window", [(4097, 4096), (-1, 4096), (10, 0)])
def test_a_count_outside_its_window_fails(count, window):
    with pytest.raises(ProcedureError):
        procedure.mean(count, window)


def test_gain_from_two_readings():
    # +-37.5 mV at G = 8 moves the mean by +-0.5, whatever the offset adds to both
    assert procedure.gain((0.0375, 0.5), (-0.0375, -0.5), 0.6) == pytest.approx(8.0)
    assert procedure.gain((0.0375, 0.53), (-0.0375, -0.47), 0.6) == pytest.approx(8.0)
    assert procedure.gain((0.3, 0.5), (-0.3, -0.5), 0.6) == pytest.approx(1.0)


def test_gain_keeps_its_sign_and_is_symmetric_in_its_readings():
    assert procedure.gain((-0.0375, -0.5), (0.0375, 0.5), 0.6) == pytest.approx(8.0)
    assert procedure.gain((0.0375, -0.5), (-0.0375, 0.5), 0.6) == pytest.approx(-8.0)


def test_gain_from_one_input_twice_fails():
    with pytest.raises(ProcedureError):
        procedure.gain((0.1, 0.2), (0.1, 0.3), 0.6)


def test_offsets_from_the_shorted_mean():
    # 10 counts above mid-scale of 4096: OTA1's offset is scaled by G + 1, the pins' offset by G
    assert procedure.ota1_offset(SHORT_MEAN, 1.0, 0.6) == pytest.approx(1.46484375e-3)
    assert procedure.ota1_offset(SHORT_MEAN, 8.0, 0.6) == pytest.approx(0.6 * SHORT_MEAN / 9.0)
    assert procedure.input_offset(SHORT_MEAN, 1.0, 0.6) == pytest.approx(2.9296875e-3)
    assert procedure.input_offset(SHORT_MEAN, 8.0, 0.6) == pytest.approx(3.662109375e-4)
    assert procedure.ota1_offset(-SHORT_MEAN, 1.0, 0.6) == pytest.approx(-1.46484375e-3)


def test_model_gain_with_driver_and_finite_ota_gain():
    parameters = {"g_in7": 8.0 / 240.0e3, "g_dac": 1.0 / 240.0e3, "r_drive": 300.0, "a0_1": 5000.0,
                  "b": 2.0 / 7.0, "c": 1.0 / 7.0}
    ratio, dc_gain = procedure.model_gain(parameters, 7)
    assert ratio == pytest.approx(8.01)
    assert dc_gain == pytest.approx(8.01 / (1.0 + 9.01 * 0.5 / 5000.0))


@pytest.mark.parametrize("gaps, code, gap", [({0: 0.1, 1: -0.3}, 1, -0.3), ({0: -0.3, 1: 0.1}, 0, -0.3),
                                              ({0: 0.2, 1: -0.1}, 0, 0.2), ({0: -0.1, 1: 0.2}, 1, 0.2)])
def test_worst_gap_in_either_order(gaps, code, gap):
    assert procedure.worst(gaps) == (code, gap)


def test_worst_of_nothing_fails():
    with pytest.raises(ProcedureError):
        procedure.worst({})


def test_derived_figures_from_the_case():
    parameters, readings = procedure.parse(READINGS)
    rows = procedure.derive(parameters, readings)
    assert [row["code"] for row in rows] == list(range(8))
    for row in rows:
        expected_gain = 6.0 * (1.0 + 4.0 / 4096.0) if row["code"] == 5 else row["code"] + 1.0
        assert row["gain"] == pytest.approx(expected_gain)
        assert row["ratio"] == pytest.approx(row["code"] + 1.0)
        assert row["offset1"] == pytest.approx(0.6 * SHORT_MEAN / (expected_gain + 1.0))
        assert row["input_offset"] == pytest.approx(0.6 * SHORT_MEAN / expected_gain)
        assert row["counts"] == (2058, 3074 if row["code"] == 5 else 3072, 1024)
    assert rows[7]["offset1_lsb"] == pytest.approx(0.6 * 2.0 / 4096.0 / 9.0)
    gaps = {row["code"]: row["gap_pct"] for row in rows}
    assert procedure.worst(gaps) == (5, pytest.approx(100.0 * 4.0 / 4096.0))


def replaced(old, new):
    return [new if line == old else line for line in READINGS]


def test_steps_against_code_0():
    steps = procedure.step_ratios({0: 1.002, 1: 2.004, 7: 7.98})
    assert steps == pytest.approx({0: 1.0, 1: 2.0, 7: 7.98 / 1.002})


@pytest.mark.parametrize("gains", [{1: 2.0, 7: 8.0}, {0: 0.0, 1: 2.0}, {}])
def test_steps_without_a_code_0_gain_fail(gains):
    with pytest.raises(ProcedureError):
        procedure.step_ratios(gains)


def test_step_gaps_from_the_case():
    parameters, readings = procedure.parse(READINGS)
    rows = procedure.derive(parameters, readings)
    for row in rows:
        expected = 100.0 * 4.0 / 4096.0 if row["code"] == 5 else 0.0
        assert row["model_step"] == pytest.approx(row["code"] + 1.0)
        assert row["step_gap_pct"] == pytest.approx(expected, abs=1e-9)


def test_a_reference_2_mv_off_moves_every_gain_and_no_step():
    parameters, readings = procedure.parse(READINGS)
    true = procedure.derive(parameters, readings)
    off = procedure.derive(parameters, readings, vref=0.602)
    for right, wrong in zip(true, off):
        assert 100.0 * (wrong["gain"] / right["gain"] - 1.0) == pytest.approx(100.0 / 300.0)
        assert wrong["gap_pct"] - right["gap_pct"] == pytest.approx(0.333, abs=2e-3)
        assert wrong["step"] == pytest.approx(right["step"], rel=1e-12)
        assert wrong["step_gap_pct"] == pytest.approx(right["step_gap_pct"], abs=1e-9)


@pytest.mark.parametrize("vref", [0.0, -0.6, float("nan")])
def test_a_reference_that_is_no_reading_fails(vref):
    parameters, readings = procedure.parse(READINGS)
    with pytest.raises(ProcedureError):
        procedure.derive(parameters, readings, vref=vref)


def test_code_0_off_moves_every_step():
    # code 0's plus reading two counts low: its gain falls by 4 / 4096, every other step rises as much
    lines = replaced("reading code=0 input=plus volts=3.000000000000e-01 window=4096 count=3072",
                     "reading code=0 input=plus volts=3.000000000000e-01 window=4096 count=3070")
    rows = procedure.derive(*procedure.parse(lines))
    expected = 100.0 * (1.0 / (1.0 - 4.0 / 4096.0) - 1.0)
    assert rows[1]["step_gap_pct"] == pytest.approx(expected)
    assert rows[7]["step_gap_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("count2, count5, code", [(3066, 3074, 2), (3070, 3080, 5)])
def test_worst_step_in_either_order(count2, count5, code, capsys):
    # code 2 six or two counts low, code 5 two or eight counts high
    lines = replaced("reading code=2 input=plus volts=1.000000000000e-01 window=4096 count=3072",
                     f"reading code=2 input=plus volts=1.000000000000e-01 window=4096 count={count2}")
    lines = [line.replace("count=3074", f"count={count5}") for line in lines]
    parameters, readings = procedure.parse(lines)
    rows = procedure.derive(parameters, readings)
    procedure.report(parameters, rows, parameters["vref"])
    printed = capsys.readouterr().out
    moved = {2: (count2 - 3072) * 2.0 / 4096.0, 5: (count5 - 3072) * 2.0 / 4096.0}
    assert f"step_gap_worst_code = {code}\n" in printed
    assert f"step_gap_worst_pct = {100.0 * moved[code]:+.4f}\n" in printed
    assert f"gain_gap_worst_code = {code}\n" in printed


@pytest.mark.parametrize(
    "lines",
    [
        [line for line in READINGS if not line.startswith("reading code=3 input=minus")],
        [line for line in READINGS if not line.startswith("parameter vref")],
        READINGS + ["reading code=0 input=short volts=0.000000000000e+00 window=4096 count=2058"],
        READINGS + ["ERROR: something else"],
        replaced("reading code=2 input=short volts=0.000000000000e+00 window=4096 count=2058",
                 "reading code=2 input=short volts=0.000000000000e+00 window=4096 count=20x8"),
        replaced("reading code=2 input=short volts=0.000000000000e+00 window=4096 count=2058",
                 "reading code=2 input=short volts=0.000000000000e+00 window=4096 count=5000"),
        [],
    ],
    ids=["reading missing", "parameter missing", "reading twice", "stray line", "garbled count",
         "count past its window", "no output"],
)
def test_bad_bench_output_fails(lines):
    with pytest.raises(ProcedureError):
        procedure.parse(lines)


def test_same_input_twice_fails():
    plus = "reading code=4 input=plus volts=6.000000000000e-02 window=4096 count=3072"
    lines = replaced(plus, plus.replace("6.000000000000e-02", "-6.000000000000e-02"))
    parameters, readings = procedure.parse(lines)
    with pytest.raises(ProcedureError):
        procedure.derive(parameters, readings)


def test_garbled_parameter_fails():
    lines = replaced("parameter vref = 6.000000000000e-01", "parameter vref = 6.0e-01x")
    with pytest.raises(ProcedureError):
        procedure.parse(lines)
