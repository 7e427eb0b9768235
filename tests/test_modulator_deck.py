"""The modulator_dc deck's times must agree with fortrim/modulator_dc.py, which
reads the bitstream and starts the model from the deck's measured state."""

import re

import pytest

from fortrim.bitstream import FULL_SCALE_CYCLES
from fortrim.modulator_dc import CLOCK_PERIOD_S, CLOCK_START_S, SETTLE_CYCLES

DECK = "benches/modulator_dc.sp"
SUFFIX = {"n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    return float(text[:-1]) * SUFFIX[text[-1]] if text[-1] in SUFFIX else float(text)


def deck():
    with open(DECK) as handle:
        return handle.read()


def found(pattern):
    match = re.search(pattern, deck(), re.MULTILINE)
    assert match, f"{DECK}: no line matches {pattern!r}"
    return match


def test_clock_period_and_start():
    assert seconds(found(r"^\.param tclk=(\S+)").group(1)) == pytest.approx(CLOCK_PERIOD_S)
    assert seconds(found(r"^Vck ck 0 pulse\(0 \{vdd\} (\S+) ").group(1)) == pytest.approx(CLOCK_START_S)
    assert seconds(found(r"^Xsteps edge_steps start=(\S+) ").group(1)) == pytest.approx(CLOCK_START_S)


def test_model_start_and_supply_window():
    measured_from = CLOCK_START_S + SETTLE_CYCLES * CLOCK_PERIOD_S
    end = measured_from + FULL_SCALE_CYCLES * CLOCK_PERIOD_S
    # the integrator outputs are read 100 ns before the decision that starts the model
    for name in ("v1_start_v", "v2_start_v"):
        at = seconds(found(rf"^meas tran {name} find \S+ at=(\S+)").group(1))
        assert at == pytest.approx(measured_from - 100e-9)
    window = found(r"^meas tran isup avg i\(vdd\) from=(\S+) to=(\S+)")
    assert seconds(window.group(1)) == pytest.approx(measured_from)
    assert seconds(window.group(2)) == pytest.approx(end)
    assert seconds(found(r"^tran \S+ (\S+)").group(1)) == pytest.approx(end)
    assert f"running {SETTLE_CYCLES + FULL_SCALE_CYCLES} cycles" in deck()
