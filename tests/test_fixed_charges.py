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
    assert clock["zr"] == pytest.approx(2.96 + 39.942 - 40)


def test_clockgen_windows_are_the_corners_own():
    clock = study.clock_of(variant("clock", study.LOCK_VARIANTS), SLOW)
    assert clock == study.CLOCKGEN["slow"]
    # the float after TEST at slow, doc/clockgen.rst (175 devices): TEST rises 2.96 ns into TP and lasts 39.942 ns,
    # ZERO rises 3.80 ns into Z1
    assert clock["zr"] - (clock["tr"] + clock["tlen"] - study.TEST_NS) == pytest.approx(0.898)
    # AZ high 2.78 to 10.63 ns into Z2
    assert (clock["azs"], clock["aze"]) == (2.78, 10.63)


def test_every_clock_set_has_every_edge():
    for clock in (study.IDEAL, *study.CLOCKGEN.values()):
        assert set(clock) == set(study.CLOCK_NAMES)


def test_ideal_az_is_study_autozero_window():
    # VAZ of study/autozero starts 0.5 ns into Z2 with a 100 ps edge and is 10 ns wide
    assert (study.IDEAL["azs"], study.IDEAL["aze"]) == pytest.approx((0.55, 10.55))


@pytest.mark.parametrize("key, edge, gap", [("float_short", "zr", 0.3), ("lead_short", "zf", 0.3)])
def test_short_break_before_make_is_the_gap_limit(key, edge, gap):
    clock = study.clock_of(variant(key, study.CHARGE_VARIANTS), SLOW)
    if edge == "zr":
        assert clock["zr"] - (clock["tr"] + clock["tlen"] - study.TEST_NS) == pytest.approx(gap)
        assert clock["zf"] == study.CLOCKGEN["slow"]["zf"]
    else:
        assert clock["tr"] - clock["zf"] == pytest.approx(gap)
        assert clock["zr"] == study.CLOCKGEN["slow"]["zr"]
    assert gap == study.GAP_NS


def test_short_float_without_a_float_is_refused():
    with pytest.raises(study.FixedChargeError, match="float_ns"):
        study.clock_of(study.Variant("bad", "bad", clock="clockgen", float_after_test=False, float_ns=0.3), SLOW)
    with pytest.raises(study.FixedChargeError, match="lead_ns"):
        study.clock_of(study.Variant("bad", "bad", clock="clockgen", gap_before_test=False, lead_ns=0.3), SLOW)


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


def test_decks_wire_az_and_preset_the_servo():
    point = sizing.load(DESIGN)
    for path, table in ((study.LOCK_DECK, study.LOCK_VARIANTS), (study.CHARGE_DECK, study.CHARGE_VARIANTS)):
        text = study.deck(point, TT, variant("base", table), path)
        assert "XP pto pti vg cut ib test zero cu1 cu2 trk_n az vdd 0 pretune" in text
        assert "VAZ az 0 pulse(" in text
        assert ".ic v(xp.na)={sum_start" in text and "v(xp.cm)={sum_start" in text
        assert ".subckt pretune PTO PTI VG CU_T IBIAS TEST ZERO CU1 CU2 TRK_N AZ VDD VSS" in text


def test_servo_start_goes_into_the_lock_deck():
    point = sizing.load(DESIGN)
    text = study.deck(point, TT, variant("clock", study.LOCK_VARIANTS), study.LOCK_DECK, servo=(2.5e-3, -0.1e-3))
    assert ".param servo_offset = 0.0025" in text and ".param null_offset = -0.0001" in text
    plain = study.deck(point, TT, variant("clock", study.LOCK_VARIANTS), study.LOCK_DECK)
    assert ".param servo_offset = 0\n" in plain and ".param null_offset = 0\n" in plain


def test_servo_start_from_the_settling_run():
    assert study.servo_start({"na_mv": 2.8, "cm_mv": -0.1}) == pytest.approx((2.8e-3, -0.1e-3))
    with pytest.raises(KeyError):
        study.servo_start({"na_mv": 2.8})


def test_variant_of_needs_one_match():
    assert study.variant_of("clock", study.LOCK_VARIANTS).clock == "clockgen"
    with pytest.raises(study.FixedChargeError, match="0 variants"):
        study.variant_of("nothing", study.LOCK_VARIANTS)


def test_held_az_leaves_the_servo_still():
    point = sizing.load(DESIGN)
    text = study.deck(point, TT, variant("noservo", study.CHARGE_VARIANTS), study.CHARGE_DECK)
    assert "VAZ az 0 dc 0" in text and "VAZ az 0 pulse(" not in text


def test_half_size_dummy():
    assert study.halved("sg13_hv_nmos w=40u l=0.45u ng=8") == "sg13_hv_nmos w=20u l=0.45u ng=4"
    assert study.halved("sg13_hv_nmos w=4u l=0.45u ng=1") == "sg13_hv_nmos w=2u l=0.45u ng=1"
    assert study.halved("sg13_hv_nmos w=3u l=0.45u") == "sg13_hv_nmos w=1.5u l=0.45u"


@pytest.mark.parametrize("device", ["sg13_hv_nmos l=0.45u ng=8", "sg13_hv_nmos w=40n l=0.45u",
                                    "sg13_hv_nmos w=4u w=4u l=0.45u", ""])
def test_garbled_device_has_no_dummy(device):
    with pytest.raises(study.FixedChargeError):
        study.halved(device)


def test_dummies_sit_on_pto_with_the_complement_clock():
    point = sizing.load(DESIGN)
    drive = study.deck(point, TT, variant("dummy_drive", study.CHARGE_VARIANTS), study.CHARGE_DECK)
    assert "XDD pto test_n pto 0 sg13_hv_nmos w=10u l=0.45u ng=2" in drive and "VTESTN test_n 0 pulse({vdd} 0" in drive
    assert "XDZ " not in drive
    zero = study.deck(point, TT, variant("dummy_zero", study.CHARGE_VARIANTS),
                      study.CHARGE_DECK)
    assert "XDZ pto zero_n pto 0 sg13_hv_nmos w=2u l=0.45u ng=1" in zero and "VZERON zero_n 0 pulse(0 {vdd}" in zero
    plain = study.deck(point, TT, variant("base", study.CHARGE_VARIANTS), study.CHARGE_DECK)
    assert "XDD " not in plain and "*DUMMIES*" not in plain


def test_unknown_dummy_fails():
    with pytest.raises(study.FixedChargeError, match="no dummy"):
        study.dummy_lines(sizing.load(DESIGN), study.Variant("bad", "bad", dummies=("gate",)))


def test_every_remedy_has_a_lock_run_and_a_charge_run():
    charge = {item.key for item in study.CHARGE_VARIANTS}
    lock = {item.key for item in study.LOCK_VARIANTS}
    for _, present, removed in study.REMEDIES:
        assert present in charge and removed in charge
        assert "clock_" + present in lock


def test_share_is_a_difference_over_two_cu_vt():
    present = {"q_target_fc": 5.0, "unit_fc": 475.0}
    removed = {"q_target_fc": 0.25, "unit_fc": 475.0}
    assert study.share(present, removed) == pytest.approx(1.0)
    assert study.share(removed, present) == pytest.approx(-4.75 / 475 * 100)


@pytest.mark.parametrize("shares, verdict", [
    ((0.1, -0.1, 0.0), "met"),
    ((0.1001, 0.0, 0.0), "missed"),
    ((0.0, 0.0, -0.1001), "missed"),
    ((-0.1001, 0.05, 0.0), "missed"),
    ((0.05, -0.1001, 0.0), "missed"),
])
def test_bar_verdict_at_the_limit(shares, verdict):
    assert study.bar_verdict(shares) == verdict


@pytest.mark.parametrize("shares", [(), (float("nan"), 0.0, 0.0), (0.0, float("inf"), 0.0)])
def test_bar_verdict_without_figures_fails(shares):
    with pytest.raises(study.FixedChargeError):
        study.bar_verdict(shares)


def test_bar_verdict_of_garbled_figures_fails():
    with pytest.raises(study.FixedChargeError, match="not numbers"):
        study.bar_verdict(("0.05 %", 0.0, 0.0))


def test_read_lock_needs_the_servo_figures():
    figures = {key: [1.0] for key in study.LOCK_FIGURES}
    figures["held_vgs"] = [1.0, 1.001]
    figures["vov_v"] = [0.2]
    found = study.read_lock("tt", figures)
    assert found["last_step_pct"] == pytest.approx(0.5)
    del figures["na_step_uv"]
    with pytest.raises(study.FixedChargeError, match="na_step_uv"):
        study.read_lock("tt", figures)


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
    # README, hand check: (a) with ideal drive and ZERO switches at tt, clockgen windows of 175 devices, 2026-12-23:
    # +0.513 % of 2 x 4.751 pF x 50 mV = 2.437 fC. C = 92 fF (ac, PTO) less 23 fF of the element's own D-S coupling,
    # v0 44 mV, gap 2.82 - 2.172 ns, element 4209 + 149 ohm, ZERO switch 739 ohm
    simulated = 0.513e-2 * 2 * 4.751e3 * 0.05
    hand = float_hand(92.0 - 23.0, 44.0, 2.82 - 2.172, 4209.0 + 149.0, 739.0)
    assert hand == pytest.approx(2.30, abs=0.01)
    assert hand / simulated == pytest.approx(1.0, abs=0.1)
    # a factor of two either way is outside
    assert abs(hand / (2 * simulated) - 1) > 0.4 and abs(hand / (0.5 * simulated) - 1) > 0.4


def test_servo_start_as_given():
    servo = study.parse_servo("tt:2.42:-0.716, slow:3.383:-0.949,fast:1.404:-0.609", ["tt", "slow", "fast"])
    assert servo["slow"] == pytest.approx((3.383e-3, -0.949e-3))


@pytest.mark.parametrize("text, message", [
    ("tt:2.42:-0.716,slow:3.383:-0.949", "corners are"),
    ("tt:2.42,slow:3.383:-0.949,fast:1.404:-0.609", "not CORNER:NA:CM"),
    ("tt:2.42:x,slow:3.383:-0.949,fast:1.404:-0.609", "no numbers"),
    ("", "not CORNER:NA:CM"),
])
def test_garbled_servo_start_fails(text, message):
    with pytest.raises(study.FixedChargeError, match=message):
        study.parse_servo(text, ["tt", "slow", "fast"])


def test_failed_run_is_kept_as_its_error(monkeypatch):
    def refuse(*job):
        raise spice.SpiceError("fixed_lock_drive_slow: ngspice failed: timestep too small")
    monkeypatch.setattr(study.spice, "run", refuse)
    found = study.attempt(("deck", "fixed_lock_drive_slow", (), None, "ngspice", True, 10))
    assert isinstance(found, spice.SpiceError) and "timestep too small" in str(found)


CORNERS = (TT, SLOW)


def lock(error, step=0.001):
    return {"lock_err_pct": error, "last_step_pct": step}


def test_lock_table_marks_a_failed_run():
    variants = (variant("clock", study.LOCK_VARIANTS), variant("clock_nofloat", study.LOCK_VARIANTS))
    results = {("clock", "tt"): lock(-1.5), ("clock", "slow"): lock(1.0), ("clock_nofloat", "tt"): lock(5.0)}
    lines = study.lock_table(results, variants, CORNERS)
    assert "failed" not in lines[1] and "+6.50%" in lines[2]
    assert lines[2].count("failed") == 3


def charge(q):
    return {"q_target_fc": q, "unit_fc": 475.0, "open_lock_pct": 0.0, "drift_fc": 0.0}


def test_charge_table_marks_a_failed_run():
    results = {("base", "tt"): charge(1.0), ("base", "slow"): charge(2.0), ("nofloat", "tt"): charge(0.0)}
    lines = study.charge_table(results, CORNERS)
    row = next(line for line in lines if line.startswith("(a) PTO floating"))
    assert "+0.211%" in row and row.endswith("failed")


def test_charge_table_verdict_of_a_small_charge():
    results = {(key, name): charge(q) for key, q in (("base", 0.4), ("nogap", 0.0)) for name in ("tt", "slow")}
    row = next(line for line in study.charge_table(results, CORNERS) if line.startswith("(b) TEST/ZERO"))
    assert row.endswith("met")
    results["base", "slow"] = charge(0.48)
    row = next(line for line in study.charge_table(results, CORNERS) if line.startswith("(b) TEST/ZERO"))
    assert row.endswith("missed")
