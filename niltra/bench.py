import re
from dataclasses import dataclass
from pathlib import Path

from niltra import netlist, spice

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES = ("zt_dbohm", "bw_mhz", "peaking_db", "inoise_pa", "vce_max_v", "idd_ma")
ONCE = ("vgs_lock", "c_u_pf")
PHOTOCURRENTS = (0.0, 50e-6)
CLOCK = re.compile(r"^\.param f_c = \S+[ \t]*$", re.M)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    corner: spice.Corner
    vgs_lock: float
    c_u_pf: float
    cases: tuple

    def case(self, photocurrent):
        for current, figures in zip(PHOTOCURRENTS, self.cases):
            if current == photocurrent:
                return figures
        raise BenchError(f"no case with {photocurrent * 1e6:g} uA of photocurrent")


def cells(point):
    return "\n".join(netlist.render(point, cell) for cell in netlist.present(point))


def deck(point, corner, bench="core_ac", cell_text=None):
    path = BENCHES / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise BenchError(f"{path}: the first line is not a title line")

    # the clock follows the sizing point, so another point runs the same bench
    body, count = CLOCK.subn(f".param f_c = {point.pretune.f_c * 1e6:.6g}", body)
    if count != 1:
        raise BenchError(f"{path}: needs exactly one '.param f_c = ...' line, found {count}")
    header = [title, corner.libraries(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(header + [cell_text if cell_text is not None else cells(point), body])


def read(corner, figures):
    for name in ONCE:
        if len(figures[name]) != 1:
            raise BenchError(f"{corner.name}: {name} printed {len(figures[name])} times, not once")
    for name in CASES:
        if len(figures[name]) != len(PHOTOCURRENTS):
            raise BenchError(f"{corner.name}: {name} printed {len(figures[name])} times, "
                             f"not once for each of {len(PHOTOCURRENTS)} photocurrents")
    cases = tuple({name: figures[name][index] for name in CASES} for index in range(len(PHOTOCURRENTS)))
    return Result(corner, figures["vgs_lock"][0], figures["c_u_pf"][0], cases)


def run(point, corners, bench="core_ac", cell_text=None, ngspice="ngspice"):
    names = CASES + ONCE
    jobs = [(deck(point, corner, bench, cell_text), f"{bench}_{corner.name}", names, None, ngspice, True)
            for corner in corners]
    return [read(corner, figures) for corner, figures in zip(corners, spice.run_many(jobs))]
