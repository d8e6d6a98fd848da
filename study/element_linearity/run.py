#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
DECK = HERE / "element.sp"

CORNERS = [("tt", 27.0), ("ss", 85.0), ("ff", -40.0)]
W_TOTAL = 9e-6
W_IN = 3.2e-6
R_TARGET = 4200.0
AMPLITUDE = 50e-6
PHASES = 256
V_IN = 0.88
SPAN = 0.3
MAX_PROCESSES = 3


class DeckError(RuntimeError):
    pass


def set_line(text, pattern, line, label):
    text, count = re.subn(pattern, line, text, flags=re.M)
    if count != 1:
        raise DeckError(f"{DECK.name}: expected one {label} line, found {count}")
    return text


def build_deck(corner, temperature, params):
    text = DECK.read_text()
    text = set_line(text, r"^\.lib\s+cornerMOShv\.lib\s+mos_\w+\s*$",
                    f".lib cornerMOShv.lib mos_{corner}", ".lib")
    text = set_line(text, r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", ".temp")
    for name, value in dict(params, v_in=V_IN, v_span=SPAN).items():
        text = set_line(text, rf"^\.param\s+{name}\s*=.*$",
                        f".param {name} = {value:.9g}", f".param {name}")
    return text


def read_sweep(path, label):
    if not path.is_file():
        raise DeckError(f"{label}: no output file {path.name}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["v-sweep", "v(in)", "i(vprobe_single)", "i(vprobe_split)"]:
        raise DeckError(f"{label}: unexpected header in {path.name}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DeckError(f"{label}: cannot parse line {number} of {path.name}: {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DeckError(f"{label}: non-finite value in {path.name}")
    if len(data) < 100:
        raise DeckError(f"{label}: only {len(data)} sweep points in {path.name}")
    volts = data[:, 0] - data[:, 1]
    if abs(volts[0] + SPAN) > 1e-6 or abs(volts[-1] - SPAN) > 1e-6:
        raise DeckError(f"{label}: sweep does not cover +-{SPAN} V")
    return volts, data[:, 2], data[:, 3]


def simulate(corner, temperature, params):
    label = f"{DECK.name} (mos_{corner}, {temperature:g} C, " + ", ".join(
        f"{name}={value:.6g}" for name, value in params.items()) + ")"
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError(f"{label}: PDK_ROOT is not set")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    with tempfile.TemporaryDirectory(prefix="element_linearity_") as folder:
        folder = Path(folder)
        shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        (folder / DECK.name).write_text(build_deck(corner, temperature, params))
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr

        # an error inside .control leaves the exit code at 0, so the log is scanned as well
        errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)", line)]
        if result.returncode != 0 or errors:
            tail = "\n".join((errors or log.splitlines())[-10:])
            raise DeckError(f"{label}: ngspice failed (exit {result.returncode})\n{tail}")
        return read_sweep(folder / "element.dat", label)


def r_local(volts, amps, centre=0.0):
    near = np.abs(volts - centre) <= 0.025
    fit = np.polynomial.Polynomial.fit(volts[near], amps[near], 5)
    slope = fit.deriv()(centre)
    return 1.0 / slope if slope > 0 else np.inf


def require_monotonic(amps, label):
    if np.any(np.diff(amps) <= 0):
        raise DeckError(f"{label}: element current is not monotonic in V")


def r_photo(volts, amps, label):
    # photocurrent enters IN and leaves through the element, so it reads negative here
    if amps.min() > -AMPLITUDE:
        return None
    require_monotonic(amps, label)
    return r_local(volts, amps, np.interp(-AMPLITUDE, amps, volts))


def harmonics(volts, amps, label):
    if amps.max() < 1.2 * AMPLITUDE or amps.min() > -1.2 * AMPLITUDE:
        return None
    require_monotonic(amps, label)
    window = np.abs(amps) <= 1.2 * AMPLITUDE
    fit = np.polynomial.Polynomial.fit(volts[window], amps[window], 13)
    slope = fit.deriv()

    # PSP leaves a ripple of about 1 nA near V_DS = 0 that no polynomial follows. It moves
    # H2 and H3 by under 0.001 %, so the fit is only rejected well above that.
    residual = np.max(np.abs(fit(volts[window]) - amps[window]))
    if residual > 1e-4 * AMPLITUDE:
        raise DeckError(f"{label}: I(V) fit residual {residual:.3g} A")

    phase = 2 * np.pi * np.arange(PHASES) / PHASES
    currents = AMPLITUDE * np.sin(phase)
    solution = np.interp(currents, amps, volts)
    for _ in range(20):
        solution = solution - (fit(solution) - currents) / slope(solution)
    if np.max(np.abs(fit(solution) - currents)) > 1e-12:
        raise DeckError(f"{label}: V(I) did not converge")

    spectrum = np.fft.rfft(solution) / PHASES
    h2 = abs(spectrum[2]) / abs(spectrum[1])
    h3 = abs(spectrum[3]) / abs(spectrum[1])

    # sign of the square term against the linear one, for the null search
    sign = np.sign(spectrum[2].real * spectrum[1].imag)
    return {"h2": h2, "h3": h3, "h2_signed": sign * h2}


def tune_gate(corner, temperature, w_in):
    params = {"w_in": w_in, "w_out": W_TOTAL - w_in}
    low, high = 0.5, 2.5
    while high - low > 20e-6:
        middle = 0.5 * (low + high)
        volts, _, split = simulate(corner, temperature, dict(params, vgs=middle))
        if r_local(volts, split) > R_TARGET:
            low = middle
        else:
            high = middle
    vgs = 0.5 * (low + high)
    for bound in (0.5, 2.5):
        if abs(vgs - bound) < 1e-3:
            raise DeckError(f"{DECK.name} (mos_{corner}): no gate voltage in 0.5 to 2.5 V gives {R_TARGET:g} ohm")
    return vgs


def characterise(corner, temperature):
    vgs = tune_gate(corner, temperature, W_IN)
    volts, single, split = simulate(corner, temperature, {"vgs": vgs, "w_in": W_IN, "w_out": W_TOTAL - W_IN})
    rows = []
    for name, amps in (("single", single), ("split", split)):
        label = f"{DECK.name} (mos_{corner}, {name})"
        rows.append({"corner": corner, "temperature": temperature, "vgs": vgs, "element": name,
                     "r_zero": r_local(volts, amps), "r_photo": r_photo(volts, amps, label),
                     "harmonics": harmonics(volts, amps, label), "range": (amps.min(), amps.max())})
    return rows


def split_point(corner, temperature, w_in):
    vgs = tune_gate(corner, temperature, w_in)
    volts, _, split = simulate(corner, temperature, {"vgs": vgs, "w_in": w_in, "w_out": W_TOTAL - w_in})
    label = f"{DECK.name} (mos_{corner}, w_in={w_in:.4g})"
    distortion = harmonics(volts, split, label)
    if distortion is None:
        raise DeckError(f"{label}: split pair cannot carry {AMPLITUDE:g} A")
    return dict(distortion, vgs=vgs, r_photo=r_photo(volts, split, label))


def null_h2(corner, temperature, low=2.4e-6, high=4.4e-6):
    sign_low = np.sign(split_point(corner, temperature, low)["h2_signed"])
    if sign_low == np.sign(split_point(corner, temperature, high)["h2_signed"]):
        raise DeckError(f"{DECK.name} (mos_{corner}): H2 keeps its sign for w_in {low:.3g} to {high:.3g}")
    while high - low > 5e-9:
        middle = 0.5 * (low + high)
        if np.sign(split_point(corner, temperature, middle)["h2_signed"]) == sign_low:
            low = middle
        else:
            high = middle
    w_null = 0.5 * (low + high)
    return w_null, split_point(corner, temperature, w_null)


def percent(value):
    return "-" if value is None else f"{value * 100:.2f}"


def main():
    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        rows = [row for result in pool.map(lambda corner: characterise(*corner), CORNERS) for row in result]

    print(f"W_in {W_IN * 1e6:.2f}u and W_out {(W_TOTAL - W_IN) * 1e6:.2f}u at L 1u, gate tuned for R0 {R_TARGET:g} ohm "
          f"on the split pair, +-{AMPLITUDE * 1e6:g} uA sine")
    print(f"{'corner':<6} {'T/C':>4} {'V_GS/V':>7} {'V_G/V':>6} {'element':<7} {'R0/ohm':>7} {'R50/ohm':>8} "
          f"{'H2/%':>6} {'H3/%':>6} {'I(-0.3 V)/uA':>13} {'I(+0.3 V)/uA':>13}")
    for row in rows:
        distortion = row["harmonics"] or {}
        r50 = "-" if row["r_photo"] is None else f"{row['r_photo']:.0f}"
        print(f"{row['corner']:<6} {row['temperature']:4.0f} {row['vgs']:7.4f} {V_IN + row['vgs']:6.3f} "
              f"{row['element']:<7} {row['r_zero']:7.0f} {r50:>8} {percent(distortion.get('h2')):>6} "
              f"{percent(distortion.get('h3')):>6} {row['range'][0] * 1e6:13.0f} {row['range'][1] * 1e6:13.0f}")

    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        nulls = [w_null for w_null, _ in pool.map(lambda corner: null_h2(*corner), CORNERS)]
        w_tt = nulls[0]
        points = list(pool.map(lambda corner: split_point(*corner, w_tt), CORNERS))

    print(f"\nsplit pair at W_in {w_tt * 1e6:.3f}u and W_out {(W_TOTAL - w_tt) * 1e6:.3f}u (H2 null at tt), "
          f"gate retuned for R0 {R_TARGET:g} ohm")
    print(f"{'corner':<6} {'T/C':>4} {'V_GS/V':>7} {'R50/ohm':>8} {'H2/%':>6} {'H3/%':>6} {'null W_in/um':>13}")
    for (corner, temperature), point, w_null in zip(CORNERS, points, nulls):
        print(f"{corner:<6} {temperature:4.0f} {point['vgs']:7.4f} {point['r_photo']:8.0f} "
              f"{percent(point['h2']):>6} {percent(point['h3']):>6} {w_null * 1e6:13.3f}")


if __name__ == "__main__":
    try:
        main()
    except DeckError as error:
        sys.exit(f"error: {error}")
