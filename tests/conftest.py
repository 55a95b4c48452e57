import numpy as np
import pytest

from loctapline.model import params


@pytest.fixture
def full_params():
    """Every name of the parameter file with a value of the right count."""
    def make(**changes):
        out = {"corner": "tt", "vdd": 0.7, "sample_s": 6.25e-12, "mute_leak": 0.02}
        for name, count in params.SCHEMA:
            if name not in out:
                out[name] = np.linspace(-1, 1, count or 5) if count != 1 else 1.5
        out.update(changes)
        return out
    return make


def ascii_raw(names, rows):
    """An ASCII raw file of ngspice: one row of values a point, the first its scale."""
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


@pytest.fixture
def raw_text():
    """The writer of an ASCII raw file, as text."""
    return ascii_raw


@pytest.fixture(scope="session")
def trim_harness(tmp_path_factory):
    """The trim sequence harness on the logic's sequencer, built once."""
    from loctapline import trim_sequence
    return trim_sequence.build(tmp_path_factory.mktemp("trim_sequence"))
