"""Datasheet plots from named runs."""

import argparse
import csv
import sys
import textwrap
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from fortrim.model import STEP_HOLD_S, STEP_TCLK_S
from fortrim.model_sndr import CYCLES, LEVEL_DBFS, TONE_BIN
from fortrim.sndr import BAND_HZ, CLOCK_HZ, SndrError, bitstream_sndr, read_bits, windowed_power

SIZE_IN = (6.4, 4.0)
DPI = 100
SETTLE_BAND_V = 1e-3
KICK_CYCLE = 4


class PlotError(ValueError):
    pass


def caption(figure, text):
    # wrap the run's line under the axes, and return the space it takes
    lines = textwrap.wrap(text, 100)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", va="bottom")
    return (0.012 + 0.1 * len(lines) / figure.get_figheight()) * 1.2


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    size = Path(path).stat().st_size
    print(f"plots: wrote {path} ({size} bytes)")
    if size > 100_000:
        raise PlotError(f"{path} is {size} bytes, over 100 kB")


# model spectrum at -6 dBFS

def spectrum(bits_path, png, run):
    bits = read_bits(bits_path)
    amplitude = 10 ** (LEVEL_DBFS / 20)
    result = bitstream_sndr(bits, CYCLES, TONE_BIN, amplitude)
    _, power, full_scale = windowed_power(2.0 * bits - 1.0)
    frequency = np.arange(power.size) * CLOCK_HZ / CYCLES
    level = 10 * np.log10(np.maximum(power / full_scale, 1e-30))

    figure = Figure(figsize=SIZE_IN)
    axes = figure.subplots()
    axes.semilogx(frequency[1:], level[1:], lw=0.5, color="C0")
    axes.axvspan(frequency[1], BAND_HZ, color="C2", alpha=0.12, lw=0)
    axes.axvline(BAND_HZ, color="C2", lw=1)
    axes.text(BAND_HZ * 1.1, -20, "250 Hz band", color="C2", fontsize=8)
    axes.text(BAND_HZ * 1.2, -170, f"SNDR {result.sndr_db:.1f} dB in 250 Hz\n"
              f"tone {result.signal_dbfs:.2f} dBFS at {TONE_BIN * CLOCK_HZ / CYCLES:.1f} Hz",
              fontsize=8, va="bottom")
    axes.set_xlim(frequency[1], CLOCK_HZ / 2)
    axes.set_ylim(-180, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power in a bin (dBFS)")
    axes.set_title(f"Modulator spectrum at {LEVEL_DBFS:.0f} dBFS, slow corner (model)", fontsize=10)
    axes.grid(True, which="both", lw=0.3, alpha=0.5)
    bottom = caption(figure, f"Run: {run}. Hann window over {CYCLES} cycles at 64 kHz.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, png)
    print(f"plots: spectrum SNDR {result.sndr_db:.2f} dB")


# model SNDR against input level

def read_sweep(path):
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for row in reader:
            try:
                rows.setdefault(row["corner"], []).append((float(row["input_dbfs"]), float(row["sndr_db"])))
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}:{reader.line_num}: unreadable row {row}") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return {corner: np.array(sorted(points)) for corner, points in rows.items()}


def sndr_level(csv_path, png, run):
    sweep = read_sweep(csv_path)
    missing = {"tt", "slow"} - set(sweep)
    if missing:
        raise PlotError(f"{csv_path}: no rows at {', '.join(sorted(missing))}")

    figure = Figure(figsize=SIZE_IN)
    axes = figure.subplots()
    for corner, marker in (("tt", "o"), ("slow", "s")):
        points = sweep[corner]
        axes.plot(points[:, 0], points[:, 1], marker=marker, ms=4, lw=1, label=corner)
        peak = points[np.argmax(points[:, 1])]
        print(f"plots: {corner} peak SNDR {peak[1]:.2f} dB at {peak[0]:.0f} dBFS")
    axes.axvline(LEVEL_DBFS, color="0.5", lw=0.8, ls="--")
    axes.text(LEVEL_DBFS - 1, 2, f"{LEVEL_DBFS:.0f} dBFS", color="0.4", fontsize=8, ha="right")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 250 Hz (dB)")
    axes.set_title("SNDR against input level, tt and slow (model)", fontsize=10)
    axes.grid(True, lw=0.3, alpha=0.5)
    axes.legend(fontsize=8)
    bottom = caption(figure, f"Run: {run}. Tone at {TONE_BIN * CLOCK_HZ / CYCLES:.1f} Hz, one seed.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, png)


# extracted trim curve

def read_curve(path):
    codes, offsets = [], []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for row in reader:
            try:
                codes.append(int(row["code"]))
                offsets.append(float(row["offset_mv"]))
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}:{reader.line_num}: unreadable row {row}") from None
    if len(codes) < 2:
        raise PlotError(f"{path}: {len(codes)} codes, where at least 2 are needed")
    return np.array(codes), np.array(offsets)


def trim_curve(csv_path, png, run):
    codes, offsets = read_curve(csv_path)
    slope, intercept = np.polyfit(codes, offsets, 1)
    residual = offsets - (slope * codes + intercept)
    print(f"plots: trim step {slope * 1e3:.1f} uV a code, worst departure from the line {np.abs(residual).max() * 1e3:.1f} uV")

    figure = Figure(figsize=SIZE_IN)
    axes = figure.subplots()
    axes.plot(codes, offsets, "o", ms=5, label="simulated")
    axes.plot([0, 63], [intercept, slope * 63 + intercept], lw=0.8, color="0.4",
              label=f"line, {slope * 1e3:.0f} uV a code")
    axes.axhline(0, color="0.5", lw=0.6)
    axes.set_xlim(-2, 65)
    axes.set_xticks(codes)
    axes.set_xlabel("trim code")
    axes.set_ylabel("input offset (mV)")
    axes.set_title("int1 input offset against trim code, tt, no mismatch (extracted)", fontsize=10)
    axes.grid(True, lw=0.3, alpha=0.5)
    axes.legend(fontsize=8)
    bottom = caption(figure, f"Run: {run}. Extracted int1 and OTA, other blocks schematic.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, png)


# extracted settling at the slow corner

def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names != ["time", "vd", "mirror", "boost"]:
        raise PlotError(f"{path}: columns {names}, where time vd mirror boost were expected")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 100:
        raise PlotError(f"{path}: not a waveform of four columns")
    return data.T


def settle_time(time, vd, kick, end):
    """Step and the last time after the kick that vd is 1 mV or more from its value at end."""
    if time[0] > kick or time[-1] < end:
        raise PlotError("the waveform does not cover the phase")
    final = np.interp(end, time, vd)
    step = final - np.interp(kick, time, vd)
    window = (time >= kick) & (time <= end)
    outside = np.nonzero(np.abs(vd[window] - final) >= SETTLE_BAND_V)[0]
    if outside.size == 0:
        return step, 0.0
    return step, float(time[window][outside[-1]] - kick)


def settling(waves_path, png, run):
    time, vd, mirror, boost = read_waves(waves_path)
    kick = STEP_HOLD_S + KICK_CYCLE * STEP_TCLK_S
    end = kick + STEP_TCLK_S / 2 - 100e-9
    phase = (time >= kick) & (time <= kick + STEP_TCLK_S / 2)
    if phase.sum() < 20:
        raise PlotError(f"{waves_path}: does not cover the kicked phase of cycle {KICK_CYCLE}")
    step, settle_s = settle_time(time, vd, kick, end)
    settle_us = 1e6 * settle_s
    final = np.interp(end, time, vd)
    t_us = 1e6 * (time[phase] - kick)
    error = vd[phase] - final
    print(f"plots: step {1e3 * step:.1f} mV, within 1 mV after {settle_us:.2f} us")

    figure = Figure(figsize=(6.4, 5.6))
    top, middle, bottom = figure.subplots(3, 1, sharex=True)
    top.plot(t_us, 1e3 * vd[phase], lw=1)
    top.set_ylabel("v1p - v1n (mV)")
    middle.plot(t_us, 1e3 * error, lw=1)
    middle.axhspan(-1, 1, color="C2", alpha=0.2, lw=0)
    middle.axvline(settle_us, color="C3", lw=0.8, ls="--")
    middle.text(settle_us + 0.1, 3.5, f"within 1 mV after {settle_us:.2f} us", color="C3", fontsize=8)
    middle.set_ylim(-5, 5)
    middle.set_ylabel("error (mV)")
    bottom.plot(t_us, 1e9 * (mirror[phase] + boost[phase]), lw=1, label="tail")
    bottom.plot(t_us, 1e9 * mirror[phase], lw=0.8, label="mirror")
    bottom.plot(t_us, 1e9 * boost[phase], lw=0.8, label="boost")
    bottom.set_ylabel("OTA1 tail (nA)")
    bottom.set_xlabel("time from the kick of cycle 4 (us)")
    bottom.legend(fontsize=7, loc="upper right")
    for axes in (top, middle, bottom):
        axes.grid(True, lw=0.3, alpha=0.5)
    top.set_title("int1 step and OTA1 tail in the kicked phase, slow corner (extracted)", fontsize=10)
    bottom = caption(figure, f"Run: {run}. Extracted int1 and OTA, other blocks schematic.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, png)


COMMANDS = {
    "spectrum": (spectrum, "build/waves/model_bits_slow.txt", "doc/spectrum_m6dbfs.png",
                 "make sndr-sweep, model_sndr at slow on block runs of the extracted int1 and OTA"),
    "sndr-level": (sndr_level, "build/sndr_sweep.csv", "doc/sndr_vs_level.png",
                   "make sndr-sweep, model_sndr at tt and slow on block runs of the extracted int1 and OTA"),
    "trim-curve": (trim_curve, "build/trim_curve/spec/trim_curve/tt/trim_curve.csv", "doc/trim_curve.png",
                   "make trim-curve, build/trim_curve"),
    "settling": (settling, "build/waves/int1_step_slow.txt", "doc/settling.png",
                 "make step-waves, int1_step at slow, build/plot_step_slow"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fortrim.plots")
    parser.add_argument("plot", choices=sorted(COMMANDS))
    parser.add_argument("--input", help="data file of the run")
    parser.add_argument("--output", help="PNG to write")
    parser.add_argument("--run", help="run named in the caption")
    args = parser.parse_args(argv)
    function, data, png, run = COMMANDS[args.plot]
    function(args.input or data, args.output or png, args.run or run)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, SndrError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
