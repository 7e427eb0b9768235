"""Mean, spread and worst seed of the untrimmed offset over a mismatch sweep."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

ROW = "offset_untrimmed"
SAMPLE = re.compile(r"\bsample (\d+)\b")


class SweepError(ValueError):
    pass


def read_offsets(path, row=ROW):
    # values.csv of a signoff sim run: row,where,value,unit,netlist
    offsets = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != row:
                continue
            match = SAMPLE.search(record.get("where") or "")
            if not match:
                raise SweepError(f"{path}: no sample in {record.get('where')!r}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SweepError(f"{path}: sample {match.group(1)} has no number: {record.get('value')!r}")
            if not np.isfinite(value):
                raise SweepError(f"{path}: sample {match.group(1)} reads {value}")
            offsets[int(match.group(1))] = value
    if not offsets:
        raise SweepError(f"{path}: no {row} values")
    return offsets


def summarise(offsets, seeds):
    values = np.array([offsets[seed] for seed in sorted(offsets)])
    worst = max(offsets, key=lambda seed: abs(offsets[seed]))
    missing = sorted(set(range(1, seeds + 1)) - set(offsets))
    return {
        "seeds": len(values),
        "mean_mv": float(values.mean()),
        "sigma_mv": float(values.std(ddof=1)) if values.size > 1 else float("nan"),
        "worst_seed": worst,
        "worst_mv": offsets[worst],
        "missing": missing,
    }


def main(path, seeds="100"):
    summary = summarise(read_offsets(path), int(seeds))
    print(f"seeds read = {summary['seeds']}")
    print(f"mean_mv = {summary['mean_mv']:.3f}")
    print(f"sigma_mv = {summary['sigma_mv']:.3f}")
    print(f"worst seed {summary['worst_seed']}: {summary['worst_mv']:.3f} mV")
    if summary["missing"]:
        print(f"seeds without a figure: {' '.join(map(str, summary['missing']))}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:]))
    except (SweepError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
