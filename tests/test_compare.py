from pathlib import Path
from types import SimpleNamespace

import pytest

from niltra import bench, cli, compare, sizing, spice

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


# ac bench of the block from the sign-off's values.csv

CASES = Path(__file__).parent / "cases"
BLOCK_VALUES = CASES / "block_values.csv"
BLOCK_CONFIG = CASES / "block_signoff.toml"
BLOCK_CORNERS = [spice.Corner(name="tt"), spice.Corner(name="slow", process="ss"),
                 spice.Corner(name="fast", process="ff")]
NAMES = [corner.name for corner in BLOCK_CORNERS]
BLOCK_ROWS = {"zt_dbohm": "transimpedance", "bw_mhz": "bandwidth", "inoise_pa": "noise"}
WITHOUT_PHOTOCURRENT = {
    "tt": {"zt_dbohm": 72.2013, "bw_mhz": 400.0, "inoise_pa": 2.5},
    "slow": {"zt_dbohm": 71.3017, "bw_mhz": 310.0, "inoise_pa": 2.9},
    "fast": {"zt_dbohm": 73.1481, "bw_mhz": 520.0, "inoise_pa": 2.2},
}


def fake_block(predicted_by_corner, values=BLOCK_VALUES):
    def predict(point, corners):
        return [SimpleNamespace(**predicted_by_corner[corner.name]) for corner in corners]

    def predict_lock(point, corners):
        return [SimpleNamespace(corner=corner, total=-0.004) for corner in corners]

    return compare.block_compare(POINT, BLOCK_CORNERS, values, BLOCK_CONFIG, predict, predict_lock)


def test_block_rows_are_found_by_figure():
    assert compare.block_row_names(BLOCK_CONFIG) == BLOCK_ROWS


@pytest.mark.parametrize("path", [BLOCK_VALUES, CASES / "block_reversed.csv"], ids=["first_high", "first_low"])
def test_block_reads_the_first_value(path):
    measured = compare.read_block_values(path, BLOCK_ROWS, NAMES)
    first = path == BLOCK_VALUES

    assert measured["tt"]["bw_mhz"] == (400.0 if first else 380.0)
    assert measured["slow"]["bw_mhz"] == (310.0 if first else 296.5)
    assert measured["fast"]["inoise_pa"] == (2.2 if first else 2.31)
    assert measured["slow"]["inoise_pa"] == 2.9


@pytest.mark.parametrize("name, factor, miss", [
    ("bw_mhz", 1.151, True), ("bw_mhz", 1.149, False), ("bw_mhz", 0.849, True), ("bw_mhz", 0.851, False),
    ("inoise_pa", 1.151, True), ("inoise_pa", 1.149, False),
])
def test_block_bar_on_bandwidth_and_noise(name, factor, miss):
    predicted = dict(WITHOUT_PHOTOCURRENT)
    predicted["tt"] = dict(predicted["tt"], **{name: predicted["tt"][name] * factor})
    rows, locks = fake_block(predicted)

    assert by_name(rows, "tt", name).miss is miss
    assert not any(row.miss for row in rows if row.corner != "tt" or row.name != name)
    output = compare.block_text(POINT, rows, locks)
    assert ("1 miss of the bar" if miss else "0 misses of the bar") in output
    assert "lock bench against" in output and "lock_error_b" in output


@pytest.mark.parametrize("name, message", [
    ("block_garbled.csv", "block_garbled.csv:8: 3 fields"), ("block_no_noise.csv", "0 values of noise at tt"),
])
def test_unreadable_block_values_fail(name, message):
    with pytest.raises(compare.CompareError, match=message):
        fake_block(WITHOUT_PHOTOCURRENT, CASES / name)


def test_missing_block_values_fail(tmp_path):
    with pytest.raises(compare.CompareError, match="values.csv"):
        fake_block(WITHOUT_PHOTOCURRENT, tmp_path / "values.csv")


def test_compare_block_command_fails_without_values(tmp_path, capsys):
    status = cli.main(["compare", str(ROOT / "design" / "sr_tia.yaml"), "--block", "--values",
                       str(tmp_path / "values.csv"), "--config", str(BLOCK_CONFIG)])

    assert status == 1
    assert "values.csv" in capsys.readouterr().err


def test_block_without_lock_values_lists_the_miss():
    def predict_lock(point, corners):
        raise AssertionError("no lock prediction without lock values")

    def predict(point, corners):
        return [SimpleNamespace(**WITHOUT_PHOTOCURRENT[corner.name]) for corner in corners]

    rows, locks = compare.block_compare(POINT, BLOCK_CORNERS, CASES / "block_no_lock.csv", BLOCK_CONFIG, predict,
                                        predict_lock)

    assert locks is None
    assert "lock rows: no value" in compare.block_text(POINT, rows, locks)
    assert "MISS" in compare.block_text(POINT, rows, locks)


def test_lock_compare_without_lock_values_fails():
    with pytest.raises(compare.CompareError, match="no line of lock_error_a, lock_error_b"):
        compare.lock_compare(POINT, BLOCK_CORNERS, CASES / "block_no_lock.csv", BLOCK_CONFIG,
                             lambda point, corners: [])
