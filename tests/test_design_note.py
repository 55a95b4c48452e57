import math
from pathlib import Path

import numpy as np
import pytest

from loctapline import design_note as note
from loctapline import spice


def probe_runs(y11, y12, y21, y22):
    """The two probe runs on a two-port: the return side a, the forward side b."""
    a = np.array([[y11 + y12, 1], [y21 + y22, -1]])
    returned, _ = np.linalg.solve(a, [-y12, -y22])
    _, current = np.linalg.solve(a, [0, 1])
    return returned + 1, returned, current


def test_loop_gain_of_a_unilateral_loop():
    # forward device y12 into the return node, loaded by y11 and by the forward side's y22
    y11, y12, y22 = 1e-3 + 2e-4j, 5e-3 - 1e-3j, 3e-4j
    forward, returned, current = probe_runs(y11, y12, 0, y22)
    gain = note.loop_gain(forward, returned, current)
    assert gain == pytest.approx(y12 / (y11 + y22), rel=1e-9)


def test_loop_gain_counts_the_load_of_the_forward_side():
    # the voltage run alone misses the forward side's load; the double injection does not
    y11, y12, y22 = 1e-3, 4e-3, 1e-3
    forward, returned, current = probe_runs(y11, y12, 0, y22)
    assert note.loop_gain(forward, returned, current) == pytest.approx(2.0, rel=1e-9)
    assert -returned / forward != pytest.approx(2.0, rel=0.1)


def two_pole(freq, dc, first, second):
    s = 1j * np.asarray(freq)
    return dc / ((1 + s / first) * (1 + s / second))


def test_crossover_of_a_two_pole_loop():
    freq = np.logspace(3, 11, 801)
    dc, first, second = 1000.0, 1e6, 1e9
    unity, margin, dc_db = note.crossover(freq, two_pole(freq, dc, first, second))
    # |T| = 1 near dc x first, where the second pole adds atan(f / second)
    expected = 1e9 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert unity == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / second)), abs=0.5)
    assert dc_db == pytest.approx(60.0, abs=0.01)


def test_crossover_sees_a_loop_of_the_wrong_sign():
    freq = np.logspace(3, 11, 801)
    with pytest.raises(note.NoteError):
        note.crossover(freq, -two_pole(freq, 1000.0, 1e6, 1e9))


def test_crossover_of_a_loop_below_one():
    freq = np.logspace(3, 11, 81)
    unity, margin, dc_db = note.crossover(freq, two_pole(freq, 0.5, 1e6, 1e9))
    assert unity is None and margin is None
    assert dc_db == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("damage", ["falling", "nan", "short", "never_below"])
def test_crossover_rejects_bad_sweeps(damage):
    freq = np.logspace(3, 11, 81)
    gain = two_pole(freq, 1000.0, 1e6, 1e9)
    if damage == "falling":
        freq = freq[::-1]
    elif damage == "nan":
        gain[10] = np.nan
    elif damage == "short":
        freq, gain = freq[:1], gain[:1]
    else:
        gain = np.full_like(gain, 10.0)
    with pytest.raises(note.NoteError):
        note.crossover(freq, gain)


def row(path, name, vds, vdssat, cell="dcell", saturated=True, ids=1e-4, fins=10):
    return dict(cell=cell, path=path, name=name, role="pair", saturated=saturated,
                model="nmos_lvt", fins=fins, drain="d", vds=vds, vdssat=vdssat, ids=ids)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    rows = [row("xf.xd1", "ngm0p", 0.30, 0.10), row("xf.xd2", "nln2pa", 0.14, 0.135),
            row("xbias", "nr1", 0.20, 0.10, cell="bias")][::order]
    worst = note.least_margins(rows)
    assert worst["dcell"]["name"] == "nln2pa"
    assert worst["dcell"]["margin"] == pytest.approx(0.005)
    assert worst["bias"]["margin"] == pytest.approx(0.10)


def test_least_margin_skips_switches_and_idle_devices():
    rows = [row("xf.xd1", "ngm0p", 0.30, 0.10),
            row("xf.xd1", "nsw10p", 0.0, 0.12, saturated=False),
            row("xf.xd1", "nksp", 0.0, 0.12, ids=1e-9)]
    assert note.least_margins(rows)["dcell"]["name"] == "ngm0p"


def test_every_device_needs_a_role():
    assert note.role("dcell", "nln2pa") == ("node 2 load", True)
    assert note.role("dcell", "nln2pb")[1] is False
    with pytest.raises(note.NoteError):
        note.role("dcell", "nnew")


def test_diode_node_capacitance():
    caps = dict(cgg=3e-16, cgd=1e-16, cgs=2e-16, cdg=1.5e-16, cdd=2e-16, cds=-0.5e-16,
                csg=2.1e-16, csd=0.1e-16, css=3e-16)
    diode = dict(drain="x", gate="x", source="0", caps=caps)
    other = dict(drain="y", gate="x", source="0", caps=caps)
    flat = [("dcell", "xf.xd1", "c", ("cw_x", "x", "0", "0.15f*cscale*wire_scale")),
            ("dcell", "xf.xd1", "c", ("c1fp", "x", "0", "11.7f*cscale"))]
    corner = spice.Corner(cscale=1.1, wire_scale=2)
    devices, wire = note.node_capacitance("x", [diode, other], flat, corner)
    assert devices == pytest.approx(3e-16 + 2e-16 - 1e-16 - 1.5e-16 + 3e-16)
    assert wire == pytest.approx(0.33e-15)


@pytest.mark.parametrize("text, value", [("11.7f*cscale", 11.7e-15 * 1.1), ("2p", 2e-12),
                                         ("0.15f*cscale*wire_scale", 0.15e-15 * 2.2)])
def test_capacitor_values(text, value):
    assert note.capacitor_value(text, spice.Corner(cscale=1.1, wire_scale=2)) == pytest.approx(value)


@pytest.mark.parametrize("text", ["11.7x*cscale", "2p*rscale", "abc"])
def test_garbled_capacitor_values_fail(text):
    with pytest.raises(note.NoteError):
        note.capacitor_value(text, spice.Corner())


CELL = """.subckt dcell a b vdd vss
Nlpa a vcm s1 vdd pmos_lvt l=20n nfin=2
Nlpb s1 vcm vdd vdd pmos_lvt l=20n nfin=2
Ncd vcm vcm vdd vdd pmos_lvt l=20n nfin=2
.ends
"""


def test_broken_cell_moves_only_the_loads():
    text = note.broken_cell(CELL, "dcell", "vcm", r"nlp[ab]")
    assert ".subckt dcell_probe" in text
    assert "Nlpa a vcm_x s1" in text and "Nlpb s1 vcm_x vdd" in text
    assert "Ncd vcm vcm vdd" in text
    assert "vloopprobe vcm_x vcm dc 0 ac {loopv}" in text
    assert "iloopprobe 0 vcm_x dc 0 ac {loopi}" in text


@pytest.mark.parametrize("gated", [r"nnone", r"nlp[ab]|ncd|nlpb"])
def test_broken_cell_fails_without_a_matching_load(gated):
    text = CELL.replace("Nlpb s1 vcm", "Nlpb s1 other") if "|" in gated else CELL
    with pytest.raises(note.NoteError):
        note.broken_cell(text, "dcell", "vcm", gated)


def test_signoff_taps_needs_the_run(tmp_path):
    with pytest.raises(ValueError):
        note.signoff_taps(tmp_path)


def test_flatten_names_nodes_as_ngspice_does(tmp_path):
    library = tmp_path / "cells.sp"
    library.write_text(CELL + ".subckt ffe i o vdd\nxd1 i o vdd 0 dcell\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxf in out vdd ffe\n")
    flat = note.flatten(note.read_library([library]), note.top_instances(deck))
    names = {fields[0]: fields[1:4] for _cell, path, kind, fields in flat if kind == "n"}
    assert names["nlpa"] == ("in", "xf.xd1.vcm", "xf.xd1.s1")
    assert names["nlpb"] == ("xf.xd1.s1", "xf.xd1.vcm", "vdd")


def test_every_transistor_of_the_cells_has_a_role():
    netlists = Path(__file__).resolve().parents[1] / "build" / "netlist"
    paths = [spice.leaf_subckt(netlists / f"{cell}.spice") for cell in note.CELLS]
    cells = note.read_library(paths)
    assert set(note.CELLS) <= set(cells)
    for cell in note.CELLS:
        for device in cells[cell][1]:
            note.role(cell, device[0])


SHOW = """ bsimcmg_va: A simulator independent device loaded with OSDI
     device            n.xf.xd1.ngm0p        n.xf.xd1.nln2pa
      model                 nmos_slvt               pmos_lvt
        ids                  3.0e-04               -4.0e-04
     vdssat                     0.10                   0.13
         gm                  4.0e-03                3.0e-03
{caps}
"""


def write_point(folder, raw_text, drain_p, n2p):
    caps = "\n".join(f"{name:>11} {1e-16:>24} {2e-16:>22}" for name in
                     ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css"))
    (folder / "front_show.txt").write_text(SHOW.format(caps=caps))
    (folder / "front_op.raw").write_text(raw_text(
        ["v(v-sweep)", "v(xf.xd1.n1n)", "v(xf.xd1.sgm0p)", "v(xf.xd1.n2p)", "v(xf.xd1.ln2p_s1)", "v(vdd)"],
        [[0, drain_p, 0.12, n2p, 0.64, 0.665]]))
    library = folder / "cells.sp"
    library.write_text(".subckt dcell n1n inp n2p vdd vss\n"
                       "Ngm0p n1n inp sgm0p vss nmos_slvt l=20n nfin=10 nf=8\n"
                       "Nln2pa n2p vcmfbn2 ln2p_s1 vdd pmos_lvt l=20n nfin=12 nf=46\n"
                       ".ends\n.subckt ffe a b c vdd\nxd1 a b c vdd 0 dcell\n.ends\n")
    (folder / "deck.sp").write_text("title\nxf xf.xd1.n1n in xf.xd1.n2p vdd ffe\n")
    return library


@pytest.mark.parametrize("order", [1, -1])
def test_margins_from_an_operating_point(tmp_path, raw_text, order):
    # the pair keeps 0.40 - 0.12 - 0.10 and the PMOS stack's drain gate 0.64 - 0.50 - 0.13
    library = write_point(tmp_path, raw_text, 0.40, 0.50)
    flat, nodes, show = note.operating_point(tmp_path, [library], "deck.sp")
    rows = note.devices(flat, nodes, show)[::order]
    margins = {row["name"]: row["vds"] - row["vdssat"] for row in rows}
    assert margins["ngm0p"] == pytest.approx(0.18)
    assert margins["nln2pa"] == pytest.approx(0.01)
    assert note.least_margins(rows)["dcell"]["name"] == "nln2pa"
    assert all(row["ids"] > 0 for row in rows)


def test_a_missing_node_fails(tmp_path, raw_text):
    library = write_point(tmp_path, raw_text, 0.40, 0.50)
    (tmp_path / "front_op.raw").write_text(raw_text(["v(v-sweep)", "v(vdd)"], [[0, 0.665]]))
    flat, nodes, show = note.operating_point(tmp_path, [library], "deck.sp")
    with pytest.raises(note.NoteError, match="no voltage"):
        note.devices(flat, nodes, show)


def test_a_missing_show_fails(tmp_path, raw_text):
    library = write_point(tmp_path, raw_text, 0.40, 0.50)
    (tmp_path / "front_show.txt").unlink()
    with pytest.raises(ValueError):
        note.operating_point(tmp_path, [library], "deck.sp")
