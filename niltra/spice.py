import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).parent / "templates" / "decks"
LIMITS = ROOT / "signoff" / "sr_tia.limits.toml"
KIT = "ihp-sg13g2"
# A run is bounded by counts, not seconds, so that a slow machine stops where a fast one does.
# Newton iterations per solve: ngspice's NIiter raises any limit under 100 to 100, so these are
# ngspice's defaults and each acts as 100; ngspice 45 ignores itl3 and itl5. The present decks take
# 2.2 to 3.4 iterations a time point and 5 to 11 a sweep point on average, and an operating point
# takes at most 1744 over all its gmin steps (hbt_gm). The line goes right after the title, so a deck's own
# .option line comes later and wins (tia_devices.sp.j2 sets itl1=500). gminsteps=1 and srcsteps=1
# keep the adaptive gmin and source stepping that present decks use; each gives up at a least step
# factor, so a failing operating point ends after a count too (36 k iterations in all for a deck
# with no solution, with the transient op that ngspice 45 tries last).
ITERATIONS = {"itl1": 100, "itl2": 50, "itl4": 10, "gminsteps": 1, "srcsteps": 1}
# Points of one analysis: time points, sweep points, frequencies. ngspice 45 has no option for a
# number of time points, and its least time step is 1e-11 of the largest, not an option, so
# 'stop after' bounds them: it pauses an analysis at that many points, which run() reads as a
# failure. The largest present analysis, the transient of the pretune_lock study, takes 12.2 k
# points (pretune_clock 10.1 k, the largest sweep 1001), so 125 k leaves ten times that.
POINTS = 125_000
STOP = "stop after {points}"
CONTROL = re.compile(r"^[ \t]*\.control[ \t]*$", re.I | re.M)
# reset builds the circuit again and drops its stop, so the stop follows every reset
RESET = re.compile(r"^[ \t]*reset[ \t]*$", re.I | re.M)
# ngspice ends a paused or failed analysis with one of these on stderr and goes on with the deck
HALTED = re.compile(r"condition met: stop|simulation\(?s?\)? (interrupted|aborted)|timestep too small", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# kit library sections by corner keyword
SECTIONS = {
    "process": ("cornerMOShv.lib", {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}),
    "hbt": ("cornerHBT.lib", {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}),
    "cap": ("cornerCAP.lib", {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}),
    "res": ("cornerRES.lib", {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}),
}


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    hbt: str = "typ"
    cap: str = "typ"
    res: str = "typ"
    vdd: float = 2.5
    temp: float = 27.0

    def libraries(self):
        lines = []
        for key, (library, names) in SECTIONS.items():
            value = getattr(self, key)
            if value not in names:
                raise SpiceError(f"corner {self.name}: {key} {value!r} is not one of {', '.join(names)}")
            lines.append(f".lib {library} {names[value]}")
        return "\n".join(lines)


def corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from None
    if data.get("kit") != KIT:
        raise SpiceError(f"{path}: kit {data.get('kit')!r} is not {KIT}")
    found = []
    for entry in data.get("corner", []):
        fields = {key: entry[key] for key in ("name", "process", "hbt", "cap", "res", "vdd", "temp") if key in entry}
        found.append(Corner(**fields))
    if not found:
        raise SpiceError(f"{path}: no [[corner]] entries")
    return found


def corner_ratios(library, prefix, parameter):
    # a corner parameter of the kit at wcs and bcs, relative to typ
    root, _ = kit_files()
    path = Path(root) / KIT / "libs.tech" / "ngspice" / "models" / library
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    values = {}
    for section, body in re.findall(rf"^\.LIB {prefix}_(\w+)\n(.*?)^\.ENDL", text, re.M | re.S):
        match = re.search(rf"{parameter}\s*=\s*([\d.eE+*-]+)", body)
        if match and "_" not in section:
            try:
                values[section] = math.prod(float(factor) for factor in match.group(1).split("*"))
            except ValueError:
                raise SpiceError(f"{path}: cannot read {parameter} in {prefix}_{section}") from None
    if set(values) != {"typ", "wcs", "bcs"}:
        raise SpiceError(f"{path}: {parameter} not found for typ, wcs and bcs")
    return {section: value / values["typ"] for section, value in values.items()}


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **values):
    return environment().get_template(template).render(**values)


def limited(deck_text, points=None):
    # the deck with the count limits of a run: an .option line after the title, a stop at the top
    # of every .control section and after every reset
    points = POINTS if points is None else points
    title, newline, body = deck_text.partition("\n")
    if not CONTROL.search(body):
        raise SpiceError(f"{title.strip()!r}: no .control section, so no point limit can be set")
    stop = STOP.format(points=points)
    body = CONTROL.sub(lambda match: f"{match.group(0)}\n{stop}", body)
    body = RESET.sub(lambda match: f"{match.group(0)}\n{stop}", body)
    options = " ".join(f"{key}={value}" for key, value in ITERATIONS.items())
    return f"{title}{newline}.option {options}\n{body}"


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    models = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    if not spiceinit.is_file() or not models.is_dir():
        raise SpiceError(f"the {KIT} ngspice set-up is missing under {root}")
    return root, spiceinit


def parse(text, deck, expected, series=False):
    # series keeps every value printed under a name, in order, for benches that print a figure per case
    figures = {}
    for line in text.splitlines():
        if "failed" in line.lower():
            raise SpiceError(f"{deck}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in expected:
            if not NUMBER.match(value):
                raise SpiceError(f"{deck}: figure {name} has no number ({value!r})")
            if series:
                figures.setdefault(name, []).append(float(value))
            else:
                figures[name] = float(value)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SpiceError(f"{deck}: figure{'s' if len(missing) > 1 else ''} {', '.join(missing)} not printed")
    return figures


def run(deck_text, name, expected, keep=None, ngspice="ngspice", series=False, points=None):
    root, spiceinit = kit_files()
    if shutil.which(ngspice) is None:
        raise SpiceError(f"{name}: {ngspice} is not on PATH")
    folder = Path(tempfile.mkdtemp(prefix=f"niltra-{name}-"))
    try:
        # ngspice evaluates OSDI models on several threads unless told otherwise
        (folder / ".spiceinit").write_text(Path(spiceinit).read_text() + "\nset num_threads=1\n")
        points = POINTS if points is None else points
        (folder / f"{name}.sp").write_text(limited(deck_text, points))
        env = dict(os.environ, PDK_ROOT=root, PDK=KIT, OMP_NUM_THREADS="1")
        # no time-out: the counts above end the run; stdin is closed so that no prompt can wait
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        if "condition met: stop" in result.stderr:
            raise SpiceError(f"{name}: ngspice stopped an analysis at its limit of {points} points")
        errors = [line.strip() for line in result.stderr.splitlines() if HALTED.search(line)
                  or ("error" in line.lower() and not line.lower().startswith("warning"))]
        if result.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit {result.returncode}"
            raise SpiceError(f"{name}: ngspice failed: {detail}")
        if keep is not None:
            Path(keep).mkdir(parents=True, exist_ok=True)
            shutil.copy(folder / f"{name}.sp", Path(keep) / f"{name}.sp")
        return parse(result.stdout, name, expected, series)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def run_many(jobs, workers=None):
    # jobs: (deck_text, name, expected); one ngspice thread per job
    workers = workers or max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
