import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "tests" / "cases")]

import spectrum  # noqa: E402
import spectrum_compare  # noqa: E402
from spectrum_signals import FS, ideal_second_order, sine  # noqa: E402

TONE_HZ = 5 * FS / 4096
MINUS_3_DBFS = 10 ** (-3 / 20)

# a model run's parameters at tt, k = 16/7
PARAMETERS = {
    "g_in": [4.15105e-06 * gain for gain in range(1, 9)],
    "g_dac": 4.151050152030966e-06,
    "c1": 2.7057161612372104e-12,
    "a0_1": 6796.520124460258,
    "gbw1_hz": 8387718.575618377,
    "offset1": 1.7670849340746455e-12,
    "noise_g1": 1.7321988097449454e-07,
    "noise_g8": 7.455640512019989e-08,
    "a0_2": 705.1589135969211,
    "gbw2_hz": 16336200.0,
    "beta2": 0.6766915,
    "offset_q": -4.720000000000002e-06,
    "dac_ns": 2.586,
    "sample_ns": 0.757,
    "r_drive": 189.151,
}


def tone(third_dbc, count=4096, noise_rms=1e-6):
    return sine(count, MINUS_3_DBFS, TONE_HZ, noise_rms=noise_rms) + sine(
        count, MINUS_3_DBFS * 10 ** (third_dbc / 20), 3 * TONE_HZ, phase=1.0
    )


def write_bits(path, bits):
    path.write_text("".join(f"{int(bit)}\n" for bit in bits))
    return path


@pytest.fixture
def inputs(tmp_path):
    record = write_bits(tmp_path / "spectrum_bits.txt", ideal_second_order(tone(-60)))
    parameters = tmp_path / "model_parameters.json"
    parameters.write_text(json.dumps(PARAMETERS))
    return record, parameters, tmp_path / "work"


def arguments(record, parameters, work, *extra):
    return [str(record), "--parameters", str(parameters), "--work", str(work), *map(str, extra)]


# known answers, transistor minus model

@pytest.mark.parametrize("transistor, model", [(-78, -70), (-70, -78)])
def test_difference_of_known_harmonics(transistor, model):
    result = spectrum_compare.compare(tone(transistor), [tone(model)], levels=None)
    assert result["transistor_dbc"] == pytest.approx(transistor, abs=0.3)
    assert result["model_dbc"] == pytest.approx(model, abs=0.3)
    assert result["difference_db"] == pytest.approx(transistor - model, abs=0.3)


# the difference is taken against the first window, the spread over all
@pytest.mark.parametrize("first, later", [(-70, -80), (-80, -70)])
def test_model_windows(first, later):
    windows = [tone(first), tone(-75), tone(later)]
    result = spectrum_compare.compare(tone(-72), windows, levels=None)
    assert result["model_dbc"] == pytest.approx(first, abs=0.3)
    assert result["difference_db"] == pytest.approx(-72 - first, abs=0.3)
    assert result["model_lowest_dbc"] == pytest.approx(-80, abs=0.3)
    assert result["model_highest_dbc"] == pytest.approx(-70, abs=0.3)
    assert result["windows"] == 3


def test_records_of_another_tone_or_length_are_refused():
    with pytest.raises(ValueError, match="not 4096 at bin 5"):
        spectrum_compare.compare(sine(4096, 0.5, 6 * FS / 4096), [tone(-70)], levels=None)
    with pytest.raises(ValueError, match="not 4096 at bin 5"):
        spectrum_compare.compare(tone(-70), [sine(8192, 0.5, 10 * FS / 8192)], levels=None)
    with pytest.raises(ValueError, match="not 4096 at bin 5"):
        spectrum_compare.compare(tone(-70), [tone(-70), sine(4096, 0.5, 6 * FS / 4096)], levels=None)
    with pytest.raises(ValueError, match="no model record"):
        spectrum_compare.compare(tone(-70), [], levels=None)


# the whole command with the model stood in for

def test_model_runs_quiet_at_the_bench_tone(inputs, monkeypatch, capsys):
    record, parameters, work = inputs
    calls = {}

    def compile_model(folder, blocks, name):
        calls["blocks"] = blocks
        return Path(folder) / f"{name}.vvp"

    def run_model(folder, image, name, cycles, skip, gain, dc, amplitude, frequency):
        calls["run"] = (cycles, skip, gain, dc, amplitude, frequency)
        later = np.tile(ideal_second_order(tone(-65)), 15)
        return np.r_[ideal_second_order(tone(-70)), later], {}, 0.0

    monkeypatch.setattr(spectrum_compare.bench, "compile_model", compile_model)
    monkeypatch.setattr(spectrum_compare.bench, "run_model", run_model)
    assert spectrum_compare.main(arguments(record, parameters, work)) == 0
    assert calls["blocks"]["noise_g1"] == 0 and calls["blocks"]["noise_g8"] == 0
    assert calls["blocks"]["c1"] == PARAMETERS["c1"]
    cycles, skip, gain, dc, amplitude, frequency = calls["run"]
    assert (cycles, skip, gain, dc) == (16 * 4096, 200, 0, 0.0)
    assert amplitude == pytest.approx(0.4247, abs=1e-4)
    assert frequency == pytest.approx(7812.5, abs=1e-6)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    ours = spectrum.harmonic(ideal_second_order(tone(-60)))["dbc"]
    theirs = spectrum.harmonic(ideal_second_order(tone(-70)))["dbc"]
    assert float(figures["transistor_harmonic3_dbc"]) == pytest.approx(ours, abs=0.006)
    assert float(figures["model_harmonic3_dbc"]) == pytest.approx(theirs, abs=0.006)
    assert float(figures["harmonic3_difference_db"]) == pytest.approx(ours - theirs, abs=0.006)
    # -60 against -70 dBc at the loop's input, on top of the loop's own -74
    assert 8 < ours - theirs < 14
    later = spectrum.harmonic(ideal_second_order(tone(-65)))["dbc"]
    assert float(figures["model_harmonic3_dbc_lowest"]) == pytest.approx(min(theirs, later), abs=0.006)
    assert float(figures["model_harmonic3_dbc_highest"]) == pytest.approx(max(theirs, later), abs=0.006)
    assert figures["model_windows"] == "16"


def test_short_model_record_fails(inputs, monkeypatch, capsys):
    record, parameters, work = inputs
    monkeypatch.setattr(spectrum_compare.bench, "compile_model", lambda folder, blocks, name: Path(folder) / "x")
    monkeypatch.setattr(spectrum_compare.bench, "run_model", lambda *arguments: (np.ones(4096), {}, 0.0))
    assert spectrum_compare.main(arguments(record, parameters, work)) == 1
    assert "not 65536" in capsys.readouterr().err


def test_model_run(inputs, capsys):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model run")
    record, parameters, work = inputs
    assert spectrum_compare.main(arguments(record, parameters, work)) == 0, capsys.readouterr().err
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["model_signal_dbfs"]) == pytest.approx(-3.0, abs=0.1)
    assert -95 < float(figures["model_harmonic3_dbc"]) < -65
    assert math.isfinite(float(figures["harmonic3_difference_db"]))
    assert float(figures["model_harmonic3_dbc_lowest"]) <= float(figures["model_harmonic3_dbc"])
    assert float(figures["model_harmonic3_dbc_highest"]) >= float(figures["model_harmonic3_dbc"])
    assert len((work / "compare_bin5.txt").read_text().split()) == 16 * 4096


# inputs that must fail before the model runs

def garble(path, text):
    path.write_text(text)


@pytest.mark.parametrize(
    "damage",
    [
        lambda record, parameters: record.unlink(),
        lambda record, parameters: garble(record, ""),
        lambda record, parameters: garble(record, record.read_text().replace("-1\n", "x\n", 1)),
        lambda record, parameters: garble(record, record.read_text().replace("-1\n", "0.5\n", 1)),
        lambda record, parameters: garble(record, "1\n-1\n" * 1024),
        lambda record, parameters: write_bits(record, ideal_second_order(sine(8192, MINUS_3_DBFS, 10 * FS / 8192))),
        lambda record, parameters: write_bits(record, ideal_second_order(sine(4096, MINUS_3_DBFS, 6 * FS / 4096))),
        lambda record, parameters: write_bits(record, np.where(np.random.default_rng(2).random(4096) < 0.5, -1, 1)),
        lambda record, parameters: parameters.unlink(),
        lambda record, parameters: garble(parameters, '{"g_in": [1, 2],'),
        lambda record, parameters: garble(parameters, "[1, 2]"),
        lambda record, parameters: garble(parameters, '{"g_dac": 1.0}'),
    ],
)
def test_bad_inputs_fail(inputs, capsys, damage):
    record, parameters, work = inputs
    damage(record, parameters)
    assert spectrum_compare.main(arguments(record, parameters, work)) == 1
    assert capsys.readouterr().err.startswith("spectrum_compare: ")
    assert not (work / "compare.vvp").exists()


def test_parameters_that_do_not_compile_fail(inputs, capsys):
    record, parameters, work = inputs
    parameters.write_text(json.dumps({"noise_g1": 1e-7, "noise_g8": 1e-7}))
    assert spectrum_compare.main(arguments(record, parameters, work)) == 1
    assert capsys.readouterr().err.startswith("spectrum_compare: ")


def test_harmonic_on_the_tone_fails(inputs, capsys):
    record, parameters, work = inputs
    assert spectrum_compare.main(arguments(record, parameters, work, "--harmonic", 2)) == 1
    assert "tone's lobe" in capsys.readouterr().err
