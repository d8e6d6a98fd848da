# Convergence of the lock bench

`run.py` builds `benches/lock.sp` for a corner, or for the tt corner with the kit's mismatch sections and a seed, with the project's cells, and runs it at three settings of ngspice. The sign-off setting is the deck's own. The reference and the tighter setting replace the deck's chgtol with their own.

| setting | largest step | reltol | chgtol |
| --- | --- | --- | --- |
| signoff | 0.2 ns | 1e-3 | 1e-16 |
| reference | 0.05 ns | 1e-4 | 1e-16 |
| tighter | 0.025 ns | 3e-5 | 1e-17 |

The reference counts where it agrees with the tighter setting within 0.1 % of R, and the sign-off setting where it agrees with the reference within 0.1 % of R, on err_a_pct and err_b_pct.

```
PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/convergence/run.py [--cases tt,slow,fast,tt:1,tt:2,tt:3] [--settings signoff,reference,tighter] [--jobs N]
```

Each run prints its figures on standard error as it ends. The runs are bounded by count (a limit of 400,000 time points), one ngspice thread each.

## Results

The reference and tighter runs were made on 2026-12-23 at commit 48863eb, whose lock bench had the default chgtol; they are in `runs_first.txt`. The sign-off runs of that file are of the deck without chgtol 1e-16. The sign-off runs of `runs_signoff.txt` are of the present deck (chgtol 1e-16), made the same day with `--settings signoff`. The netlists were the same in both.

| case | signoff A, B (%) | reference A, B (%) | tighter A, B (%) | signoff against reference | reference against tighter |
| --- | --- | --- | --- | --- | --- |
| tt | +2.281, +1.889 | +2.338, +1.867 | +2.340, +1.868 | 0.057, counts | 0.002 |
| slow | +4.905, +6.073 | +4.920, +5.978 | +4.922, +5.983 | 0.095, counts | 0.005 |
| fast | +1.600, +1.466 | +1.643, +1.581 | +1.656, +1.595 | 0.115, miss | 0.015 |
| tt seed 1 | -4.522, -4.303 | -4.507, -4.262 | -4.504, -4.258 | 0.041, counts | 0.004 |
| tt seed 2 | +22.507, +16.989 | +22.549, +17.104 | +22.554, +17.108 | 0.115, miss | 0.005 |
| tt seed 3 | -7.772, -7.876 | -7.758, -7.797 | -7.755, -7.795 | 0.079, counts | 0.003 |

The reference is checked at every case. The sign-off setting counts at tt, slow and seeds 1 and 3 and misses by 0.015 % of R for B at fast and at seed 2. The deck's default chgtol (1e-14) gave errors of 0.1 to 0.8 % against the reference (`runs_first.txt`), which is why the deck now sets 1e-16. Candidates at 0.2 ns with reltol 1e-4, at 0.1 ns with chgtol 1e-16 and with a damped trapezoidal rule (xmu 0.49) were run at fast, tt and seed 1 and did no better than 0.12 % at any of them (scratch runs, not kept). The switch events that carry the rest of B's error at fast and at seed 2 were not traced.

### Present netlist

The netlist of commit 08974b8 (clockgen at 175 devices, integrator pair 40/4 um and mirror 8/8 um) was run again on 2026-12-23 with `--cases tt,slow,fast,tt:1,tt:2,tt:3 --settings signoff,reference --jobs 3`, in `runs_08974b8.txt`. The tighter setting was not run again, so the reference is checked only on the earlier netlist.

| case | signoff A, B (%) | reference A, B (%) | signoff against reference |
| --- | --- | --- | --- |
| tt | +2.001, +1.227 | +1.946, +1.279 | 0.055, counts |
| slow | +4.506, +8.512 | +4.419, +8.382 | 0.131, miss |
| fast | +1.507, +1.105 | +1.452, +1.103 | 0.056, counts |
| tt seed 1 | +1.964, +0.078 | +1.823, +0.242 | 0.164, miss |
| tt seed 2 | +6.541, +5.120 | +6.625, +5.042 | 0.084, counts |
| tt seed 3 | -6.418, -6.193 | -6.326, -6.155 | 0.092, counts |

On this netlist the sign-off setting counts at tt, fast and seeds 2 and 3, and misses by 0.031 % of R for B at slow and by 0.064 % for B at seed 1 (A at seed 1 differs by 0.141 %). The misses moved to other cases with the netlist, so they follow the switch events of each run rather than a corner.

### Netlist of 6351813

The netlist with the drive switch at 20/0.45 um ng 4 was run on 2026-12-24, in `runs_6351813.txt`. With the schematic sr_cell, run.py ran slow and fast at the sign-off and reference settings. With the extracted sr_cell, the lock and lock_ring decks of the sign-off run were given the reference setting by run.py's three edits and run alone. The figures in % of R are those of the rows lock_error_a (lock, A) and lock_error_b (lock_ring, B).

| case | sr_cell | signoff | reference | signoff against reference |
| --- | --- | --- | --- | --- |
| slow, lock A and B | schematic | +1.164, -3.661 | +1.134, -3.572 | 0.089, counts |
| fast, lock A and B | schematic | +0.292, +0.579 | +0.749, +0.565 | 0.457, miss |
| tt, lock A | extracted | +0.377 | +0.093 | 0.284, miss |
| slow, lock A | extracted | +1.441 | +1.377 | 0.064, counts |
| fast, lock A | extracted | +1.711 | +0.997 | 0.714, miss |
| tt, lock_ring B | extracted | +0.140 | -0.067 | 0.206, miss |
| slow, lock_ring B | extracted | +0.617 | +0.414 | 0.203, miss |
| fast, lock_ring B | extracted | +1.578 | +0.909 | 0.669, miss |

On this netlist the sign-off setting counts only at slow for A. It misses by up to 0.71 % of R at fast, where the two sr_cell views move it in opposite senses. Every reference figure lies within +-2 %. The tighter setting was not run. At fast the reference run's lock_ring record printed one time twice (1.3401 us, two points closer than its eight digits), and `benches/lock_ring.py` refused the file. The figure above is from the file with the repeated line removed.

A run of the sign-off setting took about 80 s with five others on the machine, a reference run a few minutes and a tighter run about seven.
