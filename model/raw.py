"""Raw words of the converter: ten 1.5-bit decisions, two bits each."""

DECISIONS = 10
BITS = 2 * DECISIONS

# {QP, QN} of each decision
PAIR = {+1: 0b11, 0: 0b01, -1: 0b00}
DECISION = {pair: decision for decision, pair in PAIR.items()}


class RawError(ValueError):
    """A raw word that no conversion can produce."""


def decode(word):
    """Decisions d1 to d10 of a raw word (d1 in bits 19 and 18)."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << BITS:
        raise RawError(f"raw word {word!r} is not a {BITS}-bit integer")
    decisions = []
    for position in range(DECISIONS):
        pair = word >> (BITS - 2 - 2 * position) & 0b11
        if pair not in DECISION:
            raise RawError(f"raw word {word:05x}: d{position + 1} reads QP=1, QN=0, which no input gives")
        decisions.append(DECISION[pair])
    return decisions


def encode(decisions):
    if len(decisions) != DECISIONS or any(decision not in PAIR for decision in decisions):
        raise RawError(f"{decisions!r} is not ten decisions of -1, 0 or +1")
    word = 0
    for decision in decisions:
        word = word << 2 | PAIR[decision]
    return word
