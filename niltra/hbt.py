import math
import time
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls

from niltra import spice

SIZES = (1, 2, 4, 8)
GAIN = 20.0
IC = 1e-3
V_CE = 0.8
SWING = 0.5e-3
SPREAD = (0.7, 0.85, 1.0, 1.2, 1.4)
VCE_LIMIT = 1.2
AC_FREQUENCY = 1e6
VBE_GUESS = 0.85
K_OVER_Q = 1.380649e-23 / 1.602176634e-19
ZERO_C = 273.15


class HbtError(Exception):
    pass


class VceCheck(NamedTuple):
    device: str
    vce: float
    ok: bool


@dataclass(frozen=True)
class Table:
    corner: spice.Corner
    nx: int
    ic: np.ndarray
    gm: np.ndarray
    beta: np.ndarray
    junction: np.ndarray
    vbe: np.ndarray

    def index(self, ic):
        position = int(np.argmin(np.abs(self.ic - ic)))
        if abs(self.ic[position] / ic - 1.0) > 1e-6:
            raise HbtError(f"{self.corner.name}, Nx {self.nx}: the table has no point at {ic * 1e3:g} mA")
        return position


@dataclass(frozen=True)
class Fit:
    r_e: float
    r_b: float
    error: float

    def gm(self, ic, beta, junction):
        return 1.0 / (thermal_voltage(junction) / ic + self.r_e + self.r_b / beta)


@dataclass(frozen=True)
class Row:
    corner: spice.Corner
    vbe: float
    gm: float
    r_c: float
    rc_current: float
    vce: dict
    check: VceCheck

    @property
    def gain(self):
        return self.gm * self.r_c


@dataclass(frozen=True)
class Choice:
    nx: int
    ic: float
    fit: Fit
    gm: float
    r_c: float
    rows: tuple

    @property
    def failures(self):
        return [f"Nx {self.nx}, {row.corner.name}: {row.check.device} V_CE {row.check.vce:.3f} V is over {VCE_LIMIT} V"
                for row in self.rows if not row.check.ok]

    @property
    def over_budget(self):
        # R_C carrying more than I_C needs a sink, which puts the branch over its I_C budget
        return [row for row in self.rows if row.rc_current > self.ic]


def thermal_voltage(kelvin):
    return K_OVER_Q * np.asarray(kelvin, float)


# fit

def fit(ic, gm, beta, junction):
    # 1/gm_ext = V_T/I_C + r_E + r_B/beta, with V_T = kT/q at the junction temperature and r_E, r_B >= 0
    columns = [np.asarray(values, float) for values in (ic, gm, beta, junction)]
    ic, gm, beta, junction = columns
    if ic.ndim != 1 or ic.size < 2 or any(column.shape != ic.shape for column in columns):
        raise HbtError("a fit needs at least two points, with I_C, gm, beta and temperature for each")
    if not all(np.all(np.isfinite(column)) and np.all(column > 0) for column in columns):
        raise HbtError("a fit needs finite, positive I_C, gm, beta and temperature")
    excess = 1.0 / gm - thermal_voltage(junction) / ic
    if np.any(excess <= 0):
        raise HbtError("gm is at or above I_C/V_T, which no npn13G2 gives")
    matrix = np.column_stack([np.ones_like(ic), 1.0 / beta])
    (r_e, r_b), _ = nnls(matrix, excess)
    result = Fit(float(r_e), float(r_b), 0.0)
    error = np.max(np.abs(result.gm(ic, beta, junction) / gm - 1.0))
    return Fit(result.r_e, result.r_b, float(error))


# ngspice tables

def currents(ic):
    return [ic * factor for factor in SPREAD]


def expected(count):
    names = []
    for point in range(count):
        names += [f"rise_{point}", f"vbe_{point}", f"ic_{point}"]
        names += [f"{quantity}_{side}_{point}" for quantity in ("vbe", "ib", "ic") for side in ("lo", "hi")]
    return names


def gm_deck(corner, nx, ic):
    return spice.render("hbt_gm.sp.j2", corner=corner, nx=nx, vce=V_CE, currents=currents(ic), swing=SWING,
                        vbe_guess=VBE_GUESS)


def read_table(corner, nx, figures, count):
    points = []
    for point in range(count):
        def value(name):
            return figures[f"{name}_{point}"]

        collector = value("ic_hi") - value("ic_lo")
        base = value("ib_hi") - value("ib_lo")
        swing = value("vbe_hi") - value("vbe_lo")
        rise = value("rise")
        if not (collector > 0 and base > 0 and swing > 0 and 0 <= rise < 200 and 0.3 < value("vbe") < 1.3):
            raise HbtError(f"{corner.name}, Nx {nx}: point {point} is not a forward-active npn13G2 "
                           f"(V_BE {value('vbe'):.3g} V, dI_C {collector:.3g}, dI_B {base:.3g}, "
                           f"dV_BE {swing:.3g}, rise {rise:.3g} K)")
        points.append((value("ic"), collector / swing, collector / base,
                       corner.temp + ZERO_C + rise, value("vbe")))
    ic, gm, beta, junction, vbe = (np.array(column) for column in zip(*points))
    return Table(corner, nx, ic, gm, beta, junction, vbe)


def tables(pairs, ic=IC, ngspice="ngspice"):
    count = len(SPREAD)
    jobs = [(gm_deck(corner, nx, ic), f"hbt_gm_{corner.name}_nx{nx}", expected(count), None, ngspice)
            for corner, nx in pairs]
    return [read_table(corner, nx, figures, count) for (corner, nx), figures in zip(pairs, spice.run_many(jobs))]


def gm_at(table, fitted, ic):
    position = table.index(ic)
    return fitted.gm(ic, table.beta[position], table.junction[position])


def ac_gm(corner, nx, ic=IC, ngspice="ngspice"):
    deck = spice.render("hbt_ac.sp.j2", corner=corner, nx=nx, vce=V_CE, currents=[ic], vbe_guess=VBE_GUESS,
                        frequency=AC_FREQUENCY)
    figures = spice.run(deck, f"hbt_ac_{corner.name}_nx{nx}", ["rise", "gm_ac", "ic_held"], ngspice=ngspice)
    if not figures["gm_ac"] > 0 or abs(figures["ic_held"] / ic - 1.0) > 1e-3:
        raise HbtError(f"{corner.name}, Nx {nx}: the .ac run gives gm {figures['gm_ac']} S "
                       f"at {figures['ic_held']} A")
    return figures["gm_ac"]


def compare(corner, nx, ic=IC, ngspice="ngspice"):
    table = tables([(corner, nx)], ic, ngspice)[0]
    fitted = fit(table.ic, table.gm, table.beta, table.junction)
    return gm_at(table, fitted, ic), ac_gm(corner, nx, ic, ngspice)


# V_CE of the planned devices

def check_vce(values, limit=VCE_LIMIT):
    if not isinstance(values, dict) or not values:
        raise HbtError("no V_CE values to check")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise HbtError(f"{name}: V_CE {value!r} is not a positive number")
    device = max(values, key=lambda name: values[name])
    vce = float(values[device])
    # a nanovolt of slack, so that a value computed to exactly the limit passes
    return VceCheck(device, vce, vce <= limit + 1e-9)


def planned_vce(corner, vbe, cascode=None):
    # all four at one current and density, IN and OUT one V_BE up, Q2's base two V_BE up unless given
    base2 = 2 * vbe if cascode is None else cascode
    out = vbe
    collector1 = base2 - vbe
    collector2 = out + vbe
    emitter3 = corner.vdd - vbe
    found = {"Q1": collector1, "Q2": collector2 - collector1, "Q3": emitter3 - out, "Q4": corner.vdd - emitter3}
    return {name: round(value, 6) for name, value in found.items()}


# corners

def rppd_factors():
    return spice.corner_ratios("cornerRES.lib", "res", "rsh_rppd")


def crossings(corners):
    # res bcs is the lowest R_C, so the lowest gain and the most current in R_C
    found = list(corners)
    seen = {(corner.hbt, corner.vdd, corner.temp) for corner in corners}
    for hbt in ("wcs", "bcs"):
        for temp in (-40.0, 85.0):
            for vdd in (2.375, 2.625):
                if (hbt, vdd, temp) not in seen:
                    found.append(spice.Corner(name=f"hbt_{hbt}_{temp:+.0f}C_{vdd}V", hbt=hbt, res="bcs",
                                              vdd=vdd, temp=temp))
    return found


# one table for each HBT section and temperature
def device_corner(corner):
    return spice.Corner(name=f"hbt_{corner.hbt}_{corner.temp:+.0f}C", hbt=corner.hbt, temp=corner.temp)


# sizing

def size(corners, ic=IC, gain=GAIN, cascode=None, sizes=SIZES, ngspice="ngspice"):
    if not gain > 0 or not ic > 0:
        raise HbtError(f"gain {gain} and I_C {ic} A must be positive")
    if any(nx not in SIZES for nx in sizes):
        raise HbtError(f"Nx must be one of {', '.join(map(str, SIZES))}")
    factors = rppd_factors()
    every = crossings(corners)
    devices = list({device_corner(corner): None for corner in every})
    pairs = [(device, nx) for nx in sizes for device in devices]
    found = {(table.corner, table.nx): table for table in tables(pairs, ic, ngspice)}
    fits = {key: fit(table.ic, table.gm, table.beta, table.junction) for key, table in found.items()}

    choices = []
    for nx in sizes:
        reference = (device_corner(every[0]), nx)
        gm = gm_at(found[reference], fits[reference], ic)
        r_c = gain / gm / factors[every[0].res]
        rows = []
        for corner in every:
            key = (device_corner(corner), nx)
            table = found[key]
            vbe = float(table.vbe[table.index(ic)])
            r_corner = r_c * factors[corner.res]
            vce = planned_vce(corner, vbe, cascode)
            rows.append(Row(corner, vbe, gm_at(table, fits[key], ic), r_corner,
                            (corner.vdd - 2 * vbe) / r_corner, vce, check_vce(vce)))
        choices.append(Choice(nx, ic, fits[reference], gm, r_c, tuple(rows)))
    return choices


def pick(choices):
    # largest Nx that passes V_CE and keeps R_C within I_C everywhere
    passing = [choice for choice in choices if not choice.failures and not choice.over_budget]
    return max(passing, key=lambda choice: choice.nx) if passing else None


# report

def report(corners, ic=IC, gain=GAIN, cascode=None, sizes=SIZES, shown=None, ngspice="ngspice"):
    started = time.monotonic()
    choices = size(corners, ic, gain, cascode, sizes, ngspice)
    seconds = time.monotonic() - started
    picked = pick(choices)
    first = choices[0].rows[0].corner
    ideal = ic / float(thermal_voltage(first.temp + ZERO_C))

    lines = [f"npn13G2 input stage: I_C {ic * 1e3:g} mA (I_C/V_T {ideal * 1e3:.1f} mS at {first.temp:g} C), "
             f"loop gain {gain:g}, tables at V_CE {V_CE} V, R_C sized at {first.name}",
             f"{'Nx':>3} {'r_E':>6} {'r_B':>6} {'fit':>6} {'gm_ext':>7} {'R_C':>6} {'A min':>6} "
             f"{'I_RC max':>8} {'V_CE max':>8}  fails"]
    for choice in choices:
        worst = max(choice.rows, key=lambda row: row.check.vce)
        fails = (["V_CE"] if choice.failures else []) + (["I_RC"] if choice.over_budget else [])
        lines.append(f"{choice.nx:3d} {choice.fit.r_e:6.1f} {choice.fit.r_b:6.1f} {choice.fit.error * 100:5.2f}% "
                     f"{choice.gm * 1e3:7.2f} {choice.r_c:6.0f} "
                     f"{min(row.gain for row in choice.rows):6.1f} "
                     f"{max(row.rc_current for row in choice.rows) * 1e3:8.2f} {worst.check.vce:8.3f}  "
                     f"{', '.join(fails) or '-'}")
    bound = [str(choice.nx) for choice in choices if choice.fit.r_b == 0.0]
    if bound:
        lines.append(f"r_B is at its bound of 0 for Nx {', '.join(bound)}: over this current range beta changes too "
                     f"little to separate it from r_E, which carries the whole excess over V_T/I_C")
    lines.append(f"ohm, mS, mA and V; fit is the largest error of the fitted gm, I_RC is R_C's own current "
                 f"(VDD - 2 V_BE)/R_C, which must stay at or under I_C, and V_CE must stay at or under {VCE_LIMIT} V")
    if picked is None:
        lines.append("no Nx in the list meets both rules at every corner")
    else:
        lines.append(f"picked Nx {picked.nx}: gm_ext {picked.gm * 1e3:.2f} mS, R_C {picked.r_c:.0f} ohm, "
                     f"loop gain {picked.gm * picked.r_c:.1f} at {first.name}")

    listed = next((choice for choice in choices if choice.nx == shown), None) or picked or choices[-1]
    lines += ["",
              f"Nx {listed.nx} at every corner and crossing, cascode base at "
              + ("2 V_BE" if cascode is None else f"{cascode:.3f} V"),
              f"{'corner':<22} {'VDD':>5} {'temp':>4} {'V_BE':>6} {'gm_ext':>6} {'R_C':>5} {'A':>5} {'I_RC':>5} "
              + " ".join(f"{name:>5}" for name in listed.rows[0].vce) + "  worst  ok"]
    for row in listed.rows:
        lines.append(f"{row.corner.name:<22} {row.corner.vdd:5.3f} {row.corner.temp:4.0f} {row.vbe:6.3f} "
                     f"{row.gm * 1e3:6.2f} {row.r_c:5.0f} {row.gain:5.1f} {row.rc_current * 1e3:5.2f} "
                     + " ".join(f"{value:5.3f}" for value in row.vce.values())
                     + f"  {row.check.device:>5}  {'yes' if row.check.ok else 'NO'}")
    runs = len({device_corner(row.corner) for row in listed.rows}) * len(choices)
    lines.append(f"ngspice runs: {runs} in {seconds:.1f} s")
    return "\n".join(lines), choices, picked


def main_table(args):
    ic = IC
    planned = None
    if args.sizing:
        from niltra import sizing
        point = sizing.load(args.sizing)
        ic = point.input_stage.ic * 1e-3
        planned = point.input_stage.nx
        if planned not in SIZES:
            raise HbtError(f"{args.sizing}: input_stage.nx {planned} is not one of {', '.join(map(str, SIZES))}")
    if args.ic is not None:
        ic = args.ic * 1e-3
    corners = spice.corners(getattr(args, "limits", None) or spice.LIMITS)
    text, choices, picked = report(corners, ic, args.gain, getattr(args, "cascode", None), shown=planned)
    if planned is None:
        return text, [] if picked else ["no Nx in the list meets both rules at every corner"]
    text += f"\nsizing point {args.sizing}: Nx {planned}" + ("" if picked and picked.nx == planned else
                                                              f", the picked size is {picked.nx if picked else 'none'}")
    return text, next(choice for choice in choices if choice.nx == planned).failures
