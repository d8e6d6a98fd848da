import importlib.util
from pathlib import Path

import pytest

from niltra import sizing, spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("pretune_lock_run", ROOT / "study" / "pretune_lock" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


@pytest.fixture(scope="module")
def point():
    return sizing.load(ROOT / "design" / "sr_tia.yaml")


def test_rail_start_puts_the_integrator_inside_its_rails(point):
    corner = spice.corners()[0]
    text = study.deck(point, corner, 0.2, rails=True)
    assert "((1 + 0.2) * $r_target)" in text and "((1 - 0.2) * $r_target)" in text
    assert "let int_above = 0.2" in text and f"let int_below = {corner.vdd - 0.2:g}" in text


def test_gate_start_keeps_the_integrator_with_the_gates(point):
    text = study.deck(point, spice.corners()[0])
    assert "let int_above = above" in text and "let int_below = below" in text


def test_deck_without_its_placeholders_fails(point, tmp_path, monkeypatch):
    broken = (study.HERE / "pretune_lock.sp").read_text().replace("RAIL_LOW", "0.3")
    (tmp_path / "pretune_lock.sp").write_text(broken)
    monkeypatch.setattr(study, "HERE", tmp_path)
    with pytest.raises(ValueError):
        study.deck(point, spice.corners()[0])
