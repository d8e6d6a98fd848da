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


def test_shifts_from_seed_zero():
    assert autozero.shifts({0: -2.0, 1: -1.5, 2: -2.75}) == {1: 0.5, 2: -0.75}


@pytest.mark.parametrize("errors", [{1: -1.5, 2: -2.0}, {0: "garbled", 1: -1.5}])
def test_shifts_refuse_missing_or_garbled_reference(errors):
    with pytest.raises(autozero.AutozeroError):
        autozero.shifts(errors)


def test_bare_removes_both_servo_blocks():
    drawn = "\n".join([".subckt pretune A AZ", "XPA S1 PB VDD VDD p", "", "* offset servo, OTA", "XAT SA PB VDD VDD p",
                       "", "* offset store", "XSA3 NA AZ_D OA VSS n", "", ".ends pretune"])
    names = [line.split()[0] for line in autozero.bare(drawn).splitlines() if line.startswith("X")]
    assert names == ["XPA", "XIAN", "XIAP"]


@pytest.mark.parametrize("text", ["XPA S1 PB VDD VDD p\n.ends pretune",
                                  "* offset servo\nXAT A B\n\n* offset servo\nXAT A B\n\n* offset store\nX A\n"])
def test_bare_needs_each_block_once(text):
    with pytest.raises(autozero.AutozeroError):
        autozero.bare(text)


def test_amplifier_only_switches_off_mismatch_elsewhere():
    text = "XPP1 D1 PTI S1 VDD sg13_hv_pmos w=40u\nXCR VREF VSS cap_cmim w=30u\nXQR VREF VREF VSS VSS npn13G2 Nx=1"
    lines = autozero.amplifier_only(text).splitlines()
    assert lines[0].endswith("w=40u") and lines[1].endswith("mm_ok=0") and lines[2].endswith("mm_ok=0")
