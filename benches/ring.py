"""Figures of benches/ring.sp: the frames outside the ring's cycle and the swap intervals after the settling bound."""
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clockgen import BenchError, clock, crossings, logic, read_columns, ring_frame, ring_stages, value_at  # noqa: E402

# the most frames that the ring takes into its cycle from any of its 32 states (doc/clockgen.rst, Period ring)
SETTLE_FRAMES = 10
# stages of clockgen's period ring, K0 to K4
STAGES = 5
# a frame is four cycles
FRAME_CYCLES = 4


def read(path):
    columns = read_columns(path, "xclk", ("clk", "j1", "sel"))
    ring_stages(columns, path, STAGES)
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
