#!/usr/bin/env python3
import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from niltra import netlist, sizing, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DECK = HERE / "autozero.sp"
FIGURES = ("held_vgs", "lock_err_pct", "x_offset_uv")
BAR = 0.4
KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
SEEDED = {"tt": ("tt", "typ"), "slow": ("ss", "typ"), "fast": ("ff", "typ")}

# attempt 1: nulling pair on the amplifier, fed from O in AZ, C_int floated and both inputs on X
NULLING = """
* auto-zero by a nulling pair
XSRX R AZ PTI VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSRR R AZ_N VREF VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSO OI AZ O VDD sg13_hv_pmos w=4u l=0.4u ng=1
XSN NUL AZ O VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCN NUL VSS cap_cmim w=36.51u l=36.51u
XPNT SN PB VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XPN1 D1 NUL SN VDD sg13_hv_pmos w=2u l=2u ng=1
XPN2 D2 VREF SN VDD sg13_hv_pmos w=2u l=2u ng=1
"""
SERVO_LABELS = ("* offset servo", "* offset store")
# the integrator's amplifier and its servo, the only devices that keep their mismatch under --mismatch amplifier
AMPLIFIER = ("XPA", "XPP1", "XPP2", "XNM1", "XNM2", "XN2", "XP2", "XIAN", "XIAP", "XPNT", "XPN1", "XPN2", "XAT",
             "XAP1", "XAP2", "XAN1", "XAN2", "XSA1", "XSA2", "XSA3", "XSA4", "XSB", "XID1N", "XID1P", "XID2N",
             "XID2P", "XID3N", "XID3P", "XBP1", "XBP2", "XBN1", "XBN2")
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh", "npn13G2")


class AutozeroError(ValueError):
    pass


def spread(errors, bar=BAR):
    # least and greatest lock error over the seeds as (seed, %), and whether both lie within +-bar
    if not errors:
        raise AutozeroError("no seed has a lock error")
    values = {}
    for seed, value in errors.items():
        if isinstance(value, bool):
            raise AutozeroError(f"seed {seed}: {value!r} is not a number")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise AutozeroError(f"seed {seed}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise AutozeroError(f"seed {seed}: {value!r} is not finite")
        values[seed] = number
    least = min(values.items(), key=lambda item: item[1])
    greatest = max(values.items(), key=lambda item: item[1])
    return least, greatest, -bar <= least[1] and greatest[1] <= bar


def shifts(errors):
    # lock error of each seed less that of seed 0, the corner without mismatch
    if 0 not in errors:
        raise AutozeroError("seed 0 is needed as the reference of the shifts")
    reference = spread({0: errors[0]})[0][1]
    return {seed: value - reference for seed, value in errors.items() if seed != 0}


def bare(text):
    # the drawn pretune without its servo blocks, each from its label to the next blank line
    lines = text.split("\n")
    for label in SERVO_LABELS:
        found = [index for index, line in enumerate(lines) if line.startswith(label)]
        if len(found) != 1:
            raise AutozeroError(f"pretune netlist: {label!r} found {len(found)} times, not once")
        last = found[0]
        while last < len(lines) and lines[last].strip() and not lines[last].startswith(".ends"):
            last += 1
        lines = lines[:found[0]] + lines[last + 1:]
    # the servo's inverter made AZ_N, which the nulling pair's switches still need
    return "\n".join(lines).replace(".ends pretune", "XIAN AZ_N AZ VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1\n"
                                     "XIAP AZ_N AZ VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1\n.ends pretune")


def pretune(point, variant):
    if variant not in ("drawn", "bare", "nulling"):
        raise AutozeroError(f"unknown variant {variant!r}")
    text = netlist.render(point, "pretune")
    if variant == "drawn":
        return text
    text = bare(text)
    if variant == "bare":
        return text
    for old, new in (("XPP2 D2 VREF S1", "XPP2 D2 R S1"), ("XCI PTI O ", "XCI PTI OI ")):
        if text.count(old) != 1:
            raise AutozeroError(f"pretune netlist: {old!r} found {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text.replace(".ends pretune", NULLING + ".ends pretune")


def amplifier_only(text, kept=AMPLIFIER):
    # mm_ok=0 on every kit device but the amplifier's, so that a seed draws mismatch only there
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 2 and words[0].upper().startswith("X") and words[0] not in kept \
                and any(word in KIT_DEVICES for word in words[1:]):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def header(corner, seed):
    if seed == 0:
        return corner.libraries()
    mos, passive = SEEDED[corner.name]
    return "\n".join([
        f".lib {KIT}/cornerMOSlv.lib mos_{mos}_mismatch",
        f".lib {KIT}/cornerMOShv.lib mos_{mos}_mismatch",
        f".lib {KIT}/cornerRES.lib res_{passive}_mismatch",
        f".lib {KIT}/cornerCAP.lib cap_{passive}_mismatch",
        f".lib {KIT}/cornerHBT.lib hbt_{passive}_mismatch",
        f".lib {KIT}/cornerDIO.lib dio_tt",
        f".option seed={seed}",
    ])


def deck(point, variant, corner, seed, strobes, start, window=10, mismatch="all", kept=AMPLIFIER):
    title, _, body = DECK.read_text().partition("\n")
    cell = pretune(point, variant)
    body = re.sub(r"^\.param strobes = \S+", f".param strobes = {strobes}", body, flags=re.M)
    if body.count("{10n - edge}") != 1:
        raise AutozeroError(f"{DECK.name}: needs exactly one AZ width of 10n")
    body = body.replace("{10n - edge}", f"{{{window:g}n - edge}}")
    body = body.replace("START", f"{start:g}").replace("PROBES", "")
    if variant == "drawn":
        # the OTA's hold node and the nulling gate start at V_REF, since the operating point leaves them floating
        body = body.replace(".control", ".ic v(xp.na)={sum_start} v(xp.cm)={sum_start}\n.control", 1)
    cells = "\n".join(netlist.render(point, name) for name in ("sr_cell", "cap_array")) + "\n" + cell
    if mismatch == "amplifier":
        cells = amplifier_only(cells, kept)
    elif mismatch != "all":
        raise AutozeroError(f"unknown mismatch set {mismatch!r}")
    lines = [title, header(corner, seed), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", cells, body]
    return "\n".join(lines)


def load(sizing_path, changes):
    if not changes:
        return sizing.load(sizing_path)
    spec = importlib.util.spec_from_file_location("loop_gain_run", ROOT / "study" / "loop_gain" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.patched(sizing_path, changes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/autozero/run.py")
    parser.add_argument("variant", choices=("drawn", "bare", "nulling"))
    parser.add_argument("--sizing", default=str(ROOT / "design" / "sr_tia.yaml"))
    parser.add_argument("--set", dest="changes", action="append", default=[], metavar="KEY=VALUE")
    parser.add_argument("--corner", default="tt", choices=tuple(SEEDED))
    parser.add_argument("--seeds", default="0", help="comma list; 0 is the corner without mismatch")
    parser.add_argument("--strobes", type=int, default=14)
    parser.add_argument("--start", type=float, default=1.0, help="start R as a multiple of the target")
    parser.add_argument("--window", type=float, default=10, help="AZ width in ns, 10 as clockgen gives it")
    parser.add_argument("--mismatch", default="all", choices=("all", "amplifier"),
                        help="amplifier keeps the mismatch of the integrator's amplifier and servo only")
    parser.add_argument("--keep", default=",".join(AMPLIFIER),
                        help="comma list of pretune instances that keep their mismatch under --mismatch amplifier")
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args(argv)

    point = load(options.sizing, options.changes)
    corner = {item.name: item for item in spice.corners()}[options.corner]
    seeds = [int(text) for text in options.seeds.split(",")]
    jobs = [(deck(point, options.variant, corner, seed, options.strobes, options.start, options.window,
                  options.mismatch, tuple(options.keep.split(","))),
             f"autozero_{options.variant}_{options.mismatch}_{corner.name}_{seed}", FIGURES, None, "ngspice", True)
            for seed in seeds]
    errors = {}
    for seed, figures in zip(seeds, spice.run_many(jobs, workers=options.workers)):
        held = figures["held_vgs"]
        errors[seed] = figures["lock_err_pct"][0]
        tail = " ".join(f"{(value - held[-1]) * 1e3:+.2f}" for value in held[-6:])
        print(f"{options.variant} {corner.name} seed {seed}: lock {errors[seed]:+.3f} %, "
              f"X - V_REF {figures['x_offset_uv'][0]:+.0f} uV, last held V_GS less the final (mV) {tail}")
    judged, label = errors, "lock"
    if options.mismatch == "amplifier":
        # mismatch only in the amplifier, so the shift from seed 0 is the residual offset's share of the lock
        judged, label = shifts(errors), "lock less seed 0"
    (low_seed, low), (high_seed, high), within = spread(judged)
    print(f"{label} from {low:+.3f} % (seed {low_seed}) to {high:+.3f} % (seed {high_seed}), "
          f"{'within' if within else 'outside'} +-{BAR:g} %")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
