import pytest
import yaml

from niltra.layout import tech


def test_kit_layer_map():
    spec = yaml.safe_load(tech.TECH_FILE.read_text())
    layers = tech.read_layer_map(tech.kit_root() / spec["kit_files"]["layer_map"])

    assert layers[("Metal1", "drawing")] == (8, 0)
    assert layers[("Metal1", "pin")] == (8, 2)
    assert layers[("Metal1", "label")] == (8, 25)
    assert layers[("Via1", "drawing")] == (19, 0)
    assert layers[("TopMetal1", "drawing")] == (126, 0)


def test_garbled_layer_map_line_fails(tmp_path):
    path = tmp_path / "garbled.map"
    path.write_text(
        "# name purpose layer datatype\n"
        "Metal1 NET,SPNET,PIN,LEFPIN,VIA 8 0\n"
        "Metal1 PIN,LEFPIN 8 two\n"
    )

    with pytest.raises(tech.TechError) as error:
        tech.read_layer_map(path)

    assert f"{path}:3:" in str(error.value)


def test_kit_root_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(tech.TechError, match="PDK_ROOT"):
        tech.kit_root()
