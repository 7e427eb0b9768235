import numpy as np
import pytest

from fortrim.int1_step import waves_command
from fortrim.plots import PlotError, main, read_curve, read_sweep, read_waves, settle_time
from fortrim.spice_run import RunError
from fortrim.trim_curve import one_code_template

CASES = "tests/cases"
KICK = 10e-6
END = 17.7e-6


def exponential_step(step_v, tau_s):
    time = np.linspace(0, 20e-6, 20001)
    vd = np.where(time < KICK, 0.0, step_v * (1 - np.exp(-(time - KICK) / tau_s)))
    return time, vd


@pytest.mark.parametrize("step_v", [0.2, -0.2])
def test_settle_time_of_an_exponential(step_v):
    # the band is held about the value at the end, which still lies 0.09 mV short
    time, vd = exponential_step(step_v, 1e-6)
    step, settle = settle_time(time, vd, KICK, END)
    assert step == pytest.approx(step_v, rel=1e-3)
    expected = -1e-6 * np.log(1e-3 / 0.2 + np.exp(-(END - KICK) / 1e-6))
    assert settle == pytest.approx(expected, abs=5e-9)
    assert settle == pytest.approx(5.211e-6, abs=1e-9)


def test_settle_time_takes_the_last_exit():
    time, vd = exponential_step(0.2, 0.5e-6)
    _, clean = settle_time(time, vd, KICK, END)
    assert clean < 3e-6
    # a 2 mV disturbance at 6 us, after the first entry into the band
    late = (time > KICK + 6e-6) & (time < KICK + 6.2e-6)
    _, settle = settle_time(time, vd + np.where(late, 2e-3, 0.0), KICK, END)
    assert settle == pytest.approx(6.2e-6, abs=5e-9)


def test_settle_time_needs_the_whole_phase():
    time, vd = exponential_step(0.2, 1e-6)
    with pytest.raises(PlotError):
        settle_time(time, vd, KICK, 30e-6)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        read_waves(f"{CASES}/waves_garbled.txt")
    with pytest.raises(PlotError):
        read_curve(f"{CASES}/trim_curve_garbled.csv")
    with pytest.raises(FileNotFoundError):
        read_curve(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text("corner,input_dbfs,sndr_db\n")
    with pytest.raises(PlotError):
        read_sweep(tmp_path / "empty.csv")
    with pytest.raises(PlotError, match="slow"):
        main(["sndr-level", "--input", f"{CASES}/sndr_sweep_tt_only.csv", "--output", str(tmp_path / "x.png")])


def test_trim_curve_plot(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("code,offset_mv\n0,-8.4\n32,-0.05\n63,8.1\n")
    codes, offsets = read_curve(path)
    assert list(codes) == [0, 32, 63]
    assert offsets[0] == pytest.approx(-8.4)
    main(["trim-curve", "--input", str(path), "--output", str(tmp_path / "trim.png"), "--run", "test"])
    assert 0 < (tmp_path / "trim.png").stat().st_size < 100_000


def test_one_code_deck():
    text = open("benches/int1_trim.sp").read()
    deck = one_code_template(text, 40)
    assert "foreach code 40\n" in deck
    assert "foreach code 0 63" not in deck
    assert 'echo "offset_mv = $&end_mv"' in deck
    with pytest.raises(RunError):
        one_code_template(text.replace("foreach code 0 63", "foreach code 0"), 40)


def test_waves_only_when_asked():
    assert waves_command("") == ""
    assert "wrdata" in waves_command("build/waves/step.txt")
