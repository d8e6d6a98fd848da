import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
import yaml

from niltra import cli, sizing, spice, tia

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "sr_tia.yaml"
TT = spice.Corner(name="tt")


def row(name="tt", zt=72.0, bw=400.0, noise=2.6, vce=0.9, peaking=0.0, gain=30.0):
    return SimpleNamespace(corner=spice.Corner(name=name), zt_dbohm=zt, bw_mhz=bw, inoise_pa=noise,
                           vce_max_v=vce, vce_device="Q2", vce_photo_v=vce - 0.1, vce_photo_device="Q3",
                           vce_worst=vce, peaking_db=peaking, loop_gain=gain)


# hand cases

def test_transimpedance_hand_case():
    # R_F A/(1 + A) at R_F = 4200 ohm, A = 20: 4000 ohm, 72.04 dBohm
    assert tia.transimpedance(4200.0, 20.0) == pytest.approx(4000.0)
    assert tia.dbohm(tia.transimpedance(4200.0, 20.0)) == pytest.approx(72.0412, abs=1e-4)


def test_noise_hand_case():
    case = yaml.safe_load((CASES / "tia_noise_10mhz.yaml").read_text())
    total, terms = tia.input_noise(**case["inputs"])
    expected = case["expected"]
    for name, value in terms.items():
        assert value == pytest.approx(expected[name], rel=case["tolerance"]), name
    assert total == pytest.approx(expected["total"], rel=case["tolerance"])


def test_rppd_length_on_grid():
    # 260 l / 1.006 + 70 = 1300.2 ohm at l = 4.76 um; a hair more needs the next 5 nm step
    assert tia.res_length(1300.2) == pytest.approx(4.76)
    assert tia.res_length(1300.3) == pytest.approx(4.765)


def test_unit_capacitance_corner():
    unit = sizing.load(DESIGN).cap_array.unit
    typical = tia.unit_capacitance(unit, 1.0)
    assert typical == pytest.approx(unit.c * 1e-12, rel=0.01)
    edge = 4e-5 * 4 * unit.side * 1e-12
    assert tia.unit_capacitance(unit, 1.1) - edge == pytest.approx(1.1 * (typical - edge))


# limits

def test_limits_at_and_past():
    assert tia.failures([row(vce=1.2, peaking=1.0, gain=20.0)]) == []
    found = tia.failures([row(vce=1.21, peaking=1.01, gain=19.99)])
    assert len(found) == 3
    assert any("V_CE 1.210" in item for item in found)
    assert any("peaking 1.01" in item for item in found)
    assert any("loop gain 19.99" in item for item in found)


def test_checks_refuse_garbled_values():
    for value in (None, "1.0", float("nan")):
        with pytest.raises(tia.TiaError):
            tia.check_peaking(value)
        with pytest.raises(tia.TiaError):
            tia.check_gain(value)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    good = row("tt", zt=72.0, bw=420.0, noise=2.5, vce=0.9)
    bad = row("fast", zt=73.4, bw=380.0, noise=2.9, vce=1.1)
    picked = tia.worst([good, bad][::order], window=(70.5, 73.5))
    assert {name: value.corner.name for name, value in picked.items()} == {
        "zt_dbohm": "fast", "bw_mhz": "fast", "inoise_pa": "fast", "vce_max_v": "fast"}


def test_worst_needs_rows():
    with pytest.raises(tia.TiaError):
        tia.worst([], window=(70.5, 73.5))


# sizing point and ngspice output

def test_missing_sizing_point(tmp_path, capsys):
    assert cli.main(["predict", str(tmp_path / "none.yaml")]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_garbled_sizing_point(tmp_path, capsys):
    path = tmp_path / "garbled.yaml"
    path.write_text("kit: ihp-sg13g2\npretune: [50.0\n")
    assert cli.main(["predict", str(path)]) == 1
    assert "not valid YAML" in capsys.readouterr().err


def test_point_without_core(edit_design, capsys):
    assert cli.main(["predict", str(edit_design(drop=("tia_core",)))]) == 1
    assert "tia_core missing" in capsys.readouterr().err


def test_garbled_ngspice_line():
    text = (CASES / "tia_garbled.out").read_text()
    with pytest.raises(spice.SpiceError, match="c_mu1 has no number"):
        spice.parse(text, "tia_devices_tt", tia.FIGURES)
    with pytest.raises(spice.SpiceError, match="not printed"):
        spice.parse(text.replace("c_mu1 = -nan", ""), "tia_devices_tt", tia.FIGURES)


def test_fake_ngspice_fails(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat {CASES / 'tia_garbled.out'}\n")
    fake.chmod(0o755)
    with pytest.raises(spice.SpiceError, match="has no number|not printed"):
        tia.measure(sizing.load(DESIGN), [TT], ngspice=str(fake))


# size output

def test_written_block_reproduces_design(tmp_path):
    point = sizing.load(DESIGN)
    text = DESIGN.read_text()
    same = tia.with_core(point, point.tia_core["r_c"].l, point.cap_array.c_u_units, point.cap_array.c_f_units)
    assert tia.rewrite(text, same) == text
    target = tmp_path / "sized.yaml"
    tia.write(DESIGN, target, same)
    assert sizing.load(target).tia_core == point.tia_core


def test_marker_written_when_absent(tmp_path):
    point = sizing.load(DESIGN)
    text = DESIGN.read_text()
    top = text[:text.index(tia.MARKER)]
    source = tmp_path / "top.yaml"
    source.write_text(top)
    target = tmp_path / "sized.yaml"
    tia.write(source, target, tia.with_core(point, 5.0, 240, 6))
    written = target.read_text()
    assert written.count(tia.MARKER) == 1
    loaded = sizing.load(target)
    assert loaded.tia_core["r_c"].l == pytest.approx(5.0)
    assert loaded.cap_array.c_f_units == 6


# against ngspice

def test_prediction_at_tt():
    result = tia.predictions(sizing.load(DESIGN), [spice.corners()[0]])[0]
    assert 71.5 < result.zt_dbohm < 73.0
    assert 300.0 < result.bw_mhz < 500.0
    assert result.peaking_db < 1.0
    assert 2.0 < result.inoise_pa < 3.5
    assert 0.7 < result.vce_max_v < 1.2
    assert result.loop_gain > 20.0
    # the nodal solve at 1 MHz agrees with R_F A/(1 + A)
    nodal = abs(tia.response(result.stage, [tia.MIDBAND])[0])
    assert 20 * math.log10(nodal) == pytest.approx(result.zt_dbohm, abs=0.2)
    assert np.isfinite(result.r_f)
