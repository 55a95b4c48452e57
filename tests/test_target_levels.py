import json

import pytest

from loctapline import spice
from loctapline.benches import model


def write(tmp_path, corners):
    path = tmp_path / "levels.json"
    path.write_text(json.dumps({"about": "test table", "corners": corners}))
    return path


def test_each_corner_reads_its_own_level(tmp_path):
    path = write(tmp_path, {"tt": 20, "ss_cold": 28})
    assert model.target_level(spice.corner_named("tt"), path) == 20
    assert model.target_level(spice.corner_named("ss_cold"), path) == 28


def test_a_corner_with_no_level_fails(tmp_path):
    path = write(tmp_path, {"tt": 20})
    with pytest.raises(spice.SimulationError):
        model.target_level(spice.corner_named("ff_cold"), path)


@pytest.mark.parametrize("level", [128, -1, 20.5, "20", True, None])
def test_a_level_outside_the_register_fails(tmp_path, level):
    path = write(tmp_path, {"tt": level})
    with pytest.raises(spice.SimulationError):
        model.target_level(spice.corner_named("tt"), path)


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "levels.json"
    path.write_text('{"corners": {"tt": 20,')
    with pytest.raises(json.JSONDecodeError):
        model.target_level(spice.corner_named("tt"), path)


def test_the_recorded_table_holds_every_locked_corner():
    for name in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        assert 0 <= model.target_level(spice.corner_named(name)) <= model.DLEV_MAX
