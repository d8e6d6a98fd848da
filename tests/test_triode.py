import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from niltra import netlist, sizing, spice, triode

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sr_tia.yaml"
TT = spice.Corner(name="tt")


@pytest.fixture(scope="module")
def point():
    return sizing.load(DESIGN)


def exact_table(r_f1=900.0, v_t=0.83):
    vgs = np.arange(0.9, 1.8, 0.01)
    return vgs, r_f1 / (vgs - v_t)


def row(margin, name="tt", vdd=2.5):
    corner = spice.Corner(name=name, vdd=vdd)
    fitted = triode.Fit(r_f1=900.0, v_t=0.83, error=0.0)
    vgs = 1.05
    vref = vdd - 0.02 - 0.2 - vgs - margin
    return triode.Headroom(corner, fitted, vref, 4200.0, vgs, 0.02, 0.2)


def test_fit_returns_exact_parameters():
    vgs, resistance = exact_table()
    fitted = triode.fit(vgs, resistance, target=4200.0)
    assert fitted.r_f1 == pytest.approx(900.0, rel=1e-9)
    assert fitted.v_t == pytest.approx(0.83, abs=1e-9)
    assert fitted.error < 1e-9
    assert fitted.vgs_for(4200.0) == pytest.approx(0.83 + 900.0 / 4200.0)


def test_fit_needs_points_near_target():
    vgs, resistance = exact_table()
    with pytest.raises(triode.TriodeError):
        triode.fit(vgs, resistance, target=1e6)


def test_fit_rejects_garbled_table():
    with pytest.raises(triode.TriodeError):
        triode.fit([1.0, 1.1], [4000.0], target=4000.0)


def test_headroom_one_millivolt_past_limit_fails():
    assert not row(-0.001).ok
    assert row(0.001).ok
    assert row(0.0).ok


def test_worst_row_in_both_orders():
    low, high = row(0.05, "a"), row(0.30, "b")
    assert triode.worst([low, high]).corner.name == "a"
    assert triode.worst([high, low]).corner.name == "a"
    with pytest.raises(triode.TriodeError):
        triode.worst([])


def test_cap_factors_from_kit():
    assert triode.cap_factors() == pytest.approx({"typ": 1.0, "wcs": 1.1, "bcs": 0.9})


def test_crossings_skip_spec_corners():
    corners = spice.corners()
    found = triode.crossings(corners)
    keys = [(c.process, c.hbt, c.cap, c.vdd, c.temp) for c in found]
    assert len(keys) == len(set(keys))
    assert found[:len(corners)] == corners


def test_read_table_rejects_short_table():
    figures = {"vref": 0.8, "ib_unit": 1e-6, "points": 3.0, "r_0": 1.0, "r_1": 2.0, "r_2": 3.0}
    with pytest.raises(triode.TriodeError):
        triode.read_table(TT, figures)


def test_fit_against_sr_cell_operating_point(point):
    # second simulation: the rendered sr_cell netlist at the fitted lock voltage
    table = triode.tables(point, [TT])[0]
    fitted = triode.fit(table.vgs, table.resistance, point.pretune.r_target)
    vgs = fitted.vgs_for(point.pretune.r_target)
    deck = spice.render("sr_cell_op.sp.j2", corner=TT, netlist=netlist.render(point, "sr_cell"),
                        vin=round(table.vref, 4), vgs=vgs, vds=triode.V_DS)
    measured = spice.run(deck, "sr_cell_op", ["r_op"])["r_op"]
    assert measured == pytest.approx(fitted.resistance(vgs), rel=0.02)


def test_base_current_read_at_input_stage_density(point):
    # hand check: the unit runs at the replica's current, so its collector current is the density
    density = point.input_stage.ic * 1e-3 / point.input_stage.nx
    figures = spice.run(triode.deck(point, TT, sweep=(1.0, 1.02, 0.01)), "triode_tt", ["ib_unit", "ic_unit"])
    assert figures["ic_unit"] == pytest.approx(density, rel=0.03)
    assert 50 < figures["ic_unit"] / figures["ib_unit"] < 2000


def test_garbled_output_fails():
    with pytest.raises(spice.SpiceError, match="r_1"):
        spice.parse("vref = 0.8\nr_0 = 4000\nr_1 = 4k2x\n", "triode_tt", ["vref", "r_0", "r_1"])
    with pytest.raises(spice.SpiceError, match="not printed"):
        spice.parse("vref = 0.8\n", "triode_tt", ["vref", "r_0"])
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.parse("meas dc r_0 find v(x) at=1 failed!\n", "triode_tt", ["r_0"])


def test_missing_ngspice_fails(point):
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(triode.deck(point, TT), "triode_tt", ["vref"], ngspice="nongspice")


def test_missing_models_fail(point, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.run(triode.deck(point, TT), "triode_tt", ["vref"])


def test_wrong_kit_in_limits_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\nkit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.corners(limits)


def test_command_on_missing_sizing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "niltra", "triode", str(tmp_path / "none.yaml")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "cannot be read" in result.stderr
    assert result.stdout == ""
