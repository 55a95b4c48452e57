import numpy as np
import pytest

from loctapline.benches import delay_cell
from loctapline.model import measure as blocks

SOURCE = np.arange(-0.3, 0.3001, 0.01)


def cubic(x, c=2.0):
    return x - c * x ** 3


def test_fundamental_of_a_sine_and_its_harmonics():
    phase = 2 * np.pi * np.arange(256) / 256
    assert delay_cell.fundamental(0.3 * np.sin(phase) + 0.1 * np.sin(3 * phase) + 0.05) \
        == pytest.approx(0.3)


def test_compression_of_a_cubic_matches_its_describing_function():
    # gain of A sin through x - c x^3 is 1 - 0.75 c A^2
    fine = np.linspace(-0.3, 0.3, 6001)
    expected = (1 - (1 - 0.75 * 2 * 0.15 ** 2) / (1 - 0.75 * 2 * 0.015 ** 2)) * 100
    assert delay_cell.compression_pct(fine, fine, cubic(fine)) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(3.34, abs=0.01)


def test_compression_is_referred_to_the_cell_pins():
    # a source impedance that halves the input halves the swing at the pins, not the compression
    pins = 0.5 * SOURCE
    linear = delay_cell.compression_pct(SOURCE, pins, 1.7 * pins)
    assert linear == pytest.approx(0.0, abs=1e-9)
    squeezed = delay_cell.compression_pct(SOURCE, SOURCE, np.tanh(SOURCE / 0.3) * 0.3)
    expanding = delay_cell.compression_pct(SOURCE, SOURCE, SOURCE + 2 * SOURCE ** 3)
    assert squeezed > 5 and expanding < -2


@pytest.mark.parametrize("damage", ["short sweep", "nan", "length", "falling", "swings"])
def test_compression_rejects_bad_input(damage):
    source, pins, out = SOURCE.copy(), SOURCE.copy(), cubic(SOURCE)
    small, large = delay_cell.SMALL_VPPD, delay_cell.LARGE_VPPD
    if damage == "short sweep":
        source, pins, out = source[20:-20], pins[20:-20], out[20:-20]
    elif damage == "nan":
        out[3] = np.nan
    elif damage == "length":
        out = out[:-1]
    elif damage == "falling":
        source = source[::-1]
    else:
        small, large = large, small
    with pytest.raises(ValueError):
        delay_cell.compression_pct(source, pins, out, small, large)


def write_run(folder, delay=50e-12, gain=1.02, current=-3.6e-3):
    freq = np.logspace(7, np.log10(4e10), 167)
    response = gain * np.exp(-2j * np.pi * freq * delay)
    np.savetxt(folder / "ac.txt", np.column_stack([freq, response.real, response.imag]))
    np.savetxt(folder / "dc.txt", np.column_stack([SOURCE, SOURCE, cubic(SOURCE)]))
    return f"Doing analysis\ndut_current = {current:.6e}\ngain_low = 1.0\n"


def test_figures_of_a_pure_delay(tmp_path):
    log = write_run(tmp_path, current=3.6e-3)
    found = delay_cell.figures(tmp_path, log)
    assert found["delay_ps"] == pytest.approx(50.0, rel=1e-6)
    assert found["ripple_ps"] == pytest.approx(0.0, abs=1e-6)
    assert found["dc_gain_db"] == pytest.approx(20 * np.log10(1.02))
    assert found["current_ma"] == pytest.approx(3.6)
    assert found["compression_pct"] > 0


@pytest.mark.parametrize("damage", ["no ac", "no dc", "no current", "bad current"])
def test_figures_of_a_broken_run_fail(tmp_path, damage):
    log = write_run(tmp_path)
    if damage == "no ac":
        (tmp_path / "ac.txt").unlink()
    elif damage == "no dc":
        (tmp_path / "dc.txt").write_text("")
    elif damage == "no current":
        log = log.replace("dut_current", "dut_currant")
    else:
        log = log.replace("-3.600000e-03", "nan")
    with pytest.raises((blocks.MeasureError, delay_cell.spice.SimulationError, ValueError)):
        delay_cell.figures(tmp_path, log)


def test_unknown_corner_fails(capsys):
    assert delay_cell.main(["--corner", "nowhere"]) == 1
    assert capsys.readouterr().err.startswith("Error:")


CELL = {"delay_ps": 50.1, "ripple_ps": 1.4, "dc_gain_db": -0.2, "current_ma": 3.6, "compression_pct": 4.0}


def run_main(monkeypatch, capsys, fringe):
    monkeypatch.setattr(delay_cell.blocks, "recorded_codes", lambda name: (15, 4))
    monkeypatch.setattr(delay_cell, "measure", lambda corner, dcode, gcode, folder: dict(CELL))
    monkeypatch.setattr(delay_cell, "fringe_figures", fringe)
    status = delay_cell.main(["--corner", "tt"])
    return status, capsys.readouterr()


def test_a_fringe_gain_miss_keeps_the_cell_figures_and_prints_no_fringe_figure(monkeypatch, capsys):
    from loctapline.benches.code_sweep import GainWindowError

    def missed(corner, folder):
        raise GainWindowError("no gcode within 1.0 dB of -0.05 dB (gains -1.06, -1.47)")

    status, out = run_main(monkeypatch, capsys, missed)
    assert status == 0
    assert "delay_ps = 50.1" in out.out and "ripple_ps = 1.4" in out.out
    assert "fringe" not in out.out
    assert "the fringe sweep has no gcode within 1.0 dB" in out.err
    assert "error" not in (out.out + out.err).lower()


def test_a_fringe_simulation_failure_fails_the_bench(monkeypatch, capsys):
    def crashed(corner, folder):
        raise delay_cell.spice.SimulationError("timestep too small")

    status, out = run_main(monkeypatch, capsys, crashed)
    assert status == 1
    assert out.out == ""


def test_fringe_figures_are_printed_beside_the_cell_figures(monkeypatch, capsys):
    status, out = run_main(monkeypatch, capsys, lambda corner, folder: {
        "fringe_code": 9, "fringe_gcode": 2, "fringe_delay_ps": 49.5, "fringe_ripple_ps": 3.2})
    assert status == 0
    assert "fringe_code = 9" in out.out and "fringe_ripple_ps = 3.2" in out.out
