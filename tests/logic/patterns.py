"""Words and symbols shared by the logic's cocotb tests."""

GRAY_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def prbs7_words(count, skip=0):
    """PRBS7 words from the all-ones seed, bit 31 first in time."""
    bits = [1] * 7
    while len(bits) < 32 * (count + skip):
        bits.append(bits[-7] ^ bits[-6])
    words = []
    for n in range(skip, skip + count):
        value = 0
        for bit in bits[32 * n:32 * n + 32]:
            value = (value << 1) | bit
        words.append(value)
    return words


def levels(word):
    """Levels of the 16 symbols of a word, symbol 0 first."""
    return [GRAY_LEVEL[(word >> (31 - 2 * k)) & 1, (word >> (30 - 2 * k)) & 1] for k in range(16)]


def word_of(symbol_levels):
    gray = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}
    value = 0
    for level in symbol_levels:
        first, second = gray[level]
        value = (value << 2) | (first << 1) | second
    return value


def thermometer_word(symbol_levels, flips=()):
    """Comparator decisions of ideal symbols (code 2L+1), with (symbol, comparator) flipped."""
    value = 0
    for k, level in enumerate(symbol_levels):
        for j in range(7):
            bit = int(j < 2 * level + 1)
            if (k, j) in flips:
                bit ^= 1
            value |= bit << (7 * k + j)
    return value
