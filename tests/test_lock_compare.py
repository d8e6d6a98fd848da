from pathlib import Path
from types import SimpleNamespace

import pytest

from niltra import cli, compare, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VALUES = CASES / "lock_samples.csv"
CONFIG = CASES / "lock_signoff.toml"
CORNERS = [spice.Corner(name="tt"), spice.Corner(name="slow", process="ss"), spice.Corner(name="fast", process="ff")]
NAMES = [corner.name for corner in CORNERS]
SAMPLES = {"lock_error_a_mc": 40, "lock_error_b_mc": 40}
POINT = SimpleNamespace(path="point")


def prediction(totals, extremes):
    def predict(point, corners):
        return [SimpleNamespace(corner=corner, total=totals[corner.name], extremes=extremes.get(corner.name))
                for corner in corners]
    return predict


def edited(tmp_path, old, new, count=1):
    path = tmp_path / "values.csv"
    text = VALUES.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))
    return path


def test_sample_rows_are_found_with_their_count():
    assert compare.sample_row_names(CONFIG) == SAMPLES


def test_sample_row_without_a_count_fails(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text(CONFIG.read_text().replace("samples = 40", "samples = 1", 1))
    with pytest.raises(compare.CompareError, match="samples = 1"):
        compare.sample_row_names(config)
    config.write_text('[[spec]]\nname = "lock_error_a"\nfigure = "lock.err_a_pct"\n')
    with pytest.raises(compare.CompareError, match="over samples"):
        compare.sample_row_names(config)


def test_samples_are_read_at_their_corner():
    found = compare.read_sample_values(VALUES, SAMPLES, NAMES)
    corner, values = found["lock_error_a_mc"]
    assert corner == "tt" and len(values) == 40
    assert min(values) == pytest.approx(-0.0120) and max(values) == pytest.approx(0.0114)
    assert min(found["lock_error_b_mc"][1]) == pytest.approx(-0.0090)


@pytest.mark.parametrize("old, new, message", [
    ("lock_error_a_mc,tt sample 7,1.14,%", "lock_error_a_mc,tt sample 7,1.14 %,%", "no number"),
    ("lock_error_a_mc,tt sample 7,1.14,%", "lock_error_a_mc,tt sample 7,inf,%", "no number"),
    ("lock_error_a_mc,tt sample 7,1.14,%", "lock_error_a_mc,tt sample 7,1.14,ppm", "not %"),
    ("lock_error_a_mc,tt sample 7,1.14,%", "lock_error_a_mc,tt sample seven,1.14,%", "not a sample"),
    ("lock_error_a_mc,tt sample 7,1.14,%", "lock_error_a_mc,nokit sample 7,1.14,%", "not a sample"),
    ("lock_error_a_mc,tt sample 7,1.14,%", "lock_error_a_mc,tt sample 8,1.14,%", "sample 8 a second time"),
    ("lock_error_a_mc,tt sample 7,1.14,%", "lock_error_a_mc,slow sample 7,1.14,%", "not at one corner"),
    ("lock_error_b_mc,tt sample 7,0.66,%,schematic\n", "", "39 samples of lock_error_b_mc, not 40"),
    ("lock_error_b_mc,tt sample 7,0.66,%,schematic", "lock_error_b_mc,tt sample 7,0.66,%", "4 fields"),
])
def test_garbled_samples_fail(tmp_path, old, new, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.read_sample_values(edited(tmp_path, old, new), SAMPLES, NAMES)


def test_missing_samples_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in VALUES.read_text().splitlines(True) if "_mc," not in line))
    with pytest.raises(compare.CompareError, match="no sample of lock_error_a_mc; the lock bench's 40"):
        compare.read_sample_values(path, SAMPLES, NAMES)
    with pytest.raises(compare.CompareError, match="none.csv: No such file"):
        compare.read_sample_values(tmp_path / "none.csv", SAMPLES, NAMES)


TOTALS = {"tt": -0.0036, "slow": 0.0152, "fast": -0.0125}


@pytest.mark.parametrize("low, high, misses", [
    # least -1.20 % and greatest +1.14 %; 15 % of either is under the floor, so each bar is 0.25 %
    (-0.0120 - 0.00249, 0.0114, []), (-0.0120 - 0.00251, 0.0114, ["least"]),
    (-0.0120 + 0.00251, 0.0114, ["least"]),
    (-0.0120, 0.0114 + 0.00249, []), (-0.0120, 0.0114 + 0.00251, ["greatest"]),
    (-0.0120, 0.0114 - 0.00251, ["greatest"]),
])
def test_sample_range_just_past_each_bar(low, high, misses):
    rows, _ = compare.lock_compare(POINT, CORNERS, VALUES, CONFIG, prediction(TOTALS, {"tt": (low, high)}))
    sampled = [row for row in rows if row.name == "lock_error_a_mc"]
    assert [row.extreme for row in sampled] == ["least", "greatest"]
    assert [row.extreme for row in sampled if row.miss] == misses


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(tmp_path, order):
    lines = VALUES.read_text().splitlines(True)
    body = lines[1:][::order]
    path = tmp_path / "values.csv"
    path.write_text(lines[0] + "".join(body))
    found = compare.read_sample_values(path, SAMPLES, NAMES)
    rows = compare.sample_rows(found, {"tt": (-0.0125, 0.0110)})
    by_label = {row.label: row for row in rows}
    assert by_label["lock_error_a_mc least"].measured == pytest.approx(-0.0120)
    assert by_label["lock_error_a_mc greatest"].measured == pytest.approx(0.0114)
    assert by_label["lock_error_b_mc least"].measured == pytest.approx(-0.0090)
    assert by_label["lock_error_b_mc greatest"].measured == pytest.approx(0.0066)


def test_sample_range_without_a_prediction_never_passes():
    rows, _ = compare.lock_compare(POINT, CORNERS, VALUES, CONFIG, prediction(TOTALS, {}))
    sampled = [row for row in rows if row.extreme]
    assert len(sampled) == 4 and all(row.miss and row.predicted is None for row in sampled)
    with pytest.raises(compare.CompareError, match="no lock prediction at tt"):
        compare.sample_rows({"lock_error_a_mc": ("tt", [0.01, -0.01])}, {"slow": (-0.01, 0.01)})


def test_every_miss_is_listed_by_name():
    totals = dict(TOTALS, slow=0.0152 + 0.0030)
    rows, _ = compare.lock_compare(POINT, CORNERS, VALUES, CONFIG, prediction(totals, {"tt": (-0.0120, 0.0085)}))
    text = compare.lock_text(POINT, rows)
    listed = text.splitlines()[-1]
    assert listed.startswith("outside the bar: ")
    assert "lock_error_a at slow" in listed and "lock_error_b at slow" in listed
    assert "lock_error_a_mc greatest at tt" in listed and "lock_error_b_mc least at tt" in listed
    assert "lock_error_a_mc least" not in listed and "lock_error_a at tt" not in listed
    assert text.count("MISS") == len(listed.split(": ")[1].split(", "))


def test_compare_lock_command_needs_the_samples(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in VALUES.read_text().splitlines(True) if "_mc," not in line))
    status = cli.main(["compare", str(ROOT / "design" / "sr_tia.yaml"), "--lock", "--values", str(path),
                       "--config", str(CONFIG)])
    assert status == 1
    assert "no sample of lock_error_a_mc" in capsys.readouterr().err
