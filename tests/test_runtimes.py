import pytest

from fortrim.runtimes import RunTimeError, bench_times, log_cpu_seconds

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 508
Total analysis time (seconds) = 12.5
Total analysis time (seconds) = 61.25
Total iterations = 3
"""


def write_log(root, config, bench, point, text, name="run.log"):
    folder = root / config / "spec" / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("Circuit: bench\n" + text)


def test_last_time_line_counts(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert log_cpu_seconds(path) == pytest.approx(61.25)


def test_log_without_time_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Error: timestep too small\n")
    with pytest.raises(RunTimeError):
        log_cpu_seconds(path)


def test_garbled_time_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Total analysis time (seconds) = 1.2.3\n")
    with pytest.raises(RunTimeError):
        log_cpu_seconds(path)


def test_runs_add_up_by_bench(tmp_path):
    write_log(tmp_path, "fortrim", "int1_offset", "tt_seed_1", "Total analysis time (seconds) = 80\n")
    write_log(tmp_path, "fortrim", "int1_offset", "tt_seed_2", "Total analysis time (seconds) = 20\n")
    write_log(tmp_path, "ota", "ota_ac", "tt", "Total analysis time (seconds) = 3\n")
    write_log(tmp_path, "ota", "ota_ac", "slow", "nothing here\n")
    times, missing = bench_times(tmp_path)
    assert sorted(times[("fortrim", "int1_offset")]) == [20, 80]
    assert times[("ota", "ota_ac")] == [3]
    assert len(missing) == 1 and "slow" in missing[0]


def test_logs_of_one_command_run_add_up(tmp_path):
    write_log(tmp_path, "fortrim", "trim_search", "tt_sample_1", "Total analysis time (seconds) = 70\n", "code0.log")
    write_log(tmp_path, "fortrim", "trim_search", "tt_sample_1", "Total analysis time (seconds) = 65\n", "code63.log")
    write_log(tmp_path, "fortrim", "trim_search", "tt_sample_1", "not an ngspice log\n", "command.log")
    times, missing = bench_times(tmp_path)
    assert times[("fortrim", "trim_search")] == [135] and not missing


def test_other_tools_logs_are_left_out(tmp_path):
    folder = tmp_path / "fortrim" / "spec" / "decimator_tb" / "tt"
    folder.mkdir(parents=True)
    (folder / "vvp.log").write_text("failures = 0\n")
    times, missing = bench_times(tmp_path)
    assert not times and not missing
