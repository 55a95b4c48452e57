import json

import pytest

from loctapline import spice
from loctapline.model import weights


def write(tmp_path, corners):
    path = tmp_path / "weights.json"
    path.write_text(json.dumps({"about": "test table", "corners": corners}))
    return path


def test_each_corner_reads_its_own_weights(tmp_path):
    path = write(tmp_path, {"tt": {"weights": [-7, 5, 17, 2, -12]},
                            "ss_hot": {"weights": [0, 1, 2, 3, 4]}})
    assert weights.weights(spice.corner_named("tt"), path) == [-7, 5, 17, 2, -12]
    assert weights.weights(spice.corner_named("ss_hot"), path) == [0, 1, 2, 3, 4]


def test_a_corner_with_no_weights_fails(tmp_path):
    path = write(tmp_path, {"tt": {"weights": [0, 0, 16, 0, 0]}})
    with pytest.raises(spice.SimulationError):
        weights.weights(spice.corner_named("ff_cold"), path)


@pytest.mark.parametrize("values", [[0, 0, 32, 0, 0], [0, 0, 16, 0], [0, 0, 16.5, 0, 0],
                                    [0, 0, "16", 0, 0], [0, 0, True, 0, 0], None])
def test_weights_outside_the_register_fail(tmp_path, values):
    path = write(tmp_path, {"tt": {"weights": values}})
    with pytest.raises(spice.SimulationError):
        weights.weights(spice.corner_named("tt"), path)


def test_the_recorded_table_covers_the_locked_corners():
    for name in spice.corner_table():
        assert len(weights.weights(spice.corner_named(name))) == 5


def test_each_corner_reads_the_level_the_logic_set(tmp_path):
    path = write(tmp_path, {"tt": {"weights": [0, 0, 16, 0, 0], "dlev": 25},
                            "ss_hot": {"weights": [0, 0, 16, 0, 0], "dlev": 18}})
    assert weights.level(spice.corner_named("tt"), path) == 25
    assert weights.level(spice.corner_named("ss_hot"), path) == 18


@pytest.mark.parametrize("level", [128, -1, 20.5, "20", True, None])
def test_a_level_outside_the_register_fails(tmp_path, level):
    path = write(tmp_path, {"tt": {"weights": [0, 0, 16, 0, 0], "dlev": level}})
    with pytest.raises(spice.SimulationError):
        weights.level(spice.corner_named("tt"), path)


def test_the_recorded_levels_cover_the_locked_corners():
    for name in spice.corner_table():
        assert 8 <= weights.level(spice.corner_named(name)) <= 127
