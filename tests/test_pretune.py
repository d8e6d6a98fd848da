from pathlib import Path

import pytest
import yaml

from niltra import pretune, sizing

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
