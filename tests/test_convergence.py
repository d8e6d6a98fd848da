import importlib.util
from pathlib import Path

import pytest

from niltra import sizing, spice

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("convergence", ROOT / "study" / "convergence" / "run.py")
study = importlib.util.module_from_spec(specification)
specification.loader.exec_module(study)


def runs(signoff, reference, tighter):
    return {"signoff": {"err_a_pct": signoff[0], "err_b_pct": signoff[1]},
            "reference": {"err_a_pct": reference[0], "err_b_pct": reference[1]},
            "tighter": {"err_a_pct": tighter[0], "err_b_pct": tighter[1]}}


def test_agreeing_case_counts():
    [(case, signoff, reference, signoff_ok, reference_ok)] = study.judge({"tt": runs((1.0, -1.0), (1.05, -1.02),
                                                                                    (1.06, -1.03))})
    assert case == "tt" and signoff == pytest.approx(0.05) and reference == pytest.approx(0.01)
    assert signoff_ok and reference_ok


@pytest.mark.parametrize("offset, counts", [(0.099, True), (0.101, False)])
def test_bar_on_the_signoff_setting(offset, counts):
    [(_, _, _, signoff_ok, _)] = study.judge({"tt": runs((1.0 + offset, -1.0), (1.0, -1.0), (1.0, -1.0))})
    assert signoff_ok is counts


@pytest.mark.parametrize("offset, checked", [(0.099, True), (0.101, False)])
def test_bar_on_the_reference(offset, checked):
    [(_, _, _, _, reference_ok)] = study.judge({"tt": runs((1.0, -1.0), (1.0, -1.0), (1.0, -1.0 - offset))})
    assert reference_ok is checked


@pytest.mark.parametrize("a, b", [(0.3, 0.02), (0.02, 0.3)])
def test_worst_element_is_taken_in_both_orders(a, b):
    [(_, signoff, _, signoff_ok, _)] = study.judge({"tt": runs((1.0 + a, -1.0 + b), (1.0, -1.0), (1.0, -1.0))})
    assert signoff == pytest.approx(0.3) and not signoff_ok


def test_missing_setting_fails():
    rows = {"tt": runs((1.0, -1.0), (1.0, -1.0), (1.0, -1.0))}
    del rows["tt"]["tighter"]
    with pytest.raises(study.StudyError, match="tighter"):
        study.judge(rows)


@pytest.mark.parametrize("text", ["tt:x", ",tt", "tt:1.5"])
def test_garbled_case_fails(text):
    with pytest.raises(study.StudyError):
        study.case_names(text)


def test_case_names():
    assert study.case_names("tt,slow,tt:3") == [("tt", None), ("slow", None), ("tt", 3)]


def test_deck_settings_and_mismatch():
    point = sizing.load(ROOT / "design" / "sr_tia.yaml")
    corner = {corner.name: corner for corner in spice.corners()}["tt"]
    plain = study.deck(point, corner, "signoff")
    assert ".param max_step = 0.2n" in plain and "reltol" not in plain and "_mismatch" not in plain
    tight = study.deck(point, corner, "reference", seed=2)
    assert ".param max_step = 0.05n" in tight and ".option reltol=0.0001 chgtol=1e-16" in tight
    assert ".option seed=2" in tight and "mos_tt_mismatch" in tight and "hbt_typ_mismatch" in tight
