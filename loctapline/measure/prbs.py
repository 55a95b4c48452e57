from typing import NamedTuple

import numpy as np

from loctapline.measure.inputs import integer
from scipy import signal


class Alignment(NamedTuple):
    offset: int                 # received[i] lines up with sent[i + offset]
    compared: int               # bits in the overlap
    errors: int
    error_positions: np.ndarray  # indices into received


def _bits(name, values, ndim=1):
    array = np.asarray(values)
    if array.ndim != ndim or array.size == 0:
        raise ValueError(f"{name} must be a non-empty {ndim}-D array of bits")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numeric")
    if array.dtype.kind == "f" and not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} contains values other than 0 and 1")
    return array.astype(np.int8)


def prbs7(count, state=0x7F):
    """The first count bits of PRBS7 (x^7 + x^6 + 1) from a Fibonacci LFSR.

    The register holds the last seven bits, the newest in bit 0, and every
    output bit is the XOR of register bits 6 and 5.
    """
    count = integer("count", count, 1)
    state = integer("state", state, 1)
    if state > 0x7F:
        raise ValueError(f"state must fit in 7 bits, got {state:#x}")

    out = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[index] = bit
    return out


def words_to_bits(words):
    """Flatten deserialiser words (one row a word, column k = data k) into a bit stream.

    data0 is the earliest bit of each word.
    """
    words = _bits("words", words, ndim=2)
    if words.shape[1] != 8:
        raise ValueError(f"words must have 8 columns (data0..data7), got {words.shape[1]}")
    return words.reshape(-1).copy()


def align(received, sent, min_compared):
    """Line a received stream up with the sent one and count the errors.

    The offset is the one with the largest signed correlation (agreements less
    disagreements) among all offsets leaving at least min_compared bits of
    overlap, the earliest one on a tie. An inverted stream therefore does not
    match, and shows up as errors.
    """
    received = _bits("received", received)
    sent = _bits("sent", sent)
    min_compared = integer("min_compared", min_compared, 1)
    if min_compared > min(received.size, sent.size):
        raise ValueError(f"no offset leaves {min_compared} bits of overlap between "
                         f"{received.size} received and {sent.size} sent bits")

    # Correlation over every offset
    received_bipolar = 2.0 * received - 1.0
    sent_bipolar = 2.0 * sent - 1.0
    correlation = signal.correlate(sent_bipolar, received_bipolar, mode="full")
    correlation = np.rint(correlation).astype(np.int64)
    offsets = np.arange(-(received.size - 1), sent.size)
    overlaps = np.minimum(received.size, sent.size - offsets) - np.maximum(0, -offsets)

    # Best offset with enough overlap
    allowed = overlaps >= min_compared
    candidates = np.flatnonzero(allowed)
    best = candidates[np.argmax(correlation[candidates])]
    offset = int(offsets[best])

    # Errors over the whole overlap
    first = max(0, -offset)
    last = min(received.size, sent.size - offset)
    mismatch = received[first:last] != sent[first + offset:last + offset]
    positions = np.flatnonzero(mismatch) + first
    return Alignment(offset, last - first, int(positions.size), positions)
