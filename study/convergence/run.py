import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from niltra import bench, sizing, spice

ROOT = Path(__file__).resolve().parents[2]
LOCK = ROOT / "benches" / "lock.sp"
FIGURES = ("err_a_pct", "err_b_pct", "g_b", "idd_ma")
# name: largest step, reltol, chgtol; the sign-off setting is the deck's own, and the tight ones replace
# the deck's chgtol with their own
SETTINGS = {
    "signoff": (None, None, None),
    "reference": ("0.05n", 1e-4, 1e-16),
    "tighter": ("0.025n", 3e-5, 1e-17),
}
# a tighter run takes more time points than the tool's default limit allows
POINTS = 400_000
# lock error agreement that lets the sign-off setting count, % of R
AGREEMENT = 0.1
MAX_STEP = re.compile(r"^\.param max_step = \S+$", re.M)
CHGTOL = re.compile(r" chgtol=\S+")
TIGHT = ("reference", "tighter")
# kit library sections that carry mismatch under another name
MISMATCH = ("mos_", "res_", "cap_", "hbt_")


class StudyError(Exception):
    pass


def case_names(text):
    cases = []
    for item in text.split(","):
        corner, _, seed = item.strip().partition(":")
        if not corner:
            raise StudyError(f"empty case in {text!r}")
        if seed and not seed.isdigit():
            raise StudyError(f"case {item!r}: the seed must be a whole number")
        cases.append((corner, int(seed) if seed else None))
    return cases


def deck(point, corner, setting, seed=None):
    step, reltol, chgtol = SETTINGS[setting]
    text = bench.deck(point, corner, "lock")
    if step is not None:
        text, count = MAX_STEP.subn(f".param max_step = {step}", text)
        if count != 1:
            raise StudyError(f"{LOCK}: needs exactly one '.param max_step = ...' line, found {count}")
    title, newline, body = text.partition("\n")
    lines = []
    if seed is not None:
        body = re.sub(r"^(\.lib \S+ )(\w+)$",
                      lambda match: match.group(1) + match.group(2) + ("_mismatch" if match.group(2).startswith(MISMATCH)
                                                                      else ""), body, flags=re.M)
        lines.append(f".option seed={seed}")
    if reltol is not None:
        lines.append(f".option reltol={reltol:g} chgtol={chgtol:g}")
    if setting in TIGHT:
        body, count = CHGTOL.subn("", body)
        if count != 1:
            raise StudyError(f"{LOCK}: needs exactly one chgtol option, found {count}")
    return title + newline + "\n".join(lines + [body])


def judge(rows):
    """Each case's sign-off figures against its reference, and the reference against the tighter run."""
    verdicts = []
    for case, runs in rows.items():
        missing = [name for name in SETTINGS if name not in runs]
        if missing:
            raise StudyError(f"{case}: no run at {', '.join(missing)}")
        worst_signoff = max(abs(runs["signoff"][name] - runs["reference"][name]) for name in ("err_a_pct", "err_b_pct"))
        worst_reference = max(abs(runs["reference"][name] - runs["tighter"][name])
                              for name in ("err_a_pct", "err_b_pct"))
        verdicts.append((case, worst_signoff, worst_reference, worst_signoff <= AGREEMENT,
                         worst_reference <= AGREEMENT))
    return verdicts


def one(point, corners, case, setting):
    corner_name, seed = case
    corner = corners[corner_name]
    name = f"convergence_{corner_name}{'' if seed is None else f'_{seed}'}_{setting}"
    figures = spice.run(deck(point, corner, setting, seed), name, list(FIGURES), series=True, points=POINTS)
    values = {}
    for key in FIGURES:
        if len(figures[key]) != 1:
            raise StudyError(f"{name}: {key} printed {len(figures[key])} times, not once")
        values[key] = figures[key][0]
    # each run as it ends, so that a later failure keeps the finished ones
    print(f"{name} " + " ".join(f"{key}={value:.5g}" for key, value in values.items()), file=sys.stderr, flush=True)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/convergence/run.py")
    parser.add_argument("--sizing", default=str(ROOT / "design" / "sr_tia.yaml"))
    parser.add_argument("--cases", default="tt,slow,fast,tt:1,tt:2,tt:3",
                        help="corners and corner:seed pairs (default tt,slow,fast,tt:1,tt:2,tt:3)")
    parser.add_argument("--settings", default=",".join(SETTINGS))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    point = sizing.load(args.sizing)
    corners = {corner.name: corner for corner in spice.corners()}
    cases = case_names(args.cases)
    for corner_name, _ in cases:
        if corner_name not in corners:
            raise StudyError(f"no corner {corner_name!r} in {spice.LIMITS}")
    settings = [name.strip() for name in args.settings.split(",")]
    for name in settings:
        if name not in SETTINGS:
            raise StudyError(f"no setting {name!r}; known: {', '.join(SETTINGS)}")

    jobs = [(case, setting) for setting in reversed(settings) for case in cases]
    workers = args.jobs or max(1, min(len(jobs), len(spice.os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: one(point, corners, *job), jobs))

    rows = {}
    for (case, setting), values in zip(jobs, results):
        label = case[0] if case[1] is None else f"{case[0]} seed {case[1]}"
        rows.setdefault(label, {})[setting] = values
    print(f"{'case':<12} {'setting':<10} " + " ".join(f"{name:>10}" for name in FIGURES))
    for label, runs in rows.items():
        for setting in settings:
            if setting in runs:
                print(f"{label:<12} {setting:<10} " + " ".join(f"{runs[setting][name]:>10.4f}" for name in FIGURES))
    if set(settings) == set(SETTINGS):
        print(f"\nagreement of the lock errors, % of R (bar {AGREEMENT})")
        for label, signoff, reference, signoff_ok, reference_ok in judge(rows):
            print(f"{label:<12} sign-off against reference {signoff:.4f} {'counts' if signoff_ok else 'MISS'}, "
                  f"reference against tighter {reference:.4f} {'checked' if reference_ok else 'MISS'}")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, spice.SpiceError, bench.BenchError, sizing.SizingError) as error:
        sys.exit(f"convergence: {error}")
