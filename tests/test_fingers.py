import pytest

from fortrim.fingers import FingerError, merge, parse_device, value

CASE = "tests/cases/fingers_extracted.spice"


def merged():
    with open(CASE) as handle:
        text, devices, instances = merge(handle.read())
    return text, devices, instances


def instance(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    return parse_device(line)


def test_counts_fingers_and_instances():
    _, devices, instances = merged()
    assert (devices, instances) == (6, 4)


def test_reversed_finger_gives_its_diffusion_to_the_right_net():
    device = instance(merged()[0], "X0")
    params = device["params"]
    assert (device["d"], device["s"]) == ("vdd", "tail")
    assert value(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    assert value(params["ad"]) == pytest.approx(1.36e-12)
    assert value(params["as"]) == pytest.approx(0.76e-12)
    assert value(params["pd"]) == pytest.approx(9.36e-6)


def test_other_length_stays_apart():
    device = instance(merged()[0], "X2")
    assert device["params"]["ng"] == "1"
    assert device["params"]["l"] == "2u"


def test_capacitors_and_subcircuit_lines_stay():
    text = merged()[0]
    assert "Cw0 tail vss 1.5e-15" in text
    assert text.splitlines()[1].startswith(".subckt ota")
    assert "X1 " not in text and "X5 " not in text


def test_multiplier_is_refused():
    with pytest.raises(FingerError):
        merge("X0 a b c d sg13_lv_nmos w=1u l=1u ad=0 as=0 pd=0 ps=0 m=2\n")
