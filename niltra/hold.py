import math
import re
from dataclasses import dataclass

from niltra import spice, triode
from niltra.pretune import CYCLES_PER_FRAME, gate_charges
from niltra.sizing import KITS, check_number

LOCK_ERROR = 0.02
SWAP_STEPS = 6
SOURCE = 2.0
EDGE = 100e-12
STEP_TOLERANCE = 1.4
CAP_TOLERANCE = 0.02
FIGURES = ("i_leak", "c_h", "switch_vgt", "switch_cox", "switch_cov", "dummy_vgt", "dummy_cox", "dummy_cov")
STEPS = ("step_both", "step_switch", "step_alone")
MISMATCH = {"cornerMOShv.lib", "cornerCAP.lib"}


class HoldError(Exception):
    pass


def _positive(name, value):
    return check_number(name, value, HoldError)


@dataclass(frozen=True)
class Node:
    corner: spice.Corner
    held: float
    overdrive: float
    c_h: float
    leak: float
    switch_vgt: float
    switch_cox: float
    switch_cov: float
    dummy_vgt: float
    dummy_cox: float
    dummy_cov: float
    threshold: float = None

    @property
    def switch_charge(self):
        return self.charges[0]

    @property
    def dummy_charge(self):
        return self.charges[1]

    @property
    def charges(self):
        return gate_charges(self.switch_cox, self.switch_vgt, self.switch_cov, self.dummy_cox, self.dummy_vgt,
                            self.dummy_cov, self.corner.vdd)

    @property
    def charge(self):
        return self.switch_charge + self.dummy_charge


def droop(leak, hold_time, c_h):
    return leak * hold_time / _positive("C_H", c_h)


def errors(node, hold_time, c_h=None):
    # droop and feedthrough as fractions of R, for C_H at this corner
    c_h = node.c_h if c_h is None else c_h
    droop_error = abs(droop(node.leak, hold_time, c_h)) / node.overdrive
    feedthrough_error = abs(node.charge / c_h) / node.overdrive
    return droop_error, feedthrough_error


def limit(share, lock_error=LOCK_ERROR):
    share = _positive("share", share)
    if share > 1:
        raise HoldError(f"share: must be at most 1 ({share})")
    return share * lock_error


def smallest(node, hold_time, share, lock_error=LOCK_ERROR):
    # both terms fall as 1/C_H
    total = sum(errors(node, hold_time))
    return node.c_h * total / limit(share, lock_error)


def ok(node, hold_time, share, lock_error=LOCK_ERROR):
    return sum(errors(node, hold_time)) <= limit(share, lock_error) * (1 + 1e-9)


def worst(nodes, hold_time):
    if not nodes:
        raise HoldError("no corners")
    return max(nodes, key=lambda node: sum(errors(node, hold_time)))


def check_divide(divide, where="divide"):
    if isinstance(divide, bool) or not isinstance(divide, int):
        raise HoldError(f"{where}: not a whole number of cycles ({divide!r})")
    if divide % CYCLES_PER_FRAME or divide <= SWAP_STEPS:
        raise HoldError(f"{where}: must be a whole number of {CYCLES_PER_FRAME}-cycle frames, longer than the "
                        f"{SWAP_STEPS} swap cycles ({divide})")
    return divide


def point_divide(point):
    if point.clockgen is None:
        raise HoldError(f"{point.path}: clockgen: missing, so the swap period is not known")
    return check_divide(point.clockgen.divide, "clockgen.divide")


def hold_time(point, divide=None):
    # droop over one swap period, the time an element spends in the TIA
    cycles = point_divide(point) if divide is None else check_divide(divide)
    return cycles / (point.pretune.f_c * 1e6)


def parse_divides(texts):
    found = []
    for text in texts:
        for field in str(text).split(","):
            field = field.strip()
            if not re.fullmatch(r"[0-9]+", field):
                raise HoldError(f"--divide: {field!r} is not a whole number of cycles")
            divide = check_divide(int(field), "--divide")
            if divide not in found:
                found.append(divide)
    return found


def divides(point, extra=()):
    # the sizing point's own divide is always printed, first unless it is given
    own = point_divide(point)
    order = [check_divide(divide) for divide in extra]
    if own not in order:
        order.insert(0, own)
    return own, list(dict.fromkeys(order))


def failing(nodes, hold_for, share):
    return [node.corner.name for node in nodes if not ok(node, hold_for, share)]


def expected_cap(kit, cap, factor):
    # area term at the corner's factor, edge term not cornered (F)
    try:
        entry = KITS[kit]["cap"][cap.model]
    except KeyError:
        raise HoldError(f"{cap.model} is not a capacitor of kit {kit!r}") from None
    factor = _positive("cap factor", factor)
    return (entry["cspec"] * cap.side ** 2 * factor + entry["cperimeter"] * 4 * cap.side) * 1e-12


def read(corner, figures, held, overdrive, expected, threshold=None):
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise HoldError(f"{corner.name}: {', '.join(missing)} not read")
    for name in FIGURES[1:]:
        if not math.isfinite(figures[name]) or figures[name] <= 0:
            raise HoldError(f"{corner.name}: {name} = {figures[name]} is not plausible")
    if not math.isfinite(figures["i_leak"]) or abs(figures["i_leak"]) > 1e-6:
        raise HoldError(f"{corner.name}: leakage {figures['i_leak']} A is not plausible")
    expected = _positive("expected C_H", expected)
    if abs(figures["c_h"] / expected - 1) > CAP_TOLERANCE:
        raise HoldError(f"{corner.name}: C_H {figures['c_h'] * 1e12:.4f} pF is not within "
                        f"{CAP_TOLERANCE * 100:g} % of the plate's {expected * 1e12:.4f} pF")
    return Node(corner, held, _positive("overdrive", overdrive), figures["c_h"], figures["i_leak"],
                *(figures[name] for name in FIGURES[2:]), threshold)


def libraries(corner, mismatch=False):
    # the kit's mismatch sections are the corner sections with agauss on every device instance
    lines = corner.libraries().splitlines()
    if not mismatch:
        return "\n".join(lines)
    return "\n".join(f"{line}_mismatch" if line.split()[1] in MISMATCH else line for line in lines)


def deck(point, corner, held, source=SOURCE):
    return spice.render("hold_leak.sp.j2", corner=corner, d=point.sr_cell, held=f"{held:.4f}", source=source)


def nodes(point, corners, source=SOURCE):
    factors = triode.cap_factors()
    lock = []
    for table in triode.tables(point, corners):
        target = point.pretune.r_target / factors[table.corner.cap]
        fitted = triode.fit(table.vgs, table.resistance, target)
        lock.append((table.vref + fitted.vgs_for(target), fitted.r_f1 / target, fitted.v_t))
    jobs = [(deck(point, corner, held, source), f"hold_{corner.name}", list(FIGURES))
            for corner, (held, _, _) in zip(corners, lock)]
    cap = point.sr_cell["hold_cap"]
    return [read(corner, figures, held, overdrive, expected_cap(point.kit, cap, factors[corner.cap]), threshold)
            for corner, figures, (held, overdrive, threshold) in zip(corners, spice.run_many(jobs), lock)]


def step_deck(point, node, edge=EDGE, seed=None):
    return spice.render("hold_step.sp.j2", corner=node.corner, libraries=libraries(node.corner, seed is not None),
                        seed=seed, d=point.sr_cell, held=f"{node.held:.4f}", edge=f"{edge:.3g}")


def steps(figures):
    return {"both": figures["step_both"], "switch": figures["step_switch"], "dummy": figures["step_alone"]}


def step(point, node, edge=EDGE):
    return steps(spice.run(step_deck(point, node, edge), f"hold_step_{node.corner.name}", list(STEPS)))


def within(measured, predicted, tolerance=STEP_TOLERANCE):
    if predicted == 0 or measured / predicted <= 0:
        return False
    ratio = measured / predicted
    return 1 / tolerance <= ratio <= tolerance


def own_label(divide, own):
    return " (the sizing point's)" if divide == own else ""


def divide_table(point, found, divide, own, share=0.2):
    held_for = hold_time(point, divide)
    cap = point.sr_cell["hold_cap"]
    bound = limit(share)
    lines = [f"divide {divide}{own_label(divide, own)}: hold {held_for * 1e6:.2f} us",
             f"{'corner':<8} {'V_G':>6} {'V_ov':>6} {'C_H':>7} {'I_leak':>8} {'droop':>9} {'switch':>8} "
             f"{'dummy':>8} {'net':>8} {'dR/R':>7} {'margin':>7} {'no dummy':>8} {'C_H min':>8}  ok"]
    for node in found:
        total = sum(errors(node, held_for))
        margin = f"{bound / total:6.1f}x" if total > 0 else f"{'-':>7}"
        lines.append(f"{node.corner.name:<8} {node.held:6.3f} {node.overdrive:6.3f} {node.c_h * 1e12:6.3f}p "
                     f"{node.leak * 1e15:6.1f}fA {droop(node.leak, held_for, node.c_h) * 1e6:7.3f}uV "
                     f"{node.switch_charge / node.c_h * 1e3:6.3f}mV {node.dummy_charge / node.c_h * 1e3:6.3f}mV "
                     f"{node.charge / node.c_h * 1e6:6.1f}uV {total * 100:6.3f}% {margin} "
                     f"{abs(node.switch_charge / node.c_h) / node.overdrive * 100:7.2f}% "
                     f"{total / bound * cap.c:7.3f}p  {'yes' if ok(node, held_for, share) else 'NO'}")
    governing = worst(found, held_for)
    drawn = sum(errors(governing, held_for)) / bound * cap.c
    bare = max(abs(node.switch_charge / node.c_h) / node.overdrive for node in found) / bound * cap.c
    lines.append(f"smallest C_H {drawn:.3f} pF drawn, set by {governing.corner.name}, "
                 f"or {bare:.2f} pF if the dummy cancelled nothing")
    return lines, failing(found, held_for, share)


def verdict(divide, own, names):
    result = "passes at every corner" if not names else "fails at " + ", ".join(names)
    return f"divide {divide}{own_label(divide, own)} {result}"


def report(point, corners, share=0.2, source=SOURCE, extra=()):
    own, order = divides(point, extra)
    found = nodes(point, corners, source)
    cap = point.sr_cell["hold_cap"]
    lines = [f"hold node: {cap.model} {cap.side:g} x {cap.side:g} um ({cap.c:g} pF drawn), "
             f"f_c {point.pretune.f_c:g} MHz, switch source {source:g} V in hold, "
             f"share {share:g} of the +-{LOCK_ERROR * 100:g} % lock error, the sizing point uses divide {own}"]
    failures = {}
    for divide in order:
        table, names = divide_table(point, found, divide, own, share)
        lines += [""] + table
        if names:
            failures[divide] = names
    lines.append("")
    lines += [verdict(divide, own, failures.get(divide, [])) for divide in order]
    return "\n".join(lines), failures, found


def main_text(point, corners=None, **options):
    corners = corners or spice.corners()
    text, failures, _ = report(point, corners, **options)
    if failures:
        places = "; ".join(f"divide {divide}: {', '.join(names)}" for divide, names in failures.items())
        raise HoldError(f"hold node fails at {places}\n{text}")
    return text
