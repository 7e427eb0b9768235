"""SNDR of a modulator bitstream in the signal band."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import get_window

CLOCK_HZ = 64e3
BAND_HZ = 250.0
# Hann leaks a coherent tone into one bin either side, and DC into bin 1
TONE_HALF_WIDTH = 1
DC_BINS = 3


class SndrError(ValueError):
    pass


@dataclass
class Spectrum:
    sndr_db: float
    signal_dbfs: float
    gain: float
    band_bins: int


def read_bits(path):
    # one decision a line, 0 or 1 (1 is +1)
    text = Path(path).read_text()
    bits = []
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if not field:
            continue
        if field not in ("0", "1"):
            raise SndrError(f"{path}:{number}: not a bit: {field!r}")
        bits.append(int(field))
    if not bits:
        raise SndrError(f"{path}: no bits")
    return np.asarray(bits)


def coherent_tone(cycles, signal_bin, amplitude):
    # sine with a whole number of periods in the record, so it needs no leakage guard
    n = np.arange(cycles)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / cycles)


def band_bin(cycles, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    return int(np.floor(band_hz / clock_hz * cycles))


def windowed_power(samples):
    """Hann window, power in each bin, and the power that a full-scale sine reads."""
    window = get_window("hann", len(samples))
    power = np.abs(np.fft.rfft(np.asarray(samples, dtype=float) * window)) ** 2
    return window, power, (np.sum(window) / 2) ** 2


def analyse(samples, cycles, signal_bin, amplitude, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """SNDR of a record of exactly `cycles` samples in full-scale units (+-1).

    The tone is the coherent sine of coherent_tone(cycles, signal_bin, amplitude),
    and gain is the record's in-phase tone over that amplitude, so an inverted
    record reads a negative gain.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size != cycles:
        raise SndrError(f"{samples.size} samples where {cycles} were expected")
    if not np.all(np.isfinite(samples)):
        raise SndrError("samples that are not finite")
    if amplitude <= 0:
        raise SndrError("tone amplitude must be positive")
    top = band_bin(cycles, band_hz, clock_hz)
    if signal_bin - TONE_HALF_WIDTH < DC_BINS or signal_bin + TONE_HALF_WIDTH > top:
        raise SndrError(f"tone bin {signal_bin} does not lie inside the band (bins {DC_BINS} to {top})")
    noise_bins = [k for k in range(DC_BINS, top + 1) if abs(k - signal_bin) > TONE_HALF_WIDTH]
    if not noise_bins:
        raise SndrError("the band holds no bin beside the tone")

    window, power, full_scale = windowed_power(samples)
    tone = power[signal_bin - TONE_HALF_WIDTH:signal_bin + TONE_HALF_WIDTH + 1].sum() / 1.5
    noise = power[noise_bins].sum() / 1.5
    if noise <= 0:
        raise SndrError("no noise in the band, so the record is not a bitstream")

    # in-phase tone against the reference sine
    n = np.arange(cycles)
    reference = np.sin(2 * np.pi * signal_bin * n / cycles)
    gain = np.dot(samples * window, reference) / np.sum(window * reference**2) / amplitude
    return Spectrum(
        sndr_db=float(10 * np.log10(tone / noise)),
        signal_dbfs=float(10 * np.log10(tone / full_scale)),
        gain=float(gain),
        band_bins=len(noise_bins),
    )


def bitstream_sndr(bits, cycles, signal_bin, amplitude, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    bits = np.asarray(bits)
    if not np.isin(bits, (0, 1)).all():
        raise SndrError("bits other than 0 and 1")
    return analyse(2.0 * bits - 1.0, cycles, signal_bin, amplitude, band_hz, clock_hz)
