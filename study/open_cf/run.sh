#!/usr/bin/env bash
# core bench at tt, slow and fast on a copy of the project with cf_open.patch applied
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

git -C "$root" archive HEAD | tar -x -C "$copy"
patch -d "$copy" -p1 --quiet < "$here/cf_open.patch"
if grep -q '^XF' <(cd "$copy" && PYTHONPATH=. "$root/.venv/bin/python" -c \
        'from niltra import netlist, sizing; print(netlist.render(sizing.load("design/sr_tia.yaml"), "cap_array"))'); then
    echo "open_cf: the patched copy still has C_F" >&2
    exit 1
fi

cd "$copy"
PYTHONPATH=. "$root/.venv/bin/python" - <<'PY'
from niltra import bench, sizing, spice

point = sizing.load("design/sr_tia.yaml")
print(f"{'corner':<6} {'photocurrent':>12} {'Z_T dBohm':>9} {'bw MHz':>8} {'peaking dB':>10}")
for result in bench.run(point, spice.corners()):
    for current, case in zip(bench.PHOTOCURRENTS, result.cases):
        print(f"{result.corner.name:<6} {current * 1e6:9.0f} uA {case['zt_dbohm']:9.2f} {case['bw_mhz']:8.0f} "
              f"{case['peaking_db']:10.3f}")
PY
