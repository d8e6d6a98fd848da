import math
from pathlib import Path

import pytest
import yaml

from niltra import paper

CASES = Path(__file__).resolve().parent / "cases"

NAMED = {
    "sr_25", "sr_25_db", "sr_26",
    "sr_t1_req", "sr_t1_f0", "sr_t1_error",
    "sr_t3_theory", "sr_t3_fr",
    "dst_steps_wo", "dst_steps_q", "dst_bits_wo", "dst_bits_q",
    "dst_phase_wo", "dst_phase_q", "dst_volts_wo", "dst_volts_q",
    "dst_offset_6", "dst_offset_8", "dst_error_6", "dst_error_8",
}

EXPECTED_MISSES = {
    ("sr_t1_f0", "test 1"), ("sr_t1_req", "test 2"), ("sr_t1_f0", "test 2"), ("sr_t1_f0", "test 3"),
    ("sr_t1_error", ""), ("sr_t3_fr", "row 3"),
    ("dst_steps_q", ""), ("dst_error_6", ""), ("dst_error_8", ""),
    ("dst_volts_wo", ""), ("dst_volts_q", ""), ("dst_offset_6", ""), ("dst_offset_8", ""),
}


@pytest.fixture(scope="module")
def table():
    return paper.rows()


@pytest.fixture(scope="module")
def worked():
    return yaml.safe_load((CASES / "paper_self_tuned.yaml").read_text())


def test_every_named_figure_has_a_row(table):
    keys = {row.key for row in table}
    assert NAMED <= keys
    assert sum(row.key == "sr_t1_f0" for row in table) == 3
    assert sum(row.key == "sr_t3_theory" for row in table) == 4


def test_figures_are_numbers():
    for key, (paper_name, where, quantity, printed, resolution) in paper.FIGURES.items():
        assert paper_name in paper.TITLES, key
        assert where and quantity, key
        for number in printed if isinstance(printed, tuple) else (printed,):
            assert isinstance(number, (int, float)) and not isinstance(number, bool), key


def test_expected_misses(table):
    misses = {row for row in table if row.miss}
    for key, part in EXPECTED_MISSES:
        assert any(row.key == key and part in row.quantity for row in misses), (key, part)
    assert len(misses) == len(EXPECTED_MISSES)


def test_main_text_prints_every_miss(table):
    text = paper.main_text()
    lines = text.splitlines()
    misses = [row for row in table if row.miss]
    assert f"{len(misses)} of {len(table)} figures miss" in text
    assert sum(line.endswith("MISS") for line in lines) == len(misses)
    for row in misses:
        assert any(line.startswith(f"MISS {row.paper_name} {row.where} {row.quantity}:") for line in lines)
    for title in paper.TITLES.values():
        assert title in text


def test_design_point(table):
    by_key = {row.key: row for row in table}
    assert by_key["sr_25"].recomputed == pytest.approx(0.0379765, rel=1e-5)
    assert by_key["sr_26"].recomputed == pytest.approx(1.501501e-3, rel=1e-5)
    assert not by_key["sr_25"].miss and not by_key["sr_26"].miss


def test_self_tuned_hand_case(table, worked):
    tolerance = worked["tolerance"]
    by_key = {row.key: row for row in table}
    assert by_key["dst_s_wo"].recomputed == pytest.approx(worked["sensitivity_wo"], rel=tolerance)
    assert by_key["dst_s_q"].recomputed == pytest.approx(worked["sensitivity_q"], rel=tolerance)
    assert by_key["dst_steps_wo"].recomputed == pytest.approx(worked["steps_wo"], rel=tolerance)
    assert by_key["dst_steps_q"].recomputed == pytest.approx(worked["steps_q"], rel=tolerance)
    assert by_key["dst_bits_wo"].recomputed == by_key["dst_bits_q"].recomputed == worked["bits"]
    assert by_key["dst_phase_wo"].recomputed == pytest.approx(worked["phase_wo"], rel=tolerance)
    assert by_key["dst_volts_wo"].recomputed == pytest.approx(worked["volts_wo"], rel=tolerance)
    assert by_key["dst_volts_q"].recomputed == pytest.approx(worked["volts_q"], rel=tolerance)


@pytest.mark.parametrize("q", [10.0, 10.5, 10.2])
def test_phase_matches_single_arctangent(worked, q):
    assert paper.phase(1.05, 1.0, q) == pytest.approx(worked["phase"][q], abs=1e-4)
    assert paper.phase(1.0, 1.0, q) == pytest.approx(0.0, abs=1e-9)


def test_wrong_figure_is_a_miss_not_an_error(monkeypatch):
    figures = dict(paper.FIGURES)
    figures["sr_26"] = figures["sr_26"][:3] + (0.015,) + figures["sr_26"][4:]
    monkeypatch.setattr(paper, "FIGURES", figures)
    text = paper.main_text()
    assert "MISS SR eq (26) error bound / |V_OI|max: printed 0.015" in text


@pytest.mark.parametrize("key, printed, message", [
    ("sr_24_gate", 5.0, "past ln"),
    ("dst_q", "ten", "self_tuned_rows failed"),
])
def test_garbled_figure_is_printed(monkeypatch, key, printed, message):
    figures = dict(paper.FIGURES)
    figures[key] = figures[key][:3] + (printed,) + figures[key][4:]
    monkeypatch.setattr(paper, "FIGURES", figures)
    table = paper.rows()
    failed = [row for row in table if math.isnan(row.recomputed)]
    assert len(failed) == 1 and failed[0].miss
    assert message in failed[0].note
    assert message in paper.main_text()


def test_missing_figure_is_printed(monkeypatch):
    figures = dict(paper.FIGURES)
    del figures["sr_t3_error"]
    monkeypatch.setattr(paper, "FIGURES", figures)
    text = paper.main_text()
    assert "table_three_rows failed: KeyError('sr_t3_error')" in text
