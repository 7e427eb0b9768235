"""Bitstream mean of the modulator_dc run, as a post script of the bench."""

import os
import sys
from pathlib import Path

import numpy as np

from fortrim.bitstream import FULL_SCALE_CYCLES, BitstreamError, mean_error_pct, read_columns, to_bits

CLOCK_PERIOD_S = 1 / 64e3
CLOCK_START_S = 20e-6
SETTLE_CYCLES = 64
EXPECTED = 0.5


def sample_times(cycles=FULL_SCALE_CYCLES, settle=SETTLE_CYCLES):
    # falling clock edge, mid-way through the period in which y is valid
    index = np.arange(settle, settle + cycles)
    return CLOCK_START_S + (index + 0.5) * CLOCK_PERIOD_S


def bits_from_waveform(time, voltage, vdd):
    times = sample_times()
    if time.size < 2 or time[-1] < times[-1]:
        raise BitstreamError(f"waveform ends at {time[-1] if time.size else 0:.4g} s, before the last sample")
    return to_bits(np.interp(times, time, voltage), vdd)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, voltage = read_columns(run / "y.txt")
    bits = bits_from_waveform(time, voltage, vdd)
    print(f"bit_mean = {2 * bits.mean() - 1:.6f}")
    print(f"mean_error_pct = {mean_error_pct(bits, EXPECTED):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BitstreamError, OSError, KeyError, ValueError) as error:
        print(f"modulator_dc: {error}", file=sys.stderr)
        sys.exit(1)
