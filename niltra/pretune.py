import math
import re
from dataclasses import dataclass
from pathlib import Path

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
    ("injection", "injection"),
    ("offset", "offset"),
    ("float", "float"),
    ("gap", "gap"),
    ("gate", "gate"),
    ("timing", "timing"),
)
PARTS = ("vref", "v_high", "v_low", "r_drive", "r_rail_switch", "r_gate", "vgt_low", "vgt_sum", "cu_cox", "cu_cov",
         "c_top", "c_mos_high", "c_mos_low", "c_mos_sum", "c_unit", "c_int", "c_hold")
CHORD = ("v_t", "r_zero", "r_chord")
AMPLIFIER = ("o", "offset", "gain", "unity")
SERVO = ("o", "null_offset", "null_slope", "az_level", "servo_gain", "amp_pair_gm", "amp_pair_id", "amp_load_gm",
         "null_pair_gm", "null_pair_id", "servo_pair_gm", "servo_pair_id", "servo_load_gm", "servo_gate_c",
         "close_vgt", "close_cox", "close_cov", "link_vgt", "link_cox", "link_cov", "store_vgt", "store_cox",
         "store_cov", "c_servo")
# the switch that fixes the stored offset at AZ's end: a half-size dummy on NA, or the bottom-plate switch of the
# hold capacitor
STORES = {"servo_dummy": "dummy", "servo_bottom": "bottom"}
DRIVE = ("r_zero_switch", "r_pretune_switch", "gate_vgt", "gate_cox", "gate_cov", "dummy_vgt", "dummy_cox",
         "dummy_cov", "element_cox", "float_before", "float_first", "float_second", "gap_before", "gap_first",
         "gap_second")
CLOCK = ("test_ns", "charge_ns", "dump_ns", "gap_ns", "float_ns", "dump1_start_ns", "dump1_end_ns",
         "dump2_start_ns", "dump2_end_ns", "az_ns", "open_ns", "dummy_ns", "close_ns", "release_ns")
# readings that may take either sign; every other one must be positive
SIGNED = {"offset", "null_offset", "null_slope", "az_level", "float_before", "float_first", "float_second",
          "gap_before", "gap_first", "gap_second", "open_ns", "dummy_ns"}
REFERENCE_CURRENT = 50e-6
# clock edge of the drive deck, and its two readings after the edge's crossing
EDGE = 100e-12
READINGS_AFTER = (0.3e-9, 0.6e-9)
# expected extreme of 40 normal samples, in sigma
SAMPLE_EXTREME = 2.2
MISMATCH_LIBRARY = "sg13g2_moshv_mismatch.lib"
MISMATCH_MODELS = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}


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


def nominal_dumps(f_c):
    # CU2 from mid-cycle to the end of each test cycle, from TEST's rise
    period = 1 / f_c
    return [(cycle * period + period / 2, (cycle + 1) * period) for cycle in range(TEST_CYCLES)]


def _frame_integral(resistance, c_u, c_sum, c_int, unity, f_c, v_t, test_end, dumps):
    # integral of X - V_REF over one periodic frame from TEST's rise; zero where O is periodic
    frame = CYCLES_PER_FRAME / f_c
    node = c_sum + c_int
    edges = sorted({0.0, test_end, frame, *(time for dump in dumps for time in dump)})
    segments = []
    for start, end in zip(edges, edges[1:]):
        inside = any(first <= start < last for first, last in dumps)
        arrives = any(start == first for first, _ in dumps)
        segments.append((end - start, node + c_u if inside else node, v_t if start < test_end else 0.0, arrives))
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


def _summing_integral(resistance, c_u, c_sum, c_int, unity, f_c, v_t):
    return _frame_integral(resistance, c_u, c_sum, c_int, unity, f_c, v_t, TEST_CYCLES / f_c, nominal_dumps(f_c))


def _check_dumps(dumps, f_c):
    frame = CYCLES_PER_FRAME / f_c
    times = [_number("dump time", time) for dump in dumps for time in dump]
    if len(dumps) != TEST_CYCLES or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PretuneError(f"CU2 windows {dumps}: not {TEST_CYCLES} ordered windows after TEST rises")
    if times[-1] > frame:
        raise PretuneError(f"CU2 windows {dumps}: end after the frame of {frame * 1e9:g} ns")
    return [tuple(times[index:index + 2]) for index in range(0, len(times), 2)]


def _frame_lock(resistance, c_u, c_sum, c_int, unity, f_c, v_t, dumps):
    values = [_number(name, value) for name, value in
              (("resistance", resistance), ("c_u", c_u), ("c_sum", c_sum), ("c_int", c_int), ("f_c", f_c), ("v_t", v_t))]
    resistance, c_u, c_sum, c_int, f_c, v_t = values
    unity = _number("unity", unity, positive=False)
    if unity < 0:
        raise PretuneError(f"unity: must not be negative ({unity})")
    dumps = _check_dumps(dumps, f_c)

    def integral(trial):
        return _frame_integral(trial, c_u, c_sum, c_int, unity, f_c, v_t, TEST_CYCLES / f_c, dumps)

    low, high = 0.7 * resistance, 1.3 * resistance
    if integral(low) * integral(high) > 0:
        raise PretuneError("summing node: no lock between 0.7 and 1.3 times the target")
    return brentq(integral, low, high, xtol=1e-9 * resistance)


def summing_term(resistance, c_u, c_sum, c_int, unity, f_c, v_t):
    locked = _frame_lock(resistance, c_u, c_sum, c_int, unity, f_c, v_t, nominal_dumps(_number("f_c", f_c)))
    return locked / resistance - 1


def dump_position_term(resistance, c_u, c_sum, c_int, unity, f_c, v_t, dumps):
    # the CU2 windows where clockgen puts them against the same lengths from mid-cycle, TEST at two cycles;
    # X still rises with the element current at the end of CU2, so the lock follows where the window ends
    period = 1 / _number("f_c", f_c)
    dumps = _check_dumps(dumps, f_c)
    reference = [(cycle * period + period / 2, cycle * period + period / 2 + last - first)
                 for cycle, (first, last) in enumerate(dumps)]
    return (_frame_lock(resistance, c_u, c_sum, c_int, unity, f_c, v_t, dumps)
            / _frame_lock(resistance, c_u, c_sum, c_int, unity, f_c, v_t, reference) - 1)


def top_plate_term(c_top, c_u):
    return -_number("c_top", c_top) / _number("c_u", c_u)


def injection_term(c_ox, c_ov, vgt_low, vgt_sum, c_u, v_t):
    # channel split half and half, overlap charge of the gate swing after the switch has opened
    charge = (_number("c_ox", c_ox) / 2 - _number("c_ov", c_ov)) * (_number("vgt_low", vgt_low)
                                                                    - _number("vgt_sum", vgt_sum))
    return -charge / (_number("c_u", c_u) * _number("v_t", v_t))


def offset_term(offset, v_t, test=TEST_CYCLES, frame=CYCLES_PER_FRAME):
    # X = V_REF + e: the element passes HI - X in the test cycles and V_REF - X for the rest of the frame,
    # and C_u takes X - LO in each dump, so R = (T/C_u)(test V_t - frame e)/(test (V_t + e))
    offset, v_t = _number("offset", offset, positive=False), _number("v_t", v_t)
    test, frame = _number("test", test), _number("frame", frame)
    if frame < test:
        raise PretuneError(f"a frame of {frame:g} cycles cannot hold {test:g} test cycles")
    if offset <= -v_t:
        raise PretuneError(f"offset {offset * 1e3:g} mV reaches the test voltage")
    return (test * v_t - frame * offset) / (test * (v_t + offset)) - 1


def offset_slope(v_t, test=TEST_CYCLES, frame=CYCLES_PER_FRAME):
    # d(lock)/de at e = 0
    return -(_number("frame", frame) + _number("test", test)) / (_number("test", test) * _number("v_t", v_t))


def charge_term(charge, c_u, v_t):
    # a charge into X every frame, regardless of R, against the 2 C_u V_t that C_u takes
    share = _number("charge", charge, positive=False) / (TEST_CYCLES * _number("c_u", c_u) * _number("v_t", v_t))
    if share >= 1:
        raise PretuneError(f"a fixed charge of {charge * 1e15:g} fC is the whole of C_u's charge")
    return 1 / (1 - share) - 1


# offset servo

def servo_level_residual(null_offset, null_slope, az_level, gain):
    # returns (stored, level): the OTA at finite gain holds NA at V_REF + az_level in AZ and drives CM to
    # V_REF + (e - null_offset)/null_slope outside it, so e = (V_CM - V_NA)/gain
    null_offset, az_level = _number("null_offset", null_offset, False), _number("az_level", az_level, False)
    null_slope, gain = _number("null_slope", null_slope, False), _number("gain", gain)
    if null_slope == 0:
        raise PretuneError("null_slope: the nulling pair does not move X")
    effective = gain - 1 / null_slope
    if effective <= 0:
        raise PretuneError(f"the servo has no gain left ({gain:g} against {1 / null_slope:g})")
    return -az_level / effective, -null_offset / null_slope / effective


def servo_store(cell):
    # the store role of the point's servo, or None where the model knows neither or finds both
    found = [role for role in STORES if role in cell.devices]
    return found[0] if len(found) == 1 else None


def servo_charges(store, close, link, switch, vdd):
    # (channel charge, overlap capacitance) of each nMOS switch when on; returns the charge onto NA as AZ rises,
    # the step of the stored level as AZ falls (times the capacitance that holds it) and the charge onto CM over
    # a frame. AZ's own switch acts before those on AZ_N at both edges, a closing switch draws its channel from
    # the node it joins and an opening one gives half to each side.
    if store not in STORES.values():
        raise PretuneError(f"unknown servo store {store!r}")
    (close, close_cov), (link, link_cov), (switch, switch_cov) = close, link, switch
    for name, value in (("close", close), ("close_cov", close_cov), ("link", link), ("link_cov", link_cov),
                        ("switch", switch), ("switch_cov", switch_cov), ("vdd", vdd)):
        _number(name, value)
    if store == "dummy":
        # the link still joins OA to CM when the hold switch closes
        start = close + close_cov * vdd - link / 2 - link_cov * vdd - switch - 2 * switch_cov * vdd
        end = switch + 2 * switch_cov * vdd - close / 2 - close_cov * vdd
        servo = link / 2 + link_cov * vdd - close / 2
    else:
        # the hold switch closes on AZ_D, after the link has left OA, and CB floats before anything opens at
        # AZ's end. The bottom switch opens into V_REF, whose impedance is far below that of CB through the hold
        # capacitor to the follower, so its charge is taken as going to V_REF and nothing at AZ's end moves what
        # is stored
        start = close + 2 * close_cov * vdd - link / 2 - link_cov * vdd
        end = 0.0
        servo = link / 2 + link_cov * vdd - close / 2 - close_cov * vdd
    return start, end, servo


def settled(c_hold, gm, window):
    # part of the way to its AZ level that NA is left from, after one window of the follower
    return math.exp(-_number("window", window) * _number("gm", gm) / _number("c_hold", c_hold))


def hold_residual(start, end, c_hold, c_store, gm, window):
    # NA does not settle in one AZ window, so what AZ's start puts on it and what AZ's end adds to the stored
    # level are both held in part from one frame to the next
    left = settled(c_hold, gm, window)
    start, end = _number("start", start, False), _number("end", end, False)
    return (start * left / _number("c_hold", c_hold) + end / _number("c_store", c_store)) / (1 - left)


def replenish_residual(charge, gm, window, frame):
    # the OTA puts back on CM, outside AZ, the charge that the switches take from it every frame
    outside = _number("frame", frame) - _number("window", window)
    if outside <= 0:
        raise PretuneError(f"an AZ window of {window * 1e9:g} ns leaves nothing of the frame")
    return -_number("charge", charge, False) / (_number("gm", gm) * outside)


def kit_mismatch():
    # Pelgrom coefficients of the kit, V um for the threshold and um for the current factor
    root, _ = spice.kit_files()
    path = Path(root) / spice.KIT / "libs.tech" / "ngspice" / "models" / MISMATCH_LIBRARY
    try:
        text = path.read_text()
    except OSError as error:
        raise PretuneError(f"{path}: {error.strerror}") from None
    found = {}
    for model, prefix in MISMATCH_MODELS.items():
        values = []
        for parameter in ("delvto", "factuo"):
            match = re.search(rf"^\.param\s+{prefix}_{parameter}_mm\s*=\s*(\S+)", text, re.M)
            if not match or not spice.NUMBER.match(match.group(1)):
                raise PretuneError(f"{path}: no {prefix}_{parameter}_mm")
            values.append(float(match.group(1)))
        found[model] = tuple(values)
    return found


def pelgrom(coefficients, device):
    # one device's threshold and current-factor sigma
    if device.model not in coefficients:
        raise PretuneError(f"{device.role}: no mismatch coefficient for {device.model}")
    threshold, factor = coefficients[device.model]
    area = math.sqrt(device.w * device.l)
    return threshold / area, factor / area


def pair_sigma(coefficients, pair, gm_pair, id_pair, load=None, gm_load=None):
    # input-referred offset sigma of a differential pair and its mirror load
    threshold, factor = pelgrom(coefficients, pair)
    overdrive = _number("id_pair", id_pair) / _number("gm_pair", gm_pair)
    variance = 2 * (threshold ** 2 + (overdrive * factor) ** 2)
    if load is not None:
        threshold, factor = pelgrom(coefficients, load)
        variance += 2 * ((_number("gm_load", gm_load) / gm_pair * threshold) ** 2 + (overdrive * factor) ** 2)
    return math.sqrt(variance)


def servo_sigma(main, null, ota, null_slope, gain, hold=0.0):
    # the amplifier's own offset moves CM by main/slope, the nulling pair's and the OTA's by their own, and the
    # OTA's gain divides each; the hold charge's spread adds on NA
    null_slope = _number("null_slope", null_slope, False)
    if null_slope == 0:
        raise PretuneError("null_slope: the nulling pair does not move X")
    parts = [_number(name, value, False) for name, value in (("main", main), ("null", null), ("ota", ota))]
    return math.hypot(math.hypot(parts[0] / null_slope, parts[1], parts[2]) / _number("gain", gain),
                      _number("hold", hold, False))


def hold_sigma(coefficients, devices, capacitances, residual):
    # threshold mismatch of each switch moves its channel charge by C_ox sigma; residual takes the three channel
    # charges and is linear in each
    base = residual(*[0.0] * len(devices))
    sigma = 0.0
    for index, (device, capacitance) in enumerate(zip(devices, capacitances)):
        step = [0.0] * len(devices)
        step[index] = 1e-15
        weight = (residual(*step) - base) / 1e-15
        sigma = math.hypot(sigma, capacitance * pelgrom(coefficients, device)[0] * weight)
    return sigma


# fixed charges of the drive node

def decay_time(first, second, spacing):
    # PTO's return toward X, from two readings spacing apart after an edge
    for name, value in (("first", first), ("second", second)):
        _number(name, value, False)
    if first * second <= 0 or abs(second) >= abs(first):
        raise PretuneError(f"PTO at {first * 1e3:.2f} and then {second * 1e3:.2f} mV is not a decay")
    return _number("spacing", spacing) / math.log(first / second)


def floating_charge(start, tau, window, resistance, other):
    # charge into X while PTO floats for the window from start volts above X through the element, less what
    # the element would pass anyway once the next switch (other) closes on the charge left
    start = _number("start", start, False)
    tau, window = _number("tau", tau), _number("window", window, False)
    resistance, other = _number("resistance", resistance), _number("other", other)
    return start * tau / (resistance + other) * (1 - math.exp(-max(window, 0.0) / tau))


def drive_share(at, gap, test, float_, tau, to_zero, to_drive):
    # share of a charge put on D at time at (from TEST's rise, one frame) that reaches X: ZERO on until gap before
    # TEST, PTO floating until TEST rises and for float_ after it falls, TEST on in between
    at, gap, test, float_ = (_number(name, value, False) for name, value in
                             (("at", at), ("gap", gap), ("test", test), ("float", float_)))
    tau = _number("tau", tau)
    if at < -gap:
        return to_zero
    if at < 0:
        held = math.exp(at / tau)
        return 1 - held + held * to_drive
    if at < test:
        return to_drive
    if at < test + float_:
        held = math.exp((at - test - float_) / tau)
        return 1 - held + held * to_zero
    return to_zero


def gate_charges(gate_cox, gate_vgt, gate_cov, dummy_cox, dummy_vgt, dummy_cov, vdd):
    # pMOS onto the held gate: the switch opening gives half its channel and its overlap as the gate rises by VDD,
    # then the dummy closing takes its whole channel and both overlaps
    opening = _number("gate_cox", gate_cox) * _number("gate_vgt", gate_vgt) / 2 + _number("gate_cov", gate_cov) * vdd
    dummy = -(_number("dummy_cox", dummy_cox) * _number("dummy_vgt", dummy_vgt)
              + 2 * _number("dummy_cov", dummy_cov) * vdd)
    return opening, dummy


def gate_charge(opening, dummy, coupling, open_share, dummy_share, close_share):
    # GO rides on D through its hold capacitor, so every step of GO pushes coupling times its charge out of D;
    # the gate's IN side sits on X through its own hold capacitor and adds nothing over a frame
    return coupling * (opening * open_share + dummy * dummy_share - (opening + dummy) * close_share)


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
    spread: float = None
    details: dict = None

    @property
    def missing(self):
        return [name for name, _ in LOCK_TERMS if self.terms.get(name) is None]

    @property
    def total(self):
        if self.missing:
            return None
        return sum(self.terms[name] for name, _ in LOCK_TERMS)

    @property
    def extremes(self):
        # least and greatest of 40 samples
        if self.total is None or self.spread is None:
            return None
        return self.total - SAMPLE_EXTREME * self.spread, self.total + SAMPLE_EXTREME * self.spread


def servo_terms(servo, cell, coefficients, vdd, clock):
    # residual offset of X with the servo at this corner, its parts and its sigma over mismatch samples
    if servo is None:
        return None, {}
    stored, level = servo_level_residual(servo["null_offset"], servo["null_slope"], servo["az_level"],
                                         servo["servo_gain"])
    role = servo_store(cell)
    if role is None:
        raise PretuneError(f"the servo needs exactly one of {', '.join(STORES)}")
    store = STORES[role]
    devices = [cell[name] for name in ("servo_close", "servo_link", role)]
    capacitances = [servo[f"{name}_cox"] * device.ng for name, device in zip(("close", "link", "store"), devices)]
    switches = [(capacitance * servo[f"{name}_vgt"], servo[f"{name}_cov"])
                for name, capacitance in zip(("close", "link", "store"), capacitances)]
    c_hold = servo["c_servo"] + servo["servo_gate_c"]
    c_store = c_hold if store == "dummy" else servo["c_servo"]
    gm = servo["servo_pair_gm"]
    details = {"store": store, "stored": stored, "level": level, "hold": None, "cm": None, "sigma": None,
               "residual": None}
    if clock is None:
        return None, details
    window = clock["az_ns"] * 1e-9
    frame = CYCLES_PER_FRAME / (cell.f_c * 1e6)

    def charges(*extra):
        # NA and CM parts with each channel charge moved by extra
        moved = [(charge + shift, overlap) for (charge, overlap), shift in zip(switches, extra or [0.0] * 3)]
        start, end, charge = servo_charges(store, *moved, vdd)
        return (hold_residual(start, end, c_hold, c_store, gm, window),
                replenish_residual(charge, gm, window, frame))

    details["hold"], details["cm"] = charges()
    main = pair_sigma(coefficients, cell["amp_pair"], servo["amp_pair_gm"], servo["amp_pair_id"], cell["amp_load"],
                      servo["amp_load_gm"])
    null = pair_sigma(coefficients, cell["null_pair"], servo["null_pair_gm"], servo["null_pair_id"])
    ota = pair_sigma(coefficients, cell["servo_pair"], gm, servo["servo_pair_id"], cell["servo_load"],
                     servo["servo_load_gm"])
    hold = hold_sigma(coefficients, devices, capacitances, lambda *extra: sum(charges(*extra)))
    details["sigma"] = servo_sigma(main, null, ota, servo["null_slope"], servo["servo_gain"], hold)
    details["residual"] = stored + level + details["hold"] + details["cm"]
    return details["residual"], details


def drive_terms(drive, parts, chord, cell, sr_cell, vdd, clock, c_u, v_t):
    # charges into X of the drive node and of the OUT-side gate switch, each in C of one frame
    first, second = READINGS_AFTER
    path = chord["r_zero"]
    tau_float = decay_time(drive["float_first"], drive["float_second"], second - first)
    tau_gap = decay_time(drive["gap_first"], drive["gap_second"], second - first)
    # PTO where the switch has let go, at the end of the edge
    float_start = drive["float_first"] * math.exp((first - EDGE / 2) / tau_float)
    gap_start = drive["gap_first"] * math.exp((first - EDGE / 2) / tau_gap)
    details = {"tau_float": tau_float, "tau_gap": tau_gap, "float_start": float_start, "gap_start": gap_start}
    if clock is None:
        return {"float": None, "gap": None, "gate": None}, details

    float_window = clock["float_ns"] * 1e-9 - EDGE / 2
    gap_window = clock["gap_ns"] * 1e-9 - EDGE / 2
    charges = {
        "float": floating_charge(float_start, tau_float, float_window, path, drive["r_zero_switch"]),
        "gap": floating_charge(gap_start, tau_gap, gap_window, path, parts["r_drive"]),
    }

    # the gate's charge lands on D, which reaches PTO through the element's own pretune switch
    switch = drive["r_pretune_switch"]
    to_zero = (drive["r_zero_switch"] + switch) / (drive["r_zero_switch"] + path)
    to_drive = (parts["r_drive"] + switch) / (parts["r_drive"] + path)
    times = {name: clock[f"{name}_ns"] * 1e-9 for name in ("test", "gap", "float", "open", "dummy", "close", "release")}
    frame = CYCLES_PER_FRAME / (cell.f_c * 1e6)
    for name in ("close", "release"):
        if not times["test"] + times["float"] <= times[name] < frame - times["gap"]:
            raise PretuneError(f"the gate switch {name}s at {times[name] * 1e9:.2f} ns from TEST's rise, "
                               f"outside ZERO's Z1 and Z2")

    def share(at):
        tau = tau_gap if at < 0 else tau_float
        return drive_share(at, times["gap"], times["test"], times["float"], tau, to_zero, to_drive)

    opening, dummy = gate_charges(drive["gate_cox"] * sr_cell["gate_switch"].ng, drive["gate_vgt"],
                                  drive["gate_cov"], drive["dummy_cox"] * sr_cell["gate_dummy"].ng,
                                  drive["dummy_vgt"], drive["dummy_cov"], vdd)
    gate_cap = drive["element_cox"] * sr_cell["triode_out"].ng
    coupling = parts["c_hold"] / (parts["c_hold"] + gate_cap)
    charges["gate"] = gate_charge(opening, dummy, coupling, share(times["open"]), share(times["dummy"]),
                                  share(times["close"]))
    details.update({f"{name}_charge": value for name, value in charges.items()})
    return {name: charge_term(value, c_u, v_t) for name, value in charges.items()}, details


def lock_terms(readings, cell, sr_cell, c_u, f_c, rail_current, vdd, coefficients):
    # readings of the decks at one corner; returns the terms and what they were made of
    parts, chord, amplifier = readings["parts"], readings["chord"], readings["amplifier"]
    clock = readings.get("clock")
    counts = cell.counts
    resistance = 1 / (c_u * f_c)
    v_t = parts["v_high"]
    c_high, c_low = counts["high_caps"] * parts["c_mos_high"], counts["low_caps"] * parts["c_mos_low"]
    c_sum = counts["sum_caps"] * parts["c_mos_sum"]

    offset, details = servo_terms(readings.get("servo"), cell, coefficients, vdd, clock)
    fixed, drive = drive_terms(readings["drive"], parts, chord, cell, sr_cell, vdd, clock, c_u, v_t)
    details.update(drive, clock=clock)
    terms = {
        "chord": chord_term(chord["r_zero"], chord["r_chord"]),
        "switches": switch_term(parts["r_drive"], parts["r_rail_switch"], resistance, c_u, f_c, v_t),
        "rails": rail_term(v_t, v_t / rail_current, c_high, c_low, parts["r_rail_switch"], resistance, c_u, f_c),
        "summing": summing_term(resistance, c_u, c_sum, parts["c_int"], amplifier["unity"], f_c, v_t),
        "top_plate": top_plate_term(parts["c_top"], c_u),
        # lp_cox is one finger's
        "injection": injection_term(parts["cu_cox"] * cell["cu_switch"].ng, parts["cu_cov"], parts["vgt_low"],
                                    parts["vgt_sum"], c_u, v_t),
        "offset": None if offset is None else offset_term(offset, v_t),
        **fixed,
        "timing": None,
    }
    if clock is not None:
        windows = timing_term(clock["test_ns"], clock["charge_ns"], clock["dump_ns"], c_u, c_low, c_sum,
                              parts["c_int"], f_c)
        dumps = [(clock[f"dump{index}_start_ns"] * 1e-9, clock[f"dump{index}_end_ns"] * 1e-9) for index in (1, 2)]
        position = dump_position_term(resistance, c_u, c_sum, parts["c_int"], amplifier["unity"], f_c, v_t, dumps)
        terms["timing"] = windows + position
        details.update({"windows": windows, "position": position})
    spread = None
    if details.get("sigma") is not None:
        spread = abs(offset_slope(v_t)) * details["sigma"]
    return terms, details, spread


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
    positive = [key for key, value in figures.items() if key not in SIGNED and value <= 0]
    if positive:
        raise PretuneError(f"{corner.name}: {name} deck gave {', '.join(positive)} at or under zero")


def lock_decks(point, corner, vgs, gate):
    from niltra import netlist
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
    crossing = 1e-9 + EDGE / 2
    drive = spice.render("pretune_drive.sp.j2", corner=corner, p=cell, d=point.sr_cell,
                         sr_cell=netlist.render(point, "sr_cell"), i_replica=f"{replica:.6g}", i_rail=f"{rail:.6g}",
                         vgs=f"{vgs:.5f}", edge=f"{EDGE:.3g}", first=f"{crossing + READINGS_AFTER[0]:.4g}",
                         second=f"{crossing + READINGS_AFTER[1]:.4g}")
    jobs = {"parts": (parts, f"pretune_parts_{corner.name}", list(PARTS)),
            "chord": (chord, f"pretune_chord_{corner.name}", list(CHORD)),
            "amplifier": (amplifier, f"pretune_amplifier_{corner.name}", list(AMPLIFIER)),
            "drive": (drive, f"pretune_drive_{corner.name}", list(DRIVE))}
    store = servo_store(cell)
    if store is not None:
        servo = spice.render("pretune_servo.sp.j2", corner=corner, p=cell, level=round(gate, 5),
                             vref=round(gate - vgs, 4), store=store)
        jobs["servo"] = (servo, f"pretune_servo_{corner.name}", list(SERVO))
    if point.clockgen is not None:
        period = 1 / (point.pretune.f_c * 1e6)
        clock = spice.render("pretune_clock.sp.j2", corner=corner, clockgen=netlist.render(point, "clockgen"),
                             period=f"{period:.6g}", period_value=period, bits=point.clockgen.bits)
        jobs["clock"] = (clock, f"pretune_clock_{corner.name}", list(CLOCK))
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
    coefficients = kit_mismatch()

    # lock V_GS of the element fit, as niltra.triode gives it
    factors = triode.cap_factors()
    locks = []
    for table in triode.tables(point, corners):
        target = cell.r_target / factors[table.corner.cap]
        fitted = triode.fit(table.vgs, table.resistance, target)
        vgs = fitted.vgs_for(target)
        locks.append((vgs, table.vref + vgs, fitted.r_f1 / target))

    decks = [lock_decks(point, corner, vgs, gate) for corner, (vgs, gate, _) in zip(corners, locks)]
    results = iter(spice.run_many([job for jobs in decks for job in jobs.values()]))
    by_corner = [{name: next(results) for name in jobs} for jobs in decks]

    f_c = cell.f_c * 1e6
    found = []
    for corner, (vgs, gate, overdrive), readings in zip(corners, locks, by_corner):
        for name, figures in readings.items():
            _check_readings(corner, name, figures)
        for name in ("amplifier", "servo"):
            if name in readings and abs(readings[name]["o"] - gate) > 1e-3:
                raise PretuneError(f"{corner.name}: the {name} deck settled with O at {readings[name]['o']:.4f} V, "
                                   f"not at the lock gate voltage {gate:.4f} V")
        parts = readings["parts"]
        c_u = point.cap_array.c_u_units * parts["c_unit"]
        terms, details, spread = lock_terms(readings, cell, point.sr_cell, c_u, f_c, rail, corner.vdd, coefficients)
        transfer = gate_transfer(parts["r_gate"], parts["c_hold"], f_c)
        gain = strobe_gain(c_u, parts["v_high"], transfer, parts["c_int"], overdrive)
        levels = rail_levels(parts, c_u, f_c, rail, cell.counts)
        reason = "" if "servo" in readings else f"offset: the servo has not exactly one of {', '.join(STORES)}"
        found.append(Lock(corner, terms, c_u, parts["v_high"], overdrive, transfer, gain, reason=reason,
                          levels=levels, spread=spread, details=details))
    return found


def _percent(value, width=9):
    return f"{'missing':>{width}}" if value is None else f"{value * 100:+{width}.2f}"


def _charge_percent(details, name, lock):
    value = (details or {}).get(f"{name}_charge")
    if value is None or not lock.c_u or not lock.v_t:
        return "missing"
    return f"{value / (TEST_CYCLES * lock.c_u * lock.v_t) * 100:+.2f} %"


def _micro(value):
    return "missing" if value is None else f"{value * 1e6:+.0f} uV"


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
        details = lock.details
        if not details:
            continue
        name = lock.corner.name
        lines.append(f"{name:<8} servo residual with the {details.get('store', 'missing')} store "
                     f"{_micro(details.get('residual'))}: stored level "
                     f"{_micro(details.get('stored'))}, servo level {_micro(details.get('level'))}, NA charge "
                     f"{_micro(details.get('hold'))}, CM charge {_micro(details.get('cm'))}; sigma "
                     f"{_micro(details.get('sigma'))}, lock sigma "
                     + ("missing" if lock.spread is None else f"{lock.spread * 100:.2f} %")
                     + ", 40 samples " + ("missing" if lock.extremes is None else
                                          "{:+.2f} to {:+.2f} %".format(*(value * 100 for value in lock.extremes))))
        windows = details.get("clock")
        lines.append(f"{name:<8} charge per frame in % of 2 C_u V_t: float {_charge_percent(details, 'float', lock)}, "
                     f"gap {_charge_percent(details, 'gap', lock)}, gate {_charge_percent(details, 'gate', lock)}; "
                     f"PTO {details['float_start'] * 1e3:+.1f} mV after TEST and {details['gap_start'] * 1e3:+.1f} mV "
                     f"after ZERO, tau {details['tau_float'] * 1e9:.3f} and {details['tau_gap'] * 1e9:.3f} ns"
                     + ("" if not windows else
                        f"; float {windows['float_ns']:.3f} ns, gap {windows['gap_ns']:.3f} ns, AZ "
                        f"{windows['az_ns']:.3f} ns"))
        if details.get("windows") is not None:
            lines.append(f"{name:<8} timing: window lengths {details['windows'] * 100:+.2f} %, CU2 position "
                         f"{details['position'] * 100:+.2f} %")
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
                 "which set the settling and add no static error; 40 samples is the total and "
                 f"{SAMPLE_EXTREME:g} lock sigma either side")
    return "\n".join(lines)
