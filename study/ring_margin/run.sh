#!/usr/bin/env bash
# Study: when KLB falls against the close of K0's master at each rise of K4, at tt, slow and fast.
# signoff writes the ring bench's deck from 01010 for each corner; this script shortens it to 50 cycles, sets a
# largest step of 10 ps, writes J1, J1B, K4, KLB, K0_M and K0, and reruns it in ngspice.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${1:-build/study/ring_margin}
make build >/dev/null
signoff sim signoff/sr_tia.toml ring --corner tt,slow,fast --schematic --samples 0 --at ring=10 -j 3 --out "$out/signoff" >/dev/null
for corner in tt slow fast; do
    run="$out/$corner"
    mkdir -p "$run"
    cp "$out"/signoff/spec/ring/"${corner}"_ring_10.0/{run.sp,cells.spice} "$run/"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
    sed -i -e 's/^\.param cycles = 124$/.param cycles = 50/' \
        -e 's/^tran 200p \$&stop$/tran 10p $\&stop 0 10p/' \
        -e 's/^wrdata ring\.txt .*/wrdata margin.txt v(xclk.j1) v(xclk.j1b) v(xclk.k4) v(xclk.klb) v(xclk.k0_m) v(xclk.k0)/' \
        "$run/run.sp"
    for edit in "cycles = 50" "tran 10p" "wrdata margin.txt"; do
        grep -q "$edit" "$run/run.sp" || { echo "run.sh: the deck of $corner has no line to edit for '$edit'" >&2; exit 1; }
    done
    (cd "$run" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) &
done
wait
python3 study/ring_margin/margin.py "$out"
