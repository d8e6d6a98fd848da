import sys
from pathlib import Path

from niltra import bench, sizing, spice

HERE = Path(__file__).resolve().parent
FIGURES = ("lock_err_pct", "settle_strobes", "gate_ripple_mv", "vgs_split_mv", "headroom_v", "idd_pretune_ma",
           "idd_clockgen_ma")


def deck(point, corner):
    title, _, body = (HERE / "pretune_lock.sp").read_text().partition("\n")
    header = [title, corner.libraries(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(header + [bench.cells(point), body])


def main(path):
    point = sizing.load(path)
    corners = spice.corners()
    jobs = [(deck(point, corner), f"pretune_lock_{corner.name}", FIGURES, None, "ngspice", True) for corner in corners]
    print(f"{'corner':<6} " + " ".join(f"{name:>16}" for name in FIGURES))
    for corner, figures in zip(corners, spice.run_many(jobs)):
        print(f"{corner.name:<6} " + " ".join(f"{' / '.join(f'{value:.3g}' for value in figures[name]):>16}"
                                              for name in FIGURES))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "design/sr_tia.yaml")
