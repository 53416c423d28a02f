import math
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "spectrum.py"
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "tests" / "cases")]

import spectrum  # noqa: E402
from spectrum_signals import FS, ideal_second_order, sine  # noqa: E402

COUNT = 65536
BIN_HZ = FS / COUNT


def level(dbfs):
    return 10 ** (dbfs / 20)


# signal and noise scaling

def test_sine_in_white_noise_reads_its_sndr():
    # 0.125 of signal against 1e-4 of noise spread to fs/2, of which 800 kHz holds a quarter: 36.99 dB
    record = sine(COUNT, 0.5, 2049 * BIN_HZ, noise_rms=0.01)
    result = spectrum.analyse(record, band=800e3, levels=None)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(0.125 / 2.5e-5), abs=0.3)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert result["tone_bin"] == 2049
    assert result["tone_hz"] == pytest.approx(2049 * BIN_HZ, abs=0.5)


def test_noise_density_in_the_band():
    record = sine(COUNT, 0.5, 101 * BIN_HZ, noise_rms=0.01)
    result = spectrum.analyse(record, levels=None)
    density = 1e-4 / (FS / 2)
    assert 10 * math.log10(result["inband_noise_density"] / density) == pytest.approx(0, abs=1.0)
    assert result["noise_power"] == pytest.approx(result["inband_noise_density"] * result["noise_bins"] * BIN_HZ)


def test_minus_3_dbfs_tone():
    record = sine(COUNT, level(-3), 5000.0, noise_rms=1e-4)
    assert spectrum.analyse(record, levels=None)["signal_dbfs"] == pytest.approx(-3.0, abs=0.1)


def test_minus_3_dbfs_tone_in_a_short_record():
    # too short for analyse, so the level is read where the harmonic is
    record = sine(4096, level(-3), 5 * FS / 4096, noise_rms=1e-4)
    assert spectrum.harmonic(record, levels=None)["signal_dbfs"] == pytest.approx(-3.0, abs=0.1)


def test_dc_is_neither_signal_nor_noise():
    plain = sine(COUNT, level(-6), 200 * BIN_HZ, noise_rms=1e-3)
    offset = plain + 0.4
    with_dc = spectrum.analyse(offset, levels=None)
    without = spectrum.analyse(plain, levels=None)
    assert with_dc["tone_bin"] == 200
    assert with_dc["signal_dbfs"] == pytest.approx(-6.0, abs=0.1)
    assert with_dc["noise_power"] == pytest.approx(without["noise_power"], rel=0.01)
    assert spectrum.noise_floor(offset, levels=None) == pytest.approx(spectrum.noise_floor(plain, levels=None), rel=0.01)


def test_tone_near_the_band_edge():
    result = spectrum.analyse(sine(COUNT, level(-6), 24e3, noise_rms=1e-4), levels=None)
    assert result["tone_bin"] == 246
    assert result["tone_hz"] == pytest.approx(24e3, abs=1.0)
    assert result["signal_dbfs"] == pytest.approx(-6.0, abs=0.1)


def test_given_tone_bin_is_taken_over_the_largest():
    record = sine(COUNT, level(-6), 200 * BIN_HZ) + sine(COUNT, level(-40), 60 * BIN_HZ, noise_rms=1e-5)
    assert spectrum.analyse(record, levels=None)["tone_bin"] == 200
    result = spectrum.analyse(record, tone_bin=60, levels=None)
    assert result["signal_dbfs"] == pytest.approx(-40.0, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(-34.0, abs=0.2)


# SFDR picks the largest spur, whichever harmonic it is

@pytest.mark.parametrize("second, third, spur_bin", [(-80, -70, 3 * 50), (-70, -80, 2 * 50)])
def test_sfdr_against_the_largest_spur(second, third, spur_bin):
    record = (
        sine(COUNT, 0.5, 50 * BIN_HZ, noise_rms=1e-6)
        + sine(COUNT, 0.5 * level(second), 100 * BIN_HZ)
        + sine(COUNT, 0.5 * level(third), 150 * BIN_HZ)
    )
    result = spectrum.analyse(record, levels=None)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.2)
    assert result["spur_bin"] == spur_bin
    assert result["snr_db"] > result["sndr_db"] + 20


# ideal second-order loop: -6 dBFS at bin 67 gave 82.4 dB SNDR and 83.9 dB SNR

def test_ideal_second_order_bitstream():
    bits = ideal_second_order(sine(COUNT, level(-6), 67 * BIN_HZ))
    result = spectrum.analyse(bits)
    assert result["sndr_db"] == pytest.approx(82.4, abs=3)
    assert result["snr_db"] == pytest.approx(83.9, abs=3)
    assert result["signal_dbfs"] == pytest.approx(-6.0, abs=0.1)
    assert result["tone_bin"] == 67
    assert spectrum.analyse((bits + 1) / 2)["sndr_db"] == result["sndr_db"]


def test_ideal_second_order_short_record():
    # the transistor bench's record: 4096 samples, -3 dBFS at bin 5, third harmonic at bin 15
    bits = ideal_second_order(sine(4096, level(-3), 5 * FS / 4096))
    with pytest.raises(spectrum.TooFewNoiseBins, match="leaves 4 of the band's 16 bins"):
        spectrum.analyse(bits)
    result = spectrum.harmonic(bits)
    assert result["tone_bin"] == 5
    assert result["signal_dbfs"] == pytest.approx(-3.0, abs=0.1)
    assert result["bin"] == 15
    # the ideal loop's own third harmonic here, -73.8 dBc
    assert result["dbc"] == pytest.approx(-73.8, abs=3)


# an SNDR needs half the band's bins for noise

def test_short_record_is_refused():
    record = sine(4096, level(-3), 5 * FS / 4096, noise_rms=1e-4)
    with pytest.raises(ValueError, match="fewer than half"):
        spectrum.analyse(record, levels=None)


def test_long_record_is_accepted():
    bits = ideal_second_order(sine(COUNT, level(-3), 83 * BIN_HZ))
    result = spectrum.analyse(bits)
    assert result["tone_bin"] == 83
    assert result["noise_bins"] == 256 - 7 - 15


# 4096 samples, tone at bin 20: the band keeps its edge less 22 bins for noise
@pytest.mark.parametrize("edge, accepted", [(43, False), (44, True), (45, True)])
def test_half_band_boundary(edge, accepted):
    record = sine(4096, level(-6), 20 * FS / 4096, noise_rms=1e-4)
    band = (edge + 0.5) * FS / 4096
    if accepted:
        result = spectrum.analyse(record, band=band, levels=None)
        assert result["band_bins"] == edge
        assert result["noise_bins"] == edge - 22
        assert 2 * result["noise_bins"] >= edge
    else:
        with pytest.raises(spectrum.TooFewNoiseBins, match=f"leaves {edge - 22} of the band's {edge} bins"):
            spectrum.analyse(record, band=band, levels=None)


# harmonic levels

@pytest.mark.parametrize("second, third", [(-80, -70), (-70, -80)])
def test_harmonic_levels(second, third):
    record = (
        sine(COUNT, 0.5, 50 * BIN_HZ, noise_rms=1e-6)
        + sine(COUNT, 0.5 * level(second), 100 * BIN_HZ, phase=1.1)
        + sine(COUNT, 0.5 * level(third), 150 * BIN_HZ, phase=2.3)
    )
    assert spectrum.harmonic(record, 3, levels=None)["dbc"] == pytest.approx(third, abs=0.2)
    assert spectrum.harmonic(record, 2, levels=None)["dbc"] == pytest.approx(second, abs=0.2)
    assert spectrum.harmonic(record, levels=None)["bin"] == 150


@pytest.mark.parametrize("third", [-78, -90])
def test_harmonic_in_a_short_record(third):
    record = (
        sine(4096, level(-3), 5 * FS / 4096, noise_rms=1e-6)
        + sine(4096, level(-3) * level(third), 15 * FS / 4096, phase=1.0)
    )
    result = spectrum.harmonic(record, levels=None)
    assert result["dbc"] == pytest.approx(third, abs=0.3)
    assert result["hz"] == pytest.approx(23437.5, abs=2)
    assert result["in_band"]
    assert not result["aliased"]


def test_harmonic_off_the_bin_grid():
    # tone at bin 50.5, so neither it nor its harmonic is coherent
    record = sine(COUNT, 0.5, 50.5 * BIN_HZ, noise_rms=1e-6) + sine(COUNT, 0.5 * level(-70), 151.5 * BIN_HZ)
    result = spectrum.harmonic(record, levels=None)
    assert result["dbc"] == pytest.approx(-70.0, abs=0.2)
    assert result["bin"] in (151, 152)


def test_harmonic_above_the_band():
    record = sine(COUNT, 0.5, 100 * BIN_HZ, noise_rms=1e-6) + sine(COUNT, 0.5 * level(-70), 300 * BIN_HZ)
    result = spectrum.harmonic(record, levels=None)
    assert result["dbc"] == pytest.approx(-70.0, abs=0.2)
    assert not result["in_band"]


def test_aliased_harmonic():
    # 3 * 1500 bins folds about fs/2 to bin 404 of 4096
    band = 3e6
    record = sine(4096, 0.5, 1500 * FS / 4096, noise_rms=1e-6) + sine(4096, 0.5 * level(-70), 4500 * FS / 4096)
    result = spectrum.harmonic(record, band=band, levels=None)
    assert result["bin"] == 404
    assert result["aliased"]
    assert result["dbc"] == pytest.approx(-70.0, abs=0.2)
    assert spectrum.harmonic(record, 2, band=band, levels=None)["bin"] == 4096 - 3000


@pytest.mark.parametrize(
    "tone_bin, order, band, reason",
    [
        (5, 2, spectrum.BAND, "tone's lobe"),
        (1024, 3, 3e6, "tone's lobe"),
        (1365, 3, 3e6, "DC lobe"),
        (1024, 2, 3e6, "across fs/2"),
    ],
)
def test_harmonic_on_a_lobe_is_refused(tone_bin, order, band, reason):
    record = sine(4096, 0.5, tone_bin * FS / 4096, noise_rms=1e-6)
    with pytest.raises(ValueError, match=reason):
        spectrum.harmonic(record, order, band=band, levels=None)


@pytest.mark.parametrize("order", [1, 0, -3, 2.5, 3.0, True, None, "3"])
def test_harmonic_order_must_be_whole(order):
    record = sine(4096, 0.5, 5 * FS / 4096, noise_rms=1e-6)
    with pytest.raises(ValueError, match="harmonic order"):
        spectrum.harmonic(record, order, levels=None)


def test_harmonic_needs_a_tone():
    noise = sine(4096, 0.0, 0.0, noise_rms=0.01)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.harmonic(noise, levels=None)
    bits = np.where(np.random.default_rng(3).random(4096) < 0.5, -1.0, 1.0)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.harmonic(bits)


# noise floor for dynamic range

def test_noise_floor_leaves_out_a_tone():
    noise = sine(COUNT, 0.0, 0.0, noise_rms=0.01)
    toned = noise + sine(COUNT, level(-20), 150 * BIN_HZ)
    bare = spectrum.noise_floor(noise, levels=None)
    assert spectrum.noise_floor(toned, levels=None) == pytest.approx(spectrum.analyse(toned, levels=None)["noise_power"])
    assert spectrum.noise_floor(toned, tone_bin=150, levels=None) == spectrum.noise_floor(toned, levels=None)
    # the tone's 15 bins of 249 taken out of the floor
    assert spectrum.noise_floor(toned, levels=None) == pytest.approx(bare * 234 / 249, rel=0.1)
    assert 10 * math.log10(bare / (1e-4 * 249 * BIN_HZ / (FS / 2))) == pytest.approx(0, abs=1.0)


# worst of several

def test_worst_in_either_order():
    low = {"sndr_db": 61.5, "tone_hz": 5e3}
    high = {"sndr_db": 74.0, "tone_hz": 20e3}
    assert spectrum.worst([low, high]) is low
    assert spectrum.worst([high, low]) is low
    assert spectrum.worst([{"sfdr_db": 90.0}, {"sfdr_db": 80.0}], key="sfdr_db")["sfdr_db"] == 80.0
    assert spectrum.worst([{"sfdr_db": 80.0}, {"sfdr_db": 90.0}], key="sfdr_db")["sfdr_db"] == 80.0


@pytest.mark.parametrize("results", [[], [{"snr_db": 50.0}], [{"sndr_db": float("nan")}, {"sndr_db": 60.0}]])
def test_worst_rejects(results):
    with pytest.raises(ValueError):
        spectrum.worst(results)


# records that must not be analysed

@pytest.mark.parametrize(
    "record",
    [
        [],
        np.ones(2048),
        np.ones(5000),
        np.where(np.arange(4096) % 2, 1.0, -1.0)[:4095],
        np.r_[np.ones(4095), np.nan],
        np.r_[np.ones(2048), -np.ones(2047), 0.0],
        np.r_[np.ones(4095), 0.5],
        np.ones(4096),
    ],
)
def test_bad_bitstreams_raise(record):
    with pytest.raises(ValueError):
        spectrum.analyse(record)
    with pytest.raises(ValueError):
        spectrum.harmonic(record)


def test_analog_record_needs_the_flag():
    record = sine(4096, 0.5, 5 * FS / 4096)
    with pytest.raises(ValueError):
        spectrum.analyse(record)
    with pytest.raises(ValueError):
        spectrum.analyse(np.r_[record[:-1], np.inf], levels=None)


# command line

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=120)


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def figures_of(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_command_line(tmp_path):
    record = tmp_path / "bits.txt"
    bits = ideal_second_order(sine(COUNT, level(-3), 83 * BIN_HZ))
    record.write_text("".join(f"{int(bit)}\n" for bit in bits))
    png = tmp_path / "spectrum.png"
    result = run(record, "--plot", png, "--title", "ideal loop", "--harmonic", 3)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    direct = spectrum.analyse(bits)
    assert float(figures["sndr_db"]) == pytest.approx(direct["sndr_db"], abs=0.01)
    assert float(figures["sfdr_db"]) == pytest.approx(direct["sfdr_db"], abs=0.01)
    assert float(figures["tone_hz"]) == pytest.approx(83 * BIN_HZ, abs=1)
    assert float(figures["signal_dbfs"]) == pytest.approx(-3.0, abs=0.1)
    assert float(figures["harmonic3_dbc"]) == pytest.approx(spectrum.harmonic(bits)["dbc"], abs=0.01)
    assert png_size(png) == (800, 450)


def short_record(tmp_path):
    record = tmp_path / "bits.txt"
    bits = ideal_second_order(sine(4096, level(-3), 5 * FS / 4096))
    record.write_text("".join(f"{int(bit)}\n" for bit in bits))
    return record, bits


def test_command_line_refuses_a_short_record(tmp_path):
    record, _ = short_record(tmp_path)
    png = tmp_path / "spectrum.png"
    result = run(record, "--plot", png)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("spectrum: ")
    assert "leaves 4 of the band's 16 bins" in result.stderr
    assert not png.exists()


def test_command_line_reads_the_harmonic_of_a_short_record(tmp_path):
    record, bits = short_record(tmp_path)
    png = tmp_path / "spectrum.png"
    result = run(record, "--plot", png, "--harmonic", 3)
    assert result.returncode == 0, result.stderr
    assert "no SNDR" in result.stderr and "fewer than half" in result.stderr
    figures = figures_of(result.stdout)
    assert "sndr_db" not in figures and "sfdr_db" not in figures
    assert float(figures["harmonic3_dbc"]) == pytest.approx(spectrum.harmonic(bits)["dbc"], abs=0.01)
    assert float(figures["harmonic3_hz"]) == pytest.approx(23437.5, abs=5)
    assert int(figures["tone_bin"]) == 5
    assert png_size(png) == (800, 450)


def test_command_line_refuses_a_harmonic_on_the_tone(tmp_path):
    record, _ = short_record(tmp_path)
    result = run(record, "--harmonic", 2)
    assert result.returncode == 1
    assert "tone's lobe" in result.stderr


def test_plot_of_a_short_record(tmp_path):
    _, bits = short_record(tmp_path)
    png = tmp_path / "short.png"
    spectrum.plot(bits, png, title="ideal loop, 4096 samples")
    assert png_size(png) == (800, 450)


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        "1\n-1\n" * 1024,
        "1\n-1\n" * 2500,
        "1\n-1\n" * 2047 + "1\n0.5\n",
        "1\n-1\n" * 2047 + "1\nnan\n",
        "1\n-1\n" * 1000 + "1 -1\n" + "1\n-1\n" * 1047 + "1\n",
        "1\n-1\n" * 1000 + "\n" + "1\n-1\n" * 1048 + "1\n",
        "1\n-1\n" * 1000 + "x\n" + "1\n-1\n" * 1047 + "1\n",
    ],
)
def test_command_line_rejects(tmp_path, text):
    record = tmp_path / "bits.txt"
    if text is not None:
        record.write_text(text)
    png = tmp_path / "spectrum.png"
    for harmonic in ([], ["--harmonic", 3]):
        result = run(record, "--plot", png, *harmonic)
        assert result.returncode != 0
        assert result.stderr.startswith("spectrum: ")
        assert not png.exists()
