#!/usr/bin/env python3
"""In-band spectrum figures of a modulator's output record (SNDR, SFDR, harmonics, noise floor)."""

import argparse
import math
import numbers
import sys

import numpy as np

FS = 6.4e6
BAND = 25e3
MIN_SAMPLES = 4096

# 7-term Blackman-Harris, sidelobes below -180 dB
WINDOW_TERMS = (
    0.27105140069342,
    0.43329793923448,
    0.21812299954311,
    0.06592544638803,
    0.01081174209837,
    0.00077658482522,
    0.00001388721735,
)

# A tone spreads over exactly 6 bins either side of its own when it is coherent, and its main lobe ends 7 bins
# away when it is not, so 7 bins either side of the peak hold all but -180 dB of its power.
LOBE = len(WINDOW_TERMS)

FULL_SCALE_POWER = 0.5

# A harmonic is read only when its centre and the two bins either side lie clear of the DC and tone lobes.
# Leaving out the shared bins beyond them costs at most 0.1 dB (a harmonic half a bin off), 0.03 dB coherent.
HARMONIC_CLEAR = 2


class TooFewNoiseBins(ValueError):
    """The record is sound but too short for the band to hold a noise estimate."""


def check_record(samples, levels="bits"):
    """Return the record as floats, with a 0/1 bitstream mapped to -1/+1.

    levels="bits" accepts a record of +1 and -1 only, or of 0 and 1 only. levels=None accepts any finite
    values (an analog record). Anything else raises ValueError.
    """
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"record is not numeric: {error}") from None
    if record.ndim != 1:
        raise ValueError(f"record must be one-dimensional, not of shape {record.shape}")
    count = record.size
    if count == 0:
        raise ValueError("record is empty")
    if count < MIN_SAMPLES:
        raise ValueError(f"record holds {count} samples, fewer than {MIN_SAMPLES}")
    if count & (count - 1):
        raise ValueError(f"record length {count} is not a power of two")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds NaN or infinite values")

    if levels is None:
        return record
    if levels != "bits":
        raise ValueError(f"levels must be 'bits' or None, not {levels!r}")
    values = set(np.unique(record).tolist())
    if values <= {-1.0, 1.0}:
        return record
    if values <= {0.0, 1.0}:
        return 2 * record - 1
    strays = sorted(values - {-1.0, 0.0, 1.0})[:5] or sorted(values)
    raise ValueError(f"a bitstream holds +1/-1 or 0/1 only, found {strays}")


def window(count):
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** k * term * np.cos(k * phase) for k, term in enumerate(WINDOW_TERMS))


def power_spectrum(record):
    """One-sided power spectrum, in units of the record squared per bin.

    A sine of amplitude A sums to A^2/2 over its lobe, and white noise of variance s^2 to s^2 over all bins.
    The window-weighted mean is taken out first, so a DC offset leaves nothing in the low bins.
    """
    count = record.size
    taper = window(count)
    centred = record - np.sum(taper * record) / np.sum(taper)
    transform = np.fft.rfft(centred * taper)
    power = 2 * np.abs(transform) ** 2 / (count * np.sum(taper**2))
    power[0] /= 2
    power[-1] /= 2
    return power


def noise_bandwidth(count):
    taper = window(count)
    return count * np.sum(taper**2) / np.sum(taper) ** 2


def band_edge(count, fs, band):
    if not 0 < band < fs / 2:
        raise ValueError(f"band {band} Hz must lie between 0 and fs/2 = {fs / 2} Hz")
    edge = int(math.floor(band / (fs / count) + 1e-9))
    if edge <= 2 * LOBE + 1:
        raise ValueError(f"band {band} Hz spans {edge} bins of {fs / count:g} Hz, too few for the window")
    return edge


def lobe(center, edge):
    return np.arange(max(center - LOBE, 1), min(center + LOBE, edge) + 1)


def find_tone(power, edge):
    return 1 + int(np.argmax(power[1 : edge + 1]))


def check_tone(tone_bin, edge):
    if tone_bin != int(tone_bin) or not 1 <= tone_bin <= edge:
        raise ValueError(f"tone bin {tone_bin} is not a bin in band (1 to {edge})")
    return int(tone_bin)


def stands_out(power, peak, tone_db):
    """Whether bin peak stands more than tone_db above the mean of the bins just outside its lobe."""
    near = np.arange(peak - 2 * LOBE - 1, peak + 2 * LOBE + 2)
    near = near[(near > LOBE) & (near < power.size) & (np.abs(near - peak) > LOBE)]
    return near.size == 0 or power[peak] > np.mean(power[near]) * 10 ** (tone_db / 10)


def analyse(samples, fs=FS, band=BAND, tone_bin=None, levels="bits"):
    """SNDR, SNR and SFDR of the record's in-band tone, against a full-scale sine of amplitude 1.

    The tone is the largest in-band bin unless tone_bin is given. Its lobe counts as signal. The noise is the
    sum of the other in-band bins above the DC lobe (bins 0 to 7), harmonics included. Bins under the DC and
    tone lobes are left out of the noise rather than filled in, which suits a shaped floor that is low there.
    On a white floor it reads low by the share of the band they take (9% at 65536 samples, 0.4 dB).

    A record that leaves fewer than half of the band's bins (1 to the edge) for noise raises TooFewNoiseBins,
    a ValueError. A 4096-sample record with a tone at bin 5 keeps 4 of 16, and its SNDR would be set by
    whichever of those few bins holds a harmonic. harmonic() still reads such a record.
    """
    record = check_record(samples, levels)
    count = record.size
    bin_hz = fs / count
    edge = band_edge(count, fs, band)
    power = power_spectrum(record)

    tone = find_tone(power, edge) if tone_bin is None else check_tone(tone_bin, edge)
    signal_bins = lobe(tone, count // 2)
    signal_power = float(np.sum(power[signal_bins]))
    if signal_power <= 0:
        raise ValueError("record holds no signal")
    tone_hz = float(np.sum(signal_bins * power[signal_bins]) / signal_power * bin_hz)

    in_band = np.zeros(power.size, dtype=bool)
    in_band[LOBE + 1 : edge + 1] = True
    in_band[signal_bins] = False
    noise_bins = np.flatnonzero(in_band)
    if noise_bins.size < edge / 2:
        raise TooFewNoiseBins(
            f"the record of {count} samples with its tone at bin {tone} leaves {noise_bins.size} of the band's "
            f"{edge} bins for noise outside the DC and tone lobes, fewer than half, so it gives no SNDR"
        )
    noise_power = float(np.sum(power[noise_bins]))

    # harmonics, out of the noise for SNR only
    quiet = in_band.copy()
    for order in range(2, edge // tone + 2):
        quiet[lobe(order * tone, power.size - 1)] = False
    quiet_bins = np.flatnonzero(quiet)
    snr_db = float("nan")
    if quiet_bins.size:
        snr_db = decibels(signal_power / np.sum(power[quiet_bins]))

    # A spur is taken as a tone centred on its peak bin.
    spur_bin = int(noise_bins[np.argmax(power[noise_bins])])
    spur_power = float(power[spur_bin] * noise_bandwidth(count))

    return {
        "samples": count,
        "sndr_db": decibels(signal_power / noise_power),
        "snr_db": snr_db,
        "sfdr_db": decibels(signal_power / spur_power),
        "tone_bin": tone,
        "tone_hz": tone_hz,
        "signal_dbfs": decibels(signal_power / FULL_SCALE_POWER),
        "signal_power": signal_power,
        "noise_power": noise_power,
        "inband_noise_density": noise_power / (noise_bins.size * bin_hz),
        "noise_bins": int(noise_bins.size),
        "spur_bin": spur_bin,
        "spur_hz": spur_bin * bin_hz,
        "bin_hz": bin_hz,
        "band_bins": edge,
    }


def noise_floor(samples, fs=FS, band=BAND, tone_bin=None, levels="bits", tone_db=20.0):
    """In-band noise power with DC and the tone, if any, left out.

    Without tone_bin, the largest in-band bin is taken for a tone when it stands more than tone_db above the
    mean of the bins just outside its lobe. The result is in units of the record squared, so a full-scale sine
    reads 0.5.
    """
    record = check_record(samples, levels)
    count = record.size
    edge = band_edge(count, fs, band)
    power = power_spectrum(record)

    in_band = np.zeros(power.size, dtype=bool)
    in_band[LOBE + 1 : edge + 1] = True

    if tone_bin is None:
        peak = find_tone(power, edge)
        if stands_out(power, peak, tone_db):
            in_band[lobe(peak, power.size - 1)] = False
    else:
        in_band[lobe(check_tone(tone_bin, edge), power.size - 1)] = False

    if not np.any(in_band):
        raise ValueError("no in-band bins are left for noise outside the DC and tone lobes")
    return float(np.sum(power[in_band]))


def harmonic(samples, order=3, fs=FS, band=BAND, tone_bin=None, levels="bits", tone_db=20.0):
    """Level of the tone's harmonic of the given order, in dBc, under the key "dbc".

    The tone is found as analyse() finds it, and it must stand more than tone_db above the bins just outside
    its lobe. The harmonic sits at order times the tone's frequency, folded into 0 to fs/2 when it lies above
    fs/2 ("aliased" is then True). Its power is the sum of the bins within 7 of its own, less any that the DC
    or tone lobe holds, against the tone's lobe power, and any noise in those bins counts with it. A harmonic
    whose centre comes within two bins of either lobe, or whose lobe reaches fs/2, is refused. One above the
    band edge is read the same way ("in_band" is then False), but there the modulator's shaped noise can fill
    its lobe, so the figure is only an upper bound. Unlike analyse(), this needs no noise bins, so a
    4096-sample record with its tone at bin 5 reads as well as a long one.
    """
    if isinstance(order, bool) or not isinstance(order, numbers.Integral) or order < 2:
        raise ValueError(f"harmonic order must be a whole number of 2 or more, not {order!r}")
    order = int(order)
    record = check_record(samples, levels)
    count = record.size
    bin_hz = fs / count
    edge = band_edge(count, fs, band)
    power = power_spectrum(record)
    nyquist = count // 2

    tone = find_tone(power, edge) if tone_bin is None else check_tone(tone_bin, edge)
    tone_bins = lobe(tone, nyquist)
    tone_power = float(np.sum(power[tone_bins]))
    if tone_power <= 0 or not stands_out(power, tone, tone_db):
        raise ValueError(f"record holds no tone: bin {tone} stands less than {tone_db:g} dB above its neighbours")
    tone_hz = float(np.sum(tone_bins * power[tone_bins]) / tone_power * bin_hz)

    aliased = order * tone_hz > fs / 2
    folded = math.fmod(order * tone_hz, fs)
    if folded > fs / 2:
        folded = fs - folded
    center = int(round(folded / bin_hz))
    if center - HARMONIC_CLEAR <= LOBE:
        raise ValueError(f"harmonic {order} at {folded:.1f} Hz (bin {center}) lands on the DC lobe")
    if abs(center - tone) <= LOBE + HARMONIC_CLEAR:
        raise ValueError(f"harmonic {order} at {folded:.1f} Hz (bin {center}) lands on the tone's lobe at bin {tone}")
    if center + LOBE > nyquist:
        raise ValueError(f"harmonic {order} at {folded:.1f} Hz (bin {center}) has its lobe across fs/2")

    bins = np.arange(center - LOBE, center + LOBE + 1)
    bins = bins[(bins > LOBE) & (np.abs(bins - tone) > LOBE)]
    harmonic_power = float(np.sum(power[bins]))
    return {
        "order": order,
        "dbc": 10 * math.log10(harmonic_power / tone_power) if harmonic_power > 0 else float("-inf"),
        "bin": center,
        "hz": folded,
        "aliased": aliased,
        "in_band": center <= edge,
        "tone_bin": tone,
        "tone_hz": tone_hz,
        "signal_dbfs": decibels(tone_power / FULL_SCALE_POWER),
        "samples": count,
    }


def worst(results, key="sndr_db"):
    """The result with the lowest figure under key."""
    results = list(results)
    if not results:
        raise ValueError("no results to choose from")
    for result in results:
        if key not in result:
            raise ValueError(f"a result has no {key}")
        if not math.isfinite(result[key]):
            raise ValueError(f"a result has {key} = {result[key]}")
    return min(results, key=lambda result: result[key])


def decibels(ratio):
    return float(10 * math.log10(ratio)) if ratio > 0 else float("inf")


def plot(samples, path, fs=FS, band=BAND, title=None, levels="bits"):
    """Write the spectrum in dBFS against log frequency, with the band edge marked, as a PNG.

    The title gives SNDR and SFDR, or the third harmonic in dBc for a record too short for an SNDR.
    """
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    record = check_record(samples, levels)
    count = record.size
    edge = band_edge(count, fs, band)
    try:
        result = analyse(record, fs, band, levels=None)
        figures = f"SNDR {result['sndr_db']:.1f} dB, SFDR {result['sfdr_db']:.1f} dB"
    except TooFewNoiseBins:
        result = harmonic(record, 3, fs, band, levels=None)
        figures = f"third harmonic {result['dbc']:.1f} dBc, too few noise bins for SNDR"
    power = power_spectrum(record)

    # Scaled so that a sine's peak reads its level in dBFS, and noise reads per noise bandwidth.
    scaled = power * noise_bandwidth(count) / FULL_SCALE_POWER
    frequency = np.arange(power.size) * fs / count
    shown = slice(1, power.size)
    floor = 1e-25

    level = 10 * np.log10(np.maximum(scaled[shown], floor))
    floor_level = np.median(level[LOBE:edge])
    bottom = max(-200.0, 20 * math.floor((floor_level - 30) / 20))

    figure, axes = pyplot.subplots(figsize=(8, 4.5), dpi=100)
    axes.semilogx(frequency[shown], level, linewidth=0.6)
    axes.axvline(band, color="tab:red", linestyle="--", linewidth=1)
    axes.text(band, 5, " band edge", color="tab:red", va="bottom")
    axes.set_xlim(frequency[1], fs / 2)
    axes.set_ylim(bottom, 20)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(f"dBFS (NBW {noise_bandwidth(count) * fs / count:.0f} Hz)")
    summary = f"{figures}, {result['signal_dbfs']:.2f} dBFS at {result['tone_hz']:.1f} Hz, {count} samples"
    axes.set_title(f"{title}\n{summary}" if title else summary, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def read_record(path):
    """One sample a line. A missing file, an empty line or a line that is not one number raises ValueError."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    while lines and not lines[-1].strip():
        lines.pop()
    values = []
    for number, line in enumerate(lines, 1):
        try:
            values.append(float(line))
        except ValueError:
            raise ValueError(f"{path}:{number}: not one number: {line!r}") from None
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and SFDR of a modulator record, one sample a line")
    parser.add_argument("record")
    parser.add_argument("--fs", type=float, default=FS, help="sample rate in Hz")
    parser.add_argument("--band", type=float, default=BAND, help="band edge in Hz")
    parser.add_argument("--tone-bin", type=int, help="the tone's bin, in place of the largest in band")
    parser.add_argument("--analog", action="store_true", help="accept any finite values, not only bits")
    parser.add_argument("--harmonic", type=int, metavar="N", help="also print harmonic N in dBc")
    parser.add_argument("--plot", metavar="PNG", help="write the spectrum to this PNG")
    parser.add_argument("--title", help="first line of the plot's title")
    arguments = parser.parse_args(argv)
    levels = None if arguments.analog else "bits"

    refusal = None
    try:
        record = read_record(arguments.record)
        try:
            result = analyse(record, arguments.fs, arguments.band, arguments.tone_bin, levels)
        except TooFewNoiseBins as error:
            if arguments.harmonic is None:
                raise
            refusal = error
        if arguments.harmonic is not None:
            level = harmonic(record, arguments.harmonic, arguments.fs, arguments.band, arguments.tone_bin, levels)
    except ValueError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    # A short record gives its harmonic alone, and the refusal goes to stderr with it.
    if refusal is not None:
        print(f"spectrum: no SNDR: {refusal}", file=sys.stderr)
        result = level
    print(f"samples = {result['samples']}")
    print(f"tone_bin = {result['tone_bin']}")
    print(f"tone_hz = {result['tone_hz']:.1f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.2f}")
    if refusal is None:
        print(f"sndr_db = {result['sndr_db']:.2f}")
        print(f"sfdr_db = {result['sfdr_db']:.2f}")
        print(f"noise_bins = {result['noise_bins']}")
        print(f"spur_hz = {result['spur_hz']:.1f}")
    if arguments.harmonic is not None:
        print(f"harmonic{level['order']}_hz = {level['hz']:.1f}")
        print(f"harmonic{level['order']}_dbc = {level['dbc']:.2f}")

    if arguments.plot:
        try:
            plot(record, arguments.plot, arguments.fs, arguments.band, arguments.title, levels)
        except (ImportError, OSError, ValueError) as error:
            print(f"spectrum: no plot: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
