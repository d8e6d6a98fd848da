import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml
from scipy import integrate

from niltra import hold, spice

# Switched-resistor filter paper (Geiger, Allen, Ngo), section IV. Every time
# is in seconds:
#   period      T, the period of R_FET(t), half the clock period
#   gate_tau    T_G, gate hold time constant, equation (6)
#   filter_tau  T_F = C_F R_FEQ, equation (18)
#   theta       V_T R_FEQ / R_F1, equation (8)

KEYS = ("period", "gate_tau", "filter_tau", "theta")
SPUR_ROW = "switching_spur"


class SidelobeError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    period: float
    gate_tau: float
    filter_tau: float
    theta: float

    def __post_init__(self):
        check(self.period, self.gate_tau, self.filter_tau, self.theta)


def check(period, gate_tau, filter_tau, theta):
    for name, value in zip(KEYS, (period, gate_tau, filter_tau, theta)):
        if not math.isfinite(value):
            raise SidelobeError(f"{name} is not finite ({value})")
        if name != "theta" and value <= 0.0:
            raise SidelobeError(f"{name} must be positive ({value})")
    if theta < 0.0:
        raise SidelobeError(f"theta must not be negative ({theta})")

    # the gate droops below V_T before the period ends once e^(-T/T_G)(1+theta) <= theta
    droop = math.exp(-period / gate_tau)
    if droop * (1.0 + theta) <= theta:
        raise SidelobeError(
            f"period/gate_tau = {period / gate_tau:.4g} is past ln((1+theta)/theta) = "
            f"{limit_ratio(theta):.4g}, so the FET turns off before it is refreshed")


def limit_ratio(theta):
    return math.inf if theta == 0.0 else math.log((1.0 + theta) / theta)


def _order(k):
    if isinstance(k, bool) or not isinstance(k, (int, float, np.integer)) \
            or not math.isfinite(k) or k != int(k) or k < 1:
        raise SidelobeError(f"sidelobe order k must be a whole number of at least 1 ({k!r})")
    return int(k)


# time-varying resistance and A(t), equations (7) and (11)

def resistance_ratio(t, period, gate_tau, theta):
    """R_FET(t) / R_FEQ over one period 0 <= t < T."""
    droop = np.exp(-np.asarray(t) / gate_tau)
    return 1.0 / (droop + theta * (droop - 1.0))


def coefficient_function(t, period, gate_tau, filter_tau, theta):
    return -1.0 / (filter_tau * resistance_ratio(t, period, gate_tau, theta))


# Fourier coefficients of A(t), equations (16) and (17)

def coefficient_zero(period, gate_tau, filter_tau, theta):
    check(period, gate_tau, filter_tau, theta)
    droop = math.exp(-period / gate_tau)
    return (gate_tau * (1.0 + theta) * (droop - 1.0) + theta * period) / (period * filter_tau)


def coefficient(k, period, gate_tau, filter_tau, theta):
    k = _order(k)
    check(period, gate_tau, filter_tau, theta)
    droop = math.exp(-period / gate_tau)
    scale = gate_tau * (1.0 + theta) * (droop - 1.0) / (period * filter_tau)
    return scale / complex(1.0, 2.0 * math.pi * k * gate_tau / period)


def coefficient_numeric(k, period, gate_tau, filter_tau, theta):
    """Integrates A(t) e^(-jk 2 pi t / T) over one period, as a cross-check."""
    check(period, gate_tau, filter_tau, theta)
    omega = 2.0 * math.pi / period

    def part(phase):
        value, _ = integrate.quad(
            lambda t: coefficient_function(t, period, gate_tau, filter_tau, theta) * phase(k * omega * t),
            0.0, period, limit=200)
        return value / period

    return complex(part(math.cos), -part(math.sin))


# sidelobe to fundamental ratio, equations (21) and (22)

def sidelobe(k, period, gate_tau, filter_tau, theta):
    k = _order(k)
    return abs(coefficient(k, period, gate_tau, filter_tau, theta)) * period / (2.0 * math.pi * k)


def sidelobe_approx(k, period, gate_tau, filter_tau, theta):
    """Equation (22), which assumes T_G well above T."""
    k = _order(k)
    check(period, gate_tau, filter_tau, theta)
    droop = math.exp(-period / gate_tau)
    return period * (1.0 - droop) * (1.0 + theta) / (filter_tau * 4.0 * math.pi ** 2 * k ** 2)


# time-domain bound, equation (23), as a fraction of |V_OI|max

def error_bound(period, gate_tau, theta):
    check(period, gate_tau, 1.0, theta)
    droop = math.exp(-period / gate_tau)
    return (1.0 + theta) * (1.0 - droop) / (droop * (1.0 + theta) - theta)


def decibels(ratio):
    return 20.0 * math.log10(ratio)


# input files

def read_point(node, where="point"):
    if not isinstance(node, dict):
        raise SidelobeError(f"{where}: not a mapping")
    for key in node:
        if key not in KEYS:
            raise SidelobeError(f"{where}.{key}: unknown key")
    values = []
    for key in KEYS:
        if key not in node:
            raise SidelobeError(f"{where}.{key}: missing")
        value = node[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SidelobeError(f"{where}.{key}: not a number ({value!r})")
        values.append(float(value))
    try:
        return Point(*values)
    except SidelobeError as error:
        raise SidelobeError(f"{where}: {error}") from None


def load(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SidelobeError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict) or "point" not in data:
        raise SidelobeError(f"{path}: point: missing")
    return read_point(data["point"], f"{path}: point")


def main_text(point, harmonics=5):
    args = (point.period, point.gate_tau, point.filter_tau, point.theta)
    lines = [
        f"T = {point.period:.4g} s, T_G = {point.gate_tau:.4g} s, "
        f"T_F = {point.filter_tau:.4g} s, theta = {point.theta:.4g}",
        f"C_0 = {coefficient_zero(*args):.6g} 1/s",
        "",
        f"{'k':>3}  {'|C_k| (1/s)':>12}  {'gamma_k (21)':>12}  {'gamma_k (22)':>12}  {'dB (21)':>8}",
    ]
    for k in range(1, harmonics + 1):
        exact = sidelobe(k, *args)
        lines.append(f"{k:>3}  {abs(coefficient(k, *args)):>12.4e}  {exact:>12.4e}  "
                     f"{sidelobe_approx(k, *args):>12.4e}  {decibels(exact):>8.1f}")
    bound = error_bound(point.period, point.gate_tau, point.theta)
    lines += ["", f"time-domain bound (23): {bound:.4e} of |V_OI|max"]
    if point.gate_tau <= point.period:
        lines.append("note: T_G is not above T, so (22) is outside its assumption")
    return "\n".join(lines)


# sidelobes of the sizing point at each swap period

def spur_limit(path=None):
    path = Path(path or spice.LIMITS)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SidelobeError(f"{path}: {error}") from None
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == SPUR_ROW]
    if len(rows) != 1:
        raise SidelobeError(f"{path}: spec {SPUR_ROW}: {'missing' if not rows else 'given more than once'}")
    row = rows[0]
    if row.get("unit") != "dBc":
        raise SidelobeError(f"{path}: spec {SPUR_ROW}.unit: not dBc ({row.get('unit')!r})")
    value = row.get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value >= 0:
        raise SidelobeError(f"{path}: spec {SPUR_ROW}.max: not a level under 0 dBc ({value!r})")
    return float(value)


def filter_tau(point):
    if point.cap_array is None:
        raise SidelobeError(f"{point.path}: cap_array: missing, so C_F is not known")
    # C_F and C_u move together at every cap corner, so R_F C_F = C_F/(C_u f_c) at all of them
    return point.cap_array.c_f / (point.pretune.c_u * point.pretune.f_c * 1e6)


def element(node, period, tau):
    if node.threshold is None:
        raise SidelobeError("V_T of the element fit is not known")
    if not math.isfinite(node.leak) or node.leak == 0.0:
        raise SidelobeError(f"leakage {node.leak} A gives no T_G")
    # T_G gives the decay of equation (7) the leakage's first slope. A gate that leaks upward moves R by the
    # same amount the other way, so only the size of the leakage is used.
    held = node.threshold + node.overdrive
    return Point(period, node.c_h * held / abs(node.leak), tau, node.threshold / node.overdrive)


@dataclass(frozen=True)
class Row:
    corner: str
    point: Point = None
    refused: str = None

    @property
    def gamma(self):
        return sidelobe(1, self.point.period, self.point.gate_tau, self.point.filter_tau, self.point.theta)

    @property
    def bound(self):
        return error_bound(self.point.period, self.point.gate_tau, self.point.theta)


def rows(found, period, tau):
    result = []
    for node in found:
        try:
            result.append(Row(node.corner.name, element(node, period, tau)))
        except SidelobeError as error:
            result.append(Row(node.corner.name, refused=str(error)))
    return result


def worst(table):
    measured = [row for row in table if row.point is not None]
    if not measured:
        raise SidelobeError("no corner with a sidelobe")
    return max(measured, key=lambda row: row.gamma)


def passes(row, limit):
    return row.point is not None and decibels(row.gamma) <= limit + 1e-9


def divide_table(point, found, divide, own, limit):
    period = hold.hold_time(point, divide)
    tau = filter_tau(point)
    table = rows(found, period, tau)
    lines = [f"divide {divide}{hold.own_label(divide, own)}: f_sw {1e-3 / period:.2f} kHz, "
             f"T = {period * 1e6:.2f} us",
             f"{'corner':<8} {'V_T':>6} {'V_ov':>6} {'theta':>6} {'T_G (s)':>9} {'T/T_G':>9} {'gamma_1 (21)':>12} "
             f"{'gamma_1 (22)':>12} {'dB (21)':>8} {'bound (23)':>10}  ok"]
    for row, node in zip(table, found):
        if row.point is None:
            lines.append(f"{row.corner:<8} refused: {row.refused}")
            continue
        args = (row.point.period, row.point.gate_tau, row.point.filter_tau, row.point.theta)
        lines.append(f"{row.corner:<8} {node.threshold:6.3f} {node.overdrive:6.3f} {row.point.theta:6.2f} "
                     f"{row.point.gate_tau:9.3g} {period / row.point.gate_tau:9.3e} {row.gamma:12.4e} "
                     f"{sidelobe_approx(1, *args):12.4e} {decibels(row.gamma):8.1f} {row.bound:10.3e}  "
                     f"{'yes' if passes(row, limit) else 'NO'}")
    failures = [row.corner for row in table if not passes(row, limit)]
    if any(row.point is not None for row in table):
        top = worst(table)
        lines.append(f"largest first sidelobe {decibels(top.gamma):.1f} dBc at {top.corner}, limit {limit:g} dBc")
    return lines, failures, table


def verdict(divide, own, table, failures, limit):
    if failures:
        return f"divide {divide}{hold.own_label(divide, own)} fails at {', '.join(failures)}"
    top = worst(table)
    return (f"divide {divide}{hold.own_label(divide, own)} passes, largest first sidelobe "
            f"{decibels(top.gamma):.1f} dBc at {top.corner} against {limit:g} dBc")


def sizing_report(point, found, extra=(), limit=None):
    own, order = hold.divides(point, extra)
    limit = spur_limit() if limit is None else limit
    tau = filter_tau(point)
    lines = [f"sizing point {point.path}: f_c {point.pretune.f_c:g} MHz, C_F {point.cap_array.c_f * 1e3:.1f} fF "
             f"against C_u {point.pretune.c_u:g} pF, T_F = R_F C_F = {tau * 1e9:.4g} ns, "
             f"the sizing point uses divide {own}, limit {limit:g} dBc from spec {SPUR_ROW}"]
    failures, verdicts = {}, []
    for divide in order:
        printed, names, table = divide_table(point, found, divide, own, limit)
        lines += [""] + printed
        if names:
            failures[divide] = names
        verdicts.append(verdict(divide, own, table, names, limit))
    return "\n".join(lines + [""] + verdicts), failures


def sizing_text(point, corners=None, extra=(), limit=None):
    # every input is read before ngspice runs
    hold.divides(point, extra)
    filter_tau(point)
    limit = spur_limit() if limit is None else limit
    found = hold.nodes(point, corners or spice.corners())
    text, failures = sizing_report(point, found, extra, limit)
    if failures:
        places = "; ".join(f"divide {divide}: {', '.join(names)}" for divide, names in failures.items())
        raise SidelobeError(f"sidelobes fail at {places}\n{text}")
    return text
