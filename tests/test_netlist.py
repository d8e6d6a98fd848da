import subprocess
import sys
from collections import Counter
from pathlib import Path

import jinja2
import pytest
import yaml

from niltra import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sr_tia.yaml"
PORTS = "OUT IN PTO PTI VG TR PT GS GS_N VDD VSS".split()

ROLES = {
    "XRI": "triode_in", "XRO": "triode_out",
    "XCI": "hold_cap", "XCO": "hold_cap",
    "XTO": "transfer", "XTI": "transfer",
    "XPO": "pretune", "XPI": "pretune",
    "XGI": "gate_switch", "XGO": "gate_switch",
    "XDI": "gate_dummy", "XDO": "gate_dummy",
}


def device_lines(text):
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        tokens = line.split()
        first = next(index for index, token in enumerate(tokens) if "=" in token)
        devices[tokens[0]] = {
            "model": tokens[first - 1],
            "nodes": tokens[1:first - 1],
            "params": dict(token.split("=", 1) for token in tokens[first:]),
        }
    return devices


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def run_niltra(*args):
    return subprocess.run([sys.executable, "-m", "niltra", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def rendered():
    return netlist.render(sizing.load(DESIGN), "sr_cell")


def test_sr_cell_device_count(rendered):
    devices = device_lines(rendered)

    assert sum(line.startswith("X") for line in rendered.splitlines()) == 12
    assert set(devices) == set(ROLES)
    assert Counter(device["model"] for device in devices.values()) == {
        "sg13_hv_nmos": 6, "sg13_hv_pmos": 4, "cap_cmim": 2}


def test_sr_cell_sizes_match_design(rendered):
    values = yaml.safe_load(DESIGN.read_text())["sr_cell"]
    side = sizing.load(DESIGN).sr_cell["hold_cap"].side

    for name, device in device_lines(rendered).items():
        role = ROLES[name]
        params = device["params"]
        assert device["model"] == values[role]["model"], name
        if role == "hold_cap":
            assert len(device["nodes"]) == 2, name
            assert microns(params["w"]) == pytest.approx(side), name
            assert microns(params["l"]) == pytest.approx(side), name
        else:
            assert len(device["nodes"]) == 4, name
            assert microns(params["w"]) == pytest.approx(values[role]["w"]), name
            assert microns(params["l"]) == pytest.approx(values[role]["l"]), name
            assert int(params["ng"]) == values[role]["ng"], name


def test_sr_cell_ports(rendered):
    subckt = [line.split() for line in rendered.splitlines() if line.lower().startswith(".subckt")]

    assert len(subckt) == 1
    assert subckt[0][1] == "sr_cell"
    assert subckt[0][2:] == PORTS
    assert rendered.rstrip().splitlines()[-1].split()[:2] == [".ends", "sr_cell"]


def test_render_command_writes_every_cell(tmp_path):
    out = tmp_path / "cells"

    result = run_niltra("render", DESIGN, out)

    assert result.returncode == 0, result.stderr
    cells = netlist.present(sizing.load(DESIGN))
    assert {"sr_cell", "tia_core", "cap_array", "clockgen"} <= set(cells)
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{cell}.spice" for cell in cells)
    for cell in cells:
        assert (out / f"{cell}.spice").read_text() == netlist.render(sizing.load(DESIGN), cell)


def test_render_command_on_broken_sizing_writes_nothing(edit_design, tmp_path):
    broken = edit_design(drop=["sr_cell.transfer.l"])
    out = tmp_path / "cells"
    out.mkdir()

    result = run_niltra("render", broken, out)

    assert result.returncode == 1
    assert result.stderr.startswith("niltra render: ")
    assert "sr_cell.transfer.l" in result.stderr
    assert "Traceback" not in result.stderr
    assert list(out.iterdir()) == []


def test_write_cells_renders_every_cell_first(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "CELLS", ("sr_cell", "no_such_cell"))

    with pytest.raises(jinja2.TemplateNotFound):
        netlist.write_cells(sizing.load(DESIGN), tmp_path / "cells")

    assert list(tmp_path.iterdir()) == []


# tia_core and cap_array

CORE_PORTS = "IN OUT IBIAS VDD VSS".split()
ARRAY_PORTS = "CU_T CU_B CF_T CF_B VSS".split()


def subckt_ports(text, name):
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert len(heads) == 1 and heads[0][1] == name
    return heads[0][2:]


def test_tia_core_ports_and_devices():
    point = sizing.load(DESIGN)
    rendered = netlist.render(point, "tia_core")
    devices = device_lines(rendered)

    assert subckt_ports(rendered, "tia_core") == CORE_PORTS
    hbts = {name: entry for name, entry in devices.items() if entry["model"] == "npn13G2"}
    assert sorted(hbts) == ["XQ1", "XQ2", "XQ3", "XQ4", "XQR", "XQS"]
    assert hbts["XQ1"]["nodes"] == ["C1", "IN", "VSS", "VSS"]
    assert hbts["XQ2"]["nodes"] == ["X", "VCAS", "C1", "VSS"]
    assert hbts["XQ4"]["nodes"] == ["VDD", "VDD", "E3", "VSS"]
    assert hbts["XQ1"]["params"]["Nx"] == str(point.input_stage.nx)
    assert hbts["XQ3"]["params"]["Nx"] == str(point.tia_core.follower_nx)
    assert devices["XRC"]["nodes"] == ["VDD", "X", "VSS"]
    assert not any("m" in entry["params"] for entry in devices.values())


def test_tia_core_mirror_ratios():
    core = sizing.load(DESIGN).tia_core

    # 50 uA reference: 1 mA follower sink, 250 uA replica, 12.5 uA cascode stack
    assert core.ratio("bias_diode", "follower_sink") == 20
    assert core.ratio("bias_pdiode", "replica_source") == 5
    assert core["cascode_source"].w / core["bias_pdiode"].w == pytest.approx(0.25)
    assert core.ratio("cascode_source", "copy_source") == 1
    assert core.ratio("cascode_diode", "copy_sink") == 1


def test_cap_array_units():
    point = sizing.load(DESIGN)
    array = point.cap_array
    rendered = netlist.render(point, "cap_array")
    devices = device_lines(rendered)
    nodes = Counter(tuple(entry["nodes"]) for entry in devices.values())
    sizes = {(entry["params"]["w"], entry["params"]["l"]) for entry in devices.values()}

    assert subckt_ports(rendered, "cap_array") == ARRAY_PORTS
    assert nodes[("CU_T", "CU_B")] == array.c_u_units
    assert nodes[("CF_T", "CF_B")] == array.c_f_units
    assert nodes[("VSS", "VSS")] == array.dummies
    assert len(sizes) == 1
    # 16 x 16 places hold 244 units and 12 spares, the ring adds 68
    assert (array.columns, array.rows, array.dummies) == (16, 16, 80)
    assert array.c_f / point.pretune.c_u == pytest.approx(4 / 240)


# the block

BLOCK_PORTS = "IN OUT CLK IBIAS VDD VSS".split()


def test_sr_tia_ports_and_instances():
    rendered = netlist.render(sizing.load(DESIGN), "sr_tia")
    devices = device_lines("\n".join(line for line in rendered.splitlines() if "=" in line))
    cells = {line.split()[0]: line.split() for line in rendered.splitlines()
             if line.startswith("X") and "=" not in line}

    assert subckt_ports(rendered, "sr_tia") == BLOCK_PORTS
    assert {name: tokens[-1] for name, tokens in cells.items()} == {
        "XCORE": "tia_core", "XCAP": "cap_array", "XA": "sr_cell", "XB": "sr_cell", "XPT": "pretune",
        "XCLK": "clockgen"}
    assert cells["XCORE"][1:-1] == ["IN", "OUT", "BIAS_CORE", "VDD", "VSS"]
    assert cells["XCAP"][1:-1] == ["CU_T", "VSS", "IN", "OUT", "VSS"]
    assert cells["XA"][1:-1] == ["OUT", "IN", "PTO", "PTI", "VG", "TRA", "PTA", "GSA", "GSA_N", "VDD", "VSS"]
    assert cells["XB"][1:-1] == ["OUT", "IN", "PTO", "PTI", "VG", "TRB", "PTB", "GSB", "GSB_N", "VDD", "VSS"]
    assert cells["XPT"][1:-1] == ["PTO", "PTI", "VG", "CU_T", "BIAS_PT", "TEST", "ZERO", "CU1", "CU2", "TRK_N",
                                  "AZ", "VDD", "VSS"]
    assert cells["XCLK"][1:-1] == ["CLK", "TEST", "ZERO", "CU1", "CU2", "TRK_N", "AZ", "TRA", "TRB", "PTA", "PTB",
                                   "GSA", "GSA_N", "GSB", "GSB_N", "VDD", "VSS"]
    assert sorted(devices) == ["XMB0", "XMB1", "XMB2", "XMB3", "XMB4"]
    assert devices["XMB3"]["nodes"] == ["BIAS_CORE", "PB", "VDD", "VDD"]
    assert devices["XMB4"]["nodes"] == ["BIAS_PT", "PB", "VDD", "VDD"]
    assert not any("m" in entry["params"] for entry in devices.values())


def test_sr_tia_bias_copies_are_the_reference():
    block = sizing.load(DESIGN).sr_tia

    assert block.ratio("bias_diode", "bias_sink") == 1
    assert block.ratio("bias_pdiode", "core_source") == 1
    assert block.ratio("bias_pdiode", "pretune_source") == 1


@pytest.mark.parametrize("missing", ["sr_tia", "clockgen"])
def test_sr_tia_needs_its_section_and_every_cell(edit_design, missing):
    point = sizing.load(edit_design(drop=[missing]))

    assert "sr_tia" not in netlist.present(point)
