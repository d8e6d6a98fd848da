import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 2.5
PERIOD = 20e-9
TARGET = 4200.0
STEP = 10e-6
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "sr_tia.toml").read_text())["spec"]}

specification = importlib.util.spec_from_file_location("lock_ring_bench", ROOT / "benches" / "lock_ring.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

# the ten states of the cycle, s0 to s9, K4 to K0
CYCLE = ["00000", "00001", "00011", "00111", "01111", "11111", "11110", "11100", "11000", "10000"]
HEADER = ("time v(clk) element base i(viin) target v(xdut.xclk.j1) v(xdut.xclk.k0) v(xdut.xclk.k1) v(xdut.xclk.k2) "
          "v(xdut.xclk.k3) v(xdut.xclk.k4) v(xdut.xclk.sel)")


def run(codes, swaps, errors, base_share=0.05, target=TARGET, cycles=None):
    """wrdata text of a lock_ring run: one K4-to-K0 code a frame, SEL toggling at the given cycles (A in the TIA
    first), and the element's resistance in each span (before the first swap, then after each) set to the target
    times 1 + error / 100. Cycle k starts at (k + 0.5) periods; the input current steps every three cycles from 2
    periods, as in benches/lock_ring.sp, and Q1's base takes base_share of it."""
    cycles = cycles if cycles is not None else 4 * len(codes)
    swap_times = [(cycle + 0.5) * PERIOD + 0.4e-9 for cycle in swaps]
    lines = [HEADER]
    moment, grid = 0.125e-9, 0.25e-9
    while moment < (cycles + 0.5) * PERIOD:
        cycle = moment / PERIOD - 0.5
        clk = VDD if cycle >= 0 and cycle % 1 < 0.5 else 0.0
        frame = max(0, int(cycle // 4)) if cycle >= 0 else 0
        within = cycle - 4 * frame
        j1 = VDD if 0.015 <= within < 1.015 else 0.0
        code = codes[min(frame, len(codes) - 1)] if within >= 0.025 or frame == 0 else codes[frame - 1]
        bits = [VDD * int(code[4 - bit]) for bit in range(5)]
        span = sum(moment >= swap for swap in swap_times)
        sel = VDD * (span % 2)
        current = -STEP / 2 if moment < 2 * PERIOD else (STEP / 2 if int((moment / PERIOD - 2) // 3) % 2 == 0
                                                         else -STEP / 2)
        base = base_share * current
        resistance = target * (1 + errors[span] / 100)
        element = 1.0 - resistance * (current - base)
        values = [moment, clk, element, base, current, target, j1] + bits + [sel]
        lines.append(" ".join(f"{value:.12e}" for value in values))
        moment += grid
    return "\n".join(lines) + "\n"


def measure(text, tmp_path, capsys):
    data = tmp_path / "lock_ring.txt"
    data.write_text(text)
    code = bench.main([str(data), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", captured.out)}
    return code, figures, captured


def cycle_codes(first, frames):
    return [CYCLE[(first + frame) % 10] for frame in range(frames)]


def test_rows_of_the_figures():
    for element in ("a", "b"):
        row = ROWS[f"lock_ring_error_{element}"]
        assert row["figure"] == f"lock_ring.err_{element}_pct"
        assert (row["min"], row["max"]) == (-2, 2)
        assert row["at"] == {"ring": 10, "sel": 0}


def test_known_resistance_is_read(tmp_path, capsys):
    # spans: A from the start, B from cycle 10, A from cycle 40, B from cycle 70
    code, figures, captured = measure(run(cycle_codes(6, 20), [10, 40, 70], [0.3, -0.5, 1.25, -0.75]),
                                      tmp_path, capsys)

    assert code == 0, captured.err
    assert figures == {"err_a_pct": pytest.approx(1.25, abs=1e-4), "err_b_pct": pytest.approx(-0.75, abs=1e-4)}


def test_base_current_by_hand(tmp_path, capsys):
    # R equal to the target with 5 % of the step in Q1's base: the element carries 0.95 x 10 uA, so V(OUT) - V(IN)
    # steps by 4200 x 9.5 uA = 39.90 mV, and 39.90 mV / (10 uA - 0.5 uA) is 4200 ohm; leaving the base out would
    # read 3990 ohm, -5 %
    code, figures, _ = measure(run(cycle_codes(6, 20), [10, 40, 70], [0.0] * 4, base_share=0.05), tmp_path, capsys)

    assert code == 0
    assert figures["err_a_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["err_b_pct"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("errors, worst_a, worst_b", [
    ([0.0, 0.0, 1.0, -1.5, -1.5, 0.5], -1.5, -1.5),
    ([0.0, 0.0, -1.5, 0.5, 1.0, -1.5], -1.5, -1.5),
    ([0.0, 0.0, 2.05, -1.0, -1.0, 0.3], 2.05, -1.0),
    ([0.0, 0.0, -1.0, 0.3, 2.05, -1.0], 2.05, -1.0),
])
def test_worst_span_in_both_orders(tmp_path, capsys, errors, worst_a, worst_b):
    # A in spans 2 and 4, B in spans 1, 3 and 5; 2.05 % is just past the rows' limit of 2 %
    code, figures, _ = measure(run(cycle_codes(6, 30), [10, 30, 50, 70, 90], errors), tmp_path, capsys)

    assert code == 0
    assert figures["err_a_pct"] == pytest.approx(worst_a, abs=1e-4)
    assert figures["err_b_pct"] == pytest.approx(worst_b, abs=1e-4)
    row = ROWS["lock_ring_error_a"]
    assert (row["min"] <= figures["err_a_pct"] <= row["max"]) == (abs(worst_a) < 2)


def test_spans_before_entry_are_not_read(tmp_path, capsys):
    # the ring holds 01010 and 10101 for four frames and enters at s6 in frame 4 (cycle 16); the spans from the
    # swaps at cycles 4 and 12 come before it (times are read on a grid of 0.25 ns)
    codes = ["01010", "10101", "01010", "10101"] + cycle_codes(6, 22)
    code, figures, captured = measure(run(codes, [4, 12, 20, 50, 80], [-9.0, 8.0, -7.0, 0.4, -0.6, 0.2]),
                                      tmp_path, capsys)

    assert code == 0
    assert "# the ring is in its cycle from 350.2 ns" in captured.out
    assert figures == {"err_a_pct": pytest.approx(-0.6, abs=1e-4), "err_b_pct": pytest.approx(0.4, abs=1e-4)}


def test_ring_that_never_enters_fails(tmp_path, capsys):
    codes = ["01010", "10101"] * 12
    code, figures, captured = measure(run(codes, [10, 30, 50, 70], [0.0] * 5), tmp_path, capsys)

    assert code == 1
    assert "the ring never stays in its cycle" in captured.err
    assert figures == {}


def test_ring_that_leaves_its_cycle_at_the_end_fails(tmp_path, capsys):
    codes = cycle_codes(6, 23) + ["01010"]
    code, figures, captured = measure(run(codes, [10, 30, 50, 70], [0.0] * 5), tmp_path, capsys)

    assert code == 1
    assert "never stays in its cycle" in captured.err


def test_short_last_span_is_not_read(tmp_path, capsys):
    # B's span from cycle 77 is cut by the end of the run; its span from cycle 10 is read
    code, figures, captured = measure(run(cycle_codes(6, 20), [10, 40, 77], [0.0, 0.7, -0.2, 5.0]), tmp_path, capsys)

    assert code == 0
    assert "# span of b from the swap at 1550.5 ns: no two readings" in captured.out
    assert figures == {"err_a_pct": pytest.approx(-0.2, abs=1e-4), "err_b_pct": pytest.approx(0.7, abs=1e-4)}


def test_element_without_a_settled_span_fails(tmp_path, capsys):
    # the ring enters in frame 6 (cycle 25.5), after B's span from cycle 10, and B's span from cycle 77 is too short
    # for two readings
    codes = ["01010", "10101"] * 3 + cycle_codes(6, 14)
    code, figures, captured = measure(run(codes, [10, 40, 77], [0.0] * 4), tmp_path, capsys)

    assert code == 1
    assert "element b has no span with two readings" in captured.err
    assert figures == {}


def test_target_not_positive_fails(tmp_path, capsys):
    code, _, captured = measure(run(cycle_codes(6, 4), [10], [0.0, 0.0], target=0.0), tmp_path, capsys)

    assert code == 1
    assert "not positive" in captured.err


@pytest.mark.parametrize("edit, reason", [
    (lambda lines: lines[:1] + [lines[1].replace(lines[1].split()[2], "open", 1)] + lines[2:], "not a number"),
    (lambda lines: lines[:1] + [" ".join(lines[1].split()[:-1])] + lines[2:], "values for"),
    (lambda lines: [lines[0].replace(" v(xdut.xclk.k4)", "")] + [" ".join(line.split()[:-2] + line.split()[-1:])
                                                                 for line in lines[1:]], "not the 5 stages"),
    (lambda lines: [lines[0].replace("base", "ib")] + lines[1:], "no column for base"),
    (lambda lines: [lines[0].replace("time", "t")] + lines[1:], "starting with time"),
    (lambda lines: [], "empty"),
])
def test_garbled_data_fails(tmp_path, capsys, edit, reason):
    lines = run(cycle_codes(6, 4), [10], [0.0, 0.0]).splitlines()
    code, figures, captured = measure("\n".join(edit(lines)) + "\n" if edit(lines) else "", tmp_path, capsys)

    assert code == 1
    assert reason in captured.err
    assert figures == {}


def test_absent_data_fails(tmp_path, capsys):
    assert bench.main([str(tmp_path / "lock_ring.txt"), "--vdd", str(VDD)]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_missing_supply_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert bench.main([str(tmp_path / "lock_ring.txt")]) == 1
    assert "needs the data file and the supply" in capsys.readouterr().err
