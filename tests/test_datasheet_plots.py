import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "tests" / "cases")]

import datasheet_plots as plots  # noqa: E402
import spectrum  # noqa: E402
from spectrum_signals import ideal_second_order  # noqa: E402

GAIN_ERRORS = {1: 0.2, 2: -0.5, 3: 0.1, 4: 0.0, 5: -0.1, 6: 0.3, 7: -0.1, 8: -0.0469984}


def run_folder(base, bench, corner, files, cells=("integ1.spice", "dac.schematic.spice")):
    """A signoff --out folder: netlists/ and spec/BENCH/CORNER/ holding the given files."""
    folder = base / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, source in files.items():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(source, Path):
            shutil.copy(source, target)
        else:
            target.write_text(source)
    (base / "netlists").mkdir()
    for cell in cells:
        (base / "netlists" / cell).write_text("* cell\n")
    return base


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


# gain bench log

def test_gain_log_reads_signed_errors():
    errors = plots.read_gain_log(CASES / "gain.log")
    assert errors == pytest.approx(GAIN_ERRORS, abs=1e-9)


@pytest.mark.parametrize(
    "case",
    ["gain_garbled.log", "gain_missing_code.log", "gain_missed_window.log", "gain_error_disagrees.log",
     "gain_no_worst.log", "no_such.log"],
)
def test_bad_gain_log_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_gain_log(CASES / case)


def test_worst_code_keeps_the_larger_magnitude_in_either_order():
    first = {1: 0.2, 2: -0.5}
    second = {1: -0.3, 2: 0.4}
    assert plots.worst_codes([first, second]) == {1: -0.3, 2: -0.5}
    assert plots.worst_codes([second, first]) == {1: -0.3, 2: -0.5}


def test_gain_run_takes_the_worst_sample(tmp_path):
    larger = (CASES / "gain.log").read_text().replace(
        "code 2: gain 3.003, error 0.1 %", "code 2: gain 2.97, error 1 %"
    ).replace("error_pct = 0.5", "error_pct = 1")
    run = run_folder(tmp_path / "run", "gain", "ss_cold_sample_1", {"run.log": CASES / "gain.log"})
    (run / "spec/gain/ss_cold_sample_2").mkdir()
    (run / "spec/gain/ss_cold_sample_2/run.log").write_text(larger)
    gain = plots.read_gain_run(run)
    assert gain["corner"] == "ss_cold"
    assert gain["samples"] == 2
    assert gain["errors"][3] == pytest.approx(-1.0)
    assert gain["errors"][2] == pytest.approx(-0.5)
    assert gain["spread"][3] == pytest.approx((-1.0, 0.1))
    assert gain["source"] == "integ1 extracted; dac schematic"


def test_gain_sample_without_log_fails(tmp_path):
    run = run_folder(tmp_path / "run", "gain", "tt_sample_1", {"run.log": CASES / "gain.log"})
    (run / "spec/gain/tt_sample_2").mkdir()
    with pytest.raises(plots.InputError):
        plots.read_gain_run(run)


def test_gain_run_with_two_corners_fails(tmp_path):
    run = run_folder(tmp_path / "run", "gain", "tt_sample_1", {"run.log": CASES / "gain.log"})
    (run / "spec" / "gain" / "ff_hot_sample_1").mkdir()
    with pytest.raises(plots.InputError):
        plots.read_gain_run(run)


def test_run_without_netlists_fails(tmp_path):
    run = run_folder(tmp_path / "run", "gain", "tt", {"run.log": CASES / "gain.log"}, cells=())
    with pytest.raises(plots.InputError):
        plots.read_gain_run(run)


# power bench log

def test_power_log_reads_the_split(tmp_path):
    power = plots.read_power_run(run_folder(tmp_path / "run", "power", "tt", {"command.log": CASES / "power.log"}))
    assert (power["modulator_uw"], power["logic_uw"], power["total_uw"]) == (70.45, 5.334, 75.78)
    assert power["corner"] == "tt"


@pytest.mark.parametrize("case", ["power_no_logic.log", "power_garbled.log", "power_sum_off.log"])
def test_bad_power_log_fails(tmp_path, case):
    run = run_folder(tmp_path / "run", "power", "tt", {"command.log": CASES / case})
    with pytest.raises(plots.InputError):
        plots.read_power_run(run)


def test_missing_power_run_fails(tmp_path):
    with pytest.raises(plots.InputError):
        plots.read_power_run(tmp_path / "none")


# sweep table and the figures read off it

def test_sweep_reads_both_curves():
    header, curves = plots.read_sweep(CASES / "sweep.csv")
    assert header["corner"] == "tt" and header["tone_bin"] == "83"
    assert curves[1][0] == (-100.0, -15.0)
    assert dict(curves[8])[-3.0] == 69.0
    assert [level for level, _ in curves[1]] == sorted(level for level, _ in curves[1])


def test_dynamic_range_off_the_curves():
    _, curves = plots.read_sweep(CASES / "sweep.csv")
    ranges = plots.dynamic_range(curves)
    assert ranges[1] == pytest.approx(85.0)
    assert ranges[8] == pytest.approx(78.0)
    assert ranges["g1_fs_over_g8"] == pytest.approx(78.0 + 18.062, abs=1e-3)


def test_overload_drop_is_no_zero_crossing():
    with pytest.raises(plots.InputError):
        plots.zero_crossing([(-9.0, 30.0), (-3.0, 77.0), (0.0, -10.0)])


def test_peak_in_either_order():
    assert plots.peak([(-6.0, 74.0), (-3.0, 77.0)]) == (-3.0, 77.0)
    assert plots.peak([(-3.0, 77.0), (-6.0, 74.0)]) == (-3.0, 77.0)


@pytest.mark.parametrize(
    "case",
    ["sweep_garbled.csv", "sweep_no_corner.csv", "sweep_one_gain.csv", "sweep_no_minus3.csv", "no_such.csv"],
)
def test_bad_sweep_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_sweep(CASES / case)


def test_sweep_that_never_rises_through_zero_fails():
    _, curves = plots.read_sweep(CASES / "sweep_never_below_zero.csv")
    with pytest.raises(plots.InputError):
        plots.dynamic_range(curves)


def test_sweep_table_round_trip(tmp_path):
    header, curves = plots.read_sweep(CASES / "sweep.csv")
    rows = [(gain, level, sndr) for gain in (1, 8) for level, sndr in curves[gain]]
    plots.write_sweep(tmp_path / "again.csv", rows, header)
    assert plots.read_sweep(tmp_path / "again.csv") == (header, curves)


# whole command on small inputs

def bit_record(count, tone, dbfs):
    inputs = 10 ** (dbfs / 20) * np.sin(2 * np.pi * tone * np.arange(count) / count)
    return ((ideal_second_order(inputs) + 1) // 2).astype(int)


@pytest.fixture
def runs(tmp_path):
    bits = bit_record(65536, 83, -3)
    sndr = spectrum.analyse(2 * bits - 1, tone_bin=83)["sndr_db"]
    parameters = '{"g_in": [1, 2], "g_dac": 1, "c1": 1, "noise_g1": 0, "noise_g8": 0}\n'
    log = f"worst_tone_bin = 83\nworst_seed = 2\nsndr_db = {sndr:.2f}\nsfdr_db = 80.00\ndr_db = 91.00\n"
    model = run_folder(tmp_path / "model", "model", "tt", {
        "command.log": log,
        "model_parameters.json": parameters,
        "sine_s2_bin83.txt": "\n".join(map(str, bits)) + "\n",
    })
    sweep = tmp_path / "sweep.csv"
    sweep.write_text((CASES / "sweep.csv").read_text().replace("build/signoff/plots_model", str(model)))
    transistor = run_folder(tmp_path / "transistor", "spectrum", "tt", {
        "spectrum_bits.txt": "\n".join(map(str, bit_record(16384, 21, -3))) + "\n",
    })
    arguments = ["plots", "--model-run", str(model), "--sweep", str(sweep), "--power-run",
                 str(run_folder(tmp_path / "power", "power", "tt", {"command.log": CASES / "power.log"}))]
    for corner in ("tt", "ff_hot"):
        gain = run_folder(tmp_path / f"gain_{corner}", "gain", f"{corner}_sample_1", {"run.log": CASES / "gain.log"})
        (gain / f"spec/gain/{corner}_sample_2").mkdir()
        shutil.copy(CASES / "gain.log", gain / f"spec/gain/{corner}_sample_2/run.log")
        arguments += ["--gain-run", str(gain)]
    out = tmp_path / "doc"
    out.mkdir()
    return arguments + ["--out", str(out)], out, transistor, sndr


def test_plots_are_written_small(runs, capsys):
    arguments, out, transistor, _ = runs
    assert plots.main(arguments + ["--transistor-run", str(transistor)]) == 0
    printed = capsys.readouterr().out
    assert "dr_g1_fs_over_g8_db = 96.06" in printed
    assert "sndr_g1_minus3_db = 77.00" in printed
    assert "dr_bench_floor_db = 91.00" in printed
    for name in ("sndr_vs_amplitude", "spectrum_model", "spectrum_model_transistor", "gain_codes", "power"):
        path = out / f"{name}.png"
        assert png_size(path) == (800, 450)
        assert path.stat().st_size < 80_000


def test_short_transistor_record_is_labelled_with_its_third_harmonic(runs, capsys):
    # the transistor spectrum's own length: 4096 samples with the tone at bin 5 leave too few bins for an SNDR
    arguments, out, transistor, _ = runs
    record = transistor / "spec/spectrum/tt/spectrum_bits.txt"
    record.write_text("\n".join(map(str, bit_record(4096, 5, -3))) + "\n")
    assert plots.main(arguments + ["--transistor-run", str(transistor)]) == 0
    printed = capsys.readouterr().out
    assert "spectrum_transistor_harmonic3_dbc = " in printed
    assert "spectrum_transistor_sndr_db" not in printed
    assert png_size(out / "spectrum_model_transistor.png") == (800, 450)


def test_record_that_disagrees_with_its_log_fails(runs):
    arguments, out, _, sndr = runs
    log = Path(arguments[arguments.index("--model-run") + 1]) / "spec/model/tt/command.log"
    log.write_text(log.read_text().replace(f"sndr_db = {sndr:.2f}", f"sndr_db = {sndr + 0.05:.2f}"))
    assert plots.main(arguments) == 1
    assert not (out / "sndr_vs_amplitude.png").exists()


def test_missing_record_fails(runs):
    arguments, out, _, _ = runs
    model = Path(arguments[arguments.index("--model-run") + 1])
    (model / "spec/model/tt/sine_s2_bin83.txt").unlink()
    assert plots.main(arguments) == 1
    assert not any(out.iterdir())


@pytest.mark.parametrize("line", ["worst_seed = 2\n", "worst_tone_bin = 83\n"])
def test_model_run_without_its_worst_seed_or_tone_fails(runs, line):
    arguments, out, _, _ = runs
    log = Path(arguments[arguments.index("--model-run") + 1]) / "spec/model/tt/command.log"
    log.write_text(log.read_text().replace(line, ""))
    assert plots.main(arguments) == 1
    assert not any(out.iterdir())


def test_model_run_without_parameters_fails(runs):
    arguments, out, _, _ = runs
    model = Path(arguments[arguments.index("--model-run") + 1])
    (model / "spec/model/tt/model_parameters.json").write_text('{"g_in": [1, 2], "g_dac": 1,')
    assert plots.main(arguments) == 1
    assert not any(out.iterdir())


def test_garbled_figure_in_a_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("worst_tone_bin = 83\nsndr_db = 77.O5\n")
    with pytest.raises(plots.InputError):
        plots.read_figures(log)
    log.write_text("sndr_db = 77.05\nsndr_db = 76.00\n")
    with pytest.raises(plots.InputError):
        plots.read_figures(log)


def test_sweep_of_another_run_fails(runs):
    arguments, out, _, _ = runs
    arguments[arguments.index("--sweep") + 1] = str(CASES / "sweep.csv")
    assert plots.main(arguments) == 1
    assert not any(out.iterdir())


def test_budget_items_add_up_to_the_budget_total():
    assert sum(plots.MODULATOR_BUDGET_UA.values()) + plots.CONTROLLER_BUDGET_UA == 73


# R * C1 sweep table

def test_rc_table_gives_the_worst_of_seeds_and_tones():
    header, corners, rows = plots.read_rc_table(CASES / "rc.csv")
    assert corners == ["tt", "ss_cold"]
    assert header["run_tt"] == "build/signoff/plots_model_tt"
    expected = {
        "tt": [(500, 75.5, 1, 83, 0.195, 0.085), (600, 76.8, 2, 83, 0.210, 0.073), (700, 76.5, 2, 31, 0.185, 0.066)],
        "ss_cold": [(500, 73.9, 2, 83, 0.175, 0.073), (600, 75.7, 2, 31, 0.183, 0.064),
                    (700, 75.1, 1, 83, 0.163, 0.053)],
    }
    for order in (rows, rows[::-1]):
        for corner, points in expected.items():
            found = plots.worst_over_seeds_and_tones(order, corner)
            assert [(tau, sndr, seed, tone) for tau, _, sndr, seed, tone, _, _ in found] == [
                (tau, sndr, seed, tone) for tau, sndr, seed, tone, _, _ in points]
            assert [value for *_, x1, x2 in found for value in (x1, x2)] == pytest.approx(
                [value for *_, x1, x2 in points for value in (x1, x2)])
            assert [k for _, k, *_ in found] == pytest.approx([tau * 16 / 7 / 625 for tau, *_ in points], abs=1e-4)


def test_k_scale_of_the_loop():
    # k = c / (a1 * b) with c = 1/7, b = 1/4, a1 = T / (R * C1): 16/7 at 625 ns
    assert plots.K_PER_NS * 625 == pytest.approx(16 / 7)
    assert plots.K_PER_NS * 156.25 == pytest.approx(4 / 7)


def test_points_below_the_limit():
    _, _, rows = plots.read_rc_table(CASES / "rc.csv")
    assert plots.below_limit(plots.worst_over_seeds_and_tones(rows, "tt")) == [500]
    assert plots.below_limit(plots.worst_over_seeds_and_tones(rows, "ss_cold")) == [500, 600, 700]
    assert plots.below_limit([(700, 2.56, 75.9, 1, 83, 0, 0), (500, 1.83, 76.0, 1, 83, 0, 0)]) == [700]
    assert plots.below_limit([(500, 1.83, 76.0, 1, 83, 0, 0), (700, 2.56, 75.9, 1, 83, 0, 0)]) == [700]


def test_rc_table_round_trip(tmp_path):
    header, corners, rows = plots.read_rc_table(CASES / "rc.csv")
    plots.write_rc_table(tmp_path / "again.csv", rows, header)
    assert plots.read_rc_table(tmp_path / "again.csv") == (header, corners, rows)


@pytest.mark.parametrize(
    "case",
    ["rc_garbled.csv", "rc_missing_point.csv", "rc_no_run.csv", "rc_wrong_k.csv", "rc_short_codes.csv",
     "no_such.csv", "sweep.csv"],
)
def test_bad_rc_table_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_rc_table(CASES / case)


def test_c1_follows_the_tau():
    parameters = {"g_in": [1 / 240e3, 8 / 240e3], "c1": 2.6e-12}
    changed = plots.at_tau(parameters, 624.0)
    assert changed["c1"] == pytest.approx(2.6e-12)
    assert plots.at_tau(parameters, 1248.0)["c1"] == pytest.approx(5.2e-12)
    assert parameters["c1"] == 2.6e-12


def test_code_taus_from_the_parameters():
    taus = {str(code): (500 + 50 * code) * 1e-9 for code in range(8)}
    assert plots.code_taus_ns({"taus": taus}, "case") == pytest.approx([500 + 50 * code for code in range(8)])
    del taus["5"]
    with pytest.raises(plots.InputError):
        plots.code_taus_ns({"taus": taus}, "case")
    with pytest.raises(plots.InputError):
        plots.code_taus_ns({}, "case")


def test_rc_plot_is_written_small(tmp_path, capsys):
    assert plots.main(["rc-plot", "--table", str(CASES / "rc.csv"), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "tt: below 76 dB at 500 ns" in printed
    assert "ss_cold: below 76 dB at 500, 600, 700 ns" in printed
    path = tmp_path / "sndr_vs_rc.png"
    assert png_size(path) == (800, 450)
    assert path.stat().st_size < 100_000


def test_rc_plot_of_a_bad_table_writes_nothing(tmp_path):
    assert plots.main(["rc-plot", "--table", str(CASES / "rc_garbled.csv"), "--out", str(tmp_path)]) == 1
    assert not any(tmp_path.iterdir())


# the model bench's trim

def test_trim_figures():
    trim = plots.read_trim(CASES / "trim.log")
    assert trim["trim_code"] == 4 and trim["trim_best_code"] == 4
    assert trim["capture_db"][3] == 77.40 and trim["mean_db"][4] == 77.35
    assert trim["tau_ns"][0] == 422.59 and trim["tau_ns"][7] == 823.80
    assert trim["sndr_db"] == 77.00


def test_trim_case_picks_past_its_best_capture():
    # the best single capture (code 3) loses to code 4, the middle of the best three adjacent codes
    capture = plots.read_trim(CASES / "trim.log")["capture_db"]
    assert max(range(8), key=lambda code: capture[code]) == 3
    assert plots.read_trim(CASES / "trim.log")["trim_code"] == 4


@pytest.mark.parametrize("case", ["trim_missing_code.log", "trim_garbled.log", "trim_pick_outside.log",
                                  "trim_extra_code.log", "no_such.log", "power.log"])
def test_bad_trim_log_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_trim(CASES / case)


def trim_runs(base, logs):
    arguments = ["code-plot"]
    for corner, log in logs.items():
        arguments += ["--model-run", str(run_folder(base / corner, "model", corner, {"command.log": CASES / log}))]
    out = base / "doc"
    out.mkdir()
    return arguments + ["--out", str(out)], out


def test_code_plot_is_written_small(tmp_path, capsys):
    arguments, out = trim_runs(tmp_path, {"tt": "trim.log", "ss_cold": "trim.log", "ff_hot": "trim.log"})
    assert plots.main(arguments) == 0
    assert "trim at ss_cold: code 4 (651.8 ns), best mean code 4, sndr_db 77.00" in capsys.readouterr().out
    path = out / "sndr_vs_code.png"
    assert png_size(path) == (800, 450)
    assert path.stat().st_size < 100_000


@pytest.mark.parametrize("log", ["trim_pick_not_best.log", "trim_missing_code.log", "trim_pick_outside.log"])
def test_code_plot_of_a_bad_trim_writes_nothing(tmp_path, log):
    arguments, out = trim_runs(tmp_path, {"tt": "trim.log", "ff_hot": log})
    assert plots.main(arguments) == 1
    assert not any(out.iterdir())


def test_two_trim_runs_at_one_corner_fail(tmp_path):
    arguments, out = trim_runs(tmp_path, {"tt": "trim.log"})
    arguments[-2:-2] = ["--model-run", arguments[2]]
    assert plots.main(arguments) == 1
    assert not any(out.iterdir())
