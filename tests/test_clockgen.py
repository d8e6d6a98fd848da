import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

from niltra import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "sr_tia.yaml"
PORTS = "CLK TEST ZERO CU1 CU2 TRK_N AZ TRA TRB PTA PTB GSA GSA_N GSB GSB_N VDD VSS".split()
VDD = 2.5
RAMP = 0.1
PERIOD = 20.0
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


def write_case(data, vdd, command):
    """Text of a case such as tests/cases/clockgen_swap.yaml from the wrdata file of a run."""
    columns = bench.read(data)
    lines = ["# VDD/2 crossings (ns) of a run of benches/clockgen.sp, written by tests/test_clockgen.py",
             f"# run: {command}",
             "# case: PYTHONPATH=. .venv/bin/python tests/test_clockgen.py DATA VDD RUN > CASE",
             f"end: {round(columns['time'][-1] * 1e9, 3)}",
             "signals:"]
    for name, signal in edges(columns, vdd).items():
        lines.append(f"  {name}: {{start: {signal['start']}, edges: [{', '.join(map(str, signal['edges']))}]}}")
    return "\n".join(lines) + "\n"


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
    return {name: float(value) for name, value in figures.items()}, text


def move(case, name, index, to):
    case["signals"][name]["edges"][index] = round(to, 3)


def insert(case, name, *moments):
    case["signals"][name]["edges"] = sorted(case["signals"][name]["edges"] + [round(moment, 3) for moment in moments])


def first_edge(case, name, rising):
    signal = case["signals"][name]
    # edges alternate, starting away from the start level
    index = 0 if rising != bool(signal["start"]) else 1
    return index, signal["edges"][index]


def cycle_start(case, cycle):
    """Rising CLK edge that starts a cycle of the bench, cycle 0 being count 27."""
    return case["signals"]["clk"]["edges"][2 * cycle]


# netlist


def subckt(text):
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert len(heads) == 1 and heads[0][1] == "clockgen"
    return heads[0][2:]


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_renders_for_divide(edit_design):
    divide, stages = 40, 5
    text = netlist.render(sizing.load(edit_design({"clockgen.divide": divide})), "clockgen")
    found = devices(text)
    names = [device[0] for device in found]
    nodes = {node.lower() for device in found for node in device[1:5]}

    assert subckt(text) == PORTS
    assert f"{divide} cycles a period" in text.splitlines()[0]
    assert len(names) == len(set(names))
    assert {device[5] for device in found} == {"sg13_hv_nmos", "sg13_hv_pmos"}
    assert {f"k{stage}" for stage in range(stages)} <= nodes
    assert f"k{stages}" not in nodes
    # one register of 8 devices per ring stage and the ring's 6-device feedback gate, 181 in all (a listed miss
    # against a budget of 150)
    assert len(found) == 141 + 8 * stages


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


@pytest.mark.parametrize("deck, instance", [("clockgen.sp", "xclk"), ("ring.sp", "xclk"), ("lock_ring.sp", "xdut.xclk")])
def test_bench_presets_name_drawn_nodes(deck, instance):
    text = netlist.render(sizing.load(DESIGN), "clockgen")
    nodes = {node.lower() for device in devices(text) for node in device[1:5]}
    preset = re.findall(rf"\.ic v\({re.escape(instance)}\.(\w+)\)", (ROOT / "benches" / deck).read_text().lower())

    assert len(preset) >= 3
    assert set(preset) <= nodes


def static_level(found, node, levels):
    """Level of a static CMOS node from the rendered devices: 1 or 0 when it conducts to one rail only, else None.
    levels gives every gate input; a node reached through conducting devices that is neither rail is internal."""
    conducting = [(device[1], device[3]) for device in found
                  if device[2] in levels and levels[device[2]] == (device[5] == "sg13_hv_nmos")]
    reached, todo = {node}, [node]
    while todo:
        here = todo.pop()
        if here in ("VDD", "VSS"):
            continue
        for drain, source in conducting:
            for a, b in ((drain, source), (source, drain)):
                if a == here and b not in reached:
                    reached.add(b)
                    todo.append(b)
    high, low = "VDD" in reached, "VSS" in reached
    return int(high) if high != low else None


def ring_next(found, state):
    """Next state of the period ring (K0 first) from the D input of each register in the rendered netlist."""
    levels = {f"K{stage}": bit for stage, bit in enumerate(state)}
    levels.update({f"K{stage}_N": 1 - bit for stage, bit in enumerate(state)})
    following = []
    for stage in range(len(state)):
        d = next(device[1] for device in found if device[0] == f"XK{stage}_TMN")
        following.append(levels[d] if d in levels else static_level(found, d, levels))
    return following


def test_ring_reaches_its_cycle_from_every_state():
    found = devices(netlist.render(sizing.load(DESIGN), "clockgen"))
    # s0 to s9, K0 first
    cycle = [[1] * ones + [0] * (5 - ones) for ones in range(6)] + [[0] * zeros + [1] * (5 - zeros)
                                                                   for zeros in range(1, 5)]
    for frame, state in enumerate(cycle):
        assert ring_next(found, state) == cycle[(frame + 1) % 10]
    frames = {}
    for code in range(32):
        state, count = [(code >> stage) & 1 for stage in range(5)], 0
        while state not in cycle:
            state, count = ring_next(found, state), count + 1
            assert None not in state and count <= 32
        frames[code] = count
    # the bound that benches/ring.py settles for, and the two presets of its rows, 01010 and 01001
    assert max(frames.values()) == 10
    assert frames[10] == 3 and frames[9] == 3


@pytest.mark.parametrize("divide", [48, 44, 32, 36, 0, -40, 40.0, "40", True])
def test_divide_must_be_40(edit_design, divide):
    with pytest.raises(sizing.SizingError, match="must be 40") as error:
        sizing.load(edit_design({"clockgen.divide": divide}))
    assert error.value.key == "clockgen.divide"


@pytest.mark.parametrize("changes, drop, key", [
    ({}, ["clockgen.divide"], "clockgen.divide"),
    ({}, ["clockgen.weak_n"], "clockgen.weak_n"),
    ({"clockgen.break_stages": 3}, [], "clockgen.break_stages"),
    ({"clockgen.phase_stages": 1}, [], "clockgen.phase_stages"),
    ({"clockgen.phase_stages": "six"}, [], "clockgen.phase_stages"),
    ({"clockgen.logic_n.model": "sg13_hv_pmos"}, [], "clockgen.logic_n.model"),
    ({"clockgen.driver_p.model": "sg13_lv_pmos"}, [], "clockgen.driver_p.model"),
    ({"clockgen.weak_p.model": "sg13_hv_nmos"}, [], "clockgen.weak_p.model"),
    ({"clockgen.test_n.model": "sg13_lv_nmos"}, [], "clockgen.test_n.model"),
    ({"clockgen.spare": 1}, [], "clockgen.spare"),
    ({"clockgen": [40]}, [], "clockgen"),
])
def test_garbled_clockgen_fails(edit_design, changes, drop, key):
    with pytest.raises(sizing.SizingError) as error:
        sizing.load(edit_design(changes, drop))
    assert error.value.key == key


# hand count of the TEST window


def channel_gates(found, node):
    return {device[2] for device in found if node in (device[1], device[3])}


def test_test_edges_pass_the_same_stages():
    found = devices(netlist.render(sizing.load(DESIGN), "clockgen"))
    # break_stages 2; F2_N is steady at every TEST edge, so both edges start at J1_N
    path = {"TEST": {"TEST_D"}, "TEST_D": {"TEST_D1"}, "TEST_D1": {"TEST_X"}, "TEST_X": {"J1_N", "F2_N"},
            "J1_N": {"CLK", "CLK_N"}, "CLK_N": {"CLK"}}

    assert {node: channel_gates(found, node) for node in path} == path


def test_test_length_by_hand(swap):
    signals = swap["signals"]
    clk = signals["clk"]["edges"][::2]
    windows = list(zip(signals["test"]["edges"][::2], signals["test"]["edges"][1::2]))

    def path(edge):
        start = max(moment for moment in clk if moment < edge)
        j1 = max(moment for moment in signals["j1"]["edges"] if moment < edge)
        return start, j1 - start, edge - j1

    assert len(windows) == 3
    for rise, fall in windows:
        (tp, clk_j1_rise, j1_test_rise), (z1, clk_j1_fall, j1_test_fall) = path(rise), path(fall)

        # CLK to J1 is the slave transmission gate, opened by CLK and CLK_N, and J1's own inverter
        assert min(clk_j1_rise, clk_j1_fall) / 3 > 0.2
        assert z1 - tp == pytest.approx(2 * PERIOD, abs=1e-9)
        # a stage more on one edge would part these by a gate delay, 0.1 ns or more
        assert abs(clk_j1_fall - clk_j1_rise) < 0.05
        assert abs(j1_test_fall - j1_test_rise) < 0.05
        assert abs(fall - rise - 2 * PERIOD) < ROWS["clockgen_test_length"]["max"] - 2 * PERIOD


# measurement script


def test_swap_case_passes(swap, tmp_path, capsys):
    figures, text = measure(swap, tmp_path, capsys)

    assert figures["steps_ok"] == 1
    # least gap of the tt run the case was taken from
    assert figures["gap_min_ns"] == pytest.approx(0.582, abs=0.002)
    assert text.splitlines()[0].startswith("# test/zero: ")
    assert figures["test_len_ns"] == pytest.approx(40.002, abs=0.002)
    assert figures["test_err_ns"] == pytest.approx(0.002, abs=0.002)
    assert "# test windows: 40.002, 40.002, 40.002 ns" in text


@pytest.fixture
def fast_fine():
    return yaml.safe_load((CASES / "clockgen_fast_20ps.yaml").read_text())


def test_fast_case_at_a_fine_step_holds_the_window(fast_fine, tmp_path, capsys):
    figures, _ = measure(fast_fine, tmp_path, capsys)
    row = ROWS["clockgen_test_length"]

    assert figures["steps_ok"] == 1
    assert row["min"] <= figures["test_len_ns"] <= row["max"]


def test_fast_case_at_a_fine_step_meets_the_gap(fast_fine, tmp_path, capsys):
    figures, _ = measure(fast_fine, tmp_path, capsys)

    assert figures["gap_min_ns"] >= ROWS["clockgen_gap"]["min"]


def test_earlier_sizing_misses_the_turn_off_order(tmp_path, capsys):
    # the GSx inverters at L 3 um let GSA fall 0.292 ns after GSA_N rises at fast with a 20 ps step
    case = yaml.safe_load((CASES / "clockgen_fast_weak3.yaml").read_text())
    figures, _ = measure(case, tmp_path, capsys)

    assert figures["gap_min_ns"] < ROWS["clockgen_gap"]["min"]


def cu2_after_cu1(case, gap):
    _, cu1_falls = first_edge(case, "cu1", rising=False)
    index, _ = first_edge(case, "cu2", rising=True)
    move(case, "cu2", index, cu1_falls + gap)


def gsb_after_gsb_n(case, gap):
    # the dummy of B turns on this long after its gate switch has opened
    _, opens = first_edge(case, "gsb_n", rising=True)
    index, _ = first_edge(case, "gsb", rising=False)
    move(case, "gsb", index, opens + gap)


@pytest.mark.parametrize("shorten, pair", [(gsb_after_gsb_n, "gsb_n/gsb turn-off"), (cu2_after_cu1, "cu1/cu2")],
                         ids=["gsb_turn_off", "cu1_cu2"])
@pytest.mark.parametrize("shift, passes", [(0.29, False), (0.31, True)])
def test_gap_just_past_the_limit(swap, tmp_path, capsys, shorten, pair, shift, passes):
    shorten(swap, shift)

    figures, text = measure(swap, tmp_path, capsys)

    assert figures["gap_min_ns"] == pytest.approx(shift, abs=1e-4)
    assert (figures["gap_min_ns"] >= ROWS["clockgen_gap"]["min"]) == passes
    assert text.splitlines()[0].startswith(f"# {pair}: ")
    assert figures["steps_ok"] == 1


@pytest.mark.parametrize("dummy, cu2, least", [(0.38, 0.40, "gsb_n/gsb turn-off"), (0.40, 0.38, "cu1/cu2")])
def test_least_gap_in_both_orders(swap, tmp_path, capsys, dummy, cu2, least):
    gsb_after_gsb_n(swap, dummy)
    cu2_after_cu1(swap, cu2)

    figures, text = measure(swap, tmp_path, capsys)

    assert figures["gap_min_ns"] == pytest.approx(0.38, abs=1e-4)
    assert text.splitlines()[0].startswith(f"# {least}: 0.380 ns")


def test_overlap_is_negative(swap, tmp_path, capsys):
    cu2_after_cu1(swap, -0.2)

    figures, text = measure(swap, tmp_path, capsys)

    assert figures["gap_min_ns"] == pytest.approx(-0.2, abs=1e-4)
    assert text.splitlines()[0].startswith("# cu1/cu2: -0.200 ns")


def test_dummy_on_before_the_switch_opens_is_negative(swap, tmp_path, capsys):
    gsb_after_gsb_n(swap, -0.2)

    figures, text = measure(swap, tmp_path, capsys)

    assert figures["gap_min_ns"] == pytest.approx(-0.2, abs=1e-4)
    assert text.splitlines()[0].startswith("# gsb_n/gsb turn-off: -0.200 ns")


def test_dummy_overlaps_that_do_no_harm_are_not_counted(swap, tmp_path, capsys):
    # the dummy of B turns off 5 ns after its switch closes, and turns on 0.2 ns into the next TEST window
    index, closes = first_edge(swap, "gsb_n", rising=False)
    move(swap, "gsb", index, closes + 5.0)
    test_rises = [edge for edge in swap["signals"]["test"]["edges"][::2] if edge > closes][0]
    move(swap, "gsb", index + 1, test_rises + 0.2)

    figures, text = measure(swap, tmp_path, capsys)

    assert figures["gap_min_ns"] == pytest.approx(0.582, abs=0.002)
    assert "# test/gsb, not counted: -0.200 ns" in text
    assert figures["steps_ok"] == 1


def test_gate_switch_closed_under_test_fails(swap, tmp_path, capsys):
    # GSB_N rises 0.5 ns into the next TEST window and its dummy follows
    gsb_n = swap["signals"]["gsb_n"]["edges"]
    test_rises = [edge for edge in swap["signals"]["test"]["edges"][::2] if edge > gsb_n[-1]][0]
    move(swap, "gsb_n", len(gsb_n) - 1, test_rises + 0.5)
    move(swap, "gsb", len(swap["signals"]["gsb"]["edges"]) - 1, test_rises + 1.0)

    figures, text = measure(swap, tmp_path, capsys)

    assert figures["gap_min_ns"] == pytest.approx(-0.5, abs=1e-4)
    assert text.splitlines()[0].startswith("# test/gsb_n: -0.500 ns")


def late(case, name, rising, by=PERIOD):
    index, edge = first_edge(case, name, rising)
    move(case, name, index, edge + by)


def az_in_step_2(case):
    start = cycle_start(case, 8)
    insert(case, "az", start + 2.0, start + 10.5)


def gate_switch_in_step_2(case):
    start = cycle_start(case, 8)
    insert(case, "gsb_n", start + 1.8, start + PERIOD + 1.0)
    insert(case, "gsb", start + 3.4, start + PERIOD + 1.5)


def glitch_between_tp_and_tn(case):
    start = cycle_start(case, 2)
    insert(case, "test", start + 1.5, start + 1.7)


def step_4_late(case):
    late(case, "tra", rising=False)


def sel_late(case):
    late(case, "sel", rising=True)


def ring_late(case):
    late(case, "k3", rising=False, by=2 * PERIOD)


def tra_opens_first(case):
    _, opens = first_edge(case, "tra", rising=False)
    index, _ = first_edge(case, "trb", rising=True)
    move(case, "trb", index, opens + 0.5)


@pytest.mark.parametrize("change, message", [
    (az_in_step_2, "cycle 35 sel 0 PH1: az is 1, must be 0"),
    (gate_switch_in_step_2, "cycle 35 sel 0 PH1: gsb_n is 0, must be 1"),
    (glitch_between_tp_and_tn, "test crosses VDD/2 8 times where its windows change 6 times"),
    (step_4_late, "cycle 37 sel 1 PH1: tra is 1, must be 0"),
    (sel_late, "count (35, 0) is followed by (36, 0)"),
    (ring_late, "count (37, 1) is followed by (34, 1)"),
    (tra_opens_first, "tra opens before trb closes"),
], ids=["az_in_step_2", "gate_switch_in_step_2", "glitch", "step_4_late", "sel_late", "ring_late",
        "tra_opens_first"])
def test_broken_rule_fails(swap, tmp_path, capsys, change, message):
    change(swap)

    figures, text = measure(swap, tmp_path, capsys)

    assert figures["steps_ok"] == 0
    assert f"# {message}" in text


def set_test_window(case, window, length):
    test = case["signals"]["test"]["edges"]
    move(case, "test", 2 * window + 1, test[2 * window] + length)


@pytest.mark.parametrize("length, passes", [(40.09, False), (40.07, True), (39.91, False), (39.93, True)])
def test_test_window_just_past_the_limits(swap, tmp_path, capsys, length, passes):
    set_test_window(swap, 2, length)

    figures, _ = measure(swap, tmp_path, capsys)
    row = ROWS["clockgen_test_length"]

    assert figures["test_len_ns"] == pytest.approx(length, abs=1e-4)
    assert figures["test_err_ns"] == pytest.approx(length - 2 * PERIOD, abs=1e-4)
    assert (row["min"] <= figures["test_len_ns"] <= row["max"]) == passes
    assert figures["steps_ok"] == 1


@pytest.mark.parametrize("first, last, farthest", [(40.05, 39.93, 39.93), (39.93, 40.05, 39.93),
                                                    (39.95, 40.07, 40.07), (40.07, 39.95, 40.07)])
def test_farthest_test_window_in_both_orders(swap, tmp_path, capsys, first, last, farthest):
    set_test_window(swap, 0, first)
    set_test_window(swap, 2, last)

    figures, text = measure(swap, tmp_path, capsys)

    assert figures["test_len_ns"] == pytest.approx(farthest, abs=1e-4)
    assert f"# test windows: {first:.3f}, 40.002, {last:.3f} ns" in text


def test_run_without_a_whole_test_window_fails(swap, tmp_path, capsys):
    # TEST rises once and stays high
    del swap["signals"]["test"]["edges"][1:]
    data = write_waveforms(swap, tmp_path / "clockgen.txt")

    assert bench.main([str(data), "--vdd", str(VDD)]) == 1
    assert "no whole TEST window" in capsys.readouterr().err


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


@pytest.mark.parametrize("stage", ["k0", "k2"])
def test_data_without_a_ring_stage_fails(swap, tmp_path, capsys, stage):
    del swap["signals"][stage]
    data = write_waveforms(swap, tmp_path / "clockgen.txt")

    assert bench.main([str(data), "--vdd", str(VDD)]) == 1
    assert f"no column for {stage}" in capsys.readouterr().err


def test_data_without_the_last_ring_stage_fails(swap, tmp_path, capsys):
    # the ring is read as four stages, a divide of 32, and the count no longer fits
    del swap["signals"]["k4"]

    figures, text = measure(swap, tmp_path, capsys)

    assert figures["steps_ok"] == 0
    assert "count (27, 0) is followed by" in text


def test_ring_length_comes_from_the_columns():
    ring = {f"k{stage}": [] for stage in range(6)}
    states = [[int(stage < frame) for stage in range(5)] for frame in range(6)]
    states += [[int(stage >= frame) for stage in range(5)] for frame in range(1, 5)]

    assert bench.ring_stages(ring) == 6
    assert [bench.ring_frame(bits) for bits in states] == list(range(10))
    assert bench.ring_frame([1, 0, 1, 0, 0]) is None


def test_rows_of_the_figures():
    assert ROWS["clockgen_steps"]["min"] == 1
    assert ROWS["clockgen_gap"]["figure"] == "clockgen.gap_min_ns"
    assert ROWS["clockgen_test_length"]["figure"] == "clockgen.test_len_ns"
    assert (ROWS["clockgen_test_length"]["min"], ROWS["clockgen_test_length"]["max"]) == (39.92, 40.08)


@pytest.mark.parametrize("name, reason", [
    ("clockgen_garbled.txt", "not a number"),
    ("clockgen_ragged.txt", "values for"),
    ("clockgen_no_state.txt", "no column for j0"),
    ("clockgen_absent.txt", "cannot be read"),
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


if __name__ == "__main__":
    sys.stdout.write(write_case(sys.argv[1], float(sys.argv[2]), sys.argv[3]))
