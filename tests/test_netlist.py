import pytest

from fortrim.int1_step import tail_probes
from fortrim.netlist import NetlistError, between, cell_devices, current_expression
from fortrim.spice_run import RunError, write_deck

CASES = "tests/cases/tail_hierarchy.spice"


def devices():
    with open(CASES) as handle:
        return cell_devices(handle.read(), "int1")


def test_hierarchy_names_nets_as_the_extraction_does():
    found = between(devices(), "sg13_lv_pmos", "xota_pbias", "vdd", "xota_tail")
    paths = sorted(device.path for device, _ in found)
    assert paths == ["xmx", "xota.xmpt"]


def test_either_orientation_is_found():
    found = between(devices(), "sg13_lv_pmos", "xota_pbias", "vdd", "xota_tail")
    assert sorted(sign for _, sign in found) == [-1, 1]


def test_gate_tells_the_boost_from_the_mirror():
    found = between(devices(), "sg13_lv_pmos", "xota_boost", "vdd", "xota_tail")
    assert [device.path for device, _ in found] == ["xota.xmptb"]


def test_expression_sums_magnitudes():
    found = between(devices(), "sg13_lv_pmos", "xota_pbias", "vdd", "xota_tail")
    text, probes = current_expression("xdut", found)
    assert text.count("abs(") == 2
    assert "@n.xdut.xota.xmpt.nsg13_lv_pmos[ids]" in probes


def test_no_match_fails():
    with pytest.raises(NetlistError):
        current_expression("xdut", [])


def test_missing_cell_fails():
    with pytest.raises(NetlistError):
        cell_devices(".subckt other a b\n.ends other\n", "int1")


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        cell_devices("+ continued first\n.subckt int1 a\n.ends int1\n", "int1")
    with pytest.raises(NetlistError):
        cell_devices(".subckt int1 a\nXM1 a b c d sg13_lv_nmos\n", "int1")


def test_int1_step_probes_from_a_netlist():
    with open(CASES) as handle:
        values = tail_probes(handle.read())
    assert values["tail_probes"].count("@n.xdut.") == 3


def test_template_with_an_unfilled_value_fails(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title\nlet x = %missing%\n")
    with pytest.raises(RunError):
        write_deck(template, tmp_path / "run.sp", "header.spice", "cells.spice", {})
