import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("autozero_run", ROOT / "study" / "autozero" / "run.py")
autozero = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(autozero)


def test_spread_within_the_bar():
    assert autozero.spread({1: 0.39, 2: -0.39}) == ((2, -0.39), (1, 0.39), True)


@pytest.mark.parametrize("errors", [{1: 0.41, 2: 0.0}, {1: 0.0, 2: -0.41}])
def test_spread_just_past_the_bar(errors):
    assert autozero.spread(errors)[2] is False


@pytest.mark.parametrize("errors", [{1: -1.0, 2: 2.0}, {1: 2.0, 2: -1.0}])
def test_spread_picks_least_and_greatest_in_both_orders(errors):
    least, greatest, _ = autozero.spread(errors)
    assert least[1] == -1.0 and greatest[1] == 2.0


@pytest.mark.parametrize("errors", [{}, {1: "garbled"}, {1: None}, {1: float("nan")}, {1: True}])
def test_spread_refuses_missing_or_garbled(errors):
    with pytest.raises(autozero.AutozeroError):
        autozero.spread(errors)


def test_unknown_variant_fails():
    with pytest.raises(autozero.AutozeroError):
        autozero.pretune(None, "nokit")
