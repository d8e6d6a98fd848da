"""Lock error of each element in its spans in the TIA, from benches/lock_ring.sp, once the ring is in its cycle."""
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clockgen import BenchError, clock, crossings, logic, read_columns, ring_stages, value_at  # noqa: E402
from ring import STAGES, frames  # noqa: E402

COLUMNS = ("clk", "element", "base", "i(viin)", "target", "j1", "sel")
# a reading is the mean over one whole cycle that starts this many cycles after a step of the input current
READ_DELAY = 1.5
# a span runs from this many cycles after the swap that brought its element in to this many before the next swap:
# the outgoing transfer switch opens in the cycle after SEL changes, and the incoming one closes just before it
SPAN_START = 2.0
SPAN_END = 1.0
# SEL = 0 names A as the element in the TIA
ELEMENT = {0: "a", 1: "b"}


def read(path):
    columns = read_columns(path, "xdut.xclk", COLUMNS)
    ring_stages(columns, path, STAGES)
    target = columns["target"][0]
    if not target > 0:
        raise BenchError(f"{path}: the target resistance is {target}, not positive")
    return columns


def mean(time, values, start, end):
    """Mean of a piecewise-linear record from start to end."""
    if start < time[0] or end > time[-1] or end <= start:
        raise BenchError(f"no record from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    points = [start] + [moment for moment in time if start < moment < end] + [end]
    levels = [value_at(time, values, moment) if moment not in (time[0], time[-1]) else
              values[0 if moment == time[0] else -1] for moment in points]
    area = sum((later - earlier) * (first + second) / 2
               for earlier, later, first, second in zip(points, points[1:], levels, levels[1:]))
    return area / (end - start)


def readings(columns, period):
    """(start, input current, element voltage, base current) over the read cycle of every level of the input."""
    time, current = columns["time"], columns["i(viin)"]
    low, high = min(current), max(current)
    if not high - low > 0:
        raise BenchError("the input current does not step")
    steps = [moment for moment, _ in crossings(time, current, (low + high) / 2)]
    found = []
    for step, following in zip(steps, steps[1:] + [math.inf]):
        start, end = step + READ_DELAY * period, step + (READ_DELAY + 1) * period
        if end > min(following, time[-1]):
            continue
        found.append((start, mean(time, current, start, end), mean(time, columns["element"], start, end),
                      mean(time, columns["base"], start, end)))
    return found


def entry(columns, vdd):
    """Time of the first frame from which every frame holds a state of the ring's cycle, or None."""
    entered = None
    for moment, _, frame in frames(columns, vdd):
        if frame is None:
            entered = None
        elif entered is None:
            entered = moment
    return entered


def spans(columns, vdd, period):
    """(element, start, end, swap time) of every span in the TIA that follows a swap in the run."""
    time = columns["time"]
    swaps = [moment for moment, _ in crossings(time, columns["sel"], vdd / 2)]
    found = []
    for swap, following in zip(swaps, swaps[1:] + [None]):
        after = logic(value_at(time, columns["sel"], swap + period / 2), vdd) if swap + period / 2 < time[-1] else None
        if after is None:
            continue
        end = time[-1] if following is None else following - SPAN_END * period
        found.append((ELEMENT[after], swap + SPAN_START * period, end, swap))
    return found


def span_errors(columns, vdd):
    """Lock error in % of every span, as (element, swap time, error or None, resistance pairs), and the entry time."""
    _, period = clock(columns, vdd)
    target = columns["target"][0]
    found = readings(columns, period)
    results = []
    for element, start, end, swap in spans(columns, vdd, period):
        inside = [reading for reading in found if start <= reading[0] and reading[0] + period <= end]
        values = []
        for (_, i1, v1, b1), (_, i2, v2, b2) in zip(inside, inside[1:]):
            # a rising input current lowers V(OUT) - V(IN); Q1's base takes part of the step
            through = (i2 - i1) - (b2 - b1)
            if through == 0:
                raise BenchError(f"no current step through the element between readings at {swap * 1e9:.1f} ns")
            values.append(-(v2 - v1) / through)
        error = (sum(values) / len(values) / target - 1) * 100 if values else None
        results.append((element, swap, error, len(values)))
    return results, entry(columns, vdd)


def worst(results, entered):
    """Error farthest from zero of each element over its spans that start after the ring entered its cycle."""
    if entered is None:
        raise BenchError("the ring never stays in its cycle, so no span is read after settling")
    figures = {}
    for element in ELEMENT.values():
        # a span with fewer than two readings, such as one cut by the end of the run, is not read
        settled = [error for name, swap, error, _ in results if name == element and swap > entered and error is not None]
        if not settled:
            raise BenchError(f"element {element} has no span with two readings after the ring entered its cycle")
        figures[element] = max(settled, key=abs)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lock_ring.py")
    parser.add_argument("data", nargs="?", help="wrdata file of benches/lock_ring.sp")
    parser.add_argument("--vdd", type=float, help="supply voltage (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    data = args.data or (Path(os.environ["SIGNOFF_DIR"]) / "lock_ring.txt" if "SIGNOFF_DIR" in os.environ else None)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if data is None or not math.isfinite(vdd) or vdd <= 0:
            raise BenchError("needs the data file and the supply, as arguments or from signoff")
        columns = read(data)
        results, entered = span_errors(columns, vdd)
        for element, swap, error, pairs in results:
            text = "no two readings" if error is None else f"{error:+.3f} % over {pairs} input steps"
            print(f"# span of {element} from the swap at {swap * 1e9:.1f} ns: {text}")
        print("# the ring never stays in its cycle" if entered is None else
              f"# the ring is in its cycle from {entered * 1e9:.1f} ns")
        figures = worst(results, entered)
    except BenchError as error:
        print(f"lock_ring.py: {error}", file=sys.stderr)
        return 1
    for element, value in figures.items():
        print(f"err_{element}_pct = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
