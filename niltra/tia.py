import math
import os
import tempfile
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from niltra import hbt, netlist, sizing, spice, triode

IBIAS = 50e-6
PHOTOCURRENT = 50e-6
C_SOURCE = 200e-15
C_LOAD = 100e-15
MIDBAND = 1e6
NOISE_FREQUENCY = 10e6
Y_FREQUENCY = 100e6
TOP_FREQUENCY = 50e9
GAIN_LIMIT = 20.0
PEAKING_LIMIT = 1.0
VCE_LIMIT = hbt.VCE_LIMIT
RC_SHARE = 0.95
TARGET_BANDWIDTH = 400e6
C_F_UNITS_MIN = 4
C_F_UNITS_MAX = 200
C_U_UNITS = 240
LOCK_SWEEP = (0.6, 2.6, 0.002)
VBE_GUESS = 0.85
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MARKER = "# written by niltra size from the lines above; rerun it rather than editing below"

# designer choices of tia_core other than R_C (um, pF)
FIXED = {
    "follower_nx": 4,
    "replica_nx": 1,
    "r_filter": {"model": "rhigh", "w": 0.5, "l": 60.0},
    "bias_diode": {"model": "sg13_hv_nmos", "w": 4.0, "l": 2.0, "ng": 1},
    "bias_sink": {"model": "sg13_hv_nmos", "w": 4.0, "l": 2.0, "ng": 1},
    "bias_pdiode": {"model": "sg13_hv_pmos", "w": 40.0, "l": 2.0, "ng": 4},
    "follower_sink": {"model": "sg13_hv_nmos", "w": 80.0, "l": 2.0, "ng": 20},
    "replica_source": {"model": "sg13_hv_pmos", "w": 200.0, "l": 2.0, "ng": 20},
    "load_source": {"model": "sg13_hv_pmos", "w": 20.0, "l": 1.0, "ng": 4},
    "cascode_source": {"model": "sg13_hv_pmos", "w": 10.0, "l": 2.0, "ng": 1},
    "cascode_diode": {"model": "sg13_hv_nmos", "w": 8.0, "l": 2.0, "ng": 1},
    "copy_source": {"model": "sg13_hv_pmos", "w": 10.0, "l": 2.0, "ng": 1},
    "copy_sink": {"model": "sg13_hv_nmos", "w": 8.0, "l": 2.0, "ng": 1},
    "servo_tail": {"model": "sg13_hv_pmos", "w": 4.0, "l": 2.0, "ng": 1},
    "servo_pair": {"model": "sg13_hv_pmos", "w": 2.0, "l": 1.0, "ng": 1},
    "servo_load": {"model": "sg13_hv_nmos", "w": 2.0, "l": 8.0, "ng": 1},
    "cascode_cap": {"model": "cap_cmim", "c": 1.4},
    "filter_cap": {"model": "cap_cmim", "c": 0.6},
    "servo_cap": {"model": "cap_cmim", "c": 1.4},
}
R_C_MODEL = "rppd"
R_C_WIDTH = 1.0
# order of the written block
ORDER = ("follower_nx", "replica_nx", "r_c", "r_filter") + sizing.TIA_CORE_MOS + sizing.TIA_CORE_CAP


class TiaError(Exception):
    pass


@dataclass(frozen=True)
class Currents:
    q1: float
    follower: float
    replica: float
    cascode: float
    copy: float
    servo: float
    reference: float

    @property
    def idd(self):
        return self.q1 + self.follower + self.replica + self.cascode + self.copy + self.servo + self.reference


@dataclass(frozen=True)
class Devices:
    corner: spice.Corner
    gm1: float
    beta1: float
    gm3: float
    beta3: float
    v_in: float
    v_cas: float
    v_c1: float
    v_x: float
    v_out: float
    v_e3: float
    v_sd: float
    v_bg: float
    ib1: float
    r_b1: float
    c_pi1: float
    c_mu1: float
    c_pi3: float
    c_mu3: float
    c_out2: float
    c_rc: float
    c_mx: float
    g_mx: float
    c_mf: float
    g_mf: float
    c_copy: float
    copy_noise: float
    c_el_fb: float
    c_el_in: float
    c_el_out: float
    r_el: float
    vgs_lock: float

    @property
    def vbe2(self):
        return self.v_cas - self.v_c1

    @property
    def vbe3(self):
        return self.v_x - self.v_out

    @property
    def vbe4(self):
        return self.corner.vdd - self.v_e3

    @property
    def vbe_stack(self):
        return self.v_cas - self.v_sd


@dataclass(frozen=True)
class Stage:
    # one corner's network: R_F, C_F and R_C at that corner
    devices: Devices
    r_f: float
    c_f: float
    r_c: float

    @property
    def temperature(self):
        return self.devices.corner.temp + hbt.ZERO_C

    @property
    def r_pi1(self):
        return self.devices.beta1 / self.devices.gm1

    @property
    def c_in(self):
        # Q2 carries Q1's current at the same Nx, so C_mu1 sees a Miller factor of 2
        d = self.devices
        return C_SOURCE + d.c_pi1 + 2.0 * d.c_mu1 + d.c_el_in + d.c_copy

    @property
    def c_feedback(self):
        return self.c_f + self.devices.c_el_fb

    @property
    def c_x(self):
        d = self.devices
        return d.c_rc + d.c_mx + d.c_out2 + d.c_mu3

    @property
    def c_out(self):
        d = self.devices
        return C_LOAD + d.c_mf + d.c_el_out

    @property
    def emitter_load(self):
        return 1.0 / (self.devices.g_mf + 1.0 / (self.r_f + self.r_pi1))

    @property
    def follower_gain(self):
        g = self.devices.gm3 * (1.0 + 1.0 / self.devices.beta3)
        return g * self.emitter_load / (1.0 + g * self.emitter_load)

    @property
    def follower_input(self):
        d = self.devices
        return d.beta3 / d.gm3 * (1.0 + d.gm3 * (1.0 + 1.0 / d.beta3) * self.emitter_load)

    @property
    def r_x(self):
        return 1.0 / (1.0 / self.r_c + self.devices.g_mx + 1.0 / self.follower_input)

    @property
    def loop_gain(self):
        return self.devices.gm1 * self.r_x * self.follower_gain


@dataclass(frozen=True)
class Prediction:
    corner: spice.Corner
    zt_dbohm: float
    bw_mhz: float
    peaking_db: float
    inoise_pa: float
    vce_max_v: float
    vce_device: str
    vce_photo_v: float
    vce_photo_device: str
    idd_ma: float
    loop_gain: float
    r_f: float
    r_c: float
    rc_share: float
    noise_terms: dict
    stage: Stage

    @property
    def vce_worst(self):
        return max(self.vce_max_v, self.vce_photo_v)


# hand formulas

def transimpedance(r_f, gain):
    return r_f * gain / (1.0 + gain)


def dbohm(value):
    return 20.0 * math.log10(value)


def thermal(resistance, kelvin):
    return 4.0 * BOLTZMANN * kelvin / resistance


def input_noise(r_f, r_c, r_b, ib, ic, gm, g_pi, c_pi, c_rest, copy, kelvin, frequency=NOISE_FREQUENCY):
    # densities in A^2/Hz at IN; c_rest is every capacitance at IN but C_pi, feedback included
    w = 2.0 * math.pi * frequency
    outside = complex(1.0 / r_f, w * c_rest)
    total = outside + complex(g_pi, w * c_pi)
    terms = {
        "R_F": thermal(r_f, kelvin),
        "I_B": 2.0 * CHARGE * ib,
        "copy": copy ** 2,
        "I_C": 2.0 * CHARGE * ic * abs(total) ** 2 / gm ** 2,
        "r_B": 4.0 * BOLTZMANN * kelvin * r_b * abs(outside) ** 2,
        "R_C": thermal(r_c, kelvin) * abs(total) ** 2 / gm ** 2,
    }
    return math.sqrt(sum(terms.values())), terms


def response(stage, frequencies):
    # nodal solve of IN, X and OUT with 1 A into IN; returns OUT's voltage
    d = stage.devices
    result = []
    for frequency in np.atleast_1d(frequencies):
        s = 2j * math.pi * frequency
        feedback = 1.0 / stage.r_f + s * stage.c_feedback
        follower = d.gm3 / d.beta3 + s * d.c_pi3
        matrix = np.zeros((3, 3), complex)
        matrix[0, 0] = d.gm1 / d.beta1 + s * stage.c_in + feedback
        matrix[0, 2] = -feedback
        matrix[1, 0] = d.gm1
        matrix[1, 1] = 1.0 / stage.r_c + d.g_mx + s * stage.c_x + follower
        matrix[1, 2] = -follower
        matrix[2, 0] = -feedback
        matrix[2, 1] = -(d.gm3 + follower)
        matrix[2, 2] = d.gm3 + follower + d.g_mf + s * stage.c_out + feedback
        result.append(np.linalg.solve(matrix, np.array([1.0, 0.0, 0.0]))[2])
    return np.array(result)


def bandwidth(stage, top=TOP_FREQUENCY):
    frequencies = np.logspace(math.log10(MIDBAND), math.log10(top), 1200)
    magnitude = 20.0 * np.log10(np.abs(response(stage, frequencies)))
    below = np.nonzero(magnitude < magnitude[0] - 3.0)[0]
    if below.size == 0:
        raise TiaError(f"{stage.devices.corner.name}: no -3 dB point under {top / 1e9:g} GHz")
    index = below[0]
    edge = magnitude[0] - 3.0
    # interpolate in log frequency
    low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
    fraction = (magnitude[index - 1] - edge) / (magnitude[index - 1] - magnitude[index])
    peaking = max(0.0, float(np.max(magnitude) - magnitude[0]))
    return 10.0 ** (low + fraction * (high - low)), peaking


# corners of the kit

def cap_factors():
    return triode.cap_factors()


def unit_capacitance(unit, factor):
    # area part scaled by the cap corner, edge part not
    limits = sizing.KITS["ihp-sg13g2"]["cap"][unit.model]
    return (limits["cspec"] * unit.side ** 2 * factor + limits["cperimeter"] * 4 * unit.side) * 1e-12


def feedback_resistance(point, factor):
    return 1.0 / (point.pretune.f_c * 1e6 * point.cap_array.c_u_units * unit_capacitance(point.cap_array.unit, factor))


def feedback_capacitance(point, factor, units=None):
    units = point.cap_array.c_f_units if units is None else units
    return units * unit_capacitance(point.cap_array.unit, factor)


def currents(point):
    core = point.tia_core
    reference = core.ratio("bias_diode", "bias_sink") * IBIAS
    cascode = core.ratio("bias_pdiode", "cascode_source") * reference
    tail, diode = core["servo_tail"], core["bias_pdiode"]
    # the servo tail shares no finger width with the diode, so its share is by W/L
    servo = (tail.w / tail.l) / (diode.w / diode.l) * reference
    return Currents(q1=point.input_stage.ic * 1e-3,
                    follower=core.ratio("bias_diode", "follower_sink") * IBIAS,
                    replica=core.ratio("bias_pdiode", "replica_source") * reference,
                    cascode=cascode,
                    copy=core.ratio("cascode_source", "copy_source") * cascode,
                    servo=servo,
                    reference=reference)


def vce(devices, photocurrent=0.0, r_f=0.0):
    # OUT sits at V(IN) less the photocurrent's drop on R_F
    d = devices
    out = d.v_in - photocurrent * r_f
    x = out + d.vbe3
    values = {"Q1": d.v_cas - d.vbe2, "Q2": x - d.v_c1, "Q3": d.v_e3 - out, "Q4": d.vbe4,
              "QR": d.v_in, "QS": d.vbe_stack}
    return {name: round(value, 6) for name, value in values.items()}


def rc_current(devices, r_c, photocurrent, r_f):
    return (devices.corner.vdd - devices.v_in - devices.vbe3 + photocurrent * r_f) / r_c


def rc_corner(point, factors, corner):
    return point.tia_core["r_c"].resistance * factors[corner.res]


# ngspice figures

FIGURES = ("v_in", "v_cas", "v_c1", "v_x", "v_out", "v_e3", "v_sd", "v_b1", "v_e1", "v_bg", "v_gmf", "ib1",
           "ib2", "ib3", "ic2", "i_rc", "i_mx", "i_copy", "rise1", "rise2", "rise3", "ic_h1", "gx1", "rbx1",
           "b11_1", "c_mu1", "b11_3", "c_mu3", "c_out2", "c_rc", "c_mx", "g_mx", "c_mf", "g_mf", "c_copy",
           "copy_noise")
ELEMENT_FIGURES = ("vgs_lock", "v_in", "c_el_fb", "r_el", "c_el_in", "c_el_out")


def require(point):
    for section in ("tia_core", "cap_array"):
        if getattr(point, section) is None:
            raise TiaError(f"{point.path}: {section} missing (run niltra size on it first)")


def check_density(point, flow):
    density = flow.replica / point.tia_core.replica_nx
    if abs(density * point.input_stage.nx / flow.q1 - 1.0) > 0.01:
        raise TiaError(f"{point.path}: the replica runs {density * 1e6:.1f} uA per Nx, Q1 "
                       f"{flow.q1 / point.input_stage.nx * 1e6:.1f} uA, so V(IN) does not set I_C")


def device_deck(point, corner):
    flow = currents(point)
    check_density(point, flow)
    core = point.tia_core
    return spice.render("tia_devices.sp.j2", corner=corner, d=core, nx=point.input_stage.nx,
                        replica_nx=core.replica_nx, follower_nx=core.follower_nx, ie1=f"{flow.q1:.6g}",
                        i_ref=f"{flow.reference:.6g}", i_replica=f"{flow.replica:.6g}",
                        i_cascode=f"{flow.cascode:.6g}", i_follower=f"{flow.follower:.6g}",
                        frequency=Y_FREQUENCY, noise_frequency=NOISE_FREQUENCY, vbe_guess=VBE_GUESS)


def element_deck(point, corner, r_f):
    flow = currents(point)
    return spice.render("tia_element.sp.j2", corner=corner, cell=netlist.render(point, "sr_cell"),
                        replica_nx=point.tia_core.replica_nx, i_replica=f"{flow.replica:.6g}",
                        r_f=f"{r_f:.6g}", sweep=LOCK_SWEEP, frequency=Y_FREQUENCY)


def read_devices(corner, figures, gm1, beta1, gm3, beta3, flow, r_f):
    def bad(message):
        return TiaError(f"{corner.name}: {message}")

    f = figures
    if abs(f["ic_h1"] / flow.q1 - 1.0) > 0.01:
        raise bad(f"the held Q1 carries {f['ic_h1'] * 1e3:.3f} mA against {flow.q1 * 1e3:.3f} mA")
    if not 0.0 < f["v_bg"] < corner.vdd:
        raise bad(f"the load source's gate sits at {f['v_bg']:.3f} V, so R_C alone carries more than I_C")
    if not 0.0 < f["v_gmf"] < corner.vdd:
        raise bad(f"the follower sink's gate sits at {f['v_gmf']:.3f} V")
    for name in ("v_in", "v_cas", "v_c1", "v_x", "v_e3", "v_sd"):
        if not 0.0 < f[name] < corner.vdd:
            raise bad(f"{name} = {f[name]:.3f} V is outside the supply")
    f = dict(f, c_pi1=f["b11_1"] - f["c_mu1"], c_pi3=f["b11_3"] - f["c_mu3"])
    for name in ("ib1", "ib2", "ib3", "gx1", "rbx1", "c_pi1", "c_mu1", "c_pi3", "c_mu3", "c_out2", "c_mx",
                 "c_mf", "copy_noise"):
        if not f[name] > 0.0:
            raise bad(f"{name} = {f[name]:.4g} is not positive")
    if abs(f["r_el"] / r_f - 1.0) > 0.05:
        raise bad(f"the element's R at {Y_FREQUENCY / 1e6:g} MHz is {f['r_el']:.0f} ohm against its lock "
                  f"at {r_f:.0f} ohm")
    return Devices(corner=corner, gm1=gm1, beta1=beta1, gm3=gm3, beta3=beta3, v_in=f["v_in"], v_cas=f["v_cas"],
                   v_c1=f["v_c1"], v_x=f["v_x"], v_out=f["v_out"], v_e3=f["v_e3"], v_sd=f["v_sd"], v_bg=f["v_bg"], ib1=f["ib1"],
                   r_b1=f["rbx1"] + 1.0 / f["gx1"], c_pi1=f["c_pi1"], c_mu1=f["c_mu1"], c_pi3=f["c_pi3"],
                   c_mu3=f["c_mu3"], c_out2=f["c_out2"], c_rc=f["c_rc"], c_mx=f["c_mx"], g_mx=f["g_mx"],
                   c_mf=f["c_mf"], g_mf=f["g_mf"], c_copy=f["c_copy"], copy_noise=f["copy_noise"],
                   c_el_fb=f["c_el_fb"], c_el_in=f["c_el_in"], c_el_out=f["c_el_out"], r_el=f["r_el"],
                   vgs_lock=f["vgs_lock"])


def measure(point, corners, ngspice="ngspice"):
    # one device deck per corner and one gm table per HBT corner and size, all side by side
    require(point)
    flow = currents(point)
    capacitance = cap_factors()
    targets = [feedback_resistance(point, capacitance[corner.cap]) for corner in corners]
    count = len(hbt.SPREAD)
    pairs = {}
    for corner in corners:
        device = hbt.device_corner(corner)
        pairs[(device, point.input_stage.nx, flow.q1)] = None
        pairs[(device, point.tia_core.follower_nx, flow.follower)] = None
    pairs = list(pairs)
    jobs = [(hbt.gm_deck(device, nx, ic), f"tia_gm_{device.name}_nx{nx}_{ic * 1e6:.0f}u", hbt.expected(count),
             None, ngspice) for device, nx, ic in pairs]
    for corner, target in zip(corners, targets):
        jobs.append((device_deck(point, corner), f"tia_devices_{corner.name}", FIGURES, None, ngspice))
        jobs.append((element_deck(point, corner, target), f"tia_element_{corner.name}", ELEMENT_FIGURES, None,
                     ngspice))
    results = spice.run_many(jobs)

    gains = {}
    for (device, nx, ic), figures in zip(pairs, results):
        table = hbt.read_table(device, nx, figures, count)
        fitted = hbt.fit(table.ic, table.gm, table.beta, table.junction)
        gains[(device, nx, ic)] = (hbt.gm_at(table, fitted, ic), float(table.beta[table.index(ic)]))
    found = []
    decks = results[len(pairs):]
    for corner, target, figures, element in zip(corners, targets, decks[0::2], decks[1::2]):
        if abs(element["v_in"] - figures["v_in"]) > 1e-4:
            raise TiaError(f"{corner.name}: V(IN) is {figures['v_in']:.4f} V in the device deck and "
                           f"{element['v_in']:.4f} V in the element deck")
        figures = dict(figures, **{name: element[name] for name in ELEMENT_FIGURES if name != "v_in"})
        device = hbt.device_corner(corner)
        gm1, beta1 = gains[(device, point.input_stage.nx, flow.q1)]
        gm3, beta3 = gains[(device, point.tia_core.follower_nx, flow.follower)]
        found.append(read_devices(corner, figures, gm1, beta1, gm3, beta3, flow, target))
    return found


# prediction

def predict(point, devices, factors=None, c_f_units=None):
    factors = factors or {"res": hbt.rppd_factors(), "cap": cap_factors()}
    corner = devices.corner
    r_f = feedback_resistance(point, factors["cap"][corner.cap])
    c_f = feedback_capacitance(point, factors["cap"][corner.cap], c_f_units)
    r_c = rc_corner(point, factors["res"], corner)
    stage = Stage(devices, r_f, c_f, r_c)
    gain = stage.loop_gain
    edge, peaking = bandwidth(stage)
    c_rest = stage.c_in - devices.c_pi1 + stage.c_feedback
    noise, terms = input_noise(r_f, r_c, devices.r_b1, devices.ib1, point.input_stage.ic * 1e-3, devices.gm1,
                               devices.gm1 / devices.beta1, devices.c_pi1, c_rest, devices.copy_noise,
                               stage.temperature)
    quiet = hbt.check_vce(vce(devices))
    lit = hbt.check_vce(vce(devices, PHOTOCURRENT, r_f))
    share = rc_current(devices, r_c, PHOTOCURRENT, r_f) / (point.input_stage.ic * 1e-3)
    return Prediction(corner=corner, zt_dbohm=dbohm(transimpedance(r_f, gain)), bw_mhz=edge / 1e6,
                      peaking_db=peaking, inoise_pa=noise * 1e12, vce_max_v=quiet.vce, vce_device=quiet.device,
                      vce_photo_v=lit.vce, vce_photo_device=lit.device, idd_ma=currents(point).idd * 1e3,
                      loop_gain=gain, r_f=r_f, r_c=r_c, rc_share=share,
                      noise_terms={name: math.sqrt(value) * 1e12 for name, value in terms.items()}, stage=stage)


def predictions(point, corners, ngspice="ngspice"):
    factors = {"res": hbt.rppd_factors(), "cap": cap_factors()}
    return [predict(point, devices, factors) for devices in measure(point, corners, ngspice)]


# checks

def check_peaking(value, limit=PEAKING_LIMIT):
    number = sizing.check_number("peaking", value, TiaError, positive=False)
    return number <= limit + 1e-9


def check_gain(value, limit=GAIN_LIMIT):
    number = sizing.check_number("loop gain", value, TiaError)
    return number >= limit - 1e-9


def zt_window(path=spice.LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TiaError(f"{path}: {error}") from None
    for row in data.get("spec", []):
        if row.get("name") == "transimpedance" and "min" in row and "max" in row:
            return float(row["min"]), float(row["max"])
    raise TiaError(f"{path}: no transimpedance row with min and max")


def worst(rows, window=None):
    if not rows:
        raise TiaError("no corner predictions")
    low, high = window or zt_window()
    return {
        "zt_dbohm": min(rows, key=lambda row: min(row.zt_dbohm - low, high - row.zt_dbohm)),
        "bw_mhz": min(rows, key=lambda row: row.bw_mhz),
        "inoise_pa": max(rows, key=lambda row: row.inoise_pa),
        "vce_max_v": max(rows, key=lambda row: row.vce_worst),
    }


def failures(rows):
    found = []
    for row in rows:
        name = row.corner.name
        for label, check in (("", hbt.check_vce({row.vce_device: row.vce_max_v})),
                             (" with photocurrent", hbt.check_vce({row.vce_photo_device: row.vce_photo_v}))):
            if not check.ok:
                found.append(f"{name}: {check.device} V_CE {check.vce:.3f} V{label} is over {VCE_LIMIT} V")
        if not check_peaking(row.peaking_db):
            found.append(f"{name}: peaking {row.peaking_db:.2f} dB is over {PEAKING_LIMIT} dB")
        if not check_gain(row.loop_gain):
            found.append(f"{name}: loop gain {row.loop_gain:.2f} is under {GAIN_LIMIT:g}")
    return found


def report(point, corners, ngspice="ngspice"):
    rows = predictions(point, corners, ngspice)
    picked = worst(rows)
    lines = [f"tia_core at {point.path}: R_F = 1/(f_c C_u), C_F {point.cap_array.c_f_units} units, "
             f"R_C {point.tia_core['r_c'].resistance:.0f} ohm at res typ, {C_SOURCE * 1e15:.0f} fF source, "
             f"{C_LOAD * 1e15:.0f} fF load",
             f"{'corner':<8} {'R_F':>6} {'Z_T':>6} {'bw':>6} {'peak':>5} {'noise':>6} {'V_CE max':>11} "
             f"{'with I_ph':>11} {'idd':>5} {'A':>6} {'I_RC/I_C':>8}"]
    for row in rows:
        lines.append(f"{row.corner.name:<8} {row.r_f:6.0f} {row.zt_dbohm:6.2f} {row.bw_mhz:6.0f} "
                     f"{row.peaking_db:5.2f} {row.inoise_pa:6.2f} {row.vce_max_v:6.3f} {row.vce_device:>4} "
                     f"{row.vce_photo_v:6.3f} {row.vce_photo_device:>4} {row.idd_ma:5.2f} {row.loop_gain:6.2f} "
                     f"{row.rc_share:8.2f}")
    lines.append("ohm, dBohm at 1 MHz, MHz, dB, pA/rtHz at 10 MHz, V and mA; I_ph = "
                 f"{PHOTOCURRENT * 1e6:.0f} uA, I_RC/I_C with I_ph")
    lines.append("worst: " + ", ".join(f"{name} at {row.corner.name}" for name, row in picked.items()))
    lines.append("noise terms, pA/rtHz: " + "; ".join(
        f"{row.corner.name} " + " ".join(f"{name} {value:.2f}" for name, value in row.noise_terms.items())
        for row in rows))
    return "\n".join(lines), rows, failures(rows)


# sizing

def res_length(resistance, width=R_C_WIDTH, model=R_C_MODEL):
    # rppd length on the 5 nm grid, rounded up so the value is at least the one asked for
    limits = sizing.KITS["ihp-sg13g2"]["res"][model]
    length = (resistance - 2 * limits["contact"] / width) * (width + limits["dw"]) / limits["rsh"]
    steps = math.ceil(round(length / sizing.GRID_UM, 6))
    return max(steps * sizing.GRID_UM, limits["lmin"])


def make_res(length, width=R_C_WIDTH, model=R_C_MODEL):
    limits = sizing.KITS["ihp-sg13g2"]["res"][model]
    return sizing.Res("r_c", model, limits["pcell"], width, round(length, 3), limits["rsh"], limits["contact"],
                      limits["dw"])


def fixed_core(kit, r_c):
    node = dict(FIXED, r_c=r_c)
    return sizing._read_tia_core(node, sizing.KITS[kit])


def with_core(point, length, c_u_units, c_f_units):
    core = fixed_core(point.kit, {"model": R_C_MODEL, "w": R_C_WIDTH, "l": round(length, 3)})
    array = sizing._read_cap_array({"model": "cap_cmim", "c_u_units": c_u_units, "c_f_units": c_f_units},
                                   sizing.KITS[point.kit], point.pretune)
    return replace(point, tia_core=core, cap_array=array)


def required_rc(point, devices, factors, photocurrent=PHOTOCURRENT):
    # R_C at res typ for A = 20 at this corner, and for R_C's own current at 0.95 I_C
    corner = devices.corner
    factor = factors["res"][corner.res]
    stage = Stage(devices, feedback_resistance(point, factors["cap"][corner.cap]), 0.0, 1.0)
    conductance = devices.gm1 * stage.follower_gain / GAIN_LIMIT - devices.g_mx - 1.0 / stage.follower_input
    if conductance <= 0:
        raise TiaError(f"{corner.name}: no R_C gives a loop gain of {GAIN_LIMIT:g}")
    for_gain = 1.0 / conductance / factor
    drop = corner.vdd - devices.v_in - devices.vbe3 + photocurrent * stage.r_f
    for_current = drop / (RC_SHARE * point.input_stage.ic * 1e-3) / factor
    return for_gain, for_current


def size(point, corners, passes=3, ngspice="ngspice"):
    factors = {"res": hbt.rppd_factors(), "cap": cap_factors()}
    c_u_units = point.cap_array.c_u_units if point.cap_array else C_U_UNITS
    c_f_units = point.cap_array.c_f_units if point.cap_array else C_F_UNITS_MIN
    length = point.tia_core["r_c"].l if point.tia_core else res_length(1300.0)
    every = hbt.crossings(corners)
    for _ in range(passes):
        trial = with_core(point, length, c_u_units, c_f_units)
        found = measure(trial, every, ngspice)
        gain_rows = [required_rc(trial, devices, factors)[0] for devices in found]
        current_rows = [required_rc(trial, devices, factors)[1] for devices in found[:len(corners)]]
        # the crossings hold R_C's current under 0.95 I_C without photocurrent as well, because at a
        # hot, low-rppd crossing a smaller R_C leaves the load source without current and Q1 without its bias
        dark_rows = [required_rc(trial, devices, factors, 0.0)[1] for devices in found[len(corners):]]
        chosen = res_length(max(gain_rows + current_rows + dark_rows))
        if abs(chosen - length) < 1e-9:
            break
        length = chosen
    else:
        raise TiaError(f"R_C did not settle in {passes} passes (last l {length:.3f} um)")

    # C_F by the tt bandwidth, all in Python on the devices already measured
    first = found[0]
    options = []
    for units in range(C_F_UNITS_MIN, C_F_UNITS_MAX + 1):
        row = predict(trial, first, factors, units)
        options.append((abs(row.bw_mhz * 1e6 - TARGET_BANDWIDTH), units, row.bw_mhz))
    _, c_f_units, edge = min(options)
    sized = with_core(point, length, c_u_units, c_f_units)
    rows = [predict(sized, devices, factors) for devices in found]
    return sized, rows, {"gain": gain_rows, "current": current_rows, "dark": dark_rows, "bandwidth": edge}


def number_text(value):
    if isinstance(value, int):
        return str(value)
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def block(point):
    core, array = point.tia_core, point.cap_array
    lines = ["tia_core:"]
    for role in ORDER:
        if role in ("follower_nx", "replica_nx"):
            lines.append(f"  {role}: {getattr(core, role)}")
            continue
        device = core[role]
        fields = {"model": device.model}
        if isinstance(device, sizing.Mos):
            fields.update(w=device.w, l=device.l, ng=device.ng)
        elif isinstance(device, sizing.Res):
            fields.update(w=device.w, l=device.l)
        else:
            fields.update(c=device.c)
        lines.append(f"  {role}: {{" + ", ".join(f"{key}: {value if key == 'model' else number_text(value)}"
                                                for key, value in fields.items()) + "}")
    lines += ["cap_array:", f"  model: {array.model}", f"  c_u_units: {array.c_u_units}",
              f"  c_f_units: {array.c_f_units}"]
    return "\n".join(lines) + "\n"


def rewrite(text, point):
    kept = []
    for line in text.splitlines():
        if line.strip() == MARKER:
            break
        kept.append(line)
    while kept and not kept[-1].strip():
        kept.pop()
    return "\n".join(kept) + "\n\n" + MARKER + "\n" + block(point)


def write(source, target, point):
    target = Path(target)
    text = rewrite(Path(source).read_text(), point)
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.", suffix=".yaml")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        sizing.load(temporary)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise
    return target


def size_report(path, out, corners, ngspice="ngspice"):
    point = sizing.load(path)
    sized, rows, needs = size(point, corners, ngspice=ngspice)
    write(path, out or path, sized)
    r_c = sized.tia_core["r_c"]
    lines = [f"R_C: rppd w {r_c.w:g} um, l {r_c.l:.3f} um, {r_c.resistance:.0f} ohm at res typ; needed "
             f"{max(needs['gain']):.0f} ohm for A >= {GAIN_LIMIT:g} over {len(needs['gain'])} corners and "
             f"crossings, {max(needs['current']):.0f} ohm for I_RC <= {RC_SHARE} I_C with "
             f"{PHOTOCURRENT * 1e6:.0f} uA of photocurrent at the corners, {max(needs['dark']):.0f} ohm for the "
             f"same without photocurrent at the crossings",
             f"C_F: {sized.cap_array.c_f_units} of {sized.cap_array.c_u_units} units "
             f"({sized.cap_array.c_f * 1e3:.1f} fF), tt bandwidth {needs['bandwidth']:.0f} MHz",
             f"wrote {out or path}"]
    changed = []
    if point.tia_core is not None:
        for role in sizing.TIA_CORE_MOS + sizing.TIA_CORE_CAP + sizing.TIA_CORE_RES:
            if point.tia_core[role] != sized.tia_core[role]:
                changed.append(role)
    if point.cap_array is not None and point.cap_array != sized.cap_array:
        changed.append("cap_array")
    if changed:
        lines.append("changed from the input: " + ", ".join(changed))
    return "\n".join(lines), rows
