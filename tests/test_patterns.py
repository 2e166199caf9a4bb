import pytest

from leotap import patterns


def cell(word, bit):
    return patterns.row(word), patterns.column(word, bit)


def test_checkerboard_is_physical():
    stored = {}
    for word in range(patterns.WORDS):
        value = patterns.checkerboard(word)
        for bit in range(patterns.BITS):
            stored[cell(word, bit)] = value >> bit & 1
    assert len(stored) == 256
    for (row, column), value in stored.items():
        for other in ((row + 1, column), (row, column + 1)):
            if other in stored:
                assert stored[other] != value


def test_checkerboard_words():
    assert [patterns.checkerboard(w) for w in range(4)] == [0x00, 0xFF, 0xFF, 0x00]


def test_complement_flips_every_bit():
    for word in range(patterns.WORDS):
        assert patterns.checkerboard(word) ^ patterns.complement(word) == 0xFF


def test_address_in_data_is_unique_and_carries_the_address():
    values = [patterns.address_in_data(w) for w in range(patterns.WORDS)]
    assert len(set(values)) == patterns.WORDS
    assert all(value & 0x1F == word for word, value in enumerate(values))
    assert patterns.address_in_data(0) == 0xE0
    assert patterns.address_in_data(31) == 0x1F


@pytest.mark.parametrize("word, bit, column", [(0, 0, 0), (1, 0, 1), (2, 7, 14), (31, 7, 15)])
def test_interleave(word, bit, column):
    assert patterns.column(word, bit) == column
