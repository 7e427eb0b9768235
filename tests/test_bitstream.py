import numpy as np
import pytest

from fortrim.bitstream import FULL_SCALE_CYCLES, BitstreamError, mean_error_pct, read_columns, to_bits


def half_scale_bits():
    # three ones in four: signed mean exactly +0.5
    return np.tile([1, 1, 1, 0], 64)


def test_known_answer():
    assert mean_error_pct(half_scale_bits(), 0.5) == pytest.approx(0.0)
    bits = half_scale_bits()
    bits[0] = 0
    assert mean_error_pct(bits, 0.5) == pytest.approx(100 * 2 / 256)


def test_factor_of_two_is_seen():
    # a modulator with half the DAC gain would show a mean of 1.0 at half scale
    assert mean_error_pct(np.ones(256, dtype=int), 0.5) == pytest.approx(50.0)


def test_inverted_polarity_is_seen():
    assert mean_error_pct(1 - half_scale_bits(), 0.5) == pytest.approx(100.0)


def test_truncated_bitstream_fails():
    with pytest.raises(BitstreamError):
        mean_error_pct(half_scale_bits()[:255], 0.5)


def test_unresolved_level_fails():
    with pytest.raises(BitstreamError):
        to_bits([1.2, 0.0, 0.6], 1.2)
    assert list(to_bits([1.19, 0.01], 1.2)) == [1, 0]


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-6 1.2\n2e-6 nan?\n")
    with pytest.raises(BitstreamError):
        read_columns(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(BitstreamError):
        read_columns(empty)


def square_waveform(pattern, vdd=1.2, cycles=None):
    # y changes just after each rising clock edge and holds for the period
    from fortrim.modulator_dc import CLOCK_PERIOD_S, CLOCK_START_S, SETTLE_CYCLES

    if cycles is None:
        cycles = SETTLE_CYCLES + FULL_SCALE_CYCLES
    time, voltage = [0.0], [0.0]
    for cycle in range(cycles):
        level = vdd * pattern[cycle % len(pattern)]
        edge = CLOCK_START_S + cycle * CLOCK_PERIOD_S
        time += [edge + 1e-7, edge + 2e-7]
        voltage += [voltage[-1], level]
    time.append(CLOCK_START_S + cycles * CLOCK_PERIOD_S)
    voltage.append(voltage[-1])
    return np.asarray(time), np.asarray(voltage)


def test_waveform_sampling_known_answer():
    from fortrim.modulator_dc import bits_from_waveform

    time, voltage = square_waveform([1, 1, 1, 0])
    bits = bits_from_waveform(time, voltage, 1.2)
    assert mean_error_pct(bits, 0.5) == pytest.approx(0.0)
    time, voltage = square_waveform([1, 0])
    assert mean_error_pct(bits_from_waveform(time, voltage, 1.2), 0.5) == pytest.approx(50.0)


def test_short_waveform_fails():
    from fortrim.modulator_dc import bits_from_waveform

    time, voltage = square_waveform([1, 1, 1, 0], cycles=FULL_SCALE_CYCLES)
    with pytest.raises(BitstreamError):
        bits_from_waveform(time, voltage, 1.2)
