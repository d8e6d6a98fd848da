from pathlib import Path
from types import SimpleNamespace

import pytest

from niltra import bench, compare, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
POINT = sizing.load(ROOT / "design" / "sr_tia.yaml")
CORNERS = [spice.Corner(name="tt"), spice.Corner(name="slow", process="ss")]
SIMULATED = {"zt_dbohm": 72.0, "bw_mhz": 400.0, "peaking_db": 0.2, "inoise_pa": 2.5, "vce_max_v": 0.9,
             "idd_ma": 2.3}


def result(corner, figures):
    return bench.Result(corner, 1.05, 4.75, (figures, dict(figures)))


def fake_compare(predicted_by_corner, simulated=SIMULATED):
    def simulate(point, corners):
        return [result(corner, simulated) for corner in corners]

    def predict(point, corners):
        return [SimpleNamespace(**predicted_by_corner[corner.name]) for corner in corners]

    return compare.compare(POINT, CORNERS, simulate, predict)


def by_name(rows, corner, name):
    return next(row for row in rows if row.corner == corner and row.name == name)


def test_equal_figures_have_no_error():
    rows, _ = fake_compare({"tt": SIMULATED, "slow": SIMULATED})

    assert all(row.error == pytest.approx(0.0) for row in rows)
    assert not any(row.miss for row in rows)


def test_transimpedance_error_in_ohms():
    # 6.02 dB is a factor of 2 in ohms
    assert compare.error(72.0, 78.0206, "db") == pytest.approx(1.0, rel=1e-4)
    assert compare.error(72.0, 65.9794, "db") == pytest.approx(-0.5, rel=1e-4)


@pytest.mark.parametrize("name, predicted, miss", [
    ("bw_mhz", 400.0 * 1.151, True), ("bw_mhz", 400.0 * 0.849, True),
    ("bw_mhz", 400.0 * 1.149, False), ("bw_mhz", 400.0 * 0.851, False),
    ("inoise_pa", 2.5 * 1.151, True), ("inoise_pa", 2.5 * 0.849, True), ("inoise_pa", 2.5 * 1.149, False),
    ("vce_max_v", 0.9 * 1.5, False),
])
def test_bar_on_bandwidth_and_noise(name, predicted, miss):
    rows, _ = fake_compare({"tt": dict(SIMULATED, **{name: predicted}), "slow": SIMULATED})

    assert by_name(rows, "tt", name).miss is miss
    assert not by_name(rows, "slow", name).miss


@pytest.mark.parametrize("first, second", [(1.2, 1.0), (1.0, 1.2)])
def test_miss_found_at_either_corner(first, second):
    rows, results = fake_compare({"tt": dict(SIMULATED, bw_mhz=400.0 * first),
                                  "slow": dict(SIMULATED, bw_mhz=400.0 * second)})
    missed = [row.corner for row in rows if row.miss]

    assert missed == (["tt"] if first > second else ["slow"])
    assert "1 miss of the bar" in compare.text(POINT, rows, results)


def test_prediction_without_a_figure_fails():
    partial = {key: value for key, value in SIMULATED.items() if key != "inoise_pa"}

    with pytest.raises(compare.CompareError, match="prediction has no inoise_pa"):
        fake_compare({"tt": partial, "slow": SIMULATED})


@pytest.mark.parametrize("value", [float("nan"), "2.5", None])
def test_garbled_prediction_fails(value):
    with pytest.raises(compare.CompareError):
        fake_compare({"tt": dict(SIMULATED, inoise_pa=value), "slow": SIMULATED})


def test_bench_without_a_figure_fails():
    partial = {key: value for key, value in SIMULATED.items() if key != "bw_mhz"}

    with pytest.raises(compare.CompareError, match="bench gave no bw_mhz"):
        fake_compare({"tt": SIMULATED, "slow": SIMULATED}, simulated=partial)


def test_short_prediction_list_fails():
    with pytest.raises(compare.CompareError, match="2 corners"):
        compare.compare(POINT, CORNERS, lambda point, corners: [result(c, SIMULATED) for c in corners],
                        lambda point, corners: [])
