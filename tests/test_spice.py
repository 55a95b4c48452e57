import pytest

from loctapline import spice


def test_standalone_header_solves_as_signoff_does(tmp_path, monkeypatch):
    config = tmp_path / "loctapline.toml"
    config.write_text('[spice]\noptions = "reltol=1e-5 abstol=1e-13"\n')
    monkeypatch.setattr(spice, "CONFIG", config)
    header = spice.corner_named("ss_hot").header_text()
    assert header.splitlines()[-1] == ".option seed=1 reltol=1e-5 abstol=1e-13"
    assert ".temp 100.0" in header and ".param vdd=0.665" in header
    # signoff's own header is included as it stands
    assert spice.Corner(header=tmp_path / "h.spice").header_text() == f".include {tmp_path / 'h.spice'}\n"


@pytest.mark.parametrize("text", [None, "[spice]\n", "[spice\noptions = 1\n", '[spice]\noptions = 3\n'])
def test_standalone_header_without_options_fails(tmp_path, monkeypatch, text):
    config = tmp_path / "loctapline.toml"
    if text is not None:
        config.write_text(text)
    monkeypatch.setattr(spice, "CONFIG", config)
    with pytest.raises(spice.SimulationError):
        spice.corner_named("tt").header_text()


def test_project_configuration_has_its_options():
    assert "reltol" in spice.configuration_options()
