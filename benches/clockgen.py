import argparse
import bisect
import math
import os
import re
import sys
from pathlib import Path

OUTPUTS = ("test", "zero", "cu1", "cu2", "trk_n",
           "tra", "trb", "pta", "ptb", "gsa", "gsa_n", "gsb", "gsb_n", "freeze")
STATE = ("j0", "j1", "sel")
TP, TN, Z1, Z2 = range(4)
# levels are read late in each half cycle, after the dead time and the break-before-make delay
SAMPLES = (0.45, 0.95)
# Johnson code of the frame phase, (J1, J0)
PHASES = {(0, 0): TP, (0, 1): TN, (1, 1): Z1, (1, 0): Z2}

# pairs that must never be active together, as (signal, active level)
PAIRS = (
    (("test", 1), ("zero", 1)),
    (("cu1", 1), ("cu2", 1)),
    (("tra", 1), ("pta", 1)),
    (("trb", 1), ("ptb", 1)),
) + tuple(pair for element in ("gsa", "gsb") for pair in (
    ((element, 0), (element + "_n", 0)),
    (("trk_n", 0), (element, 1)),
    (("trk_n", 0), (element + "_n", 0)),
    (("test", 1), (element, 1)),
    (("test", 1), (element + "_n", 0)),
))


class BenchError(Exception):
    pass


def read(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise BenchError(f"{path}: empty")
    names = [re.sub(r"^v\((?:xclk\.)?(.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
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
    missing = [name for name in ("clk",) + OUTPUTS + STATE if name not in columns]
    if missing or "u0" not in columns:
        raise BenchError(f"{path}: no column for {', '.join(missing or ['u0'])}")
    return columns


def frame_bits(columns):
    bits = 0
    while f"u{bits}" in columns:
        bits += 1
    return bits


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


def least_gap(columns, vdd, pairs=PAIRS):
    time, level = columns["time"], vdd / 2
    gaps = {}
    for (first, first_active), (second, second_active) in pairs:
        spans = [intervals(time, columns[name], level, active)
                 for name, active in ((first, first_active), (second, second_active))]
        for name, found in zip((first, second), spans):
            if not found:
                raise BenchError(f"{name} is never active, so its gaps cannot be measured")
        gaps[(first, second)] = separation(*spans)
    return min(gaps.values()), gaps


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
    """Every output in one half cycle (0 for PH1, 1 for PH2) of cycle count with SEL = select."""
    phase = count % 4
    freeze = count >= divide - 5
    drive = phase in (TP, TN) and not freeze
    levels = {
        "test": drive,
        "zero": not drive,
        "cu1": drive and half == 0,
        "cu2": drive and half == 1,
        "trk_n": not (phase == Z1 and half == 1),
        "freeze": freeze,
    }
    # the element in the TIA leaves it in steps 3 to 6, the tuned one enters
    working, tuned = ("a", "b") if select == 0 else ("b", "a")
    roles = {
        working: (count < divide - 3, count >= divide - 2, count >= divide - 1),
        tuned: (count >= divide - 4, count < divide - 5, count < divide - 6),
    }
    for element, (transfer, pretune, gate) in roles.items():
        closed = gate and phase == Z2
        levels |= {f"tr{element}": transfer, f"pt{element}": pretune,
                   f"gs{element}": closed, f"gs{element}_n": not closed}
    return {name: int(value) for name, value in levels.items()}


def check_steps(columns, vdd):
    """Problems found with the counter and every output in every whole cycle; none means the steps are right."""
    time, level = columns["time"], vdd / 2
    bits = frame_bits(columns)
    divide = 4 << bits
    edges = [moment for moment, rising in crossings(time, columns["clk"], level) if rising]
    if len(edges) < 3:
        raise BenchError(f"{len(edges)} rising CLK edges; the run is too short")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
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
                 for name in STATE + tuple(f"u{bit}" for bit in range(bits))}
        if None in state.values():
            problems.append(f"cycle at {start * 1e9:.1f} ns: counter state not at a rail")
            cycles.append(None)
            continue
        frame = sum(state[f"u{bit}"] << bit for bit in range(bits))
        count = 4 * frame + PHASES[(state["j1"], state["j0"])]
        if not cycles and start - (1 - SAMPLES[1]) * period > time[0]:
            # the preset cycle's PH2, so that edges early in the first cycle are counted too
            compare(start - (1 - SAMPLES[1]) * period, (count - 1) % divide, state["sel"] ^ (count == 0), 1)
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
        wrap = before[0] == divide - 1
        if after != ((before[0] + 1) % divide, before[1] ^ wrap):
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
        problems = check_steps(columns, vdd)
    except BenchError as error:
        print(f"clockgen.py: {error}", file=sys.stderr)
        return 1
    for (first, second), value in sorted(gaps.items(), key=lambda item: item[1]):
        print(f"# {first}/{second}: {value * 1e9:.3f} ns")
    for problem in problems:
        print(f"# {problem}")
    print(f"gap_min_ns = {gap * 1e9:.4f}")
    print(f"steps_ok = {0 if problems else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
