import pytest

from fortrim.mismatch import SweepError, read_offsets, summarise

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_known_spread(tmp_path):
    path = write(tmp_path, [
        "offset_untrimmed,tt sample 1,1.0,mV,schematic",
        "offset_untrimmed,tt sample 2,-1.0,mV,schematic",
        "offset_untrimmed,tt sample 3,3.0,mV,schematic",
        "tail_boost,tt,2.5,,schematic",
    ])
    summary = summarise(read_offsets(path), 3)
    assert summary["mean_mv"] == pytest.approx(1.0)
    assert summary["sigma_mv"] == pytest.approx(2.0)
    assert summary["missing"] == []


@pytest.mark.parametrize("values", [(-4.0, 2.0), (2.0, -4.0)])
def test_worst_by_magnitude_in_either_order(values):
    summary = summarise({1: values[0], 2: values[1]}, 2)
    assert summary["worst_mv"] == -4.0


def test_missing_seed_is_listed():
    assert summarise({1: 0.5, 3: 0.1}, 3)["missing"] == [2]


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, ["offset_untrimmed,tt sample 1,nan,mV,schematic"])
    with pytest.raises(SweepError):
        read_offsets(path)
    path = write(tmp_path, ["offset_untrimmed,tt sample 1,,mV,schematic"])
    with pytest.raises(SweepError):
        read_offsets(path)


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(SweepError):
        read_offsets(write(tmp_path, ["tail_boost,tt,2.5,,schematic"]))
