import numpy as np
import pytest

from loctapline.measure.fit import code_bits


def decode(bits):
    magnitude = int("".join(str(bit) for bit in bits[1:]), 2)
    return -magnitude if bits[0] else magnitude


@pytest.mark.parametrize("code, bits", [
    (0, [0, 0, 0, 0, 0, 0]),
    (1, [0, 0, 0, 0, 0, 1]),
    (-1, [1, 0, 0, 0, 0, 1]),
    (5, [0, 0, 0, 1, 0, 1]),
    (-5, [1, 0, 0, 1, 0, 1]),
    (16, [0, 1, 0, 0, 0, 0]),
    (-18, [1, 1, 0, 0, 1, 0]),
    (31, [0, 1, 1, 1, 1, 1]),
    (-31, [1, 1, 1, 1, 1, 1]),
])
def test_code_bits_table(code, bits):
    assert code_bits(code) == bits


def test_code_bits_round_trip():
    for code in range(-31, 32):
        bits = code_bits(code)
        assert len(bits) == 6
        assert set(bits) <= {0, 1}
        assert decode(bits) == code
    assert code_bits(np.int64(-7)) == [1, 0, 0, 1, 1, 1]
    assert code_bits(-3.0) == [1, 0, 0, 0, 1, 1]


def test_code_bits_other_width():
    assert code_bits(7, width=4) == [0, 1, 1, 1]
    assert code_bits(-2, width=4) == [1, 0, 1, 0]
    with pytest.raises(ValueError):
        code_bits(8, width=4)


@pytest.mark.parametrize("code", [32, -32, 100, 2.5, np.nan, True, "3", None])
def test_code_bits_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        code_bits(code)
