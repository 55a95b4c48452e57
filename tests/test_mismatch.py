import math

import numpy as np
import pytest

from loctapline import mismatch

LIBRARY = """
.subckt pair a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=2
N2 b a vss vss nmos_lvt l=20n nfin=8
R1 a vdd 1k
.ends
.subckt two a b
+ vdd vss
xleft a b vdd vss pair
xright b a vdd vss pair
.ends
.subckt passive a b
R1 a b 1k
.ends
"""

TOP = "xtop in out vdd 0 two\nxr in out passive\nvdd vdd 0 0.7\n"


def test_every_instance_gets_its_own_draw():
    text, devices = mismatch.apply(TOP, LIBRARY, seed=3)
    paths = [path for path, _, _ in devices]
    assert paths == ["xtop.xleft.n1", "xtop.xleft.n2", "xtop.xright.n1", "xtop.xright.n2"]
    assert len({offset for _, _, offset in devices}) == 4
    assert "xtop in out vdd 0 two__xtop" in text
    assert "pair__xtop_xleft" in text and "pair__xtop_xright" in text
    assert "xr in out passive" in text
    assert text.count("delvtrand=") == 4


def test_offsets_are_written_on_the_devices():
    text, devices = mismatch.apply(TOP, LIBRARY, seed=3)
    written = [float(line.split("delvtrand=")[1]) for line in text.splitlines()
               if "delvtrand=" in line]
    assert written == pytest.approx([offset for _, _, offset in devices], rel=1e-5)


def test_seeds_repeat_and_differ():
    _, first = mismatch.apply(TOP, LIBRARY, seed=5)
    _, again = mismatch.apply(TOP, LIBRARY, seed=5)
    _, other = mismatch.apply(TOP, LIBRARY, seed=6)
    assert first == again
    assert [d[2] for d in first] != [d[2] for d in other]


def test_sigma_scales_with_fins():
    assert mismatch.sigma_v(2) == pytest.approx(12e-3)
    assert mismatch.sigma_v(8) == pytest.approx(6e-3)
    assert mismatch.sigma_v(1) == pytest.approx(12e-3 * math.sqrt(2))


def test_drawn_spread_follows_the_fins():
    library = ".subckt one a\nN1 a a 0 0 nmos_lvt l=20n nfin=8\nN2 a a 0 0 nmos_lvt l=20n nfin=2\n.ends\n"
    top = "".join(f"x{k} a one\n" for k in range(4000))
    _, devices = mismatch.apply(top, library, seed=1)
    wide = np.array([offset for _, nfin, offset in devices if nfin == 8])
    narrow = np.array([offset for _, nfin, offset in devices if nfin == 2])
    assert np.std(wide) == pytest.approx(6e-3, rel=0.05)
    assert np.std(narrow) == pytest.approx(12e-3, rel=0.05)
    assert mismatch.check_sigma(devices) == pytest.approx(12.0)


def test_fingers_count_in_the_spread():
    library = (".subckt one a\nN1 a a 0 0 nmos_lvt l=20n nfin=2 nf=4 asej=0\n"
               "N2 a a 0 0 nmos_lvt l=20n nfin=8 nf=1\n.ends\n")
    top = "".join(f"x{k} a one\n" for k in range(4000))
    _, devices = mismatch.apply(top, library, seed=1)
    assert {nfin for _, nfin, _ in devices} == {8}
    assert np.std([offset for _, _, offset in devices]) == pytest.approx(6e-3, rel=0.05)


@pytest.mark.parametrize("device", ["N1 a a 0 0 nmos_lvt l=20n nfin=2 nf=two",
                                    "N1 a a 0 0 nmos_lvt l=20n nf=2"])
def test_a_device_whose_fins_cannot_be_read_fails(device):
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply("x1 a one\n", f".subckt one a\n{device}\n.ends\n", seed=1)


def test_a_spread_off_by_a_factor_fails():
    devices = [("n", 2, value) for value in np.random.default_rng(0).normal(0, 6e-3, 1000)]
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_sigma(devices)


def test_no_transistor_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply("xr a b passive\n", LIBRARY, seed=1)


def test_device_without_fins_fails():
    library = ".subckt bad a\nN1 a a 0 0 nmos_lvt l=20n\n.ends\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply("x1 a bad\n", library, seed=1)


def test_unclosed_subckt_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.subckts(".subckt open a\nN1 a a 0 0 nmos_lvt l=20n nfin=2\n")


def test_instance_parameters_keep_their_place():
    library = ".subckt cell a k=1\nN1 a a 0 0 nmos_lvt l=20n nfin=2\n.ends\n"
    text, _ = mismatch.apply("x1 a cell k=2\n", library, seed=1)
    assert "x1 a cell__x1 k=2" in text
