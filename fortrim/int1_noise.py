"""Input-referred noise of the first integrator from the .noise spectra of its two phases."""

import bisect
import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

BAND_HZ = 250.0
OSR = 128
# phase 2 leaves the summing-node voltage on Cs1 and, through Ca, on the trim array:
# (200 fF + 18 fF)/200 fF
PHASE2_GAIN = 1.09
SPECTRUM = "onoise_spectrum"


class NoiseError(ValueError):
    pass


def read_raw(path):
    # ngspice ASCII raw file: a header with the variable list, then one block a point
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise NoiseError(f"{path}: not an ASCII raw file ({error})")
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise NoiseError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[2])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        # the first line of each point carries its index
        numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values, expected {count * points}")
    try:
        data = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: values that are not finite")
    return names, data


def inband_power(freq, density, band=BAND_HZ, osr=OSR):
    # noise below the band stays there, and what lies above is sampled once a clock
    # cycle and folds into the band as 1/OSR of its power
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequency grid is not rising")
    if freq[0] > band or freq[-1] <= band:
        raise NoiseError(f"frequency grid {freq[0]:.3g} to {freq[-1]:.3g} Hz does not span the band")
    weight = np.where(freq <= band, 1.0, 1.0 / osr)
    power = density**2 * weight
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq)))


def instance(name):
    # onoise_n.xdut.xota.xmp1.nsg13_lv_pmos -> xdut.xota.xmp1
    parts = name[len("onoise_"):].split(".")[1:]
    return ".".join(parts[:-1]) if len(parts) > 1 else ".".join(parts)


def device_totals(names):
    # a device's total is the vector whose name prefixes its components' names
    ordered = sorted({n for n in names if n.startswith("onoise_") and n != SPECTRUM})
    totals = []
    for name in ordered:
        at = bisect.bisect_left(ordered, name + "_")
        if at < len(ordered) and ordered[at].startswith(name + "_"):
            totals.append(name)
    return totals


def phase_noise(path, gain):
    names, data = read_raw(path)
    if "frequency" not in names or SPECTRUM not in names:
        raise NoiseError(f"{path}: no frequency or {SPECTRUM} vector")
    freq = data[:, names.index("frequency")]
    total = inband_power(freq, data[:, names.index(SPECTRUM)]) * gain**2
    shares = defaultdict(float)
    poly = 0.0
    for name in device_totals(names):
        power = inband_power(freq, data[:, names.index(name)]) * gain**2
        shares[instance(name)] += power
        if is_poly_resistor(name):
            poly += power
    return total, shares, poly


def is_poly_resistor(name):
    # the kit's rhigh holds one r3_cmc element, NR1
    return name.split(".")[-1] == "nr1"


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    total = 0.0
    poly = 0.0
    shares = defaultdict(float)
    for phase, gain in ((1, 1.0), (2, PHASE2_GAIN)):
        print(f"int1_noise: reading phase {phase}")
        power, phase_shares, phase_poly = phase_noise(run / f"phase{phase}.raw", gain)
        print(f"phase{phase}_uv = {np.sqrt(power) * 1e6:.3f}")
        total += power
        poly += phase_poly
        for key, value in phase_shares.items():
            shares[key] += value
    if total <= 0:
        raise NoiseError("total noise is not positive")
    print(f"int1_noise_uv = {np.sqrt(total) * 1e6:.3f}")
    # the rhigh resistors must make noise, or the estimate would miss them
    print(f"rhigh_noise_nv = {np.sqrt(poly) * 1e9:.4g}")
    ranked = sorted(shares.items(), key=lambda item: item[1], reverse=True)
    for rank, (name, power) in enumerate(ranked[:3], 1):
        print(f"contributor {rank}: {name}, {power / total * 100:.1f} % of the power")
    return total, shares, poly


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, OSError) as error:
        print(f"int1_noise: {error}", file=sys.stderr)
        sys.exit(1)
