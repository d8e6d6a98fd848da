from pathlib import Path

import pytest
import yaml

DESIGN = Path(__file__).resolve().parents[1] / "design" / "sr_tia.yaml"


def pytest_configure(config):
    config.addinivalue_line("markers", "klayout: runs KLayout in batch mode on the kit's PCells")


@pytest.fixture
def edit_design(tmp_path):
    def write(changes=None, drop=()):
        data = yaml.safe_load(DESIGN.read_text())
        for dotted, value in (changes or {}).items():
            node, key = _parent(data, dotted)
            node[key] = value
        for dotted in drop:
            node, key = _parent(data, dotted)
            del node[key]
        path = tmp_path / "sizing.yaml"
        path.write_text(yaml.safe_dump(data, sort_keys=False))
        return path

    return write


def _parent(data, dotted):
    *parents, key = dotted.split(".")
    for name in parents:
        data = data[name]
    return data, key
