"""Bitstream mean of the modulator output."""

import numpy as np

FULL_SCALE_CYCLES = 256


class BitstreamError(ValueError):
    pass


def read_columns(path):
    # read time and value pairs, one a line, as ngspice's wrdata writes them
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise BitstreamError(f"{path}:{number}: not a number: {line.strip()!r}")
            if len(row) != 2 or not np.isfinite(row).all():
                raise BitstreamError(f"{path}:{number}: not a time and a value: {line.strip()!r}")
            rows.append(row)
    if not rows:
        raise BitstreamError(f"{path}: no samples")
    table = np.asarray(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise BitstreamError(f"{path}: time runs backwards")
    return table[:, 0], table[:, 1]


def to_bits(voltages, vdd):
    # slice at half supply; a level near the middle is an unresolved decision
    voltages = np.asarray(voltages, dtype=float)
    margin = np.abs(voltages - vdd / 2) < 0.2 * vdd
    if margin.any():
        index = int(np.flatnonzero(margin)[0])
        raise BitstreamError(f"sample {index} at {voltages[index]:.3f} V is no logic level")
    return (voltages > vdd / 2).astype(int)


def mean_error_pct(bits, expected, cycles=FULL_SCALE_CYCLES):
    """Distance of the bitstream mean from its expected value, in % of full scale.

    bits are 0 or 1 (1 is +1), so the signed mean is 2*mean(bits) - 1, and a
    signed mean of 1 is full scale; expected is the input as a share of full scale.
    """
    bits = np.asarray(bits)
    if bits.size != cycles:
        raise BitstreamError(f"{bits.size} bits where {cycles} were expected")
    if not np.isin(bits, (0, 1)).all():
        raise BitstreamError("bits other than 0 and 1")
    signed_mean = 2.0 * bits.mean() - 1.0
    return 100.0 * abs(signed_mean - expected)
