import argparse
import bisect
import math
import os
import re
import sys
from pathlib import Path

OUTPUTS = ("test", "zero", "cu1", "cu2", "trk_n", "az",
           "tra", "trb", "pta", "ptb", "gsa", "gsa_n", "gsb", "gsb_n")
STATE = ("j0", "j1", "sel")
ELEMENTS = ("a", "b")
TP, TN, Z1, Z2 = range(4)
# levels are read late in each half cycle, after the dead time and the break-before-make delay
SAMPLES = (0.45, 0.95)
# frame phase from the frame ring, (J1, J0)
PHASES = {(0, 0): TP, (0, 1): TN, (1, 1): Z1, (1, 0): Z2}
TEST_CYCLES = 2

# pairs that must never be active together, as (signal, active level)
PAIRS = (
    (("test", 1), ("zero", 1)),
    (("cu1", 1), ("cu2", 1)),
    (("tra", 1), ("pta", 1)),
    (("trb", 1), ("ptb", 1)),
) + tuple(pair for element in ELEMENTS for pair in (
    (("trk_n", 0), (f"gs{element}_n", 0)),
    (("trk_n", 0), (f"gs{element}", 1)),
    (("test", 1), (f"gs{element}_n", 0)),
))
# the dummy may still be off when TEST rises, because the open gate switch has already isolated the held node
DUMMY_PAIRS = tuple((("test", 1), (f"gs{element}", 1)) for element in ELEMENTS)


class BenchError(Exception):
    pass


def read_columns(path, instance, required):
    """Columns of an ngspice wrdata file by name, with v(INSTANCE.node) read as node; time must increase and every
    name in required must be there."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise BenchError(f"{path}: empty")
    names = [re.sub(rf"^v\((?:{re.escape(instance)}\.)?(.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise BenchError(f"{path}: the first line does not name the columns, starting with time")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time does not increase")
    missing = [name for name in required if name not in columns]
    if missing:
        raise BenchError(f"{path}: no column for {', '.join(missing)}")
    return columns


def read(path):
    columns = read_columns(path, "xclk", ("clk",) + OUTPUTS + STATE)
    ring_stages(columns, path)
    return columns


def ring_stages(columns, path="data", expected=None):
    """Stages of the period ring, from the columns k0 to kN, which must all be there, and number expected if given."""
    stages = sorted(int(name[1:]) for name in columns if re.fullmatch(r"k\d+", name))
    if stages != list(range(len(stages))) or not stages:
        gap = min(set(range(len(stages) + 1)) - set(stages))
        raise BenchError(f"{path}: no column for k{gap}")
    if expected is not None and len(stages) != expected:
        raise BenchError(f"{path}: columns k0 to k{len(stages) - 1}, not the {expected} stages of clockgen's ring")
    return len(stages)


def ring_frame(bits):
    """Frame of the period held by a Johnson ring, K0 first, or None for a code the ring never holds."""
    stages, ones = len(bits), sum(bits)
    if bits == [1] * ones + [0] * (stages - ones):
        return ones
    if bits == [0] * (stages - ones) + [1] * ones:
        return 2 * stages - ones
    return None


def crossings(time, values, level):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), after >= 0))
    return found


def intervals(time, values, level, active):
    # spans where the signal is at its active level; an open end takes the end of the record
    spans, start = [], time[0] if (values[0] >= level) == bool(active) else None
    for moment, rising in crossings(time, values, level):
        if rising == bool(active):
            start = moment
        elif start is not None:
            spans.append((start, moment))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def separation(first, second):
    """Least distance between the spans of two signals, negative where they overlap."""
    return min(max(a[0], b[0]) - min(a[1], b[1]) for a in first for b in second)


def pair_gaps(columns, vdd, pairs):
    time, level = columns["time"], vdd / 2
    gaps = {}
    for (first, first_active), (second, second_active) in pairs:
        spans = [intervals(time, columns[name], level, active)
                 for name, active in ((first, first_active), (second, second_active))]
        for name, found in zip((first, second), spans):
            if not found:
                raise BenchError(f"{name} is never active, so its gaps cannot be measured")
        gaps[f"{first}/{second}"] = separation(*spans)
    return gaps


def turn_off_order(columns, vdd, element):
    """Least time from a rise of GSx_N to the fall of GSx that ends the same window, negative if GSx falls first."""
    time, level = columns["time"], vdd / 2
    switch = crossings(time, columns[f"gs{element}_n"], level)
    dummy_falls = [moment for moment, rising in crossings(time, columns[f"gs{element}"], level) if not rising]
    orders = []
    for index, (opens, rising) in enumerate(switch):
        if not rising:
            continue
        closes = switch[index - 1][0] if index else time[0]
        falls = [moment for moment in dummy_falls if moment > closes]
        if not falls:
            raise BenchError(f"gs{element} does not fall after gs{element}_n rises at {opens * 1e9:.2f} ns")
        orders.append(falls[0] - opens)
    if not orders:
        raise BenchError(f"gs{element}_n never rises, so the turn-off order of gs{element} cannot be measured")
    return min(orders)


def least_gap(columns, vdd):
    gaps = pair_gaps(columns, vdd, PAIRS)
    for element in ELEMENTS:
        gaps[f"gs{element}_n/gs{element} turn-off"] = turn_off_order(columns, vdd, element)
    return min(gaps.values()), gaps


def clock(columns, vdd):
    """Rising CLK edges and the mean period between them."""
    edges = [moment for moment, rising in crossings(columns["time"], columns["clk"], vdd / 2) if rising]
    if len(edges) < 3:
        raise BenchError(f"{len(edges)} rising CLK edges; the run is too short")
    return edges, (edges[-1] - edges[0]) / (len(edges) - 1)


def test_lengths(columns, vdd):
    """Every whole TEST window and the one farthest from two clock periods."""
    _, period = clock(columns, vdd)
    lengths, rise = [], None
    for moment, rising in crossings(columns["time"], columns["test"], vdd / 2):
        if rising:
            rise = moment
        elif rise is not None:
            lengths.append(moment - rise)
            rise = None
    if not lengths:
        raise BenchError("no whole TEST window in the run")
    farthest = max(lengths, key=lambda length: abs(length - TEST_CYCLES * period))
    return farthest, farthest - TEST_CYCLES * period, lengths


def value_at(time, values, moment):
    index = bisect.bisect_left(time, moment)
    if index == 0 or index == len(time):
        raise BenchError(f"no sample at {moment * 1e9:.2f} ns")
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def logic(value, vdd):
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    return None


def expected(count, select, half, divide):
    """Every output in one half cycle (0 for PH1, 1 for PH2) of cycle count, with SEL as it is in that cycle."""
    phase = count % 4
    step = count - (divide - 7)
    drive = phase in (TP, TN) and step not in (3, 4)
    levels = {
        "test": drive,
        "zero": not drive,
        "cu1": drive and half == 0,
        "cu2": drive and half == 1,
        "trk_n": not (phase == Z1 and half == 1),
        "az": phase == Z2 and half == 0 and step not in (2, 6),
    }

    # SEL changes at step 3, and until then it names the element in the TIA
    outgoing, incoming = ("a", "b") if select ^ (step >= 3) == 0 else ("b", "a")
    roles = {
        outgoing: (step < 4, step >= 5, step == 6),
        incoming: (step >= 3, step < 2, phase == Z2 and step < 1),
    }
    for element, (transfer, pretune, closed) in roles.items():
        levels |= {f"tr{element}": transfer, f"pt{element}": pretune,
                   f"gs{element}": closed, f"gs{element}_n": not closed}
    return {name: int(value) for name, value in levels.items()}


def check_steps(columns, vdd):
    """Problems found with the rings and every output in every whole cycle; none means the steps are right."""
    time, level = columns["time"], vdd / 2
    stages = ring_stages(columns)
    divide = 8 * stages
    edges, period = clock(columns, vdd)
    starts = [edge for edge in edges if edge + SAMPLES[1] * period <= time[-1]]
    problems, cycles, wanted = [], [], []

    def compare(moment, count, select, half):
        levels = expected(count, select, half, divide)
        wanted.append((moment, levels))
        for name, want in levels.items():
            found = logic(value_at(time, columns[name], moment), vdd)
            if found != want:
                problems.append(f"cycle {count} sel {select} PH{half + 1}: {name} is {found}, must be {want}")

    for start in starts:
        moment = start + SAMPLES[0] * period
        state = {name: logic(value_at(time, columns[name], moment), vdd)
                 for name in STATE + tuple(f"k{stage}" for stage in range(stages))}
        if None in state.values():
            problems.append(f"cycle at {start * 1e9:.1f} ns: ring state not at a rail")
            cycles.append(None)
            continue
        frame = ring_frame([state[f"k{stage}"] for stage in range(stages)])
        if frame is None:
            problems.append(f"cycle at {start * 1e9:.1f} ns: the period ring holds no Johnson code")
            cycles.append(None)
            continue

        # the ring steps at the start of Z1, so TP and TN belong to the frame after the one it holds
        phase = PHASES[(state["j1"], state["j0"])]
        if phase in (TP, TN):
            frame = (frame + 1) % (2 * stages)
        count = 4 * frame + phase
        if not cycles and start - (1 - SAMPLES[1]) * period > time[0]:
            # PH2 of the preset cycle, so that edges early in the first cycle are counted too
            compare(start - (1 - SAMPLES[1]) * period, (count - 1) % divide,
                    state["sel"] ^ (count == divide - 4), 1)
        cycles.append((count, state["sel"]))
        for half in (0, 1):
            compare(start + SAMPLES[half] * period, count, state["sel"], half)

    # a glitch adds two crossings between samples that agree
    if wanted:
        first, last = wanted[0][0], wanted[-1][0]
        for name in OUTPUTS:
            changes = sum(before[name] != after[name] for (_, before), (_, after) in zip(wanted, wanted[1:]))
            found = sum(first < moment < last for moment, _ in crossings(time, columns[name], level))
            if found != changes:
                problems.append(f"{name} crosses VDD/2 {found} times where its windows change {changes} times")

    # counting and coverage: one whole frame before step 1, the six steps and the first cycle after them
    for before, after in zip(cycles, cycles[1:]):
        if before is None or after is None:
            continue
        count = (before[0] + 1) % divide
        if after != (count, before[1] ^ (count == divide - 4)):
            problems.append(f"count {before} is followed by {after}")
    counts = [cycle[0] for cycle in cycles if cycle is not None]
    frame = [count for count in counts if count < divide - 6 and count % 4 == TP and
             all(count + step in counts for step in range(4))]
    if not frame:
        problems.append("no whole frame before the swap")
    for count in list(range(divide - 6, divide)) + [0]:
        if count not in counts:
            problems.append(f"cycle {count} is not in the run")

    # make before break: the incoming transfer switch closes before the outgoing one opens
    for incoming, outgoing in (("trb", "tra"), ("tra", "trb")):
        closes = [moment for moment, rising in crossings(time, columns[incoming], level) if rising]
        opens = [moment for moment, rising in crossings(time, columns[outgoing], level) if not rising]
        if closes and opens and opens[0] <= closes[0]:
            problems.append(f"{outgoing} opens before {incoming} closes")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clockgen.py")
    parser.add_argument("data", nargs="?", help="wrdata file of benches/clockgen.sp")
    parser.add_argument("--vdd", type=float, help="supply voltage (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    data = args.data or (Path(os.environ["SIGNOFF_DIR"]) / "clockgen.txt" if "SIGNOFF_DIR" in os.environ else None)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if data is None or not math.isfinite(vdd) or vdd <= 0:
            raise BenchError("needs the data file and the supply, as arguments or from signoff")
        columns = read(data)
        gap, gaps = least_gap(columns, vdd)
        dummy = pair_gaps(columns, vdd, DUMMY_PAIRS)
        length, deviation, lengths = test_lengths(columns, vdd)
        problems = check_steps(columns, vdd)
    except BenchError as error:
        print(f"clockgen.py: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(gaps.items(), key=lambda item: item[1]):
        print(f"# {name}: {value * 1e9:.3f} ns")
    for name, value in dummy.items():
        print(f"# {name}, not counted: {value * 1e9:.3f} ns")
    print(f"# test windows: {', '.join(f'{value * 1e9:.3f}' for value in lengths)} ns")
    for problem in problems:
        print(f"# {problem}")
    print(f"gap_min_ns = {gap * 1e9:.4f}")
    print(f"test_len_ns = {length * 1e9:.4f}")
    print(f"test_err_ns = {deviation * 1e9:.4f}")
    print(f"steps_ok = {0 if problems else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
