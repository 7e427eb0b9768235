import pytest

from fortrim.trim import (
    DECISION_WORDS,
    SETTLE_WORDS,
    TrimError,
    WORD_FULL_SCALE,
    search,
    signed_word,
    word_to_mv,
)

STEP_MV = 0.25
MV_PER_WORD = 400.0 / WORD_FULL_SCALE


class Words:
    """Words of a loop with an offset and a linear trim, and a transient after each change."""

    def __init__(self, offset_mv, step_mv=STEP_MV, sign=1, transient_mv=-50.0):
        self.offset_mv = offset_mv
        self.step_mv = step_mv
        self.sign = sign
        self.transient_mv = transient_mv
        self.code = None
        self.fresh = 0
        self.calls = []

    def residual_mv(self, code):
        return self.offset_mv + self.step_mv * (code - 32)

    def __call__(self, code, count):
        self.calls.append((code, count))
        if code != self.code:
            self.code = code
            self.fresh = 0
        words = []
        for _ in range(count):
            # words just after a change read far off, with the opposite sign
            if self.fresh < SETTLE_WORDS:
                level = -self.sign * self.residual_mv(code) + self.transient_mv
            else:
                level = self.sign * self.residual_mv(code)
            self.fresh += 1
            words.append(round(level / MV_PER_WORD))
        return words


def best_code(source):
    return min(range(64), key=lambda code: abs(source.residual_mv(code)))


def test_word_scale():
    assert word_to_mv(WORD_FULL_SCALE) == pytest.approx(400.0)
    assert word_to_mv(-655.36) == pytest.approx(-0.25)
    assert signed_word((1 << 22) - 1) == -1
    assert signed_word(1 << 20) == WORD_FULL_SCALE


def test_offset_of_design_review_case():
    # +3.05 mV crosses zero between codes 19 (-0.20 mV) and 20 (+0.05 mV)
    source = Words(3.05)
    result = search(source)
    assert result.code == 20
    assert result.mean_mv == pytest.approx(0.05, abs=0.001)
    assert result.means[19] == pytest.approx(-0.20, abs=0.001)


@pytest.mark.parametrize("fraction, expected", [(0.8, 40), (0.2, 39)])
def test_better_of_two_codes(fraction, expected):
    # residual at code 39 is -fraction of a step, at code 40 one step higher
    source = Words(-STEP_MV * (7 + fraction))
    result = search(source)
    assert result.code == expected == best_code(source)
    assert abs(result.mean_mv) == pytest.approx(STEP_MV * min(fraction, 1 - fraction), abs=0.001)


@pytest.mark.parametrize("offset_mv, expected", [(9.0, 0), (-9.0, 63)])
def test_range_ends(offset_mv, expected):
    result = search(Words(offset_mv))
    assert result.code == expected


def test_every_code_is_reached():
    for code in range(64):
        source = Words(-STEP_MV * (code - 32) + 0.01)
        assert search(source).code == code


def test_transient_words_are_dropped():
    source = Words(3.05)
    search(source)
    assert all(count == SETTLE_WORDS + DECISION_WORDS for _, count in source.calls)
    assert len(source.calls) <= 8


def test_inverted_sign_is_seen():
    result = search(Words(3.05, sign=-1))
    assert result.code != 20


def test_doubled_step_is_seen():
    # a search that took twice the real step would sit far from the crossing
    source = Words(3.05, step_mv=2 * STEP_MV)
    assert search(source).code == best_code(source) != 20


def test_missing_words_fail():
    with pytest.raises(TrimError):
        search(lambda code, count: [0] * (count - 1))
    with pytest.raises(TrimError):
        search(lambda code, count: [])


@pytest.mark.parametrize("bad", [float("nan"), 1.5, "12", None, WORD_FULL_SCALE + 1, True])
def test_garbled_words_fail(bad):
    with pytest.raises(TrimError):
        search(lambda code, count: [0] * (count - 1) + [bad])


@pytest.mark.parametrize("raw", [-1, 1 << 22])
def test_garbled_raw_word_fails(raw):
    with pytest.raises(TrimError):
        signed_word(raw)
