from pathlib import Path

import numpy as np
import pytest
from conftest import ascii_raw

from loctapline import spice
from loctapline.benches import taps
from loctapline.model import measure as blocks

GM_STEP = 64.3e-6     # S a code
SWEEP = np.arange(-0.3, 0.3001, 0.01)


def log_text(gm=lambda code: code * GM_STEP, caps=(3.3e-15, 3.1e-15), path_gain=0.0021e3):
    lines = ["bus_v = 0.414", "output_cm_v = 0.398"]
    for code in taps.GM_CODES:
        lines.append(f"GM {code} {gm(code):.6e}")
        lines.append(f"CURRENT {code} {0.497e-3 + 1e-7 * abs(code):.6e}")
        lines.append(f"PATH {code} {path_gain * gm(code) / gm(31):.6e}")
    for code, cap in zip(taps.CAP_CODES, caps):
        lines.append(f"CAP {code} {cap:.6e}")
    return "\n".join(lines) + "\n"


def write_curves(folder, tap=lambda x: 2e-3 * (x - 2 * x ** 3), path=lambda x: 2.1 * x):
    np.savetxt(folder / "curve.txt", np.column_stack([SWEEP, tap(SWEEP)]))
    np.savetxt(folder / "path.txt", np.column_stack([SWEEP, path(SWEEP)]))


def test_compression_of_a_cubic():
    # span over +-0.15 of x - 2 x^3 against the slope at zero: 1 - (1 - 2 x 0.15^2)
    fine = np.linspace(-0.3, 0.3, 601)
    assert taps.compression_pct(fine, fine - 2 * fine ** 3) == pytest.approx(4.5, rel=1e-3)
    assert taps.compression_pct(fine, -3 * fine) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("damage", ["narrow", "nan", "flat", "falling"])
def test_compression_rejects_bad_curves(damage):
    x, y = SWEEP.copy(), SWEEP.copy()
    if damage == "narrow":
        x, y = x[20:-20], y[20:-20]
    elif damage == "nan":
        y[5] = np.nan
    elif damage == "flat":
        y = np.zeros_like(x)
    else:
        x = x[::-1]
    with pytest.raises(ValueError):
        taps.compression_pct(x, y)


def test_nonlinearity_against_the_full_scale_line():
    gm = {code: code * GM_STEP for code in taps.GM_CODES}
    assert taps.nonlinearity_pct(gm) == pytest.approx(0.0, abs=1e-12)
    gm[16] += 0.02 * 31 * GM_STEP
    assert taps.nonlinearity_pct(gm) == pytest.approx(2.0)
    gm[16] -= 0.04 * 31 * GM_STEP
    assert taps.nonlinearity_pct(gm) == pytest.approx(2.0)


def test_figures_of_a_linear_tap(tmp_path):
    write_curves(tmp_path)
    found = taps.figures(tmp_path, log_text())
    assert found["gm_full_scale_ms"] == pytest.approx(31 * GM_STEP * 1e3)
    assert found["gm_full_scale_negative_ms"] == pytest.approx(-31 * GM_STEP * 1e3)
    assert found["gm_zero_us"] == pytest.approx(0.0, abs=1e-6)
    assert found["tap_compression_pct"] == pytest.approx(4.5, rel=1e-2)
    assert found["path_compression_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["tap_current_ma"] == pytest.approx(0.497 + 1e-4 * np.mean(np.abs(taps.GM_CODES)), rel=1e-4)
    assert found["tap_current_spread_ua"] == pytest.approx(3.1, rel=1e-3)
    assert found["path_gain"] == pytest.approx(2.1) and found["path_gain_negative"] == pytest.approx(-2.1)
    assert found["polarity_ok"] == 1.0


@pytest.mark.parametrize("caps", [(3.3e-15, 3.1e-15), (3.1e-15, 3.3e-15)])
def test_largest_input_capacitance_in_either_order(tmp_path, caps):
    write_curves(tmp_path)
    found = taps.figures(tmp_path, log_text(caps=caps))
    assert found["tap_input_cap_ff"] == pytest.approx(3.3)
    assert found["tap_input_cap_zero_ff"] == pytest.approx(caps[1] * 1e15)


def test_a_reversed_tap_fails_its_polarity(tmp_path):
    write_curves(tmp_path)
    found = taps.figures(tmp_path, log_text(gm=lambda code: -code * GM_STEP))
    assert found["polarity_ok"] == 0.0


@pytest.mark.parametrize("damage", ["no GM row", "garbled row", "no curve", "no path"])
def test_a_broken_run_fails(tmp_path, damage):
    write_curves(tmp_path)
    log = log_text()
    if damage == "no GM row":
        log = log.replace("GM -31 ", "GMX -31 ")
    elif damage == "garbled row":
        log = log.replace("CAP 0 ", "CAP 0 x ")
    elif damage == "no curve":
        (tmp_path / "curve.txt").unlink()
    else:
        (tmp_path / "path.txt").write_text("")
    with pytest.raises((blocks.MeasureError, spice.SimulationError)):
        taps.figures(tmp_path, log)


def test_main_fails_without_its_log(tmp_path, capsys):
    write_curves(tmp_path)
    write_saturation(tmp_path, LOAD_WORST)
    assert taps.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error:")
    (tmp_path / "run.log").write_text(log_text())
    assert taps.main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "gm_full_scale_ms = 1.993" in out
    assert "saturation_margin_mv = 20\n" in out
    assert "saturation_devices = 15\n" in out and "saturation_off_devices = 5\n" in out
    last = out.splitlines()[-1]
    assert "xsum.nl1" in last and "error" not in last.lower()


def test_main_fails_on_cells_without_signal_path_names(tmp_path, capsys):
    write_curves(tmp_path)
    (tmp_path / "run.log").write_text(log_text())
    write_saturation(tmp_path, LOAD_WORST, cells=CELLS.replace("Nq1 ", "N5 ").replace("Nt1 ", "N6 "))
    assert taps.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("Error: taps: gilbert has no signal-path device")
    assert captured.out == ""


# SATURATION MARGIN

CELLS = """\
.subckt gilbert inp inn outp outn vbf vdd vss
Nq1 outp inp tail vss nmos_slvt l=20n nfin=4 nf=1
Nt1 tail vbf vss vss nmos_lvt l=20n nfin=4 nf=1
N1 outn vbf vdd vdd pmos_lvt l=20n nfin=1 nf=1
.ends gilbert
.subckt sumnode inp inn outp outn vbf vdd vss
NL1 inp vbf vdd vdd pmos_lvt l=20n
+ nfin=4 nf=1
Nb1 inn vbf vdd vdd pmos_lvt l=20n nfin=1 nf=1
R1 outp inp 1k
.ends sumnode
"""
RUN = """\
* taps
.include cells.spice
vsupply vdd 0 0.7
xdut inp inn busp busn vbf vdd 0 gilbert
xsum busp busn outp outn vbf vdd 0 sumnode
"""
TAIL = {"-31": 0.10, "0": 0.12, "31": 0.11, "all-31": 0.13, "all31": 0.125}   # V at xdut.tail, Nt1 margin = TAIL - 0.07


def show_block(title, devices):
    names = list(devices)
    rows = [f" {title}", "     device" + "".join(f"{name:>22}" for name in names)]
    for parameter in ["model", "vdssat", "ids"]:
        rows.append(f"{parameter:>11}" + "".join(f"{devices[name][parameter]:>22}" for name in names))
    return "\n".join(rows) + "\n\n"


def write_saturation(folder, load_vdssat, sink_current=-2e-9, cells=CELLS):
    """Operating points with a known answer: Nt1 worst at -31 unless the PMOS load is worse."""
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(RUN)
    for code in taps.SATURATION_STATES:
        nodes = {"busp": 0.45, "busn": 0.68, "vdd": 0.7, "vbf": 0.35, "inp": 0.4, "inn": 0.4,
                 "xdut.tail": TAIL[code], "outp": 0.39, "outn": 0.39}
        names = [f"v({name})" for name in nodes] + ["i(vsupply)"]
        last = [*nodes.values(), -1e-3]
        # the states with every tap at full scale end a sweep whose first point is far off
        rows = [[0.0] * len(last), last] if code.startswith("all") else [last]
        (folder / f"sat_nodes_{code}.txt").write_text(ascii_raw(names, rows))
        mos = {
            "n.xdut.nq1": {"model": "nmos_slvt", "vdssat": "0.1", "ids": "1e-4"},
            "n.xdut.nt1": {"model": "nmos_lvt", "vdssat": "0.07", "ids": "2e-4"},
            "n.xdut.n1": {"model": "pmos_lvt", "vdssat": "0.5", "ids": "-3e-5"},
            "n.xsum.nl1": {"model": "pmos_lvt", "vdssat": f"{load_vdssat[code]:g}", "ids": "-4e-4"},
            "n.xsum.nb1": {"model": "pmos_lvt", "vdssat": "0.1", "ids": f"{sink_current:g}"},
        }
        resistor = {"r.xsum.r1": {"model": "R", "vdssat": "?????????", "ids": "?????????"}}
        names = list(mos)
        text = show_block("Resistor: Simple linear resistor", resistor)
        text += show_block("bsimcmg_va: A simulator independent device loaded with OSDI",
                           {name: mos[name] for name in names[:3]})
        text += show_block("bsimcmg_va: A simulator independent device loaded with OSDI",
                           {name: mos[name] for name in names[3:]})
        (folder / f"sat_show_{code}.txt").write_text(text)


LOAD_WORST = {"-31": 0.20, "0": 0.23, "31": 0.21, "all-31": 0.19, "all31": 0.19}   # NL1 margins 50, 20, 40, 60, 60 mV
TAIL_WORST = {"-31": 0.20, "0": 0.21, "31": 0.205, "all-31": 0.2, "all31": 0.2}   # NL1 margins 50, 40, 45, 50, 50 mV; Nt1 30 mV at -31


@pytest.mark.parametrize("load, worst, code, margin_mv", [
    (LOAD_WORST, "xsum.nl1", "0", 20.0),
    (TAIL_WORST, "xdut.nt1", "-31", 30.0),
])
def test_least_margin_in_either_order(tmp_path, load, worst, code, margin_mv):
    write_saturation(tmp_path, load)
    found = taps.saturation(tmp_path)
    assert found.figures() == {"saturation_margin_mv": pytest.approx(margin_mv, abs=1e-6),
                               "saturation_devices": 15, "saturation_off_devices": 5}
    assert (found.worst.label, found.worst.code) == (worst, code)
    line = found.line()
    assert f"{worst} " in line and f"at {taps.SATURATION_STATES[code]}," in line
    assert not line.startswith("Error") and "error" not in line.lower()


def test_each_device_takes_its_own_sign(tmp_path):
    write_saturation(tmp_path, LOAD_WORST)
    found = {(device.label, device.code): device for device in taps.saturation(tmp_path).measured}
    assert found["xsum.nl1", "0"].vds == pytest.approx(0.25)          # vdd - busp, source above drain
    assert found["xdut.nq1", "31"].vds == pytest.approx(0.34)         # busp - xdut.tail
    assert found["xdut.nt1", "0"].vds == pytest.approx(0.12)          # xdut.tail - ground
    assert found["xdut.nt1", "0"].margin == pytest.approx(0.05)
    assert ("xdut.n1", "0") not in found


def test_an_off_segment_is_left_out_and_counted(tmp_path):
    write_saturation(tmp_path, TAIL_WORST, sink_current=-90e-9)
    found = taps.saturation(tmp_path)
    assert [device.label for device in found.off] == ["xsum.nb1"] * 5
    assert found.worst.label == "xdut.nt1"

    write_saturation(tmp_path, TAIL_WORST, sink_current=-110e-9)
    found = taps.saturation(tmp_path)
    assert found.figures()["saturation_off_devices"] == 0
    assert found.figures()["saturation_devices"] == 20
    assert found.worst.label == "xsum.nb1"
    assert found.worst.margin == pytest.approx(0.02 - 0.1)


@pytest.mark.parametrize("damage", [
    "no vdssat", "device not shown", "no node", "garbled node", "short show row",
    "no nodes file", "no show file", "no cells", "unknown model", "no sumnode instance",
    "sweep ends in nan",
])
def test_a_broken_saturation_input_fails(tmp_path, damage):
    write_saturation(tmp_path, LOAD_WORST)
    show, nodes = tmp_path / "sat_show_0.txt", tmp_path / "sat_nodes_31.txt"
    if damage == "no vdssat":
        show.write_text(show.read_text().replace("0.23", "?????????"))
    elif damage == "device not shown":
        show.write_text(show.read_text().replace("n.xdut.nt1", "n.xdut.nt2"))
    elif damage == "no node":
        nodes.write_text(nodes.read_text().replace("xdut.tail", "xdut.tails"))
    elif damage == "garbled node":
        nodes.write_text(nodes.read_text().replace("\t0.68\n", "\t0.68x\n"))
    elif damage == "short show row":
        show.write_text(show.read_text().replace("-4e-4", ""))
    elif damage == "no nodes file":
        nodes.unlink()
    elif damage == "no show file":
        (tmp_path / "sat_show_-31.txt").unlink()
    elif damage == "no cells":
        (tmp_path / "cells.spice").unlink()
    elif damage == "sweep ends in nan":
        sweep = tmp_path / "sat_nodes_all-31.txt"
        sweep.write_text(sweep.read_text().replace("\t0.68\n", "\tnan\n"))
    elif damage == "unknown model":
        (tmp_path / "cells.spice").write_text(CELLS.replace("nmos_slvt", "slvt"))
    else:
        (tmp_path / "run.sp").write_text(RUN.replace("sumnode\n", "sumnode_x\n"))
    with pytest.raises(ValueError):
        taps.saturation(tmp_path)


def test_a_cell_without_signal_path_names_fails(tmp_path):
    numbered = CELLS.replace("NL1 ", "N7 ").replace("Nb1 ", "N8 ")
    write_saturation(tmp_path, LOAD_WORST, cells=numbered)
    with pytest.raises(ValueError, match="sumnode has no signal-path device"):
        taps.saturation(tmp_path)


def test_saturation_of_a_real_ngspice_run():
    # checks.txt holds the margins that the run itself printed from @n...[vdssat] and v(), at an
    # op and at the last point of a DC sweep, whose first point gives other margins
    folder = Path(__file__).parent / "cases" / "saturation"
    expected = {}
    for line in (folder / "checks.txt").read_text().splitlines():
        _, code, device, vdssat, margin = line.split()
        expected[device, code] = (float(vdssat), float(margin))
    found = taps.saturation(folder, codes=["0", "all31"])
    assert sorted((device.label, device.code) for device in found.measured) == sorted(expected)
    for device in found.measured:
        vdssat, margin = expected[device.label, device.code]
        assert device.vdssat == pytest.approx(vdssat, rel=1e-6)
        assert device.margin == pytest.approx(margin, abs=2e-6)
    assert (found.worst.label, found.worst.code) == ("xsum.nl1", "all31")
