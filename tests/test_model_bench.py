"""Tests of the model bench's own measurements: trim pick, OTA1 bandwidth fit, noise average, quantizer threshold."""
import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT / "benches"))
sys.path.insert(0, str(PROJECT / "scripts"))

import model  # noqa: E402
import spicerun  # noqa: E402

G_IN = 1 / 240e3
OMEGA = 2 * math.pi * 10e3


def trim_figures(taus):
    """model_integ1's trim lines for the given R * C1 at each code."""
    return {f"trim_h10k_{code}": 1 / (OMEGA * tau) for code, tau in enumerate(taus)}


# R * C1 of each code

def test_code_taus_reads_every_code():
    taus = [500e-9, 540e-9, 580e-9, 615e-9, 660e-9, 700e-9, 740e-9, 780e-9]
    found = model.code_taus(trim_figures(taus))
    assert [found[code] for code in range(8)] == pytest.approx(taus, rel=1e-9)


def test_code_taus_fails_without_a_code():
    figures = trim_figures([625e-9] * 8)
    del figures["trim_h10k_5"]
    with pytest.raises(spicerun.SimulationError):
        model.code_taus(figures)


# production trim: the middle of the best three adjacent codes

CAPTURES = {0: 70.0, 1: 72.0, 2: 78.0, 3: 76.0, 4: 77.0, 5: 77.2, 6: 77.1, 7: 76.0}


def test_trim_pick_passes_over_single_lucky_codes():
    # code 2 alone is best, but the window 4, 5, 6 sums highest (231.3 against 231.0 for 2, 3, 4)
    assert model.trim_pick(CAPTURES) == 5


def test_trim_pick_never_picks_an_end_code():
    rising = {code: 70.0 + code for code in range(8)}
    assert model.trim_pick(rising) == 6
    assert model.trim_pick({7 - code: value for code, value in rising.items()}) == 1


def test_trim_pick_in_both_orders():
    mirrored = {7 - code: value for code, value in CAPTURES.items()}
    assert model.trim_pick(mirrored) == 2


def test_trim_pick_fails_without_a_code():
    with pytest.raises(spicerun.SimulationError):
        model.trim_pick({code: value for code, value in CAPTURES.items() if code != 3})


@pytest.mark.parametrize("pick, distance", [(5, 0), (4, 0), (3, 1), (2, 2), (0, 4)])
def test_trim_distance_to_the_codes_near_the_best(pick, distance):
    # best mean 77.4 at code 5; codes 4 to 6 lie within 0.5 dB of it
    means = {0: 70.0, 1: 73.0, 2: 75.0, 3: 76.8, 4: 77.0, 5: 77.4, 6: 77.3, 7: 76.5}
    assert model.trim_distance(pick, means) == (distance, 5)
    mirrored = {7 - code: value for code, value in means.items()}
    assert model.trim_distance(7 - pick, mirrored) == (distance, 2)


def test_trim_distance_fails_for_a_pick_without_a_mean():
    with pytest.raises(spicerun.SimulationError):
        model.trim_distance(8, {code: 77.0 for code in range(8)})


# resistor noise solved from the G = 1 and G = 8 densities

def densities(resistor_share_g1, ota, gain1=1.0, gain8=8.0):
    """Input densities (V/rtHz) of resistors giving resistor_share_g1 (V^2/Hz) at G = 1, and OTA1 noise ota."""
    scale = resistor_share_g1 / ((gain1 + 1) / gain1**2)
    n1 = math.sqrt(scale * (gain1 + 1) / gain1**2 + ota**2 * (1 + 1 / gain1) ** 2)
    n8 = math.sqrt(scale * (gain8 + 1) / gain8**2 + ota**2 * (1 + 1 / gain8) ** 2)
    return n1, n8


def test_resistor_share_of_240_kohm_at_27_c():
    g_dac = 1 / 240e3
    expected = 16 * model.BOLTZMANN * 300.15 * 240e3
    assert math.sqrt(expected) == pytest.approx(126.1e-9, rel=1e-3)
    n1, n8 = densities(expected, 57e-9)
    share, found = model.resistor_share(n1, n8, 1.0, 8.0, g_dac, 27.0)
    assert found == pytest.approx(expected, rel=1e-9)
    assert share == pytest.approx(expected, rel=1e-6)


def test_resistor_share_tells_resistors_from_the_ota():
    # the same G = 1 density, once from resistors and a quiet OTA, once from silent resistors and a loud OTA
    g_dac = 1 / 240e3
    expected = 16 * model.BOLTZMANN * 300.15 * 240e3
    n1, _ = densities(expected, 20e-9)
    loud = math.sqrt((n1**2) / 4)
    _, n8_silent = densities(0.0, loud)
    share, _ = model.resistor_share(n1, n8_silent, 1.0, 8.0, g_dac, 27.0)
    assert share == pytest.approx(0.0, abs=expected * 1e-6)
    n1_half, n8_half = densities(expected / 2, 57e-9)
    share, _ = model.resistor_share(n1_half, n8_half, 1.0, 8.0, g_dac, 27.0)
    assert share / expected == pytest.approx(0.5, rel=1e-6)


# OTA1 bandwidth from the 1 MHz phase

def integrator(gbw, a0, g_in, g_total, c1, frequency):
    wu = 2 * math.pi * gbw
    s = 2j * math.pi * frequency
    return g_in * wu / ((s + wu / a0) * (s * c1 + g_total) + s * c1 * wu)


@pytest.mark.parametrize("gbw", [5e6, 12e6, 40e6])
def test_bandwidth_recovers_a_known_ota(gbw):
    a0, g_in, g_total, c1 = 5000.0, G_IN, 2 * G_IN, 2.6e-12
    h_low = abs(integrator(gbw, a0, g_in, g_total, c1, 1e-3))
    h_high = integrator(gbw, a0, g_in, g_total, c1, 1e6)
    found_a0, found_gbw = model.bandwidth(h_low, (h_high.real, h_high.imag), g_in, g_total, c1)
    assert found_a0 == pytest.approx(a0, rel=1e-3)
    assert found_gbw == pytest.approx(gbw, rel=1e-3)


def test_bandwidth_refuses_a_phase_that_no_ota_gives():
    lead = cmath.rect(0.25, math.radians(10))
    with pytest.raises(spicerun.SimulationError):
        model.bandwidth(3000.0, (lead.real, lead.imag), G_IN, 2 * G_IN, 2.6e-12)


# noise density

def write_spectrum(path, frequency, density):
    np.savetxt(path, np.column_stack([frequency, density]))


def test_noise_average_of_a_flat_density(tmp_path):
    frequency = np.logspace(2, np.log10(25e3), 50)
    write_spectrum(tmp_path / "noise_g1.txt", frequency, np.full(frequency.size, 150e-9))
    assert model.noise_density(tmp_path, "noise_g1") == pytest.approx(150e-9, rel=1e-9)


def test_noise_average_is_taken_in_power_over_linear_frequency(tmp_path):
    # white 100 nV/rtHz plus flicker with its corner at 10 kHz: S = w^2 (1 + fc / f)
    frequency = np.logspace(2, np.log10(25e3), 4000)
    white, corner = 100e-9, 10e3
    write_spectrum(tmp_path / "noise_g8.txt", frequency, white * np.sqrt(1 + corner / frequency))
    low, high = 100.0, 25e3
    expected = white * math.sqrt(1 + corner * math.log(high / low) / (high - low))
    assert model.noise_density(tmp_path, "noise_g8") == pytest.approx(expected, rel=1e-4)


def test_noise_fails_on_a_missing_or_garbled_spectrum(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        model.noise_density(tmp_path, "noise_g1")
    (tmp_path / "noise_g1.txt").write_text("1e2 nan\n")
    with pytest.raises((spicerun.SimulationError, ValueError)):
        model.noise_density(tmp_path, "noise_g1")
    (tmp_path / "noise_g1.txt").write_text("frequency density\n1 2\n")
    with pytest.raises((spicerun.SimulationError, ValueError)):
        model.noise_density(tmp_path, "noise_g1")


# quantizer threshold

def decisions(threshold, step=0.25e-3, first=-2.5e-3):
    lines = []
    for index in range(21):
        x2 = first + index * step
        lines.append(f"decision {index + 3} x2 {x2:.6e} bit {int(x2 > threshold)}")
    return "\n".join(lines)


@pytest.mark.parametrize("threshold", [-0.6e-3, 0.0, 1.1e-3])
def test_threshold_lies_between_the_last_0_and_the_first_1(threshold):
    found = model.threshold(decisions(threshold))
    assert abs(found - threshold) <= 0.125e-3 + 1e-12


def test_threshold_fails_on_a_second_flip_or_a_short_run():
    lines = decisions(0.0).splitlines()
    lines[18] = lines[18].replace("bit 1", "bit 0")
    with pytest.raises(spicerun.SimulationError):
        model.threshold("\n".join(lines))
    with pytest.raises(spicerun.SimulationError):
        model.threshold("\n".join(lines[:20]))
    inverted = decisions(0.0).replace("bit 1", "bit x").replace("bit 0", "bit 1").replace("bit x", "bit 0")
    with pytest.raises(spicerun.SimulationError):
        model.threshold(inverted)


# ngspice log reading

FAKE_NGSPICE = """#!/bin/sh
printf '%b' "$FAKE_OUT"
printf '%b' "$FAKE_ERR" >&2
printf '%b\\n' "$FAKE_TAIL"
exit "${FAKE_RC:-0}"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    fake_bin = tmp_path / "bin"
    fake_bin.mkdir()
    fake = fake_bin / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake_bin}:{os.environ['PATH']}")
    return tmp_path


def test_run_reads_figures_and_keeps_error_pct(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_OUT", "error_pct = 0.0051\ndac_edge            =  2.03e-06\nplain text\n")
    figures, _ = spicerun.run("title\n.end\n", "deck", fake_ngspice)
    assert figures == {"error_pct": 0.0051, "dac_edge": 2.03e-06}


@pytest.mark.parametrize("line", ["Error: RHS invalid", "meas tran x failed!",
                                  "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted"])
def test_run_fails_on_a_simulator_error(fake_ngspice, monkeypatch, line):
    monkeypatch.setenv("FAKE_OUT", f"x = 1\n{line}\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run("title\n.end\n", "deck", fake_ngspice)


# ngspice writes its notes on stderr, which a shared pipe would splice into a figure on stdout

def test_run_reads_a_figure_that_stderr_interrupts(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_OUT", "trim_h10k_3 = 1.1e-01\ntrim_h10k_4 = ")
    monkeypatch.setenv("FAKE_ERR", "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    monkeypatch.setenv("FAKE_TAIL", "1.5e-01")
    figures, _ = spicerun.run("title\n.end\n", "deck", fake_ngspice)
    assert figures == {"trim_h10k_3": 0.11, "trim_h10k_4": 0.15}
    log = (fake_ngspice / "deck.log").read_text()
    assert "trim_h10k_4 = 1.5e-01" in log
    assert "Starting dynamic gmin stepping" in log


def test_run_takes_no_figure_from_stderr(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_OUT", "x = 1\n")
    monkeypatch.setenv("FAKE_ERR", "y = 2\n")
    figures, _ = spicerun.run("title\n.end\n", "deck", fake_ngspice)
    assert figures == {"x": 1.0}


def test_run_fails_on_an_error_written_to_stderr(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_OUT", "x = 1\n")
    monkeypatch.setenv("FAKE_ERR", "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run("title\n.end\n", "deck", fake_ngspice)


def test_run_fails_on_an_exit_code(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_OUT", "x = 1\n")
    monkeypatch.setenv("FAKE_RC", "1")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run("title\n.end\n", "deck", fake_ngspice)


def test_compose_refuses_a_missing_substitution(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/x.spice\n.param tcode=TUNE\n")
    text = spicerun.compose(deck, [".include header"], {"TUNE": "4"})
    assert text.splitlines() == ["title", ".include header", ".param tcode=4"]
    with pytest.raises(spicerun.SimulationError):
        spicerun.compose(deck, [], {"CODE": "4"})


def test_model_bench_exits_non_zero_without_its_inputs(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(PROJECT / "benches" / "model.py")], env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode != 0
    assert "missing input" in result.stdout
