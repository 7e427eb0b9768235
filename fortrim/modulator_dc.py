"""Whole modulator at half scale on transistors, with the model from the same state."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fortrim.bitstream import FULL_SCALE_CYCLES, BitstreamError, mean_error_pct, read_columns, to_bits
from fortrim.model import (
    BlockRun, Corner, ModelError, block_runs, derive_parameters, print_parameters, run_block, run_blocks,
    run_model, take,
)

CLOCK_PERIOD_S = 1 / 64e3
CLOCK_START_S = 5e-6
SETTLE_CYCLES = 16
EXPECTED = 0.5
VIN_V = 0.2
TRIM_CODE = 32


def sample_times(cycles=FULL_SCALE_CYCLES, settle=SETTLE_CYCLES):
    # falling clock edge, mid-way through the period in which y is valid
    index = np.arange(settle, settle + cycles)
    return CLOCK_START_S + (index + 0.5) * CLOCK_PERIOD_S


TRANSISTOR_TIMEOUT_S = 6 * 3600


def bits_from_waveform(time, voltage, vdd, cycles=FULL_SCALE_CYCLES, settle=SETTLE_CYCLES):
    times = sample_times(cycles, settle)
    if time.size < 2 or time[-1] < times[-1]:
        raise BitstreamError(f"waveform ends at {time[-1] if time.size else 0:.4g} s, before the last sample")
    return to_bits(np.interp(times, time, voltage), vdd)


def signed_mean(bits):
    return 2.0 * np.mean(bits) - 1.0


def main(source=None, cycles=FULL_SCALE_CYCLES, settle=SETTLE_CYCLES):
    corner = Corner.from_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # transistors in the run folder itself, block runs one at a time beside them
    # the 272-cycle deck takes about an hour, so only signoff's own time-out bounds it
    transistors = BlockRun("modulator_dc", "modulator_dc", {"vin": VIN_V}, source=source,
                           timeout_s=TRANSISTOR_TIMEOUT_S)
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor_job = pool.submit(run_block, transistors, corner, corner.directory)
        blocks_job = pool.submit(run_blocks, block_runs(), corner, 1)
        transistor_job.result()
        runs = blocks_job.result()

    # transistor bitstream
    time, voltage = read_columns(corner.directory / "y.txt")
    bits = bits_from_waveform(time, voltage, vdd, cycles, settle)
    print(f"bit_mean = {signed_mean(bits):.6f}")
    print(f"mean_error_pct = {mean_error_pct(bits, EXPECTED, cycles):.4f}")
    print(f"supply_na = {take(transistors, 'supply_na'):.3f}")
    v1_start = take(transistors, "v1_start_v")
    v2_start = take(transistors, "v2_start_v")
    print(f"v1_start_v = {v1_start:.6f}")
    print(f"v2_start_v = {v2_start:.6f}")

    # model from the same state over the same cycles, without noise
    params, noise_uv = derive_parameters(runs)
    print_parameters(params, runs, noise_uv)
    print(f"modulator_dc: running the model from cycle {settle} for {cycles} cycles", flush=True)
    model_bits = run_model(params, VIN_V, cycles, code=TRIM_CODE, noise=False, v1_init=v1_start, v2_init=v2_start)
    print(f"model_bit_mean = {signed_mean(model_bits):.6f}")
    print(f"agreement_pct = {100.0 * abs(signed_mean(model_bits) - signed_mean(bits)):.4f}")
    print(f"transistor_cpu_s = {transistors.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BitstreamError, ModelError, OSError, KeyError, ValueError) as error:
        print(f"modulator_dc: {error}", file=sys.stderr)
        sys.exit(1)
