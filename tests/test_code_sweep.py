import math

import pytest

from loctapline import spice
from loctapline.benches import code_sweep


def cell(delay_at_zero=30.0, step=1.5, gcode_step=-1.0, gains=None, ripples=None):
    """A made-up cell: delay rises with dcode and falls with gcode."""
    gains = gains or [1.0 - 0.4 * gcode for gcode in range(8)]
    ripples = ripples or [abs(gcode - 5) + 1.0 for gcode in range(8)]

    def evaluate(dcode, gcode):
        return {"delay_ps": delay_at_zero + step * dcode + gcode_step * (gcode - 4),
                "ripple_ps": ripples[gcode], "dc_gain_db": gains[gcode]}
    return evaluate


def test_bisection_takes_the_code_nearest_50_ps():
    search = code_sweep.Search(cell())
    # 30 + 1.5 d: 49.5 ps at 13, 51 ps at 14
    assert search.bisect(4) == 13
    search = code_sweep.Search(cell(delay_at_zero=31.0))
    # 49.0 ps at 12, 50.5 ps at 13
    assert search.bisect(4) == 13


def test_delay_falling_with_the_code_is_refused():
    falling = cell(delay_at_zero=80.0, step=-1.5)
    with pytest.raises(spice.SimulationError):
        code_sweep.Search(falling).bisect(4)


@pytest.mark.parametrize("delay_at_zero", [51.0, 2.0])
def test_target_out_of_reach_fails(delay_at_zero):
    with pytest.raises(spice.SimulationError):
        code_sweep.Search(cell(delay_at_zero=delay_at_zero)).bisect(4)


def test_every_gcode_gets_its_own_dcode():
    table = code_sweep.Search(cell(gcode_step=-3.0)).table()
    # gcode 0 is 12 ps slower and takes dcode 5, gcode 7 is 9 ps faster and takes dcode 19
    for dcode, figures in table.values():
        assert abs(figures["delay_ps"] - 50) <= 0.75
    assert table[0][0] == 5 and table[7][0] == 19


def test_gcode_least_ripple_within_the_gain_window():
    gains = [2.0, 1.5, 1.0, 0.6, 0.2, -0.2, -0.6, -1.0]
    ripples = [0.5, 1.0, 2.0, 3.0, 2.5, 1.5, 0.8, 0.4]
    table = code_sweep.Search(cell(gains=gains, ripples=ripples)).table()
    # gcode 7 has the least ripple but lies 1.2 dB below the reference
    assert code_sweep.pick_gcode(table, 0.2) == 6
    # in the other order the least ripple sits at the high-gain end, 1.6 dB above
    table = code_sweep.Search(cell(gains=gains, ripples=ripples[::-1])).table()
    assert code_sweep.pick_gcode(table, 0.4) == 6
    assert code_sweep.pick_gcode(table, 1.0) == 0


def test_no_gcode_within_the_window_fails():
    table = code_sweep.Search(cell()).table()
    with pytest.raises(ValueError):
        code_sweep.pick_gcode(table, 5.0)


@pytest.mark.parametrize("reference", [None, math.nan])
def test_missing_reference_fails(reference):
    table = code_sweep.Search(cell()).table()
    with pytest.raises(ValueError):
        code_sweep.pick_gcode(table, reference)


def test_tt_takes_its_own_nominal_gain_as_reference():
    gains = [1.5, 1.2, 0.9, 0.6, 0.3, 0.0, -0.3, -0.6]
    ripples = [0.1, 4.0, 3.0, 2.0, 1.5, 1.0, 0.9, 0.2]
    entry = code_sweep.sweep(code_sweep.Search(cell(gains=gains, ripples=ripples)))
    # gcode 0 is 1.2 dB above gcode 4, so gcode 7 wins
    assert entry["gcode"] == 7
    assert entry["dc_gain_db"] == -0.6


@pytest.mark.parametrize("figures", [
    {"delay_ps": 50.0, "ripple_ps": 1.0},
    {"delay_ps": math.nan, "ripple_ps": 1.0, "dc_gain_db": 0.0},
])
def test_missing_or_bad_figure_fails(figures):
    search = code_sweep.Search(lambda dcode, gcode: figures)
    with pytest.raises(spice.SimulationError):
        search.figures(3, 4)


@pytest.mark.parametrize("delay_at_zero, end", [(51.0, 0), (2.0, 31)])
def test_clamped_search_gives_the_end_nearest_an_unreachable_target(delay_at_zero, end):
    search = code_sweep.Search(cell(delay_at_zero=delay_at_zero))
    assert search.bisect(4, clamp=True) == end
    # no gcode moves the delay, so every one ends at the same end
    picked = code_sweep.sweep(code_sweep.Search(cell(delay_at_zero=delay_at_zero, gcode_step=0.0)), 1.0,
                              clamp=True)
    assert picked["dcode"] == end
    assert picked["delay_ps"] != pytest.approx(50.0, abs=0.75)
