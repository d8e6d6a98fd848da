from pathlib import Path
from types import SimpleNamespace

import pytest

from niltra import cli, hold, sizing, spice, triode

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TT = spice.Corner(name="tt")
HOLD_TIME = 64 / 50e6
PLATE = sizing.Cap("hold_cap", "cap_cmim", "cmim", 2.0, 36.51)
# 1.5 fF/um2 x 36.51 um x 36.51 um + 40 aF/um x 146.04 um
PLATE_TYP = 2.0053117e-12
READINGS = {"i_leak": 1e-15, "c_h": 2.0053e-12, "switch_vgt": 1.0, "switch_cox": 3.6e-15, "switch_cov": 3.5e-16,
            "dummy_vgt": 1.0, "dummy_cox": 1.8e-15, "dummy_cov": 1.75e-16}


def node(name="tt", leak=1e-13, overdrive=0.2, dummy_cox=1.8e-15, c_h=2e-12):
    return hold.Node(spice.Corner(name=name), 1.9, overdrive, c_h, leak,
                     1.0, 3.6e-15, 3.5e-16, 1.0, dummy_cox, 1.75e-16)


@pytest.fixture(scope="module")
def point():
    return sizing.load(ROOT / "design" / "sr_tia.yaml")


@pytest.fixture(scope="module")
def typical(point):
    return hold.nodes(point, [TT])[0]


def test_hand_terms():
    # switch: 3.6 fF x 1 V / 2 + 0.35 fF x 2.5 V = 2.675 fC; dummy: 1.8 fC + 0.875 fC
    sample = node()
    assert sample.switch_charge == pytest.approx(2.675e-15)
    assert sample.dummy_charge == pytest.approx(-2.675e-15)
    assert sample.charge == pytest.approx(0, abs=1e-24)
    droop_error, feedthrough_error = hold.errors(sample, HOLD_TIME)
    assert droop_error == pytest.approx(1e-13 * HOLD_TIME / 2e-12 / 0.2)
    assert feedthrough_error == pytest.approx(0, abs=1e-12)


def test_case_just_past_share_fails():
    sample = node(dummy_cox=1.0e-15)
    total = sum(hold.errors(sample, HOLD_TIME))
    share = total / hold.LOCK_ERROR
    assert hold.ok(sample, HOLD_TIME, share)
    assert not hold.ok(sample, HOLD_TIME, share / 1.01)
    assert hold.smallest(sample, HOLD_TIME, share) == pytest.approx(2e-12)
    assert hold.smallest(sample, HOLD_TIME, share / 2) == pytest.approx(4e-12)


def test_worst_corner_in_both_orders():
    quiet, leaky = node("cold", leak=1e-15), node("hot", leak=1e-11)
    assert hold.worst([quiet, leaky], HOLD_TIME).corner.name == "hot"
    assert hold.worst([leaky, quiet], HOLD_TIME).corner.name == "hot"
    wide, narrow = node("slow", overdrive=0.35, dummy_cox=1.0e-15), node("fast", overdrive=0.15, dummy_cox=1.0e-15)
    assert hold.worst([wide, narrow], HOLD_TIME).corner.name == "fast"
    assert hold.worst([narrow, wide], HOLD_TIME).corner.name == "fast"
    with pytest.raises(hold.HoldError):
        hold.worst([], HOLD_TIME)


def test_worst_corner_by_cap_in_both_orders():
    # same charge and leakage, so the corner with the smaller C_H must govern
    large = node("wcs", dummy_cox=1.0e-15, c_h=2.2e-12)
    small = node("bcs", dummy_cox=1.0e-15, c_h=1.8e-12)
    assert hold.worst([large, small], HOLD_TIME).corner.name == "bcs"
    assert hold.worst([small, large], HOLD_TIME).corner.name == "bcs"


def test_plate_hand_value():
    assert hold.expected_cap("ihp-sg13g2", PLATE, 1.0) == pytest.approx(PLATE_TYP, rel=1e-6)
    assert hold.expected_cap("ihp-sg13g2", PLATE, 1.1) == pytest.approx(PLATE_TYP + 0.1 * 1.9994700e-12, rel=1e-6)
    with pytest.raises(hold.HoldError, match="nokit"):
        hold.expected_cap("nokit", PLATE, 1.0)
    with pytest.raises(hold.HoldError, match="rppd"):
        hold.expected_cap("ihp-sg13g2", sizing.Cap("hold_cap", "rppd", "rppd", 2.0, 36.51), 1.0)
    with pytest.raises(hold.HoldError, match="cap factor"):
        hold.expected_cap("ihp-sg13g2", PLATE, float("nan"))


def test_cap_just_past_bound_fails():
    edge = 1 + hold.CAP_TOLERANCE
    for factor in (edge * 0.999, 1 / edge * 1.001, 2 - edge * 0.999):
        found = hold.read(TT, dict(READINGS, c_h=PLATE_TYP * factor), 1.9, 0.2, PLATE_TYP)
        assert found.c_h == pytest.approx(PLATE_TYP * factor)
    for factor in (edge * 1.001, 2 - edge * 1.001, 1e-12, 1e12):
        with pytest.raises(hold.HoldError, match="C_H .* is not within"):
            hold.read(TT, dict(READINGS, c_h=PLATE_TYP * factor), 1.9, 0.2, PLATE_TYP)


def test_missing_or_garbled_cap_fails():
    readings = dict(READINGS)
    del readings["c_h"]
    with pytest.raises(hold.HoldError, match="c_h not read"):
        hold.read(TT, readings, 1.9, 0.2, PLATE_TYP)
    for value in (float("nan"), float("inf"), 0.0, -PLATE_TYP):
        with pytest.raises(hold.HoldError, match="c_h"):
            hold.read(TT, dict(READINGS, c_h=value), 1.9, 0.2, PLATE_TYP)
    with pytest.raises(hold.HoldError, match="expected C_H"):
        hold.read(TT, READINGS, 1.9, 0.2, float("nan"))
    text = (CASES / "hold_cap_garbled.out").read_text()
    with pytest.raises(spice.SpiceError, match="c_h has no number"):
        spice.parse(text, "hold_tt", list(hold.FIGURES))
    with pytest.raises(spice.SpiceError, match="c_h not printed"):
        spice.parse(text.replace("c_h = 2.00531E-12F\n", ""), "hold_tt", list(hold.FIGURES))


def test_garbled_output_fails():
    text = (CASES / "hold_garbled.out").read_text()
    with pytest.raises(spice.SpiceError, match="switch_cox"):
        spice.parse(text, "hold_tt", list(hold.FIGURES))
    with pytest.raises(spice.SpiceError, match="not printed"):
        spice.parse("i_leak = 1e-15\n", "hold_tt", list(hold.FIGURES))


def test_missing_or_implausible_reading_fails():
    readings = dict(READINGS)
    del readings["dummy_cov"]
    with pytest.raises(hold.HoldError, match="dummy_cov not read"):
        hold.read(TT, readings, 1.9, 0.2, PLATE_TYP)
    with pytest.raises(hold.HoldError, match="switch_vgt"):
        hold.read(TT, dict(READINGS, switch_vgt=-0.3), 1.9, 0.2, PLATE_TYP)
    with pytest.raises(hold.HoldError, match="share"):
        hold.limit("0.2")


def test_missing_hold_cap_fails(edit_design):
    with pytest.raises(sizing.SizingError, match="sr_cell.hold_cap"):
        sizing.load(edit_design(drop=["sr_cell.hold_cap"]))


def test_tolerance_catches_factor_two():
    assert hold.within(1.3e-3, 1.0e-3)
    assert not hold.within(2.0e-3, 1.0e-3)
    assert not hold.within(0.5e-3, 1.0e-3)
    assert not hold.within(-1.0e-3, 1.0e-3)


def test_step_against_transient(point, typical):
    # second simulation: switch and dummy opening onto the drawn cap_cmim at tt
    steps = hold.step(point, typical)
    assert hold.within(steps["switch"], typical.switch_charge / typical.c_h)
    assert hold.within(steps["dummy"], typical.dummy_charge / typical.c_h)
    # the net is a small difference, so only check the hand value is not the optimistic one
    assert abs(steps["both"]) <= hold.STEP_TOLERANCE * abs(typical.charge / typical.c_h)


def test_mismatch_deck_is_seeded(point, typical):
    text = hold.step_deck(point, typical, seed=7)
    assert ".lib cornerMOShv.lib mos_tt_mismatch" in text and ".lib cornerCAP.lib cap_typ_mismatch" in text
    assert ".lib cornerHBT.lib hbt_typ\n" in text and ".option seed=7" in text
    assert "_mismatch" not in hold.step_deck(point, typical) and "seed" not in hold.step_deck(point, typical)
    first, again, other = (hold.steps(figures) for figures in spice.run_many(
        [(hold.step_deck(point, typical, seed=seed), f"hold_seed_{index}", list(hold.STEPS))
         for index, seed in enumerate((7, 7, 8))]))
    assert first == again
    assert first["both"] != other["both"]


def test_design_point_table(point):
    corners = spice.corners()
    text, failures, found = hold.report(point, corners, extra=[64, 40])
    assert "smallest C_H" in text and not failures
    own = point.clockgen.divide
    assert f"the sizing point uses divide {own}" in text and text.count("(the sizing point's)") == 2
    for divide in (64, 40):
        assert f"divide {divide}: hold" in text or f"divide {divide} (the sizing point's): hold" in text
        assert f"divide {divide}{hold.own_label(divide, own)} passes at every corner" in text
    # C_H as simulated at each corner's cap section against the plate's hand value
    factors = triode.cap_factors()
    plate = point.sr_cell["hold_cap"]
    for corner, reading in zip(corners, found):
        assert reading.c_h == pytest.approx(hold.expected_cap(point.kit, plate, factors[corner.cap]), rel=1e-3)
    assert max(reading.c_h for reading in found) / min(reading.c_h for reading in found) > 1.2
    with pytest.raises(hold.HoldError, match="fails at"):
        hold.main_text(point, share=0.001)


def stub(divide=40, f_c=50.0, clockgen=True):
    return SimpleNamespace(path="stub.yaml", pretune=SimpleNamespace(f_c=f_c),
                           clockgen=SimpleNamespace(divide=divide) if clockgen else None,
                           sr_cell={"hold_cap": PLATE})


def test_hold_time_follows_divide(point):
    # 40 / 50 MHz = 0.8 us, 64 / 50 MHz = 1.28 us
    assert hold.hold_time(stub(40)) == pytest.approx(0.8e-6)
    assert hold.hold_time(stub(64)) == pytest.approx(1.28e-6)
    assert hold.hold_time(stub(40), 64) == pytest.approx(1.28e-6)
    assert hold.hold_time(stub(64), 40) == pytest.approx(0.8e-6)
    assert hold.hold_time(point) == pytest.approx(point.clockgen.divide / 50e6)
    sample = node(leak=1e-10)
    # 1e-10 A x 0.8 us / 2 pF = 40 uV, over 0.2 V
    assert hold.errors(sample, hold.hold_time(stub(40)))[0] == pytest.approx(2e-4)
    assert hold.errors(sample, hold.hold_time(stub(64)))[0] == pytest.approx(3.2e-4)


def test_divide_just_past_droop_bound_fails():
    # the share puts the bound at 2e-4, exactly the droop at 40 cycles
    sample = node("hot", leak=1e-10)
    _, inside = hold.divide_table(stub(40), [sample], 40, 40, share=0.01)
    _, past = hold.divide_table(stub(40), [sample], 44, 40, share=0.01)
    assert inside == [] and past == ["hot"]
    lines, _ = hold.divide_table(stub(40), [sample], 44, 40, share=0.01)
    assert lines[0] == "divide 44: hold 0.88 us" and lines[2].endswith("NO")
    lines, _ = hold.divide_table(stub(40), [sample], 40, 40, share=0.01)
    assert lines[0] == "divide 40 (the sizing point's): hold 0.80 us" and lines[2].endswith("yes")


def test_worst_corner_changes_with_divide_in_both_orders():
    # fixed feedthrough of 0.8 fC / 2 pF / 0.2 V = 2e-3 against a droop of 1.6e-3 at 40 and 2.56e-3 at 64
    charged, leaky = node("fast", leak=0.0, dummy_cox=1.0e-15), node("hot", leak=8e-10)
    for divide, name in ((40, "fast"), (64, "hot")):
        held_for = hold.hold_time(stub(), divide)
        assert hold.worst([charged, leaky], held_for).corner.name == name
        assert hold.worst([leaky, charged], held_for).corner.name == name


def test_divides_keep_the_sizing_point_own():
    assert hold.divides(stub(64), [64, 40]) == (64, [64, 40])
    assert hold.divides(stub(40), [64, 40]) == (40, [64, 40])
    assert hold.divides(stub(40), [64]) == (40, [40, 64])
    assert hold.divides(stub(40)) == (40, [40])
    assert hold.parse_divides(["64,40"]) == [64, 40]
    assert hold.parse_divides(["64", " 40 ,64"]) == [64, 40]


def test_missing_clockgen_fails(edit_design):
    with pytest.raises(hold.HoldError, match="clockgen: missing"):
        hold.hold_time(stub(clockgen=False))
    with pytest.raises(hold.HoldError, match="clockgen: missing"):
        hold.divides(stub(clockgen=False), [64])
    bare = sizing.load(edit_design(drop=["clockgen"]))
    with pytest.raises(hold.HoldError, match="clockgen: missing"):
        hold.report(bare, [TT])
    assert cli.main(["hold", str(edit_design(drop=["clockgen"])), "--divide", "64"]) == 1


@pytest.mark.parametrize("divide", ["64", 64.0, True, None, 42, 4, 0, -40])
def test_garbled_divide_of_point_fails(divide):
    with pytest.raises(hold.HoldError, match="clockgen.divide"):
        hold.hold_time(stub(divide))
    if divide is not None:
        with pytest.raises(hold.HoldError, match="divide"):
            hold.hold_time(stub(40), divide)


@pytest.mark.parametrize("text", ["64,forty", "64,,40", "6 4", "64.0", "-40", "+40", "", "0x40", "4_0",
                                  "\u0664\u0660", "42", "4"])
def test_garbled_divide_option_fails(text):
    with pytest.raises(hold.HoldError, match="--divide"):
        hold.parse_divides([text])
    assert cli.main(["hold", str(ROOT / "design" / "sr_tia.yaml"), "--divide", text]) == 1
