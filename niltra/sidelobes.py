import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml
from scipy import integrate

# Switched-resistor filter paper (Geiger, Allen, Ngo), section IV. Every time
# is in seconds:
#   period      T, the period of R_FET(t), half the clock period
#   gate_tau    T_G, gate hold time constant, equation (6)
#   filter_tau  T_F = C_F R_FEQ, equation (18)
#   theta       V_T R_FEQ / R_F1, equation (8)

KEYS = ("period", "gate_tau", "filter_tau", "theta")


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
