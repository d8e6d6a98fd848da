import math
from pathlib import Path

import pytest
import yaml

from niltra import sidelobes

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
