import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from niltra import sizing
from niltra.layout import tech
from niltra.sizing import Mos

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sr_tia.yaml"
CASES = Path(__file__).parent / "cases"

pytestmark = pytest.mark.klayout


def run_templates(devices, folder):
    environment = dict(os.environ, KLAYOUT_PATH=str(tech.kit_root() / "ihp-sg13g2" / "libs.tech" / "klayout"))
    return subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell_templates.py"),
         "-rd", f"devices={devices}", "-rd", f"gds={folder / 'devices.gds'}",
         "-rd", f"templates={folder / 'templates.yaml'}"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("templates")
    devices = folder / "devices.json"

    listed = subprocess.run([sys.executable, "-m", "niltra", "devices", str(DESIGN), str(devices)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert listed.returncode == 0, listed.stderr

    result = run_templates(devices, folder)
    assert result.returncode == 0, result.stderr

    text = (folder / "templates.yaml").read_text()
    return {"devices": devices, "text": text, "templates": yaml.safe_load(text)["templates"]}


@pytest.fixture(scope="module")
def point():
    return sizing.load(DESIGN)


def mos_roles(point):
    return [role for role, device in point.sr_cell.items() if isinstance(device, Mos)]


def test_activ_height_is_finger_width(generated, point):
    for role in mos_roles(point):
        (_, bottom), (_, top) = generated["templates"][role]["pins"]["ACTIV"]["xy"]
        assert top - bottom == round(point.sr_cell[role].finger * 1000), role


def test_gate_fingers_match_ng(generated, point):
    for role in mos_roles(point):
        fingers = [name for name in generated["templates"][role]["pins"] if re.fullmatch(r"G\d+", name)]
        assert len(fingers) == point.sr_cell[role].ng, role


def test_mim_side_matches_sizing(generated, point):
    (left, bottom), (right, top) = generated["templates"]["hold_cap"]["pins"]["MIM"]["xy"]
    side = round(point.sr_cell["hold_cap"].side * 1000)

    assert right - left == side
    assert top - bottom == side


def test_committed_templates_are_current(generated):
    assert (ROOT / "layout" / "tech" / "sg13g2_templates.yaml").read_text() == generated["text"]


def test_garbled_devices_json_fails(tmp_path):
    result = run_templates(CASES / "garbled_devices.json", tmp_path)

    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "templates.yaml").exists()


def test_unknown_pcell_fails(generated, tmp_path):
    request = json.loads(generated["devices"].read_text())
    request["devices"][0]["pcell"] = "nopcell"
    devices = tmp_path / "devices.json"
    devices.write_text(json.dumps(request))

    result = run_templates(devices, tmp_path)

    assert result.returncode != 0
    assert "nopcell" in result.stderr
    assert not (tmp_path / "templates.yaml").exists()
