import math
from dataclasses import dataclass

import numpy as np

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
