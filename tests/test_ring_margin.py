import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("ring_margin", ROOT / "study" / "ring_margin" / "margin.py")
margin = importlib.util.module_from_spec(specification)
specification.loader.exec_module(margin)

NAMES = ["time", "v(xclk.j1)", "v(xclk.j1b)", "v(xclk.k4)", "v(xclk.klb)", "v(xclk.k0_m)", "v(xclk.k0)"]


def step(moment, at, vdd, rising):
    """A 20 ps ramp centred on at, rising or falling between the rails."""
    share = min(max((moment - at) / 20e-12 + 0.5, 0.0), 1.0)
    return vdd * (share if rising else 1 - share)


def write(folder, corner, vdd, j1b=300e-12, klb=700e-12, k4=True, overshoot=0.4):
    """J1 rises at 1 ns; J1B, K4 and KLB follow it by the given delays; K0_M starts at VDD and bumps by overshoot."""
    run = folder / corner
    run.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(NAMES)]
    for index in range(601):
        moment = index * 5e-12
        bump = overshoot * max(0.0, 1 - abs(moment - 1.2e-9) / 0.1e-9)
        values = [moment, step(moment, 1e-9, vdd, True), step(moment, 1e-9 + j1b, vdd, False),
                  step(moment, 1.2e-9, vdd, True) if k4 else 0.0, step(moment, 1e-9 + klb, vdd, False),
                  vdd + bump, vdd]
        lines.append(" ".join(f"{value:.6e}" for value in values))
    (run / "margin.txt").write_text("\n".join(lines) + "\n")


def write_all(folder, **changes):
    for corner, vdd in margin.SUPPLY.items():
        write(folder, corner, vdd, **changes.get(corner, {}))


def test_delays_and_overshoot_read(tmp_path, capsys):
    write_all(tmp_path, fast={"j1b": 250e-12, "klb": 650e-12, "overshoot": 0.9})
    margin.main(tmp_path)
    out = capsys.readouterr().out.splitlines()

    assert len(out) == 3
    assert "tt: J1 rises at 1.000 ns; after it K4 200 ps, J1B 300 ps, KLB 700 ps" in out[0]
    assert "least 2.500 V, greatest 2.900 V" in out[0]
    assert "fast: J1 rises at 1.000 ns; after it K4 200 ps, J1B 250 ps, KLB 650 ps" in out[2]
    assert "greatest 3.525 V" in out[2]


def test_klb_before_j1b_reads_in_that_order(tmp_path, capsys):
    write_all(tmp_path, slow={"j1b": 500e-12, "klb": 200e-12})
    margin.main(tmp_path)
    line = capsys.readouterr().out.splitlines()[1]

    assert "J1B 500 ps, KLB 200 ps" in line


def test_k4_that_never_rises_fails(tmp_path):
    write_all(tmp_path, tt={"k4": False})
    with pytest.raises(SystemExit, match="K4 never rises at tt"):
        margin.main(tmp_path)


def test_missing_corner_fails(tmp_path):
    write(tmp_path, "tt", 2.5)
    with pytest.raises(FileNotFoundError):
        margin.main(tmp_path)


def test_ragged_file_fails(tmp_path):
    write_all(tmp_path)
    data = tmp_path / "slow" / "margin.txt"
    lines = data.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="empty or ragged"):
        margin.main(tmp_path)
