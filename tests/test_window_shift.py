import importlib.util
from pathlib import Path

import pytest

from niltra import netlist, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("window_shift_run", ROOT / "study" / "window_shift" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

DESIGN = ROOT / "design" / "sr_tia.yaml"
SLOW = study.CLOCKGENS["184"]["slow"]
PORTS = ".subckt pretune PTO PTI VG CU_T IBIAS TEST ZERO CU1 CU2 TRK_N AZ VDD VSS\n.ends pretune\n"


def test_slow_gaps_by_hand():
    # 3.02 - 1.59, 3.87 - 2.96, 12.54 - 10.42, 20 + 2.76 - 20.48
    found = study.gaps(SLOW)
    assert found == pytest.approx({"ZERO to TEST": 1.43, "TEST to ZERO": 0.91, "CU1 to CU2": 2.12,
                                   "CU2 to CU1": 2.28})


def test_shift_keeps_length():
    moved, partner = study.shifted(SLOW, "CU2", -1.0)
    assert partner is None
    assert moved["cu2_rise"] == pytest.approx(11.54)
    assert moved["cu2_fall"] - moved["cu2_rise"] == pytest.approx(SLOW["cu2_fall"] - SLOW["cu2_rise"])
    assert {key: moved[key] for key in SLOW if not key.startswith("cu2")} == \
        {key: SLOW[key] for key in SLOW if not key.startswith("cu2")}


def test_slow_test_late_moves_zero():
    # TEST would fall 0.09 ns after ZERO rises
    moved, partner = study.shifted(SLOW, "TEST", 1.0)
    assert partner == "ZERO"
    assert moved["zero_rise"] == pytest.approx(4.87)
    assert moved["zero_fall"] == pytest.approx(2.59)


def test_slow_test_early_keeps_zero():
    # 2.02 - 1.59 = 0.43 ns stays over the limit
    moved, partner = study.shifted(SLOW, "TEST", -1.0)
    assert partner is None
    assert moved["zero_fall"] == SLOW["zero_fall"]


def test_fast_cu1_late_moves_cu2():
    moved, partner = study.shifted(study.CLOCKGENS["184"]["fast"], "CU1", 1.0)
    assert partner == "CU2"
    assert moved["cu2_rise"] == pytest.approx(12.24)


@pytest.mark.parametrize("gap, moves", [(0.29, True), (0.31, False)])
def test_gap_limit(gap, moves):
    windows = dict(SLOW, zero_rise=SLOW["test_fall"] + 1.0 + gap)
    _, partner = study.shifted(windows, "TEST", 1.0)
    assert (partner == "ZERO") is moves


@pytest.mark.parametrize("found", [{"a": 0.5, "b": 0.2}, {"b": 0.2, "a": 0.5}])
def test_narrowest_in_either_order(found):
    assert study.narrowest(found) == ("b", 0.2)


def test_partner_that_cannot_keep_the_gap_fails():
    windows = dict(SLOW, cu2_rise=SLOW["cu1_fall"] + 0.5, cu2_fall=SLOW["cu1_rise"] + 19.9)
    with pytest.raises(study.WindowShiftError, match="even with CU1 moved"):
        study.shifted(windows, "CU2", 1.0)


@pytest.mark.parametrize("window, change", [("AZ", {}), ("TEST", {"test_rise": None}), ("TEST", {"zero_fall": "x"})])
def test_bad_window_or_edge_fails(window, change):
    windows = dict(SLOW, **change)
    with pytest.raises(study.WindowShiftError):
        study.shifted(windows, window, 1.0)


def test_missing_edge_fails():
    windows = {key: value for key, value in SLOW.items() if key != "cu1_fall"}
    with pytest.raises(study.WindowShiftError, match="cu1_fall"):
        study.gaps(windows)


def test_instance_from_present_ports():
    line, ports = study.pretune_instance(PORTS)
    assert line == "XP pto pti vg cut ib test zero cu1 cu2 trk_n az vdd 0 pretune"
    assert ports[-1] == "VSS"


def test_instance_of_the_cell_without_az():
    line, _ = study.pretune_instance(PORTS.replace(" AZ", ""))
    assert line == "XP pto pti vg cut ib test zero cu1 cu2 trk_n vdd 0 pretune"


def test_deck_wires_az_and_presets_the_servo():
    text = study.deck(sizing.load(DESIGN), spice.Corner(name="slow"), SLOW, strobes=5)
    assert "XP pto pti vg cut ib test zero cu1 cu2 trk_n az vdd 0 pretune" in text
    assert "VAZ az 0 pulse(" in text
    assert ".ic v(xp.na)={level_start} v(xp.cm)={level_start}" in text


def test_deck_wires_every_rendered_port():
    point = sizing.load(DESIGN)
    _, ports = study.pretune_instance(netlist.render(point, "pretune"))
    assert "AZ" in ports


@pytest.mark.parametrize("text, message", [
    (PORTS.replace("TRK_N", "TRK_N FREEZE"), "FREEZE"),
    ("* no cell\n", "0 .subckt"),
    (PORTS + PORTS, "2 .subckt"),
    (".subckt pretune \n", "not known"),
])
def test_bad_subckt_fails(text, message):
    with pytest.raises(study.WindowShiftError, match=message):
        study.pretune_instance(text)


def test_deck_carries_windows_and_ports():
    point = sizing.load(DESIGN)
    moved, _ = study.shifted(SLOW, "TEST", 1.0)
    text = study.deck(point, spice.Corner(name="slow", process="ss", vdd=2.375, temp=85), moved, strobes=5)
    _, ports = study.pretune_instance(netlist.render(point, "pretune"))
    assert ".param test_rise = 4.0200" in text
    assert ".param zero_rise = 4.8700" in text
    assert ".param strobes = 5" in text
    assert ".temp 85" in text
    assert len([line for line in text.splitlines() if line.startswith("XP ")]) == 1
    instance = next(line for line in text.splitlines() if line.startswith("XP "))
    assert len(instance.split()) == len(ports) + 2


def test_deck_without_a_window_line_fails(tmp_path, monkeypatch):
    copy = tmp_path / "window_shift.sp"
    copy.write_text(study.DECK.read_text().replace(".param cu2_fall = 20.44\n", ""))
    monkeypatch.setattr(study, "DECK", copy)
    with pytest.raises(study.WindowShiftError, match="cu2_fall"):
        study.deck(sizing.load(DESIGN), spice.Corner(name="slow"), SLOW)


def geometric(ratio, start=0.01, strobes=12, lock=1.8):
    return [lock + start * ratio ** k for k in range(strobes + 1)]


def test_spread_by_hand():
    # the last 8 of 0.01 x 0.5^k are 0.01 x 0.5^5 down to 0.01 x 0.5^12, 310.1 uV apart, against V_ov 0.343 V
    assert study.spread(geometric(0.5), 0.343) == pytest.approx((0.5 ** 5 - 0.5 ** 12) * 0.01 / 0.343 * 100)


def test_spread_of_jitter_by_hand():
    samples = [1.15, 1.2] + [1.152, 1.152010, 1.151995, 1.152005] * 2
    assert study.spread(samples, 0.15) == pytest.approx(15e-6 / 0.15 * 100)


@pytest.mark.parametrize("samples, message", [
    ([1.0] * 7, "fewer than"),
    ([1.0] * 7 + ["nan"], "finite"),
    ([1.0] * 7 + ["1,01"], "not a number"),
])
def test_spread_of_bad_runs_fails(samples, message):
    with pytest.raises(study.WindowShiftError, match=message):
        study.spread(samples, 0.3)


def test_spread_needs_positive_overdrive():
    with pytest.raises(study.WindowShiftError, match="positive"):
        study.spread(geometric(0.5), 0.0)


def test_changes_by_hand():
    assert study.changes(1.7, {"a": 1.75, "b": 1.62}) == pytest.approx({"a": 0.05, "b": -0.08})


@pytest.mark.parametrize("nominal, shifts", [(None, {"a": 1.0}), (1.0, {}), (1.0, {"a": "x"})])
def test_changes_of_bad_input_fail(nominal, shifts):
    with pytest.raises(study.WindowShiftError):
        study.changes(nominal, shifts)


@pytest.mark.parametrize("found", [{"a": 0.05, "b": -0.08}, {"b": -0.08, "a": 0.05}])
def test_worst_by_size_in_either_order(found):
    assert study.worst(found) == ("b", -0.08)


def test_worst_of_nothing_fails():
    with pytest.raises(study.WindowShiftError, match="no lock changes"):
        study.worst({})


@pytest.mark.parametrize("change, result", [(0.099, "pass"), (0.1, "miss"), (-0.099, "pass"), (-0.101, "miss")])
def test_bar(change, result):
    assert study.verdict(change, (0.001, 0.001)) == result


@pytest.mark.parametrize("spreads, result", [((0.0099, 0.0), "pass"), ((0.0, 0.01), "unsettled")])
def test_settling_bound(spreads, result):
    assert study.verdict(0.02, spreads) == result


def test_verdict_of_garbled_change_fails():
    with pytest.raises(study.WindowShiftError):
        study.verdict("n/a", (0.0, 0.0))


def figures(strobes=8):
    found = {name: [1.0] for name in study.ONCE}
    found.update({name: [0.8, 0.8] for name in study.TWICE})
    found["vov_v"] = [0.3]
    found["held_vgs"] = geometric(0.3, strobes=strobes)
    return found


def test_read_of_a_whole_run():
    found = study.read("slow nominal", figures(), strobes=8)
    assert found["lock_err_pct"] == 1.0
    assert found["x_cu2_end"] == [0.8, 0.8]


@pytest.mark.parametrize("change", [
    {"lock_err_pct": []},
    {"lock_err_pct": [1.0, 1.1]},
    {"x_cu2_end": [0.8]},
    {"held_vgs": [1.0, 1.01, 1.011]},
    {"held_vgs": [1.0] * 8 + ["x"]},
])
def test_read_of_an_incomplete_run_fails(change):
    found = dict(figures(), **change)
    with pytest.raises(study.WindowShiftError):
        study.read("slow nominal", found, strobes=8)


def test_read_without_a_figure_fails():
    found = figures()
    del found["q_el_fc"]
    with pytest.raises(study.WindowShiftError, match="q_el_fc"):
        study.read("slow nominal", found, strobes=8)


def test_plan_runs_every_shift_and_the_extra_at_slow():
    labels = [text for corner, text, _ in study.plan(["slow"])]
    assert labels == ["nominal", "TEST +1 ns, ZERO along", "TEST -1 ns", "TEST -1 ns, ZERO along (extra)",
                      "CU1 +1 ns", "CU1 -1 ns", "CU2 +1 ns", "CU2 -1 ns"]


def test_plan_of_an_unknown_corner_fails():
    with pytest.raises(study.WindowShiftError, match="sf"):
        study.plan(["sf"])


def test_load_of_saved_figures(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('[{"corner": "slow", "label": "nominal", "windows": {}, "figures": {}}]')
    assert study.load(path)[0]["label"] == "nominal"


@pytest.mark.parametrize("text", [None, "[{\"corner\": \"slow\"}]", "{\"corner\": 1}", "[{\"corner\": "])
def test_load_of_a_missing_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "figures.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.WindowShiftError):
        study.load(path)


def test_plan_of_an_unknown_clockgen_fails():
    with pytest.raises(study.WindowShiftError, match="150"):
        study.plan(["slow"], clockgen="150")
