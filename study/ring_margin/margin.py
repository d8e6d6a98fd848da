"""At each rise of K4 in the runs of study/ring_margin/run.sh: when J1B, K4 and KLB cross VDD/2 after J1 rises,
and how far K0's master moves in the 5 ns after."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from clockgen import crossings  # noqa: E402

SUPPLY = {"tt": 2.5, "slow": 2.375, "fast": 2.625}


def main(out):
    for corner, vdd in SUPPLY.items():
        lines = (Path(out) / corner / "margin.txt").read_text().splitlines()
        names = lines[0].split()
        rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
        if not rows or any(len(row) != len(names) for row in rows):
            sys.exit(f"margin.py: {corner}/margin.txt is empty or ragged")
        column = {name: [row[index] for row in rows] for index, name in enumerate(names)}
        time = column["time"]
        j1 = [moment for moment, rising in crossings(time, column["v(xclk.j1)"], vdd / 2) if rising]
        rises = [moment for moment, rising in crossings(time, column["v(xclk.k4)"], vdd / 2) if rising]
        if not rises:
            sys.exit(f"margin.py: K4 never rises at {corner}")
        for rise in rises:
            start = max(moment for moment in j1 if moment < rise)
            j1b = min(moment for moment, _ in crossings(time, column["v(xclk.j1b)"], vdd / 2) if moment > start)
            klb = min(moment for moment, _ in crossings(time, column["v(xclk.klb)"], vdd / 2) if moment > start)
            master = [value for moment, value in zip(time, column["v(xclk.k0_m)"]) if start <= moment <= start + 5e-9]
            print(f"{corner}: J1 rises at {start * 1e9:.3f} ns; after it K4 {(rise - start) * 1e12:.0f} ps, "
                  f"J1B {(j1b - start) * 1e12:.0f} ps, KLB {(klb - start) * 1e12:.0f} ps; K0_M from {master[0]:.3f} V, "
                  f"least {min(master):.3f} V, greatest {max(master):.3f} V")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/ring_margin")
