import math
from pathlib import Path

import numpy as np
import pytest

from loctapline import rtl, spice, trim_logic, trim_sequence
from loctapline.benches import slicer_trim

HERE = Path(__file__).resolve().parent
NOISE = 1e-3


# SEARCH AGAINST THE LOGIC

def rtl_search(tmp_path, asked, low, high):
    table = tmp_path / "asked.hex"
    table.write_text("".join(f"{count:02x}\n" for count in asked))
    text = rtl.icarus("tb_trim_votes", [rtl.RTL / "rx_pkg.sv", rtl.RTL / "rx_trim_search.sv",
                                        HERE / "rtl" / "tb_trim_votes.sv"],
                      tmp_path, [f"+table={table}", f"+low={low}", f"+high={high}"])
    figures = rtl.figures(text, ["code", "fail", "finished"])
    assert figures["finished"] == 1
    return figures["code"], bool(figures["fail"])


def threshold_at(null, below=64, above=0):
    """Votes for a higher code below null and none from null up."""
    return [below if code < null else above for code in range(128)]


def offset_votes(offset, step, zero):
    """Expected votes of a slicer whose offset the code's step cancels at zero + offset / step."""
    return [trim_logic.expected_votes(offset - (code - zero) * step, NOISE) for code in range(128)]


def with_count(pattern, code, count):
    out = list(pattern)
    out[code] = count
    return out


CASES = {
    "slicer above zero": (0, 42, threshold_at(30)),
    "slicer below zero": (0, 42, threshold_at(5)),
    "slicer null at 1": (0, 42, threshold_at(1)),
    "slicer beyond the bottom": (0, 42, threshold_at(0)),
    "slicer beyond the top": (0, 42, threshold_at(43)),
    "slicer balanced at a code": (0, 42, with_count(threshold_at(20), 20, 32)),
    "slicer just over half at a code": (0, 42, with_count(threshold_at(20), 20, 33)),
    "slicer at the top, balanced": (0, 42, with_count(threshold_at(43), 42, 48)),
    "slicer at the top, unbalanced": (0, 42, with_count(threshold_at(43), 42, 49)),
    "slicer at the bottom, balanced": (0, 42, with_count(threshold_at(0), 0, 16)),
    "slicer at the bottom, unbalanced": (0, 42, with_count(threshold_at(0), 0, 15)),
    "slicer with noise, positive": (0, 42, offset_votes(12.3e-3, 1.9e-3, 21)),
    "slicer with noise, negative": (0, 42, offset_votes(-20.6e-3, 1.9e-3, 21)),
    "slicer with noise, beyond": (0, 42, offset_votes(41.5e-3, 1.9e-3, 21)),
    "summing node": (0, 63, threshold_at(47)),
    "summing node beyond the bottom": (0, 63, threshold_at(0)),
    "summing node beyond the top": (0, 63, threshold_at(64)),
    "summing node with noise": (0, 63, offset_votes(-31.7e-3, -2.3e-3, 32)[::1]),
    "not monotonic": (0, 42, list(np.random.default_rng(7).integers(0, 65, 128))),
}


@pytest.mark.parametrize("name", list(CASES))
def test_search_mirror_follows_the_logic(tmp_path, name):
    low, high, asked = CASES[name]
    asked = [int(count) for count in asked]
    mirror = trim_logic.search(low, high, lambda code: asked[code])
    assert rtl_search(tmp_path, asked, low, high) == (mirror.code, mirror.fail)


def test_search_known_answers():
    assert trim_logic.search(0, 42, lambda code: threshold_at(30)[code])[2:4] == (30, False)
    assert trim_logic.search(0, 42, lambda code: threshold_at(0)[code])[2:4] == (0, True)
    assert trim_logic.search(0, 42, lambda code: threshold_at(43)[code])[2:4] == (42, True)
    top = with_count(threshold_at(43), 42, 48)
    assert trim_logic.search(0, 42, lambda code: top[code])[2:4] == (42, False)


def test_search_weighs_seven_codes_at_most():
    found = trim_logic.search(0, 63, lambda code: threshold_at(47)[code])
    assert found.weighed == (31, 47, 39, 43, 45, 46, 47)


@pytest.mark.parametrize("votes", [65, -1, 32.0, True])
def test_search_refuses_a_vote_count_out_of_range(votes):
    with pytest.raises(ValueError):
        trim_logic.search(0, 42, lambda code: votes)


def test_expected_votes():
    assert trim_logic.expected_votes(0.0, NOISE) == 32
    assert trim_logic.expected_votes(NOISE, NOISE) == 54
    assert trim_logic.expected_votes(-NOISE, NOISE) == 10
    assert trim_logic.expected_votes(5 * NOISE, NOISE) == 64
    with pytest.raises(ValueError):
        trim_logic.expected_votes(0.0, 0.0)


# SUMMING-NODE NULL

def nulls_of(nulls):
    return lambda slicer, strim: 64 if strim < nulls[slicer] else 0


def test_summing_node_takes_the_midpoint_rounded_down():
    strim, nulls, _, fails = trim_logic.sum_trim(nulls_of((10, 13, 20)))
    assert nulls == (10, 13, 20)
    assert strim == 15
    assert fails == []
    assert trim_logic.sum_trim(nulls_of((12, 11, 12)))[0] == 11
    assert trim_logic.sum_trim(nulls_of((40, 3, 20)))[0] == 21


# DECK OUTPUTS

def test_thresholds_are_read_from_the_log():
    log = "noise\nREPLICA 1 0.001 -0.0042 0.0011\nREPLICA 2 0.001 0.0035 -2.5e-3\nother 1 2 3 4\n"
    found = slicer_trim.read_thresholds(log, 2)
    assert found[0] == slicer_trim.Threshold(0.001, -0.0042, 0.0011)
    assert found[1].level == pytest.approx(0.0035)


@pytest.mark.parametrize("log", [
    "REPLICA 1 0.001 -0.0042 0.0011\n",
    "REPLICA 1 0.001 -0.0042 0.0011\nREPLICA 2 0.001 nan 0.0\n",
    "REPLICA 1 0.001 -0.0042 0.0011\nREPLICA 2 0.001 0.0035\n",
    "REPLICA 1 0.001 -0.0042 0.0011\nREPLICA 2 0.001 x 0.0\n",
    "REPLICA 1 0.001 -0.0042 0.0011\nREPLICA 3 0.001 0.0 0.0\n",
])
def test_missing_or_garbled_thresholds_fail(log):
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.read_thresholds(log, 2)


def write_probes(folder, admittance, bus_share=0.2):
    """The two AC runs of trim_rest.sp for taps of the given admittance: each moves one side's
    outputs by one against the bus, which follows by bus_share of it."""
    for side, moved in (("p", np.array([1.0, 0.0])), ("n", np.array([0.0, 1.0]))):
        taps = moved * (1 + bus_share) + bus_share * moved[::-1] * 0.5j
        draw = admittance @ taps
        values = [-draw[0], -draw[1], taps[0], taps[1]]
        row = [slicer_trim.PROBE_HZ] + [part for value in values
                                        for part in (value.real, value.imag)]
        (folder / f"probe_{side}.txt").write_text(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_rest(path, conductance, impedance, level=-0.02, capacitance=None):
    """Four steps of trim_rest.sp for taps of the given conductance and output impedance."""
    capacitance = np.eye(2) * 14e-15 if capacitance is None else capacitance
    write_probes(path.parent, conductance + 2j * np.pi * slicer_trim.PROBE_HZ * capacitance)
    draw0, taps0, bus = np.array([1.4e-3, 1.41e-3]), np.array([0.44, 0.43]), np.array([0.44, 0.43])
    rows = []
    for step in range(4):
        taps = taps0.copy()
        moved_bus = bus + np.array([0.2e-3, -0.1e-3]) * (step in (1, 2))
        if step == 1:
            taps = moved_bus + [slicer_trim.SENSE_STEP, 0]
        elif step == 2:
            taps = moved_bus + [0, slicer_trim.SENSE_STEP]
        else:
            moved_bus = bus
        draw = draw0 + conductance @ (taps - taps0)
        out = level + (impedance * slicer_trim.TEST_CURRENT if step == 3 else 0)
        rows.append([step, out, 0.39, *moved_bus, *taps, *(-draw), 0.43])
    path.write_text("\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_rest_gives_the_taps_conductance_and_the_impedance(tmp_path):
    conductance = np.array([[3.1e-4, -1.6e-4], [-1.5e-4, 3.0e-4]])
    write_rest(tmp_path / "rest.txt", conductance, 590.0)
    rest = slicer_trim.read_rest(tmp_path / "rest.txt")
    assert rest.conductance == pytest.approx(conductance, rel=1e-6)
    assert rest.impedance == pytest.approx(590.0, rel=1e-6)
    assert rest.level == pytest.approx(-0.02)
    assert rest.draw == pytest.approx([1.4e-3, 1.41e-3])


def test_taps_capacitance_is_read_from_both_probes(tmp_path):
    capacitance = np.array([[13.7e-15, 1.3e-15], [1.35e-15, 13.6e-15]])
    write_rest(tmp_path / "rest.txt", np.eye(2) * 3e-4, 590.0, capacitance=capacitance)
    found = slicer_trim.read_capacitance(tmp_path)
    assert found == pytest.approx(capacitance, rel=1e-6)
    assert abs(found[0, 1] - found[1, 0]) > 1e-17


def test_missing_probe_or_negative_capacitance_fails(tmp_path):
    write_rest(tmp_path / "rest.txt", np.eye(2) * 3e-4, 590.0, capacitance=-np.eye(2) * 1e-14)
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.read_capacitance(tmp_path)
    write_rest(tmp_path / "rest.txt", np.eye(2) * 3e-4, 590.0)
    (tmp_path / "probe_n.txt").unlink()
    with pytest.raises((slicer_trim.TrimError, spice.SimulationError)):
        slicer_trim.read_rest(tmp_path / "rest.txt")


def test_rest_against_the_test_current_fails(tmp_path):
    write_rest(tmp_path / "rest.txt", np.eye(2) * 3e-4, -590.0)
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.read_rest(tmp_path / "rest.txt")


def test_missing_or_short_rest_fails(tmp_path):
    with pytest.raises(Exception):
        slicer_trim.read_rest(tmp_path / "rest.txt")
    write_rest(tmp_path / "rest.txt", np.eye(2) * 3e-4, 590.0)
    lines = (tmp_path / "rest.txt").read_text().splitlines()
    (tmp_path / "rest.txt").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.read_rest(tmp_path / "rest.txt")


def write_node(path, level_of, last=slicer_trim.STRIM_CODES - 1):
    steps = np.arange(0, last + 1e-9, slicer_trim.CODE_STEP)
    rows = []
    for step in steps:
        near = int(round(step))
        code = slicer_trim.GRAY[min(near, slicer_trim.STRIM_CODES - 1)]
        rows.append(f"{step:.9e} {step:.9e} {level_of(code):.9e}")
    path.write_text("\n".join(rows) + "\n")


def test_node_sweep_is_read_in_code_order(tmp_path):
    write_node(tmp_path / "node.txt", lambda code: 1e-3 * code - 0.03)
    levels = slicer_trim.read_node(tmp_path / "node.txt")
    assert levels == pytest.approx(1e-3 * np.arange(64) - 0.03)


def test_short_node_sweep_fails(tmp_path):
    write_node(tmp_path / "node.txt", lambda code: 1e-3 * code, last=62)
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.read_node(tmp_path / "node.txt")


RAW = """Title: t
Date: d
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	v(x)	voltage
	1	v(xsum.stack_p)	voltage
	2	i(vsupply)	current
Values:
 0	0.0
	0.61
	-1e-3
 1	1.0
	0.62
	-2e-3
"""


def test_raw_solution_keeps_the_nodes_of_one_point(tmp_path):
    (tmp_path / "a.raw").write_text(RAW)
    names, table = slicer_trim.read_raw(tmp_path / "a.raw")
    assert table.shape == (2, 3)
    assert slicer_trim.solution_at(names, table[1]) == {"x": 1.0, "xsum.stack_p": 0.62}


def test_raw_solutions_keep_every_point_in_order(tmp_path):
    (tmp_path / "a.raw").write_text(RAW)
    assert slicer_trim.raw_solutions(tmp_path / "a.raw") == [
        {"x": 0.0, "xsum.stack_p": 0.61}, {"x": 1.0, "xsum.stack_p": 0.62}]


@pytest.mark.parametrize("damage", ["nan in the first point", "nan in the last point", "no point"])
def test_raw_solutions_without_a_finite_point_fail(tmp_path, damage):
    if damage == "no point":
        text = RAW.replace("No. Points: 2", "No. Points: 0").split("Values:")[0] + "Values:\n"
    elif damage == "nan in the first point":
        text = RAW.replace("0.61", "nan")
    else:
        text = RAW.replace("0.62", "nan")
    (tmp_path / "a.raw").write_text(text)
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.raw_solutions(tmp_path / "a.raw")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "a.raw").write_text(RAW.replace("0.62", "?"))
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.read_raw(tmp_path / "a.raw")
    (tmp_path / "b.raw").write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.read_raw(tmp_path / "b.raw")
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.read_raw(tmp_path / "missing.raw")


# SHAPE AND TABLE

def test_shape_is_the_threshold_less_that_at_code_21():
    shape = slicer_trim.shape_from((0, 21, 42), [-0.0452, 0.0013, 0.0438])
    assert shape(21) == pytest.approx(0.0)
    assert shape(0) == pytest.approx(-0.0465)
    assert shape(42) == pytest.approx(0.0425)
    assert shape.step(21) == pytest.approx((0.0425 + 0.0465) / 42, rel=1e-9)


def test_falling_shape_fails():
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.shape_from((0, 21, 42), [0.04, 0.0, -0.04])


def test_table_scales_the_shape_through_a_measured_code():
    table = slicer_trim.Table(0.002, slicer_trim.Shape(np.array([0.0, 2e-3, 0.0])))
    assert table.level(31) == pytest.approx(0.022)
    table.measured[31] = 0.027
    assert table.level(31) == 0.027
    assert table.level(11) == pytest.approx(0.002 - 0.025)
    assert table.step(31) == pytest.approx(2.5e-3)


# WORST OVER THE SEEDS

REACHED_DATA = trim_sequence.Sequence((), (), "DATA", "RESET", 0, (32, 21, 21, 41))


def result(seed, offsets, margins=()):
    return slicer_trim.SeedResult(seed, REACHED_DATA, 0.0, tuple(offsets), (2e-3,) * 3, 0.0,
                                  list(margins), 0.39, 0.0, 0.0, [])


def test_worst_offset_is_the_largest_in_size_in_either_order():
    first, second = result(3, [1.0e-3, -2.5e-3, 0.5e-3]), result(8, [2.0e-3, 0.1e-3, -0.3e-3])
    assert slicer_trim.worst_offset([first, second]) == (3, 1, -2.5e-3)
    assert slicer_trim.worst_offset([second, first]) == (3, 1, -2.5e-3)
    swapped = result(3, [1.0e-3, 1.5e-3, 0.5e-3])
    assert slicer_trim.worst_offset([swapped, second]) == (8, 0, 2.0e-3)
    assert slicer_trim.worst_offset([second, swapped]) == (8, 0, 2.0e-3)


def test_worst_margin_is_the_least_in_volts_in_either_order():
    first = result(2, [0.0] * 3, [("RETRIM even", 12, 25e-3), ("TRIM_SUM odd", 9, 30e-3)])
    second = result(5, [0.0] * 3, [("RETRIM odd", 10, 21e-3)])
    assert slicer_trim.worst_margin([first, second]) == (5, "RETRIM odd", 10, 21e-3)
    assert slicer_trim.worst_margin([second, first]) == (5, "RETRIM odd", 10, 21e-3)


def test_nothing_to_pick_or_nan_fails():
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.worst_offset([])
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.worst_offset([result(1, [1e-3, math.nan, 0.0])])
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.worst_margin([result(1, [0.0] * 3, [("x", 1, math.nan)])])




# ROUNDS ON THE FRONT
# A front away from its model (curved, and moved by the weights) and slicers steeper than their
# shape: the rounds must end where the logic ends on the front's own levels and thresholds.

ZERO = [0.0, 5e-3, -6e-3]
MODELLED = (np.arange(64) - 32) * 2.4e-3
LINEAR_SHAPE = slicer_trim.Shape(np.array([0.0, 1.9e-3, 0.0]))


def true_level(code, on, shift):
    return (code - 32) * 2.4e-3 + 0.02e-3 * (code - 32) ** 2 / 32 + (shift if on else 0.0)


def true_threshold(slicer, code, zero=ZERO):
    return zero[slicer] + 1.96e-3 * (code - 21) + 0.004e-3 * (code - 21) ** 2


class Front:
    def __init__(self, shift, zero=ZERO):
        self.shift, self.zero = shift, zero
        self.states, self.checks = [], []

    def exact_states(self, wanted, _):
        self.states.extend(wanted)
        return [slicer_trim.State(true_level(code, on, self.shift), 0.4, np.zeros(2), np.zeros(2))
                for code, on in wanted]

    def thresholds(self, state, checks, _):
        self.checks.extend(checks)
        return [true_threshold(check.slicer, check.code, self.zero) for check in checks]


def sequence_runner(harness, folder, zero=ZERO):
    def sequence_of(levels, thresholds, index):
        found = trim_sequence.tables(levels, zero, thresholds, slicer_trim.blocks.SLICER_NOISE_V)
        return trim_sequence.run(harness, folder, found, 20, f"round{index}")
    return sequence_of


def on_the_front(harness, folder, shift, zero=ZERO):
    """The logic on the front's own levels and thresholds at every code."""
    levels = [[true_level(code, on, shift) for code in range(64)] for on in (False, True)]
    thresholds = [[true_threshold(slicer, code, zero) for code in range(43)] for slicer in range(3)]
    found = trim_sequence.tables(levels, zero, thresholds, slicer_trim.blocks.SLICER_NOISE_V)
    return trim_sequence.run(harness, folder, found, 20, "truth")


def rounds(harness, folder, shift, zero=ZERO, guess=0.0):
    front = Front(shift, zero)
    tables = [slicer_trim.Table(zero[slicer], LINEAR_SHAPE) for slicer in range(3)]
    found = slicer_trim.trim_rounds(1, MODELLED, zero, guess, tables,
                                    sequence_runner(harness, folder, zero), front.exact_states,
                                    front.thresholds)
    return found, front, tables


@pytest.mark.parametrize("shift", [21.3e-3, -33.0e-3, 0.2])
def test_rounds_end_where_the_logic_ends_on_the_front(trim_harness, tmp_path, shift):
    found, front, tables = rounds(trim_harness, tmp_path, shift)
    truth = on_the_front(trim_harness, tmp_path, shift)
    assert found.sequence.codes == truth.codes
    assert [search.code for search in found.sequence.searches] == [
        search.code for search in truth.searches]
    assert found.shift == pytest.approx(shift)
    assert (found.sequence.codes[0], True) in found.exact
    assert (found.sequence.first_strim, False) in found.exact
    assert found.sequence.codes[0] != found.sequence.first_strim
    if shift > 0.1:
        # past the summing node's range, and then past the even slicer's
        assert found.sequence.codes[:2] == (0, 42)
        assert (found.sequence.fail_state, found.sequence.cause) == ("RETRIM", 2)
        assert 42 in tables[0].measured
    else:
        assert found.sequence.state == "DATA"
        for slicer in range(3):
            assert found.sequence.final(slicer).code in tables[slicer].measured


def test_a_seed_that_reaches_data_gives_offsets_at_its_measured_codes(trim_harness, tmp_path):
    found, _, tables = rounds(trim_harness, tmp_path, 21.3e-3)
    result = slicer_trim.seed_result(4, found, MODELLED, tables, [])
    assert not result.failed
    level = true_level(found.sequence.codes[0], True, 21.3e-3)
    assert result.rest == pytest.approx(level)
    finals = [found.sequence.final(slicer).code for slicer in range(3)]
    assert result.offsets == pytest.approx(
        [level - true_threshold(slicer, code) for slicer, code in enumerate(finals)])
    assert all(-2.1e-3 < offset <= 0 for offset in result.offsets)


MARGINS = [("TRIM_SUM even", 10, 24e-3), ("RETRIM odd", 9, 17e-3)]


def failed_seed(harness, folder, zero, shift, seed):
    found, front, tables = rounds(harness, folder, shift, zero)
    return slicer_trim.seed_result(seed, found, MODELLED, tables, []), front


def test_a_seed_that_fails_in_trim_even_is_failed_and_kept_out(trim_harness, tmp_path):
    # the midpoint of the nulls leaves the even slicer about 45 mV above its threshold
    failed, front = failed_seed(trim_harness, tmp_path, [-45e-3, 0.0, 45e-3], 21.3e-3, 7)
    assert failed.failed and failed.offsets is None
    assert (failed.sequence.fail_state, failed.sequence.cause) == ("TRIM_EVEN", 2)
    # the failing end is simulated, not taken from the shape
    assert [(check.slicer, check.code, check.trained) for check in front.checks] == [(0, 42, False)]
    good = result(3, [1.0e-3, -2.5e-3, 0.5e-3], MARGINS)
    for results in ([good, failed], [failed, good]):
        found = slicer_trim.figures(results)
        assert found["failed_seeds"] == 1
        assert found["worst_seed"] == 3
        assert found["offset_mv"] == pytest.approx(2.5)
    line = slicer_trim.report([failed]).splitlines()[0]
    assert line.startswith("# seed 7: FAIL in TRIM_EVEN, cause 2 (even range)")
    assert "offsets" not in line


def test_a_seed_that_fails_in_retrim_is_failed_and_kept_out(trim_harness, tmp_path):
    # every RETRIM null stops at code 0 and the even slicer runs out of range above it
    failed, _ = failed_seed(trim_harness, tmp_path, ZERO, 0.2, 9)
    assert failed.failed and failed.offsets is None
    assert (failed.sequence.fail_state, failed.sequence.cause) == ("RETRIM", 2)
    good = result(2, [0.3e-3, -0.4e-3, 0.2e-3], MARGINS)
    for results in ([good, failed], [failed, good]):
        found = slicer_trim.figures(results)
        assert found["failed_seeds"] == 1
        assert found["offset_mv"] == pytest.approx(0.4)
    assert "FAIL in RETRIM, cause 2" in slicer_trim.report([failed])


def test_every_seed_failing_fails(trim_harness, tmp_path, monkeypatch, capsys):
    failed, _ = failed_seed(trim_harness, tmp_path, ZERO, 0.2, 9)
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.figures([failed, failed._replace(seed=10)])
    monkeypatch.setattr(slicer_trim, "measure", lambda *args: [failed, failed._replace(seed=10)])
    assert slicer_trim.main(["--corner", "tt", "--folder", str(tmp_path / "bench")]) == 1
    out, err = capsys.readouterr()
    assert "Error: slicer_trim:" in err
    assert "failed_seeds" not in out and "offset_mv" not in out


def test_a_garbled_harness_output_fails_the_bench(tmp_path, monkeypatch, capsys):
    def garbled(*args):
        return trim_sequence.read("search 0 TRIM_SUM 0 1 29 0 29 21 21 21 2 31:0\nend\n")
    monkeypatch.setattr(slicer_trim, "measure", garbled)
    assert slicer_trim.main(["--corner", "tt", "--folder", str(tmp_path / "bench")]) == 1
    assert "Error: slicer_trim:" in capsys.readouterr().err


# MUTED STATE

def test_retrims_hold_every_trained_weight_tap_0_included(monkeypatch):
    trained = [-7, 4, 15, 2, -11]
    monkeypatch.setattr(slicer_trim.weights, "weights", lambda corner: list(trained))
    corner = spice.corner_named("tt")
    assert slicer_trim.muted_weights(corner) == tuple(trained)
    codes = slicer_trim.muted_codes(corner)
    assert codes[True].taps == tuple(trained)
    assert codes[False] == slicer_trim.ZERO_CODES
    assert codes[False].taps == (0, 0, 0, 0, 0)
    assert codes[True].strim == codes[False].strim == slicer_trim.STRIM_ZERO


def instance(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1
    return lines[0]


def test_trim_front_shorts_the_input_with_gm0_on():
    front = slicer_trim.FRONT.read_text()
    assert instance(front, "xterm")[6] == "mute"
    assert instance(front, "xdcell1")[6] == "0"
    rest = (slicer_trim.BENCHES / "trim_rest.sp").read_text()
    assert instance(rest, "vmute") == ["vmute", "mute", "0", "{vdd}"]
    assert "mute" not in slicer_trim.code_sources({"mute": 0.0, "t0w5": 0.7})
