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
    """model_integ1's trim lines for the given R * C1 at each code, with R = 1 / G_IN."""
    return {f"trim_h10k_{code}": G_IN / (OMEGA * tau * G_IN) for code, tau in enumerate(taus)}


# trim search

def test_trim_picks_the_code_nearest_625_ns():
    taus = [500e-9, 540e-9, 580e-9, 615e-9, 660e-9, 700e-9, 740e-9, 780e-9]
    code, found = model.trim_code(trim_figures(taus), G_IN)
    assert code == 3
    assert found[4] == pytest.approx(660e-9, rel=1e-9)


def test_trim_picks_the_nearest_in_both_orders():
    rising = [400e-9, 450e-9, 500e-9, 560e-9, 630e-9, 700e-9, 770e-9, 840e-9]
    falling = list(reversed(rising))
    assert model.trim_code(trim_figures(rising), G_IN)[0] == 4
    assert model.trim_code(trim_figures(falling), G_IN)[0] == 3


def test_trim_fails_without_a_code():
    figures = trim_figures([625e-9] * 8)
    del figures["trim_h10k_5"]
    with pytest.raises(spicerun.SimulationError):
        model.trim_code(figures, G_IN)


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
printf '%b\\n' "$FAKE_OUT"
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
    monkeypatch.setenv("FAKE_OUT", "error_pct = 0.0051\ndac_edge            =  2.03e-06\nplain text")
    figures, _ = spicerun.run("title\n.end\n", "deck", fake_ngspice)
    assert figures == {"error_pct": 0.0051, "dac_edge": 2.03e-06}


@pytest.mark.parametrize("line", ["Error: RHS invalid", "meas tran x failed!",
                                  "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted"])
def test_run_fails_on_a_simulator_error(fake_ngspice, monkeypatch, line):
    monkeypatch.setenv("FAKE_OUT", f"x = 1\n{line}")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run("title\n.end\n", "deck", fake_ngspice)


def test_run_fails_on_an_exit_code(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_OUT", "x = 1")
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
