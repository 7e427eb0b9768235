import numpy as np
import pytest

from fortrim.model import ModelError, run_model

CYCLES = 4096
VREF = 0.4


def mean(bits):
    return 2.0 * np.mean(bits) - 1.0


def test_ideal_loop_follows_a_dc_input_of_either_sign():
    # the mean is within 3/N of the input, from the first integrator's bounded state
    assert mean(run_model({}, 0.2, CYCLES)) == pytest.approx(0.5, abs=3 / CYCLES)
    assert mean(run_model({}, -0.1, CYCLES)) == pytest.approx(-0.25, abs=3 / CYCLES)


def test_offset_and_trim_terms():
    shorted = {"offset_v": 4e-3, "trim_step_v": 0.25e-3}
    assert mean(run_model(shorted, 0.0, CYCLES)) == pytest.approx(4e-3 / VREF, abs=3 / CYCLES)
    # code 16 takes 16 steps off, code 48 adds 16
    assert mean(run_model(shorted, 0.0, CYCLES, code=16)) == pytest.approx(0.0, abs=3 / CYCLES)
    assert mean(run_model(shorted, 0.0, CYCLES, code=48)) == pytest.approx(8e-3 / VREF, abs=3 / CYCLES)


def test_low_gain_moves_the_mean():
    leaky = run_model({"gain1_db": 20.0, "gain2_db": 20.0}, 0.3, CYCLES)
    assert abs(mean(leaky) - 0.75) > 0.01


def test_gain_at_the_swing_acts_on_large_outputs():
    # v1 swings near 0.27 V at 0.75 of full scale, and the gain there is 10 dB
    assert mean(run_model({"gain1_db": 120.0}, 0.3, CYCLES)) == pytest.approx(0.75, abs=3 / CYCLES)
    drooping = run_model({"gain1_db": 120.0, "gain1_swing_db": 10.0}, 0.3, CYCLES)
    assert abs(mean(drooping) - 0.75) > 0.01


def test_noise_is_seeded():
    noisy = {"noise_v": 2e-3}
    first = run_model(noisy, 0.05, 1024, seed=3)
    assert np.array_equal(first, run_model(noisy, 0.05, 1024, seed=3))
    assert not np.array_equal(first, run_model(noisy, 0.05, 1024, seed=4))
    assert np.array_equal(run_model(noisy, 0.05, 1024, noise=False), run_model({}, 0.05, 1024))


def test_start_state_sets_the_first_decision():
    assert run_model({}, 0.0, 4, v2_init=0.1)[0] == 1
    assert run_model({}, 0.0, 4, v2_init=-0.1)[0] == 0


def test_bad_input_fails():
    with pytest.raises(ModelError):
        run_model({}, [0.1, float("nan")], 2)
    with pytest.raises(ValueError):
        run_model({}, np.zeros(10), 20)
    with pytest.raises(ModelError):
        run_model({}, 0.0, 4, code=64)
