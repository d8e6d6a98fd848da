from pathlib import Path

import pytest

from niltra import sizing
from niltra.sizing import Cap, Mos

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_design_loads():
    point = sizing.load(ROOT / "design" / "sr_tia.yaml")

    assert point.kit == "ihp-sg13g2"
    assert set(point.sr_cell) == set(sizing.SR_CELL_MOS + sizing.SR_CELL_CAP)
    assert all(isinstance(point.sr_cell[role], Mos) for role in sizing.SR_CELL_MOS)
    assert isinstance(point.sr_cell["hold_cap"], Cap)


@pytest.mark.parametrize("changes, key, reason", [
    pytest.param({"kit": "nokit"}, "kit", "not a kit", id="kit_nokit"),
    pytest.param({"sr_cell.triode_in.w": "wide"}, "sr_cell.triode_in.w", "not a number", id="w_not_numeric"),
    pytest.param({"sr_cell.transfer.ng": 0}, "sr_cell.transfer.ng", "at least 1", id="ng_zero"),
    pytest.param({"sr_cell.transfer.l": 0.445}, "sr_cell.transfer.l", "under", id="l_under_minimum"),
    pytest.param({"sr_cell.triode_in.w": 0.29}, "sr_cell.triode_in.w", "finger width", id="finger_under_minimum"),
    pytest.param({"sr_cell.triode_out.w": 0.58}, "sr_cell.triode_out.w", "finger width",
                 id="split_finger_under_minimum"),
    pytest.param({"sr_cell.triode_in.w": 3.265}, "sr_cell.triode_in.w", "10 nm", id="finger_off_grid"),
    pytest.param({"sr_cell.triode_in.l": 1.002}, "sr_cell.triode_in.l", "5 nm", id="l_off_grid"),
    pytest.param({"sr_cell.pretune.w": 10.0}, "sr_cell.pretune", "sr_cell.transfer", id="pretune_not_transfer"),
    pytest.param({"sr_cell.gate_dummy.w": 1.5}, "sr_cell.gate_dummy", "half", id="dummy_not_half"),
    pytest.param({"sr_cell.triode_out.l": 0.5}, "sr_cell.triode_out", "sr_cell.triode_in",
                 id="triode_pair_l_differs"),
    pytest.param({"sr_cell.hold_cap.c": 8.01}, "sr_cell.hold_cap.c", "8.0 pF", id="cap_over_pcell"),
    pytest.param({"sr_cell.transfer.m": 2}, "sr_cell.transfer.m", "unknown key", id="unknown_key"),
    pytest.param({"tia_core.r_c.model": "rsheet"}, "tia_core.r_c.model", "not a resistor", id="resistor_unknown"),
    pytest.param({"tia_core.r_c.w": 0.495}, "tia_core.r_c.w", "under", id="resistor_under_minimum"),
    pytest.param({"tia_core.r_c.l": 4.762}, "tia_core.r_c.l", "5 nm", id="resistor_off_grid"),
    pytest.param({"tia_core.follower_nx": 11}, "tia_core.follower_nx", "from 1 to 10", id="nx_over_kit"),
    pytest.param({"tia_core.replica_nx": 0}, "tia_core.replica_nx", "from 1 to 10", id="nx_zero"),
    pytest.param({"tia_core.follower_sink.w": 84.0}, "tia_core.follower_sink", "finger width",
                 id="mirror_finger_differs"),
    pytest.param({"tia_core.copy_sink.l": 2.5}, "tia_core.copy_sink", "finger width", id="mirror_l_differs"),
    pytest.param({"cap_array.c_f_units": 3}, "cap_array.c_f_units", "at least 4", id="c_f_under_four_units"),
    pytest.param({"cap_array.c_u_units": 5000}, "cap_array.c_u_units", "plate under", id="unit_too_small"),
    pytest.param({"cap_array.c_u_units": 240.0}, "cap_array.c_u_units", "whole number", id="units_not_whole"),
    pytest.param({"input_stage.nx": 11}, "input_stage.nx", "at most 10", id="input_nx_over_kit"),
    pytest.param({"pretune.rail_source.w": 52.0}, "pretune.rail_source", "finger width", id="pretune_mirror_differs"),
    pytest.param({"pretune.amp_tail.l": 1.0}, "pretune.amp_tail", "finger width", id="pretune_mirror_l_differs"),
    pytest.param({"pretune.low_caps": 0}, "pretune.low_caps", "at least 1", id="pretune_count_zero"),
    pytest.param({"pretune.int_cap.c": 8.01}, "pretune.int_cap.c", "8.0 pF", id="pretune_cap_over_pcell"),
    pytest.param({"pretune.replica_nx": 11}, "pretune.replica_nx", "from 1 to 10", id="pretune_nx_over_kit"),
    pytest.param({"pretune.drive_switch.model": "sg13_lv_nmos"}, "pretune.drive_switch.model", "sg13_lv_nmos",
                 id="pretune_model_not_in_kit"),
    pytest.param({"sr_tia.core_source.w": 24.0}, "sr_tia.core_source", "finger width", id="split_mirror_differs"),
    pytest.param({"sr_tia.bias_sink.l": 2.5}, "sr_tia.bias_sink", "finger width", id="split_mirror_l_differs"),
    pytest.param({"sr_tia.bias_diode.model": "sg13_hv_pmos", "sr_tia.bias_sink.model": "sg13_hv_pmos"},
                 "sr_tia.bias_diode.model", "sg13_hv_nmos", id="split_diode_not_nmos"),
    pytest.param({"sr_tia.bias_pdiode.model": "sg13_hv_nmos", "sr_tia.core_source.model": "sg13_hv_nmos",
                  "sr_tia.pretune_source.model": "sg13_hv_nmos"},
                 "sr_tia.bias_pdiode.model", "sg13_hv_pmos", id="split_source_not_pmos"),
    pytest.param({"sr_tia.spare_source": {"model": "sg13_hv_pmos", "w": 20.0, "l": 2.0, "ng": 4}},
                 "sr_tia.spare_source", "unknown key", id="split_unknown_device"),
])
def test_edited_design_fails(edit_design, changes, key, reason):
    with pytest.raises(sizing.SizingError) as error:
        sizing.load(edit_design(changes))

    assert error.value.key == key
    assert reason in str(error.value)


def test_edited_design_without_transfer_l_fails(edit_design):
    with pytest.raises(sizing.SizingError, match="missing") as error:
        sizing.load(edit_design(drop=["sr_cell.transfer.l"]))

    assert error.value.key == "sr_cell.transfer.l"


@pytest.mark.parametrize("changes", [
    pytest.param({"sr_cell.triode_in.l": 0.45, "sr_cell.triode_out.l": 0.45}, id="l_at_minimum"),
    pytest.param({"sr_cell.triode_in.w": 0.30}, id="finger_at_minimum"),
    pytest.param({"sr_cell.triode_out.w": 0.60}, id="split_finger_at_minimum"),
    pytest.param({"sr_cell.hold_cap.c": 8.0}, id="cap_at_pcell_limit"),
])
def test_edited_design_loads(edit_design, changes):
    point = sizing.load(edit_design(changes))

    for dotted, value in changes.items():
        _, role, name = dotted.split(".")
        assert getattr(point.sr_cell[role], name) == pytest.approx(value)


@pytest.mark.parametrize("changes, read", [
    pytest.param({"tia_core.r_c.w": 0.5}, lambda point: point.tia_core["r_c"].w, id="resistor_at_minimum"),
    pytest.param({"tia_core.follower_nx": 10}, lambda point: point.tia_core.follower_nx, id="nx_at_kit_limit"),
    pytest.param({"cap_array.c_f_units": 4}, lambda point: point.cap_array.c_f_units, id="c_f_at_four_units"),
])
def test_edited_core_loads(edit_design, changes, read):
    point = sizing.load(edit_design(changes))

    assert read(point) == pytest.approx(next(iter(changes.values())))


@pytest.mark.parametrize("name, reason", [
    ("garbled.yaml", "not valid YAML"),
    ("list.yaml", "not a mapping"),
])
def test_case_file_fails(name, reason):
    path = CASES / name

    with pytest.raises(sizing.SizingError, match=reason) as error:
        sizing.load(path)

    assert error.value.key == str(path)


def test_kit_list_case_file_fails():
    with pytest.raises(sizing.SizingError) as error:
        sizing.load(CASES / "kit_list.yaml")

    assert error.value.key == "kit"


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.yaml"

    with pytest.raises(sizing.SizingError, match="cannot be read") as error:
        sizing.load(path)

    assert error.value.key == str(path)


def test_sizing_point_without_core_sections_loads(edit_design):
    point = sizing.load(edit_design(drop=["tia_core", "cap_array"]))

    assert point.tia_core is None and point.cap_array is None


def test_pretune_cell_is_optional(edit_design):
    keep = {"f_c", "c_u"}
    data_keys = [key for key in sizing.PRETUNE_MOS + sizing.PRETUNE_CAP + sizing.PRETUNE_RES
                 + sizing.PRETUNE_COUNTS + ("replica_nx",)]
    point = sizing.load(edit_design(drop=[f"pretune.{key}" for key in data_keys if key not in keep]))

    assert point.pretune.devices is None
    assert point.pretune.c_u == 4.76


def test_pretune_cell_without_one_device_fails(edit_design):
    with pytest.raises(sizing.SizingError, match="missing") as error:
        sizing.load(edit_design(drop=["pretune.cu_switch"]))

    assert error.value.key == "pretune.cu_switch"


def test_pretune_test_voltage_from_rail_current_and_resistor():
    point = sizing.load(ROOT / "design" / "sr_tia.yaml")

    # 50 uA x 10/5 fingers through 260 x 3.58/2.006 + 2 x 35/2 ohm
    assert point.pretune.v_test == pytest.approx(100e-6 * (260 * 3.58 / 2.006 + 35), rel=1e-6)


def test_resistor_value_from_sheet_and_contacts():
    core = sizing.load(ROOT / "design" / "sr_tia.yaml").tia_core

    # rppd: 260 ohm/sq over (w + 6 nm), 35 ohm um at each end
    assert core["r_c"].resistance == pytest.approx(260 * core["r_c"].l / 1.006 + 2 * 35 / 1.0)
    assert core["r_c"].resistance == pytest.approx(1309, abs=1)


def test_cap_array_unit_includes_edge():
    array = sizing.load(ROOT / "design" / "sr_tia.yaml").cap_array
    side = array.unit.side

    # 1.5 fF/um2 over the plate and 40 aF/um along its edge, within one 10 nm grid step of C_u/240
    assert 1.5e-3 * side ** 2 + 4e-5 * 4 * side == pytest.approx(4.76 / 240, rel=0.006)
