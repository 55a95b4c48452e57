import numpy as np
import pytest

from loctapline.model import params


@pytest.fixture
def full_params():
    """Every name of the parameter file with a value of the right count."""
    def make(**changes):
        out = {"corner": "tt", "vdd": 0.7, "sample_s": 6.25e-12}
        for name, count in params.SCHEMA:
            if name not in out:
                out[name] = np.linspace(-1, 1, count or 5) if count != 1 else 1.5
        out.update(changes)
        return out
    return make
