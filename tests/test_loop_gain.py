import importlib.util
from pathlib import Path

import pytest

from niltra import spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_gain_run", ROOT / "study" / "loop_gain" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

DESIGN = ROOT / "design" / "sr_tia.yaml"
CORNER = spice.Corner(name="tt")


def geometric(loop_gain, start=0.1, strobes=12, lock=1.0):
    return [lock + start * (1 - loop_gain) ** k for k in range(strobes + 1)]


@pytest.mark.parametrize("first", [0, 1, 5])
def test_geometric_sequence_gives_its_gain(first):
    assert study.gain(geometric(0.7), first) == pytest.approx(0.7)


def test_geometric_sequence_settles_by_hand():
    # errors 0.1 x 0.3^k against 0.001 x 0.3 V: 8.1e-4 after strobe 4, 2.43e-4 after strobe 5
    assert study.settle_strobes(geometric(0.7), overdrive=0.3) == 5


def test_overshooting_sequence_settles_by_hand():
    assert study.gain(geometric(1.3), 0) == pytest.approx(1.3)
    assert study.settle_strobes(geometric(1.3), overdrive=0.3) == 5


@pytest.mark.parametrize("noise, settles", [(2.9e-6, True), (3.1e-6, False)])
def test_noise_floor_of_the_tail(noise, settles):
    # the floor is 1 % of the band, 3 uV at V_ov = 0.3 V
    samples = [1.0, 1.05, 1.06, 1.06 + noise, 1.06 + 2 * noise]
    if settles:
        assert study.settle_strobes(samples, overdrive=0.3) == 2
    else:
        with pytest.raises(study.LoopGainError, match="grow"):
            study.settle_strobes(samples, overdrive=0.3)


def test_settled_run_with_flat_tail():
    assert study.settle_strobes([1.0, 1.05, 1.06, 1.06, 1.06], overdrive=0.3) == 2


@pytest.mark.parametrize("value, inside", [(0.49, False), (0.5, True), (1.5, True), (1.51, False)])
def test_gain_window(value, inside):
    assert study.in_range(value) is inside


@pytest.mark.parametrize("gains", [{"slow": 0.31, "fast": 0.82}, {"fast": 0.82, "slow": 0.31}])
def test_extremes_in_either_order(gains):
    assert study.extremes(gains) == (("slow", 0.31), ("fast", 0.82))


def test_extremes_without_corners_fail():
    with pytest.raises(study.LoopGainError, match="no corner"):
        study.extremes({})


@pytest.mark.parametrize("samples", [[1.0, 1.1], [1.0]])
def test_short_sequence_fails(samples):
    with pytest.raises(study.LoopGainError, match="samples"):
        study.gain(samples)
    with pytest.raises(study.LoopGainError, match="samples"):
        study.settle_strobes(samples, overdrive=0.3)


def test_zero_step_fails():
    with pytest.raises(study.LoopGainError, match="no step"):
        study.gain([1.0, 1.0, 1.02])


def test_tail_after_zero_step_fails():
    with pytest.raises(study.LoopGainError, match="tail is unknown"):
        study.settle_strobes([1.0, 1.05, 1.05, 1.0501], overdrive=0.3)


def test_growing_steps_fail():
    with pytest.raises(study.LoopGainError, match="not settled"):
        study.settle_strobes(geometric(2.2, strobes=8), overdrive=0.3)


def test_run_too_short_to_settle_fails():
    with pytest.raises(study.LoopGainError, match="left after"):
        study.settle_strobes(geometric(0.2, strobes=6), overdrive=0.3)


@pytest.mark.parametrize("samples", [
    [1.0, "1.0o5", 1.06],
    [1.0, float("nan"), 1.06],
    [1.0, float("inf"), 1.06],
    [1.0, None, 1.06],
    [1.0, True, 1.06],
])
def test_garbled_samples_fail(samples):
    with pytest.raises(study.LoopGainError, match="held V_GS"):
        study.gain(samples)
    with pytest.raises(study.LoopGainError, match="held V_GS"):
        study.settle_strobes(samples + [1.06, 1.06], overdrive=0.3)


@pytest.mark.parametrize("overdrive", ["0.3V", -0.3, 0.0])
def test_garbled_overdrive_fails(overdrive):
    with pytest.raises(study.LoopGainError, match="V_ov"):
        study.settle_strobes(geometric(0.7), overdrive=overdrive)


def test_garbled_gain_fails():
    with pytest.raises(study.LoopGainError, match="gain"):
        study.in_range("high")


def test_patched_copy_changes_one_key():
    point = study.patched(DESIGN, ["pretune.int_cap.c=4.0"])

    assert point.pretune["int_cap"].c == 4.0
    assert point.pretune["comp_cap"].c == 0.25


@pytest.mark.parametrize("change, message", [
    ("pretune.int_cap.c", "not KEY=VALUE"),
    ("pretune.nothing.c=1.0", "no key 'nothing'"),
    ("pretune.int_cap.size=1.0", "no key 'size'"),
])
def test_patched_copy_rejects_bad_changes(change, message):
    with pytest.raises(study.LoopGainError, match=message):
        study.patched(DESIGN, [change])


def test_deck_has_title_line_and_cells():
    text = study.deck(study.sizing.load(DESIGN), CORNER, strobes=5)

    assert text.startswith("* loop_gain:")
    assert ".param strobes = 5" in text
    assert ".subckt pretune" in text and ".subckt sr_cell" in text and ".subckt cap_array" in text
    assert ".subckt clockgen" not in text


def test_deck_wires_az_and_presets_the_servo():
    text = study.deck(study.sizing.load(DESIGN), CORNER, strobes=5)
    assert ".subckt pretune PTO PTI VG CU_T IBIAS TEST ZERO CU1 CU2 TRK_N AZ VDD VSS" in text
    assert "XP pto pti vg cut ib test zero cu1 cu2 trk_n az vdd 0 pretune" in text
    assert "VAZ az 0 pulse(0 {vdd} {3 * period + 0.5n} {edge} {edge} {10n - edge} {frame})" in text
    assert ".ic v(xp.cm)={null_start} v(xp.na)={servo_start}" in text
    # the second pass starts the servo where the first left it
    assert "alterparam null_start = $&locked_null" in text and "alterparam servo_start = $&locked_servo" in text



def figures(held):
    found = {name: [1.0] for name in study.ONCE}
    found["held_vgs"] = held
    return found


def test_read_of_a_geometric_run():
    found = study.read(CORNER, figures(geometric(0.7)), strobes=12)

    assert found["gains"] == pytest.approx([0.7, 0.7, 0.7])
    assert found["in_range"]
    assert found["settle"] == 4


def test_read_with_a_missing_sample_fails():
    with pytest.raises(study.LoopGainError, match="12 held V_GS samples, not 13"):
        study.read(CORNER, figures(geometric(0.7)[:-1]), strobes=12)


def test_read_with_a_figure_printed_twice_fails():
    found = figures(geometric(0.7))
    found["vov_v"] = [0.2, 0.2]

    with pytest.raises(study.LoopGainError, match="vov_v printed 2 times"):
        study.read(CORNER, found, strobes=12)
