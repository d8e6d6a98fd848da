import math
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from niltra import pretune, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
F_C = 50e6
PERIOD = 1 / F_C


def case(name):
    return yaml.safe_load((CASES / name).read_text())


# offset servo

def test_hand_case_servo_residual():
    data = case("lock_servo_hand.yaml")
    tolerance = data["tolerance"]
    stored, level = pretune.servo_level_residual(**data["servo"]["inputs"])
    assert stored == pytest.approx(data["servo"]["expected"]["stored"], rel=tolerance)
    assert level == pytest.approx(data["servo"]["expected"]["level"], rel=tolerance)

    charges = data["charges"]["inputs"]
    start, end, servo = pretune.servo_charges("dummy", tuple(charges["close"]), tuple(charges["link"]),
                                              tuple(charges["switch"]), charges["vdd"])
    expected = data["charges"]["expected"]
    assert (start, end, servo) == pytest.approx((expected["start"], expected["end"], expected["servo"]),
                                                rel=tolerance)

    hold = data["hold"]["inputs"]
    left = pretune.settled(hold["c_hold"], hold["gm"], hold["window"])
    assert left == pytest.approx(data["hold"]["expected"]["left"], rel=tolerance)
    on_hold = pretune.hold_residual(start, end, hold["c_hold"], hold["c_hold"], hold["gm"], hold["window"])
    assert on_hold == pytest.approx(data["hold"]["expected"]["hold"], rel=tolerance)
    on_cm = pretune.replenish_residual(servo, hold["gm"], hold["window"], hold["frame"])
    assert on_cm == pytest.approx(data["hold"]["expected"]["cm"], rel=tolerance)

    residual = stored + level + on_hold + on_cm
    assert residual == pytest.approx(data["residual"], rel=tolerance)
    assert pretune.offset_term(residual, **data["lock"]["inputs"]) == pytest.approx(data["lock"]["expected"],
                                                                                  rel=tolerance)


def test_settled_hold_keeps_only_the_end_charge():
    # a window far longer than C/gm leaves nothing of AZ's start
    assert pretune.hold_residual(1e-15, -0.5e-15, 2e-12, 2e-12, 64e-6, 1e-6) == pytest.approx(-0.25e-3)
    # and a window that settles less holds more of it
    short = pretune.hold_residual(1e-15, 0.0, 2e-12, 2e-12, 64e-6, 5e-9)
    longer = pretune.hold_residual(1e-15, 0.0, 2e-12, 2e-12, 64e-6, 20e-9)
    assert short > longer > 0


def test_bottom_plate_store_leaves_nothing_at_the_end():
    close, link, bottom = (0.94e-15, 0.243e-15), (0.47e-15, 0.121e-15), (1.57e-15, 0.40e-15)
    start, end, servo = pretune.servo_charges("bottom", close, link, bottom, 2.5)
    # 0.94 + 2 x 0.6075 - 0.235 - 0.3025, then nothing, then 0.235 + 0.3025 - 0.47 - 0.6075
    assert (start, end, servo) == pytest.approx((1.6175e-15, 0.0, -0.54e-15))
    with pytest.raises(pretune.PretuneError, match="unknown servo store"):
        pretune.servo_charges("chopper", close, link, bottom, 2.5)


@pytest.mark.parametrize("roles, expected", [
    (("servo_dummy",), "servo_dummy"), (("servo_bottom",), "servo_bottom"), ((), None),
    (("servo_dummy", "servo_bottom"), None),
])
def test_servo_store_role(roles, expected):
    cell = SimpleNamespace(devices=dict.fromkeys(("servo_close", "servo_link") + roles))
    assert pretune.servo_store(cell) == expected


def test_servo_without_gain_fails():
    with pytest.raises(pretune.PretuneError, match="no gain left"):
        pretune.servo_level_residual(-258e-6, 0.5, 2.463e-3, 2.0)
    with pytest.raises(pretune.PretuneError, match="does not move X"):
        pretune.servo_level_residual(-258e-6, 0.0, 2.463e-3, 130.0)
    with pytest.raises(pretune.PretuneError, match="leaves nothing"):
        pretune.replenish_residual(1e-16, 64e-6, 80e-9, 80e-9)


def test_kit_mismatch_coefficients():
    coefficients = pretune.kit_mismatch()
    assert coefficients["sg13_hv_nmos"] == pytest.approx((0.007, 0.005))
    assert coefficients["sg13_hv_pmos"] == pytest.approx((0.0045, 0.004))


def test_kit_without_mismatch_library_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pretune.PretuneError, match="sg13g2_moshv_mismatch.lib"):
        pretune.kit_mismatch()
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    (models / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    with pytest.raises(pretune.PretuneError, match="no sg13g2_hv_nmos_factuo_mm"):
        pretune.kit_mismatch()


def test_pair_sigma_by_hand():
    coefficients = {"sg13_hv_pmos": (0.0045, 0.004), "sg13_hv_nmos": (0.007, 0.005)}
    pair = sizing.Mos("servo_pair", "sg13_hv_pmos", "", 8.0, 2.0, 2)
    load = sizing.Mos("servo_load", "sg13_hv_nmos", "", 4.0, 4.0, 1)
    # pair 4.5 mV / 4 um = 1.125 mV, load 7 / 4 = 1.75 mV, beta 0.1 % and 0.125 % at Id/gm 0.3 V
    value = pretune.pair_sigma(coefficients, pair, 64e-6, 19.2e-6, load, 64e-6)
    expected = math.sqrt(2 * (1.125e-3 ** 2 + (0.3 * 0.001) ** 2 + 1.75e-3 ** 2 + (0.3 * 0.00125) ** 2))
    assert value == pytest.approx(expected)
    assert pretune.pair_sigma(coefficients, pair, 64e-6, 19.2e-6) == \
        pytest.approx(math.sqrt(2 * (1.125e-3 ** 2 + (0.3 * 0.001) ** 2)))
    with pytest.raises(pretune.PretuneError, match="no mismatch coefficient"):
        pretune.pair_sigma({}, pair, 64e-6, 19.2e-6)


def test_servo_sigma_divides_by_the_gain():
    # 2 mV of the amplifier over a slope of 0.5, 1 and 3 mV, over a gain of 100, then 10 uV on NA
    value = pretune.servo_sigma(2e-3, 1e-3, 3e-3, -0.5, 100.0, 10e-6)
    assert value == pytest.approx(math.hypot(math.sqrt(16e-6 + 1e-6 + 9e-6) / 100, 10e-6))


# offset over the frame

def test_offset_term_from_the_frame():
    # e = +143 uV: (2 x 50 - 4 x 0.143) / (2 x 50.143) - 1
    assert pretune.offset_term(143e-6, 0.05) == pytest.approx(-0.0085555, rel=1e-4)
    # a frame of test cycles alone gives -2 e / (V_t + e)
    assert pretune.offset_term(143e-6, 0.05, test=2, frame=2) == pytest.approx(-2 * 143e-6 / 0.050143)
    assert pretune.offset_slope(0.05) == pytest.approx(-60.0)
    with pytest.raises(pretune.PretuneError, match="cannot hold"):
        pretune.offset_term(143e-6, 0.05, test=2, frame=1)
    with pytest.raises(pretune.PretuneError, match="reaches the test voltage"):
        pretune.offset_term(-0.05, 0.05)


# fixed charges

def test_hand_case_float_after_test():
    data = case("lock_float_hand.yaml")
    tolerance = data["tolerance"]
    tau = pretune.decay_time(**data["decay"]["inputs"])
    assert tau == pytest.approx(data["decay"]["expected"], rel=tolerance)
    first = data["decay"]["inputs"]["first"]
    start = first * math.exp((pretune.READINGS_AFTER[0] - pretune.EDGE / 2) / tau)
    assert start == pytest.approx(data["start"], rel=tolerance)
    charge = pretune.floating_charge(start, **data["charge"]["inputs"])
    assert charge == pytest.approx(data["charge"]["expected"], rel=tolerance)
    lock = data["lock"]["inputs"]
    share = charge / (2 * lock["c_u"] * lock["v_t"])
    assert share == pytest.approx(data["lock"]["expected"]["share"], rel=tolerance)
    assert pretune.charge_term(charge, **lock) == pytest.approx(data["lock"]["expected"]["term"], rel=tolerance)


def test_floating_charge_limits():
    # no float, no charge; a long float passes the whole share
    assert pretune.floating_charge(-0.26, 0.45e-9, 0.0, 4200.0, 740.0) == 0
    assert pretune.floating_charge(-0.26, 0.45e-9, -0.05e-9, 4200.0, 740.0) == 0
    assert pretune.floating_charge(-0.26, 0.45e-9, 1e-6, 4200.0, 740.0) == pytest.approx(-0.26 * 0.45e-9 / 4940.0)


@pytest.mark.parametrize("first, second", [(-0.08, -0.15), (-0.15, 0.02), (0.0, 0.0), (float("nan"), -0.07)])
def test_decay_that_is_not_one_fails(first, second):
    with pytest.raises(pretune.PretuneError):
        pretune.decay_time(first, second, 0.3e-9)


def test_charge_term_is_exact():
    assert pretune.charge_term(0.01 * 2 * 4.75e-12 * 0.05, 4.75e-12, 0.05) == pytest.approx(1 / 0.99 - 1)
    assert pretune.charge_term(-0.0343 * 2 * 4.75e-12 * 0.05, 4.75e-12, 0.05) == pytest.approx(1 / 1.0343 - 1)
    with pytest.raises(pretune.PretuneError, match="whole of C_u"):
        pretune.charge_term(2 * 4.75e-12 * 0.05, 4.75e-12, 0.05)


GAP, TEST, FLOAT, TAU, TO_ZERO, TO_DRIVE = 1.0e-9, 40e-9, 1.5e-9, 0.45e-9, 0.18, 0.05


@pytest.mark.parametrize("at, expected", [
    # ZERO on, then just past ZERO's fall the node floats for the whole gap before TEST closes
    (-GAP - 1e-12, TO_ZERO),
    (-GAP + 1e-12, 1 - math.exp(-(GAP - 1e-12) / TAU) * (1 - TO_DRIVE)),
    (-1e-12, 1 - math.exp(-1e-12 / TAU) * (1 - TO_DRIVE)),
    (1e-12, TO_DRIVE),
    (TEST - 1e-12, TO_DRIVE),
    (TEST + 1e-12, 1 - math.exp(-(FLOAT - 1e-12) / TAU) * (1 - TO_ZERO)),
    (TEST + FLOAT + 1e-12, TO_ZERO),
])
def test_drive_share_on_each_side_of_every_edge(at, expected):
    assert pretune.drive_share(at, GAP, TEST, FLOAT, TAU, TO_ZERO, TO_DRIVE) == pytest.approx(expected)


def test_gate_charge_by_hand():
    # switch 3.676 fF x 1.008 V / 2 + 0.347 fF x 2.5 V; dummy -(1.865 x 1.010 + 2 x 0.176 x 2.5) fC
    opening, dummy = pretune.gate_charges(3.676e-15, 1.008, 0.347e-15, 1.865e-15, 1.010, 0.176e-15, 2.5)
    assert opening == pytest.approx(2.72020e-15, rel=1e-5)
    assert dummy == pytest.approx(-2.76365e-15, rel=1e-5)
    # the dummy closing on a floating D sends its charge to X, the switch and the return share ZERO's
    value = pretune.gate_charge(opening, dummy, 0.975, 0.179, 0.866, 0.179)
    assert value == pytest.approx(0.975 * (2.72020 * 0.179 - 2.76365 * 0.866 + 0.04345 * 0.179) * 1e-15, rel=1e-4)
    # every event at the same share cancels over the frame
    assert pretune.gate_charge(opening, dummy, 0.975, 0.179, 0.179, 0.179) == pytest.approx(0, abs=1e-30)


# window timing

def test_frame_model_keeps_the_summing_term():
    args = dict(resistance=1 / (F_C * 4.76e-12), c_u=4.76e-12, c_sum=22e-12, c_int=3e-12, unity=2.6e8, f_c=F_C,
                v_t=0.05)
    nominal = pretune.nominal_dumps(F_C)
    assert [time for dump in nominal for time in dump] == pytest.approx([10e-9, 20e-9, 30e-9, 40e-9])
    assert pretune.dump_position_term(dumps=nominal, **args) == pytest.approx(0, abs=1e-9)
    # at the nominal length from mid-cycle the position term is zero, whatever the length
    assert pretune.dump_position_term(dumps=[(10e-9, 18.5e-9), (30e-9, 38.5e-9)], **args) == \
        pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("shift", [1e-9, -1e-9])
def test_later_cu2_end_locks_lower(shift):
    args = dict(resistance=1 / (F_C * 4.76e-12), c_u=4.76e-12, c_sum=22e-12, c_int=3e-12, unity=2.6e8, f_c=F_C,
                v_t=0.05)
    dumps = [(9.6e-9 + shift, 18.1e-9 + shift), (29.6e-9 + shift, 38.1e-9 + shift)]
    value = pretune.dump_position_term(dumps=dumps, **args)
    base = pretune.dump_position_term(dumps=[(9.6e-9, 18.1e-9), (29.6e-9, 38.1e-9)], **args)
    # a later end samples X after more of the element's charge, so C_u takes more and R locks lower
    assert (value < base) == (shift > 0)
    assert 0.001 < abs(value - base) < 0.01


@pytest.mark.parametrize("dumps, message", [
    ([(10e-9, 18e-9)], "ordered windows"), ([(10e-9, 18e-9), (17e-9, 38e-9)], "ordered windows"),
    ([(30e-9, 38e-9), (10e-9, 18e-9)], "ordered windows"), ([(10e-9, 18e-9), (70e-9, 81e-9)], "after the frame"),
    ([(0.0, 18e-9), (30e-9, 38e-9)], "dump time"), ([(10e-9, float("nan")), (30e-9, 38e-9)], "dump time"),
])
def test_bad_dump_windows_fail(dumps, message):
    with pytest.raises(pretune.PretuneError, match=message):
        pretune.dump_position_term(1 / (F_C * 4.76e-12), 4.76e-12, 22e-12, 3e-12, 2.6e8, F_C, 0.05, dumps)


# readings and totals

@pytest.mark.parametrize("name, value, message", [
    ("float_first", float("nan"), "float_first = nan"), ("az_ns", 0.0, "az_ns at or under zero"),
    ("close_ns", -1.0, "close_ns at or under zero"),
])
def test_implausible_new_readings_fail(name, value, message):
    corner = pretune.spice.Corner(name="tt")
    figures = {key: -1.0 if key in pretune.SIGNED else 1.0 for key in pretune.CLOCK + pretune.DRIVE}
    pretune._check_readings(corner, "clock", figures)
    figures[name] = value
    with pytest.raises(pretune.PretuneError, match=message):
        pretune._check_readings(corner, "clock", figures)


def test_sample_extremes():
    corner = pretune.spice.Corner(name="tt")
    terms = {name: 0.001 for name, _ in pretune.LOCK_TERMS}
    lock = pretune.Lock(corner, terms, spread=0.002)
    total = 0.001 * len(pretune.LOCK_TERMS)
    assert lock.extremes == pytest.approx((total - 2.2 * 0.002, total + 2.2 * 0.002))
    assert pretune.Lock(corner, terms).extremes is None
    terms["offset"] = None
    assert pretune.Lock(corner, terms, spread=0.002).extremes is None


def test_decks_render_for_the_design_point():
    point = sizing.load(ROOT / "design" / "sr_tia.yaml")
    corner = pretune.spice.Corner(name="tt")
    jobs = pretune.lock_decks(point, corner, 1.05, 1.87)
    assert set(jobs) == {"parts", "chord", "amplifier", "drive", "servo", "clock"}
    drive, _, expected = jobs["drive"]
    assert expected == list(pretune.DRIVE)
    ports = next(line for line in drive.splitlines() if line.startswith(".subckt sr_cell")).split()[2:]
    for copy in ("a", "b"):
        line = next(line for line in drive.splitlines() if line.startswith(f"X{copy} "))
        assert len(line.split()) == len(ports) + 2
    servo, _, expected = jobs["servo"]
    assert expected == list(pretune.SERVO)
    store = pretune.servo_store(point.pretune)
    assert f"XSU ns vdd ns 0 {point.pretune[store].model} {point.pretune[store].spice()}" in servo
    clock, _, expected = jobs["clock"]
    assert all(f'echo "{name} = ' in clock for name in expected)


def drive_inputs(**clock_changes):
    drive = {"float_first": -0.1513, "float_second": -0.0784, "gap_first": -0.0287, "gap_second": -0.0147,
             "r_zero_switch": 738.2, "r_pretune_switch": 149.0, "gate_cox": 3.676e-15, "gate_vgt": 1.008,
             "gate_cov": 0.347e-15, "dummy_cox": 1.865e-15, "dummy_vgt": 1.010, "dummy_cov": 0.176e-15,
             "element_cox": 12.63e-15}
    sr_cell = {"gate_switch": sizing.Mos("gate_switch", "sg13_hv_pmos", "", 2.0, 0.4, 1),
               "gate_dummy": sizing.Mos("gate_dummy", "sg13_hv_pmos", "", 1.0, 0.4, 1),
               "triode_out": sizing.Mos("triode_out", "sg13_hv_nmos", "", 5.74, 1.0, 2)}
    clock = {"test_ns": 39.834, "gap_ns": 1.077, "float_ns": 1.591, "open_ns": -1.288, "dummy_ns": -0.391,
             "close_ns": 60.083, "release_ns": 63.458, **clock_changes}
    return (drive, {"r_drive": 79.2, "c_hold": 1.004e-12}, {"r_zero": 4211.8}, SimpleNamespace(f_c=50.0), sr_cell,
            2.5, clock, 4.751e-12, 0.04976)


def test_drive_terms_from_readings():
    terms, details = pretune.drive_terms(*drive_inputs())
    # the float of the hand case, with the deck's own readings in place of the rounded ones
    assert details["float_charge"] == pytest.approx(-23.30e-15, rel=2e-3)
    assert terms["float"] == pytest.approx(-0.04696, rel=2e-3)
    assert details["gap_charge"] < 0 and terms["gap"] < 0
    # the dummy closes 0.39 ns before TEST on a floating D, so the gate's charge is that of the dummy
    assert details["gate_charge"] < 0
    _, without_clock = pretune.drive_terms(*drive_inputs()[:6], None, 4.751e-12, 0.04976)
    assert "float_charge" not in without_clock


@pytest.mark.parametrize("name, value", [("close_ns", 41.0), ("release_ns", 79.2)])
def test_gate_closing_outside_zero_fails(name, value):
    with pytest.raises(pretune.PretuneError, match="outside ZERO"):
        pretune.drive_terms(*drive_inputs(**{name: value}))
    # just inside ZERO's Z1 and Z2
    inside = {"close_ns": 39.834 + 1.591 + 0.001, "release_ns": 80.0 - 1.077 - 0.001}[name]
    pretune.drive_terms(*drive_inputs(**{name: inside}))
