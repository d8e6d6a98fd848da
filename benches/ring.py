"""Figures of benches/ring.sp: the frames outside the ring's cycle and the swap intervals after the settling bound."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clockgen import BenchError, clock, crossings, logic, ring_frame, ring_stages, value_at  # noqa: E402

# the most frames that the ring takes into its cycle from any of its 32 states (doc/clockgen.rst, Period ring)
SETTLE_FRAMES = 10
# stages of clockgen's period ring, K0 to K4
STAGES = 5
# a frame is four cycles
FRAME_CYCLES = 4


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
    missing = [name for name in ("clk", "j1", "sel") if name not in columns]
    if missing:
        raise BenchError(f"{path}: no column for {', '.join(missing)}")
    stages = ring_stages(columns, path)
    if stages != STAGES:
        raise BenchError(f"{path}: columns k0 to k{stages - 1}, not the {STAGES} stages of clockgen's ring")
    return columns


def frames(columns, vdd):
    """Ring state at every fall of J1 (start of TP), as (time, bits K0 first, frame or None)."""
    time = columns["time"]
    stages = ring_stages(columns)
    found = []
    for moment, rising in crossings(time, columns["j1"], vdd / 2):
        if rising:
            continue
        bits = [logic(value_at(time, columns[f"k{stage}"], moment), vdd) for stage in range(stages)]
        found.append((moment, bits, None if None in bits else ring_frame(bits)))
    return found


def judge(columns, vdd):
    """Frames outside the cycle, and the least and greatest swap interval in cycles, after the settling bound."""
    _, period = clock(columns, vdd)
    stages = ring_stages(columns)
    bound = columns["time"][0] + SETTLE_FRAMES * FRAME_CYCLES * period
    judged = [frame for frame in frames(columns, vdd) if frame[0] > bound]
    if len(judged) < 2 * stages:
        raise BenchError(f"{len(judged)} frames after the settling bound, fewer than a period of {2 * stages}")
    stray = sum(frame[2] is None for frame in judged)
    swaps = [moment for moment, _ in crossings(columns["time"], columns["sel"], vdd / 2) if moment > bound]
    if len(swaps) < 2:
        raise BenchError(f"{len(swaps)} swaps after the settling bound; an interval needs two")
    intervals = [(later - earlier) / period for earlier, later in zip(swaps, swaps[1:])]
    return stray, min(intervals), max(intervals), judged, swaps


def code(bits):
    """K4 to K0 as text, x for a bit off its rails."""
    return "".join("x" if bit is None else str(bit) for bit in reversed(bits))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ring.py")
    parser.add_argument("data", nargs="?", help="wrdata file of benches/ring.sp")
    parser.add_argument("--vdd", type=float, help="supply voltage (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    data = args.data or (Path(os.environ["SIGNOFF_DIR"]) / "ring.txt" if "SIGNOFF_DIR" in os.environ else None)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if data is None or not math.isfinite(vdd) or vdd <= 0:
            raise BenchError("needs the data file and the supply, as arguments or from signoff")
        columns = read(data)
        every = frames(columns, vdd)
        stray, least, greatest, judged, swaps = judge(columns, vdd)
    except BenchError as error:
        print(f"ring.py: {error}", file=sys.stderr)
        return 1
    print(f"# frames (K4 to K0): {' '.join(code(bits) for _, bits, _ in every)}")
    print(f"# judged from frame {len(every) - len(judged)}, swaps at {', '.join(f'{moment * 1e9:.1f}' for moment in swaps)} ns")
    print(f"stray_frames = {stray}")
    print(f"swap_min_cycles = {least:.3f}")
    print(f"swap_max_cycles = {greatest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
