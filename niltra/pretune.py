import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from niltra import spice, triode
from niltra.sizing import check_number

LOCK_ERROR = 0.02
GAIN_LIMIT = 0.5
CYCLES_PER_STROBE = 2
V_TEST = 0.1
OFFSET = 0.005


class PretuneError(Exception):
    pass


def _number(name, value, positive=True):
    return check_number(name, value, PretuneError, positive)


def _tangent(name, degrees):
    angle = math.radians(_number(name, degrees, positive=False))
    if abs(math.cos(angle)) < 1e-12:
        raise PretuneError(f"{name}: tangent is infinite at {degrees} degrees")
    return math.tan(angle)


# SR paper, equations (1) to (4), angles in degrees

def phase_locked_rc(theta_d0, theta_r, alpha, omega_r):
    # equation (1): R_FET1 C_u at lock
    tangent = _tangent("90 - theta_d0 + theta_r", 90.0 - _number("theta_d0", theta_d0, False)
                       + _number("theta_r", theta_r, False))
    return tangent / (_number("alpha", alpha) * _number("omega_r", omega_r))


def equivalent_resistance(theta_r, c_r, omega_r):
    # equation (2)
    return _tangent("theta_r", theta_r) / (_number("c_r", c_r) * _number("omega_r", omega_r))


def highpass_corner(theta_r, c_r, c_f, omega_r):
    # equation (3), rad/s
    return _number("c_r", c_r) * _number("omega_r", omega_r) / (_number("c_f", c_f) * _tangent("theta_r", theta_r))


def integrator_unity_gain(theta_r, c_r, c_f, omega_r):
    # equation (4), rad/s
    return highpass_corner(theta_r, c_r, c_f, omega_r)


def lock_resistance(f_c, c_u):
    # switched-capacitor pretune, C_u R = 1/f_c
    return 1.0 / (_number("f_c", f_c) * _number("c_u", c_u))


EQUATIONS = {
    "1": (phase_locked_rc, ("theta_d0", "theta_r", "alpha", "omega_r")),
    "2": (equivalent_resistance, ("theta_r", "c_r", "omega_r")),
    "3": (highpass_corner, ("theta_r", "c_r", "c_f", "omega_r")),
    "4": (integrator_unity_gain, ("theta_r", "c_r", "c_f", "omega_r")),
    "lock": (lock_resistance, ("f_c", "c_u")),
}


def evaluate(case, name="case"):
    if not isinstance(case, dict):
        raise PretuneError(f"{name}: not a mapping")
    for key in ("equation", "inputs", "expected"):
        if key not in case:
            raise PretuneError(f"{name}: {key} missing")
    equation = str(case["equation"])
    if equation not in EQUATIONS:
        raise PretuneError(f"{name}: equation {equation!r} is not one of {', '.join(EQUATIONS)}")
    function, keys = EQUATIONS[equation]
    inputs = case["inputs"]
    if not isinstance(inputs, dict):
        raise PretuneError(f"{name}: inputs is not a mapping")
    missing = [key for key in keys if key not in inputs]
    if missing:
        raise PretuneError(f"{name}: input {', '.join(missing)} missing")
    try:
        value = function(**{key: inputs[key] for key in keys})
        expected = _number("expected", case["expected"], positive=False)
    except PretuneError as error:
        raise PretuneError(f"{name}: {error}") from None
    return value, expected


# chopped loop charge

def cycle_charge(resistance, f_c, c_u, v_test):
    # charge into the integrator in one f_c cycle with +v_test, C_u branch against the resistor
    return v_test * c_u - v_test / (resistance * f_c)


def two_cycle_charge(resistance, f_c, c_u, v_test, first=1, demodulated=True):
    resistance = _number("resistance", resistance)
    f_c, c_u, v_test = _number("f_c", f_c), _number("c_u", c_u), _number("v_test", v_test)
    if first not in (1, -1):
        raise PretuneError(f"first polarity must be +1 or -1 ({first!r})")
    total = 0.0
    for polarity in (first, -first):
        charge = cycle_charge(resistance, f_c, c_u, polarity * v_test)
        total += polarity * charge if demodulated else charge
    return total


# loop gain and stability

def gain_per_cycle(c_u, v_test, slope, resistance, c_int):
    # slope is |dR/dV_G| in ohm/V
    return (_number("c_u", c_u) * _number("v_test", v_test) * _number("slope", slope)
            / (_number("resistance", resistance) * _number("c_int", c_int)))


def gain_per_strobe(per_cycle, cycles=CYCLES_PER_STROBE):
    return cycles * per_cycle


def poles(gain):
    # x[k+1] = x[k] - g x[k-1], one strobe of track-and-hold delay
    return np.roots([1.0, -1.0, gain])


def pole_radius(gain):
    return float(np.max(np.abs(poles(gain))))


def overshoot(gain, steps=400):
    error = [1.0, 1.0]
    for _ in range(steps):
        error.append(error[-1] - gain * error[-2])
    return max(0.0, -min(error))


def gain_ok(gain, limit=GAIN_LIMIT):
    return _number("gain", gain) <= limit * (1 + 1e-9)


def smallest_c_int(c_u, v_test, slope, resistance, limit=GAIN_LIMIT, cycles=CYCLES_PER_STROBE, sizes=None):
    # continuous value, or the smallest listed size that meets the limit
    needed = cycles * gain_per_cycle(c_u, v_test, slope, resistance, 1.0) / _number("limit", limit)
    if sizes is None:
        return needed
    sizes = [_number("C_int size", size) for size in sizes]
    fitting = sorted(size for size in sizes if size >= needed * (1 - 1e-9))
    if not fitting:
        raise PretuneError(f"no listed C_int reaches {needed * 1e12:.2f} pF")
    return fitting[0]


# ripple on the held gate

def sawtooth(c_u, v_test, c_int):
    return _number("c_u", c_u) * _number("v_test", v_test) / _number("c_int", c_int)


def unbalanced(v_test, offset=OFFSET, even=0.0):
    # integrator offset sits across C_u and the resistor in every cycle, 2 C_u V_os at lock,
    # and does not reverse with v_test, so after demodulation it alternates
    v_test = _number("v_test", v_test)
    offset = abs(_number("offset", offset, positive=False))
    even = abs(_number("even", even, positive=False))
    return 2 * offset / v_test + even


def residual(gain, unbalanced_part, strobe="chop"):
    # error fraction of R left on the held gate by the alternating part
    if strobe == "chop":
        return 0.0
    if strobe == "cycle":
        gain = _number("gain", gain)
        return gain / (2 + gain) * abs(_number("unbalanced", unbalanced_part, positive=False))
    raise PretuneError(f"strobe {strobe!r} is not chop or cycle")


def ripple_ok(value, share=0.5, lock_error=LOCK_ERROR):
    share = _number("share", share)
    if share > 1:
        raise PretuneError(f"share: must be at most 1 ({share})")
    return abs(_number("ripple", value, positive=False)) <= share * lock_error * (1 + 1e-9)


# sizing point report

@dataclass(frozen=True)
class Row:
    corner: spice.Corner
    c_u: float
    resistance: float
    fit: triode.Fit

    @property
    def slope(self):
        return self.resistance ** 2 / self.fit.r_f1

    @property
    def overdrive(self):
        return self.fit.r_f1 / self.resistance


def rows(point, corners):
    factors = triode.cap_factors()
    found = []
    for table in triode.tables(point, corners):
        factor = factors[table.corner.cap]
        resistance = point.pretune.r_target / factor
        fitted = triode.fit(table.vgs, table.resistance, resistance)
        found.append(Row(table.corner, point.pretune.c_u * 1e-12 * factor, resistance, fitted))
    return found


def report(point, corners, v_test=V_TEST, share=0.5, offset=OFFSET, even=0.0, sizes=None, limit=GAIN_LIMIT,
           c_int=None):
    found = rows(point, corners)
    factors = triode.cap_factors()

    # C_int is cap_cmim as well, so it moves with C_u
    needed = {row.corner.name: smallest_c_int(row.c_u, v_test, row.slope, row.resistance, limit)
              / factors[row.corner.cap] for row in found}
    governing = max(found, key=lambda row: needed[row.corner.name])
    continuous = needed[governing.corner.name]
    if c_int is not None:
        drawn = _number("c_int", c_int)
    elif sizes is None:
        drawn = continuous
    else:
        drawn = smallest_c_int(governing.c_u, v_test, governing.slope, governing.resistance, limit,
                               sizes=[size * factors[governing.corner.cap] for size in sizes])
        drawn /= factors[governing.corner.cap]

    part = unbalanced(v_test, offset, even)
    lines = [f"pretune loop: f_c {point.pretune.f_c:g} MHz, C_u {point.pretune.c_u:g} pF, "
             f"V_t +-{v_test * 1e3:.0f} mV, offset {offset * 1e3:g} mV, even part {even * 100:g} %, "
             f"{CYCLES_PER_STROBE} cycles per strobe",
             f"{'corner':<8} {'C_u':>6} {'R':>6} {'V_ov':>6} {'dR/dV_G':>8} {'C_int min':>9} "
             f"{'g/strobe':>8} {'|z|':>5} {'overshoot':>9} {'sawtooth':>8} {'every cycle':>11} "
             f"{'per chop':>8}  ok"]
    failures = []
    for row in found:
        c_int = drawn * factors[row.corner.cap]
        gain = gain_per_strobe(gain_per_cycle(row.c_u, v_test, row.slope, row.resistance, c_int))
        every_cycle = residual(gain, part, "cycle")
        chop = residual(gain, part, "chop")
        ok = gain_ok(gain, limit) and ripple_ok(chop, share)
        if not ok:
            failures.append(row.corner.name)
        lines.append(f"{row.corner.name:<8} {row.c_u * 1e12:5.2f}p {row.resistance:6.0f} {row.overdrive:6.3f} "
                     f"{row.slope / 1e3:6.1f}k/V {needed[row.corner.name] * 1e12:8.2f}p {gain:8.3f} "
                     f"{pole_radius(gain):5.3f} {overshoot(gain) * 100:8.1f}% "
                     f"{sawtooth(row.c_u, v_test, c_int) * 1e3:6.0f}mV {every_cycle * 100:10.2f}% "
                     f"{chop * 100:7.2f}%  {'yes' if ok else 'NO'}")
    lines.append(f"C_int {drawn * 1e12:.2f} pF drawn ({continuous * 1e12:.2f} pF needed, set by "
                 f"{governing.corner.name}, for a gain of at most {limit:g} per strobe); ripple share {share:g} "
                 f"of the +-{LOCK_ERROR * 100:g} % lock error")
    return "\n".join(lines), failures, drawn


def main_text(point, corners=None, **options):
    corners = corners or spice.corners()
    text, failures, _ = report(point, corners, **options)
    if failures:
        raise PretuneError("pretune loop fails at " + ", ".join(failures) + "\n" + text)
    return text


# lock error of the drawn loop, from the sizing point

CYCLES_PER_FRAME = 4
TEST_CYCLES = 2
LOCK_TERMS = (
    ("chord", "chord"),
    ("switches", "switches"),
    ("rails", "rails"),
    ("summing", "summing"),
    ("top_plate", "top plate"),
    ("amplifier", "amplifier"),
    ("injection", "injection"),
    ("timing", "timing"),
)
PARTS = ("vref", "v_high", "v_low", "r_drive", "r_rail_switch", "r_gate", "vgt_low", "vgt_sum", "cu_cox", "cu_cov",
         "c_top", "c_mos_high", "c_mos_low", "c_mos_sum", "c_unit", "c_int", "c_hold")
CHORD = ("v_t", "r_zero", "r_chord")
AMPLIFIER = ("o", "offset", "gain", "unity")
CLOCK = ("test_ns", "charge_ns", "dump_ns")
REFERENCE_CURRENT = 50e-6


def chord_term(r_zero, r_chord):
    return _number("r_zero", r_zero) / _number("r_chord", r_chord) - 1


def switch_term(r_drive, r_rail_switch, resistance, c_u, f_c, v_t):
    v_t = _number("v_t", v_t)
    element = v_t / _number("resistance", resistance)
    low = _number("c_u", c_u) * v_t * _number("f_c", f_c) * TEST_CYCLES / CYCLES_PER_FRAME
    return (_number("r_rail_switch", r_rail_switch) * low - _number("r_drive", r_drive) * element) / v_t


def high_rail(v_t, r_rail, c_high, resistance, f_c):
    # HI - V_REF averaged over the test cycles, element loading HI for half the frame
    v_t, r_rail, c_high = _number("v_t", v_t), _number("r_rail", r_rail), _number("c_high", c_high)
    resistance = _number("resistance", resistance)
    window = TEST_CYCLES / _number("f_c", f_c)
    parallel = r_rail * resistance / (r_rail + resistance)
    loaded = v_t * resistance / (resistance + r_rail)
    tau_test, tau_idle = c_high * parallel, c_high * r_rail
    test, idle = math.exp(-window / tau_test), math.exp(-window / tau_idle)
    start = (v_t + (loaded * (1 - test) - v_t) * idle) / (1 - test * idle)
    return loaded + (start - loaded) * tau_test / window * (1 - test)


def low_rail(v_t, r_rail, c_low, r_rail_switch, c_u, f_c):
    # LO above V_REF - V_t at the end of each PH1, averaged over the test cycles
    v_t, c_low, c_u = _number("v_t", v_t), _number("c_low", c_low), _number("c_u", c_u)
    source = _number("r_rail", r_rail) + _number("r_rail_switch", r_rail_switch)
    period = 1 / _number("f_c", f_c)
    share = c_low / (c_low + c_u)

    # m = scale * m_start + offset, carried through one frame
    scale, offset, ends = 1.0, 0.0, []
    for _ in range(TEST_CYCLES):
        scale, offset = scale * share, offset * share + c_u * v_t / (c_low + c_u)
        decay = math.exp(-period / 2 / (source * (c_low + c_u)))
        scale, offset = scale * decay, offset * decay
        ends.append((scale, offset))
        decay = math.exp(-period / 2 / (source * c_low))
        scale, offset = scale * decay, offset * decay
    decay = math.exp(-(CYCLES_PER_FRAME - TEST_CYCLES) * period / (source * c_low))
    scale, offset = scale * decay, offset * decay
    start = offset / (1 - scale)
    return sum(end_scale * start + end_offset for end_scale, end_offset in ends) / len(ends)


def rail_term(v_t, r_rail, c_high, c_low, r_rail_switch, resistance, c_u, f_c):
    # the rail switch's mean drop belongs to the switch term
    high = high_rail(v_t, r_rail, c_high, resistance, f_c)
    low = low_rail(v_t, r_rail, c_low, r_rail_switch, c_u, f_c)
    switch_drop = r_rail_switch * c_u * v_t * f_c * TEST_CYCLES / CYCLES_PER_FRAME
    return (high - v_t + low - switch_drop) / v_t


def _summing_integral(resistance, c_u, c_sum, c_int, unity, f_c, v_t):
    # integral of X - V_REF over one periodic frame; zero where O is periodic
    period = 1 / f_c
    node = c_sum + c_int
    segments = []
    for _ in range(TEST_CYCLES):
        segments += [(period / 2, node, v_t, False), (period / 2, node + c_u, v_t, True)]
    segments.append(((CYCLES_PER_FRAME - TEST_CYCLES) * period, node, 0.0, False))
    scale, offset, area_scale, area_offset = 1.0, 0.0, 0.0, 0.0
    for length, capacitance, drive, dump in segments:
        if dump:
            # C_u arrives from the low rail, O has not moved yet
            share = node / (node + c_u)
            scale, offset = scale * share, offset * share - c_u * v_t / (node + c_u)
        rate = (1 / resistance + c_int * unity) / capacitance
        final = drive / resistance / (1 / resistance + c_int * unity)
        decay = math.exp(-rate * length)
        spread = (1 - decay) / rate
        area_scale += scale * spread
        area_offset += final * length + (offset - final) * spread
        scale, offset = scale * decay, final + (offset - final) * decay
    start = offset / (1 - scale)
    return area_scale * start + area_offset


def summing_term(resistance, c_u, c_sum, c_int, unity, f_c, v_t):
    values = [_number(name, value) for name, value in
              (("resistance", resistance), ("c_u", c_u), ("c_sum", c_sum), ("c_int", c_int), ("f_c", f_c), ("v_t", v_t))]
    resistance, c_u, c_sum, c_int, f_c, v_t = values
    unity = _number("unity", unity, positive=False)
    if unity < 0:
        raise PretuneError(f"unity: must not be negative ({unity})")

    def integral(trial):
        return _summing_integral(trial, c_u, c_sum, c_int, unity, f_c, v_t)

    low, high = 0.7 * resistance, 1.3 * resistance
    if integral(low) * integral(high) > 0:
        raise PretuneError("summing node: no lock between 0.7 and 1.3 times the target")
    return brentq(integral, low, high, xtol=1e-9 * resistance) / resistance - 1


def top_plate_term(c_top, c_u):
    return -_number("c_top", c_top) / _number("c_u", c_u)


def amplifier_term(offset, v_t):
    return -2 * _number("offset", offset, positive=False) / _number("v_t", v_t)


def injection_term(c_ox, c_ov, vgt_low, vgt_sum, c_u, v_t):
    # channel split half and half, overlap charge of the gate swing after the switch has opened
    charge = (_number("c_ox", c_ox) / 2 - _number("c_ov", c_ov)) * (_number("vgt_low", vgt_low)
                                                                    - _number("vgt_sum", vgt_sum))
    return -charge / (_number("c_u", c_u) * _number("v_t", v_t))


def timing_term(test_ns, charge_ns, dump_ns, c_u, c_low, c_sum, c_int, f_c):
    # the element conducts while TEST is high; LO and X are sampled where C_u lets go of them, and their
    # sawtooth crosses its mean only half a cycle after C_u arrives
    period = 1e9 / _number("f_c", f_c)
    test, charge, dump = (_number(name, value) for name, value in
                          (("test_ns", test_ns), ("charge_ns", charge_ns), ("dump_ns", dump_ns)))
    c_u = _number("c_u", c_u)
    low = c_u / (_number("c_low", c_low) + c_u)
    summing = c_u / (_number("c_sum", c_sum) + _number("c_int", c_int) + c_u)
    return (test / (TEST_CYCLES * period) - 1) + low * (0.5 - charge / period) + summing * (0.5 - dump / period)


def gate_transfer(r_gate, c_hold, f_c):
    # one Z2 cycle, both hold capacitors through one switch resistance
    return 1 - math.exp(-1 / (_number("f_c", f_c) * _number("r_gate", r_gate) * 2 * _number("c_hold", c_hold)))


def strobe_gain(c_u, v_t, transfer, c_int, overdrive):
    return (2 * _number("c_u", c_u) * _number("v_t", v_t) * _number("transfer", transfer)
            / (_number("c_int", c_int) * _number("overdrive", overdrive)))


@dataclass(frozen=True)
class Lock:
    corner: spice.Corner
    terms: dict
    c_u: float = None
    v_t: float = None
    overdrive: float = None
    transfer: float = None
    gain: float = None
    reason: str = ""
    levels: tuple = None

    @property
    def missing(self):
        return [name for name, _ in LOCK_TERMS if self.terms.get(name) is None]

    @property
    def total(self):
        if self.missing:
            return None
        return sum(self.terms[name] for name, _ in LOCK_TERMS)


def lock_terms(parts, chord, amplifier, c_u, f_c, rail_current, counts, clock=None):
    # readings of the three decks at one corner
    resistance = 1 / (c_u * f_c)
    v_t = parts["v_high"]
    c_high, c_low = counts["high_caps"] * parts["c_mos_high"], counts["low_caps"] * parts["c_mos_low"]
    return {
        "chord": chord_term(chord["r_zero"], chord["r_chord"]),
        "switches": switch_term(parts["r_drive"], parts["r_rail_switch"], resistance, c_u, f_c, v_t),
        "rails": rail_term(v_t, v_t / rail_current, c_high, c_low, parts["r_rail_switch"], resistance, c_u, f_c),
        "summing": summing_term(resistance, c_u, counts["sum_caps"] * parts["c_mos_sum"], parts["c_int"],
                                amplifier["unity"], f_c, v_t),
        "top_plate": top_plate_term(parts["c_top"], c_u),
        "amplifier": amplifier_term(amplifier["offset"], v_t),
        "injection": injection_term(parts["cu_cox"], parts["cu_cov"], parts["vgt_low"], parts["vgt_sum"], c_u, v_t),
        "timing": None if clock is None else
        timing_term(clock["test_ns"], clock["charge_ns"], clock["dump_ns"], c_u, c_low,
                    counts["sum_caps"] * parts["c_mos_sum"], parts["c_int"], f_c),
    }


def rail_levels(parts, c_u, f_c, rail_current, counts):
    # HI - V_REF over the test cycles, V_REF - LO at the end of PH1 and the drive drop, for the bench's probes
    resistance = 1 / (c_u * f_c)
    v_t = parts["v_high"]
    high = high_rail(v_t, v_t / rail_current, counts["high_caps"] * parts["c_mos_high"], resistance, f_c)
    low = low_rail(v_t, v_t / rail_current, counts["low_caps"] * parts["c_mos_low"], parts["r_rail_switch"], c_u, f_c)
    return high, v_t - low, parts["r_drive"] * v_t / resistance


def _check_readings(corner, name, figures):
    for key, value in figures.items():
        if not math.isfinite(value):
            raise PretuneError(f"{corner.name}: {name} deck gave {key} = {value}")
    positive = [key for key, value in figures.items() if key != "offset" and value <= 0]
    if positive:
        raise PretuneError(f"{corner.name}: {name} deck gave {', '.join(positive)} at or under zero")


def lock_decks(point, corner, vgs, gate):
    cell = point.pretune
    replica = REFERENCE_CURRENT * cell.ratio("bias_pdiode", "replica_source")
    rail = REFERENCE_CURRENT * cell.ratio("bias_pdiode", "rail_source")
    parts = spice.render("pretune_parts.sp.j2", corner=corner, p=cell, i_replica=f"{replica:.6g}",
                         i_rail=f"{rail:.6g}", gate=f"{gate:.5f}", gate_switch=point.sr_cell["gate_switch"],
                         unit=point.cap_array.unit, hold_cap=point.sr_cell["hold_cap"])
    chord = spice.render("pretune_chord.sp.j2", corner=corner, d=point.sr_cell, vgs=f"{vgs:.5f}",
                         i_replica=f"{replica:.6g}", replica_nx=cell.replica_nx, i_rail=f"{rail:.6g}",
                         rail_res=cell["rail_res"])
    amplifier = spice.render("pretune_amplifier.sp.j2", corner=corner, p=cell, level=round(gate, 5),
                             vref=round(gate - vgs, 4))
    jobs = [(parts, f"pretune_parts_{corner.name}", list(PARTS)),
            (chord, f"pretune_chord_{corner.name}", list(CHORD)),
            (amplifier, f"pretune_amplifier_{corner.name}", list(AMPLIFIER))]
    if point.clockgen is not None:
        from niltra import netlist
        period = 1 / (point.pretune.f_c * 1e6)
        clock = spice.render("pretune_clock.sp.j2", corner=corner, clockgen=netlist.render(point, "clockgen"),
                             period=f"{period:.6g}", period_value=period, bits=point.clockgen.bits)
        jobs.append((clock, f"pretune_clock_{corner.name}", list(CLOCK)))
    return jobs


def predict_lock(point, corners=None):
    corners = corners or spice.corners()
    cell = point.pretune
    if cell.devices is None:
        reason = "the pretune cell is not sized in this point"
        return [Lock(corner, {name: None for name, _ in LOCK_TERMS}, reason=reason) for corner in corners]
    if point.cap_array is None:
        raise PretuneError(f"{point.path}: no cap_array section, so C_u has no drawn unit")

    # the rails are taken as symmetric, so the sink must mirror the same current as the source
    rail = REFERENCE_CURRENT * cell.ratio("bias_pdiode", "rail_source")
    sink = REFERENCE_CURRENT * cell.ratio("bias_diode", "rail_sink")
    if abs(sink / rail - 1) > 1e-9:
        raise PretuneError(f"rail source {rail * 1e6:g} uA and rail sink {sink * 1e6:g} uA differ")

    # lock V_GS of the element fit, as niltra.triode gives it
    factors = triode.cap_factors()
    locks = []
    for table in triode.tables(point, corners):
        target = cell.r_target / factors[table.corner.cap]
        fitted = triode.fit(table.vgs, table.resistance, target)
        vgs = fitted.vgs_for(target)
        locks.append((vgs, table.vref + vgs, fitted.r_f1 / target))

    jobs, counts = [], []
    for corner, (vgs, gate, _) in zip(corners, locks):
        decks = lock_decks(point, corner, vgs, gate)
        jobs += decks
        counts.append(len(decks))
    results = spice.run_many(jobs)

    f_c = cell.f_c * 1e6
    found = []
    start = 0
    for corner, (vgs, gate, overdrive), count in zip(corners, locks, counts):
        readings = results[start:start + count]
        start += count
        parts, chord, amplifier = readings[:3]
        clock = readings[3] if count > 3 else None
        for name, figures in (("parts", parts), ("chord", chord), ("amplifier", amplifier), ("clock", clock)):
            if figures is not None:
                _check_readings(corner, name, figures)
        if abs(amplifier["o"] - gate) > 1e-3:
            raise PretuneError(f"{corner.name}: the amplifier deck settled with O at {amplifier['o']:.4f} V, "
                               f"not at the lock gate voltage {gate:.4f} V")
        c_u = point.cap_array.c_u_units * parts["c_unit"]
        terms = lock_terms(parts, chord, amplifier, c_u, f_c, rail, cell.counts, clock)
        transfer = gate_transfer(parts["r_gate"], parts["c_hold"], f_c)
        gain = strobe_gain(c_u, parts["v_high"], transfer, parts["c_int"], overdrive)
        levels = rail_levels(parts, c_u, f_c, rail, cell.counts)
        found.append(Lock(corner, terms, c_u, parts["v_high"], overdrive, transfer, gain, levels=levels))
    return found


def _percent(value, width=9):
    return f"{'missing':>{width}}" if value is None else f"{value * 100:+{width}.2f}"


def lock_text(point, locks):
    lines = [f"pretune lock error, R_0 of the held cell against 1/(f_c C_u) with C_u of the drawn array, "
             f"{point.path}",
             f"{'corner':<8} {'C_u':>7} {'V_t':>6} " + " ".join(f"{label:>9}" for _, label in LOCK_TERMS)
             + f" {'total':>9}  {'eta':>5} {'g':>5} {'|z|':>5}"]
    for lock in locks:
        c_u = f"{lock.c_u * 1e12:6.3f}p" if lock.c_u else f"{'':>7}"
        v_t = f"{lock.v_t * 1e3:4.1f}mV" if lock.v_t else f"{'':>6}"
        loop = (f"{lock.transfer:5.2f} {lock.gain:5.2f} {pole_radius(lock.gain):5.2f}" if lock.gain is not None
                else f"{'':>5} {'':>5} {'':>5}")
        lines.append(f"{lock.corner.name:<8} {c_u} {v_t} "
                     + " ".join(_percent(lock.terms.get(name)) for name, _ in LOCK_TERMS)
                     + f" {_percent(lock.total)}  {loop}")
        if lock.reason:
            lines.append(f"{'':<8} {lock.reason}")
    for lock in locks:
        if lock.levels:
            high, low, drop = lock.levels
            lines.append(f"{lock.corner.name:<8} HI - V_REF over the test cycles {high * 1e3:.2f} mV, V_REF - LO at the "
                         f"end of PH1 {low * 1e3:.2f} mV, drive switch drop {drop * 1e3:.2f} mV")
    unstable = [lock.corner.name for lock in locks if lock.gain is not None and pole_radius(lock.gain) >= 1]
    if unstable:
        lines.append(f"g per strobe puts a pole on or outside the unit circle at {', '.join(unstable)} "
                     f"(one strobe of delay, limit 1, check limit {GAIN_LIMIT:g})")
    lines.append("terms in % of R; eta is the gate transfer in one Z2 cycle and g the loop gain per strobe, "
                 "which set the settling and add no static error")
    return "\n".join(lines)
