import argparse
import math
import sys
from pathlib import Path

from niltra import bench, sizing, spice

HERE = Path(__file__).resolve().parent
FIGURES = ("lock_err_pct", "settle_strobes", "gate_ripple_mv", "vgs_split_mv", "headroom_v", "x_offset_uv",
           "idd_pretune_ma", "idd_clockgen_ma")
SERIES = ("strobe_above_pct", "strobe_below_pct")
COPIES = ("above", "below")
# bands of the lock rows and of the settling share, in % of R
BANDS = (2.0, 0.1)
# the copies at +-1 mV read an element that is off as a negative R or a huge one, so past ten times the target
# it counts as off
OFF_PCT = (-100.0, 900.0)


class LockStudyError(ValueError):
    pass


class ElementOff(LockStudyError):
    pass


def deck(point, corner, start=0.1, rails=False, windows=1):
    if isinstance(windows, bool) or not isinstance(windows, int) or windows < 1 or windows % 2 == 0:
        raise LockStudyError(f"windows must be an odd count of at least 1, since B is tuned in odd ones: {windows!r}")
    title, _, body = (HERE / "pretune_lock.sp").read_text().partition("\n")
    # the integrator output starts 0.2 V inside its rails, on the side that drives each copy further from lock
    low, high = (f"{0.2:g}", f"{corner.vdd - 0.2:g}") if rails else ("above", "below")
    for key, value, count in (("START", f"{start:g}", 2), ("RAIL_LOW", low, 1), ("RAIL_HIGH", high, 1),
                              ("WINDOWS", str(windows), 1)):
        if body.count(key) != count:
            raise LockStudyError(f"pretune_lock.sp: needs {key} {count} times, found {body.count(key)}")
        body = body.replace(key, value)
    header = [title, corner.libraries(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(header + [bench.cells(point), body])


def number(value, what, infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) \
            or (math.isinf(value) and not infinite):
        raise LockStudyError(f"{what} is not a number: {value!r}")
    return float(value)


def off(error):
    return not OFF_PCT[0] < error <= OFF_PCT[1]


def deviations(errors):
    # R after each strobe against R after the last, in %, unbounded while the element is off
    if not errors:
        raise LockStudyError("no strobes to read")
    errors = [number(value, "lock error") for value in errors]
    if off(errors[-1]):
        raise ElementOff(f"the element is off after the last strobe ({errors[-1]:+.3g} %)")
    last = 1 + errors[-1] / 100
    return [math.inf if off(value) else ((1 + value / 100) / last - 1) * 100 for value in errors]


def reached(values, band):
    # the first strobe from which every later value stays within +-band, or None
    if not values:
        raise LockStudyError("no strobes to read")
    first = None
    for strobe, value in enumerate(values, start=1):
        if abs(number(value, "deviation", infinite=True)) > band:
            first = None
        elif first is None:
            first = strobe
    return first


def overshoot(values):
    # largest deviation past the last strobe on the far side from the start, in %
    if not values:
        raise LockStudyError("no strobes to read")
    if number(values[0], "deviation", infinite=True) == 0:
        raise LockStudyError("the first strobe already holds the last value, so there is no side to overshoot")
    side = math.copysign(1.0, values[0])
    return max(0.0, max(-side * number(value, "deviation", infinite=True) for value in values))


def copies(figures, windows):
    # strobes of each copy to within 2 % and 0.1 %, of 1/(f_c C_u) and of R after the last strobe
    strobes = 9 * windows - 1
    for name in SERIES:
        if name not in figures:
            raise LockStudyError(f"figure {name} not printed")
    found = {}
    for copy, name in zip(COPIES, SERIES):
        errors = figures[name]
        if len(errors) != strobes:
            raise LockStudyError(f"{name} printed {len(errors)} times, not once for each of {strobes} strobes")
        try:
            from_last = deviations(errors)
        except ElementOff:
            found[copy] = {"last_err_pct": errors[-1], "off": True}
            continue
        found[copy] = {"first_err_pct": errors[0], "last_err_pct": errors[-1], "off": False,
                       "overshoot_pct": overshoot(from_last)}
        for band in BANDS:
            found[copy][f"target_{band:g}"] = reached(errors, band)
            # the last strobe is within any band of itself, so it does not count
            found[copy][f"last_{band:g}"] = reached(from_last[:-1], band)
    return found


def strobe_text(strobe):
    return "no" if strobe is None else str(strobe)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/pretune_lock/run.py")
    parser.add_argument("sizing", nargs="?", default="design/sr_tia.yaml")
    parser.add_argument("--start", type=float, default=0.1, help="start of each copy, as a fraction of R off target")
    parser.add_argument("--rails", action="store_true", help="integrator output of each copy at a rail")
    parser.add_argument("--windows", type=int, default=1,
                        help="pretune windows to run, B's and A's in turn, odd so that the run ends on B")
    options = parser.parse_args(argv)
    point = sizing.load(options.sizing)
    corners = spice.corners()
    expected = FIGURES + SERIES + (("swap_headroom_v",) if options.windows > 1 else ())
    jobs = [(deck(point, corner, options.start, options.rails, options.windows), f"pretune_lock_{corner.name}",
             expected, None, "ngspice", True) for corner in corners]
    results = spice.run_many(jobs)

    print(f"{'corner':<6} " + " ".join(f"{name:>16}" for name in FIGURES))
    for corner, figures in zip(corners, results):
        print(f"{corner.name:<6} " + " ".join(f"{' / '.join(f'{value:.3g}' for value in figures[name]):>16}"
                                              for name in FIGURES))
    if options.windows > 1:
        print("least headroom of the integrator output over each swap, above / below")
        for corner, figures in zip(corners, results):
            print(f"{corner.name:<6} " + "  ".join(f"{value:.3f}" for value in figures["swap_headroom_v"]))

    print(f"strobes of {9 * options.windows - 1} to within 2 % and 0.1 % of 1/(f_c C_u) and of the last strobe")
    print(f"{'corner':<6} {'copy':<6} {'first %':>8} {'last %':>8} {'2 % R_t':>8} {'0.1 % R_t':>9} "
          f"{'2 % last':>8} {'0.1 % last':>10} {'overshoot %':>11}")
    for corner, figures in zip(corners, results):
        for copy, found in copies(figures, options.windows).items():
            if found["off"]:
                print(f"{corner.name:<6} {copy:<6} off after the last strobe ({found['last_err_pct']:+.3g} %)")
                continue
            print(f"{corner.name:<6} {copy:<6} {found['first_err_pct']:>+8.2f} {found['last_err_pct']:>+8.2f} "
                  f"{strobe_text(found['target_2']):>8} {strobe_text(found['target_0.1']):>9} "
                  f"{strobe_text(found['last_2']):>8} {strobe_text(found['last_0.1']):>10} "
                  f"{found['overshoot_pct']:>11.3f}")


if __name__ == "__main__":
    sys.exit(main())
