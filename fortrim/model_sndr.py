"""Model SNDR at -6 dBFS from the block runs of the current corner."""

import os
import sys
import time

import numpy as np

from fortrim.model import ModelError, block_parameters, print_parameters, run_model
from fortrim.sndr import SndrError, bitstream_sndr, coherent_tone

FULL_SCALE_V = 0.4
CYCLES = 2**14
SETTLE_CYCLES = 512
# 66.4 Hz, prime, so the record holds no harmonic of a shorter period
TONE_BIN = 17
LEVEL_DBFS = -6.0
SWEEP_DBFS = np.arange(-80.0, 0.1, 5.0)


def tone_sndr(params, level_dbfs, seed=1, noise=True, bits_path=None):
    amplitude = 10 ** (level_dbfs / 20)
    # the settling cycles run ahead of zero phase, so the record starts at zero phase
    n = np.arange(-SETTLE_CYCLES, CYCLES)
    vin = FULL_SCALE_V * amplitude * np.sin(2 * np.pi * TONE_BIN * n / CYCLES)
    bits = run_model(params, vin, SETTLE_CYCLES + CYCLES, seed=seed, noise=noise)
    if bits_path:
        np.savetxt(bits_path, bits[SETTLE_CYCLES:], fmt="%d")
        print(f"model_sndr: wrote {bits_path}")
    return bitstream_sndr(bits[SETTLE_CYCLES:], CYCLES, TONE_BIN, amplitude)


def sweep(params, path, corner):
    # one row a level, the same seed throughout
    rows = []
    for level in SWEEP_DBFS:
        result = tone_sndr(params, level)
        print(f"model_sndr: {corner} {level:.0f} dBFS, {result.sndr_db:.2f} dB", flush=True)
        rows.append((corner, level, result.sndr_db, result.signal_dbfs, result.gain))
    with open(path, "w") as handle:
        handle.write("corner,input_dbfs,sndr_db,signal_dbfs,tone_gain\n")
        for row in rows:
            handle.write("{},{:.1f},{:.3f},{:.3f},{:.5f}\n".format(*row))
    print(f"model_sndr: wrote {path}")


def main():
    start = time.time()
    params, runs, noise_uv = block_parameters()
    print_parameters(params, runs, noise_uv)
    sweep_path = os.environ.get("MODEL_SNDR_SWEEP")
    if sweep_path:
        sweep(params, sweep_path, os.environ["SIGNOFF_CORNER"])

    print(f"model_sndr: running {SETTLE_CYCLES + CYCLES} cycles at {LEVEL_DBFS} dBFS", flush=True)
    result = tone_sndr(params, LEVEL_DBFS, bits_path=os.environ.get("MODEL_SNDR_BITS"))
    # a gain far from 1 or of the wrong sign is a broken loop, not a noisy one
    if not 0.9 < result.gain < 1.1:
        raise ModelError(f"tone gain {result.gain:.4f} through the model, where 1 is expected")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"tone_gain = {result.gain:.5f}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"model_sndr: {time.time() - start:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SndrError, OSError, KeyError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
