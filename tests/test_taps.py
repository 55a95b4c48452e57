import pytest

from loctapline import spice
from loctapline.benches.taps import TRIM_CODES, trim_figures

STEP_MV = 2.2
COMMON = 0.40


def rows_for(output_mv):
    return [[code, COMMON + output_mv(code) / 2e3, COMMON - output_mv(code) / 2e3]
            for code in TRIM_CODES]


def test_trim_linear():
    figures = trim_figures(rows_for(lambda code: (code - 31.5) * STEP_MV))
    assert figures["trim_low_mv"] == pytest.approx(-31.5 * STEP_MV)
    assert figures["trim_high_mv"] == pytest.approx(31.5 * STEP_MV)
    assert figures["trim_step_min_mv"] == pytest.approx(STEP_MV)
    assert figures["trim_step_max_mv"] == pytest.approx(STEP_MV)
    assert figures["trim_superposition_mv"] == pytest.approx(0, abs=1e-9)


def test_trim_heavy_msb():
    # A most significant bit 3 steps too strong shows up at the 31 to 32 transition
    def output(code):
        return (code + (3 if code & 32 else 0)) * STEP_MV

    figures = trim_figures(rows_for(output))
    assert figures["trim_step_max_mv"] == pytest.approx(4 * STEP_MV)
    assert figures["trim_step_min_mv"] == pytest.approx(STEP_MV)


def test_trim_missing_code():
    rows = rows_for(lambda code: code * STEP_MV)[:-1]
    with pytest.raises(spice.SimulationError):
        trim_figures(rows)
