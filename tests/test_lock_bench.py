import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOCK = ROOT / "benches" / "lock.sp"
PERIOD = 20e-9
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "sr_tia.toml").read_text())["spec"]}


def strobe_reader():
    text = LOCK.read_text()
    start = text.index("* held V_GS after each write")
    return text[start:text.index("* mean supply current")]


def held(first, writes):
    """A PWL that holds each write from just after its strobe, read 3.75 periods after it."""
    points = [(0.0, writes[0])]
    for index, value in enumerate(writes):
        moment = (first + 4 * index + 1) * PERIOD
        points += [(moment, points[-1][1]), (moment + 1e-10, value)]
    return " ".join(f"{moment:.6e} {value:.6f}" for moment, value in points)


def run(tmp_path, b_writes, a_writes, v_t=0.8):
    deck = f"""* lock strobe reader on synthetic gates
.param period = {PERIOD}
.csparam period = period
VBG xdut.xb.gi 0 pwl({held(0, b_writes)})
VBS xdut.xb.s 0 0
VAG xdut.xa.gi 0 pwl({held(32, a_writes)})
VAS xdut.xa.s 0 0
.control
set v_t = "{v_t}"
tran 0.5n {80 * PERIOD}
{strobe_reader()}
.endc
.end
"""
    (tmp_path / "reader.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "reader.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, figures


def geometric(start, final, gain, count):
    return [final + (start - final) * (1 - gain) ** index for index in range(count)]


@pytest.mark.parametrize("gain", [0.7, 0.49, 1.51])
def test_gain_of_a_geometric_approach(tmp_path, gain):
    result, figures = run(tmp_path, geometric(1.03, 1.05, gain, 7), [1.05] * 9)
    assert result.returncode == 0, result.stderr
    assert float(figures["g_b"]) == pytest.approx(gain, abs=1e-4)


def test_settle_counts_the_strobes_to_the_band(tmp_path):
    # V_ov is 0.25 V, so the band is 0.25 mV; a 20 mV start halving every strobe is inside after 7 of them
    writes_b = geometric(1.03, 1.05, 0.5, 7)
    writes_a = [1.04, 1.045, 1.0475, 1.049, 1.0498, 1.05, 1.05, 1.05, 1.05]
    result, figures = run(tmp_path, writes_b, writes_a)
    assert result.returncode == 0, result.stderr
    assert int(float(figures["settle_b"])) == 7
    assert int(float(figures["settle_a"])) == 4
    assert float(figures["vov_b_v"]) == pytest.approx(writes_b[-1] - 0.8, abs=1e-5)


def test_settled_from_the_start(tmp_path):
    writes = [1.05, 1.0501, 1.05, 1.0501, 1.05, 1.05001, 1.05]
    result, figures = run(tmp_path, writes, [1.05] * 9)
    assert result.returncode == 0, result.stderr
    assert int(float(figures["settle_b"])) == 1 and int(float(figures["settle_a"])) == 0


def test_writes_that_never_move_fail(tmp_path):
    result, figures = run(tmp_path, [1.05] * 7, [1.05] * 9)
    assert result.returncode != 0 and "g_b" not in figures
    assert "lock: B's writes do not move" in result.stdout


@pytest.mark.parametrize("gain, inside", [(0.49, False), (0.5, True), (1.5, True), (1.51, False)])
def test_gain_row_bounds(gain, inside):
    row = ROWS["lock_gain"]
    assert row["figure"] == "lock.g_b"
    assert (row["min"] <= gain <= row["max"]) is inside
