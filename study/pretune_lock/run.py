import argparse
import sys
from pathlib import Path

from niltra import bench, sizing, spice

HERE = Path(__file__).resolve().parent
FIGURES = ("lock_err_pct", "settle_strobes", "gate_ripple_mv", "vgs_split_mv", "headroom_v", "idd_pretune_ma",
           "idd_clockgen_ma")


def deck(point, corner, start=0.1, rails=False):
    title, _, body = (HERE / "pretune_lock.sp").read_text().partition("\n")
    # the integrator output starts 0.2 V inside its rails, on the side that drives each copy further from lock
    low, high = (f"{0.2:g}", f"{corner.vdd - 0.2:g}") if rails else ("above", "below")
    for key, value, count in (("START", f"{start:g}", 2), ("RAIL_LOW", low, 1), ("RAIL_HIGH", high, 1)):
        if body.count(key) != count:
            raise ValueError(f"pretune_lock.sp: needs {key} {count} times, found {body.count(key)}")
        body = body.replace(key, value)
    header = [title, corner.libraries(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(header + [bench.cells(point), body])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/pretune_lock/run.py")
    parser.add_argument("sizing", nargs="?", default="design/sr_tia.yaml")
    parser.add_argument("--start", type=float, default=0.1, help="start of each copy, as a fraction of R off target")
    parser.add_argument("--rails", action="store_true", help="integrator output of each copy at a rail")
    options = parser.parse_args(argv)
    point = sizing.load(options.sizing)
    corners = spice.corners()
    jobs = [(deck(point, corner, options.start, options.rails), f"pretune_lock_{corner.name}", FIGURES, None,
             "ngspice", True) for corner in corners]
    print(f"{'corner':<6} " + " ".join(f"{name:>16}" for name in FIGURES))
    for corner, figures in zip(corners, spice.run_many(jobs)):
        print(f"{corner.name:<6} " + " ".join(f"{' / '.join(f'{value:.3g}' for value in figures[name]):>16}"
                                              for name in FIGURES))


if __name__ == "__main__":
    sys.exit(main())
