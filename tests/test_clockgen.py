import importlib.util
import re
import tomllib
from pathlib import Path

import pytest
import yaml

from niltra import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "sr_tia.yaml"
PORTS = "CLK TEST ZERO CU1 CU2 TRK_N TRA TRB PTA PTB GSA GSA_N GSB GSB_N FREEZE VDD VSS".split()
VDD = 2.5
RAMP = 0.1
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "sr_tia.toml").read_text())["spec"]}

specification = importlib.util.spec_from_file_location("clockgen_bench", ROOT / "benches" / "clockgen.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def edges(columns, vdd):
    """Start level and VDD/2 crossings (ns) of every column of a wrdata file, as in tests/cases/clockgen_swap.yaml."""
    time = columns["time"]
    return {name: {"start": int(values[0] > vdd / 2),
                   "edges": [round(moment * 1e9, 3) for moment, _ in bench.crossings(time, values, vdd / 2)]}
            for name, values in columns.items() if name != "time"}


def write_waveforms(case, path):
    """Piecewise-linear waveforms with a 100 ps ramp centred on every edge, in the format of ngspice's wrdata."""
    signals = case["signals"]
    times = {0.0, case["end"]}
    for signal in signals.values():
        for edge in signal["edges"]:
            times.update((round(edge - RAMP / 2, 4), round(edge + RAMP / 2, 4)))
    times = sorted(times)

    def value(signal, moment):
        level = signal["start"]
        for edge in signal["edges"]:
            if moment >= edge + RAMP / 2:
                level = 1 - level
            elif moment > edge - RAMP / 2:
                share = (moment - edge + RAMP / 2) / RAMP
                return VDD * (level + share * (1 - 2 * level))
        return VDD * level

    names = list(signals)
    lines = [" ".join(["time"] + [f"v({name})" for name in names])]
    for moment in times:
        lines.append(" ".join([f"{moment * 1e-9:.10e}"] + [f"{value(signals[name], moment):.6e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def swap():
    return yaml.safe_load((CASES / "clockgen_swap.yaml").read_text())


def measure(case, tmp_path, capsys):
    data = write_waveforms(case, tmp_path / "clockgen.txt")
    assert bench.main([str(data), "--vdd", str(VDD)]) == 0
    text = capsys.readouterr().out
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    return float(figures["gap_min_ns"]), int(figures["steps_ok"]), text


def move(case, name, index, to):
    case["signals"][name]["edges"][index] = round(to, 3)


def first_edge(case, name, rising):
    signal = case["signals"][name]
    # edges alternate, starting away from the start level
    index = 0 if rising != bool(signal["start"]) else 1
    return index, signal["edges"][index]


# netlist


def subckt(text):
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert len(heads) == 1 and heads[0][1] == "clockgen"
    return heads[0][2:]


@pytest.mark.parametrize("divide, frame_bits", [(64, 4), (16, 2)])
def test_renders_for_divide(edit_design, divide, frame_bits):
    text = netlist.render(sizing.load(edit_design({"clockgen.divide": divide})), "clockgen")
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    names = [device[0] for device in devices]
    nodes = {node.lower() for device in devices for node in device[1:5]}

    assert subckt(text) == PORTS
    assert f"divide-by-{divide}" in text.splitlines()[0]
    assert len(names) == len(set(names))
    assert {device[5] for device in devices} == {"sg13_hv_nmos", "sg13_hv_pmos"}
    assert {f"u{bit}" for bit in range(frame_bits)} <= nodes
    assert f"u{frame_bits}" not in nodes


def test_point_without_clockgen_renders_without_it(edit_design):
    point = sizing.load(edit_design(drop=["clockgen"]))

    assert point.clockgen is None
    assert "clockgen" not in netlist.present(point)


def test_bench_instance_matches_ports():
    deck = (ROOT / "benches" / "clockgen.sp").read_text()
    instance = [line.split() for line in deck.splitlines() if line.upper().startswith("XCLK ")]

    assert len(instance) == 1
    assert instance[0][-1] == "clockgen"
    assert [node.upper() for node in instance[0][1:-1]] == PORTS[:-1] + ["0"]


def test_bench_presets_name_drawn_nodes():
    text = netlist.render(sizing.load(DESIGN), "clockgen").lower()
    nodes = {node for line in text.splitlines() if line.startswith("x") for node in line.split()[1:5]}
    preset = re.findall(r"v\(xclk\.(\w+)\)", (ROOT / "benches" / "clockgen.sp").read_text().lower())

    assert preset
    assert set(preset) <= nodes


@pytest.mark.parametrize("divide", [48, 8, 0, -64, 64.0, "64", True])
def test_divide_must_be_power_of_two_from_16(edit_design, divide):
    with pytest.raises(sizing.SizingError, match="power of two") as error:
        sizing.load(edit_design({"clockgen.divide": divide}))
    assert error.value.key == "clockgen.divide"


@pytest.mark.parametrize("changes, drop, key", [
    ({}, ["clockgen.divide"], "clockgen.divide"),
    ({}, ["clockgen.logic_n"], "clockgen.logic_n"),
    ({"clockgen.break_stages": 3}, [], "clockgen.break_stages"),
    ({"clockgen.phase_stages": "six"}, [], "clockgen.phase_stages"),
    ({"clockgen.logic_n.model": "sg13_hv_pmos"}, [], "clockgen.logic_n.model"),
    ({"clockgen.driver_p.model": "sg13_lv_pmos"}, [], "clockgen.driver_p.model"),
    ({"clockgen.spare": 1}, [], "clockgen.spare"),
    ({"clockgen": [64]}, [], "clockgen"),
])
def test_garbled_clockgen_fails(edit_design, changes, drop, key):
    with pytest.raises(sizing.SizingError) as error:
        sizing.load(edit_design(changes, drop))
    assert error.value.key == key


# measurement script


def test_swap_case_passes(swap, tmp_path, capsys):
    gap, steps, _ = measure(swap, tmp_path, capsys)

    assert steps == 1
    # GSB/GSB_N at tt, the least gap of the run the case was taken from
    assert gap == pytest.approx(0.837, abs=0.002)


def cu2_after_cu1(case, gap):
    _, cu1_falls = first_edge(case, "cu1", rising=False)
    index, _ = first_edge(case, "cu2", rising=True)
    move(case, "cu2", index, cu1_falls + gap)


def gsb_before_test(case, gap):
    # the gate switch of B opens this long before the next TEST window
    gsb = case["signals"]["gsb"]["edges"]
    test_rises = [edge for edge in case["signals"]["test"]["edges"][::2] if edge > gsb[-1]][0]
    move(case, "gsb", len(gsb) - 1, test_rises - gap)


@pytest.mark.parametrize("shorten, pair", [(gsb_before_test, "test/gsb"), (cu2_after_cu1, "cu1/cu2")],
                         ids=["test_gsb", "cu1_cu2"])
@pytest.mark.parametrize("shift, passes", [(0.29, False), (0.31, True)])
def test_gap_just_past_the_limit(swap, tmp_path, capsys, shorten, pair, shift, passes):
    shorten(swap, shift)

    gap, steps, text = measure(swap, tmp_path, capsys)

    assert gap == pytest.approx(shift, abs=1e-4)
    assert (gap >= ROWS["clockgen_gap"]["min"]) == passes
    assert text.splitlines()[0].startswith(f"# {pair}: ")
    assert steps == 1


@pytest.mark.parametrize("gate, cu2, least", [(0.40, 0.45, "test/gsb"), (0.45, 0.40, "cu1/cu2")])
def test_least_gap_in_both_orders(swap, tmp_path, capsys, gate, cu2, least):
    gsb_before_test(swap, gate)
    cu2_after_cu1(swap, cu2)

    gap, _, text = measure(swap, tmp_path, capsys)

    assert gap == pytest.approx(0.40, abs=1e-4)
    assert text.splitlines()[0].startswith(f"# {least}: 0.400 ns")


def test_overlap_is_negative(swap, tmp_path, capsys):
    cu2_after_cu1(swap, -0.2)

    gap, _, text = measure(swap, tmp_path, capsys)

    assert gap == pytest.approx(-0.2, abs=1e-4)
    assert text.splitlines()[0].startswith("# cu1/cu2: -0.200 ns")


def test_gate_switch_closed_under_test_fails(swap, tmp_path, capsys):
    # GSB stays closed 0.5 ns into the next TEST window
    gsb = swap["signals"]["gsb"]["edges"]
    test_rises = [edge for edge in swap["signals"]["test"]["edges"][::2] if edge > gsb[-1]][0]
    move(swap, "gsb", len(gsb) - 1, test_rises + 0.5)

    gap, _, text = measure(swap, tmp_path, capsys)

    assert gap == pytest.approx(-0.5, abs=1e-4)
    assert text.splitlines()[0].startswith("# test/gsb: -0.500 ns")


def test_gate_switch_open_in_ph2_of_z2_fails(swap, tmp_path, capsys):
    # GSB closed in PH1 of Z2 only
    clk = swap["signals"]["clk"]["edges"]
    gsb_n = swap["signals"]["gsb_n"]["edges"]
    middle = [edge for edge in clk[1::2] if gsb_n[1] < edge][0]
    move(swap, "gsb_n", 2, middle + 0.8)
    move(swap, "gsb", 2, middle + 1.6)

    _, steps, text = measure(swap, tmp_path, capsys)

    assert steps == 0
    assert "cycle 55 sel 0 PH2: gsb is 0, must be 1" in text


@pytest.mark.parametrize("signal, rising, shift, message", [
    ("tra", False, 20, "cycle 61 sel 0 PH1: tra is 1, must be 0"),
    ("freeze", True, -20, "cycle 58 sel 0 PH1: freeze is 1, must be 0"),
], ids=["step_a_cycle_late", "freeze_a_cycle_early"])
def test_swap_edge_a_cycle_off_fails(swap, tmp_path, capsys, signal, rising, shift, message):
    index, edge = first_edge(swap, signal, rising=rising)
    move(swap, signal, index, edge + shift)

    _, steps, text = measure(swap, tmp_path, capsys)

    assert steps == 0
    assert message in text


def test_break_before_make_at_the_swap_fails(swap, tmp_path, capsys):
    _, opens = first_edge(swap, "tra", rising=False)
    index, _ = first_edge(swap, "trb", rising=True)
    move(swap, "trb", index, opens + 0.5)

    _, steps, text = measure(swap, tmp_path, capsys)

    assert steps == 0
    assert "tra opens before trb closes" in text


def test_glitch_inside_a_window_fails(swap, tmp_path, capsys):
    # a dip where TP hands over to TN
    tn_starts = swap["signals"]["clk"]["edges"][2]
    index, _ = first_edge(swap, "test", rising=True)
    swap["signals"]["test"]["edges"][index + 1:index + 1] = [round(tn_starts + 1.5, 3), round(tn_starts + 1.7, 3)]

    _, steps, text = measure(swap, tmp_path, capsys)

    assert steps == 0
    assert "test crosses VDD/2" in text


def test_run_without_the_swap_fails(swap, tmp_path, capsys):
    swap["end"] = 150.0
    for signal in swap["signals"].values():
        signal["edges"] = [edge for edge in signal["edges"] if edge < 149.0]
    data = write_waveforms(swap, tmp_path / "clockgen.txt")

    assert bench.main([str(data), "--vdd", str(VDD)]) == 1
    assert "is never active" in capsys.readouterr().err


def test_data_without_test_fails(swap, tmp_path, capsys):
    swap["signals"]["drvp"] = swap["signals"].pop("test")
    data = write_waveforms(swap, tmp_path / "clockgen.txt")

    assert bench.main([str(data), "--vdd", str(VDD)]) == 1
    assert "no column for test" in capsys.readouterr().err


def test_steps_row_needs_one():
    assert ROWS["clockgen_steps"]["min"] == 1


@pytest.mark.parametrize("name, reason", [
    ("clockgen_garbled.txt", "not a number"),
    ("clockgen_ragged.txt", "values for"),
    ("clockgen_no_state.txt", "no column"),
])
def test_garbled_data_fails(capsys, name, reason):
    assert bench.main([str(CASES / name), "--vdd", str(VDD)]) == 1
    captured = capsys.readouterr()
    assert reason in captured.err
    assert "steps_ok" not in captured.out


def test_missing_supply_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert bench.main([str(CASES / "clockgen_garbled.txt")]) == 1
    assert "needs the data file and the supply" in capsys.readouterr().err
