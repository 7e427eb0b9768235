"""Production trim search of the first integrator's offset."""

import math
from dataclasses import dataclass, field

BITS = 6
CODES = 1 << BITS
WORD_FULL_SCALE = 1 << 20
FULL_SCALE_MV = 400.0
DECISION_WORDS = 16
SETTLE_WORDS = 3


class TrimError(ValueError):
    pass


def word_to_mv(word):
    return word * FULL_SCALE_MV / WORD_FULL_SCALE


def signed_word(raw):
    # the decimator's port is unsigned and carries two's complement
    if not 0 <= raw < 1 << 22:
        raise TrimError(f"word {raw} is not a 22-bit value")
    return raw - (1 << 22) if raw >= 1 << 21 else raw


def mean_mv(words, count):
    if len(words) != count:
        raise TrimError(f"expected {count} words, got {len(words)}")
    total = 0
    for word in words:
        if isinstance(word, bool) or not isinstance(word, int):
            raise TrimError(f"word {word!r} is not an integer")
        if abs(word) > WORD_FULL_SCALE:
            raise TrimError(f"word {word} is beyond full scale")
        total += word
    return word_to_mv(total / count)


@dataclass
class TrimResult:
    code: int
    mean_mv: float
    means: dict = field(default_factory=dict)


def search(read_words, words=DECISION_WORDS, settle=SETTLE_WORDS):
    """Set the bits MSB first from the sign of the mean, then try the next code up.

    read_words(code, count) returns count signed words read with the trim at code,
    continuing from the state that the previous call left. A higher code must move
    the mean up, as the trim array does.
    """
    means = {}

    def measure(code):
        if code not in means:
            read = list(read_words(code, settle + words))
            if len(read) != settle + words:
                raise TrimError(f"code {code}: expected {settle + words} words, got {len(read)}")
            means[code] = mean_mv(read[settle:], words)
            if not math.isfinite(means[code]):
                raise TrimError(f"code {code}: mean is {means[code]}")
        return means[code]

    # decide each bit from the sign of the mean
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if measure(trial) <= 0:
            code = trial

    # A sign-only search ends below the zero crossing, up to a whole step from
    # the best code, so the next code up is measured too.
    measure(code)
    if code + 1 < CODES and abs(measure(code + 1)) < abs(means[code]):
        code += 1
    return TrimResult(code=code, mean_mv=means[code], means=means)
