"""Block runs at one corner and the real-number model that takes their parameters."""

import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fortrim import int1_noise
from fortrim.sndr import read_bits

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL_SOURCES = [ROOT / "model" / "fortrim_dsm_run.sv", ROOT / "model" / "fortrim_dsm_model.sv"]

CLOCK_PERIOD_S = 1 / 64e3
OSR = 128
A1 = 0.25
# Differential output range of both integrators, from outputs of 0.35 V to 0.81 V
# about 0.6 V
SWING_V = 0.42
# Two ngspice runs at once, one thread each
PARALLEL_RUNS = 2
RUN_TIMEOUT_S = 1800
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class ModelError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    directory: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                directory=Path(os.environ["SIGNOFF_DIR"]),
            )
        except KeyError as error:
            raise ModelError(f"{error.args[0]} is not set, so there is no corner to run at")


@dataclass
class BlockRun:
    bench: str
    label: str
    params: dict = field(default_factory=dict)
    control: str = None
    source: Path = None
    figures: dict = field(default_factory=dict)
    directory: Path = None
    cpu_s: float = 0.0
    timeout_s: float = RUN_TIMEOUT_S


# decks

def spiceinit():
    # the kit's compiled models, and one thread a run
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise ModelError(f"no compiled device models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    return "\n".join(lines) + "\n"


def compose_deck(bench, corner, params=None, control=None, source=None):
    """The bench deck with the corner's header and netlist, its parameters set.

    control replaces the deck's .control block when given, and source reads the
    deck from another file than benches/BENCH.sp.
    """
    text = Path(source or BENCHES / f"{bench}.sp").read_text()
    lines = text.splitlines()
    title, body = lines[0], lines[1:]
    if control is not None:
        start = next((i for i, line in enumerate(body) if line.strip().lower() == ".control"), None)
        if start is None:
            raise ModelError(f"{bench}: no .control block to replace")
        body = body[:start] + control.strip("\n").splitlines() + [".end"]
    body = [line.replace("$ROOT", str(ROOT)) for line in body]
    params = dict(params or {})
    deck = [title, f".include {corner.header}", f".include {corner.netlist}"]
    for line in body:
        if line.strip().lower() == ".control" and params:
            # a later .param wins, so the run's values follow the deck's own
            deck += [f".param {name}={value}" for name, value in params.items()]
        deck.append(line)
    return "\n".join(deck) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def take(run, name, pick=None):
    values = run.figures.get(name)
    if not values:
        raise ModelError(f"{run.label}: no figure {name} in {run.directory}/run.log")
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{run.label}: {name} is not finite ({values})")
    if pick is None:
        if len(values) != 1:
            raise ModelError(f"{run.label}: {name} printed {len(values)} times")
        return values[0]
    return pick(values)


def run_block(run, corner, directory=None):
    if directory is None:
        directory = corner.directory / "blocks" / run.label
        if directory.exists():
            shutil.rmtree(directory)
        directory.mkdir(parents=True)
    run.directory = directory
    (directory / ".spiceinit").write_text(spiceinit())
    deck = directory / "run.sp"
    deck.write_text(compose_deck(run.bench, corner, run.params, run.control, run.source))
    print(f"model: running {run.label} at {corner.name}", flush=True)
    # wait4 gives this run's own CPU time while the other run goes on beside it
    with open(directory / "stdout.txt", "w") as out, open(directory / "stderr.txt", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=directory, stdout=out, stderr=err)
        timer = threading.Timer(run.timeout_s, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    stdout = (directory / "stdout.txt").read_text(errors="replace")
    stderr = (directory / "stderr.txt").read_text(errors="replace")
    if process.returncode < 0:
        raise ModelError(f"{run.label}: ngspice stopped by signal {-process.returncode} (time-out {run.timeout_s:.0f} s)")
    result = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    log = result.stdout + result.stderr
    (directory / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error)\b", line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise ModelError(f"{run.label}: ngspice failed ({detail}), see {directory}/run.log")
    run.figures = parse_figures(result.stdout)
    print(f"model: {run.label} took {run.cpu_s:.1f} s of CPU", flush=True)
    return run


def run_blocks(runs, corner, parallel=PARALLEL_RUNS):
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        done = list(pool.map(lambda run: run_block(run, corner), runs))
    return {run.label: run for run in done}


# settling of int1_step

STEP_CONTROL = """
.control
save v1p v1n
let thold = 120u
let tclk = 15.625u
let tstop = thold + 6*tclk
echo "running 120 us at rest, then six cycles"
tran 50n $&tstop 0 50n uic
rusage time traniter tranpoints
let vd = v(v1p) - v(v1n)
let kr = thold + 4*tclk
let er = kr + tclk/2 - 100n
meas tran vstart find vd at=$&kr
meas tran vfr find vd at=$&er
let step_mv = 1000*(vfr - vstart)
echo "step_mv = $&step_mv"
wrdata step.txt vd
.endc
"""
STEP_HOLD_S = 120e-6
STEP_TCLK_S = 15.625e-6


def step_phases(time, voltage):
    # phase 2 of cycles 4 and 5, the rising and the falling step
    phases = []
    for cycle in (4, 5):
        start = STEP_HOLD_S + cycle * STEP_TCLK_S
        end = start + STEP_TCLK_S / 2 - 100e-9
        inside = (time >= start) & (time <= end)
        if inside.sum() < 20:
            raise ModelError(f"int1_step: {inside.sum()} points in the phase from {start:.4g} s")
        phases.append((time[inside] - start, voltage[inside]))
    return phases


def slew_and_tau(time, voltage, grid_s=10e-9, window_s=100e-9, high=0.1, low=0.01):
    """Largest slope toward the final value, and the time constant of the tail.

    The tail is fitted in log from the last time the error exceeds `high` of the
    step to where it falls under `low` of the step.
    """
    if time.size < 20 or np.any(np.diff(time) <= 0):
        raise ModelError("settling waveform is too short or not rising in time")
    uniform = np.arange(time[0], time[-1], grid_s)
    v = np.interp(uniform, time, voltage)
    final = voltage[-1]
    step = final - voltage[0]
    if abs(step) < 1e-3:
        raise ModelError(f"settling step of {step * 1e3:.3f} mV is no step")
    direction = math.copysign(1.0, step)
    span = int(round(window_s / grid_s))
    slope = direction * (v[span:] - v[:-span]) / (span * grid_s)
    slew = float(slope.max())

    error = np.abs(final - v)
    above = np.flatnonzero(error > high * abs(step))
    begin = above[-1] + 1 if above.size else 0
    below = np.flatnonzero(error[begin:] < low * abs(step))
    finish = begin + below[0] if below.size else error.size
    if finish - begin < 5:
        raise ModelError("too few points in the settling tail to fit its time constant")
    fit = np.polyfit(uniform[begin:finish], np.log(error[begin:finish]), 1)
    if fit[0] >= 0 or slew <= 0:
        raise ModelError("settling tail does not decay")
    return slew, float(-1.0 / fit[0])


def read_wrdata(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 2:
        raise ModelError(f"{path}: not a waveform")
    return data[:, 0], data[:, 1]


def worst_settling(phases):
    # the slower of the two steps: the smaller slew rate and the longer time constant
    fits = [slew_and_tau(t, v) for t, v in phases]
    return min(fit[0] for fit in fits), max(fit[1] for fit in fits)


def lowest(values):
    return min(values)


# parameters

def block_runs():
    return [
        BlockRun("int1_offset", "int1_offset"),
        BlockRun("int1_trim", "int1_trim"),
        BlockRun("int1_step", "int1_step", control=STEP_CONTROL),
        BlockRun("int1_noise", "int1_noise"),
        BlockRun("ota_ac", "ota_ac_stage1", {"stage": 1, "phase": 2}),
        BlockRun("ota_ac", "ota_ac_stage2", {"stage": 2, "phase": 2}),
        BlockRun("ota_cm", "ota_cm_stage1", {"stage": 1}),
        BlockRun("ota_cm", "ota_cm_stage2", {"stage": 2}),
    ]


def derive_parameters(runs):
    """Model plusargs from the block runs, with the run that gives each."""
    step = runs["int1_step"]
    slew1, tau1 = worst_settling(step_phases(*read_wrdata(step.directory / "step.txt")))
    take(step, "step_mv")

    # OTA2 in its own loop: time constant from the crossovers of the two stages in
    # phase 2, and slew rate scaled with it, since both follow gm over the load
    crossover1 = take(runs["ota_ac_stage1"], "crossover_khz")
    crossover2 = take(runs["ota_ac_stage2"], "crossover_khz")
    tau2 = tau1 * crossover1 / crossover2
    slew2 = slew1 * tau1 / tau2

    # noise in the band, white in the model, so OSR times its power in a sample
    noise_uv = inband_noise_uv(runs["int1_noise"].directory)

    return {
        "gain1_db": take(runs["ota_ac_stage1"], "gain_db"),
        "gain1_swing_db": take(runs["ota_cm_stage1"], "gain_swing_db", lowest),
        "gain2_db": take(runs["ota_ac_stage2"], "gain_db"),
        "gain2_swing_db": take(runs["ota_cm_stage2"], "gain_swing_db", lowest),
        "slew1": slew1,
        "tau1": tau1,
        "slew2": slew2,
        "tau2": tau2,
        "offset_v": take(runs["int1_offset"], "offset_mv") * 1e-3,
        "trim_step_v": take(runs["int1_trim"], "step_mv") * 1e-3,
        "noise_v": noise_uv * 1e-6 * math.sqrt(OSR),
        "swing_v": SWING_V,
    }, noise_uv


def inband_noise_uv(directory):
    # the same sum of both phases that int1_noise prints, an estimate from .noise
    total = 0.0
    for phase, gain in ((1, 1.0), (2, int1_noise.PHASE2_GAIN)):
        power, _, _ = int1_noise.phase_noise(directory / f"phase{phase}.raw", gain)
        total += power
    if total <= 0:
        raise ModelError("int1_noise: total noise is not positive")
    return math.sqrt(total) * 1e6


def block_parameters(corner=None):
    """Run the block decks at the corner and return (plusargs, runs, noise_uv)."""
    corner = corner or Corner.from_environment()
    runs = run_blocks(block_runs(), corner)
    params, noise_uv = derive_parameters(runs)
    return params, runs, noise_uv


# the model in Icarus

def run_model(params, vin, cycles, code=32, seed=1, noise=True, v1_init=0.0, v2_init=0.0, directory=None):
    """Bits (0 or 1, 1 for +1) of `cycles` clock cycles of the model.

    vin is one value in volts for the whole run or one a cycle. Without noise the
    noise term is left out, so the run is deterministic.
    """
    values = np.broadcast_to(np.asarray(vin, dtype=float), (cycles,))
    if not np.all(np.isfinite(values)):
        raise ModelError("input values that are not finite")
    plusargs = dict(params)
    if not noise:
        plusargs.pop("noise_v", None)
    plusargs.update(seed=int(seed), v1_init=v1_init, v2_init=v2_init, cycles=int(cycles), code=int(code))
    with tempfile.TemporaryDirectory(dir=directory) as work:
        work = Path(work)
        np.savetxt(work / "vin.txt", values, fmt="%.12e")
        binary = work / "model.vvp"
        compile_run = subprocess.run(
            ["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in MODEL_SOURCES],
            capture_output=True, text=True,
        )
        if compile_run.returncode != 0:
            raise ModelError(f"iverilog failed: {compile_run.stderr.strip()}")
        arguments = [f"+{name}={value}" for name, value in plusargs.items()]
        arguments += [f"+vin_file={work / 'vin.txt'}", f"+bits_file={work / 'bits.txt'}"]
        result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelError(f"vvp failed: {(result.stdout + result.stderr).strip()[-400:]}")
        bits = read_bits(work / "bits.txt")
    if bits.size != cycles:
        raise ModelError(f"the model wrote {bits.size} bits for {cycles} cycles")
    return bits


def print_parameters(params, runs, noise_uv):
    print(f"model_gain1_db = {params['gain1_db']:.3f}")
    print(f"model_gain1_swing_db = {params['gain1_swing_db']:.3f}")
    print(f"model_gain2_db = {params['gain2_db']:.3f}")
    print(f"model_gain2_swing_db = {params['gain2_swing_db']:.3f}")
    print(f"model_slew1_v_per_us = {params['slew1'] * 1e-6:.4f}")
    print(f"model_tau1_us = {params['tau1'] * 1e6:.4f}")
    print(f"model_slew2_v_per_us = {params['slew2'] * 1e-6:.4f}")
    print(f"model_tau2_us = {params['tau2'] * 1e6:.4f}")
    print(f"model_offset_mv = {params['offset_v'] * 1e3:.4f}")
    print(f"model_trim_step_mv = {params['trim_step_v'] * 1e3:.4f}")
    print(f"model_noise_uv = {noise_uv:.3f}")
    print(f"block_runs_cpu_s = {sum(run.cpu_s for run in runs.values()):.1f}")
