import time
from dataclasses import dataclass, replace

import numpy as np

from niltra import spice

V_DS = 1e-3
V_CE = 0.8
SWEEP = (0.8, 1.8, 0.01)
HBT_FOR_PROCESS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


class TriodeError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    corner: spice.Corner
    vref: float
    base_unit: float
    vgs: np.ndarray
    resistance: np.ndarray


@dataclass(frozen=True)
class Fit:
    r_f1: float
    v_t: float
    error: float

    def resistance(self, vgs):
        return self.r_f1 / (np.asarray(vgs) - self.v_t)

    def vgs_for(self, target):
        return self.v_t + self.r_f1 / target


@dataclass(frozen=True)
class Headroom:
    corner: spice.Corner
    fit: Fit
    vref: float
    target: float
    vgs: float
    ripple: float
    vsat: float

    @property
    def gate(self):
        return self.vref + self.vgs

    @property
    def margin(self):
        return self.corner.vdd - (self.gate + self.ripple + self.vsat)

    @property
    def ok(self):
        return self.margin >= 0.0


def cap_factors():
    return spice.corner_ratios("cornerCAP.lib", "cap", "cap_carea")


def crossings(corners):
    found = list(corners)
    seen = {(corner.process, corner.hbt, corner.cap, corner.vdd, corner.temp) for corner in corners}
    for process in ("ss", "ff"):
        for temp in (-40.0, 85.0):
            for vdd in (2.375, 2.625):
                for cap in ("wcs", "bcs"):
                    if (process, HBT_FOR_PROCESS[process], cap, vdd, temp) in seen:
                        continue
                    found.append(spice.Corner(name=f"{process}_{temp:+.0f}C_{vdd}V_cap_{cap}", process=process,
                                              hbt=HBT_FOR_PROCESS[process], cap=cap, res="typ", vdd=vdd, temp=temp))
    return found


def deck(point, corner, vcenter=0.0, sweep=SWEEP):
    start, stop, step = sweep
    density = point.input_stage.ic * 1e-3 / point.input_stage.nx
    return spice.render("triode_table.sp.j2", corner=corner, d=point.sr_cell, iref=f"{density:.6g}",
                        vds=V_DS, vce=V_CE, vcenter=vcenter, start=start, stop=stop, step=step)


def expected(sweep=SWEEP):
    start, stop, step = sweep
    count = int(round((stop - start) / step)) + 1
    return ["vref", "ib_unit", "points"] + [f"r_{index}" for index in range(count)]


def read_table(corner, figures, sweep=SWEEP):
    start, stop, step = sweep
    count = int(figures["points"])
    vgs = start + step * np.arange(count)
    resistance = np.array([figures[f"r_{index}"] for index in range(count)])
    if count != len(expected(sweep)) - 3 or np.any(~np.isfinite(resistance)):
        raise TriodeError(f"{corner.name}: the table has {count} points or values that are not finite")
    if not 0 < figures["ib_unit"] < 1e-3:
        raise TriodeError(f"{corner.name}: base current {figures['ib_unit']} A is not plausible")
    return Table(corner, figures["vref"], figures["ib_unit"], vgs, resistance)


def tables(point, corners, vcenter=0.0, sweep=SWEEP):
    jobs = [(deck(point, corner, vcenter, sweep), f"triode_{corner.name}", expected(sweep)) for corner in corners]
    return [read_table(corner, figures, sweep) for corner, figures in zip(corners, spice.run_many(jobs))]


def fit(vgs, resistance, target, span=1.5):
    # G = (V_GS - V_T)/R_F1 over the points within a factor span of the target
    vgs, resistance = np.asarray(vgs, float), np.asarray(resistance, float)
    if vgs.shape != resistance.shape or vgs.size < 3:
        raise TriodeError("a fit needs at least three points of V_GS and R")
    window = (resistance > 0) & (resistance >= target / span) & (resistance <= target * span)
    if window.sum() < 3:
        raise TriodeError(f"fewer than three points lie between {target / span:.0f} and {target * span:.0f} ohm")
    slope, intercept = np.polyfit(vgs[window], 1.0 / resistance[window], 1)
    if slope <= 0:
        raise TriodeError("conductance does not rise with V_GS")
    result = Fit(r_f1=1.0 / slope, v_t=-intercept / slope, error=0.0)
    deviation = np.max(np.abs(result.resistance(vgs[window]) / resistance[window] - 1.0))
    return replace(result, error=float(deviation))


def headroom(table, target, ripple, vsat):
    fitted = fit(table.vgs, table.resistance, target)
    return Headroom(table.corner, fitted, table.vref, target, fitted.vgs_for(target), ripple, vsat)


def worst(rows):
    if not rows:
        raise TriodeError("no headroom rows")
    return min(rows, key=lambda row: row.margin)


def targets(point, corners, factors):
    return [point.pretune.r_target / factors[corner.cap] for corner in corners]


def width_over_length(point):
    devices = point.sr_cell
    return (devices["triode_in"].w + devices["triode_out"].w) / devices["triode_in"].l


def size(row, wl_now):
    # W/L at which the lock gate voltage just meets the ceiling at this row, channel only
    vgs_max = row.corner.vdd - row.ripple - row.vsat - row.vref
    if vgs_max <= row.fit.v_t:
        raise TriodeError(f"{row.corner.name}: no overdrive left under the ceiling")
    return wl_now * row.fit.r_f1 / (row.target * (vgs_max - row.fit.v_t))


def incremental(point, corner, vgs, vcenter):
    # R at a V_DS of vcenter, OUT above IN, with the gate at vgs
    sweep = (round(vgs, 4) - 0.01, round(vgs, 4) + 0.01, 0.01)
    figures = spice.run(deck(point, corner, vcenter, sweep), f"triode_vds_{corner.name}", expected(sweep))
    return figures["r_1"]


def report(point, corners, ripple, vsat):
    factors = cap_factors()
    started = time.monotonic()
    first = tables(point, corners[:1])
    seconds = time.monotonic() - started
    all_corners = crossings(corners)
    rest = tables(point, all_corners[1:])
    every = first + rest
    rows = [headroom(table, target, ripple, vsat)
            for table, target in zip(every, targets(point, all_corners, factors))]
    lines = [f"triode headroom: ripple {ripple * 1e3:.0f} mV, output stage {vsat * 1e3:.0f} mV, "
             f"target 1/(f_c C_u) = {point.pretune.r_target:.0f} ohm at cap typ",
             f"{'corner':<28} {'V_REF':>6} {'V_T':>6} {'R_F1':>7} {'fit':>6} {'R':>6} {'V_GS':>6} "
             f"{'V_G':>6} {'VDD':>6} {'margin':>7}  ok"]
    for row in rows:
        lines.append(f"{row.corner.name:<28} {row.vref:6.3f} {row.fit.v_t:6.3f} {row.fit.r_f1:7.0f} "
                     f"{row.fit.error * 100:5.1f}% {row.target:6.0f} {row.vgs:6.3f} {row.gate:6.3f} "
                     f"{row.corner.vdd:6.3f} {row.margin * 1e3:6.0f}m  {'yes' if row.ok else 'NO'}")
    low = worst(rows)
    wl_now = width_over_length(point)
    lines.append(f"worst: {low.corner.name}, margin {low.margin * 1e3:.0f} mV; W/L now {wl_now:.2f}, "
                 f"W/L that just meets the ceiling there {size(low, wl_now):.2f}")

    lines.append(f"incremental R at V_DS = I_B R_F against R at V_DS = 0, I_B of the input stage (Nx "
                 f"{point.input_stage.nx}, {point.input_stage.ic:g} mA) from the kit's npn13G2")
    for row, table in zip(rows[:len(corners)], every):
        base = point.input_stage.nx * table.base_unit
        shifted = incremental(point, row.corner, row.vgs, base * row.target)
        centred = incremental(point, row.corner, row.vgs, 0.0)
        lines.append(f"{row.corner.name:<28} I_B {base * 1e6:4.1f} uA  V_DS {base * row.target * 1e3:5.1f} mV  "
                     f"R {shifted:6.0f} against {centred:6.0f} ohm ({(shifted / centred - 1) * 100:+.2f} %)")
    runs = len(all_corners) + 2 * len(corners)
    lines.append(f"ngspice runs: {runs}; one full triode table took {seconds:.1f} s")
    return "\n".join(lines), rows
