import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml


class SizingError(Exception):
    def __init__(self, key, message):
        super().__init__(f"{key}: {message}")
        self.key = key


# kit data: model names, PCell names and the PCells' own limits (um, pF)
KITS = {
    "ihp-sg13g2": {
        "mos": {
            "sg13_hv_nmos": {"pcell": "nmosHV", "lmin": 0.45, "wmin": 0.3},
            "sg13_hv_pmos": {"pcell": "pmosHV", "lmin": 0.4, "wmin": 0.3},
        },
        "cap": {
            "cap_cmim": {"pcell": "cmim", "cspec": 1.5e-3, "cperimeter": 4.0e-5, "side_min": 1.14, "cmax": 8.0},
        },
        # sheet ohm/sq, end contact ohm um, width offset um
        "res": {
            "rppd": {"pcell": "rppd", "rsh": 260.0, "contact": 35.0, "dw": 0.006, "wmin": 0.5, "lmin": 0.5},
            "rhigh": {"pcell": "rhigh", "rsh": 1360.0, "contact": 80.0, "dw": -0.04, "wmin": 0.5, "lmin": 0.5},
        },
        "hbt": {
            "npn13G2": {"pcell": "npn13G2", "nx_max": 10},
        },
    },
}

SR_CELL_MOS = ("triode_in", "triode_out", "transfer", "pretune", "gate_switch", "gate_dummy")
SR_CELL_CAP = ("hold_cap",)
TIA_CORE_MOS = ("bias_diode", "bias_sink", "bias_pdiode", "follower_sink", "replica_source", "load_source",
                "cascode_source", "cascode_diode", "copy_source", "copy_sink", "servo_tail", "servo_pair",
                "servo_load")
TIA_CORE_CAP = ("cascode_cap", "filter_cap", "servo_cap")
TIA_CORE_RES = ("r_c", "r_filter")
TIA_CORE_HBT = ("follower_nx", "replica_nx")
# the mirror pairs whose finger widths must agree, so that their ratio is a finger count
TIA_CORE_MIRRORS = (("bias_diode", "bias_sink"), ("bias_diode", "follower_sink"),
                    ("bias_pdiode", "replica_source"), ("bias_pdiode", "cascode_source"),
                    ("cascode_source", "copy_source"), ("cascode_diode", "copy_sink"))
GRID_UM = 0.005
# clockgen device classes and the only model each may use
PRETUNE_MOS = ("bias_diode", "bias_feed", "bias_pdiode", "replica_source", "rail_source", "rail_sink", "rail_switch",
               "drive_switch", "zero_switch", "cu_switch", "amp_tail", "amp_pair", "amp_load", "amp_gain",
               "amp_source", "track_switch", "buffer_tail", "buffer_pair", "buffer_load", "mos_cap", "az_invert_n",
               "az_invert_p", "null_tail", "null_pair", "servo_tail", "servo_pair", "servo_load", "servo_input",
               "servo_close", "servo_bottom", "servo_link", "az_delay_n", "az_delay_p")
PRETUNE_CAP = ("int_cap", "comp_cap", "hold_cap", "gate_cap", "ref_cap", "null_cap", "servo_cap")
PRETUNE_RES = ("rail_res", "zero_res")
PRETUNE_COUNTS = ("high_caps", "low_caps", "sum_caps")
PRETUNE_MIRRORS = (("bias_diode", "bias_feed"), ("bias_diode", "rail_sink"), ("bias_diode", "buffer_tail"),
                   ("bias_pdiode", "replica_source"), ("bias_pdiode", "rail_source"), ("bias_pdiode", "amp_tail"),
                   ("bias_pdiode", "amp_source"), ("bias_pdiode", "null_tail"), ("bias_pdiode", "servo_tail"))
CLOCKGEN_MOS = {"logic_n": "sg13_hv_nmos", "logic_p": "sg13_hv_pmos", "delay_n": "sg13_hv_nmos",
                "delay_p": "sg13_hv_pmos", "driver_n": "sg13_hv_nmos", "driver_p": "sg13_hv_pmos",
                "weak_n": "sg13_hv_nmos", "weak_p": "sg13_hv_pmos", "test_n": "sg13_hv_nmos",
                "test_p": "sg13_hv_pmos"}
CLOCKGEN_STAGES = ("phase_stages", "break_stages")
# a period of 2 n frames needs an n-stage ring, and 10 frames leave 8 strobes a window; the ring's
# self-correcting feedback (doc/clockgen.rst) is drawn for five stages, so a period is 40 cycles
CLOCKGEN_DIVIDE = 40
# the block's bias split: one reference into copies for tia_core and pretune
SR_TIA_MOS = ("bias_diode", "bias_sink", "bias_pdiode", "core_source", "pretune_source")
SR_TIA_MIRRORS = (("bias_diode", "bias_sink"), ("bias_pdiode", "core_source"), ("bias_pdiode", "pretune_source"))


@dataclass(frozen=True)
class Mos:
    role: str
    model: str
    pcell: str
    w: float
    l: float
    ng: int

    @property
    def finger(self):
        return self.w / self.ng

    def spice(self, count=1):
        # count units drawn as one device of count times the fingers
        return f"w={fmt_um(self.w * count)} l={fmt_um(self.l)} ng={self.ng * count}"


@dataclass(frozen=True)
class Cap:
    role: str
    model: str
    pcell: str
    c: float
    side: float

    def spice(self):
        return f"w={fmt_um(self.side)} l={fmt_um(self.side)}"


@dataclass(frozen=True)
class Res:
    role: str
    model: str
    pcell: str
    w: float
    l: float
    rsh: float
    contact: float
    dw: float

    @property
    def resistance(self):
        return self.rsh * self.l / (self.w + self.dw) + 2 * self.contact / self.w

    def spice(self):
        return f"w={fmt_um(self.w)} l={fmt_um(self.l)}"


@dataclass(frozen=True)
class TiaCore:
    devices: dict
    follower_nx: int
    replica_nx: int

    def __getitem__(self, role):
        return self.devices[role]

    def ratio(self, reference, output):
        # mirror ratio by finger count; the reader checks that finger widths and lengths agree
        return self.devices[output].ng / self.devices[reference].ng


@dataclass(frozen=True)
class CapArray:
    model: str
    c_u_units: int
    c_f_units: int
    unit: Cap

    @property
    def columns(self):
        return math.ceil(math.sqrt(self.c_u_units + self.c_f_units))

    @property
    def rows(self):
        return math.ceil((self.c_u_units + self.c_f_units) / self.columns)

    @property
    def dummies(self):
        # spare places of the active block, then a ring of one unit around it
        inner = self.columns * self.rows - self.c_u_units - self.c_f_units
        return inner + 2 * (self.columns + self.rows) + 4

    @property
    def c_f(self):
        return self.c_f_units * self.unit.c


@dataclass(frozen=True)
class Pretune:
    f_c: float
    c_u: float
    devices: dict = None
    counts: dict = None
    replica_nx: int = 1

    def __getitem__(self, role):
        return self.devices[role]

    def ratio(self, reference, output):
        return self.devices[output].ng / self.devices[reference].ng

    @property
    def v_test(self):
        # rail current times the rail resistor, 50 uA into the bias diode
        return 50e-6 * self.ratio("bias_pdiode", "rail_source") * self.devices["rail_res"].resistance

    @property
    def r_target(self):
        return 1.0 / (self.f_c * 1e6 * self.c_u * 1e-12)


@dataclass(frozen=True)
class InputStage:
    ic: float
    nx: int


@dataclass(frozen=True)
class Clockgen:
    divide: int
    phase_stages: int
    break_stages: int
    devices: dict

    @property
    def bits(self):
        return self.divide // 8

    def __getitem__(self, role):
        return self.devices[role]


@dataclass(frozen=True)
class SrTia:
    devices: dict

    def __getitem__(self, role):
        return self.devices[role]

    def ratio(self, reference, output):
        return self.devices[output].ng / self.devices[reference].ng


@dataclass(frozen=True)
class SizingPoint:
    path: str
    kit: str
    sr_cell: dict
    pretune: Pretune
    input_stage: InputStage
    tia_core: TiaCore = None
    cap_array: CapArray = None
    clockgen: Clockgen = None
    sr_tia: SrTia = None

    def devices(self, cell):
        return getattr(self, cell)


def fmt_um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def check_number(name, value, error, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise error(f"{name}: not a number ({value!r})")
    if positive and value <= 0:
        raise error(f"{name}: must be positive ({value!r})")
    return float(value)


def _number(node, path, key):
    if key not in node:
        raise SizingError(f"{path}.{key}", "missing")
    value = node[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{path}.{key}", f"not a number ({value!r})")
    if value <= 0:
        raise SizingError(f"{path}.{key}", f"must be positive ({value})")
    return float(value)


def _mapping(node, path, key):
    full = f"{path}.{key}" if path else key
    if key not in node:
        raise SizingError(full, "missing")
    value = node[key]
    if not isinstance(value, dict):
        raise SizingError(full, "not a mapping")
    return value


def _check_keys(node, path, allowed):
    for key in node:
        if key not in allowed:
            raise SizingError(f"{path}.{key}" if path else str(key), "unknown key")


KINDS = {"mos": "a MOS", "res": "a resistor", "cap": "a capacitor"}


def _model(node, path, kit, kind):
    model = node.get("model")
    if model is None:
        raise SizingError(f"{path}.model", "missing")
    if model not in kit[kind]:
        raise SizingError(f"{path}.model", f"{model!r} is not {KINDS[kind]} model of this kit")
    return model, kit[kind][model]


def _read_mos(node, path, role, kit):
    _check_keys(node, path, ("model", "w", "l", "ng"))
    model, limits = _model(node, path, kit, "mos")
    w = _number(node, path, "w")
    l = _number(node, path, "l")
    if "ng" not in node:
        raise SizingError(f"{path}.ng", "missing")
    ng = node["ng"]
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise SizingError(f"{path}.ng", f"must be a whole number of at least 1 ({ng!r})")
    if l < limits["lmin"] - 1e-9:
        raise SizingError(f"{path}.l", f"{l} um is under the kit's {limits['lmin']} um")
    if w / ng < limits["wmin"] - 1e-9:
        raise SizingError(f"{path}.w", f"finger width {w / ng:.3f} um is under {limits['wmin']} um")
    if not on_grid(w / ng, 0.01):
        raise SizingError(f"{path}.w", f"finger width {w / ng:.4f} um is not a multiple of 10 nm")
    if not on_grid(l, GRID_UM):
        raise SizingError(f"{path}.l", f"{l} um is not a multiple of 5 nm")
    return Mos(role, model, limits["pcell"], w, l, ng)


def _whole(node, path, key, low=1, high=None):
    if key not in node:
        raise SizingError(f"{path}.{key}", "missing")
    value = node[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < low or (high is not None and value > high):
        span = f"from {low} to {high}" if high is not None else f"of at least {low}"
        raise SizingError(f"{path}.{key}", f"must be a whole number {span} ({value!r})")
    return value


def _read_res(node, path, role, kit):
    _check_keys(node, path, ("model", "w", "l"))
    model, limits = _model(node, path, kit, "res")
    w = _number(node, path, "w")
    l = _number(node, path, "l")
    if w < limits["wmin"] - 1e-9:
        raise SizingError(f"{path}.w", f"{w} um is under the kit's {limits['wmin']} um")
    if l < limits["lmin"] - 1e-9:
        raise SizingError(f"{path}.l", f"{l} um is under the kit's {limits['lmin']} um")
    for key, value in (("w", w), ("l", l)):
        if not on_grid(value, GRID_UM):
            raise SizingError(f"{path}.{key}", f"{value} um is not a multiple of 5 nm")
    return Res(role, model, limits["pcell"], w, l, limits["rsh"], limits["contact"], limits["dw"])


def _read_cap(node, path, role, kit):
    _check_keys(node, path, ("model", "c"))
    model, limits = _model(node, path, kit, "cap")
    c = _number(node, path, "c")
    if c > limits["cmax"]:
        raise SizingError(f"{path}.c", f"{c} pF is over the PCell's {limits['cmax']} pF")
    # square plate on a 10 nm grid
    side = round(math.sqrt(c * 1e-12 / limits["cspec"]) * 1e6, 2)
    if side < limits["side_min"]:
        raise SizingError(f"{path}.c", f"{c} pF gives a plate under {limits['side_min']} um")
    return Cap(role, model, limits["pcell"], c, side)


def _read_sr_cell(node, kit):
    _check_keys(node, "sr_cell", SR_CELL_MOS + SR_CELL_CAP)
    devices = {}
    for role in SR_CELL_MOS:
        devices[role] = _read_mos(_mapping(node, "sr_cell", role), f"sr_cell.{role}", role, kit)
    for role in SR_CELL_CAP:
        devices[role] = _read_cap(_mapping(node, "sr_cell", role), f"sr_cell.{role}", role, kit)

    # same switches at both positions, so their resistance is tuned out with the channel
    transfer, pretune = devices["transfer"], devices["pretune"]
    if (transfer.model, transfer.w, transfer.l, transfer.ng) != (pretune.model, pretune.w, pretune.l, pretune.ng):
        raise SizingError("sr_cell.pretune", "must equal sr_cell.transfer")
    switch, dummy = devices["gate_switch"], devices["gate_dummy"]
    if dummy.model != switch.model or abs(dummy.l - switch.l) > 1e-9 or abs(2 * dummy.w - switch.w) > 1e-9:
        raise SizingError("sr_cell.gate_dummy", "must be the gate switch's model and l at half its w")
    low, high = devices["triode_in"], devices["triode_out"]
    if low.model != high.model or abs(low.l - high.l) > 1e-9:
        raise SizingError("sr_cell.triode_out", "must have the model and l of sr_cell.triode_in")
    return devices


def _read_devices(node, section, kit, mos, caps, resistors):
    devices = {}
    for role in mos:
        devices[role] = _read_mos(_mapping(node, section, role), f"{section}.{role}", role, kit)
    for role in caps:
        devices[role] = _read_cap(_mapping(node, section, role), f"{section}.{role}", role, kit)
    for role in resistors:
        devices[role] = _read_res(_mapping(node, section, role), f"{section}.{role}", role, kit)
    return devices


def _check_mirrors(devices, section, pairs):
    for reference, output in pairs:
        first, second = devices[reference], devices[output]
        if (first.model, round(first.finger, 6), first.l) != (second.model, round(second.finger, 6), second.l):
            raise SizingError(f"{section}.{output}", f"must have the model, finger width and l of {section}.{reference}")


def _read_tia_core(node, kit):
    _check_keys(node, "tia_core", TIA_CORE_MOS + TIA_CORE_CAP + TIA_CORE_RES + TIA_CORE_HBT)
    devices = _read_devices(node, "tia_core", kit, TIA_CORE_MOS, TIA_CORE_CAP, TIA_CORE_RES)
    high = kit["hbt"]["npn13G2"]["nx_max"]
    follower = _whole(node, "tia_core", "follower_nx", 1, high)
    replica = _whole(node, "tia_core", "replica_nx", 1, high)
    _check_mirrors(devices, "tia_core", TIA_CORE_MIRRORS)
    return TiaCore(devices, follower, replica)


def _read_cap_array(node, kit, pretune):
    _check_keys(node, "cap_array", ("model", "c_u_units", "c_f_units"))
    model, limits = _model(node, "cap_array", kit, "cap")
    c_u_units = _whole(node, "cap_array", "c_u_units", 1)
    c_f_units = _whole(node, "cap_array", "c_f_units", 4)
    # the unit follows C_u, so that C_F/C_u is a count of equal units
    c = pretune.c_u / c_u_units
    # square plate whose area and edge capacitance together give C_u/c_u_units, since the array is counted
    # in units and the edge term is a few percent of a small unit
    area, edge = limits["cspec"], 4 * limits["cperimeter"]
    side = round((-edge + math.sqrt(edge * edge + 4 * area * c)) / (2 * area), 2)
    if side < limits["side_min"]:
        raise SizingError("cap_array.c_u_units", f"a unit of {c * 1e3:.2f} fF gives a plate under "
                                                 f"{limits['side_min']} um")
    return CapArray(model, c_u_units, c_f_units, Cap("unit", model, limits["pcell"], c, side))


def _read_pretune(node, kit):
    _check_keys(node, "pretune", ("f_c", "c_u", "replica_nx") + PRETUNE_MOS + PRETUNE_CAP + PRETUNE_RES
                + PRETUNE_COUNTS)
    f_c, c_u = _number(node, "pretune", "f_c"), _number(node, "pretune", "c_u")
    cell = [key for key in node if key not in ("f_c", "c_u")]
    if not cell:
        return Pretune(f_c, c_u)
    missing = [key for key in PRETUNE_MOS + PRETUNE_CAP + PRETUNE_RES + PRETUNE_COUNTS + ("replica_nx",)
               if key not in node]
    if missing:
        raise SizingError(f"pretune.{missing[0]}", "missing")
    devices = _read_devices(node, "pretune", kit, PRETUNE_MOS, PRETUNE_CAP, PRETUNE_RES)
    counts = {key: _whole(node, "pretune", key, 1) for key in PRETUNE_COUNTS}
    replica = _whole(node, "pretune", "replica_nx", 1, kit["hbt"]["npn13G2"]["nx_max"])
    _check_mirrors(devices, "pretune", PRETUNE_MIRRORS)
    return Pretune(f_c, c_u, devices, counts, replica)


def _read_input_stage(node):
    _check_keys(node, "input_stage", ("ic", "nx"))
    ic = _number(node, "input_stage", "ic")
    nx = node.get("nx")
    if isinstance(nx, bool) or not isinstance(nx, int) or nx < 1:
        raise SizingError("input_stage.nx", f"must be a whole number of at least 1 ({nx!r})")
    return InputStage(ic, nx)


def _read_clockgen(node, kit):
    _check_keys(node, "clockgen", ("divide",) + CLOCKGEN_STAGES + tuple(CLOCKGEN_MOS))
    if "divide" not in node:
        raise SizingError("clockgen.divide", "missing")
    divide = node["divide"]
    if isinstance(divide, bool) or not isinstance(divide, int) or divide != CLOCKGEN_DIVIDE:
        raise SizingError("clockgen.divide",
                          f"must be {CLOCKGEN_DIVIDE}, the period of the five-stage ring that returns to its cycle "
                          f"({divide!r})")
    stages = {}
    for key in CLOCKGEN_STAGES:
        stages[key] = _whole(node, "clockgen", key, 0)
        # the delayed copy must keep the polarity of its source
        if stages[key] % 2:
            raise SizingError(f"clockgen.{key}", f"must be even ({stages[key]})")
    devices = {}
    for role, model in CLOCKGEN_MOS.items():
        devices[role] = _read_mos(_mapping(node, "clockgen", role), f"clockgen.{role}", role, kit)
        if devices[role].model != model:
            raise SizingError(f"clockgen.{role}.model", f"must be {model} ({devices[role].model!r})")
    return Clockgen(divide, stages["phase_stages"], stages["break_stages"], devices)


def _read_sr_tia(node, kit):
    _check_keys(node, "sr_tia", SR_TIA_MOS)
    devices = _read_devices(node, "sr_tia", kit, SR_TIA_MOS, (), ())
    _check_mirrors(devices, "sr_tia", SR_TIA_MIRRORS)
    for role in ("bias_diode", "bias_sink"):
        if devices[role].model != "sg13_hv_nmos":
            raise SizingError(f"sr_tia.{role}.model", f"must be sg13_hv_nmos ({devices[role].model!r})")
    for role in ("bias_pdiode", "core_source", "pretune_source"):
        if devices[role].model != "sg13_hv_pmos":
            raise SizingError(f"sr_tia.{role}.model", f"must be sg13_hv_pmos ({devices[role].model!r})")
    return SrTia(devices)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(str(path), f"cannot be read ({error.strerror})") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise SizingError(str(path), f"not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise SizingError(str(path), "not a mapping of sizing keys")
    _check_keys(data, "", ("kit", "pretune", "input_stage", "sr_cell", "tia_core", "cap_array", "clockgen",
                            "sr_tia"))
    if "kit" not in data:
        raise SizingError("kit", "missing")
    kit_name = data["kit"]
    if not isinstance(kit_name, str) or kit_name not in KITS:
        raise SizingError("kit", f"{kit_name!r} is not a kit on this machine (known: {', '.join(KITS)})")
    kit = KITS[kit_name]
    sr_cell = _read_sr_cell(_mapping(data, "", "sr_cell"), kit)
    pretune = _read_pretune(_mapping(data, "", "pretune"), kit)
    input_stage = _read_input_stage(_mapping(data, "", "input_stage"))
    if input_stage.nx > kit["hbt"]["npn13G2"]["nx_max"]:
        raise SizingError("input_stage.nx", f"must be at most {kit['hbt']['npn13G2']['nx_max']} ({input_stage.nx})")
    tia_core = _read_tia_core(_mapping(data, "", "tia_core"), kit) if "tia_core" in data else None
    cap_array = _read_cap_array(_mapping(data, "", "cap_array"), kit, pretune) if "cap_array" in data else None
    clockgen = _read_clockgen(_mapping(data, "", "clockgen"), kit) if "clockgen" in data else None
    sr_tia = _read_sr_tia(_mapping(data, "", "sr_tia"), kit) if "sr_tia" in data else None
    return SizingPoint(str(path), kit_name, sr_cell, pretune, input_stage, tia_core, cap_array, clockgen, sr_tia)
