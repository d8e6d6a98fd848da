import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from niltra import cli, hold, sidelobes, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DERIVED = ["sidelobes_half_droop.yaml", "sidelobes_design_point.yaml",
           "sidelobes_theta_quarter.yaml", "sidelobes_near_limit.yaml"]


def case(name):
    data = yaml.safe_load((CASES / name).read_text())
    point = sidelobes.load(CASES / name)
    args = (point.period, point.gate_tau, point.filter_tau, point.theta)
    return point, args, data["expect"], data["tolerance"]


@pytest.mark.parametrize("name", DERIVED)
def test_matches_hand_derivation(name):
    point, args, expect, tolerance = case(name)

    def near(value):
        return pytest.approx(value, rel=tolerance, abs=1e-7)

    if "coefficient_zero" in expect:
        assert sidelobes.coefficient_zero(*args) == near(expect["coefficient_zero"])
    for k, (real, imaginary) in expect.get("coefficient", {}).items():
        value = sidelobes.coefficient(k, *args)
        assert value.real == near(real)
        assert value.imag == near(imaginary)
    for k, gamma in expect.get("sidelobe", {}).items():
        assert sidelobes.sidelobe(k, *args) == near(gamma)
    for k, gamma in expect.get("sidelobe_approx", {}).items():
        assert sidelobes.sidelobe_approx(k, *args) == near(gamma)
    assert sidelobes.error_bound(point.period, point.gate_tau, point.theta) == near(expect["error_bound"])


@pytest.mark.parametrize("name", ["sidelobes_half_droop.yaml", "sidelobes_theta_quarter.yaml"])
@pytest.mark.parametrize("k", [1, 2, 3])
def test_closed_form_matches_integral(name, k):
    _, args, _, _ = case(name)
    closed = sidelobes.coefficient(k, *args)
    assert sidelobes.coefficient_numeric(k, *args) == pytest.approx(closed, rel=1e-8, abs=1e-12)


def test_mean_matches_integral():
    _, args, _, _ = case("sidelobes_theta_quarter.yaml")
    mean = sidelobes.coefficient_numeric(0, *args)
    assert mean.real == pytest.approx(sidelobes.coefficient_zero(*args), rel=1e-9)
    assert abs(mean.imag) < 1e-12


def test_approximation_converges_for_slow_gate():
    args = (1e-3, 10.0, 1e-6, 0.5)
    for k in (1, 4):
        assert sidelobes.sidelobe(k, *args) == pytest.approx(sidelobes.sidelobe_approx(k, *args), rel=1e-6)
    assert sidelobes.sidelobe(1, *args) / sidelobes.sidelobe(2, *args) == pytest.approx(4.0, rel=1e-6)


def test_past_droop_limit_is_refused():
    with pytest.raises(sidelobes.SidelobeError, match=r"past ln\(\(1\+theta\)/theta\) = 1.099"):
        sidelobes.load(CASES / "sidelobes_past_limit.yaml")
    with pytest.raises(sidelobes.SidelobeError, match="turns off"):
        sidelobes.error_bound(math.log(3.0) * 1.0001, 1.0, 0.5)


def test_theta_zero_has_no_limit():
    assert sidelobes.limit_ratio(0.0) == math.inf
    assert sidelobes.error_bound(5.0, 1.0, 0.0) == pytest.approx(math.exp(5.0) - 1.0)


def test_missing_key():
    with pytest.raises(sidelobes.SidelobeError, match=r"point\.theta: missing"):
        sidelobes.load(CASES / "sidelobes_missing.yaml")


def test_broken_yaml(tmp_path):
    path = tmp_path / "broken.yaml"
    path.write_text("point:\n  period: 1.0\n    gate_tau: 2.0\n")
    with pytest.raises(sidelobes.SidelobeError, match="not valid YAML"):
        sidelobes.load(path)


def test_garbled_number():
    with pytest.raises(sidelobes.SidelobeError, match=r"point\.gate_tau: not a number \('1000 s'\)"):
        sidelobes.load(CASES / "sidelobes_garbled.yaml")


@pytest.mark.parametrize("node, message", [
    ({"period": 1.0, "gate_tau": 1.0, "filter_tau": 1.0, "theta": 0.5, "tau": 1.0}, r"point\.tau: unknown key"),
    ({"period": -1.0, "gate_tau": 1.0, "filter_tau": 1.0, "theta": 0.5}, "period must be positive"),
    ({"period": 1.0, "gate_tau": 1.0, "filter_tau": 1.0, "theta": -0.1}, "theta must not be negative"),
    ({"period": 1.0, "gate_tau": True, "filter_tau": 1.0, "theta": 0.5}, "not a number"),
    ([1.0, 2.0], "not a mapping"),
])
def test_bad_point(node, message):
    with pytest.raises(sidelobes.SidelobeError, match=message):
        sidelobes.read_point(node)


@pytest.mark.parametrize("k", [0, -1, 1.5, "1", "one", None])
def test_bad_order(k):
    with pytest.raises(sidelobes.SidelobeError, match="whole number"):
        sidelobes.sidelobe(k, 1.0, 10.0, 1.0, 0.5)


def test_main_text():
    point, _, _, _ = case("sidelobes_design_point.yaml")
    text = sidelobes.main_text(point, harmonics=3)
    assert "3.7976e-02" in text
    assert "-28.4" in text
    assert "1.5015e-03" in text
    assert "outside its assumption" not in text

    point, _, _, _ = case("sidelobes_half_droop.yaml")
    assert "outside its assumption" not in sidelobes.main_text(point)
    slow = sidelobes.Point(period=2.0, gate_tau=1.0, filter_tau=1.0, theta=0.0)
    assert "outside its assumption" in sidelobes.main_text(slow)


# sizing point at each divide

HAND = yaml.safe_load((CASES / "sidelobes_sizing_hand.yaml").read_text())
PLATE = sizing.Cap("hold_cap", "cap_cmim", "cmim", 2.0, 36.51)


def stub(divide=40, cap_array=True, clockgen=True):
    figures = HAND["sizing"]
    return SimpleNamespace(path="stub.yaml", pretune=SimpleNamespace(f_c=figures["f_c"], c_u=figures["c_u"]),
                           cap_array=SimpleNamespace(c_f=figures["c_f"]) if cap_array else None,
                           clockgen=SimpleNamespace(divide=divide) if clockgen else None,
                           sr_cell={"hold_cap": PLATE})


def held(name="tt", **changes):
    figures = dict(HAND["node"], **changes)
    return hold.Node(spice.Corner(name=name), 1.9, figures["overdrive"], figures["c_h"], figures["leak"],
                     1.0, 3.6e-15, 3.5e-16, 1.0, 1.8e-15, 1.75e-16, figures["threshold"])


def test_sizing_point_hand_values():
    expect, tolerance = HAND["expect"], HAND["tolerance"]
    tau = sidelobes.filter_tau(stub())
    assert tau == pytest.approx(expect["filter_tau"], rel=tolerance)
    for divide in (40, 64):
        period = hold.hold_time(stub(), divide)
        assert period == pytest.approx(expect[divide]["period"], rel=1e-12)
        point = sidelobes.element(held(), period, tau)
        assert point.gate_tau == pytest.approx(expect["gate_tau"], rel=1e-12)
        assert point.theta == pytest.approx(expect["theta"], rel=1e-12)
        row = sidelobes.rows([held()], period, tau)[0]
        assert row.gamma == pytest.approx(expect[divide]["sidelobe"], rel=tolerance)
        assert sidelobes.decibels(row.gamma) == pytest.approx(expect[divide]["decibels"], abs=0.005)
        assert row.bound == pytest.approx(expect[divide]["error_bound"], rel=tolerance)
    # a gate that leaks upward gives the same figures
    assert sidelobes.element(held(leak=-2e-12), 0.8e-6, tau) == sidelobes.element(held(), 0.8e-6, tau)


def test_divide_just_past_spur_limit_fails():
    limit = sidelobes.decibels(sidelobes.rows([held()], 0.8e-6, sidelobes.filter_tau(stub()))[0].gamma)
    _, inside, _ = sidelobes.divide_table(stub(), [held("hot")], 40, 40, limit)
    _, past, _ = sidelobes.divide_table(stub(), [held("hot")], 44, 40, limit)
    assert inside == [] and past == ["hot"]
    text, failures = sidelobes.sizing_report(stub(), [held("hot")], [64, 40], limit=-70.0)
    assert failures == {64: ["hot"]}
    assert "divide 64 fails at hot" in text
    assert "divide 40 (the sizing point's) passes, largest first sidelobe -72.3 dBc at hot against -70 dBc" in text


def test_divide_just_past_turn_off_is_refused():
    # theta = 4 turns the device off past T/T_G = ln(5/4) = 0.2231; T_G = 2 pF x 1 V / 0.54 uA = 3.704 us,
    # so 40 cycles give 0.216 and 44 cycles 0.238
    leaky = held("hot", leak=5.4e-7)
    inside, = sidelobes.rows([leaky], 0.8e-6, 1e-9)
    past, = sidelobes.rows([leaky], 0.88e-6, 1e-9)
    assert inside.point is not None and past.point is None and "turns off" in past.refused
    lines, failures, _ = sidelobes.divide_table(stub(), [leaky, held("cold")], 44, 40, 0.0)
    assert failures == ["hot"] and any(line.startswith("hot      refused: period/gate_tau") for line in lines)


def test_worst_corner_in_both_orders():
    tau = sidelobes.filter_tau(stub())
    quiet, leaky = sidelobes.rows([held("cold", leak=1e-15), held("hot", leak=1e-12)], 0.8e-6, tau)
    assert sidelobes.worst([quiet, leaky]).corner == "hot"
    assert sidelobes.worst([leaky, quiet]).corner == "hot"
    # same leakage, so the smaller overdrive moves R most
    wide, narrow = sidelobes.rows([held("slow", overdrive=0.35), held("fast", overdrive=0.15)], 0.8e-6, tau)
    assert sidelobes.worst([wide, narrow]).corner == "fast"
    assert sidelobes.worst([narrow, wide]).corner == "fast"
    refused = sidelobes.Row("ss", refused="turns off")
    assert sidelobes.worst([refused, quiet]).corner == "cold"
    with pytest.raises(sidelobes.SidelobeError, match="no corner"):
        sidelobes.worst([refused])


def test_missing_sizing_input_fails():
    with pytest.raises(hold.HoldError, match="clockgen: missing"):
        sidelobes.sizing_text(stub(clockgen=False), limit=-40.0)
    with pytest.raises(hold.HoldError, match="clockgen.divide"):
        sidelobes.sizing_text(stub(divide="40"), limit=-40.0)
    with pytest.raises(sidelobes.SidelobeError, match="cap_array: missing"):
        sidelobes.sizing_text(stub(cap_array=False), limit=-40.0)
    with pytest.raises(sidelobes.SidelobeError, match="V_T"):
        sidelobes.element(replace(held(), threshold=None), 0.8e-6, 1e-9)
    for leak in (0.0, float("nan")):
        with pytest.raises(sidelobes.SidelobeError, match="gives no T_G"):
            sidelobes.element(held(leak=leak), 0.8e-6, 1e-9)
    with pytest.raises(sidelobes.SidelobeError, match="theta must not be negative"):
        sidelobes.element(held(threshold=-0.1), 0.8e-6, 1e-9)


def test_spur_limit():
    assert sidelobes.spur_limit() == -40.0


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nname = \"thd\"\nmax = 1.0\nunit = \"%\"\n", "switching_spur: missing"),
    ("[[spec]]\nname = \"switching_spur\"\nmax = \"-40 dBc\"\nunit = \"dBc\"\n", "not a level"),
    ("[[spec]]\nname = \"switching_spur\"\nmax = 40\nunit = \"dBc\"\n", "not a level"),
    ("[[spec]]\nname = \"switching_spur\"\nunit = \"dBc\"\n", "not a level"),
    ("[[spec]]\nname = \"switching_spur\"\nmax = -40\nunit = \"dB\"\n", "not dBc"),
    ("[[spec]]\nname = \"switching_spur\"\nmax = -40\nunit = \"dBc\"\n" * 2, "more than once"),
    ("[[spec]\nname = \"switching_spur\"\n", "switching_spur.toml"),
])
def test_garbled_spur_limit_fails(tmp_path, text, message):
    path = tmp_path / "switching_spur.toml"
    path.write_text(text)
    with pytest.raises(sidelobes.SidelobeError, match=message):
        sidelobes.spur_limit(path)
    with pytest.raises(sidelobes.SidelobeError, match="No such file"):
        sidelobes.spur_limit(tmp_path / "none.toml")


def test_command_forms():
    assert cli.main(["sidelobes", str(CASES / "sidelobes_design_point.yaml"), "--harmonics", "2"]) == 0
    assert cli.main(["sidelobes", str(CASES / "sidelobes_design_point.yaml"), "--divide", "40"]) == 1
    assert cli.main(["sidelobes"]) == 1
    design = str(ROOT / "design" / "sr_tia.yaml")
    assert cli.main(["sidelobes", str(CASES / "sidelobes_design_point.yaml"), "--sizing", design]) == 1
    assert cli.main(["sidelobes", "--sizing", design, "--divide", "64,forty"]) == 1


def test_design_point_both_divides():
    point = sizing.load(ROOT / "design" / "sr_tia.yaml")
    text = sidelobes.sizing_text(point, extra=[64, 40])
    own = point.clockgen.divide
    assert f"the sizing point uses divide {own}" in text
    for divide in (64, 40):
        assert f"divide {divide}{hold.own_label(divide, own)} passes, largest first sidelobe" in text
