import pytest

from pipit_tcam.model.encoding import (EncodingError, decode_word, encode_word, matches, nand_decode,
                                 nand_encode, nor_decode, nor_encode)


@pytest.mark.parametrize("wdata, wmask, stored", [(0, 0, (1, 0)), (1, 0, (0, 1)), (0, 1, (0, 0)),
                                                  (1, 1, (0, 0))])
def test_nor_encoding_of_0_1_and_x(wdata, wmask, stored):
    assert nor_encode(wdata, wmask) == stored
    data, mask = nor_decode(*stored)
    assert mask == wmask
    assert data == (0 if wmask else wdata)


def test_nor_read_of_both_set_is_reported():
    with pytest.raises(EncodingError, match="X = Y = 1"):
        nor_decode(1, 1)
    with pytest.raises(EncodingError, match="bit 14"):
        decode_word("main", {12: (1, 0), 13: (0, 0), 14: (1, 1), 15: (0, 1)})


@pytest.mark.parametrize("wdata, wmask, stored", [(0, 0, (0, 0)), (1, 0, (1, 0)), (0, 1, (0, 1)),
                                                  (1, 1, (0, 1))])
def test_nand_encoding_of_0_1_and_x(wdata, wmask, stored):
    assert nand_encode(wdata, wmask) == stored
    assert nand_decode(*stored) == (0 if wmask else wdata, wmask)


def test_nand_read_of_both_set_is_reported():
    with pytest.raises(EncodingError):
        nand_decode(1, 1)


def test_garbled_values_fail():
    for bad in (2, -1, None, "1", 0.5):
        with pytest.raises(EncodingError):
            nor_encode(bad, 0)
        with pytest.raises(EncodingError):
            nor_decode(0, bad)
    with pytest.raises(EncodingError):
        encode_word("main", 1 << 16, 0)
    with pytest.raises(EncodingError):
        encode_word("nokit", 0, 0)
    with pytest.raises(EncodingError):
        decode_word("main", {12: (0, 0)})


def test_main_word_is_aligned_with_the_key():
    # a main word matching key[15:12] = 1000 is written as 16'h8000, not 16'h0008
    cells = encode_word("main", 0x8000, 0x0000)
    assert sorted(cells) == [12, 13, 14, 15]
    assert cells[15] == (0, 1) and cells[12] == (1, 0)
    assert matches("main", cells, 0x8123)
    assert not matches("main", cells, 0x0008)
    assert not matches("main", encode_word("main", 0x0008, 0), 0x8000)


def test_read_returns_zero_outside_the_field():
    cells = encode_word("main", 0xA5C3, 0x3000)
    rdata, rmask = decode_word("main", cells)
    assert (rdata, rmask) == (0x8000, 0x3000)
    rdata, rmask = decode_word("sub", encode_word("sub", 0xFFFF, 0xF00F))
    assert (rdata, rmask) == (0x0FF0, 0x000F)


def test_dont_care_matches_either_key_bit():
    for bank in ("main", "sub"):
        cells = encode_word(bank, 0x0000, 0xFFFF)
        assert matches(bank, cells, 0x0000) and matches(bank, cells, 0xFFFF)


def test_one_bit_mismatch_of_each_polarity():
    for bank, bit in (("main", 13), ("sub", 5)):
        stored_one = encode_word(bank, 1 << bit, 0)
        assert matches(bank, stored_one, 1 << bit)
        assert not matches(bank, stored_one, 0)
        stored_zero = encode_word(bank, 0, 0)
        assert matches(bank, stored_zero, 0)
        assert not matches(bank, stored_zero, 1 << bit)
