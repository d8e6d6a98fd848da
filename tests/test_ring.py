import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

from test_clockgen import write_waveforms

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 2.5
PERIOD = 20.0
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "sr_tia.toml").read_text())["spec"]}

specification = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

# the ten states of the cycle, s0 to s9, K4 to K0
CYCLE = ["00000", "00001", "00011", "00111", "01111", "11111", "11110", "11100", "11000", "10000"]


def write_case(data, vdd, command):
    """Text of a case such as tests/cases/ring_mend_tt_10.yaml from the wrdata file of a ring run."""
    columns = bench.read(data)
    lines = ["# VDD/2 crossings (ns) of a run of benches/ring.sp, written by tests/test_ring.py",
             f"# run: {command}",
             "# case: PYTHONPATH=.:benches:tests .venv/bin/python tests/test_ring.py DATA VDD RUN > CASE",
             f"end: {round(columns['time'][-1] * 1e9, 3)}",
             "signals:"]
    for name, values in columns.items():
        if name == "time":
            continue
        edges = [round(moment * 1e9, 3) for moment, _ in bench.crossings(columns["time"], values, vdd / 2)]
        lines.append(f"  {name}: {{start: {int(values[0] > vdd / 2)}, edges: [{', '.join(map(str, edges))}]}}")
    return "\n".join(lines) + "\n"


def ring_case(codes, swaps, end=None):
    """Edges of a ring run: one K4-to-K0 code a frame, J1 falling one cycle into each frame, SEL toggling at the
    given cycles; cycle k starts at (k + 0.5) periods."""
    frames = len(codes)
    end = end if end is not None else (4 * frames + 0.5) * PERIOD
    signals = {"clk": {"start": 0, "edges": []}, "j1": {"start": 0, "edges": []}}
    moment = PERIOD / 2
    while moment < end:
        signals["clk"]["edges"] += [moment, moment + PERIOD / 2]
        moment += PERIOD
    for frame in range(frames):
        start = (4 * frame + 0.5) * PERIOD
        signals["j1"]["edges"] += [start + 0.3, start + PERIOD + 0.3]
    for bit in range(5):
        levels = [int(code[4 - bit]) for code in codes]
        edges = [(4 * frame + 0.5) * PERIOD + 0.5 for frame in range(1, frames) if levels[frame] != levels[frame - 1]]
        signals[f"k{bit}"] = {"start": levels[0], "edges": edges}
    signals["sel"] = {"start": 0, "edges": [(cycle + 0.5) * PERIOD + 0.4 for cycle in swaps]}
    return {"end": end, "signals": signals}


def cycle_codes(first, frames):
    """Codes of the cycle from state first, one a frame."""
    return [CYCLE[(first + frame) % 10] for frame in range(frames)]


def measure(case, tmp_path, capsys):
    data = write_waveforms(case, tmp_path / "ring.txt")
    code = bench.main([str(data), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", captured.out))
    return code, {name: float(value) for name, value in figures.items()}, captured


def test_rows_of_the_figures():
    assert ROWS["clockgen_ring_stray"]["max"] == 0
    assert ROWS["clockgen_ring_swap_min"]["min"] == 39.5
    assert ROWS["clockgen_ring_swap_max"]["max"] == 40.5
    assert ROWS["clockgen_ring_stray"]["at"] == {"ring": [10, 9]}


# runs of the ring bench


def test_mended_ring_from_01010_enters_its_cycle(tmp_path, capsys):
    case = yaml.safe_load((CASES / "ring_mend_tt_10.yaml").read_text())
    code, figures, captured = measure(case, tmp_path, capsys)

    assert code == 0
    assert figures == {"stray_frames": 0, "swap_min_cycles": pytest.approx(40.0, abs=0.01),
                       "swap_max_cycles": pytest.approx(40.0, abs=0.01)}
    assert "# frames (K4 to K0): 01010 10111 01110 11111 11110" in captured.out


def test_earlier_ring_from_01010_stays_outside_its_cycle(tmp_path, capsys):
    case = yaml.safe_load((CASES / "ring_fault_tt_10.yaml").read_text())
    code, figures, _ = measure(case, tmp_path, capsys)

    assert code == 0
    assert figures["stray_frames"] == 21
    assert figures["swap_min_cycles"] == pytest.approx(8.0, abs=0.01)
    assert figures["swap_min_cycles"] < ROWS["clockgen_ring_swap_min"]["min"]


# synthetic runs


def test_whole_cycle_passes(tmp_path, capsys):
    code, figures, _ = measure(ring_case(cycle_codes(6, 31), [15, 55, 95]), tmp_path, capsys)

    assert code == 0
    assert figures == {"stray_frames": 0, "swap_min_cycles": 40.0, "swap_max_cycles": 40.0}


@pytest.mark.parametrize("frame, stray", [(0, 0), (9, 0), (10, 1), (30, 1)])
def test_stray_counted_after_the_bound_only(tmp_path, capsys, frame, stray):
    # the bound is at 800 ns; J1 falls one cycle into a frame, at 750.3 ns in frame 9 and 830.3 ns in frame 10
    codes = cycle_codes(6, 31)
    codes[frame] = "01010"
    code, figures, _ = measure(ring_case(codes, [15, 55, 95]), tmp_path, capsys)

    assert code == 0
    assert figures["stray_frames"] == stray


def test_off_rail_bit_is_stray(tmp_path, capsys):
    case = ring_case(cycle_codes(6, 31), [15, 55, 95])
    data = write_waveforms(case, tmp_path / "ring.txt")
    lines = data.read_text().splitlines()
    names = lines[0].split()
    k2 = names.index("v(k2)")
    # hold K2 at mid-rail from frame 20 on
    start = (4 * 20 + 0.5) * PERIOD * 1e-9
    for index, line in enumerate(lines[1:], 1):
        fields = line.split()
        if float(fields[0]) >= start:
            fields[k2] = f"{VDD / 2 - 0.2:.6e}"
            lines[index] = " ".join(fields)
    data.write_text("\n".join(lines) + "\n")

    assert bench.main([str(data), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "stray_frames = 11" in out
    assert "x" in out.splitlines()[0].split(": ")[1]


@pytest.mark.parametrize("second, third, least, greatest", [
    (80.4, 120.8, 39.4, 40.4),
    (80.6, 120.8, 39.6, 40.2),
    (81.4, 120.8, 39.4, 40.4),
    (81.6, 121.2, 39.6, 40.6),
])
def test_swap_intervals_near_the_limits(tmp_path, capsys, second, third, least, greatest):
    # the intervals of each case come in both orders across the cases
    case = ring_case(cycle_codes(6, 31), [15, 15])
    case["signals"]["sel"]["edges"] = [(cycle + 0.5) * PERIOD + 0.4 for cycle in (41, second, third)]
    code, figures, _ = measure(case, tmp_path, capsys)

    assert code == 0
    assert figures["swap_min_cycles"] == pytest.approx(least, abs=0.002)
    assert figures["swap_max_cycles"] == pytest.approx(greatest, abs=0.002)
    assert (figures["swap_min_cycles"] >= ROWS["clockgen_ring_swap_min"]["min"]) == (least > 39.5)
    assert (figures["swap_max_cycles"] <= ROWS["clockgen_ring_swap_max"]["max"]) == (greatest < 40.5)


def test_one_swap_after_the_bound_fails(tmp_path, capsys):
    code, figures, captured = measure(ring_case(cycle_codes(6, 31), [15, 35, 55]), tmp_path, capsys)

    assert code == 1
    assert "1 swaps after the settling bound" in captured.err
    assert figures == {}


def test_short_run_fails(tmp_path, capsys):
    code, figures, captured = measure(ring_case(cycle_codes(6, 19), [15, 55]), tmp_path, capsys)

    assert code == 1
    assert "fewer than a period of 10" in captured.err
    assert figures == {}


@pytest.mark.parametrize("text, reason", [
    ("time v(clk) v(xclk.j1) v(xclk.k0) v(xclk.sel)\n0 0 0 0 0\n1e-9 2.5 0 0 0\n", "not the 5 stages"),
    ("time v(clk) v(xclk.j1) v(xclk.k0) v(xclk.k2) v(xclk.sel)\n0 0 0 0 0 0\n1e-9 2.5 0 0 0 0\n", "no column for k1"),
    ("time v(clk) v(xclk.j1) v(xclk.k0) v(xclk.sel)\n0 0 0 0 0\n1e-9 2.5 0 zero 0\n", "not a number"),
    ("time v(clk) v(xclk.j1) v(xclk.k0) v(xclk.sel)\n0 0 0 0 0\n1e-9 2.5 0 0\n", "values for"),
    ("time v(clk) v(xclk.j1) v(xclk.k0)\n0 0 0 0\n1e-9 2.5 0 0\n", "no column for sel"),
    ("", "empty"),
])
def test_garbled_data_fails(tmp_path, capsys, text, reason):
    data = tmp_path / "ring.txt"
    data.write_text(text)

    assert bench.main([str(data), "--vdd", str(VDD)]) == 1
    captured = capsys.readouterr()
    assert reason in captured.err
    assert "stray_frames" not in captured.out


def test_absent_data_fails(tmp_path, capsys):
    assert bench.main([str(tmp_path / "ring.txt"), "--vdd", str(VDD)]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_missing_supply_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert bench.main([str(tmp_path / "ring.txt")]) == 1
    assert "needs the data file and the supply" in capsys.readouterr().err


if __name__ == "__main__":
    sys.stdout.write(write_case(sys.argv[1], float(sys.argv[2]), sys.argv[3]))
