import re
from pathlib import Path

import pytest

from niltra import sizing, spice, triode

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sr_tia.yaml"
TT = spice.Corner(name="tt")

# an RC with a diode, driven by a pulse: about 1000 time points up to 1 us at 1 ns
RC = """* rc with a diode
V1 in 0 pulse(0 1 1n 1n 1n 50n 100n)
R1 in out 1k
C1 out 0 10p
D1 out 0 dd
.model dd d is=1e-14
.control
{before}tran 1n 1u 0 1n
let points = length(time)
echo "points = $&points"
.endc
.end
"""

# no voltage of x solves I = v(x)^2 + 1 mA = 0, so every step of the operating point runs out of iterations
NO_SOLUTION = """* no operating point
B1 x 0 I = v(x) * v(x) + 1m
.control
op
let x = v(x)
echo "x = $&x"
.endc
.end
"""


def fake_ngspice(folder, stdout, stderr="", status=0):
    # stands in for ngspice: prints the given text whatever the deck
    (folder / "out.txt").write_text(stdout)
    (folder / "err.txt").write_text(stderr)
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\ncat {folder / 'out.txt'}\ncat {folder / 'err.txt'} >&2\nexit {status}\n")
    path.chmod(0o755)
    return str(path)


def test_rendered_deck_carries_the_limits():
    deck = spice.limited(triode.deck(sizing.load(DESIGN), TT))
    lines = deck.splitlines()
    assert lines[0].startswith("* triode table tt")
    assert lines[1] == ".option itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1"
    # the deck's own options come later, so they win over the limits
    assert lines.index(".option reltol=1e-6 abstol=1e-14 vntol=1e-9") > 1
    start = lines.index(".control")
    assert lines[start + 1] == f"stop after {spice.POINTS}"
    assert deck.count("stop after") == 1


def test_stop_follows_every_reset():
    deck = spice.limited("* title\nR1 a 0 1\n.control\nop\nalterparam r=2\n  reset\ntran 1n 1u\nreset\nop\n.endc\n",
                         points=50)
    assert re.findall(r"^\s*(reset|\.control)\n(.*)$", deck, re.M) == [
        (".control", "stop after 50"), ("reset", "stop after 50"), ("reset", "stop after 50")]


def test_deck_without_control_is_refused():
    with pytest.raises(spice.SpiceError, match="no .control section"):
        spice.limited("* batch deck\nR1 a 0 1\nV1 a 0 1\n.op\n.end\n")


def test_transient_within_the_point_limit_passes(tmp_path):
    points = spice.run(RC.format(before=""), "rc", ["points"], keep=tmp_path)["points"]
    assert 1000 < points < spice.POINTS
    # the deck that ran is the one with the limits
    assert "stop after" in (tmp_path / "rc.sp").read_text()


def test_transient_past_the_point_limit_fails(monkeypatch):
    monkeypatch.setattr(spice, "POINTS", 200)
    with pytest.raises(spice.SpiceError, match="rc: ngspice stopped an analysis at its limit of 200 points"):
        spice.run(RC.format(before=""), "rc", ["points"])


def test_point_limit_holds_after_reset(monkeypatch):
    # reset builds the circuit again, which drops a stop set before it
    monkeypatch.setattr(spice, "POINTS", 200)
    with pytest.raises(spice.SpiceError, match="limit of 200 points"):
        spice.run(RC.format(before="op\nreset\n"), "rc_reset", ["points"])


def test_operating_point_out_of_iterations_fails():
    with pytest.raises(spice.SpiceError, match="no_solution: ngspice failed"):
        spice.run(NO_SOLUTION, "no_solution", ["x"])


def test_stopped_run_with_figures_fails(tmp_path):
    # a paused analysis leaves the deck running on a partial result and exit status 0
    ngspice = fake_ngspice(tmp_path, "points = 200\n", "1 : condition met: stop  after 200\n"
                           "doAnalyses: pause requested\n\ntran simulation interrupted\n")
    with pytest.raises(spice.SpiceError, match="limit of"):
        spice.run(RC.format(before=""), "rc", ["points"], ngspice=ngspice)


def test_aborted_run_with_figures_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "points = 38\n", "doAnalyses: TRAN:  Timestep too small; time = 4.3e-08\n\n"
                           "tran simulation(s) aborted\n")
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.run(RC.format(before=""), "rc", ["points"], ngspice=ngspice)


def test_garbled_output_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "points = 1.0e3x\n")
    with pytest.raises(spice.SpiceError, match="points has no number"):
        spice.run(RC.format(before=""), "rc", ["points"], ngspice=ngspice)


def test_missing_output_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "")
    with pytest.raises(spice.SpiceError, match="points not printed"):
        spice.run(RC.format(before=""), "rc", ["points"], ngspice=ngspice)


def test_exit_status_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "points = 1000\n", status=1)
    with pytest.raises(spice.SpiceError, match="exit 1"):
        spice.run(RC.format(before=""), "rc", ["points"], ngspice=ngspice)
