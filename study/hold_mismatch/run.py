#!/usr/bin/env python3
import argparse
import csv
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from niltra import hold, sizing, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
SAMPLES = 40
FIRST_SEED = 1


def sample_errors(node, hold_for, net):
    return (abs(hold.droop(node.leak, hold_for, node.c_h)) + abs(net)) / node.overdrive


def main():
    parser = argparse.ArgumentParser(description="gate switch and dummy mismatch against the hold share")
    parser.add_argument("sizing", nargs="?", default="design/sr_tia.yaml")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--share", type=float, default=0.2)
    parser.add_argument("--corner", default="tt", help="corner of signoff/sr_tia.limits.toml (default tt)")
    parser.add_argument("--table", help="sample table (default samples_CORNER.csv beside this script)")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    corners = {corner.name: corner for corner in spice.corners()}
    if args.corner not in corners:
        parser.error(f"--corner must be one of {', '.join(corners)}")
    table = Path(args.table) if args.table else HERE / f"samples_{args.corner}.csv"

    start = time.monotonic()
    point = sizing.load(args.sizing)
    cap = point.sr_cell["hold_cap"]
    node = hold.nodes(point, [corners[args.corner]])[0]
    hold_for = hold.hold_time(point)
    bound = hold.limit(args.share)
    nominal = hold.step(point, node)

    # one deck per seed, each run in its own folder on one ngspice thread
    seeds = range(FIRST_SEED, FIRST_SEED + args.samples)
    jobs = [(hold.step_deck(point, node, seed=seed), f"hold_mismatch_{args.corner}_{seed}", list(hold.STEPS))
            for seed in seeds]
    samples = [hold.steps(figures) for figures in spice.run_many(jobs)]
    totals = [sample_errors(node, hold_for, sample["both"]) for sample in samples]
    # equal steps mean the mismatch sections were not used, which would read as a clean pass
    if len({sample["both"] for sample in samples}) < len(samples):
        sys.exit("hold_mismatch: seeds gave equal steps, so mismatch is not active")

    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "net_uv", "switch_mv", "dummy_mv", "dr_r_percent"])
        for seed, sample, total in zip(seeds, samples, totals):
            writer.writerow([seed, f"{sample['both'] * 1e6:.3f}", f"{sample['switch'] * 1e3:.5f}",
                             f"{sample['dummy'] * 1e3:.5f}", f"{total * 100:.5f}"])

    net = [sample["both"] for sample in samples]
    worst = max(range(len(samples)), key=lambda index: totals[index])
    print(f"{point.path}: {args.corner}, {cap.model} {cap.side:g} x {cap.side:g} um, C_H {node.c_h * 1e12:.4f} pF, "
          f"V_ov {node.overdrive:.4f} V, {args.samples} seeds from {FIRST_SEED}, share {args.share:g} "
          f"(dR/R at most {bound * 100:.2f} %)")
    print(f"{'edge':<8} {'nominal':>10} {'mean':>10} {'sigma':>10} {'least':>10} {'greatest':>10}")
    for key, scale, unit in (("both", 1e6, "uV"), ("switch", 1e3, "mV"), ("dummy", 1e3, "mV")):
        values = [sample[key] * scale for sample in samples]
        print(f"{key + ' ' + unit:<8} {nominal[key] * scale:10.4f} {statistics.mean(values):10.4f} "
              f"{statistics.stdev(values):10.4f} {min(values):10.4f} {max(values):10.4f}")
    print(f"net step sigma {statistics.stdev(net) * 1e6:.2f} uV, hand value without mismatch "
          f"{node.charge / node.c_h * 1e6:.2f} uV")
    print(f"dR/R mean {statistics.mean(totals) * 100:.4f} %, worst {totals[worst] * 100:.4f} % at seed "
          f"{seeds[worst]}, {bound / totals[worst]:.1f}x inside the share")
    print(f"smallest C_H for the worst sample {totals[worst] / bound * cap.c:.3f} pF drawn "
          f"({totals[worst] / bound * node.c_h * 1e12:.3f} pF at {args.corner})")
    print(f"{len(jobs)} runs in {time.monotonic() - start:.0f} s, samples in {table.name}")


if __name__ == "__main__":
    main()
