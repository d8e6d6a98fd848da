#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import yaml

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from niltra import netlist, sizing, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "loop_gain.sp"
CELLS = ("sr_cell", "cap_array", "pretune")
FIGURES = ("c_u_pf", "vov_v", "vgs_fit", "held_vgs", "lock_err_pct", "headroom_v", "o_swing_mv")
ONCE = ("c_u_pf", "vov_v", "vgs_fit", "lock_err_pct", "headroom_v", "o_swing_mv")
STROBES = 24
GAIN_LOW = 0.5
GAIN_HIGH = 1.5
BAND = 1e-3
FIRST = 3
SETTLE_LIMIT = 7
FLOOR = 0.01
WORKERS = 2
CLOCK = re.compile(r"^\.param f_c = \S+[ \t]*$", re.M)


class LoopGainError(ValueError):
    pass


def _numbers(values, label):
    found = []
    for value in values:
        if isinstance(value, bool):
            raise LoopGainError(f"{label}: {value!r} is not a number")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise LoopGainError(f"{label}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise LoopGainError(f"{label}: {value!r} is not finite")
        found.append(number)
    return found


def gain(samples, first=0):
    # g = 1 - (V_{k+2} - V_{k+1}) / (V_{k+1} - V_k) from the held V_GS after successive strobes
    held = _numbers(samples, "held V_GS")
    if first < 0 or len(held) < first + 3:
        raise LoopGainError(f"held V_GS: {len(held)} samples give no gain from strobe {first}")
    step = held[first + 1] - held[first]
    if step == 0:
        raise LoopGainError(f"held V_GS: no step at strobe {first + 1}")
    return 1 - (held[first + 2] - held[first + 1]) / step


def settle_strobes(samples, overdrive, band=BAND):
    # the error left after strobe k is taken against the last sample, plus the geometric tail of the run's last two steps
    held = _numbers(samples, "held V_GS")
    overdrive, band = _numbers((overdrive, band), "V_ov and band")
    if overdrive <= 0 or band <= 0:
        raise LoopGainError(f"V_ov {overdrive:g} and band {band:g} must be positive")
    if len(held) < 3:
        raise LoopGainError(f"held V_GS: {len(held)} samples give no tail")
    # steps under FLOOR x the band are the simulator's own noise and leave no tail
    limit = band * overdrive
    last, previous = held[-1] - held[-2], held[-2] - held[-3]
    if abs(last) <= FLOOR * limit:
        tail = 0.0
    elif previous == 0:
        raise LoopGainError("held V_GS: no step before the last one, so the tail is unknown")
    else:
        ratio = abs(last / previous)
        if ratio >= 1:
            raise LoopGainError(f"held V_GS: the last steps grow ({ratio:.2f}), so the loop has not settled")
        tail = abs(last) * ratio / (1 - ratio)

    remaining = [abs(value - held[-1]) + tail for value in held]
    if remaining[-1] >= limit:
        raise LoopGainError(f"held V_GS: {remaining[-1] / overdrive:.2%} of V_ov left after {len(held) - 1} strobes")
    settled = len(remaining) - 1
    while settled > 0 and remaining[settled - 1] < limit:
        settled -= 1
    return settled


def in_range(loop_gain, low=GAIN_LOW, high=GAIN_HIGH):
    (value,) = _numbers((loop_gain,), "gain")
    return low <= value <= high


def extremes(gains):
    # least and greatest g over the corners, as (corner, g)
    if not gains:
        raise LoopGainError("no corner has a gain")
    values = dict(zip(gains, _numbers(gains.values(), "gain")))
    least = min(values.items(), key=lambda item: item[1])
    greatest = max(values.items(), key=lambda item: item[1])
    return least, greatest


def patched(path, changes):
    # a study-local copy of the sizing point with KEY=VALUE changes, never the design file itself
    data = yaml.safe_load(Path(path).read_text())
    if not isinstance(data, dict):
        raise LoopGainError(f"{path}: not a mapping of sizing keys")
    for change in changes:
        dotted, separator, text = change.partition("=")
        if not separator:
            raise LoopGainError(f"change {change!r} is not KEY=VALUE")
        *parents, key = dotted.split(".")
        node = data
        for name in parents:
            if not isinstance(node, dict) or name not in node:
                raise LoopGainError(f"change {change!r}: no key {name!r} in {path}")
            node = node[name]
        if not isinstance(node, dict) or key not in node:
            raise LoopGainError(f"change {change!r}: no key {key!r} in {path}")
        node[key] = yaml.safe_load(text)
    with tempfile.TemporaryDirectory(prefix="loop_gain-") as folder:
        copy = Path(folder) / Path(path).name
        copy.write_text(yaml.safe_dump(data, sort_keys=False))
        return sizing.load(copy)


def deck(point, corner, strobes=STROBES):
    title, _, body = DECK.read_text().partition("\n")
    body, count = CLOCK.subn(f".param f_c = {point.pretune.f_c * 1e6:.6g}", body)
    if count != 1:
        raise LoopGainError(f"{DECK.name}: needs exactly one '.param f_c = ...' line, found {count}")
    body, count = re.subn(r"^\.param strobes = \S+[ \t]*$", f".param strobes = {strobes}", body, flags=re.M)
    if count != 1:
        raise LoopGainError(f"{DECK.name}: needs exactly one '.param strobes = ...' line, found {count}")
    cells = "\n".join(netlist.render(point, cell) for cell in CELLS)
    header = [title, corner.libraries(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(header + [cells, body])


def read(corner, figures, strobes=STROBES):
    for name in ONCE:
        if len(figures[name]) != 1:
            raise LoopGainError(f"{corner.name}: {name} printed {len(figures[name])} times, not once")
    if len(figures["held_vgs"]) != strobes + 1:
        raise LoopGainError(f"{corner.name}: {len(figures['held_vgs'])} held V_GS samples, not {strobes + 1}")
    found = {name: figures[name][0] for name in ONCE}
    found["held"] = figures["held_vgs"]
    found["gains"] = [gain(found["held"], first) for first in range(FIRST)]
    found["in_range"] = all(in_range(value) for value in found["gains"])
    found["settle"] = settle_strobes(found["held"], found["vov_v"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/loop_gain/run.py")
    parser.add_argument("sizing", nargs="?", default="design/sr_tia.yaml")
    parser.add_argument("--set", dest="changes", action="append", default=[], metavar="KEY=VALUE",
                        help="change to a study-local copy of the sizing point, e.g. pretune.int_cap.c=4.0")
    parser.add_argument("--strobes", type=int, default=STROBES)
    parser.add_argument("--keep", help="folder for the rendered decks")
    options = parser.parse_args(argv)

    point = patched(options.sizing, options.changes) if options.changes else sizing.load(options.sizing)
    corners = spice.corners()
    jobs = [(deck(point, corner, options.strobes), f"loop_gain_{corner.name}", FIGURES, options.keep, "ngspice", True)
            for corner in corners]
    results = {corner.name: read(corner, figures, options.strobes)
               for corner, figures in zip(corners, spice.run_many(jobs, workers=WORKERS))}

    print(f"sizing {options.sizing}" + (f" with {', '.join(options.changes)}" if options.changes else ""))
    print(f"{'corner':<6} {'g_0':>6} {'g_1':>6} {'g_2':>6} {'settle':>6} {'V_ov':>6} {'C_u':>6} {'lock':>7} "
          f"{'headroom':>8} {'O swing':>7}  g window")
    for name, found in results.items():
        print(f"{name:<6} " + " ".join(f"{value:6.2f}" for value in found["gains"]) + f" {found['settle']:6d} "
              f"{found['vov_v']:6.3f} {found['c_u_pf']:6.3f} {found['lock_err_pct']:+6.2f}% "
              f"{found['headroom_v']:7.3f}V {found['o_swing_mv']:5.1f}mV  {'in' if found['in_range'] else 'out'}")
    for name, found in results.items():
        offsets = " ".join(f"{(value - found['held'][-1]) / found['vov_v'] * 100:+.2f}" for value in found["held"])
        print(f"{name:<6} held V_GS less the last, % of V_ov: {offsets}")
    (low_name, low), (high_name, high) = extremes({name: found["gains"][0] for name, found in results.items()})
    print(f"g_0 from {low:.2f} ({low_name}) to {high:.2f} ({high_name}); window {GAIN_LOW:g} to {GAIN_HIGH:g}, "
          f"settled in at most {SETTLE_LIMIT} strobes to {BAND:.1%} of R")
    met = all(found["in_range"] and found["settle"] <= SETTLE_LIMIT for found in results.values())
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
