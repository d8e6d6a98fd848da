import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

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


def rows_for(corner, simulated, predicted, figures=FIGURES):
    rows = []
    for name, label, unit, kind, barred in figures:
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
    lines += [row_line(row) for row in rows]
    for result in results:
        lines.append(f"{result.corner.name:<6} lock V_GS {result.vgs_lock:.4f} V, C_u of the drawn array "
                     f"{result.c_u_pf:.4f} pF")
    lines.append(miss_line(rows))
    return "\n".join(lines)


def row_line(row):
    mark = "  MISS" if row.miss else ""
    return (f"{row.corner:<6} {row.label:<10} {row.simulated:9.3f} {row.predicted:9.3f} "
            f"{row.error_text():>9}  {row.unit}{mark}")


def miss_line(rows):
    misses = [row for row in rows if row.miss]
    return (f"{len(misses)} miss{'es' if len(misses) != 1 else ''} of the bar"
            + (": " + ", ".join(f"{row.label} at {row.corner} ({row.error_text()})" for row in misses)
               if misses else ""))


# lock and ac benches of the block, read from the sign-off's spec table

LOCK_FIGURES = ("lock.err_a_pct", "lock.err_b_pct")
BLOCK_BENCH = "ac"
BLOCK_FIGURES = ("zt_dbohm", "bw_mhz", "inoise_pa")
LOCK_FLOOR = 0.0025
SIGNOFF_VALUES = spice.ROOT / "build" / "signoff" / "sr_tia" / "spec" / "values.csv"
SIGNOFF_CONFIG = spice.ROOT / "signoff" / "sr_tia.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PHOTOCURRENTS = 2
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def spec_rows(config=SIGNOFF_CONFIG):
    # includes are named from the project root, as signoff names them
    rows, pending, seen = [], [Path(config)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as failure:
            raise CompareError(f"{path}: {failure}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(spice.ROOT / name)
        rows += data.get("spec", [])
    return rows


def row_names(config, figures):
    # rows at the corners only, the Monte Carlo rows have samples
    names = [row["name"] for row in spec_rows(config) if row.get("figure") in figures and not row.get("samples")]
    if not names:
        raise CompareError(f"{config}: no [[spec]] row reads {' or '.join(figures)}")
    return names


def lock_row_names(config=SIGNOFF_CONFIG):
    return row_names(config, LOCK_FIGURES)


def sample_row_names(config=SIGNOFF_CONFIG):
    # the Monte Carlo lock rows and their sample counts
    found = {}
    for row in spec_rows(config):
        if row.get("figure") in LOCK_FIGURES and row.get("samples"):
            samples = row["samples"]
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
                raise CompareError(f"{config}: row {row.get('name')!r} has samples = {samples!r}")
            found[row["name"]] = samples
    if not found:
        raise CompareError(f"{config}: no [[spec]] row reads {' or '.join(LOCK_FIGURES)} over samples")
    return found


def block_row_names(config=SIGNOFF_CONFIG):
    return {name: row_names(config, [f"{BLOCK_BENCH}.{name}"])[0] for name in BLOCK_FIGURES}


def _lines(path, units):
    # values.csv of signoff: every line must parse; yields the lines of the named rows
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise CompareError(f"{path}: {failure.strerror or failure}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise CompareError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise CompareError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        if row not in units:
            continue
        if unit != units[row]:
            raise CompareError(f"{path}:{number}: {row} in {unit!r}, not {units[row]}")
        if not spice.NUMBER.match(value.strip()) or not math.isfinite(float(value)):
            raise CompareError(f"{path}:{number}: {row} has no number ({value!r})")
        yield number, row, where, float(value)


def read_values(path, units, corners):
    # returns row -> corner -> values in the order printed
    found = {name: {corner: [] for corner in corners} for name in units}
    for number, row, where, value in _lines(path, units):
        if where not in corners:
            raise CompareError(f"{path}:{number}: {row} at {where!r}, which is not one of {', '.join(corners)}")
        found[row][where].append(value)
    return found


def read_sample_values(path, samples, corners):
    # samples: row -> count; returns row -> (corner, values), every sample of a row once and at one corner
    found = {name: {} for name in samples}
    for number, row, where, value in _lines(path, dict.fromkeys(samples, "%")):
        match = SAMPLE.match(where)
        if not match or match.group(1) not in corners:
            raise CompareError(f"{path}:{number}: {row} at {where!r}, which is not a sample at one of "
                               f"{', '.join(corners)}")
        corner, seed = match.group(1), int(match.group(2))
        if (corner, seed) in found[row]:
            raise CompareError(f"{path}:{number}: {row} at {where} a second time")
        found[row][(corner, seed)] = value / 100
    measured = {}
    for name, count in samples.items():
        places = {corner for corner, _ in found[name]}
        if not found[name]:
            raise CompareError(f"{path}: no sample of {name}; the lock bench's {count} samples have not run")
        if len(places) > 1:
            raise CompareError(f"{path}: samples of {name} at {', '.join(sorted(places))}, not at one corner")
        if len(found[name]) != count:
            raise CompareError(f"{path}: {len(found[name])} samples of {name}, not {count}")
        measured[name] = (places.pop(), list(found[name].values()))
    return measured


def read_lock_values(path, names, corners):
    # returns corner -> row -> lock error, one or two rows at every corner
    found = read_values(path, dict.fromkeys(names, "%"), corners)
    if not any(values for by_corner in found.values() for values in by_corner.values()):
        raise CompareError(f"{path}: no line of {', '.join(names)}; the lock bench has not run")
    measured = {corner: {} for corner in corners}
    for name, by_corner in found.items():
        for corner, values in by_corner.items():
            if len(values) > 1:
                raise CompareError(f"{path}: {len(values)} values of {name} at {corner}, "
                                   f"the lock bench prints one")
            if values:
                measured[corner][name] = values[0] / 100
    for corner, values in measured.items():
        if not values:
            raise CompareError(f"{path}: no lock value at {corner}")
    return measured


def read_block_values(path, names, corners):
    # names: figure -> row; returns corner -> figure -> value without photocurrent
    units = {name: unit for name, _, unit, _, _ in FIGURES}
    found = read_values(path, {row: units[figure] for figure, row in names.items()}, corners)
    measured = {corner: {} for corner in corners}
    for figure, row in names.items():
        for corner, values in found[row].items():
            if not 1 <= len(values) <= PHOTOCURRENTS:
                raise CompareError(f"{path}: {len(values)} values of {row} at {corner}, not one or {PHOTOCURRENTS}")
            # the ac bench prints the run without photocurrent first, and signoff writes the pair once
            # when both agree, so the first value of a row and corner is always the run without photocurrent
            measured[corner][figure] = values[0]
    return measured


def lock_bar(measured):
    return max(BAR * abs(measured), LOCK_FLOOR)


@dataclass(frozen=True)
class LockRow:
    corner: str
    name: str
    measured: float
    predicted: float
    extreme: str = ""

    @property
    def label(self):
        return f"{self.name} {self.extreme}".strip()

    @property
    def error(self):
        return None if self.predicted is None else self.predicted - self.measured

    @property
    def bar(self):
        return lock_bar(self.measured)

    @property
    def miss(self):
        return self.error is None or abs(self.error) > self.bar

    @property
    def excess(self):
        # how far past its bar the row is, infinite without a prediction
        return math.inf if self.error is None else abs(self.error) / self.bar


def lock_rows(measured, predicted):
    # measured: corner -> row -> error, predicted: corner -> total or None
    rows = []
    for corner, values in measured.items():
        if corner not in predicted:
            raise CompareError(f"no lock prediction at {corner}")
        rows += [LockRow(corner, name, value, predicted[corner]) for name, value in values.items()]
    return rows


def sample_rows(measured, predicted):
    # measured: row -> (corner, samples), predicted: corner -> (least, greatest) or None; the least sample is set
    # against the predicted least and the greatest against the predicted greatest
    rows = []
    for name, (corner, values) in measured.items():
        if not values:
            raise CompareError(f"no sample of {name}")
        if corner not in predicted:
            raise CompareError(f"no lock prediction at {corner}")
        extremes = predicted[corner]
        for index, (extreme, value) in enumerate((("least", min(values)), ("greatest", max(values)))):
            rows.append(LockRow(corner, name, value, None if extremes is None else extremes[index], extreme))
    return rows


def worst_lock(rows):
    if not rows:
        raise CompareError("no lock rows")
    return max(rows, key=lambda row: (row.excess, abs(row.measured)))


def lock_compare(point, corners=None, values=SIGNOFF_VALUES, config=SIGNOFF_CONFIG, predict=None, samples=True):
    if predict is None:
        from niltra import pretune
        predict = pretune.predict_lock
    corners = corners or spice.corners()
    names = [corner.name for corner in corners]
    measured = read_lock_values(values, lock_row_names(config), names)
    spread = read_sample_values(values, sample_row_names(config), names) if samples else {}
    locks = predict(point, corners)
    rows = lock_rows(measured, {lock.corner.name: lock.total for lock in locks})
    rows += sample_rows(spread, {lock.corner.name: getattr(lock, "extremes", None) for lock in locks})
    return rows, locks


def lock_text(point, rows):
    lines = [f"niltra compare {point.path}: lock bench against niltra.pretune's lock error, bar "
             f"{BAR * 100:.0f} % of the measured error or {LOCK_FLOOR * 100:g} % of R, whichever is larger; "
             f"the least and greatest sample against the predicted range",
             f"{'corner':<6} {'row':<25} {'bench':>8} {'predicted':>9} {'error':>8} {'bar':>6}"]
    for row in rows:
        predicted = "missing" if row.predicted is None else f"{row.predicted * 100:+.2f}"
        error = "" if row.error is None else f"{row.error * 100:+.2f}"
        lines.append(f"{row.corner:<6} {row.label:<25} {row.measured * 100:+8.2f} {predicted:>9} {error:>8} "
                     f"{row.bar * 100:6.2f}" + ("  MISS" if row.miss else ""))
    misses = [row for row in rows if row.miss]
    worst = worst_lock(rows)
    lines.append(f"values in % of R; {len(misses)} of {len(rows)} outside the bar; worst {worst.label} at "
                 f"{worst.corner} (bench {worst.measured * 100:+.2f} %)")
    if misses:
        lines.append("outside the bar: " + ", ".join(f"{row.label} at {row.corner}" for row in misses))
    return "\n".join(lines)


def block_compare(point, corners=None, values=SIGNOFF_VALUES, config=SIGNOFF_CONFIG, predict=None,
                  predict_lock=None):
    if predict is None:
        from niltra import tia
        predict = tia.predictions
    corners = corners or spice.corners()

    # read everything before the predictions start ngspice
    names = [corner.name for corner in corners]
    measured = read_block_values(values, block_row_names(config), names)
    # signoff writes no value of a row one of whose runs failed, so the lock rows may have none
    lock_names = lock_row_names(config)
    found = read_values(values, dict.fromkeys(lock_names, "%"), names)
    if any(values_at for by_corner in found.values() for values_at in by_corner.values()):
        locks, _ = lock_compare(point, corners, values, config, predict_lock, samples=False)
    else:
        locks = None

    predictions = predict(point, corners)
    if len(predictions) != len(corners):
        raise CompareError(f"{len(corners)} corners, {len(predictions)} predictions")
    figures = [figure for figure in FIGURES if figure[0] in BLOCK_FIGURES]
    rows = []
    for corner, prediction in zip(corners, predictions):
        rows += rows_for(corner.name, measured[corner.name], prediction, figures)
    return rows, locks


def block_text(point, rows, locks):
    lines = [f"niltra compare {point.path}: ac bench of the sign-off without photocurrent against niltra.tia, "
             f"bar {BAR * 100:.0f} % on bandwidth and noise",
             f"{'corner':<6} {'figure':<10} {'block':>9} {'predicted':>9} {'error':>9}  unit"]
    lines += [row_line(row) for row in rows]
    lines.append(miss_line(rows))
    if locks is None:
        lines.append("lock rows: no value in the sign-off's values.csv, because a run of each failed; "
                     "not compared  MISS")
    else:
        lines.append(lock_text(point, locks))
    return "\n".join(lines)
