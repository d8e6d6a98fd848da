import math
from dataclasses import dataclass

from niltra import bench, spice

BAR = 0.15

# name, label, unit, how the error is taken, whether the 15 % bar applies
FIGURES = (
    ("zt_dbohm", "Z_T", "dBohm", "db", False),
    ("bw_mhz", "bandwidth", "MHz", "ratio", True),
    ("peaking_db", "peaking", "dB", "difference", False),
    ("inoise_pa", "noise", "pA/rtHz", "ratio", True),
    ("vce_max_v", "V_CE max", "V", "ratio", False),
    ("idd_ma", "idd", "mA", "ratio", False),
)


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    name: str
    label: str
    unit: str
    simulated: float
    predicted: float
    error: float
    kind: str
    barred: bool

    @property
    def miss(self):
        return self.barred and abs(self.error) > BAR

    def error_text(self):
        if self.kind == "difference":
            return f"{self.error:+.2f} dB"
        return f"{self.error * 100:+.1f} %"


def error(simulated, predicted, kind):
    for value in (simulated, predicted):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CompareError(f"{value!r} is not a finite number")
    if kind == "difference":
        return predicted - simulated
    if kind == "db":
        # the transimpedance's error in ohms, from two dBohm values
        return 10 ** ((predicted - simulated) / 20) - 1
    if kind == "ratio":
        if simulated <= 0:
            raise CompareError(f"a simulated value of {simulated} cannot be compared as a ratio")
        return predicted / simulated - 1
    raise CompareError(f"unknown error kind {kind!r}")


def rows_for(corner, simulated, predicted):
    rows = []
    for name, label, unit, kind, barred in FIGURES:
        if name not in simulated:
            raise CompareError(f"{corner}: the bench gave no {name}")
        value = getattr(predicted, name, None)
        if value is None:
            raise CompareError(f"{corner}: the prediction has no {name}")
        try:
            difference = error(simulated[name], value, kind)
        except CompareError as failure:
            raise CompareError(f"{corner}, {name}: {failure}") from None
        rows.append(Row(corner, name, label, unit, simulated[name], value, difference, kind, barred))
    return rows


def compare(point, corners=None, simulate=bench.run, predict=None):
    if predict is None:
        from niltra import tia
        predict = tia.predictions
    corners = corners or spice.corners()
    results = simulate(point, corners)
    predictions = predict(point, corners)
    if len(results) != len(corners) or len(predictions) != len(corners):
        raise CompareError(f"{len(corners)} corners, {len(results)} bench results, {len(predictions)} predictions")
    rows = []
    for corner, result, prediction in zip(corners, results, predictions):
        rows += rows_for(corner.name, result.case(0.0), prediction)
    return rows, results


def text(point, rows, results):
    lines = [f"niltra compare {point.path}: core bench without photocurrent against niltra.tia, "
             f"bar {BAR * 100:.0f} % on bandwidth and noise",
             f"{'corner':<6} {'figure':<10} {'bench':>9} {'predicted':>9} {'error':>9}  unit"]
    for row in rows:
        mark = "  MISS" if row.miss else ""
        lines.append(f"{row.corner:<6} {row.label:<10} {row.simulated:9.3f} {row.predicted:9.3f} "
                     f"{row.error_text():>9}  {row.unit}{mark}")
    for result in results:
        lines.append(f"{result.corner.name:<6} lock V_GS {result.vgs_lock:.4f} V, C_u of the drawn array "
                     f"{result.c_u_pf:.4f} pF")
    misses = [row for row in rows if row.miss]
    lines.append(f"{len(misses)} miss{'es' if len(misses) != 1 else ''} of the bar"
                 + (": " + ", ".join(f"{row.label} at {row.corner} ({row.error_text()})" for row in misses)
                    if misses else ""))
    return "\n".join(lines)
