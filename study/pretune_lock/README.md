# Pretune loop on its own

`pretune_lock.sp` holds pretune, clockgen, C_u and one sr_cell, and locks two loops from 10 % above and 10 % below. It was the sign-off bench of the pretune cell until the lock bench of sr_tia (`benches/lock.sp`) measured both elements in the block, and it is kept to study the loop without the amplifier. doc/pretune.rst describes the deck and gives its results.

Both pretune instances take AZ from clockgen. The offset servo's hold node NA and nulling gate CM start at V_REF with the summing node, because the operating point leaves them floating. The replica's thermal node has a `.nodeset` of 2 K, without which the transient's operating point fails at slow from the 20 % start.

```
PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/pretune_lock/run.py [SIZING] [--start FRACTION] [--rails] [--windows N]
```

`--start` sets how far above and below the target the two copies start (0.1 by default). With `--rails` the integrator output of the copy started above sits 0.2 V over VSS and that of the copy started below 0.2 V under VDD, which drives each further from lock, while the gates, VG and the track-and-hold start as before.

`--windows` sets the number of pretune windows, one per swap period of 40 cycles, tuning B and A in turn (1 by default). It must be odd, so that the run ends after a window of B and the lock figures are read on B in swap step 1 as before. With one window A is a clock load only. With more, each loop has its own A on its PTO, PTI and VG, as in the block, with its own copies at V_DS = +-1 mV.

The strobes are counted in the order in which the loop writes them. A window has 8 (counts 3 to 31, the first at the start value), and the strobe of swap step 6 (count 39) writes the element of the next window, so N windows have 9N - 1 strobes. Besides the figures of doc/pretune.rst, run.py prints x_offset_uv (mean X - V_REF over the last two frames), the least headroom of each integrator output over every swap, and the table below for each copy.

| column | meaning |
| --- | --- |
| first %, last % | lock error of the tuned element after the first and after the last strobe |
| 2 % R_t, 0.1 % R_t | first strobe from which the lock error stays within the band of 1/(f_c C_u) |
| 2 % last, 0.1 % last | first strobe from which R stays within the band of R after the last strobe, which does not count itself |
| overshoot % | largest excursion past R after the last strobe, on the side away from the start |

"no" means that the band is not reached within the run. An element whose R reads negative or over ten times the target is off, and a copy that is off after the last strobe is printed as such.

The three corners run side by side, one ngspice thread each. niltra.spice bounds a run by counts, not by time: ngspice's iteration limits and at most `spice.POINTS` points per analysis. On 2026-12-23, with the machine shared, one window took 52 s for the three corners and seven windows 7.9 to 8.4 min, with up to 2.2 GB per ngspice run.

## Starts of 20 % and from the rails

Runs of 2026-12-23 on the sizing point of the commit that put the offset servo into pretune (bottom-plate store, null_cap 5 pF, C_int 3 pF), `run.py --start 0.2` and `run.py --rails`. The deck reads the lock after one window, in swap step 1, and runs no swap. Each pair is the copy started above, then the one started below.

| start | figure | tt | slow | fast |
| --- | --- | --- | --- | --- |
| 20 % off | lock_err_pct | +3.04, +3.49 | +11.76, +8.58 | +1.75, +1.84 |
| 20 % off | settle_strobes | 7, 8 | 8, 8 | 5, 6 |
| 20 % off | x_offset_uv | -135, -201 | -573, -804 | -793, -795 |
| integrator at a rail | lock_err_pct | off, +7.14 | off, +2.63 | off, +11.31 |
| integrator at a rail | x_offset_uv | +404, -1710 | -558, -1454 | +2128, -1531 |

The exact starts of the 20 % runs, read on the copies at +-1 mV, are +20.7 and -19.4 % at tt, +20.8 and -19.0 % at slow and +15.0 and -19.8 % at fast, since the fit places them only to within 5 %. A settle_strobes of 8 means that the copy had not settled within the window. Review row R3 asks for the 20 % starts to settle within 2 %. No copy does so at tt and slow, and at fast both do (+1.75 and +1.84 %). From the low rail the element of the copy started above is still off after the window at every corner. Before the servo (runs of the same day on commit 08974b8) the 20 % starts ended at -0.03 to +8.58 % and the copy started from the high rail 12 to 22 % low, with the same element off from the low rail.

## Long form

`run.py --rails --windows 7` and `run.py --start 0.2 --windows 7`, same day and tree: 62 strobes, B in windows 1, 3, 5 and 7 and A in windows 2, 4 and 6.

| start | figure | tt | slow | fast |
| --- | --- | --- | --- | --- |
| integrator at a rail | lock_err_pct after strobe 62 | +2.06, +2.06 | +4.95, +4.92 | +1.03, +1.03 |
| integrator at a rail | strobe to within 2 % of 1/(f_c C_u) | no, no | no, no | 28, 28 |
| integrator at a rail | strobe to within 2 % of the last | 56, 56 | 56, 56 | 28, 28 |
| integrator at a rail | strobe to within 0.1 % of the last | 61, 61 | 61, 61 | 55, 55 |
| integrator at a rail | overshoot % | 7.45, 4.44 | 3.12, 1.23 | 3.33, 10.02 |
| integrator at a rail | least swap headroom (V) | 0.591 | 0.406 | 0.744 |
| integrator at a rail | x_offset_uv | -59, -59 | +108, +110 | -238, -238 |
| 20 % off | lock_err_pct after strobe 62 | +2.19, +2.19 | +4.93, +4.93 | +1.74, +1.74 |
| 20 % off | strobe to within 2 % of 1/(f_c C_u) | no, no | no, no | 29, 29 |
| 20 % off | strobe to within 2 % of the last | 56, 56 | 56, 56 | 28, 28 |
| 20 % off | strobe to within 0.1 % of the last | no, no | 61, 61 | 55, 55 |
| 20 % off | overshoot % | 7.84, 2.61 | 3.16, 3.40 | 1.66, 6.25 |
| 20 % off | least swap headroom (V) | 0.600 | 0.425 | 0.744 |
| 20 % off | x_offset_uv | -79, -79 | +109, +109 | -256, -256 |

From the low rail the element of the copy started above stays off for the whole of window 1 and comes on in window 2. Both copies of a run write the same values to within 0.25 % of R from window 4 at tt and fast and from window 6 at slow, and from windows 3, 5 and 3 for the 20 % starts, so the start is forgotten after 18 to 45 strobes. The integrator output stays at least 0.4 V from either rail over every swap. With A on the loop, window 1 of the 20 % starts ends between 0.08 % of R lower (slow) and 0.34 % higher (fast) than the one-window run above.

The approach is not monotonic, because the strobe of swap step 6 does not carry the value that the window before it reached. From window 4 on it lands 7.1 to 7.5 % of R low at tt, 2.0 to 3.3 % low at slow and between 1.0 % low and 1.3 % high at fast. Each window then climbs back over its 8 strobes, so the 0.1 % band around the last strobe is met, if at all, only inside the last window (strobes 55 to 62). The ends of windows 4 to 7 spread over 0.43 to 0.61 % of R at tt, 0.05 to 0.46 % at slow and 0.82 to 1.08 % at fast. Only the copy started 20 % above at slow stays within the 0.1 % settling share of the lock budget, and the two runs end 0.7 % apart at fast.

A probe at tt on a scratch copy of the deck (20 % start, A on the loop, run on to count 40, not kept) shows where the swap's step comes from. X, 0.9 mV under V_REF in step 1, falls to 2.7 mV under it in step 2, when PTB opens, and recovers over steps 3 and 4. The amplifier integrates that offset although TEST, CU1 and CU2 are frozen, so O rises by 24 mV over steps 2 to 4, and the track-and-hold in step 5 carries it to VG, which is 17 mV higher in step 6 (about 8 % of R at a V_ov of 0.22 V). The probe did not separate the charge of the opening pretune switch from the servo, which integrates X - V_REF onto CM outside AZ and moved CM by -1.3 mV over the same steps.
