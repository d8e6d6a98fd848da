import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings_run", ROOT / "study" / "crossings" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

MET = {"zt_dbohm": 72.0, "bw_mhz": 400.0, "peaking_db": 0.0, "inoise_pa": 2.5, "vce_max_v": 0.9, "idd_ma": 2.3}


def test_sixteen_distinct_crossings():
    corners = study.crossings()

    assert len(corners) == 16
    assert len({corner.name for corner in corners}) == 16
    assert len({(c.process, c.hbt, c.cap, c.res, c.temp, c.vdd) for c in corners}) == 16
    assert all((c.process, c.hbt) in (("ss", "wcs"), ("ff", "bcs")) and c.cap == c.res for c in corners)


def test_met_case_has_no_miss():
    assert study.misses(MET) == []


@pytest.mark.parametrize("name, value", [
    ("zt_dbohm", 70.49), ("zt_dbohm", 73.51), ("bw_mhz", 199.9), ("peaking_db", 1.01),
    ("inoise_pa", 4.01), ("vce_max_v", 1.21), ("idd_ma", 4.01),
])
def test_value_past_limit_is_a_miss(name, value):
    assert study.misses(dict(MET, **{name: value})) == [name]


@pytest.mark.parametrize("name, value", [
    ("zt_dbohm", 70.5), ("zt_dbohm", 73.5), ("bw_mhz", 200.0), ("peaking_db", 1.0), ("vce_max_v", 1.2),
])
def test_value_at_limit_is_met(name, value):
    assert study.misses(dict(MET, **{name: value})) == []


def test_missing_figure_fails():
    figures = dict(MET)
    del figures["inoise_pa"]

    with pytest.raises(KeyError):
        study.misses(figures)


def test_limits_come_from_the_specification():
    assert study.limits()["zt_dbohm"] == (70.5, 73.5)
    assert study.limits()["vce_max_v"] == (None, 1.2)


def test_limits_file_without_a_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "noise"\nfigure = "ac.inoise_pa"\nmax = 4.0\n')

    with pytest.raises(KeyError, match="zt_dbohm"):
        study.limits(path)
