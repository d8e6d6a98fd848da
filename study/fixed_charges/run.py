#!/usr/bin/env python3
"""Slow-corner mechanism and fixed charges of the pretune loop (study/fixed_charges/README.md)."""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from niltra import netlist, sizing, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
LOCK_DECK = HERE / "fixed_lock.sp"
CHARGE_DECK = HERE / "fixed_charge.sp"
CELLS = ("sr_cell", "cap_array", "pretune")
WORKERS = 2
# time points of one transient, a count limit well above the 48-strobe settling run
POINTS = 400_000
PERIOD_NS = 20.0
TEST_NS = 2 * PERIOD_NS

# Clock crossings in ns. zf, tr: ZERO falls and TEST rises after the edge that starts TP; tlen: TEST length;
# zr: ZERO rises after the edge that starts Z1; c1s..c2e: CU1 and CU2 in TP (TN the same one cycle later);
# tks, tke: TRK_N low in Z1; gns, gne: GS_N low in Z2; gds, gde: GS high in Z2; azs, aze: AZ high in Z2.
CLOCK_NAMES = ("zf", "tr", "tlen", "zr", "c1s", "c1e", "c2s", "c2e", "tks", "tke", "gns", "gne", "gds", "gde",
               "azs", "aze")
# study/loop_gain's ideal clocks, the tt edges of the earlier clockgen, at every corner (pulse starts + 50 ps);
# AZ is study/autozero's window, 0.5 to 10.5 ns into Z2
IDEAL = dict(zf=2.25, tr=4.45, tlen=40.0, zr=5.95, c1s=2.05, c1e=10.65, c2s=12.15, c2e=20.75,
             tks=11.75, tke=20.65, gns=2.55, gne=21.65, gds=2.05, gde=22.15, azs=0.55, aze=10.55)
# doc/clockgen.rst, Results: the first frame after the preset at each corner, clockgen of 175 devices;
# tlen is the row's test_len_ns
CLOCKGEN = {
    "tt": dict(zf=1.18, tr=2.17, tlen=40.002, zr=2.82, c1s=2.00, c1e=10.32, c2s=11.66, c2e=20.33,
               tks=10.19, tke=20.10, gns=2.05, gne=21.02, gds=4.45, gde=21.68, azs=1.99, aze=10.48),
    "slow": dict(zf=1.59, tr=2.96, tlen=39.942, zr=3.80, c1s=2.70, c1e=10.42, c2s=12.30, c2e=20.44,
                 tks=10.27, tke=20.13, gns=3.00, gne=21.37, gds=6.33, gde=22.26, azs=2.78, aze=10.63),
    "fast": dict(zf=0.86, tr=1.51, tlen=40.066, zr=2.03, c1s=1.44, c1e=10.24, c2s=11.12, c2e=20.25,
                 tks=10.14, tke=20.08, gns=1.27, gne=20.75, gds=2.91, gde=21.20, azs=1.33, aze=10.37),
}
# the clockgen_gap limit, the shortest break-before-make a remedy may use
GAP_NS = 0.3

# idealised parts, as exact edits of the rendered cells
SWITCH = "0.5 * (1 + tanh(({on}) / 0.1))"
CU_LINES = {
    "XSL": ("XSL CU_T CU1 LO VSS ", "BSL CU_T LO I = V(CU_T, LO) * (1e-12 + " + SWITCH.format(on="V(CU1) - vdd / 2")
            + " / ron_cu)"),
    "XSX": ("XSX CU_T CU2 PTI VSS ", "BSX CU_T PTI I = V(CU_T, PTI) * (1e-12 + " + SWITCH.format(on="V(CU2) - vdd / 2")
            + " / ron_cu)"),
}
GATE_LINES = {
    "XGI": ("XGI GI GS_N VG VDD ", "BGI GI VG I = V(GI, VG) * (1e-12 + " + SWITCH.format(on="vdd / 2 - V(GS_N)")
            + " / ron_gate)"),
    "XGO": ("XGO GO GS_N VG VDD ", "BGO GO VG I = V(GO, VG) * (1e-12 + " + SWITCH.format(on="vdd / 2 - V(GS_N)")
            + " / ron_gate)"),
    "XDI": ("XDI GI GS GI VDD ", "* XDI removed with its switch"),
    "XDO": ("XDO GO GS GO VDD ", "* XDO removed with its switch"),
}
DRIVE_LINES = {
    "XSD": ("XSD PTO TEST HI VSS ", "BSD PTO HI I = V(PTO, HI) * (1e-12 + " + SWITCH.format(on="V(TEST) - vdd / 2")
            + " / ron_drive)"),
    "XSZ": ("XSZ PTO ZERO VREF VSS ", "BSZ PTO VREF I = V(PTO, VREF) * (1e-12 + " + SWITCH.format(on="V(ZERO) - vdd / 2")
            + " / ron_zero)"),
}
RON_GATE = 2000.0
# dummies on PTO at half the switch's size, gated by the ideal complement of its clock
DUMMIES = {
    "drive": ("XSD ", "VTESTN test_n 0 pulse({vdd} 0 {tr * 1n - edge / 2} {edge} {edge} {tlen * 1n - edge} {frame})",
              "XDD pto test_n pto 0 "),
    "zero": ("XSZ ", "VZERON zero_n 0 pulse(0 {vdd} {zf * 1n - edge / 2} {edge} {edge} "
             "{2 * period + zr * 1n - zf * 1n - edge} {frame})", "XDZ pto zero_n pto 0 "),
}
# copies of drawn switches at V_REF with the gate at VDD, for the R_on of the idealised ones
RON_COPIES = (("XRON ron", "VRON ron", "XSX "), ("XROND rond", "VROND rond", "XSD "), ("XRONZ ronz", "VRONZ ronz", "XSZ "))


class FixedChargeError(ValueError):
    pass


@dataclass(frozen=True)
class Variant:
    key: str
    label: str
    clock: str = "ideal"           # "ideal" (loop_gain's tt edges) or "clockgen" (the corner's own windows)
    cu: str = "real"               # "real", "fast" (10 ohm, no charge) or "ron" (the drawn switch's R_on, no charge)
    gate: str = "real"             # "real" or "ideal" (2 kohm, no charge, no dummies)
    drive: str = "real"            # "real" or "ideal" (drive and ZERO switches at their drawn R_on, no charge)
    vref: str = "real"             # "real" or "ideal"
    float_after_test: bool = True  # False: ZERO rises where TEST falls
    gap_before_test: bool = True   # False: ZERO falls where TEST rises
    cu_gap: float = None           # ns between CU1 and CU2 and between CU2 and CU1, window ends kept
    float_ns: float = None         # ZERO rises this long after TEST falls
    lead_ns: float = None          # ZERO falls this long before TEST rises
    dummies: tuple = ()            # keys of DUMMIES placed on PTO
    servo: bool = True             # False: AZ held low, so the servo's switches never move


LOCK_VARIANTS = (
    Variant("base", "ideal-clock loop (study/loop_gain)"),
    Variant("clock", "+ clockgen windows of the corner", clock="clockgen"),
    Variant("cu_fast", "C_u switches ideal, 10 ohm", cu="fast"),
    Variant("cu_ron", "C_u switches ideal at the drawn R_on", cu="ron"),
    Variant("nofloat", "no PTO float (ZERO rises as TEST falls)", float_after_test=False),
    Variant("vref", "V_REF ideal", vref="ideal"),
    Variant("gate", "gate switches ideal, no dummies", gate="ideal"),
    Variant("core", "all four ideal (C_u 10 ohm, no float, V_REF, gate)", cu="fast", gate="ideal", vref="ideal",
            float_after_test=False),
    Variant("core_cu", "core + drawn C_u switches", gate="ideal", vref="ideal", float_after_test=False),
    Variant("core_cu_ron", "core + C_u switches at the drawn R_on", cu="ron", gate="ideal", vref="ideal",
            float_after_test=False),
    Variant("core_float", "core + PTO float", cu="fast", gate="ideal", vref="ideal"),
    Variant("core_vref", "core + replica V_REF", cu="fast", gate="ideal", float_after_test=False),
    Variant("core_gate", "core + drawn gate switches", cu="fast", vref="ideal", float_after_test=False),
    Variant("drive", "drive and ZERO switches ideal at the drawn R_on", drive="ideal"),
    Variant("drive_nofloat", "drive and ZERO switches ideal, no PTO float", drive="ideal", float_after_test=False),
    Variant("clock_nofloat", "clockgen windows, no PTO float", clock="clockgen", float_after_test=False),
    Variant("clock_drive", "clockgen windows, drive and ZERO switches ideal", clock="clockgen", drive="ideal"),
    Variant("clock_cu_fast", "clockgen windows, C_u switches ideal, 10 ohm", clock="clockgen", cu="fast"),
    Variant("clock_cu_ron", "clockgen windows, C_u switches ideal at the drawn R_on", clock="clockgen", cu="ron"),
    Variant("clock_vref", "clockgen windows, V_REF ideal", clock="clockgen", vref="ideal"),
    Variant("clock_gate", "clockgen windows, gate switches ideal", clock="clockgen", gate="ideal"),
    Variant("clock_core", "clockgen windows, all four ideal", clock="clockgen", cu="fast", gate="ideal", vref="ideal",
            float_after_test=False),
    Variant("clock_dummy_drive", "clockgen windows, half-size dummy on the drive switch", clock="clockgen",
            dummies=("drive",)),
    Variant("clock_float_short", f"clockgen windows, ZERO rises {GAP_NS:g} ns after TEST falls", clock="clockgen",
            float_ns=GAP_NS),
    Variant("clock_dummy_zero", "clockgen windows, half-size dummy on the ZERO switch", clock="clockgen",
            dummies=("zero",)),
    Variant("clock_lead_short", f"clockgen windows, ZERO falls {GAP_NS:g} ns before TEST rises", clock="clockgen",
            lead_ns=GAP_NS),
)

# the charge deck runs on the clockgen windows of each corner, as the block does
CHARGE_VARIANTS = (
    Variant("base", "all parts real", clock="clockgen"),
    Variant("nofloat", "ZERO rises as TEST falls", clock="clockgen", float_after_test=False),
    Variant("nogap", "ZERO falls as TEST rises", clock="clockgen", gap_before_test=False),
    Variant("cugap", "CU1/CU2 gaps 0.15 ns", clock="clockgen", cu_gap=0.15),
    Variant("cu_ron", "C_u switches ideal at the drawn R_on", clock="clockgen", cu="ron"),
    Variant("cu_fast", "C_u switches ideal, 10 ohm", clock="clockgen", cu="fast"),
    Variant("cu_fast_gap", "C_u switches ideal, 10 ohm, CU gaps 0.15 ns", clock="clockgen", cu="fast", cu_gap=0.15),
    Variant("gate", "gate switches ideal, no dummies", clock="clockgen", gate="ideal"),
    Variant("drive", "drive and ZERO switches ideal at the drawn R_on", clock="clockgen", drive="ideal"),
    Variant("drive_nofloat", "drive and ZERO switches ideal, no PTO float", clock="clockgen", drive="ideal",
            float_after_test=False),
    Variant("noservo", "AZ held low", clock="clockgen", servo=False),
    Variant("dummy_drive", "half-size dummy on the drive switch", clock="clockgen", dummies=("drive",)),
    Variant("float_short", f"ZERO rises {GAP_NS:g} ns after TEST falls", clock="clockgen", float_ns=GAP_NS),
    Variant("dummy_zero", "half-size dummy on the ZERO switch", clock="clockgen", dummies=("zero",)),
    Variant("lead_short", f"ZERO falls {GAP_NS:g} ns before TEST rises", clock="clockgen", lead_ns=GAP_NS),
)
# fixed charge of a mechanism: charge into X at R = 1/(f_c C_u) with it, less without it
MECHANISMS = (
    ("(a) PTO floating after TEST falls", "base", "nofloat"),
    ("(a) the same with ideal drive and ZERO switches", "drive", "drive_nofloat"),
    ("    drive switch charge (drive ideal, float kept)", "base", "drive"),
    ("(b) TEST/ZERO gap before TEST", "base", "nogap"),
    ("(b) CU1/CU2 gaps, drawn switches", "base", "cugap"),
    ("(b) CU1/CU2 gaps, 10 ohm switches", "cu_fast", "cu_fast_gap"),
    ("(c) C_u top plate and switch charge", "base", "cu_ron"),
    ("(d) gate switch and dummy", "base", "gate"),
    ("servo switches on X (AZ held low)", "base", "noservo"),
)
# what each remedy leaves of (a) or (b), against the same removal as the row it remedies
REMEDIES = (
    ("(a) remedy 1: half-size dummy on the drive switch", "dummy_drive", "nofloat"),
    (f"(a) remedy 2: ZERO rises {GAP_NS:g} ns after TEST falls", "float_short", "nofloat"),
    ("(b) remedy 1: half-size dummy on the ZERO switch", "dummy_zero", "nogap"),
    (f"(b) remedy 2: ZERO falls {GAP_NS:g} ns before TEST rises", "lead_short", "nogap"),
)
# not a fixed charge: the share of C_u V_t that the drawn switches leave unsettled
SETTLING = ("C_u switch settling (R_on, not charge)", "cu_ron", "cu_fast")
V_T = 0.05
BAR_PCT = 0.1


def replace_lines(text, edits):
    for name, (start, new) in edits.items():
        lines = [line for line in text.splitlines() if line.startswith(start)]
        if len(lines) != 1:
            raise FixedChargeError(f"{name}: {len(lines)} lines start with {start!r}, not one")
        text = text.replace(lines[0], new)
    return text


def cell_text(point, variant, held=False):
    cells = {cell: netlist.render(point, cell) for cell in CELLS}
    if held:
        # X is an ideal source in the charge deck, so C_int would only carry O's swing into it
        # and the amplifier's input pair, whose internal nodes would drift open-loop and couple into X, sees V_REF twice
        cells["pretune"] = replace_lines(cells["pretune"], {
            "XCI": ("XCI PTI O ", "* XCI left out, X is held"),
            "XPP1": ("XPP1 D1 PTI S1 VDD ", "XPP1 D1 VREF S1 VDD " + device_of_text(cells["pretune"], "XPP1 ")),
        })
    if variant.cu != "real":
        cells["pretune"] = replace_lines(cells["pretune"], CU_LINES)
    if variant.gate != "real":
        cells["sr_cell"] = replace_lines(cells["sr_cell"], GATE_LINES)
    if variant.drive != "real":
        cells["pretune"] = replace_lines(cells["pretune"], DRIVE_LINES)
    return "\n".join(cells[cell] for cell in CELLS)


def device_of_text(text, prefix):
    # the model and size of a drawn device line, e.g. 'sg13_hv_nmos w=20u l=0.45u ng=4' for 'XSX '
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise FixedChargeError(f"{prefix!r}: {len(lines)} lines in pretune, not one")
    return " ".join(lines[0].split()[5:])


def device_of(point, prefix):
    return device_of_text(netlist.render(point, "pretune"), prefix)


def halved(device):
    # 'sg13_hv_nmos w=40u l=0.45u ng=8' -> 'sg13_hv_nmos w=20u l=0.45u ng=4'; an odd finger count keeps its fingers
    words = device.split()
    widths = [index for index, word in enumerate(words) if word.startswith("w=")]
    fingers = [index for index, word in enumerate(words) if word.startswith("ng=")]
    if len(widths) != 1 or len(fingers) > 1:
        raise FixedChargeError(f"{device!r}: needs one w= and at most one ng=")
    match = re.fullmatch(r"w=([0-9.]+)u", words[widths[0]])
    if not match:
        raise FixedChargeError(f"{device!r}: width {words[widths[0]]!r} is not in um")
    words[widths[0]] = f"w={float(match.group(1)) / 2:g}u"
    if fingers:
        count = int(words[fingers[0]][3:])
        if count % 2 == 0:
            words[fingers[0]] = f"ng={count // 2}"
    return " ".join(words)


def dummy_lines(point, variant):
    lines = []
    for key in variant.dummies:
        if key not in DUMMIES:
            raise FixedChargeError(f"{variant.key}: no dummy {key!r}; known: {', '.join(DUMMIES)}")
        prefix, clock, instance = DUMMIES[key]
        lines += [clock, instance + halved(device_of(point, prefix))]
    return "\n".join(lines)


def clock_of(variant, corner):
    if variant.clock == "ideal":
        clock = dict(IDEAL)
    elif variant.clock == "clockgen":
        clock = dict(CLOCKGEN[corner.name])
    else:
        raise FixedChargeError(f"{variant.key}: clock {variant.clock!r} is neither ideal nor clockgen")
    if not variant.float_after_test and variant.float_ns is not None:
        raise FixedChargeError(f"{variant.key}: float_ns needs the float after TEST")
    if not variant.gap_before_test and variant.lead_ns is not None:
        raise FixedChargeError(f"{variant.key}: lead_ns needs the gap before TEST")
    if not variant.float_after_test:
        clock["zr"] = clock["tr"] + clock["tlen"] - TEST_NS
    if variant.float_ns is not None:
        clock["zr"] = clock["tr"] + clock["tlen"] - TEST_NS + variant.float_ns
    if not variant.gap_before_test:
        clock["zf"] = clock["tr"]
    if variant.lead_ns is not None:
        clock["zf"] = clock["tr"] - variant.lead_ns
    if variant.cu_gap is not None:
        # the windows start earlier and end where they did, so C_u leaves LO and X at the same instants
        clock["c2s"] = clock["c1e"] + variant.cu_gap
        clock["c1s"] = clock["c2e"] - PERIOD_NS + variant.cu_gap
    return clock


def set_params(body, values, deck_name):
    for name, value in values.items():
        body, count = re.subn(rf"^\.param {name} = \S+[ \t]*$", f".param {name} = {value:.6g}", body, flags=re.M)
        if count != 1:
            raise FixedChargeError(f"{deck_name}: needs exactly one '.param {name} = ...' line, found {count}")
    return body


def alterations(variant):
    lines = []
    if variant.vref == "ideal":
        lines.append("alterparam r_ref = 1e-3")
    if variant.cu == "ron":
        lines.append("alterparam ron_cu = $r_on_cu")
    if variant.drive != "real":
        lines += ["alterparam ron_drive = $r_on_drive", "alterparam ron_zero = $r_on_zero"]
    return lines


def deck(point, corner, variant, path, strobes=None, servo=None):
    title, _, body = path.read_text().partition("\n")
    values = {"f_c": point.pretune.f_c * 1e6}
    values.update(clock_of(variant, corner))
    if strobes is not None:
        values["strobes"] = strobes
    if servo is not None:
        values["servo_offset"], values["null_offset"] = servo
    body = set_params(body, values, path.name)
    copies = "\n".join(f"{source} lev 1m\n{copy} vdd lev 0 {device_of(point, prefix)}" for copy, source, prefix in RON_COPIES)
    for marker, text in (("*RON_DEVICE*", copies),
                         ("*DUMMIES*", dummy_lines(point, variant)),
                         ("*VARIANT*", "\n".join(alterations(variant)))):
        if body.count(marker) != 1:
            raise FixedChargeError(f"{path.name}: needs exactly one {marker} line")
        body = body.replace(marker, text)
    if not variant.servo:
        body = replace_lines(body, {"VAZ": ("VAZ az 0 pulse(", "VAZ az 0 dc 0")})
    header = [title, corner.libraries(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f".param ron_gate = {RON_GATE:g}", ".param ron_drive = 100", ".param ron_zero = 1000"]
    return "\n".join(header + [cell_text(point, variant, held=path == CHARGE_DECK), body])


LOCK_FIGURES = ("vref_v", "ron_cu_ohm", "ron_drive_ohm", "ron_zero_ohm", "vt_hi_v", "vt_lo_v", "c_u_pf", "vov_v", "held_vgs", "lock_err_pct",
                "hi_mv", "lo_mv", "x_uv", "na_mv", "cm_mv", "na_step_uv")
# strobes of the run that gives the servo's start, from V_REF on clockgen windows
SETTLE_STROBES = 48


def read_lock(name, figures):
    found = {}
    for key in LOCK_FIGURES:
        values = figures.get(key, [])
        if key == "held_vgs":
            if len(values) < 2:
                raise FixedChargeError(f"{name}: {len(values)} held V_GS samples")
            found[key] = values
        elif len(values) != 1:
            raise FixedChargeError(f"{name}: {key} printed {len(values)} times, not once")
        else:
            found[key] = values[0]
    # last step of the held V_GS in % of R: R moves by dV/V_ov
    found["last_step_pct"] = (found["held_vgs"][-1] - found["held_vgs"][-2]) / found["vov_v"] * 100
    return found


CHARGE_FIGURES = ("vref_v", "ron_cu_ohm", "ron_drive_ohm", "ron_zero_ohm", "vt_hi_v", "c_pto_ff", "c_px_ff", "c_u_pf", "r_target_ohm", "vov_v", "r_held_ohm", "q_last_fc",
                  "q_prev_fc", "pto_step_mv", "q_float_fc")


def at_target(resistances, charges, target):
    # charge into X per frame is a / R + b; its value at the target, and the R at which it is zero
    (r_a, r_b), (q_a, q_b) = resistances, charges
    if r_a == r_b:
        raise FixedChargeError("both gate levels gave the same R")
    slope = (q_a - q_b) / (1 / r_a - 1 / r_b)
    offset = q_a - slope / r_a
    if slope <= 0:
        raise FixedChargeError(f"charge into X does not fall with R (slope {slope:g})")
    return slope / target + offset, -slope / offset if offset < 0 else float("nan")


def read_charge(name, figures):
    found = {}
    for key in CHARGE_FIGURES:
        values = figures.get(key, [])
        count = 2 if key in ("r_held_ohm", "q_last_fc", "q_prev_fc", "pto_step_mv", "q_float_fc") else 1
        if len(values) != count:
            raise FixedChargeError(f"{name}: {key} printed {len(values)} times, not {count}")
        found[key] = values if count == 2 else values[0]
    target = found["r_target_ohm"]
    found["r_target"] = target
    found["q_target_fc"], lock = at_target(found["r_held_ohm"], found["q_last_fc"], target)
    found["open_lock_pct"] = (lock / target - 1) * 100
    found["drift_fc"] = max(abs(last - prev) for last, prev in zip(found["q_last_fc"], found["q_prev_fc"]))
    found["unit_fc"] = 2 * found["c_u_pf"] * 1e3 * V_T
    return found


def run_jobs(point, corners, variants, path, figures, reader, keep=None, strobes=None, servo=None):
    jobs, keys = [], []
    for variant in variants:
        for corner in corners:
            name = f"{path.stem}_{variant.key}_{corner.name}"
            start = None if servo is None else servo[corner.name]
            jobs.append((deck(point, corner, variant, path, strobes, start), name, figures, keep, "ngspice", True,
                         POINTS))
            keys.append((variant.key, corner.name, name))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outputs = list(pool.map(attempt, jobs))
    results, failures = {}, {}
    for (key, corner, name), found in zip(keys, outputs):
        if isinstance(found, Exception):
            failures[key, corner] = str(found)
        else:
            results[key, corner] = reader(name, found)
    return results, failures


def attempt(job):
    # a run that ngspice cannot finish is listed as failed, and the other runs of the study go on
    try:
        return spice.run(*job)
    except spice.SpiceError as error:
        return error


def variant_of(key, variants):
    found = [variant for variant in variants if variant.key == key]
    if len(found) != 1:
        raise FixedChargeError(f"{len(found)} variants named {key!r}, not one")
    return found[0]


def servo_start(found):
    # the servo's settled hold node and nulling gate against V_REF, V, from a read_lock result
    return found["na_mv"] * 1e-3, found["cm_mv"] * 1e-3


def cell(value, form):
    return f"{'failed':>{len(format(0.0, form))}}" if value is None else format(value, form)


def lock_table(results, variants, corners, base=None):
    # a failed run shows as failed in its own cells and in the changes that need it
    names = [corner.name for corner in corners]
    base = base or variants[0].key
    lines = [f"{'variant':<56} " + " ".join(f"{name:>8}" for name in names) + "   " +
             " ".join(f"{'d ' + name:>8}" for name in names) + f"   change against {base}; last step % of R"]
    for variant in variants:
        found = [results.get((variant.key, name)) for name in names]
        reference = [results.get((base, name)) for name in names]
        errors = [None if item is None else item["lock_err_pct"] for item in found]
        changes = [None if error is None or other is None else error - other["lock_err_pct"]
                   for error, other in zip(errors, reference)]
        steps = [None if item is None else item["last_step_pct"] for item in found]
        lines.append(f"{variant.label:<56} " + " ".join(cell(value, "+7.2f") + "%" for value in errors) + "   " +
                     " ".join(cell(value, "+7.2f") + "%" for value in changes) + "   " +
                     " ".join(cell(value, "+.3f") for value in steps))
    return lines


def hand_line(name, found, level):
    # the charge that X gives while PTO floats, against the node's small-signal capacitance times PTO's step; their ratio
    # is the share of the node's capacitance that does not end on X (README, hand check)
    step = found["pto_step_mv"][level]
    whole = found["c_pto_ff"] * step * 1e-3
    return (f"{name:<5} R {found['r_held_ohm'][level]:.0f} ohm: C_PTO {found['c_pto_ff']:.1f} fF x {step:+.1f} mV = "
            f"{whole:+.2f} fC, integrated {found['q_float_fc'][level]:+.2f} fC, "
            f"effective C {found['q_float_fc'][level] / step * 1e3:.1f} fF")


def charge_table(results, corners):
    names = [corner.name for corner in corners]
    lines = [f"{'variant':<46} " + " ".join(f"{'Q ' + name + ' fC':>11}" for name in names) +
             "   open-loop lock %    frame-to-frame fC"]
    for variant in CHARGE_VARIANTS:
        rows = [results.get((variant.key, name)) for name in names]
        if all(row is None for row in rows):
            continue
        lines.append(f"{variant.label:<46} " + " ".join(cell(row and row["q_target_fc"], "11.3f") for row in rows)
                     + "   " + " ".join(cell(row and row["open_lock_pct"], "+6.2f") for row in rows) + "   " +
                     " ".join(cell(row and row["drift_fc"], ".3f") for row in rows))
    lines.append("")
    lines.append(f"{'fixed charge, % of 2 C_u V_t (V_t 50 mV)':<46} " + " ".join(f"{name:>11}" for name in names) +
                 "   bar 0.1 %")
    ran = {key for key, _ in results}
    for label, present, removed in MECHANISMS + (SETTLING,) + REMEDIES:
        if present not in ran or removed not in ran:
            continue
        pairs = [(results.get((present, name)), results.get((removed, name))) for name in names]
        shares = [None if None in pair else share(*pair) for pair in pairs]
        if None in shares:
            met = "  failed"
        else:
            met = "" if label.startswith("C_u switch settling") else "  " + bar_verdict(shares)
        lines.append(f"{label:<46} " + " ".join(cell(value, "+10.3f") + "%" for value in shares) + met)
    return lines


def share(present, removed):
    # fixed charge of a mechanism in % of 2 C_u V_t, from the charges at the target with and without it
    return (present["q_target_fc"] - removed["q_target_fc"]) / present["unit_fc"] * 100


def bar_verdict(shares, bar=BAR_PCT):
    try:
        values = [float(value) for value in shares]
    except (TypeError, ValueError):
        raise FixedChargeError(f"fixed charges {shares!r} are not numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise FixedChargeError(f"fixed charges {shares!r} give no verdict")
    return "met" if all(abs(value) <= bar for value in values) else "missed"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/fixed_charges/run.py")
    parser.add_argument("sizing", nargs="?", default="design/sr_tia.yaml")
    parser.add_argument("--study", choices=("lock", "charge", "all"), default="all")
    parser.add_argument("--only", help="comma-separated variant keys")
    parser.add_argument("--keep", help="folder for the rendered decks")
    parser.add_argument("--strobes", type=int)
    parser.add_argument("--settle", type=int, default=SETTLE_STROBES,
                        help="strobes of the run that sets the servo's start; 0 starts it at V_REF")
    parser.add_argument("--servo", help="servo start of an earlier settling run instead of a new one, "
                        "CORNER:NA:CM in mV against V_REF, comma-separated")
    options = parser.parse_args(argv)

    point = sizing.load(options.sizing)
    corners = spice.corners()
    chosen = set(options.only.split(",")) if options.only else None
    failed = {}
    if options.study in ("lock", "all"):
        variants = [variant for variant in LOCK_VARIANTS if chosen is None or variant.key in chosen]
        servo = None
        if options.servo:
            servo = parse_servo(options.servo, [corner.name for corner in corners])
            print("servo start " + ", ".join(f"{name} NA {na * 1e3:+.3f} CM {cm * 1e3:+.3f} mV"
                                             for name, (na, cm) in servo.items()) + " against V_REF, as given")
        elif options.settle:
            settled, failures = run_jobs(point, corners, [variant_of("clock", LOCK_VARIANTS)], LOCK_DECK,
                                         LOCK_FIGURES, read_lock, options.keep, options.settle)
            if failures:
                raise FixedChargeError("the settling run failed: " + "; ".join(failures.values()))
            servo = {corner.name: servo_start(settled["clock", corner.name]) for corner in corners}
            print(f"servo start from {options.settle} strobes on clockgen windows, from V_REF")
            for corner in corners:
                found = settled["clock", corner.name]
                print(f"  {corner.name:<5} NA {found['na_mv']:+.3f} mV, CM {found['cm_mv']:+.3f} mV against V_REF, "
                      f"NA step in the last frame {found['na_step_uv']:+.1f} uV, lock {found['lock_err_pct']:+.3f} %, "
                      f"last step {found['last_step_pct']:+.3f} % of R")
        results, failures = run_jobs(point, corners, variants, LOCK_DECK, LOCK_FIGURES, read_lock, options.keep,
                                     options.strobes, servo)
        failed.update(failures)
        print(f"lock error, sizing {options.sizing}")
        print("\n".join(lock_table(results, variants, corners)))
        if any(variant.key == "clock" for variant in variants):
            print("\n".join(lock_table(results, [variant for variant in variants if variant.clock == "clockgen"],
                                       corners, base="clock")))
        for variant in variants:
            for corner in corners:
                found = results.get((variant.key, corner.name))
                if found is None:
                    continue
                print(f"  {variant.key:<8} {corner.name:<5} C_u {found['c_u_pf']:.3f} pF  V_ov {found['vov_v']:.3f} V  "
                      f"V_REF {found['vref_v']:.4f} V  R_on(C_u sw) {found['ron_cu_ohm']:.0f} ohm  "
                      f"op HI {found['vt_hi_v'] * 1000:.2f} LO {found['vt_lo_v'] * 1000:.2f} mV  "
                      f"frame mean HI {found['hi_mv']:.2f} LO {found['lo_mv']:.2f} mV  X-V_REF {found['x_uv']:+.1f} uV  "
                      f"NA {found['na_mv']:+.3f} CM {found['cm_mv']:+.3f} mV, NA step {found['na_step_uv']:+.1f} uV")
    if options.study in ("charge", "all"):
        variants = [variant for variant in CHARGE_VARIANTS if chosen is None or variant.key in chosen]
        results, failures = run_jobs(point, corners, variants, CHARGE_DECK, CHARGE_FIGURES, read_charge,
                                     options.keep)
        failed.update(failures)
        print(f"charge into X per frame at R = 1/(f_c C_u), X and VG held, sizing {options.sizing}")
        print("\n".join(charge_table(results, corners)))
        if all(("base", corner.name) in results and ("nofloat", corner.name) in results for corner in corners):
            print("charge into X while PTO floats, against C_PTO x PTO's step (hand check in the README)")
            for corner in corners:
                base = results["base", corner.name]
                for level in range(2):
                    print("  " + hand_line(corner.name, base, level))
                without = results["nofloat", corner.name]
                print(f"  {corner.name:<5} (a) of the table {base['q_target_fc'] - without['q_target_fc']:+.2f} fC; "
                      f"C_u {base['c_u_pf']:.3f} pF, R_on of the C_u, drive and ZERO switches {base['ron_cu_ohm']:.0f}, "
                      f"{base['ron_drive_ohm']:.0f} and {base['ron_zero_ohm']:.0f} ohm, V_REF {base['vref_v']:.4f} V")
    for (key, corner), message in failed.items():
        print(f"failed: {key} {corner}: {message}")
    return 1 if failed else 0


def parse_servo(text, names):
    # 'tt:2.420:-0.716,slow:...' in mV -> {'tt': (2.420e-3, -0.716e-3), ...}, one entry for every corner
    servo = {}
    for item in text.split(","):
        parts = item.strip().split(":")
        if len(parts) != 3:
            raise FixedChargeError(f"servo start {item!r} is not CORNER:NA:CM")
        try:
            servo[parts[0]] = (float(parts[1]) * 1e-3, float(parts[2]) * 1e-3)
        except ValueError:
            raise FixedChargeError(f"servo start {item!r} has no numbers") from None
    if sorted(servo) != sorted(names):
        raise FixedChargeError(f"servo start for {', '.join(sorted(servo))}, corners are {', '.join(sorted(names))}")
    return servo


if __name__ == "__main__":
    sys.exit(main())
