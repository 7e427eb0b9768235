"""Trim search of one mismatch sample, as a command bench."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from fortrim.trim import CODES, DECISION_WORDS, SETTLE_WORDS, TrimError, mean_mv, search
from fortrim.trim_words import ModelWords, sweep

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim_search.sp"
TIMEOUT_S = 900
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.2
CONDITIONS = {
    "nominal": (27.0, 1.2),
    "cold": (0.0, 1.2),
    "hot": (70.0, 1.2),
    "low": (27.0, 1.08),
    "high": (27.0, 1.32),
}
FIGURE = re.compile(r"^(offset_mv|temp_c) = *(\S+)$")
STOPS = re.compile(r"timestep too small|^error|\bfailed\b|simulation\(s\) aborted", re.IGNORECASE)


def render(header, netlist, code, temp, supply, template=TEMPLATE, root=ROOT):
    text = Path(template).read_text()
    for key, value in (("HEADER", header), ("NETLIST", netlist), ("ROOT", root),
                       ("CODE", code), ("TEMP", f"{temp:g}"), ("SUPPLY", f"{supply:g}")):
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.split(".control")[0]:
        raise TrimError("unfilled marker in the trim deck")
    return text


def read_log(path, temp):
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.strip()
        if STOPS.search(line):
            raise TrimError(f"{path}: {line}")
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise TrimError(f"{path}: {match.group(1)} printed twice")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TrimError(f"{path}: unreadable {line!r}")
    for name in ("offset_mv", "temp_c"):
        if name not in figures or not math.isfinite(figures[name]):
            raise TrimError(f"{path}: no {name}")
    if abs(figures["temp_c"] - temp) > 1e-6:
        raise TrimError(f"{path}: ran at {figures['temp_c']} C, not {temp} C")
    return figures["offset_mv"]


def simulate(runs, workdir, header, netlist):
    """Run each (name, code, temp, supply) deck in turn and return the offsets."""
    offsets = {}
    for name, code, temp, supply in runs:
        deck = workdir / f"{name}.sp"
        deck.write_text(render(header, netlist, code, temp, supply))
        print(f"trim_search: running {name}, code {code} at {temp:g} C and {supply:g} V", flush=True)
        with open(workdir / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT,
                                    cwd=workdir, timeout=TIMEOUT_S)
        if result.returncode != 0:
            raise TrimError(f"{name}: ngspice exited with {result.returncode}")
        offsets[name] = read_log(workdir / f"{name}.log", temp)
    return offsets


def search_error(model, code):
    """Best code of the model's residuals, and how far the found code's residual lies above it."""
    if sorted(model) != list(range(CODES)):
        raise TrimError(f"model residuals for {len(model)} codes, not {CODES}")
    best = min(model, key=lambda trial: abs(model[trial]))
    return best, abs(model[code]) - abs(model[best])


def condition_figures(offsets):
    """Residual magnitudes, the larger of each pair, and the drift from 27 C."""
    return {
        "residual_mv": abs(offsets["nominal"]),
        "residual_temp_mv": max(abs(offsets["cold"]), abs(offsets["hot"])),
        "residual_supply_mv": max(abs(offsets["low"]), abs(offsets["high"])),
        "drift_cold_mv": offsets["cold"] - offsets["nominal"],
        "drift_hot_mv": offsets["hot"] - offsets["nominal"],
    }


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    seed = int(os.environ["SIGNOFF_SEED"])

    # measure the range ends on transistors at the trim condition
    ends = simulate([("code0", 0, TRIM_TEMP, TRIM_SUPPLY), ("code63", 63, TRIM_TEMP, TRIM_SUPPLY)],
                    workdir, header, netlist)
    step_mv = (ends["code63"] - ends["code0"]) / (CODES - 1)
    if step_mv <= 0:
        raise TrimError(f"trim step {step_mv:.4f} mV is not positive")
    offset_mv = ends["code0"] + 32 * step_mv
    print(f"low_end_mv = {ends['code0']:.4f}")
    print(f"high_end_mv = {ends['code63']:.4f}")
    print(f"step_mv = {step_mv:.5f}")
    print(f"untrimmed_mv = {offset_mv:.4f}")

    # search the code in the model, then read every code for the best one
    print("trim_search: searching in the model", flush=True)
    words = ModelWords(offset_mv * 1e-3, step_mv * 1e-3, workdir / "search", seed=seed)
    result = search(words)
    print(f"trim_search: codes tried {' '.join(str(code) for code in result.means)}", flush=True)
    every = sweep(offset_mv * 1e-3, step_mv * 1e-3, workdir / "sweep", DECISION_WORDS, SETTLE_WORDS, seed=seed)
    model = {code: mean_mv(segment, DECISION_WORDS) for code, segment in every.items()}
    code = result.code
    best, error_mv = search_error(model, code)
    print(f"trim_code = {code}")
    print(f"best_code = {best}")
    print(f"model_residual_mv = {abs(model[code]):.4f}")
    print(f"search_error_mv = {error_mv:.4f}")

    # read the residual at the found code on transistors
    runs = [(name, code, temp, supply) for name, (temp, supply) in CONDITIONS.items()]
    residual = simulate(runs, workdir, header, netlist)
    print(f"predicted_mv = {offset_mv + step_mv * (code - 32):.4f}")
    for name in CONDITIONS:
        print(f"offset_{name}_mv = {residual[name]:.4f}")
    for name, value in condition_figures(residual).items():
        print(f"{name} = {value:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, OSError, KeyError, ValueError, subprocess.SubprocessError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
