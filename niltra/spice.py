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
RUN_LIMIT = 600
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


def run(deck_text, name, expected, keep=None, ngspice="ngspice", series=False):
    root, spiceinit = kit_files()
    if shutil.which(ngspice) is None:
        raise SpiceError(f"{name}: {ngspice} is not on PATH")
    folder = Path(tempfile.mkdtemp(prefix=f"niltra-{name}-"))
    try:
        # ngspice evaluates OSDI models on several threads unless told otherwise
        (folder / ".spiceinit").write_text(Path(spiceinit).read_text() + "\nset num_threads=1\n")
        (folder / f"{name}.sp").write_text(deck_text)
        env = dict(os.environ, PDK_ROOT=root, PDK=KIT, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=env,
                                    capture_output=True, text=True, timeout=RUN_LIMIT)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{name}: ngspice did not finish in {RUN_LIMIT} s") from None
        errors = [line for line in result.stderr.splitlines()
                  if "error" in line.lower() and not line.lower().startswith("warning")]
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
