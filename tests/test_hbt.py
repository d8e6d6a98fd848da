import argparse
from pathlib import Path

import numpy as np
import pytest

from niltra import hbt, spice

CASES = Path(__file__).parent / "cases"
TT = spice.Corner(name="tt")


def exact_table(r_e=30.0, r_b=120.0):
    ic = 1e-3 * np.array(hbt.SPREAD)
    beta = np.array([820.0, 760.0, 690.0, 610.0, 520.0])
    junction = 300.15 + 9.0 * ic / 1e-3
    gm = 1.0 / (hbt.thermal_voltage(junction) / ic + r_e + r_b / beta)
    return ic, gm, beta, junction


def test_fit_returns_exact_parameters():
    fitted = hbt.fit(*exact_table())
    assert fitted.r_e == pytest.approx(30.0, rel=1e-9)
    assert fitted.r_b == pytest.approx(120.0, rel=1e-9)
    assert fitted.error < 1e-12


@pytest.mark.parametrize("table", [
    pytest.param(([1e-3], [0.015], [500.0], [300.0]), id="one_point"),
    pytest.param(([1e-3, 2e-3], [0.015], [500.0, 400.0], [300.0, 300.0]), id="short_column"),
    pytest.param(([1e-3, 2e-3], [0.015, float("nan")], [500.0, 400.0], [300.0, 300.0]), id="nan"),
    pytest.param(([1e-3, 2e-3], [0.015, 0.0], [500.0, 400.0], [300.0, 300.0]), id="zero_gm"),
    pytest.param(([1e-3, 2e-3], [0.05, 0.09], [500.0, 400.0], [300.0, 300.0]), id="above_ideal"),
])
def test_fit_rejects_garbled_table(table):
    with pytest.raises(hbt.HbtError):
        hbt.fit(*table)


def test_vce_limit():
    assert hbt.check_vce({"Q3": 1.21}) == ("Q3", 1.21, False)
    assert hbt.check_vce({"Q3": 1.19}).ok
    assert hbt.check_vce({"Q3": 1.2}).ok
    assert hbt.check_vce({"Q3": 2.5 - 0.65 - 0.65}).ok


def test_vce_worst_device_in_both_orders():
    assert hbt.check_vce({"Q1": 1.0, "Q3": 1.1}).device == "Q3"
    assert hbt.check_vce({"Q1": 1.1, "Q3": 1.0}).device == "Q1"
    assert not hbt.check_vce({"Q1": 1.0, "Q3": 1.25}).ok
    assert not hbt.check_vce({"Q1": 1.25, "Q3": 1.0}).ok


@pytest.mark.parametrize("values", [{}, None, {"Q1": None}, {"Q1": "1.0"}, {"Q1": float("nan")}, {"Q1": 0.0}])
def test_vce_rejects_missing_values(values):
    with pytest.raises(hbt.HbtError):
        hbt.check_vce(values)


def test_planned_vce():
    values = hbt.planned_vce(spice.Corner(name="fast", vdd=2.625), 0.8)
    assert values == pytest.approx({"Q1": 0.8, "Q2": 0.8, "Q3": 1.025, "Q4": 0.8})
    values = hbt.planned_vce(spice.Corner(name="tt"), 0.88, cascode=1.8)
    assert values == pytest.approx({"Q1": 0.92, "Q2": 0.84, "Q3": 0.74, "Q4": 0.88})


def test_rppd_factors_from_kit():
    assert hbt.rppd_factors() == pytest.approx({"typ": 1.0, "wcs": 1.1, "bcs": 0.9})


def test_garbled_ngspice_output(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat {CASES / 'hbt_garbled.out'}\n")
    fake.chmod(0o755)
    with pytest.raises(spice.SpiceError, match="vbe_hi_0 has no number"):
        hbt.tables([(TT, 1)], ngspice=str(fake))


def test_missing_ngspice():
    with pytest.raises(spice.SpiceError, match="nongspice is not on PATH"):
        hbt.tables([(TT, 1)], ngspice="nongspice")


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="set-up is missing"):
        hbt.tables([(TT, 1)])
    with pytest.raises(spice.SpiceError, match="set-up is missing"):
        hbt.rppd_factors()


def test_nokit_limits():
    arguments = argparse.Namespace(sizing=None, ic=None, gain=20.0, cascode=None, limits=CASES / "hbt_nokit.toml")
    with pytest.raises(spice.SpiceError, match="nokit"):
        hbt.main_table(arguments)


def test_gm_against_ac_run():
    fitted, measured = hbt.compare(TT, 1)
    assert fitted == pytest.approx(measured, rel=0.02)
    assert 10e-3 < fitted < 25e-3


def test_report_picks_a_size():
    arguments = argparse.Namespace(sizing=None, ic=1.0, gain=20.0, cascode=None, limits=None)
    text, failures = hbt.main_table(arguments)
    assert "picked Nx" in text
    assert failures == []
