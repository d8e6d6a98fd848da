#!/usr/bin/env python3
"""Slow-corner mechanism and fixed charges of the pretune loop (study/fixed_charges/README.md)."""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from niltra import netlist, sizing, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
LOCK_DECK = HERE / "fixed_lock.sp"
CHARGE_DECK = HERE / "fixed_charge.sp"
CELLS = ("sr_cell", "cap_array", "pretune")
WORKERS = 3
PERIOD_NS = 20.0
TEST_NS = 2 * PERIOD_NS

# Clock crossings in ns. zf, tr: ZERO falls and TEST rises after the edge that starts TP; tlen: TEST length;
# zr: ZERO rises after the edge that starts Z1; c1s..c2e: CU1 and CU2 in TP (TN the same one cycle later);
# tks, tke: TRK_N low in Z1; gns, gne: GS_N low in Z2; gds, gde: GS high in Z2.
CLOCK_NAMES = ("zf", "tr", "tlen", "zr", "c1s", "c1e", "c2s", "c2e", "tks", "tke", "gns", "gne", "gds", "gde")
# study/loop_gain's ideal clocks, the tt edges of the earlier clockgen, at every corner (pulse starts + 50 ps)
IDEAL = dict(zf=2.25, tr=4.45, tlen=40.0, zr=5.95, c1s=2.05, c1e=10.65, c2s=12.15, c2e=20.75,
             tks=11.75, tke=20.65, gns=2.55, gne=21.65, gds=2.05, gde=22.15)
# doc/clockgen.rst, Results: the windows of the first frame after the preset at each corner
CLOCKGEN = {
    "tt": dict(zf=1.19, tr=2.22, tlen=40.001, zr=2.87, c1s=2.05, c1e=10.31, c2s=11.85, c2e=20.37,
               tks=11.93, tke=20.39, gns=1.74, gne=20.99, gds=3.41, gde=21.46),
    "slow": dict(zf=1.59, tr=3.02, tlen=39.939, zr=3.87, c1s=2.76, c1e=10.42, c2s=12.54, c2e=20.48,
                 tks=12.69, tke=20.50, gns=2.56, gne=21.33, gds=4.89, gde=21.96),
    "fast": dict(zf=0.85, tr=1.54, tlen=40.067, zr=2.08, c1s=1.48, c1e=10.24, c2s=11.24, c2e=20.28,
                 tks=11.25, tke=20.28, gns=1.09, gne=20.72, gds=2.21, gde=21.05),
}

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
)
# not a fixed charge: the share of C_u V_t that the drawn switches leave unsettled
SETTLING = ("C_u switch settling (R_on, not charge)", "cu_ron", "cu_fast")
V_T = 0.05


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


def clock_of(variant, corner):
    if variant.clock == "ideal":
        clock = dict(IDEAL)
    elif variant.clock == "clockgen":
        clock = dict(CLOCKGEN[corner.name])
    else:
        raise FixedChargeError(f"{variant.key}: clock {variant.clock!r} is neither ideal nor clockgen")
    if not variant.float_after_test:
        clock["zr"] = clock["tr"] + clock["tlen"] - TEST_NS
    if not variant.gap_before_test:
        clock["zf"] = clock["tr"]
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


def deck(point, corner, variant, path, strobes=None):
    title, _, body = path.read_text().partition("\n")
    values = {"f_c": point.pretune.f_c * 1e6}
    values.update(clock_of(variant, corner))
    if strobes is not None:
        values["strobes"] = strobes
    body = set_params(body, values, path.name)
    copies = "\n".join(f"{source} lev 1m\n{copy} vdd lev 0 {device_of(point, prefix)}" for copy, source, prefix in RON_COPIES)
    for marker, text in (("*RON_DEVICE*", copies),
                         ("*VARIANT*", "\n".join(alterations(variant)))):
        if body.count(marker) != 1:
            raise FixedChargeError(f"{path.name}: needs exactly one {marker} line")
        body = body.replace(marker, text)
    header = [title, corner.libraries(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f".param ron_gate = {RON_GATE:g}", ".param ron_drive = 100", ".param ron_zero = 1000"]
    return "\n".join(header + [cell_text(point, variant, held=path == CHARGE_DECK), body])


LOCK_FIGURES = ("vref_v", "ron_cu_ohm", "ron_drive_ohm", "ron_zero_ohm", "vt_hi_v", "vt_lo_v", "c_u_pf", "vov_v", "held_vgs", "lock_err_pct",
                "hi_mv", "lo_mv", "x_uv")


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


def run_jobs(point, corners, variants, path, figures, reader, keep=None, strobes=None):
    jobs, keys = [], []
    for variant in variants:
        for corner in corners:
            name = f"{path.stem}_{variant.key}_{corner.name}"
            jobs.append((deck(point, corner, variant, path, strobes), name, figures, keep, "ngspice", True))
            keys.append((variant.key, corner.name, name))
    results = spice.run_many(jobs, workers=WORKERS)
    return {(key, corner): reader(name, found) for (key, corner, name), found in zip(keys, results)}


def lock_table(results, variants, corners):
    names = [corner.name for corner in corners]
    lines = [f"{'variant':<52} " + " ".join(f"{name:>8}" for name in names) + "   " +
             " ".join(f"{'d ' + name:>8}" for name in names) + "   last step % of R"]
    base = variants[0].key
    for variant in variants:
        errors = [results[variant.key, name]["lock_err_pct"] for name in names]
        changes = [error - results[base, name]["lock_err_pct"] for error, name in zip(errors, names)]
        steps = [results[variant.key, name]["last_step_pct"] for name in names]
        lines.append(f"{variant.label:<52} " + " ".join(f"{value:+7.2f}%" for value in errors) + "   " +
                     " ".join(f"{value:+7.2f}%" for value in changes) + "   " +
                     " ".join(f"{value:+.3f}" for value in steps))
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
        if (variant.key, names[0]) not in results:
            continue
        rows = [results[variant.key, name] for name in names]
        lines.append(f"{variant.label:<46} " + " ".join(f"{row['q_target_fc']:11.3f}" for row in rows) + "   " +
                     " ".join(f"{row['open_lock_pct']:+6.2f}" for row in rows) + "   " +
                     " ".join(f"{row['drift_fc']:.3f}" for row in rows))
    lines.append("")
    lines.append(f"{'fixed charge, % of 2 C_u V_t (V_t 50 mV)':<46} " + " ".join(f"{name:>11}" for name in names) +
                 "   bar 0.1 %")
    for label, present, removed in MECHANISMS + (SETTLING,):
        if (present, names[0]) not in results or (removed, names[0]) not in results:
            continue
        shares = [(results[present, name]["q_target_fc"] - results[removed, name]["q_target_fc"])
                  / results[present, name]["unit_fc"] * 100 for name in names]
        met = "" if label.startswith("C_u switch settling") else (
            "  met" if all(abs(share) <= 0.1 for share in shares) else "  missed")
        lines.append(f"{label:<46} " + " ".join(f"{share:+10.3f}%" for share in shares) + met)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/fixed_charges/run.py")
    parser.add_argument("sizing", nargs="?", default="design/sr_tia.yaml")
    parser.add_argument("--study", choices=("lock", "charge", "all"), default="all")
    parser.add_argument("--only", help="comma-separated variant keys")
    parser.add_argument("--keep", help="folder for the rendered decks")
    parser.add_argument("--strobes", type=int)
    options = parser.parse_args(argv)

    point = sizing.load(options.sizing)
    corners = spice.corners()
    chosen = set(options.only.split(",")) if options.only else None
    if options.study in ("lock", "all"):
        variants = [variant for variant in LOCK_VARIANTS if chosen is None or variant.key in chosen]
        results = run_jobs(point, corners, variants, LOCK_DECK, LOCK_FIGURES, read_lock, options.keep,
                           options.strobes)
        print(f"lock error, sizing {options.sizing}; change against the first row")
        print("\n".join(lock_table(results, variants, corners)))
        for variant in variants:
            for corner in corners:
                found = results[variant.key, corner.name]
                print(f"  {variant.key:<8} {corner.name:<5} C_u {found['c_u_pf']:.3f} pF  V_ov {found['vov_v']:.3f} V  "
                      f"V_REF {found['vref_v']:.4f} V  R_on(C_u sw) {found['ron_cu_ohm']:.0f} ohm  "
                      f"op HI {found['vt_hi_v'] * 1000:.2f} LO {found['vt_lo_v'] * 1000:.2f} mV  "
                      f"frame mean HI {found['hi_mv']:.2f} LO {found['lo_mv']:.2f} mV  X-V_REF {found['x_uv']:+.1f} uV")
    if options.study in ("charge", "all"):
        variants = [variant for variant in CHARGE_VARIANTS if chosen is None or variant.key in chosen]
        results = run_jobs(point, corners, variants, CHARGE_DECK, CHARGE_FIGURES, read_charge, options.keep)
        print(f"charge into X per frame at R = 1/(f_c C_u), X and VG held, sizing {options.sizing}")
        print("\n".join(charge_table(results, corners)))
        if ("base", corners[0].name) in results and ("nofloat", corners[0].name) in results:
            print("charge into X while PTO floats, against C_PTO x PTO's step (hand check in the README)")
            for corner in corners:
                base = results["base", corner.name]
                for level in range(2):
                    print("  " + hand_line(corner.name, base, level))
                without = results["nofloat", corner.name]
                print(f"  {corner.name:<5} (a) of the table {base['q_target_fc'] - without['q_target_fc']:+.2f} fC; "
                      f"C_u {base['c_u_pf']:.3f} pF, R_on of the C_u, drive and ZERO switches {base['ron_cu_ohm']:.0f}, "
                      f"{base['ron_drive_ohm']:.0f} and {base['ron_zero_ohm']:.0f} ohm, V_REF {base['vref_v']:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
