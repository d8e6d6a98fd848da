import math
from dataclasses import dataclass

from niltra import sidelobes

SR = "SR"
DST = "DST"
TITLES = {
    SR: "Switched-Resistor Filters, A Continuous Time Approach to Monolithic MOS Filter Design",
    DST: "Monolithic, Frequency Referenced, Digitally Self-Tuned Filters",
}

# printed figures: key -> (paper, where, quantity, value, resolution)
# resolution is one unit of the last printed digit

FIGURES = {
    "sr_24_gate": (SR, "eq (24)", "T/T_G", 1e-3, 0.0),
    "sr_24_filter": (SR, "eq (24)", "T_G/T_F", 1e6, 0.0),
    "sr_25_vgs": (SR, "eq (25)", "V_GS/V_T", 3.0, 0.0),
    "sr_25": (SR, "eq (25)", "gamma_k k^2", 3.8e-2, 0.1e-2),
    "sr_25_db": (SR, "sec IV", "first sidelobe below fundamental, dB", 28.0, 1.0),
    "sr_26": (SR, "eq (26)", "error bound / |V_OI|max", 0.0015, 0.0001),

    "sr_t1_cf": (SR, "Table I", "C_F, nF", (100.0, 9.999, 10.107), None),
    "sr_t1_req": (SR, "Table I", "R_FEQ, kohm", (1.59, 1.59, 1.44), (0.01, 0.01, 0.01)),
    "sr_t1_fr": (SR, "Table I", "omega_r/2 pi, kHz", (1.0, 0.996, 99.93), None),
    "sr_t1_phase": (SR, "Table I", "phi_r, deg", (45.0, 45.0, 45.0), None),
    "sr_t1_cr": (SR, "Table I", "C_R, nF", (100.0, 9.999, 1.106), None),
    "sr_t1_f0": (SR, "Table I", "f_0, kHz", (1.999, 10.00, 99.93), (0.001, 0.01, 0.01)),
    "sr_t1_phase1": (SR, "Table I", "f_0 in phi_1, kHz", (1.003, 10.38, 102.4), None),
    "sr_t1_phase2": (SR, "Table I", "f_0 in phi_2, kHz", (1.003, 10.16, 99.63), None),
    "sr_t1_error": (SR, "sec V", "largest measured error against f_0, %", 4.0, 0.0),

    "sr_t3_fr": (SR, "Table III", "f_R, Hz", (400.0, 550.0, 0.760, 1000.0), None),
    "sr_t3_theory": (SR, "Table III", "theoretical unity gain, kHz",
                     (0.870, 1.44, 3.32, 4.58), (0.001, 0.01, 0.01, 0.01)),
    "sr_t3_measured": (SR, "Table III", "experimental unity gain, kHz", (0.869, 1.43, 3.36, 4.58), None),
    "sr_t3_error": (SR, "Table III", "% error", (-0.1, -0.7, 1.2, 0.0), 0.1),

    "dst_wo_tolerance": (DST, "example", "W_o tolerance, %", 1.0, 0.0),
    "dst_q_tolerance": (DST, "example", "Q tolerance, %", 5.0, 0.0),
    "dst_q": (DST, "example", "Q", 10.0, 0.0),
    "dst_h": (DST, "example", "h = R_2/R_4", 49.0, 0.0),
    "dst_nominal": (DST, "example", "R_nom/R_t", 0.75, 0.0),
    "dst_s_wo": (DST, "example", "S(W_o, R_2)", -0.5, 0.0),
    "dst_dr2": (DST, "example", "dR_2/R_t2", -0.015, 0.001),
    "dst_steps_wo": (DST, "example", "W_o steps", 33.3, 0.1),
    "dst_bits_wo": (DST, "example", "W_o bits", 6, 1),
    "dst_s_q": (DST, "example", "S(Q, R_b)", 3.857, 0.001),
    "dst_drb": (DST, "example", "dR_b/R_bnom", 0.013, 0.001),
    "dst_steps_q": (DST, "example", "Q steps", 38.6, 0.1),
    "dst_bits_q": (DST, "example", "Q bits", 6, 1),
    "dst_phase_wo": (DST, "example", "phase shift, 1 % W_0, deg", 11.26, 0.01),
    "dst_volts_wo": (DST, "example", "voltage shift, 1 % W_0, mV", 195.26, 0.01),
    "dst_test_frequency": (DST, "example", "W/W_0 for Q test", 1.05, 0.0),
    "dst_angle_q": (DST, "example", "phase at Q_0, deg", -44.31, 0.01),
    "dst_angle_q5": (DST, "example", "phase at Q_0 + 5 %, deg", -45.71, 0.01),
    "dst_phase_q": (DST, "example", "phase shift, 5 % Q, deg", 1.40, 0.01),
    "dst_volts_q": (DST, "example", "voltage shift, 5 % Q, mV", 17.27, 0.01),
    "dst_error_6": (DST, "example", "Q step error, 6 bits, %", 3.0, 1.0),
    "dst_left_6": (DST, "example", "Q error left, 6 bits, %", 2.0, 1.0),
    "dst_angle_6": (DST, "example", "phase at Q_0 + 2 %, deg", -44.88, 0.01),
    "dst_offset_6": (DST, "example", "allowed offset, 6 bits, mV", 7.08, 0.01),
    "dst_error_8": (DST, "example", "Q step error, 8 bits, %", 0.76, 0.01),
    "dst_left_8": (DST, "example", "Q error left, 8 bits, %", 4.24, 0.01),
    "dst_angle_8": (DST, "example", "phase at Q_0 + 4.24 %, deg", -45.50, 0.01),
    "dst_offset_8": (DST, "example", "allowed offset, 8 bits, mV", 14.71, 0.01),
}


def value(key):
    return FIGURES[key][3]


@dataclass(frozen=True)
class Row:
    key: str
    paper_name: str
    where: str
    quantity: str
    paper: float
    recomputed: float
    tolerance: float
    kind: str = "equal"
    note: str = ""

    @property
    def difference(self):
        return self.recomputed - self.paper

    @property
    def miss(self):
        if not math.isfinite(self.recomputed):
            return True
        if self.kind == "below":
            return self.recomputed >= self.paper
        if self.kind == "above":
            return self.recomputed <= self.paper
        if self.kind == "factor":
            return not (1.0 / self.tolerance <= self.recomputed / self.paper <= self.tolerance)
        return abs(self.difference) > self.tolerance + 1e-12 * abs(self.paper)


def row(key, recomputed, index=None, kind="equal", note="", tolerance=None, label=None):
    paper_name, where, quantity, printed, resolution = FIGURES[key]
    if index is not None:
        printed = printed[index]
        resolution = resolution[index] if isinstance(resolution, tuple) else resolution
        quantity = f"{quantity}, {label or f'column {index + 1}'}"
    if tolerance is None:
        tolerance = 0.5 * (resolution or 0.0)
    return Row(key, paper_name, where, quantity, float(printed), float(recomputed), tolerance, kind, note)


# switched-resistor paper, section IV design point

def design_point_rows():
    gate_ratio = value("sr_24_gate")
    filter_ratio = value("sr_24_filter")
    theta = 1.0 / (value("sr_25_vgs") - 1.0)

    # (24) fixes only ratios, so T_G = 1 s is used. gamma_k rises with T_G/T_F at a
    # fixed T/T_G, so (25) holds at the edge of (24) and not over all of it.
    gate_tau = 1.0
    period = gate_ratio * gate_tau
    filter_tau = gate_tau / filter_ratio

    gamma = sidelobes.sidelobe_approx(1, period, gate_tau, filter_tau, theta)
    bound = sidelobes.error_bound(period, gate_tau, theta)
    return [
        row("sr_25", gamma),
        row("sr_25_db", -sidelobes.decibels(gamma), kind="above"),
        row("sr_26", bound),
    ]


# switched-resistor paper, Table I

def table_one_rows():
    rows = []
    largest = 0.0
    for index, name in enumerate(("test 1", "test 2", "test 3")):
        c_f = value("sr_t1_cf")[index] * 1e-9
        c_r = value("sr_t1_cr")[index] * 1e-9
        omega_r = 2.0 * math.pi * value("sr_t1_fr")[index] * 1e3
        tangent = math.tan(math.radians(value("sr_t1_phase")[index]))

        r_feq = tangent / (c_r * omega_r)
        f_0 = c_r * omega_r / (c_f * tangent) / (2.0 * math.pi)
        f_0_printed_r = 1.0 / (2.0 * math.pi * value("sr_t1_req")[index] * 1e3 * c_f)
        rows.append(row("sr_t1_req", r_feq / 1e3, index, label=name,
                        note="from (2) with the printed C_R, omega_r and phi_r"))
        rows.append(row("sr_t1_f0", f_0 / 1e3, index, label=name,
                        note=f"from (3) with the printed C_R, omega_r, phi_r and C_F; "
                             f"1/(2 pi R_FEQ C_F) with the printed R_FEQ gives {f_0_printed_r / 1e3:.4g} kHz"))

        printed_f_0 = value("sr_t1_f0")[index]
        for key in ("sr_t1_phase1", "sr_t1_phase2"):
            largest = max(largest, abs(value(key)[index] / printed_f_0 - 1.0) * 100.0)

    rows.append(row("sr_t1_error", largest, kind="below",
                    note="measured f_0 in either phase against the printed f_0 column"))
    return rows


# switched-resistor paper, Table III

def table_three_rows():
    rows = []
    theory = value("sr_t3_theory")
    measured = value("sr_t3_measured")
    errors = value("sr_t3_error")
    for index, name in enumerate(("M1-M2 400 Hz", "M1-M2 550 Hz", "M3-M4 760 Hz", "M3-M4 1000 Hz")):
        resolution = FIGURES["sr_t3_theory"][4][index]
        recomputed = measured[index] / (1.0 + errors[index] / 100.0)

        # both columns carry half a digit of rounding and the % error another 0.05 %
        tolerance = resolution + theory[index] * 0.5 * FIGURES["sr_t3_error"][4] / 100.0
        rows.append(row("sr_t3_theory", recomputed, index, label=name, tolerance=tolerance,
                        note="theta_R and C_R are not printed, so this is the experimental "
                             "column divided by (1 + % error)"))

    # the pair M3-M4 is scaled from its 1000 Hz row; theta_R moves between rows,
    # so only the order of magnitude is checked
    scaled = value("sr_t3_fr")[3] * theory[2] / theory[3]
    rows.append(row("sr_t3_fr", scaled, 2, kind="factor", tolerance=2.0, label="M3-M4 row 3",
                    note="scaled from the 1000 Hz row by the theoretical unity gain; "
                         "read as 760 Hz"))
    return rows


# self-tuned filter paper, example band-pass

def center_frequency(r_2, r_4, c=1.0):
    return math.sqrt(1.0 / (r_2 * r_4 * c ** 2))


def quality(r_1, r_2, r_4, r_b):
    h = r_2 / r_4
    return r_b * math.sqrt(h) / (r_1 * h - 2.0 * r_b)


def sensitivity(function, x, step=1e-6):
    up = function(x * (1.0 + step))
    down = function(x * (1.0 - step))
    return (math.log(up) - math.log(down)) / (math.log(1.0 + step) - math.log(1.0 - step))


def phase(frequency, center, q):
    """Band-pass phase in degrees, from the pole pair at -W_0/2Q +- jW_0 sqrt(1 - 1/4Q^2)."""
    damping = center / (2.0 * q)
    natural = center * math.sqrt(1.0 - 1.0 / (4.0 * q * q))
    return (90.0 - math.degrees(math.atan((frequency - natural) / damping))
            - math.degrees(math.atan((frequency + natural) / damping)))


def millivolts(first, second):
    return 1000.0 * (math.sin(math.radians(first)) - math.sin(math.radians(second)))


def steps_and_bits(relative_step):
    steps = (1.0 - 0.5) / abs(relative_step)
    return steps, math.ceil(math.log2(steps))


def self_tuned_rows():
    rows = []
    nominal = value("dst_nominal")
    wo_change = value("dst_wo_tolerance") / 100.0
    q_change = value("dst_q_tolerance") / 100.0
    q_0 = value("dst_q")
    h = value("dst_h")

    # W_o resolution
    s_wo = sensitivity(lambda r_2: center_frequency(r_2, 1.0), 1.0)
    dr_2 = wo_change / s_wo * nominal
    steps, bits = steps_and_bits(dr_2)
    rows += [
        row("dst_s_wo", s_wo, tolerance=1e-6),
        row("dst_dr2", dr_2),
        row("dst_steps_wo", steps),
        row("dst_bits_wo", bits, tolerance=0.0),
    ]

    # Q resolution, with R_1 set for Q_0 at h = 49 and R_b = 1
    r_4 = 1.0
    r_2 = h * r_4
    r_1 = (math.sqrt(h) / q_0 + 2.0) / h
    s_q = sensitivity(lambda r_b: quality(r_1, r_2, r_4, r_b), 1.0)
    drb = q_change / s_q
    steps, bits = steps_and_bits(drb * nominal)
    shortcut, _ = steps_and_bits(drb)
    rows += [
        row("dst_s_q", s_q),
        row("dst_drb", drb),
        row("dst_steps_q", steps,
            note=f"with R_bnom = 3/4 R_tb as for W_o; 0.5/(dR_b/R_bnom) gives {shortcut:.4g}"),
        row("dst_bits_q", bits, tolerance=0.0),
    ]

    # phase comparator, W_0 test at W = W_0
    shift = abs(phase(1.0, 1.0 + wo_change, q_0))
    rounded = round(shift, 2)
    rows += [
        row("dst_phase_wo", shift),
        row("dst_volts_wo", millivolts(shift, 0.0),
            note=f"sine of the angle rounded to 0.01 deg gives {millivolts(rounded, 0.0):.2f}"),
    ]

    # phase comparator, Q test at W = 1.05 W_0
    test = value("dst_test_frequency")
    angle = phase(test, 1.0, q_0)

    def q_check(angle_key, volts_key, left):
        moved = phase(test, 1.0, q_0 * (1.0 + left))
        volts = millivolts(angle, moved)
        rounded = millivolts(round(angle, 2), round(moved, 2))
        return [row(angle_key, moved),
                row(volts_key, volts, note=f"sine of the angles rounded to 0.01 deg gives {rounded:.2f}")]

    rows.append(row("dst_angle_q", angle))
    moved = q_check("dst_angle_q5", "dst_volts_q", q_change)
    rows += [moved[0], row("dst_phase_q", abs(angle - moved[0].recomputed)), moved[1]]

    # offset budget after the resistor step error
    for bits, error_key, left_key, angle_key, offset_key in (
            (6, "dst_error_6", "dst_left_6", "dst_angle_6", "dst_offset_6"),
            (8, "dst_error_8", "dst_left_8", "dst_angle_8", "dst_offset_8")):
        step = (1.0 - 0.5) / 2 ** bits
        error = s_q * step / nominal * 100.0
        rows.append(row(error_key, error,
                        note=f"with R_bnom = 3/4 R_tb; without it the step gives {s_q * step * 100.0:.3g} %"))

        # the budget left is taken from the printed error, so the angles test the trig alone
        left = value("dst_q_tolerance") - value(error_key)
        rows.append(row(left_key, left))
        rows += q_check(angle_key, offset_key, left / 100.0)
    return rows


GROUPS = {
    "sr_25": design_point_rows,
    "sr_t1_f0": table_one_rows,
    "sr_t3_theory": table_three_rows,
    "dst_steps_wo": self_tuned_rows,
}


def rows():
    table = []
    for key, group in GROUPS.items():
        # a group that cannot be evaluated is still listed, as one miss
        try:
            table += group()
        except (ArithmeticError, ValueError, TypeError, IndexError, KeyError) as error:
            paper_name, where, quantity, printed, _ = FIGURES.get(key, ("?", "?", key, math.nan, 0.0))
            first = printed[0] if isinstance(printed, tuple) else printed
            first = first if isinstance(first, (int, float)) else math.nan
            table.append(Row(key, paper_name, where, quantity, float(first), math.nan, 0.0,
                             note=f"{group.__name__} failed: {error!r}"))
    return table


def main_text():
    table = rows()
    header = ("paper", "where", "quantity", "paper value", "recomputed", "difference", "")
    lines = [[row_.paper_name, row_.where, row_.quantity, f"{row_.paper:.6g}", f"{row_.recomputed:.6g}",
              f"{row_.difference:+.3g}", "MISS" if row_.miss else "ok"] for row_ in table]
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(len(header))]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip()]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]

    misses = [row_ for row_ in table if row_.miss]
    text += ["", f"{len(misses)} of {len(table)} figures miss"]
    for row_ in misses:
        text.append(f"MISS {row_.paper_name} {row_.where} {row_.quantity}: printed {row_.paper:.6g}, "
                    f"recomputed {row_.recomputed:.6g}" + (f" ({row_.note})" if row_.note else ""))
    text += [""] + [f"{key}: {title}" for key, title in TITLES.items()]
    return "\n".join(text)
