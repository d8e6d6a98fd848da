import importlib.util
import math
from pathlib import Path

import pytest

from niltra import sizing, spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("fixed_charges_run", ROOT / "study" / "fixed_charges" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

DESIGN = ROOT / "design" / "sr_tia.yaml"
TT = spice.Corner(name="tt")
SLOW = spice.Corner(name="slow", process="ss", hbt="wcs", cap="wcs", res="wcs", vdd=2.375, temp=85)


def variant(key, table):
    return next(item for item in table if item.key == key)


def test_charge_at_target_of_a_line_in_one_over_r():
    # Q = a / R + b with a = 40 ns x 50 mV and b = -475 fC: zero at R = 4210.5 ohm
    a, b = 40e-9 * 0.05 * 1e15, -475.0
    resistances = (4000.0, 4400.0)
    charges = tuple(a / r + b for r in resistances)
    value, lock = study.at_target(resistances, charges, 4200.0)
    assert value == pytest.approx(a / 4200 + b)
    assert lock == pytest.approx(a / 475.0)


def test_charge_that_rises_with_r_is_refused():
    with pytest.raises(study.FixedChargeError, match="does not fall"):
        study.at_target((4000.0, 4400.0), (-10.0, 10.0), 4200.0)


def test_fixed_charge_moves_the_open_loop_lock_by_its_share():
    # 0.5 % of 2 C_u V_t added to every frame moves the zero by about +0.5 % of R
    a, b = 40e-9 * 0.05 * 1e15, -475.0
    resistances = (4000.0, 4400.0)
    _, plain = study.at_target(resistances, tuple(a / r + b for r in resistances), 4200.0)
    _, moved = study.at_target(resistances, tuple(a / r + b + 0.005 * 475 for r in resistances), 4200.0)
    assert moved / plain - 1 == pytest.approx(0.005 / (1 - 0.005))


def test_no_float_puts_zero_on_the_test_fall():
    clock = study.clock_of(variant("clock_nofloat", study.LOCK_VARIANTS), SLOW)
    assert clock["zr"] + study.TEST_NS == pytest.approx(clock["tr"] + clock["tlen"])
    assert clock["zr"] == pytest.approx(3.02 + 39.939 - 40)


def test_clockgen_windows_are_the_corners_own():
    clock = study.clock_of(variant("clock", study.LOCK_VARIANTS), SLOW)
    assert clock == study.CLOCKGEN["slow"]
    # the float after TEST at slow, doc/clockgen.rst: TEST falls 2.96 and ZERO rises 3.87 ns into Z1
    assert clock["zr"] - (clock["tr"] + clock["tlen"] - study.TEST_NS) == pytest.approx(0.911)


def test_cu_gaps_keep_the_window_ends():
    plain = study.clock_of(variant("base", study.CHARGE_VARIANTS), TT)
    closed = study.clock_of(variant("cugap", study.CHARGE_VARIANTS), TT)
    assert (closed["c1e"], closed["c2e"]) == (plain["c1e"], plain["c2e"])
    assert closed["c2s"] - closed["c1e"] == pytest.approx(0.15)
    assert closed["c1s"] + study.PERIOD_NS - closed["c2e"] == pytest.approx(0.15)


def test_ideal_clock_is_study_loop_gain():
    # loop_gain.sp starts its pulses 50 ps before the crossings used here
    clock = study.IDEAL
    assert clock["tlen"] == 40.0
    assert clock["zr"] + study.TEST_NS - (clock["tr"] + clock["tlen"]) == pytest.approx(1.5)
    assert clock["c1e"] - clock["c1s"] == pytest.approx(8.6)


def test_replace_lines_needs_one_match():
    with pytest.raises(study.FixedChargeError, match="not one"):
        study.replace_lines("XA 1 2\nXA 3 4\n", {"XA": ("XA ", "* gone")})
    assert study.replace_lines("XA 1 2\nXB 3 4", {"XA": ("XA ", "* gone")}) == "* gone\nXB 3 4"


def test_decks_carry_the_variant():
    point = sizing.load(DESIGN)
    plain = study.deck(point, TT, variant("base", study.LOCK_VARIANTS), study.LOCK_DECK)
    core = study.deck(point, TT, variant("core", study.LOCK_VARIANTS), study.LOCK_DECK)
    assert "XSX CU_T CU2 PTI VSS" in plain and "BSX CU_T PTI" not in plain
    assert "BSX CU_T PTI" in core and "BGI GI VG" in core and "alterparam r_ref = 1e-3" in core
    held = study.deck(point, TT, variant("drive", study.CHARGE_VARIANTS), study.CHARGE_DECK)
    assert "BSD PTO HI" in held and "alterparam ron_drive = $r_on_drive" in held
    assert "* XCI left out, X is held" in held and "XPP1 D1 VREF S1 VDD" in held


def test_hand_line_is_c_times_step():
    found = {"c_pto_ff": 90.0, "pto_step_mv": [-200.0, -100.0], "q_float_fc": [-12.0, -6.0],
             "r_held_ohm": [4000.0, 4400.0]}
    # 90 fF x -200 mV = -18 fC; -12 fC over -200 mV is 60 fF
    assert "= -18.00 fC" in study.hand_line("tt", found, 0)
    assert "effective C 60.0 fF" in study.hand_line("tt", found, 0)


def float_hand(c_ff, v0_mv, gap_ns, r_element, r_zero):
    # fC that X gives while PTO floats, less what the element would take when ZERO closes at once: the node starts
    # v0 above X, decays through the element alone for the gap, and without the gap shares with the ZERO switch
    tau_ns = r_element * c_ff * 1e-6
    return c_ff * v0_mv * 1e-3 * (1 - math.exp(-gap_ns / tau_ns)) * r_element / (r_element + r_zero)


def test_float_charge_by_hand_at_tt():
    # README, hand check: (a) with ideal drive and ZERO switches at tt, clockgen windows, 2026-12-23:
    # +0.462 % of 2 x 4.751 pF x 50 mV = 2.195 fC. C = 92 fF (ac, PTO) less 23 fF of the element's own D-S coupling,
    # v0 44 mV, gap 2.87 - 2.221 ns, element 4209 + 149 ohm, ZERO switch 739 ohm
    simulated = 0.462e-2 * 2 * 4.751e3 * 0.05
    hand = float_hand(92.0 - 23.0, 44.0, 2.87 - 2.221, 4209.0 + 149.0, 739.0)
    assert hand == pytest.approx(2.30, abs=0.01)
    assert hand / simulated == pytest.approx(1.0, abs=0.1)
    # a factor of two either way is outside
    assert abs(hand / (2 * simulated) - 1) > 0.4 and abs(hand / (0.5 * simulated) - 1) > 0.4
