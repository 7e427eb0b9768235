from pathlib import Path

import pytest

from fortrim.trim import TrimError, mean_mv, search
from fortrim.trim_words import ModelWords, parse_words, sweep

CASES = Path(__file__).parent / "cases"
SCHEDULE = [(32, 3), (20, 4)]


def test_words_follow_the_schedule():
    segments = parse_words((CASES / "trim_words.txt").read_text(), SCHEDULE)
    assert [len(words) for words in segments] == [3, 4]
    assert segments[0][2] == 4186321 - (1 << 22)
    assert segments[1][-1] == 4178449 - (1 << 22)


def test_truncated_words_fail():
    text = (CASES / "trim_words.txt").read_text()
    with pytest.raises(TrimError):
        parse_words(text, [(32, 3), (20, 5)])
    with pytest.raises(TrimError):
        parse_words("", SCHEDULE)


@pytest.mark.parametrize("line", ["word 0 32 4186x21", "word 0 32 -5", "word 0 33 4186321", "word 9 32 4186321"])
def test_garbled_words_fail(line):
    text = (CASES / "trim_words.txt").read_text().replace("word 0 32 4186321", line)
    with pytest.raises(TrimError):
        parse_words(text, SCHEDULE)


def test_model_reads_offset_and_step(tmp_path):
    # +3.05 mV at code 32 and 0.25 mV a step: code 20 reads +0.05 mV
    print("running the model over all 64 codes")
    every = sweep(3.05e-3, 0.25e-3, tmp_path, 16, 3)
    assert mean_mv(every[32], 16) == pytest.approx(3.05, abs=0.01)
    assert mean_mv(every[20], 16) == pytest.approx(0.05, abs=0.01)
    assert mean_mv(every[0], 16) == pytest.approx(-4.95, abs=0.01)


def test_search_on_the_model(tmp_path):
    print("searching in the model")
    words = ModelWords(3.05e-3, 0.25e-3, tmp_path)
    assert search(words).code == 20
    assert [code for code, _ in words.schedule] == [32, 16, 24, 20, 18, 19]


def test_model_state_carries(tmp_path):
    words = ModelWords(1e-3, 0.25e-3, tmp_path)
    first = words(32, 5)
    again = words(32, 5)
    # the second call continues the first, so it starts settled
    assert first[0] != again[0]
    assert mean_mv(again, 5) == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("offset_mv, expected", [(-0.262 * 7.8, 40), (-0.262 * 7.2, 39), (4.43, 15), (-5.95, 55)])
def test_search_on_the_model_finds_the_best_code(tmp_path, offset_mv, expected):
    # 0.8 and 0.2 of a step past code 39, and the largest untrimmed offsets of the fixed seeds
    print(f"searching in the model at {offset_mv:+.3f} mV")
    result = search(ModelWords(offset_mv * 1e-3, 0.262e-3, tmp_path))
    assert result.code == expected


def test_missing_model_fails(tmp_path):
    with pytest.raises(TrimError):
        ModelWords(0.0, 0.25e-3, tmp_path / "run", root=tmp_path)
