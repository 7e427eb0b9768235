"""CPU time of each bench, read from the ngspice logs of a signoff run."""

import re
import sys
from collections import defaultdict
from pathlib import Path

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)")


class RunTimeError(ValueError):
    pass


def log_cpu_seconds(path):
    # ngspice prints the line once for each analysis that 'rusage time' or a plain deck reports
    seconds = None
    for line in Path(path).read_text(errors="replace").splitlines():
        match = TIME_LINE.match(line.strip())
        if match:
            try:
                seconds = float(match.group(1))
            except ValueError:
                raise RunTimeError(f"{path}: unreadable time line {line.strip()!r}")
    if seconds is None:
        raise RunTimeError(f"{path}: no 'Total analysis time' line")
    return seconds


def is_ngspice_log(path):
    with open(path, errors="replace") as handle:
        return any(line.startswith("Circuit: ") for line in handle)


def bench_times(build):
    # each run of a bench has its own folder, build/signoff/CONFIG/spec/BENCH/POINT/, and a
    # command bench may leave several ngspice logs in it, which add up to that run's time
    times = defaultdict(list)
    missing = []
    for point in sorted(path for path in Path(build).glob("*/spec/*/*") if path.is_dir()):
        config, bench = point.parts[-4], point.parts[-2]
        logs = [log for log in sorted(point.rglob("*.log")) if log.name != "command.log" and is_ngspice_log(log)]
        if not logs:
            continue
        seconds = 0.0
        for log in logs:
            try:
                seconds += log_cpu_seconds(log)
            except RunTimeError as error:
                missing.append(str(error))
                break
        else:
            times[(config, bench)].append(seconds)
    return times, missing


def main(build="build/signoff"):
    times, missing = bench_times(build)
    if not times and not missing:
        print(f"runtimes: no run logs under {build}", file=sys.stderr)
        return 1
    print(f"{'configuration':<24} {'bench':<18} {'runs':>5} {'cpu_min':>8} {'worst_run_min':>14}")
    for (config, bench), seconds in sorted(times.items()):
        print(f"{config:<24} {bench:<18} {len(seconds):>5} {sum(seconds) / 60:>8.1f} {max(seconds) / 60:>14.2f}")
    total = sum(sum(seconds) for seconds in times.values())
    print(f"ngspice cpu_min total = {total / 60:.1f}")
    for line in missing:
        print(f"runtimes: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
