#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from niltra import bench, sizing, spice  # noqa: E402

TRANSISTORS = {"slow": ("ss", "wcs"), "fast": ("ff", "bcs")}
PASSIVES = {"slow": "wcs", "fast": "bcs"}


def crossings():
    # transistors against passives, each at both temperatures and both supplies
    found = []
    for transistor, (process, hbt) in TRANSISTORS.items():
        for passive, section in PASSIVES.items():
            for temp in (-40.0, 85.0):
                for vdd in (2.375, 2.625):
                    name = f"mos_{transistor}_rc_{passive}_{temp:+.0f}C_{vdd}V"
                    found.append(spice.Corner(name=name, process=process, hbt=hbt, cap=section, res=section,
                                              vdd=vdd, temp=temp))
    return found


def limits(path=spice.LIMITS):
    # the block's binding rows, by the figure name that the core bench prints too
    found = {}
    for row in tomllib.loads(Path(path).read_text())["spec"]:
        name = row["figure"].split(".")[-1]
        if name in bench.CASES and not row.get("stretch") and "samples" not in row:
            found[name] = (row.get("min"), row.get("max"))
    missing = set(bench.CASES) - set(found)
    if missing:
        raise KeyError(f"{path}: no binding row for {', '.join(sorted(missing))}")
    return found


def misses(figures, bounds=None):
    found = []
    for name, (low, high) in (bounds or limits()).items():
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            found.append(name)
    return found


def main(path):
    point = sizing.load(path)
    results = bench.run(point, crossings())
    print(f"{'corner':<30} {'uA':>3} {'Z_T':>6} {'bw':>5} {'peak':>5} {'noise':>5} {'V_CE':>5} {'idd':>5}  misses")
    failed = 0
    for result in results:
        for current, case in zip(bench.PHOTOCURRENTS, result.cases):
            missed = misses(case)
            failed += bool(missed)
            print(f"{result.corner.name:<30} {current * 1e6:3.0f} {case['zt_dbohm']:6.2f} {case['bw_mhz']:5.0f} "
                  f"{case['peaking_db']:5.2f} {case['inoise_pa']:5.2f} {case['vce_max_v']:5.3f} "
                  f"{case['idd_ma']:5.2f}  {', '.join(missed) or '-'}")
    print(f"{failed} of {2 * len(results)} cases miss a limit")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "design/sr_tia.yaml")
