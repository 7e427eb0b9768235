from pathlib import Path

import pytest

from fortrim.trim import TrimError
from fortrim.trim_search import condition_figures, read_log, render, search_error

CASES = Path(__file__).parent / "cases"


def test_offset_is_read():
    assert read_log(CASES / "trim_search_cold.log", 0.0) == pytest.approx(0.196)


def test_wrong_temperature_fails():
    with pytest.raises(TrimError):
        read_log(CASES / "trim_search_cold.log", 70.0)


def test_stopped_run_fails():
    with pytest.raises(TrimError):
        read_log(CASES / "trim_search_stopped.log", 70.0)


@pytest.mark.parametrize("change", [("offset_mv = 1.960000e-01", ""), ("1.960000e-01", "nan"),
                                    ("1.960000e-01", "1.9.6")])
def test_missing_or_garbled_offset_fails(tmp_path, change):
    path = tmp_path / "run.log"
    path.write_text((CASES / "trim_search_cold.log").read_text().replace(*change))
    with pytest.raises(TrimError):
        read_log(path, 0.0)


def test_deck_carries_the_condition():
    text = render("/h.spice", "/n.spice", 41, 70.0, 1.08)
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert ".temp 70" in text
    assert ".param supply=1.08 code=41" in text
    assert "@" not in text


@pytest.mark.parametrize("cold, hot", [(0.3, -0.7), (-0.7, 0.3)])
def test_larger_magnitude_of_each_pair(cold, hot):
    offsets = {"nominal": -0.1, "cold": cold, "hot": hot, "low": 0.2, "high": -0.4}
    figures = condition_figures(offsets)
    assert figures["residual_mv"] == pytest.approx(0.1)
    assert figures["residual_temp_mv"] == pytest.approx(0.7)
    assert figures["residual_supply_mv"] == pytest.approx(0.4)
    assert figures["drift_cold_mv"] == pytest.approx(cold + 0.1)
    assert figures["drift_hot_mv"] == pytest.approx(hot + 0.1)
    offsets.update(low=-0.4, high=0.2)
    assert condition_figures(offsets)["residual_supply_mv"] == pytest.approx(0.4)


def test_missing_condition_fails():
    with pytest.raises(KeyError):
        condition_figures({"nominal": 0.1, "cold": 0.2, "hot": 0.3, "low": 0.1})


@pytest.mark.parametrize("found, expected", [(19, 0.15), (20, 0.0)])
def test_search_error_against_the_best_code(found, expected):
    # +3.05 mV at code 32 and 0.25 mV a step
    model = {code: 3.05 + 0.25 * (code - 32) for code in range(64)}
    best, error = search_error(model, found)
    assert best == 20
    assert error == pytest.approx(expected)


def test_search_error_needs_every_code():
    model = {code: 0.25 * (code - 32) for code in range(63)}
    with pytest.raises(TrimError):
        search_error(model, 32)
