import numpy as np
import pytest

from loctapline import trim_sequence

NOISE = 1e-3
STRIM_STEP = 2.4e-3
SLICER_STEP = 1.9e-3
DLEV = 20


def linear_tables(rest, shift, zero):
    """A summing node of 2.4 mV a code that rests at rest, moved by shift with the weights, and
    slicers of 1.9 mV a code whose thresholds at code 21 are zero."""
    codes = np.arange(64)
    untrained = rest + (codes - 32) * STRIM_STEP
    thresholds = [[level + (code - 21) * SLICER_STEP for code in range(43)] for level in zero]
    return trim_sequence.tables([untrained, untrained + shift], zero, thresholds, NOISE)


def run(harness, folder, rest, shift, zero, dlev=DLEV, level=None):
    return trim_sequence.run(harness, folder, linear_tables(rest, shift, zero), dlev, level=level)


def own_trims(sequence, state):
    return [search.code for search in sequence.searches
            if search.state == state and not search.summing]


def nulls(sequence, state):
    return [search.code for search in sequence.searches
            if search.state == state and search.summing]


# KNOWN ANSWERS
# A null stops at the first strim whose level is above the slicer's threshold at code 21, and
# the summing node takes the midpoint of the three nulls, rounded down. A slicer stops at its
# first code whose threshold reaches the slicer input. No level here comes within 0.1 mV of a
# threshold.

def test_offsets_above_zero(trim_harness, tmp_path):
    found = run(trim_harness, tmp_path, 10e-3, 30e-3, [1e-3, -4e-3, 6e-3])
    assert nulls(found, "TRIM_SUM") == [29, 27, 31]
    assert found.first_strim == 29
    assert own_trims(found, "TRIM_EVEN") + own_trims(found, "TRIM_ODD") == [22, 25]
    assert own_trims(found, "TRIM_ERROR") == [20]
    assert found.entered("ADAPT") == 29
    for state in ("RETRIM", "RETRIM2", "RETRIM3"):
        assert nulls(found, state) == [16, 14, 18]
        assert own_trims(found, state) == [22, 24, 19]
    assert found.state == "DATA" and found.cause == 0
    assert found.codes == (16, 22, 24, 19 + DLEV)
    assert [search.state for search in found.searches] == (
        ["TRIM_SUM"] * 3 + ["TRIM_EVEN", "TRIM_ODD", "TRIM_ERROR"] + ["RETRIM"] * 6
        + ["RETRIM2"] * 6 + ["RETRIM3"] * 6)
    assert [entry[0] for entry in found.entries][-6:] == [
        "ADAPT", "RETRIM", "ADAPT2", "RETRIM2", "ADAPT3", "RETRIM3"]


def test_offsets_below_zero(trim_harness, tmp_path):
    found = run(trim_harness, tmp_path, -10e-3, -30e-3, [-1e-3, 4e-3, -6e-3])
    assert nulls(found, "TRIM_SUM") == [36, 38, 34]
    assert found.first_strim == 36
    assert own_trims(found, "TRIM_EVEN") + own_trims(found, "TRIM_ODD") == [22, 19]
    assert own_trims(found, "TRIM_ERROR") == [24]
    assert nulls(found, "RETRIM3") == [49, 51, 47]
    assert own_trims(found, "RETRIM3") == [22, 20, 25]
    assert found.codes == (49, 22, 20, 25 + DLEV)


def test_the_level_set_after_adapt2_moves_the_last_two_error_targets(trim_harness, tmp_path):
    found = run(trim_harness, tmp_path, 10e-3, 30e-3, [1e-3, -4e-3, 6e-3], level=33)
    rtrim = {entry[0]: entry[4] for entry in found.entries}
    assert rtrim["ADAPT"] == 20 + DLEV
    assert rtrim["ADAPT2"] == 19 + DLEV
    assert rtrim["ADAPT3"] == 19 + 33
    assert found.codes == (16, 22, 24, 19 + 33)


def test_the_weighed_codes_are_those_of_the_binary_search(trim_harness, tmp_path):
    found = run(trim_harness, tmp_path, 10e-3, 30e-3, [1e-3, -4e-3, 6e-3])
    even = found.searches[0]
    assert (even.slicer, even.summing) == (0, True)
    assert [code for code, _ in even.weighed] == [31, 15, 23, 27, 29, 28, 29]
    # votes for a higher strim: all below the null, few from it up
    assert [votes for _, votes in even.weighed][:4] == [0, 64, 64, 64]
    error = found.final(2)
    assert (error.state, error.slicer, error.summing) == ("RETRIM3", 2, False)
    assert [code for code, _ in error.weighed] == [21, 10, 16, 19, 18, 19]


# FAILURES

def test_a_slicer_beyond_its_range_fails_in_trim_even(trim_harness, tmp_path):
    # the midpoint leaves the even slicer 45 mV above its threshold, past its 40 mV
    found = run(trim_harness, tmp_path, 10e-3, 30e-3, [-45e-3, 0.0, 45e-3])
    assert nulls(found, "TRIM_SUM") == [10, 28, 47]
    assert (found.state, found.fail_state, found.cause) == ("FAIL", "TRIM_EVEN", 2)
    assert found.searches[-1].fail and found.searches[-1].code == 42
    assert found.final(1) is None
    assert found.entered("RETRIM") is None


def test_a_shift_past_both_ranges_fails_in_retrim(trim_harness, tmp_path):
    found = run(trim_harness, tmp_path, 10e-3, 200e-3, [1e-3, -4e-3, 6e-3])
    assert nulls(found, "RETRIM") == [0, 0, 0]
    assert all(search.fail for search in found.searches if search.state == "RETRIM"
               and search.summing)
    assert (found.state, found.fail_state, found.cause) == ("FAIL", "RETRIM", 2)
    assert found.codes[:2] == (0, 42)


def test_a_summing_null_past_its_range_fails_in_trim_sum(trim_harness, tmp_path):
    found = run(trim_harness, tmp_path, 10e-3, 0.0, [-90e-3, 0.0, 0.0])
    assert (found.state, found.fail_state, found.cause) == ("FAIL", "TRIM_SUM", 1)
    assert found.first_strim is None


def test_an_error_target_past_127_fails(trim_harness, tmp_path):
    found = run(trim_harness, tmp_path, 10e-3, 30e-3, [1e-3, -4e-3, 6e-3], dlev=110)
    assert (found.state, found.fail_state, found.cause) == ("FAIL", "TRIM_ERROR", 5)


# DAMAGED TABLES

def table_lines():
    return trim_sequence.table_text(linear_tables(10e-3, 30e-3, [1e-3, -4e-3, 6e-3])).splitlines()


@pytest.mark.parametrize("damage", ["letter", "short line", "trailing field", "missing entry",
                                    "repeated entry", "count above 64", "summing at code 20"])
def test_a_damaged_table_fails(trim_harness, tmp_path, damage):
    lines = table_lines()
    if damage == "letter":
        lines[100] = lines[100][:-1] + "x"
    elif damage == "short line":
        lines[100] = " ".join(lines[100].split()[:5])
    elif damage == "trailing field":
        lines[100] += " 7"
    elif damage == "missing entry":
        del lines[100]
    elif damage == "repeated entry":
        lines[101] = lines[100]
    elif damage == "count above 64":
        lines[100] = " ".join(lines[100].split()[:5] + ["65"])
    else:
        lines[0] = "0 0 0 0 20 64"
    path = tmp_path / "damaged.tables"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trim_sequence.SequenceError):
        trim_sequence.run_file(trim_harness, tmp_path, path, DLEV)


def test_a_missing_table_fails(trim_harness, tmp_path):
    with pytest.raises(trim_sequence.SequenceError):
        trim_sequence.run_file(trim_harness, tmp_path, tmp_path / "none.tables", DLEV)


def test_tables_refuse_a_level_that_is_not_finite():
    levels = np.zeros((2, 64))
    levels[1, 5] = np.nan
    with pytest.raises(trim_sequence.SequenceError):
        trim_sequence.tables(levels, [0.0] * 3, np.zeros((3, 43)), NOISE)
    with pytest.raises(trim_sequence.SequenceError):
        trim_sequence.tables(np.zeros((2, 63)), [0.0] * 3, np.zeros((3, 43)), NOISE)


# DAMAGED OUTPUT

@pytest.fixture(scope="module")
def good_output(trim_harness, tmp_path_factory):
    folder = tmp_path_factory.mktemp("output")
    trim_sequence.run(trim_harness, folder, linear_tables(10e-3, 30e-3, [1e-3, -4e-3, 6e-3]),
                      DLEV)
    return (folder / "sequence.log").read_text()


def test_the_harness_log_reads_back(good_output):
    found = trim_sequence.read(good_output)
    assert found.state == "DATA"
    assert len(found.searches) == 24


def damaged(text, damage):
    lines = text.splitlines()
    searches = [index for index, line in enumerate(lines) if line.startswith("search ")]
    result = next(index for index, line in enumerate(lines) if line.startswith("result "))
    if damage == "empty":
        return ""
    if damage == "no end":
        return "\n".join(line for line in lines if line != "end")
    if damage == "no result":
        return "\n".join(line for index, line in enumerate(lines) if index != result)
    if damage == "two results":
        lines.insert(result, lines[result])
    elif damage == "garbled search":
        lines[searches[3]] = lines[searches[3]].replace(" TRIM_EVEN 0 0 ", " TRIM_EVEN 0 x ")
    elif damage == "searches out of order":
        lines[searches[3]], lines[searches[4]] = lines[searches[4]], lines[searches[3]]
    elif damage == "a step left out":
        lines[searches[3]] = lines[searches[3]].rsplit(" ", 1)[0]
    elif damage == "code out of range":
        fields = lines[searches[3]].split()
        fields[5] = "50"
        lines[searches[3]] = " ".join(fields)
    elif damage == "ended elsewhere":
        lines[result] = lines[result].replace("result DATA", "result ADAPT")
    elif damage == "fail without a cause":
        lines[result] = lines[result].replace("result DATA", "result FAIL")
    elif damage == "output after the end":
        lines.append(lines[searches[0]])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("damage", ["empty", "no end", "no result", "two results",
                                    "garbled search", "searches out of order", "a step left out",
                                    "code out of range", "ended elsewhere",
                                    "fail without a cause", "output after the end"])
def test_damaged_harness_output_fails(good_output, damage):
    with pytest.raises(trim_sequence.SequenceError):
        trim_sequence.read(damaged(good_output, damage))
