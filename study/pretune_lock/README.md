# Pretune loop on its own

`pretune_lock.sp` holds pretune, clockgen, C_u and one sr_cell, and locks two loops from 10 % above and 10 % below. It was the sign-off bench of the pretune cell until the lock bench of sr_tia (`benches/lock.sp`) measured both elements in the block, and it is kept to study the loop without the amplifier. doc/pretune.rst describes the deck and gives its results.

```
PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/pretune_lock/run.py [SIZING] [--start FRACTION] [--rails]
```

`--start` sets how far above and below the target the two copies start (0.1 by default). With `--rails` the integrator output of the copy started above sits 0.2 V over VSS and that of the copy started below 0.2 V under VDD, which drives each further from lock, while the gates, VG and the track-and-hold start as before.

The three corners run side by side, one ngspice thread each, and take about 8 minutes on a free machine. niltra.spice bounds a run by counts, not by time: ngspice's iteration limits and at most `spice.POINTS` points per analysis.

## Starts of 20 % and from the rails

Runs of 2026-12-23 on commit 08974b8 (clockgen of 175 devices), `run.py --start 0.2` and `run.py --rails`. The deck reads the lock after 7 strobes, in swap step 1, and runs no swap. Each pair is the copy started above, then the one started below.

| start | tt | slow | fast |
| --- | --- | --- | --- |
| 20 % off, lock_err_pct | +2.94, +1.59 | +8.58, -0.03 | +0.95, +1.07 |
| 20 % off, settle_strobes | 7, 8 | 8, 8 | 5, 7 |
| integrator at a rail, lock_err_pct | +1.27e6, -17.7 | -8.15e6, -11.7 | +4.2e6, -21.5 |

A settle_strobes of 8 means the copy had not settled within 7 strobes. Review row R3 asks for the 20 % starts to settle within 2 %, which the copy started above misses at tt and slow. From the low rail the copy started above has its element still off after 7 strobes, and from the high rail the other is 12 to 22 % off. The long form of row R8, with swaps, was not run.
