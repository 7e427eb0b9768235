"""Decimated words of the modulator model, read with the trim at a code schedule."""

import re
import subprocess
from pathlib import Path

from fortrim.trim import CODES, TrimError, signed_word

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/trim_words_tb.sv", "model/fortrim_dsm_model.sv", "rtl/sinc3_dec.sv")
WORD_LINE = re.compile(r"^word (\d+) (\d+) (\d+)$")
TIMEOUT_S = 300


def compile_bench(workdir, root=ROOT):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [Path(root) / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise TrimError(f"missing {source}")
    image = workdir / "trim_words.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not image.is_file():
        raise TrimError(f"iverilog failed: {result.stderr.strip()}")
    return image


def plusargs(offset_v, trim_step_v, seed=1, extra=None):
    # every other model term stays ideal unless given in extra
    args = {"offset_v": offset_v, "trim_step_v": trim_step_v, "seed": int(seed)}
    args.update(extra or {})
    return [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}"
            for name, value in args.items()]


def run_schedule(image, schedule, args, workdir):
    """Run the model through the whole schedule of (code, words) and return the words of each segment."""
    workdir = Path(workdir).resolve()
    for code, count in schedule:
        if not (isinstance(code, int) and 0 <= code < CODES and isinstance(count, int) and count > 0):
            raise TrimError(f"bad schedule entry {(code, count)}")
    path = workdir / "schedule.txt"
    path.write_text("".join(f"{code} {count}\n" for code, count in schedule))
    result = subprocess.run(["vvp", "-n", str(image), f"+schedule={path}", *args],
                            capture_output=True, text=True, timeout=TIMEOUT_S, cwd=workdir)
    (workdir / "trim_words.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise TrimError(f"vvp failed ({result.returncode}): {(result.stdout + result.stderr).strip()[-400:]}")
    return parse_words(result.stdout, schedule)


def parse_words(text, schedule):
    """Words of each segment from the testbench's output, held against the schedule."""
    segments = [[] for _ in schedule]
    for line in text.splitlines():
        if not line.startswith("word"):
            continue
        match = WORD_LINE.match(line.strip())
        if not match:
            raise TrimError(f"unparsed line {line!r}")
        segment, code, raw = map(int, match.groups())
        if segment >= len(schedule) or code != schedule[segment][0]:
            raise TrimError(f"word of segment {segment} at code {code} is off the schedule")
        segments[segment].append(signed_word(raw))
    for (code, count), words in zip(schedule, segments):
        if len(words) != count:
            raise TrimError(f"code {code}: {len(words)} words of {count}")
    return segments


class ModelWords:
    """Word source for the search that keeps the model's state across code changes.

    Icarus cannot be paused between calls, so every call reruns the whole code
    history from reset with the same seed and returns the last segment.
    """

    def __init__(self, offset_v, trim_step_v, workdir, seed=1, extra=None, root=ROOT):
        self.workdir = Path(workdir).resolve()
        self.image = compile_bench(self.workdir, root)
        self.args = plusargs(offset_v, trim_step_v, seed, extra)
        self.schedule = []

    def __call__(self, code, count):
        self.schedule.append((code, count))
        return run_schedule(self.image, self.schedule, self.args, self.workdir)[-1]


def sweep(offset_v, trim_step_v, workdir, words, settle, seed=1, extra=None, root=ROOT):
    """Settled words of every code, from one run that steps the code up from 0."""
    image = compile_bench(workdir, root)
    schedule = [(code, settle + words) for code in range(CODES)]
    segments = run_schedule(image, schedule, plusargs(offset_v, trim_step_v, seed, extra), workdir)
    return {code: segment[settle:] for (code, _), segment in zip(schedule, segments)}
