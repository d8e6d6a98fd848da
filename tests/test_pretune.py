from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from niltra import cli, compare, pretune, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
HAND = sorted(path for path in CASES.glob("pretune_*.yaml")
              if path.stem not in ("pretune_missing_key", "pretune_negative_cap", "pretune_not_number"))
F_C = 50e6
C_U = 4.76e-12
V_T = 0.06
LOCK = 1 / (F_C * C_U)


def case(path):
    return yaml.safe_load(path.read_text())


@pytest.mark.parametrize("path", HAND, ids=lambda path: path.stem)
def test_hand_cases(path):
    data = case(path)
    value, expected = pretune.evaluate(data, path.stem)
    assert value == pytest.approx(expected, rel=data["tolerance"])


def test_every_equation_has_a_case():
    assert {str(case(path)["equation"]) for path in HAND} == set(pretune.EQUATIONS)


@pytest.mark.parametrize("name, message", [
    ("pretune_missing_key", "input c_r missing"),
    ("pretune_negative_cap", "c_u: must be positive"),
    ("pretune_not_number", "c_f: not a number"),
])
def test_bad_case_files(name, message):
    with pytest.raises(pretune.PretuneError, match=message):
        pretune.evaluate(case(CASES / f"{name}.yaml"), name)


def test_case_without_expected_value():
    data = case(CASES / "pretune_eq2.yaml")
    del data["expected"]
    with pytest.raises(pretune.PretuneError, match="expected missing"):
        pretune.evaluate(data, "eq2")


def test_lock_condition_agrees_with_sizing_point():
    point = sizing.load(ROOT / "design" / "sr_tia.yaml")
    assert pretune.lock_resistance(point.pretune.f_c * 1e6, point.pretune.c_u * 1e-12) == \
        pytest.approx(point.pretune.r_target)


@pytest.mark.parametrize("first", [1, -1])
@pytest.mark.parametrize("offset", [1.1, 0.9])
def test_two_cycle_charge_off_target(first, offset):
    charge = pretune.two_cycle_charge(LOCK * offset, F_C, C_U, V_T, first=first)
    # hand value, 2 V_t (C_u - T/R)
    assert charge == pytest.approx(2 * V_T * (C_U - 1 / (F_C * LOCK * offset)))
    assert abs(charge) > 0.05 * V_T * C_U
    assert (charge > 0) == (offset > 1)


@pytest.mark.parametrize("first", [1, -1])
def test_two_cycle_charge_zero_at_lock(first):
    assert pretune.two_cycle_charge(LOCK, F_C, C_U, V_T, first=first) == pytest.approx(0, abs=1e-24)


@pytest.mark.parametrize("offset", [1.1, 0.9])
def test_chopping_without_demodulation_cancels(offset):
    assert pretune.two_cycle_charge(LOCK * offset, F_C, C_U, V_T, demodulated=False) == \
        pytest.approx(0, abs=1e-24)


def test_loop_gain_limit():
    assert pretune.gain_ok(0.50)
    assert not pretune.gain_ok(0.51)


def test_delay_loop_poles():
    # z^2 - z + g: real poles up to g = 1/4, then |z| = sqrt(g), unstable from g = 1
    assert pretune.pole_radius(0.25) == pytest.approx(0.5)
    assert pretune.pole_radius(0.5) == pytest.approx(0.5 ** 0.5)
    assert pretune.overshoot(0.25) == 0
    assert pretune.overshoot(0.5) > 0
    assert pretune.pole_radius(1.01) > 1


def test_gain_per_strobe_and_c_int():
    slope, resistance = 32e3, 4669.0
    per_cycle = pretune.gain_per_cycle(C_U, V_T, slope, resistance, 10e-12)
    assert per_cycle == pytest.approx(C_U * V_T * slope / (resistance * 10e-12))
    assert pretune.gain_per_strobe(per_cycle) == pytest.approx(2 * per_cycle)
    c_int = pretune.smallest_c_int(C_U, V_T, slope, resistance)
    gain = pretune.gain_per_strobe(pretune.gain_per_cycle(C_U, V_T, slope, resistance, c_int))
    assert gain == pytest.approx(0.5)
    listed = pretune.smallest_c_int(C_U, V_T, slope, resistance, sizes=[16e-12, 4e-12, 8e-12, 12e-12])
    assert listed == 8e-12 if c_int <= 8e-12 else listed == 12e-12
    with pytest.raises(pretune.PretuneError, match="no listed"):
        pretune.smallest_c_int(C_U, V_T, slope, resistance, sizes=[1e-12])
    with pytest.raises(pretune.PretuneError, match="c_int"):
        pretune.gain_per_cycle(C_U, V_T, slope, resistance, -1e-12)


def test_ripple_share():
    limit = 0.5 * pretune.LOCK_ERROR
    assert pretune.ripple_ok(limit)
    assert not pretune.ripple_ok(limit * 1.01)
    assert not pretune.ripple_ok(0.3 * pretune.LOCK_ERROR * 1.01, share=0.3)
    with pytest.raises(pretune.PretuneError, match="ripple"):
        pretune.ripple_ok("1 %")


def test_residual_by_strobe():
    part = pretune.unbalanced(0.06, offset=0.005)
    assert part == pytest.approx(2 * 0.005 / 0.06)
    assert pretune.residual(0.5, part, "cycle") == pytest.approx(0.2 * part)
    assert pretune.residual(0.5, part, "chop") == 0
    assert pretune.sawtooth(C_U, V_T, 10e-12) == pytest.approx(0.02856)
    with pytest.raises(pretune.PretuneError):
        pretune.residual(0.5, part, "edge")


def test_design_point_table():
    point = sizing.load(ROOT / "design" / "sr_tia.yaml")
    text = pretune.main_text(point)
    assert "fast" in text and "C_int" in text
    with pytest.raises(pretune.PretuneError, match="fails at"):
        pretune.main_text(point, c_int=1e-12)


# lock error of the drawn loop

R_TARGET = 1 / (F_C * C_U)


def test_hand_case_switches_and_loop_gain():
    data = case(CASES / "lock_hand_tt.yaml")
    tolerance = data["tolerance"]
    switches = pretune.switch_term(**data["switches"]["inputs"])
    assert switches == pytest.approx(data["switches"]["expected"], rel=tolerance)
    transfer = pretune.gate_transfer(**data["transfer"]["inputs"])
    assert transfer == pytest.approx(data["transfer"]["expected"], rel=tolerance)
    gain = pretune.strobe_gain(transfer=transfer, **data["gain"]["inputs"])
    assert gain == pytest.approx(data["gain"]["expected"], rel=tolerance)


def test_switch_term_balances_at_half_the_drive_resistance():
    # the low rail carries half the element's mean test current, so twice the drive resistance balances
    assert pretune.switch_term(80.0, 160.0, R_TARGET, C_U, F_C, 0.05) == pytest.approx(0, abs=1e-12)
    assert pretune.switch_term(80.0, 150.0, R_TARGET, C_U, F_C, 0.05) < 0
    assert pretune.switch_term(80.0, 170.0, R_TARGET, C_U, F_C, 0.05) > 0


@pytest.mark.parametrize("zero, chord, expected", [(4200.0, 4221.0, 4200 / 4221 - 1), (4221.0, 4200.0, 4221 / 4200 - 1)])
def test_chord_term_sign(zero, chord, expected):
    # a chord above R_0 makes the loop set R_0 low
    assert pretune.chord_term(zero, chord) == pytest.approx(expected)
    assert (pretune.chord_term(zero, chord) < 0) == (chord > zero)


def test_high_rail_limits():
    v_t, rail, resistance = 0.05, 500.0, R_TARGET
    # no capacitance: the divider of the rail resistor and the element
    assert pretune.high_rail(v_t, rail, 1e-18, resistance, F_C) == pytest.approx(v_t * resistance / (resistance + rail))
    # a large capacitance holds the mean, loaded half the frame
    assert pretune.high_rail(v_t, rail, 1e-6, resistance, F_C) == \
        pytest.approx(v_t / (1 + rail / (2 * resistance)), rel=1e-5)


def test_low_rail_limits():
    v_t, rail, switch = 0.05, 500.0, 140.0
    # a large rail capacitance sees only the mean charge of C_u
    held = pretune.low_rail(v_t, rail, 1e-6, switch, C_U, F_C)
    load = (rail + switch) * C_U * F_C / 2
    assert held == pytest.approx(v_t * load / (1 + load), rel=1e-4)
    # with a stiff rail the pulses vanish
    assert pretune.low_rail(v_t, 1e-3, 1e-12, 1e-3, C_U, F_C) == pytest.approx(0, abs=1e-6)


def test_rail_term_is_relative():
    first = pretune.rail_term(0.05, 500.0, 22e-12, 35e-12, 140.0, R_TARGET, C_U, F_C)
    second = pretune.rail_term(0.1, 500.0, 22e-12, 35e-12, 140.0, R_TARGET, C_U, F_C)
    assert first == pytest.approx(second, rel=1e-9)
    assert abs(first) < 0.02


def test_summing_term():
    args = dict(resistance=R_TARGET, c_u=C_U, c_sum=22e-12, c_int=2e-12, f_c=F_C)
    # linear in V_t, and a very fast integrator holds X at V_REF
    assert pretune.summing_term(unity=3e8, v_t=0.05, **args) == \
        pytest.approx(pretune.summing_term(unity=3e8, v_t=0.1, **args), rel=1e-6)
    assert pretune.summing_term(unity=1e14, v_t=0.05, **args) == pytest.approx(0, abs=1e-4)
    with pytest.raises(pretune.PretuneError, match="unity"):
        pretune.summing_term(unity=-1.0, v_t=0.05, **args)


def test_small_terms():
    assert pretune.top_plate_term(17e-15, C_U) == pytest.approx(-17e-15 / C_U)
    # X below V_REF widens the element's voltage in the test cycles, draws from X in Z1 and Z2 and
    # narrows C_u's swing: 3 x 40 uV / (50 - 0.04) mV
    assert pretune.offset_term(-40e-6, 0.05) == pytest.approx(0.0024019, rel=1e-4)
    assert pretune.offset_term(40e-6, 0.05) == pytest.approx(-0.0023981, rel=1e-4)
    # more channel charge at the low rail than at X reads as a larger C_u
    assert pretune.injection_term(10e-15, 1e-15, 0.95, 0.89, C_U, 0.05) == \
        pytest.approx(-(5e-15 - 1e-15) * 0.06 / (C_U * 0.05))
    with pytest.raises(pretune.PretuneError, match="c_top"):
        pretune.top_plate_term(-1e-15, C_U)


def test_total_is_missing_with_any_term_missing():
    corner = pretune.spice.Corner(name="tt")
    terms = {name: 0.001 for name, _ in pretune.LOCK_TERMS}
    assert pretune.Lock(corner, terms).total == pytest.approx(0.001 * len(pretune.LOCK_TERMS))
    terms["rails"] = None
    lock = pretune.Lock(corner, terms)
    assert lock.total is None and lock.missing == ["rails"]
    assert "missing" in pretune.lock_text(SimpleNamespace(path="point"), [lock])


def test_point_without_pretune_cell_is_missing():
    point = sizing.load(ROOT / "design" / "sr_tia_1k.yaml")
    if point.pretune.devices is not None:
        pytest.skip("design/sr_tia_1k.yaml now sizes the pretune cell")
    locks = pretune.predict_lock(point)
    assert all(lock.total is None for lock in locks)


@pytest.fixture(scope="module")
def design_locks():
    point = sizing.load(ROOT / "design" / "sr_tia.yaml")
    return point, pretune.predict_lock(point)


def test_design_point_prediction(design_locks):
    point, locks = design_locks
    assert [lock.corner.name for lock in locks] == ["tt", "slow", "fast"]
    for lock in locks:
        assert not lock.missing
        assert 0 < lock.transfer < 1
        assert lock.spread > 0
        least, greatest = lock.extremes
        assert least < lock.total < greatest
    text = pretune.lock_text(point, locks)
    assert "missing" not in text and "total" in text


@pytest.mark.xfail(reason="the predicted float and offset terms put the drawn loop outside +-2 % "
                          "(niltra pretune --lock, 2026-12-23)", strict=False)
def test_design_point_prediction_within_limit(design_locks):
    _, locks = design_locks
    assert all(abs(lock.total) < pretune.LOCK_ERROR for lock in locks)


# measured lock error against the prediction

VALUES = CASES / "lock_values.csv"
CONFIG = CASES / "lock_signoff.toml"
NAMES = ["tt", "slow", "fast"]
LOCK_ROWS = ["lock_error_a", "lock_error_b"]


def test_lock_rows_are_found_by_figure():
    assert compare.lock_row_names(CONFIG) == ["lock_error_a", "lock_error_b"]


def test_lock_rows_through_include(tmp_path):
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{CONFIG}"\n')
    assert compare.lock_row_names(top) == ["lock_error_a", "lock_error_b"]
    empty = tmp_path / "empty.toml"
    empty.write_text('[[spec]]\nname = "gap"\nfigure = "clockgen.gap_min_ns"\n')
    with pytest.raises(compare.CompareError, match="no \\[\\[spec\\]\\] row"):
        compare.lock_row_names(empty)


def test_values_are_read_per_corner():
    found = compare.read_lock_values(VALUES, LOCK_ROWS, NAMES)
    assert found["tt"] == pytest.approx({"lock_error_a": -0.0043, "lock_error_b": -0.0041})
    assert found["slow"] == pytest.approx({"lock_error_a": 0.0152, "lock_error_b": 0.0147})


def edited(tmp_path, old, new):
    path = tmp_path / "values.csv"
    text = VALUES.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_one_element_at_a_corner_is_read(tmp_path):
    found = compare.read_lock_values(edited(tmp_path, "lock_error_b,slow,1.47,%,schematic\n", ""), LOCK_ROWS, NAMES)
    assert found["slow"] == pytest.approx({"lock_error_a": 0.0152})


@pytest.mark.parametrize("old, new, message", [
    ("lock_error_a,tt,-0.43,%,schematic", "lock_error_a,tt,-0.43,%", "4 fields"),
    ("lock_error_a,tt,-0.43,%,schematic", "lock_error_a,tt,-0.43%,%,schematic", "no number"),
    ("lock_error_b,tt,-0.41,%,schematic", "lock_error_b,tt,nan,%,schematic", "no number"),
    ("lock_error_a,tt,-0.43,%,schematic", "lock_error_a,tt,-0.43,ppm,schematic", "not %"),
    ("lock_error_b,tt,-0.41,%,schematic", "lock_error_b,tt sample 3,-0.41,%,schematic", "not one of"),
    ("lock_error_a,tt,-0.43,%,schematic",
     "lock_error_a,tt,-0.43,%,schematic\nlock_error_a,tt,-0.40,%,schematic", "2 values of lock_error_a at tt"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "first line"),
    ("transimpedance,tt,72.1981,dBohm,schematic", "transimpedance,tt,72.1981", "3 fields"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.read_lock_values(edited(tmp_path, old, new), LOCK_ROWS, NAMES)


def test_corner_without_lock_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in VALUES.read_text().splitlines(True) if ",fast," not in line))
    with pytest.raises(compare.CompareError, match="no lock value at fast"):
        compare.read_lock_values(path, LOCK_ROWS, NAMES)


def test_missing_values_fail(tmp_path):
    with pytest.raises(compare.CompareError, match="values.csv"):
        compare.read_lock_values(tmp_path / "values.csv", LOCK_ROWS, NAMES)
    with pytest.raises(compare.CompareError, match="no line of pretune_lock_error; the lock bench"):
        compare.read_lock_values(VALUES, ["pretune_lock_error"], NAMES)


@pytest.mark.parametrize("measured, step, miss", [
    # relative bar, 15 % of 2 % is 0.30 %
    (0.02, 0.00301, True), (0.02, 0.00299, False), (0.02, -0.00301, True), (0.02, -0.00299, False),
    # floor of 0.25 % for an error near zero
    (-0.0043, 0.00251, True), (-0.0043, 0.00249, False), (-0.0043, -0.00251, True), (0.0, 0.00249, False),
])
def test_lock_bar_just_past_each_limit(measured, step, miss):
    assert compare.LockRow("tt", "lock_error_a", measured, measured + step).miss is miss


def test_missing_prediction_never_passes():
    row = compare.LockRow("tt", "lock_error_a", -0.0043, None)
    assert row.miss and row.error is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lock_in_either_order(order):
    rows = [compare.LockRow("tt", "lock_error_a", -0.0043, -0.0036),
            compare.LockRow("slow", "lock_error_a", 0.015, -0.0123)][::order]
    assert compare.worst_lock(rows).corner == "slow"
    elements = [compare.LockRow("fast", "lock_error_a", -0.0125, 0.0032),
                compare.LockRow("fast", "lock_error_b", -0.0122, 0.0032)][::order]
    assert compare.worst_lock(elements).name == "lock_error_a"


def fake_prediction(totals):
    def predict(point, corners):
        return [SimpleNamespace(corner=corner, total=totals[corner.name]) for corner in corners]
    return predict


def test_lock_compare_with_fixture():
    corners = [pretune.spice.Corner(name=name) for name in NAMES]
    point = SimpleNamespace(path="point")
    totals = {"tt": -0.0036, "slow": -0.0123, "fast": 0.0032}
    rows, _ = compare.lock_compare(point, corners, VALUES, CONFIG, fake_prediction(totals), samples=False)
    assert [row.miss for row in rows] == [False, False, True, True, True, True]
    assert [row.name for row in rows[:2]] == LOCK_ROWS
    totals["slow"] = None
    rows, _ = compare.lock_compare(point, corners, VALUES, CONFIG, fake_prediction(totals), samples=False)
    assert all(row.miss for row in rows if row.corner == "slow")
    assert "missing" in compare.lock_text(point, rows)


def test_compare_lock_command_fails_without_values(tmp_path, capsys):
    status = cli.main(["compare", str(ROOT / "design" / "sr_tia.yaml"), "--lock", "--values",
                       str(tmp_path / "values.csv"), "--config", str(CONFIG)])
    assert status == 1
    assert "values.csv" in capsys.readouterr().err


def test_unequal_rail_currents_are_refused(edit_design):
    point = sizing.load(edit_design({"pretune.rail_sink": {"model": "sg13_hv_nmos", "w": 6.0, "l": 2.0, "ng": 3}}))
    with pytest.raises(pretune.PretuneError, match="rail source 100 uA and rail sink 75 uA"):
        pretune.predict_lock(point)


@pytest.mark.parametrize("name, value, message", [
    ("r_drive", float("nan"), "r_drive = nan"), ("c_top", 0.0, "c_top at or under zero"),
    ("vgt_low", -0.1, "vgt_low at or under zero"),
])
def test_implausible_deck_readings_fail(name, value, message):
    corner = pretune.spice.Corner(name="tt")
    figures = {key: 1.0 for key in pretune.PARTS}
    pretune._check_readings(corner, "parts", figures)
    figures[name] = value
    with pytest.raises(pretune.PretuneError, match=message):
        pretune._check_readings(corner, "parts", figures)


def test_timing_term_from_the_window_widths():
    # C_u 4.75 pF, C_LO 35 pF, C_X 22 + 3 pF, CU1 and CU2 8.6 ns of the 20 ns cycle, TEST 40 ns:
    # 4.75/39.75 x 0.07 + 4.75/29.75 x 0.07 = 0.008365 + 0.011176
    value = pretune.timing_term(40.0, 8.6, 8.6, 4.75e-12, 35e-12, 22e-12, 3e-12, 50e6)

    assert value == pytest.approx(0.019541, rel=1e-3)


def test_timing_term_short_test_window_locks_low():
    # a TEST window 1 ns short of the two cycles passes 2.5 % less charge
    value = pretune.timing_term(39.0, 10.0, 10.0, 4.75e-12, 35e-12, 22e-12, 3e-12, 50e6)

    assert value == pytest.approx(-0.025, rel=1e-6)


@pytest.mark.parametrize("widths", [(None, 8.6, 8.6), (40.0, float("nan"), 8.6), (40.0, 8.6, -1.0)])
def test_timing_term_without_a_window_fails(widths):
    with pytest.raises(pretune.PretuneError):
        pretune.timing_term(*widths, 4.75e-12, 35e-12, 22e-12, 3e-12, 50e6)
