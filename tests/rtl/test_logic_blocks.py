import math
import shutil
import subprocess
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
    text = simulate(tmp_path, "tb_lms", ["rx_lms"], plusargs, folder=folder)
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
