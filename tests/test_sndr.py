import numpy as np
import pytest

from fortrim.sndr import SndrError, analyse, bitstream_sndr, coherent_tone, read_bits

CYCLES = 2**14
TONE_BIN = 17
CASES = "tests/cases"


def two_tones(ratio):
    # a second coherent tone in the band stands in for noise with an exact answer
    return coherent_tone(CYCLES, TONE_BIN, 0.5) + coherent_tone(CYCLES, 41, 0.5 * ratio)


def first_order_bits(amplitude):
    # first-order loop, whose signal transfer is a one-cycle delay
    x = coherent_tone(CYCLES, TONE_BIN, amplitude)
    state, bits = 0.0, np.empty(CYCLES, dtype=int)
    for n in range(CYCLES):
        bit = 1 if state >= 0 else 0
        state += x[n] - (2 * bit - 1)
        bits[n] = bit
    return bits


def test_known_tone_ratio():
    result = analyse(two_tones(0.01), CYCLES, TONE_BIN, 0.5)
    assert result.sndr_db == pytest.approx(40.0, abs=0.01)
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.01)
    assert result.gain == pytest.approx(1.0, abs=1e-6)


def test_factor_of_two_is_seen():
    base = analyse(two_tones(0.01), CYCLES, TONE_BIN, 0.5).sndr_db
    doubled = analyse(two_tones(0.02), CYCLES, TONE_BIN, 0.5).sndr_db
    assert base - doubled == pytest.approx(6.02, abs=0.01)
    half = analyse(0.5 * two_tones(0.01), CYCLES, TONE_BIN, 0.5)
    assert half.signal_dbfs == pytest.approx(-12.04, abs=0.01)
    assert half.gain == pytest.approx(0.5, abs=1e-6)


def test_bitstream_and_inverted_polarity():
    bits = first_order_bits(0.5)
    upright = bitstream_sndr(bits, CYCLES, TONE_BIN, 0.5)
    assert upright.gain == pytest.approx(1.0, abs=0.01)
    assert upright.signal_dbfs == pytest.approx(-6.02, abs=0.05)
    assert upright.sndr_db > 50
    inverted = bitstream_sndr(1 - bits, CYCLES, TONE_BIN, 0.5)
    assert inverted.gain == pytest.approx(-1.0, abs=0.01)


def test_truncated_bitstream_fails():
    bits = first_order_bits(0.5)
    with pytest.raises(SndrError):
        bitstream_sndr(bits[:-1], CYCLES, TONE_BIN, 0.5)
    with pytest.raises(SndrError):
        bitstream_sndr(read_bits(f"{CASES}/bits_short.txt"), CYCLES, TONE_BIN, 0.5)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(SndrError):
        read_bits(f"{CASES}/bits_garbled.txt")
    with pytest.raises(FileNotFoundError):
        read_bits(tmp_path / "none.txt")
    with pytest.raises(SndrError):
        bitstream_sndr(np.full(CYCLES, 2), CYCLES, TONE_BIN, 0.5)


def test_empty_band_fails():
    samples = two_tones(0.01)
    # 10 Hz holds bins 0 to 2 only, below the tone
    with pytest.raises(SndrError):
        analyse(samples, CYCLES, TONE_BIN, 0.5, band_hz=10.0)
    # 5 Hz holds the DC bins alone
    with pytest.raises(SndrError):
        analyse(samples, CYCLES, 2, 0.5, band_hz=5.0)
    # 20 Hz ends at bin 5, so a tone at bin 4 leaves no bin for the noise
    tone = coherent_tone(CYCLES, 4, 0.5)
    with pytest.raises(SndrError, match="no bin"):
        analyse(tone, CYCLES, 4, 0.5, band_hz=20.0)
