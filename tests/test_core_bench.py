import functools
import math
import tomllib
from pathlib import Path

import pytest

from niltra import bench, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TT = spice.Corner(name="tt")
POINT = sizing.load(ROOT / "design" / "sr_tia.yaml")
ROWS = {row["name"]: row for row in tomllib.loads(spice.LIMITS.read_text())["spec"]}

# ideal cells in tests/cases/core_*.spice
F_C = POINT.pretune.f_c * 1e6
C_U = 4e-12
C_F = 50e-15
C_IN = 200e-15
R_F = 1 / (F_C * C_U)
THRESHOLD = 0.4567
R_1 = 3700.0
PHOTOCURRENT = 50e-6
LEVEL = 0.9
BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + TT.temp

# amplifier gain and pole of each ideal core
AMPLIFIERS = {
    "flat": (99.0, 1e-12),
    "peak_over": (99.0, 9e-9),
    "peak_under": (99.0, 8.86e-9),
    "peak_between": (420.6, 34.69e-9),
}


def cell_text(core):
    return (CASES / "core_element.spice").read_text() + "\n" + (CASES / f"core_{core}.spice").read_text()


@functools.cache
def measure(core):
    return bench.run(POINT, [TT], cell_text=cell_text(core))[0]


def transimpedance(frequency, gain, tau):
    s = 2j * math.pi * frequency
    return -gain * R_F / ((1 + s * tau) * s * R_F * C_IN + (1 + s * tau + gain) * (1 + s * R_F * C_F))


def second_order(gain, tau):
    # Z_T = -R_F A/(1 + A)/(1 + s b + s^2 c)
    b = (R_F * C_IN + tau + (1 + gain) * R_F * C_F) / (1 + gain)
    c = tau * R_F * (C_IN + C_F) / (1 + gain)
    return b, c


def hand_peaking(gain, tau):
    b, c = second_order(gain, tau)
    zeta = b / (2 * math.sqrt(c))
    peak = math.sqrt(1 - 2 * zeta**2) / math.sqrt(c) / (2 * math.pi)
    return 20 * math.log10(abs(transimpedance(peak, gain, tau)) / abs(transimpedance(1e6, gain, tau)))


def test_lock_and_unit_cap():
    result = measure("flat")
    assert R_F == pytest.approx(5000.0)
    assert result.vgs_lock == pytest.approx(THRESHOLD + R_1 * F_C * C_U, abs=1e-3)
    assert result.vgs_lock == pytest.approx(1.1967, abs=1e-3)
    assert result.c_u_pf == pytest.approx(C_U * 1e12, rel=1e-4)


def test_transimpedance():
    gain, _ = AMPLIFIERS["flat"]
    hand = 20 * math.log10(R_F * gain / (1 + gain))
    for figures in measure("flat").cases:
        assert figures["zt_dbohm"] == pytest.approx(hand, abs=0.01)
    gain, _ = AMPLIFIERS["peak_between"]
    assert measure("peak_between").cases[0]["zt_dbohm"] == pytest.approx(
        20 * math.log10(R_F * gain / (1 + gain)), abs=0.01)


def test_bandwidth():
    # the bench reads 3.000 dB down, not the half-power point
    gain, tau = AMPLIFIERS["flat"]
    b, c = second_order(gain, tau)
    assert c / b**2 < 1e-3
    hand = math.sqrt(10**0.3 - 1) / (2 * math.pi * b) / 1e6
    assert hand == pytest.approx(610.66, abs=0.01)
    for figures in measure("flat").cases:
        assert figures["bw_mhz"] == pytest.approx(hand, rel=0.01)
        assert figures["peaking_db"] == 0.0


@pytest.mark.parametrize("core", ["peak_over", "peak_under", "peak_between"])
def test_peaking(core):
    hand = hand_peaking(*AMPLIFIERS[core])
    for figures in measure(core).cases:
        assert figures["peaking_db"] == pytest.approx(hand, abs=0.02)


def test_peaking_either_side_of_row():
    limit = ROWS["peaking"]["max"]
    assert hand_peaking(*AMPLIFIERS["peak_over"]) == pytest.approx(1.0102, abs=1e-4)
    assert hand_peaking(*AMPLIFIERS["peak_under"]) == pytest.approx(0.9894, abs=1e-4)
    assert measure("peak_over").cases[0]["peaking_db"] > limit
    assert measure("peak_under").cases[0]["peaking_db"] < limit


def test_peaking_between_sweep_points_fails_row():
    assert hand_peaking(*AMPLIFIERS["peak_between"]) > ROWS["peaking"]["max"]
    assert measure("peak_between").cases[0]["peaking_db"] > ROWS["peaking"]["max"]


def test_vce_largest_in_both_orders():
    limit = ROWS["hbt_vce"]["max"]
    for core in ("vce_q1", "vce_qs"):
        for figures in measure(core).cases:
            assert figures["vce_max_v"] == pytest.approx(1.21, abs=1e-6)
            assert figures["vce_max_v"] > limit
    assert measure("flat").cases[0]["vce_max_v"] == pytest.approx(0.9, abs=1e-6)


def test_supply_current():
    for core, current in (("flat", 3.2), ("noise", 2.75)):
        for figures in measure(core).cases:
            assert figures["idd_ma"] == pytest.approx(current, rel=1e-6)


def test_input_noise():
    hand = math.sqrt(4 * BOLTZMANN * KELVIN / 5e3) * 1e12
    assert hand == pytest.approx(1.8208, abs=1e-4)
    for figures in measure("noise").cases:
        assert figures["inoise_pa"] == pytest.approx(hand, rel=1e-4)
    assert measure("flat").cases[0]["inoise_pa"] == 0.0


def test_photocurrent_is_second_case():
    # the photocurrent pulls OUT down by I R_F A/(1 + A), which only Q3 sees
    gain, _ = AMPLIFIERS["flat"]
    result = measure("flat")
    out = LEVEL - PHOTOCURRENT * R_F * gain / (1 + gain)
    assert out == pytest.approx(0.6525)
    assert result.cases[0]["vce_max_v"] == pytest.approx(0.9, abs=1e-6)
    assert result.cases[1]["vce_max_v"] == pytest.approx(1.6 - out, abs=1e-6)
    assert result.case(PHOTOCURRENT) is result.cases[1]
    assert result.case(0.0) is result.cases[0]


def test_cells_without_core_fail():
    text = (CASES / "core_element.spice").read_text()
    with pytest.raises(spice.SpiceError, match="tia_core"):
        bench.run(POINT, [TT], cell_text=text)


def test_lock_outside_sweep_fails():
    # a hundred times weaker element stays above 1/(f_c C_u) across the whole 0.6 V to 2.0 V sweep
    text = cell_text("flat").replace("2 * 3700", "2 * 370000")
    with pytest.raises(spice.SpiceError, match="lock"):
        bench.run(POINT, [TT], cell_text=text)


def bench_copy(tmp_path, monkeypatch, edit):
    text = (bench.BENCHES / "core_ac.sp").read_text()
    edited = edit(text)
    assert edited != text
    (tmp_path / "core_ac.sp").write_text(edited)
    monkeypatch.setattr(bench, "BENCHES", tmp_path)


def test_bench_without_clock_fails(tmp_path, monkeypatch):
    bench_copy(tmp_path, monkeypatch, lambda text: text.replace(".param f_c = 50e6\n", ""))
    with pytest.raises(bench.BenchError, match="f_c"):
        bench.run(POINT, [TT], cell_text=cell_text("flat"))


def test_bench_printing_transimpedance_once_fails(tmp_path, monkeypatch):
    # the loop's vectors are gone once it ends, so the single print carries a plain number
    bench_copy(tmp_path, monkeypatch,
               lambda text: text.replace('  echo "zt_dbohm = $&at_1m"\n', "")
               .replace("rusage all", 'echo "zt_dbohm = 73.89"\nrusage all'))
    with pytest.raises(bench.BenchError, match="zt_dbohm printed 1 times"):
        bench.run(POINT, [TT], cell_text=cell_text("flat"))
