from pathlib import Path

import pytest

from niltra import hold, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TT = spice.Corner(name="tt")
HOLD_TIME = 64 / 50e6
READINGS = {"i_leak": 1e-15, "switch_vgt": 1.0, "switch_cox": 3.6e-15, "switch_cov": 3.5e-16,
            "dummy_vgt": 1.0, "dummy_cox": 1.8e-15, "dummy_cov": 1.75e-16}


def node(name="tt", leak=1e-13, overdrive=0.2, dummy_cox=1.8e-15):
    return hold.Node(spice.Corner(name=name), 1.9, overdrive, 2e-12, leak,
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
        hold.read(TT, readings, 1.9, 0.2, 2e-12)
    with pytest.raises(hold.HoldError, match="switch_vgt"):
        hold.read(TT, dict(READINGS, switch_vgt=-0.3), 1.9, 0.2, 2e-12)
    with pytest.raises(hold.HoldError, match="C_H"):
        hold.read(TT, READINGS, 1.9, 0.2, -2e-12)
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
    # second simulation: switch and dummy opening onto the present C_H at tt
    steps = hold.step(point, typical)
    assert hold.within(steps["switch"], typical.switch_charge / typical.c_h)
    assert hold.within(steps["dummy"], typical.dummy_charge / typical.c_h)
    # the net is a small difference, so only check the hand value is not the optimistic one
    assert abs(steps["both"]) <= hold.STEP_TOLERANCE * abs(typical.charge / typical.c_h)


def test_design_point_table(point):
    text = hold.main_text(point)
    assert "smallest C_H" in text
    with pytest.raises(hold.HoldError, match="fails at"):
        hold.main_text(point, share=0.001)
