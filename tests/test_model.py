import numpy as np
import pytest

from fortrim.model import (
    BlockRun, Corner, ModelError, compose_deck, parse_figures, slew_and_tau, take, worst_settling,
)


def exponential_step(tau, step=0.2, length=7.7e-6, points=2000):
    time = np.linspace(0, length, points)
    return time, step * (1 - np.exp(-time / tau))


def slewed_step(slew, tau, step=0.2, length=7.7e-6, points=4000):
    # slew until the remaining error is slew*tau, then settle with tau
    time = np.linspace(0, length, points)
    t0 = (step - slew * tau) / slew
    voltage = np.where(time < t0, slew * time, step - slew * tau * np.exp(-(time - t0) / tau))
    return time, voltage


def test_exponential_step_known_answer():
    slew, tau = slew_and_tau(*exponential_step(0.5e-6))
    assert tau == pytest.approx(0.5e-6, rel=0.02)
    # the largest slope of an exponential is its start, step over tau
    assert slew == pytest.approx(0.2 / 0.5e-6, rel=0.15)


def test_slew_limited_step_known_answer():
    slew, tau = slew_and_tau(*slewed_step(0.1e6, 0.4e-6))
    assert slew == pytest.approx(0.1e6, rel=0.02)
    assert tau == pytest.approx(0.4e-6, rel=0.02)


def test_falling_step_reads_the_same():
    time, voltage = slewed_step(0.1e6, 0.4e-6)
    slew, tau = slew_and_tau(time, -voltage)
    assert slew == pytest.approx(0.1e6, rel=0.02)
    assert tau == pytest.approx(0.4e-6, rel=0.02)


def test_worst_of_two_steps_in_both_orders():
    fast = slewed_step(0.2e6, 0.3e-6)
    slow = slewed_step(0.1e6, 0.6e-6)
    for phases in ([fast, slow], [slow, fast]):
        slew, tau = worst_settling(phases)
        assert slew == pytest.approx(0.1e6, rel=0.02)
        assert tau == pytest.approx(0.6e-6, rel=0.02)


def test_flat_or_short_waveform_fails():
    time = np.linspace(0, 7e-6, 100)
    with pytest.raises(ModelError):
        slew_and_tau(time, np.zeros_like(time))
    with pytest.raises(ModelError):
        slew_and_tau(time[:5], time[:5])


def test_figures_missing_garbled_and_repeated():
    run = BlockRun("ota_cm", "ota_cm_stage1")
    run.figures = parse_figures("gain_swing_db = 66.5\ngain_swing_db = 66.4\ncm = oops\nnan_figure = nan\n")
    assert take(run, "gain_swing_db", min) == pytest.approx(66.4)
    assert take(run, "gain_swing_db", max) == pytest.approx(66.5)
    with pytest.raises(ModelError):
        take(run, "gain_swing_db")
    with pytest.raises(ModelError):
        take(run, "cm")
    with pytest.raises(ModelError):
        take(run, "nan_figure")


def test_deck_takes_header_netlist_and_parameters(tmp_path):
    corner = Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = compose_deck("ota_ac", corner, {"stage": 2, "phase": 1}).splitlines()
    assert deck[0].startswith("*")
    assert deck[1] == f".include {tmp_path / 'header.spice'}"
    assert deck[2] == f".include {tmp_path / 'cells.spice'}"
    control = deck.index(".control")
    assert deck[control - 2:control] == [".param stage=2", ".param phase=1"]
    assert not any("$ROOT" in line for line in deck)
