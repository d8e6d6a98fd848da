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


def test_long_form_attaches_a_and_reads_b_after_three_windows(point):
    text = study.deck(point, spice.corners()[0], 0.1, rails=True, windows=3)
    assert ".param windows = 3" in text
    assert "XA1 lev lev pto1 pti1 vg1 tra pta gsa gsa_n vdd 0 sr_cell" in text
    assert "trk_n az vddp 0 pretune" in text and "trk_n az vdd 0 pretune" in text
    assert ".ic v(xp1.na)={vref_start} v(xp1.cm)={vref_start} v(xp2.na)={vref_start} v(xp2.cm)={vref_start}" in text


@pytest.mark.parametrize("windows", [0, 2, 4, 1.0, "3", True])
def test_windows_other_than_an_odd_count_fail(point, windows):
    with pytest.raises(study.LockStudyError):
        study.deck(point, spice.corners()[0], windows=windows)


def test_deviations_are_taken_against_the_last_strobe():
    assert study.deviations([10.0, 0.0, 10.0]) == pytest.approx([0.0, -100 / 11, 0.0])


def test_an_element_off_before_the_last_strobe_is_outside_every_band():
    values = study.deviations([-150.0, 1000.0, 2.0])
    assert values[:2] == [float("inf"), float("inf")] and study.reached(values, 2.0) == 3


@pytest.mark.parametrize("last", [-100.0, 900.1, -5e6])
def test_an_element_off_after_the_last_strobe_fails(last):
    with pytest.raises(study.ElementOff):
        study.deviations([5.0, last])


def test_reached_at_the_band_and_just_past_it():
    assert study.reached([5.0, 2.0, -2.0, 1.0], 2.0) == 2
    assert study.reached([5.0, 2.001, -2.0, 1.0], 2.0) == 3
    assert study.reached([0.0, 0.1001], 0.1) is None


def test_reached_counts_only_the_last_entry_into_the_band():
    assert study.reached([1.0, 3.0, 1.0, 1.0], 2.0) == 3


@pytest.mark.parametrize("values, expected", [([5.0, -1.0, -3.0, 0.0], 3.0), ([-5.0, 1.0, 3.0, 0.0], 3.0),
                                              ([5.0, 3.0, 1.0, 0.0], 0.0)])
def test_overshoot_is_the_greatest_excursion_past_the_last_from_either_side(values, expected):
    assert study.overshoot(values) == expected


@pytest.mark.parametrize("values", [[], [0.0, 1.0], ["garbled", 1.0], [float("nan"), 0.0], [True, 0.0]])
def test_overshoot_refuses_missing_or_garbled(values):
    with pytest.raises(study.LockStudyError):
        study.overshoot(values)


@pytest.mark.parametrize("values", [[], [None], ["1.0"], [float("nan")], [float("inf")]])
def test_deviations_refuse_missing_or_garbled(values):
    with pytest.raises(study.LockStudyError):
        study.deviations(values)


def figures(above, below):
    return {"strobe_above_pct": above, "strobe_below_pct": below}


def test_copies_reads_both_starts():
    above = [20.0, 8.0, 3.0, 1.5, 1.05, 1.0, 1.0, 1.0]
    below = [-20.0, -6.0, 0.5, 1.5, 0.95, 1.0, 1.0, 1.0]
    found = study.copies(figures(above, below), 1)
    assert found["above"]["target_2"] == 4 and found["above"]["last_0.1"] == 5
    assert found["below"]["target_2"] == 3 and found["below"]["last_0.1"] == 5
    assert found["above"]["overshoot_pct"] == 0 and found["below"]["overshoot_pct"] == pytest.approx(50 / 101)


def test_copies_marks_an_element_left_off():
    found = study.copies(figures([10.0] + [2e6] * 7, [-10.0] + [0.0] * 7), 1)
    assert found["above"] == {"last_err_pct": 2e6, "off": True} and found["below"]["off"] is False


@pytest.mark.parametrize("changed", [{"strobe_above_pct": [1.0] * 7}, {"strobe_below_pct": None}])
def test_copies_refuses_a_short_or_missing_series(changed):
    given = figures([1.0] * 8, [1.0] * 8)
    given.update(changed)
    if given["strobe_below_pct"] is None:
        del given["strobe_below_pct"]
    with pytest.raises(study.LockStudyError):
        study.copies(given, 1)


@pytest.mark.parametrize("last", [-99.99, 900.0])
def test_an_element_just_inside_the_off_limits_is_read(last):
    assert study.deviations([5.0, last])[-1] == 0
