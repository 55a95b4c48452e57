import numpy as np
import pytest

from loctapline.measure.prbs import align, prbs7, words_to_bits


# PRBS7

def test_prbs7_first_bits_by_hand():
    # Each new bit is b[n] = b[n-6] ^ b[n-7]. From state 0x7F the seven bits
    # before the first output are all ones.
    #   b0..b5  = 1^1 = 0 (both taps still in the initial ones)
    #   b6  = b0 ^ b-1 = 0 ^ 1 = 1
    #   b7  = b1 ^ b0  = 0,  b8 = b2 ^ b1 = 0,  b9 = b3 ^ b2 = 0
    #   b10 = b4 ^ b3  = 0,  b11 = b5 ^ b4 = 0
    #   b12 = b6 ^ b5  = 1 ^ 0 = 1
    #   b13 = b7 ^ b6  = 0 ^ 1 = 1
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert prbs7(14).tolist() == expected
    assert prbs7(14, state=0x7F).dtype == np.int8


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64
    # 127 is prime, so the only shorter period would be a constant stream
    assert bits[:127].min() == 0 and bits[:127].max() == 1


def test_prbs7_state_continues_the_sequence():
    bits = prbs7(40)
    # After seven bits the register holds them, the newest in bit 0
    state = int("".join(str(bit) for bit in bits[:7]), 2)
    assert np.array_equal(prbs7(33, state=state), bits[7:])


@pytest.mark.parametrize("count, state", [(0, 0x7F), (10, 0), (10, 0x80), (2.5, 0x7F), (None, 0x7F)])
def test_prbs7_rejects_bad_arguments(count, state):
    with pytest.raises(ValueError):
        prbs7(count, state)


# WORDS

def test_words_to_bits_puts_data0_first():
    words = np.zeros((2, 8), dtype=int)
    words[0, 0] = 1
    words[1, 7] = 1
    words[1, 2] = 1
    bits = words_to_bits(words)
    assert bits.tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1]


def test_words_to_bits_round_trip():
    bits = prbs7(127 * 8)
    assert np.array_equal(words_to_bits(bits.reshape(-1, 8)), bits)


@pytest.mark.parametrize("words", [
    np.zeros((0, 8)),
    np.zeros((4, 7)),
    np.zeros(8),
    np.full((2, 8), 2),
    np.array([[0, 1, 0, 1, 0, 1, 0, np.nan]]),
])
def test_words_to_bits_rejects_bad_words(words):
    with pytest.raises(ValueError):
        words_to_bits(words)


# ALIGNMENT

def random_bits(count, seed):
    return np.random.default_rng(seed).integers(0, 2, count)


def test_align_recovers_a_known_offset():
    sent = random_bits(1000, seed=1)
    result = align(sent[137:437], sent, min_compared=200)
    assert result.offset == 137
    assert result.compared == 300
    assert result.errors == 0
    assert result.error_positions.size == 0


def test_align_handles_bits_before_the_sent_stream():
    sent = random_bits(300, seed=2)
    received = np.concatenate([random_bits(20, seed=3), sent[:200]])
    received[[25, 150]] ^= 1
    result = align(received, sent, min_compared=150)
    assert result.offset == -20
    assert result.compared == 200
    assert result.errors == 2
    assert result.error_positions.tolist() == [25, 150]


def test_align_counts_planted_errors_exactly():
    sent = random_bits(800, seed=4)
    received = sent[50:450].copy()
    planted = [0, 3, 77, 78, 250, 399]
    received[planted] ^= 1
    result = align(received, sent, min_compared=300)
    assert result.offset == 50
    assert result.compared == 400
    assert result.errors == len(planted)
    assert result.error_positions.tolist() == planted


@pytest.mark.parametrize("worse_first", [True, False])
def test_align_picks_the_offset_with_fewer_errors(worse_first):
    received = random_bits(200, seed=5)
    worse = received.copy()
    worse[[10, 90, 150]] ^= 1
    better = received.copy()
    better[[120]] ^= 1
    pieces = [worse, better] if worse_first else [better, worse]
    result = align(received, np.concatenate(pieces), min_compared=200)
    assert result.offset == (200 if worse_first else 0)
    assert result.errors == 1
    assert result.error_positions.tolist() == [120]


def test_align_does_not_accept_an_inverted_stream():
    sent = prbs7(500)
    received = 1 - sent[40:340]
    result = align(received, sent, min_compared=200)
    assert result.compared // 3 < result.errors < 2 * result.compared // 3


@pytest.mark.parametrize("inverted_first", [True, False])
def test_align_prefers_a_noisy_match_to_an_inverted_one(inverted_first):
    received = random_bits(200, seed=6)
    noisy = received.copy()
    noisy[::7] ^= 1
    pieces = [1 - received, noisy] if inverted_first else [noisy, 1 - received]
    result = align(received, np.concatenate(pieces), min_compared=200)
    assert result.offset == (200 if inverted_first else 0)
    assert result.errors == len(range(0, 200, 7))


def test_align_ignores_overlaps_shorter_than_min_compared():
    # The clean copy overlaps by 100 bits only, so the noisy full-length
    # copy must be chosen even though it correlates less.
    received = random_bits(300, seed=7)
    noisy = received.copy()
    noisy[::5] ^= 1
    noisy[1::5] ^= 1
    sent = np.concatenate([noisy, received[:100]])
    result = align(received, sent, min_compared=200)
    assert result.offset == 0
    assert result.compared == 300
    assert result.errors == 120


@pytest.mark.parametrize("received, sent, min_compared", [
    (np.ones(50, dtype=int), np.ones(100, dtype=int), 60),
    (np.ones(100, dtype=int), np.ones(50, dtype=int), 60),
    (np.array([], dtype=int), np.ones(50, dtype=int), 1),
    (np.ones(50), np.ones(50), 0),
    (np.array([0, 1, 2, 1]), np.ones(50, dtype=int), 2),
    (np.array([0.0, 1.0, np.nan, 1.0]), np.ones(50), 2),
])
def test_align_rejects_bad_input(received, sent, min_compared):
    with pytest.raises(ValueError):
        align(received, sent, min_compared)
