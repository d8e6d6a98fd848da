from pathlib import Path

import pytest
import yaml

from niltra import tia

CASE = Path(__file__).parent / "cases" / "block_hand_tt.yaml"


@pytest.fixture(scope="module")
def case():
    return yaml.safe_load(CASE.read_text())


def hand_zt(entry, scale=1.0):
    return tia.dbohm(tia.transimpedance(entry["r_element_ohm"] * scale, entry["gain_1m"]))


def hand_idd(entry, scale=1.0):
    return sum(entry["branches_ma"].values()) * scale


def test_transimpedance_worked_figure(case):
    entry = case["transimpedance"]

    assert hand_zt(entry) == pytest.approx(entry["hand_dbohm"], abs=0.005)


def test_transimpedance_against_the_ac_bench(case):
    entry = case["transimpedance"]

    assert abs(hand_zt(entry) - entry["bench_dbohm"]) < entry["tolerance_db"]


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_transimpedance_check_catches_a_factor_of_two(case, scale):
    entry = case["transimpedance"]

    assert abs(hand_zt(entry, scale) - entry["bench_dbohm"]) > entry["tolerance_db"]


def test_supply_current_worked_figure(case):
    entry = case["supply_current"]

    assert hand_idd(entry) == pytest.approx(entry["hand_ma"], abs=5e-4)


def test_supply_current_against_the_lock_bench(case):
    entry = case["supply_current"]

    assert abs(hand_idd(entry) / entry["bench_ma"] - 1) < entry["tolerance"]


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_supply_current_check_catches_a_factor_of_two(case, scale):
    entry = case["supply_current"]

    assert abs(hand_idd(entry, scale) / entry["bench_ma"] - 1) > entry["tolerance"]
