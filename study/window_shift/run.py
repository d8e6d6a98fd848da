#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from niltra import netlist, sizing, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "window_shift.sp"
CELLS = ("sr_cell", "cap_array", "pretune")
FIGURES = ("c_u_pf", "vov_v", "vgs_fit", "held_vgs", "lock_err_pct", "lo_cu1_end", "x_cu2_end", "q_cu_fc",
           "q_el_fc", "drive_mv_ns", "x_mean_mv", "v_t_mv")
ONCE = ("c_u_pf", "vov_v", "vgs_fit", "lock_err_pct", "q_el_fc", "drive_mv_ns", "x_mean_mv", "v_t_mv")
TWICE = ("lo_cu1_end", "x_cu2_end", "q_cu_fc")
STROBES = 32
POINTS = 400_000
WORKERS = 2
SHIFT = 1.0
BAR = 0.1
SETTLED = 0.01
# the clockgen_gap limit; a gap under it counts as an overlap
GAP = 0.3
JUDGED = "slow"
# held V_GS samples over which the settling spread is taken
SPAN = 8

# deck node of every pretune port the study knows
PORTS = {"PTO": "pto", "PTI": "pti", "VG": "vg", "CU_T": "cut", "IBIAS": "ib", "TEST": "test", "ZERO": "zero",
         "CU1": "cu1", "CU2": "cu2", "TRK_N": "trk_n", "AZ": "az", "VDD": "vdd", "VSS": "0"}
INSTANCE = re.compile(r"^XP .* pretune[ \t]*$", re.M)
SUBCKT = re.compile(r"^\.subckt[ \t]+pretune[ \t]+(.*)$", re.M | re.I)

# edges at VDD/2 from the clockgen runs of 2026-12-23 (doc/clockgen.rst, Results), ns after the edge that starts the
# cycle named in the deck's parameter list; "184" is the cell of commit 70c27f6, "175" the cell after the device cuts
CLOCKGENS = {
    "184": {
        "tt": {"test_rise": 2.22, "test_fall": 2.21, "zero_fall": 1.19, "zero_rise": 2.87, "cu1_rise": 2.05,
               "cu1_fall": 10.31, "cu2_rise": 11.85, "cu2_fall": 20.37, "track_fall": 11.93, "track_rise": 20.39,
               "az_rise": 1.99, "az_fall": 10.48, "gate_fall": 1.74, "gate_rise": 20.99, "dummy_rise": 3.41,
               "dummy_fall": 21.46},
        "slow": {"test_rise": 3.02, "test_fall": 2.96, "zero_fall": 1.59, "zero_rise": 3.87, "cu1_rise": 2.76,
                 "cu1_fall": 10.42, "cu2_rise": 12.54, "cu2_fall": 20.48, "track_fall": 12.69, "track_rise": 20.50,
                 "az_rise": 2.77, "az_fall": 10.62, "gate_fall": 2.56, "gate_rise": 21.33, "dummy_rise": 4.89,
                 "dummy_fall": 21.96},
        "fast": {"test_rise": 1.54, "test_fall": 1.61, "zero_fall": 0.85, "zero_rise": 2.08, "cu1_rise": 1.48,
                 "cu1_fall": 10.24, "cu2_rise": 11.24, "cu2_fall": 20.28, "track_fall": 11.25, "track_rise": 20.28,
                 "az_rise": 1.34, "az_fall": 10.36, "gate_fall": 1.09, "gate_rise": 20.72, "dummy_rise": 2.21,
                 "dummy_fall": 21.05},
    },
    "175": {
        "tt": {"test_rise": 2.17, "test_fall": 2.17, "zero_fall": 1.18, "zero_rise": 2.82, "cu1_rise": 2.00,
               "cu1_fall": 10.32, "cu2_rise": 11.66, "cu2_fall": 20.33, "track_fall": 10.19, "track_rise": 20.10,
               "az_rise": 1.99, "az_fall": 10.48, "gate_fall": 2.05, "gate_rise": 21.02, "dummy_rise": 4.45,
               "dummy_fall": 21.68},
        "slow": {"test_rise": 2.96, "test_fall": 2.91, "zero_fall": 1.59, "zero_rise": 3.80, "cu1_rise": 2.70,
                 "cu1_fall": 10.42, "cu2_rise": 12.30, "cu2_fall": 20.44, "track_fall": 10.27, "track_rise": 20.13,
                 "az_rise": 2.78, "az_fall": 10.63, "gate_fall": 3.00, "gate_rise": 21.37, "dummy_rise": 6.33,
                 "dummy_fall": 22.26},
        "fast": {"test_rise": 1.51, "test_fall": 1.57, "zero_fall": 0.86, "zero_rise": 2.03, "cu1_rise": 1.44,
                 "cu1_fall": 10.24, "cu2_rise": 11.12, "cu2_fall": 20.25, "track_fall": 10.14, "track_rise": 20.08,
                 "az_rise": 1.33, "az_fall": 10.37, "gate_fall": 1.27, "gate_rise": 20.75, "dummy_rise": 2.91,
                 "dummy_fall": 21.20},
    },
}
CLOCKGEN = "175"
EDGES = {"TEST": ("test_rise", "test_fall"), "ZERO": ("zero_fall", "zero_rise"), "CU1": ("cu1_rise", "cu1_fall"),
         "CU2": ("cu2_rise", "cu2_fall")}
PARTNER = {"TEST": "ZERO", "CU1": "CU2", "CU2": "CU1"}
CASES = (("TEST", SHIFT), ("TEST", -SHIFT), ("CU1", SHIFT), ("CU1", -SHIFT), ("CU2", SHIFT), ("CU2", -SHIFT))
PERIOD = 20.0


class WindowShiftError(ValueError):
    pass


def _number(value, label):
    if isinstance(value, bool):
        raise WindowShiftError(f"{label}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise WindowShiftError(f"{label}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise WindowShiftError(f"{label}: {value!r} is not finite")
    return number


def gaps(windows, period=PERIOD):
    # the break-before-make gaps of the pairs that must never be on together, ns
    edge = {name: _number(windows.get(name), name) for name in
            ("test_rise", "test_fall", "zero_fall", "zero_rise", "cu1_rise", "cu1_fall", "cu2_rise", "cu2_fall")}
    return {
        "ZERO to TEST": edge["test_rise"] - edge["zero_fall"],
        "TEST to ZERO": edge["zero_rise"] - edge["test_fall"],
        "CU1 to CU2": edge["cu2_rise"] - edge["cu1_fall"],
        "CU2 to CU1": period + edge["cu1_rise"] - edge["cu2_fall"],
    }


def narrowest(found):
    if not found:
        raise WindowShiftError("no gaps to compare")
    values = {name: _number(value, name) for name, value in found.items()}
    return min(values.items(), key=lambda item: item[1])


def shifted(windows, window, shift, gap=GAP):
    # the window moved at constant length, and its partner along with it where a gap would fall under the limit
    if window not in PARTNER:
        raise WindowShiftError(f"no window {window!r}; known: {', '.join(PARTNER)}")
    shift = _number(shift, "shift")
    moved = dict(windows)
    for key in EDGES[window]:
        moved[key] = _number(windows.get(key), key) + shift
    partner = None
    name, least = narrowest(gaps(moved))
    if least < gap:
        partner = PARTNER[window]
        for key in EDGES[partner]:
            moved[key] = _number(windows.get(key), key) + shift
        name, least = narrowest(gaps(moved))
        if least < gap:
            raise WindowShiftError(f"{window} {shift:+g} ns leaves {name} at {least:.2f} ns even with {partner} moved")
    return moved, partner


def pretune_instance(rendered):
    # the instance line from the ports of the rendered subckt, so that a new port such as AZ is wired by name
    found = SUBCKT.findall(rendered)
    if len(found) != 1:
        raise WindowShiftError(f"rendered pretune has {len(found)} .subckt pretune lines, not one")
    ports = found[0].split()
    unknown = [port for port in ports if port.upper() not in PORTS]
    if unknown or not ports:
        raise WindowShiftError(f"pretune port{'s' if len(unknown) > 1 else ''} {', '.join(unknown) or '(none)'} "
                               "not known to the study")
    return "XP " + " ".join(PORTS[port.upper()] for port in ports) + " pretune", ports


def deck(point, corner, windows, strobes=STROBES):
    title, _, body = DECK.read_text().partition("\n")
    values = {"f_c": f"{point.pretune.f_c * 1e6:.6g}", "strobes": str(strobes)}
    values.update({key: f"{_number(value, key):.4f}" for key, value in windows.items()})
    for key, value in values.items():
        body, count = re.subn(rf"^\.param {key} = \S+[ \t]*$", f".param {key} = {value}", body, flags=re.M)
        if count != 1:
            raise WindowShiftError(f"{DECK.name}: needs exactly one '.param {key} = ...' line, found {count}")
    cells = [netlist.render(point, cell) for cell in CELLS]
    line, _ = pretune_instance(cells[-1])
    body, count = INSTANCE.subn(line, body)
    if count != 1:
        raise WindowShiftError(f"{DECK.name}: needs exactly one pretune instance line, found {count}")
    header = [title, corner.libraries(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(header + ["\n".join(cells), body])


def spread(samples, overdrive, span=SPAN):
    # spread of the held V_GS over the last strobes, % of R; it bounds both a trend and the solver's jitter
    held = [_number(value, "held V_GS") for value in samples]
    overdrive = _number(overdrive, "V_ov")
    if overdrive <= 0:
        raise WindowShiftError(f"V_ov {overdrive:g} must be positive")
    if len(held) < span:
        raise WindowShiftError(f"held V_GS: {len(held)} samples, fewer than the {span} of the spread")
    last = held[-span:]
    return (max(last) - min(last)) / overdrive * 100


def read(name, figures, strobes=STROBES):
    for key in ONCE:
        if len(figures.get(key, [])) != 1:
            raise WindowShiftError(f"{name}: {key} printed {len(figures.get(key, []))} times, not once")
    for key in TWICE:
        if len(figures.get(key, [])) != 2:
            raise WindowShiftError(f"{name}: {key} printed {len(figures.get(key, []))} times, not twice")
    if len(figures.get("held_vgs", [])) != strobes + 1:
        raise WindowShiftError(f"{name}: {len(figures.get('held_vgs', []))} held V_GS samples, not {strobes + 1}")
    found = {key: _number(figures[key][0], key) for key in ONCE}
    found.update({key: [_number(value, key) for value in figures[key]] for key in TWICE})
    found["held"] = [_number(value, "held V_GS") for value in figures["held_vgs"]]
    found["spread"] = spread(found["held"], found["vov_v"])
    return found


def changes(nominal, shifts):
    # lock change of each shift against the nominal windows, % of R
    base = _number(nominal, "nominal lock")
    if not shifts:
        raise WindowShiftError("no shifted case")
    return {label: _number(value, label) - base for label, value in shifts.items()}


def worst(found):
    if not found:
        raise WindowShiftError("no lock changes to compare")
    values = {label: _number(value, label) for label, value in found.items()}
    return max(values.items(), key=lambda item: abs(item[1]))


def verdict(change, spreads, bar=BAR, settled=SETTLED):
    # a change counts only when both runs have settled to a tenth of the bar
    change = _number(change, "lock change")
    if any(_number(value, "spread") >= settled for value in spreads):
        return "unsettled"
    return "pass" if abs(change) < bar else "miss"


def load(path):
    # figures of an earlier run, as written by --save
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise WindowShiftError(f"{path}: {error}") from None
    if not isinstance(data, list) or not all(isinstance(item, dict) and {"corner", "label", "windows", "figures"}
                                             <= set(item) for item in data):
        raise WindowShiftError(f"{path}: not a list of runs with corner, label, windows and figures")
    return data


def label(window, shift, partner):
    text = f"{window} {shift:+g} ns"
    return text + (f", {partner} along" if partner else "")


def plan(corner_names, extra=True, clockgen=CLOCKGEN):
    # (corner, label, windows) for the nominal and every shift; at the judged corner a TEST shift that needs no
    # ZERO move is run again with ZERO along, so that the gap's own share shows
    if clockgen not in CLOCKGENS:
        raise WindowShiftError(f"no clockgen {clockgen!r}; known: {', '.join(CLOCKGENS)}")
    windows = CLOCKGENS[clockgen]
    jobs = []
    for name in corner_names:
        if name not in windows:
            raise WindowShiftError(f"no clockgen windows for corner {name!r}; known: {', '.join(windows)}")
        base = windows[name]
        jobs.append((name, "nominal", dict(base)))
        for window, shift in CASES:
            moved, partner = shifted(base, window, shift)
            jobs.append((name, label(window, shift, partner), moved))
            if extra and name == JUDGED and partner is None and window == "TEST":
                along = dict(moved)
                for key in EDGES["ZERO"]:
                    along[key] = base[key] + shift
                jobs.append((name, label(window, shift, "ZERO") + " (extra)", along))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/window_shift/run.py")
    parser.add_argument("sizing", nargs="?", default="design/sr_tia.yaml")
    parser.add_argument("--corners", default="slow,tt,fast")
    parser.add_argument("--clockgen", default=CLOCKGEN, choices=sorted(CLOCKGENS), help="window set by device count")
    parser.add_argument("--strobes", type=int, default=STROBES)
    parser.add_argument("--only", help="comma-separated case labels to run besides the nominal, e.g. 'TEST +1 ns'")
    parser.add_argument("--keep", help="folder for the rendered decks")
    parser.add_argument("--save", help="file for the figures of every run (JSON)")
    parser.add_argument("--load", help="read the figures of an earlier --save instead of running")
    options = parser.parse_args(argv)

    point = sizing.load(options.sizing)
    corners = {corner.name: corner for corner in spice.corners()}
    names = [name.strip() for name in options.corners.split(",")]
    for name in names:
        if name not in corners:
            raise WindowShiftError(f"no corner {name!r} in {spice.LIMITS}")
    jobs = plan(names, clockgen=options.clockgen)
    if options.only:
        wanted = [item.strip() for item in options.only.split(",")]
        jobs = [job for job in jobs if job[1] == "nominal" or any(job[1].startswith(item) for item in wanted)]
    _, ports = pretune_instance(netlist.render(point, "pretune"))
    print(f"sizing {options.sizing}, clockgen {options.clockgen} windows, pretune ports {' '.join(ports)}, "
          f"{options.strobes} strobes", flush=True)

    if options.load:
        saved = {(item["corner"], item["label"]): item for item in load(options.load)}
        missing = [f"{name} {text}" for name, text, _ in jobs if (name, text) not in saved]
        if missing:
            raise WindowShiftError(f"{options.load}: no run for {', '.join(missing)}")
        changed = [f"{name} {text}" for name, text, windows in jobs if saved[(name, text)]["windows"] != windows]
        if changed:
            raise WindowShiftError(f"{options.load}: other windows for {', '.join(changed)}")
        results = [saved[(name, text)]["figures"] for name, text, _ in jobs]
    else:
        # a case whose windows equal an earlier one's at the same corner (both CU windows moved) reuses its run
        unique = []
        for name, _, windows in jobs:
            if (name, windows) not in unique:
                unique.append((name, windows))
        runs = [(deck(point, corners[name], windows, options.strobes),
                 f"window_shift_{name}_{index}", FIGURES, options.keep, "ngspice", True, POINTS)
                for index, (name, windows) in enumerate(unique)]
        began = time.monotonic()
        done = spice.run_many(runs, workers=WORKERS)
        print(f"{len(runs)} runs, {WORKERS} at a time, {time.monotonic() - began:.0f} s")
        results = [done[unique.index((name, windows))] for name, _, windows in jobs]
        if options.save:
            Path(options.save).write_text(json.dumps(
                [{"corner": name, "label": text, "windows": windows, "figures": figures}
                 for (name, text, windows), figures in zip(jobs, results)], indent=1))

    failed = False
    for name in names:
        rows = [(text, read(f"{name} {text}", figures, options.strobes))
                for (corner, text, _), figures in zip(jobs, results) if corner == name]
        nominal = dict(rows)["nominal"]
        shifts = {text: found["lock_err_pct"] for text, found in rows if text != "nominal"}
        moved = changes(nominal["lock_err_pct"], shifts)
        print(f"\n{name}: C_u {nominal['c_u_pf']:.3f} pF, V_ov {nominal['vov_v']:.3f} V, "
              f"V_t {nominal['v_t_mv']:.2f} mV, nominal lock {nominal['lock_err_pct']:+.4f} % "
              f"(spread {nominal['spread']:.4f} %)")
        print(f"{'case':<34} {'lock %':>9} {'change %':>9} {'spread %':>10} {'X at CU2 end, mV':>17} "
              f"{'LO at CU1 end, mV':>18} {'Q_cu fC':>13} {'Q_el fC':>8} {'drive mV ns':>11}  verdict")
        for text, found in rows:
            change = moved.get(text, 0.0)
            result = "" if text == "nominal" else verdict(change, (found["spread"], nominal["spread"]))
            if name == JUDGED and result in ("miss", "unsettled") and "(extra)" not in text:
                failed = True
            print(f"{text:<34} {found['lock_err_pct']:+9.4f} {change:+9.4f} {found['spread']:10.4f} "
                  f"{' '.join(f'{value * 1000:.2f}' for value in found['x_cu2_end']):>17} "
                  f"{' '.join(f'{value * 1000:.2f}' for value in found['lo_cu1_end']):>18} "
                  f"{' '.join(f'{value:.1f}' for value in found['q_cu_fc']):>13} {found['q_el_fc']:8.1f} "
                  f"{found['drive_mv_ns']:11.2f}  {result}")
        if shifts:
            text, change = worst({text: value for text, value in moved.items() if "(extra)" not in text} or moved)
            print(f"largest change {change:+.4f} % ({text}), bar {BAR} %" + ("" if name == JUDGED else ", not judged"))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WindowShiftError, spice.SpiceError, sizing.SizingError) as error:
        sys.exit(f"window_shift: {error}")
