import math
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from loctapline import rtl
from loctapline.measure.prbs import prbs7

HERE = Path(__file__).resolve().parent
FAULTS = HERE.parent / "faults"


def block_sources(folder, *names):
    return [folder / "rx_pkg.sv"] + [folder / f"{name}.sv" for name in names]


def simulate(tmp_path, bench, blocks, plusargs=(), folder=rtl.RTL):
    return rtl.icarus(bench, block_sources(folder, *blocks) + [HERE / f"{bench}.sv"],
                      tmp_path, plusargs)


def printed_words(text):
    """Words printed MSB first by %b, returned as bit lists with bit 0 first."""
    words = [line.split()[1:] for line in text.splitlines() if line.startswith("word ")]
    return [[[int(bit) for bit in reversed(field)] for field in fields] for fields in words]


# PRBS7 GENERATOR

def test_generator_follows_the_python_reference_from_reset(tmp_path):
    text = simulate(tmp_path, "tb_prbs_gen", ["rx_prbs_gen"], ["+words=20"])
    bits = [bit for (word,) in printed_words(text) for bit in word]
    assert len(bits) == 320
    assert bits == prbs7(320).tolist()


def test_generator_continues_from_a_loaded_state(tmp_path):
    text = simulate(tmp_path, "tb_prbs_gen", ["rx_prbs_gen"], ["+words=9", "+state=77"])
    bits = [bit for (word,) in printed_words(text) for bit in word]
    assert bits == prbs7(144, state=77).tolist()
    assert bits != prbs7(144).tolist()


# PRBS7 CHECKER

def checker_count(tmp_path, bits, first_counted=2):
    bits = np.asarray(bits, dtype=int)
    words = bits[: bits.size // 16 * 16].reshape(-1, 16)
    values = words @ (1 << np.arange(16))
    path = tmp_path / "words.hex"
    path.write_text("".join(f"{value:04x}\n" for value in values))
    text = simulate(tmp_path, "tb_prbs_check", ["rx_prbs_gen", "rx_prbs_check"],
                    [f"+words={path}", f"+count={len(values)}", f"+first_counted={first_counted}"])
    figures = rtl.figures(text, ["error_count", "cleared_count"])
    assert figures["cleared_count"] == 0
    return figures["error_count"]


def stream(words, offset=5):
    return prbs7(16 * words + offset)[offset:]


def test_checker_counts_nothing_on_a_clean_stream(tmp_path):
    assert checker_count(tmp_path, stream(300)) == 0


def test_checker_counts_each_planted_error_once(tmp_path):
    bits = stream(300)
    for position in [100, 517, 1030, 2222, 4001]:
        bits[position] ^= 1
    assert checker_count(tmp_path, bits) == 5


def test_checker_counts_two_errors_in_one_word(tmp_path):
    bits = stream(100)
    bits[801] ^= 1
    bits[810] ^= 1
    assert checker_count(tmp_path, bits) == 2


def test_checker_does_not_lock_onto_an_inverted_stream(tmp_path):
    assert checker_count(tmp_path, 1 - stream(100)) > 300


def test_checker_counts_a_stream_of_zeros(tmp_path):
    # 16 errors a word from the third word on
    assert checker_count(tmp_path, np.zeros(16 * 50, dtype=int)) == 16 * 48


def test_checker_saturates(tmp_path):
    random = np.random.default_rng(7).integers(0, 2, 16 * 9000)
    assert checker_count(tmp_path, random) == 65535


# TRIM SEARCH

SLICER_STEP = 1.9e-3
STRIM_STEP = 2.34e-3


def trim(tmp_path, offset, summing=False, noise=0.5e-3):
    text = simulate(tmp_path, "tb_trim_search", ["rx_trim_search"],
                    [f"+offset={offset}", f"+summing={int(summing)}", f"+noise={noise}"])
    figures = rtl.figures(text, ["code", "fail", "finished", "words"])
    assert figures["finished"] == 1
    assert figures["words"] <= 120
    return figures["code"], figures["fail"]


@pytest.mark.parametrize("offset", [12.5e-3, -20.0e-3, 3.3e-3, 39.0e-3, -39.0e-3])
def test_slicer_trim_lands_on_the_threshold_above_the_offset(tmp_path, offset):
    # The first code whose threshold (code - 21) x 1.9 mV reaches the offset
    expected = math.ceil(21 + offset / SLICER_STEP)
    code, fail = trim(tmp_path, offset)
    assert abs(code - expected) <= 1
    assert fail == 0


@pytest.mark.parametrize("offset", [20.0e-3, -60.0e-3])
def test_summing_node_trim_moves_against_the_offset(tmp_path, offset):
    # A higher strim code raises the slicer input, so it cancels a negative offset
    expected = math.ceil(32 - offset / STRIM_STEP)
    code, fail = trim(tmp_path, offset, summing=True)
    assert abs(code - expected) <= 1
    assert fail == 0


@pytest.mark.parametrize("offset, summing, end", [(45e-3, False, 42), (-45e-3, False, 0),
                                                  (90e-3, True, 0), (-90e-3, True, 63)])
def test_trim_fails_at_an_end_with_unbalanced_decisions(tmp_path, offset, summing, end):
    code, fail = trim(tmp_path, offset, summing)
    assert code == end
    assert fail == 1


def test_trim_without_noise_is_exact(tmp_path):
    assert trim(tmp_path, 0.0, noise=0.0) == (21, 0)


# LMS

def lms_weights(tmp_path, folder=rtl.RTL, **settings):
    plusargs = [f"+{name}={value}" for name, value in settings.items()]
    text = simulate(tmp_path, "tb_lms", ["rx_divider", "rx_lms"], plusargs, folder=folder)
    figures = rtl.figures(text, [f"weight{k}" for k in range(5)])
    return np.array([figures[f"weight{k}"] for k in range(5)])


# Change of each weight over 16 blocks with step 200, from (0, 0, +16, 0, 0). A tap
# whose regressor tracks the error moves one code a block, an odd tap at about
# 0.64 a block because it is updated only where its two decisions agree.
LMS_CASES = {
    "cursor_high": ({"cursor": 1.2}, [0, -1, -1, -1, 0]),
    "cursor_low": ({"cursor": 0.8}, [0, 1, 1, 1, 0]),
    "pre_positive": ({"pre": 0.2}, [-1, -1, 0, 0, 0]),
    "pre_negative": ({"pre": -0.2}, [1, 1, 0, 0, 0]),
    "post_positive": ({"post": 0.2}, [0, 0, 0, -1, -1]),
    "post_negative": ({"post": -0.2}, [0, 0, 0, 1, 1]),
}


def check_lms_signs(weights, signs):
    change = weights - np.array([0, 0, 16, 0, 0])
    for tap, sign in enumerate(signs):
        if sign == 0:
            assert abs(change[tap]) <= 2, f"tap {tap} moved by {change[tap]}"
        else:
            assert sign * change[tap] >= 8, f"tap {tap} moved by {change[tap]}, expected sign {sign}"


@pytest.mark.parametrize("case", sorted(LMS_CASES))
def test_lms_moves_each_tap_against_its_error(tmp_path, case):
    settings, signs = LMS_CASES[case]
    check_lms_signs(lms_weights(tmp_path, words=1024, **settings), signs)


def test_lms_full_and_half_rate_taps(tmp_path):
    weights = lms_weights(tmp_path, words=1024, post=0.2)
    assert weights[4] == -16
    assert -12 <= weights[3] <= -8


def test_lms_weights_saturate_at_31(tmp_path):
    weights = lms_weights(tmp_path, words=4096, cursor=0.8)
    assert weights[2] == 31


def leak_reference(start, leak, step, blocks):
    """The logic's leakage arithmetic, in sixteenths of a sign product."""
    weight, carried, threshold = start, 0, 16 * step
    for _ in range(blocks):
        total = carried + weight * leak
        if total >= threshold:
            total -= threshold
            weight -= 1
        elif total <= -threshold:
            total += threshold
            weight += 1
        carried = max(min(total, threshold - 1), 1 - threshold)
    return weight


@pytest.mark.parametrize("leak, step, blocks", [(16, 64, 16), (5, 20, 40), (100, 64, 30)])
def test_leakage_is_proportional_to_the_weight(tmp_path, leak, step, blocks):
    # With no decision of one there are no updates, and only leakage moves the cursor
    weights = lms_weights(tmp_path, words=64 * blocks, quiet=1, leak=leak, step=step)
    assert weights[2] == leak_reference(16, leak, step, blocks)
    assert weights[2] < 16
    assert list(weights[[0, 1, 3, 4]]) == [0, 0, 0, 0]


def test_leak_reference_by_hand():
    # 256 a block against 1024: the first step after four blocks, the next after five more
    assert leak_reference(16, 16, 64, 4) == 15
    assert leak_reference(16, 16, 64, 8) == 15
    assert leak_reference(16, 16, 64, 9) == 14


def test_lms_wrong_sign_fault_is_caught(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(rtl.RTL, copy)
    patch = FAULTS / "lms_wrong_sign.patch"
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    settings, signs = LMS_CASES["post_positive"]
    weights = lms_weights(tmp_path / "run", folder=copy, words=1024, **settings)
    with pytest.raises(AssertionError):
        check_lms_signs(weights, signs)


# FREEZE AT THE MEAN AND TARGET LEVEL
# In tb_lms_freeze each block moves the cursor up (u) or down (d) by one code and taps 0 and 4
# the other way, or holds every weight (h). The block ends of the last blocks are averaged.

CURSOR_TARGET = rtl.package_constant("CURSOR_TARGET")


def round_half_away(value):
    value = Fraction(value)
    magnitude = math.floor(abs(value) + Fraction(1, 2))
    return magnitude if value >= 0 else -magnitude


def clipped(code):
    return max(-31, min(31, code))


def freeze_reference(moves, averaged, dlev=20, limit=127, rescale=False):
    """Frozen weights, level used and cursor lost, from the block ends the logic averages."""
    weights = [0, 0, 16, 0, 0]
    ends = []
    for index, move in enumerate(moves):
        step = {"u": 1, "d": -1, "h": 0}[move]
        weights[2] = clipped(weights[2] + step)
        weights[0] = weights[4] = clipped(weights[0] - step)
        if index >= len(moves) - averaged:
            ends.append(list(weights))
    if not ends:
        return weights, dlev, weights[2] <= 0
    count = len(ends)
    totals = [sum(end[tap] for end in ends) for tap in range(5)]
    lost = 2 * totals[2] < count
    if rescale and not lost and dlev:
        level = min(max(round_half_away(Fraction(dlev * CURSOR_TARGET * count, totals[2])), 8), limit)
        frozen = [clipped(round_half_away(Fraction(total * level, dlev * count))) for total in totals]
        return frozen, level, lost
    return [round_half_away(Fraction(total, count)) for total in totals], dlev, lost


def frozen_state(tmp_path, moves, averaged, **settings):
    plusargs = [f"+moves={moves}", f"+averaged={averaged}"]
    plusargs += ["+rescale"] if settings.pop("rescale", False) else []
    plusargs += [f"+{name}={value}" for name, value in settings.items()]
    text = simulate(tmp_path, "tb_lms_freeze", ["rx_divider", "rx_lms"], plusargs)
    names = [f"held{k}" for k in range(5)] + [f"weight{k}" for k in range(5)]
    figures = rtl.figures(text, names + ["dlev_used", "cursor_lost", "freeze_words"])
    assert figures["freeze_words"] <= 48
    return ([figures[f"held{k}"] for k in range(5)], [figures[f"weight{k}"] for k in range(5)],
            figures["dlev_used"], figures["cursor_lost"])


def test_round_half_away_by_hand():
    assert [round_half_away(Fraction(n, 2)) for n in (-5, -3, -1, 1, 3, 5)] == [-3, -2, -1, 1, 2, 3]
    assert round_half_away(Fraction(-7, 3)) == -2 and round_half_away(Fraction(7, 3)) == 2


@pytest.mark.parametrize("moves, cursor, side", [("ud" * 20, 17, -1), ("du" * 20, 16, 1)])
def test_a_dithering_weight_freezes_at_its_rounded_mean(tmp_path, moves, cursor, side):
    # The cursor dithers about 16.5 or 15.5 and taps 0 and 4 about -0.5 or +0.5: every half
    # goes away from zero, and the last sample held is the other code.
    held, frozen, level, lost = frozen_state(tmp_path, moves, 32)
    assert frozen == [side, 0, cursor, 0, side]
    assert frozen == freeze_reference(moves, 32)[0]
    assert held[2] == 16 and held[0] == 0
    assert (level, lost) == (20, 0)


@pytest.mark.parametrize("moves, averaged", [("uuhd" * 10, 32), ("dddh" * 4 + "uhdd" * 8, 32),
                                             ("u" * 9 + "hd" * 3, 5), ("d" * 14 + "udd", 3)])
def test_frozen_weights_follow_the_mean_of_the_block_ends(tmp_path, moves, averaged):
    # fractions that are not halves, and states shorter than the window
    _, frozen, level, lost = frozen_state(tmp_path, moves, averaged)
    expected, _, expected_lost = freeze_reference(moves, averaged)
    assert frozen == expected
    assert (level, lost) == (20, int(expected_lost))


def test_no_block_end_in_the_window_keeps_the_weights(tmp_path):
    held, frozen, _, lost = frozen_state(tmp_path, "uuu", 0)
    assert frozen == held == [-3, 0, 19, 0, -3]
    assert lost == 0


# The level used is round(DLEV x 21 / mean cursor), clamped to 8 .. limit, and every weight
# is scaled by level / DLEV.
@pytest.mark.parametrize("moves, dlev, limit, level", [
    ("h" * 32, 20, 127, 26),                 # cursor at its start of 16 codes
    ("u" * 5 + "h" * 32, 20, 127, 20),       # cursor at the target
    ("u" * 8 + "h" * 32, 20, 127, 18),       # above it, 17.5 rounded away from zero
    ("dddd" + "h" * 32, 20, 127, 35),        # below it, at 12
    ("d" * 13 + "h" * 32, 20, 90, 90),       # level at the limit, w0 and w4 at +31
    ("u" * 15 + "h" * 32, 12, 127, 8),       # level at its floor
    ("ud" * 20, 20, 127, 25),                # unrounded mean 16.5
])
def test_level_from_the_cursor_scales_every_weight(tmp_path, moves, dlev, limit, level):
    _, frozen, found_level, lost = frozen_state(tmp_path, moves, 32, dlev=dlev, limit=limit,
                                                rescale=True)
    expected, expected_level, _ = freeze_reference(moves, 32, dlev, limit, rescale=True)
    assert expected_level == level
    assert (found_level, lost) == (level, 0)
    assert frozen == expected
    assert abs(frozen[2] - CURSOR_TARGET) <= 2 or level in (8, limit)


@pytest.mark.parametrize("moves", ["d" * 16 + "h" * 32, "d" * 20 + "h" * 32, "d" * 16 + "du" * 16])
def test_a_cursor_at_zero_or_below_is_lost_and_not_divided(tmp_path, moves):
    # zero, negative, and a mean of -0.5, which rounds away from zero
    _, frozen, level, lost = frozen_state(tmp_path, moves, 32, rescale=True)
    expected, _, expected_lost = freeze_reference(moves, 32, rescale=True)
    assert expected_lost and lost == 1
    assert level == 20
    assert frozen == expected


def test_a_cursor_mean_of_one_half_is_kept(tmp_path):
    moves = "d" * 15 + "du" * 16
    _, frozen, level, lost = frozen_state(tmp_path, moves, 32, rescale=True, limit=100)
    assert lost == 0 and level == 100
    assert frozen == freeze_reference(moves, 32, limit=100, rescale=True)[0]


# GEARBOX

@pytest.mark.parametrize("phase", [0, 1])
def test_gearbox_keeps_bit_order_and_error_pairing(tmp_path, phase):
    text = simulate(tmp_path, "tb_gearbox", ["rx_gearbox"], ["+count=40", f"+phase={phase}"])
    words = printed_words(text)
    assert len(words) == 40
    data = np.array([bits for bits, _ in words]).reshape(-1)
    errors = np.array([bits for _, bits in words]).reshape(-1)

    # The data must be one unbroken run of the sent PRBS7, bit 0 first
    sent = prbs7(127 + data.size)
    starts = [start for start in range(127) if np.array_equal(sent[start:start + data.size], data)]
    assert len(starts) == 1

    # Error k of a word goes with data bit 2k, so the error stream is also unbroken
    sent_errors = prbs7(127 + errors.size, state=0x15)
    assert any(np.array_equal(sent_errors[start:start + errors.size], errors) for start in range(127))


def test_gearbox_phase_moves_the_word_boundary(tmp_path):
    boundaries = []
    for phase in [0, 1]:
        text = simulate(tmp_path / str(phase), "tb_gearbox", ["rx_gearbox"], ["+count=8", f"+phase={phase}"])
        data = np.array([bits for bits, _ in printed_words(text)]).reshape(-1)
        sent = prbs7(127 + data.size)
        boundaries.append(next(start for start in range(127)
                               if np.array_equal(sent[start:start + data.size], data)) % 16)
    assert (boundaries[1] - boundaries[0]) % 16 == 8


# FAILURES OF THE HARNESS

def test_missing_figure_is_an_error():
    with pytest.raises(rtl.LogicError):
        rtl.figures("code = 3\n", ["code", "fail"])


def test_unknown_figure_is_an_error():
    with pytest.raises(rtl.LogicError):
        rtl.figures("code = x\n", ["code"])


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(rtl.LogicError):
        rtl.icarus("tb_none", block_sources(rtl.RTL, "rx_lms") + [tmp_path / "tb_none.sv"], tmp_path)
