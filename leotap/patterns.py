"""Data patterns of the macro benches, in logical words."""

WORDS = 32
BITS = 8
MASK = (1 << BITS) - 1


def column(word, bit):
    return 2 * bit + (word & 1)


def row(word):
    return word >> 1


def checkerboard(word):
    # Physical checkerboard: cell (row, column) holds (row + column) mod 2. With 2:1
    # interleave every bit of a word lands on the same parity, so words are 00 or FF.
    value = 0
    for bit in range(BITS):
        value |= ((row(word) + column(word, bit)) & 1) << bit
    return value


def complement(word):
    return checkerboard(word) ^ MASK


def address_in_data(word):
    # The address and its inverse, so that every word differs from every other.
    return (word | ((~word & 0x7) << 5)) & MASK


PATTERNS = {
    "checkerboard": checkerboard,
    "complement": complement,
    "address": address_in_data,
}
