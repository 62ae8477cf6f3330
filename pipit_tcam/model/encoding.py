"""Bank encodings of a ternary word, as the write drivers and sense amplifiers apply them.

A NAND bank stores V = wdata and not wmask, M = wmask.  The NOR main bank stores
X = not wmask and not wdata, Y = not wmask and wdata, so that X = Y = 0 is don't care.
Words are aligned with the search key: the main bank uses bits [15:12] of wdata, wmask,
rdata and rmask, the sub-banks bits [11:0] and the extra bank all sixteen, and a read
returns 0 in every bit outside the bank's field.
"""

KEY_BITS = 16
FIELDS = {
    "main": range(12, 16),
    "sub": range(0, 12),
    "extra": range(0, 16),
}


class EncodingError(ValueError):
    """A stored or requested value has no ternary meaning."""


def _bit(value, name):
    if value not in (0, 1):
        raise EncodingError(f"{name} must be 0 or 1, not {value!r}")
    return value


def nor_encode(wdata, wmask):
    wdata, wmask = _bit(wdata, "wdata"), _bit(wmask, "wmask")
    return int(not wmask and not wdata), int(not wmask and wdata)


def nor_decode(x, y):
    x, y = _bit(x, "X"), _bit(y, "Y")
    if x and y:
        raise EncodingError("X = Y = 1 is not a ternary value: the cell mismatches every key")
    return y, int(not x and not y)


def nand_encode(wdata, wmask):
    wdata, wmask = _bit(wdata, "wdata"), _bit(wmask, "wmask")
    return int(wdata and not wmask), wmask


def nand_decode(v, m):
    v, m = _bit(v, "V"), _bit(m, "M")
    if v and m:
        raise EncodingError("V = M = 1 is never written: a masked cell stores V = 0")
    return v, m


def _word(value, name):
    if not isinstance(value, int) or not 0 <= value < 1 << KEY_BITS:
        raise EncodingError(f"{name} must be a {KEY_BITS}-bit integer, not {value!r}")
    return value


def encode_word(bank, wdata, wmask):
    """Cell contents of one word, keyed by key bit position."""
    encode = nor_encode if bank == "main" else nand_encode
    wdata, wmask = _word(wdata, "wdata"), _word(wmask, "wmask")
    if bank not in FIELDS:
        raise EncodingError(f"no bank {bank!r}")
    return {bit: encode((wdata >> bit) & 1, (wmask >> bit) & 1) for bit in FIELDS[bank]}


def decode_word(bank, cells):
    """rdata and rmask of one word from its cell contents; bits outside the field read 0."""
    if bank not in FIELDS:
        raise EncodingError(f"no bank {bank!r}")
    if set(cells) != set(FIELDS[bank]):
        raise EncodingError(f"{bank} word needs cells {min(FIELDS[bank])} to {max(FIELDS[bank])}")
    decode = nor_decode if bank == "main" else nand_decode
    rdata = rmask = 0
    for bit, stored in cells.items():
        try:
            data, mask = decode(*stored)
        except EncodingError as error:
            raise EncodingError(f"bit {bit}: {error}") from None
        rdata |= data << bit
        rmask |= mask << bit
    return rdata, rmask


def matches(bank, cells, key):
    """True when every cell of the word passes the key."""
    key = _word(key, "key")
    for bit, stored in cells.items():
        search = (key >> bit) & 1
        if bank == "main":
            x, y = stored
            if (x and search) or (y and not search):
                return False
        else:
            v, m = stored
            if not m and v != search:
                return False
    return True
