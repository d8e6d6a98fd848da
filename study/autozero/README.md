# Offset of the pretune integrator

An offset at the summing node X moves the lock, because the element sees HI - X in the test cycles and V_REF - X in Z1 and Z2 while C_u takes X - LO. With X = V_REF + e the balance gives R = (T/C_u)(V_t - 2e)/(V_t + e), about 3e/V_t of lock error. The plan's share for the offset is +-0.4 % over the 40 samples, so e must stay within about 70 uV. This study measures the lock over mismatch seeds on ideal clocks, for the drawn integrator with its offset servo and for the schemes tried before it.

## Testbench

`autozero.sp` holds pretune, one cap_array and one sr_cell in its pretune position, rendered from the sizing point with `niltra.netlist`, on the ideal clocks of `study/loop_gain` (tt edges of clockgen at every corner) with an auto-zero window AZ from 0.5 to 10.5 ns after the edge that starts Z2. It fits R = R_F1/(V_GS - V_T) on two copies of sr_cell, takes C_u of the drawn array from an ac point, starts every gate node at the fitted lock and runs 14 strobes (30 for the servo) at a largest step of 0.05 ns. Seed 0 is the corner without mismatch. Other seeds use the kit's mismatch sections at tt with `.option seed`.

| figure | meaning |
| --- | --- |
| lock | R0 of the held cell after the last strobe against 1/(f_c C_u), from copies at V_DS = +-1 mV |
| X - V_REF | mean of X over the last two frames less V_REF at the operating point |

`run.py` builds one of three pretune netlists from the rendered cell.

| variant | pretune |
| --- | --- |
| drawn | as drawn, with the offset servo of doc/pretune.rst |
| bare | the drawn cell without its two servo blocks, the integrator as it was before the servo |
| nulling | bare, with a nulling pair (2/2 um, 2 uA) on the first stage's drains, driven from a 2 pF hold node; in AZ, O drives the hold node, C_int's O plate is floated by a pMOS switch and the reference input of the pair is moved from V_REF to X |

```
PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/autozero/run.py VARIANT [--seeds 0,1,2] [--strobes N] [--window NS] [--mismatch all|amplifier] [--keep NAMES] [--set KEY=VALUE]
```

`--set` changes a copy of the sizing point, never the design file, and `--window` sets the AZ width. With `--mismatch amplifier` every kit device outside the integrator's amplifier and servo gets `mm_ok=0`, so that a seed draws mismatch only there, and the script judges each seed's lock less that of seed 0 (the residual offset's share of the lock). `--keep` narrows that set to the instances named. The seeds run three at a time, one ngspice thread each. The script prints the least and greatest lock (or shift) over the seeds and returns 1 unless both are within +-0.4 %. `tests/test_autozero.py` checks those choices, the removal of the servo blocks and the mismatch edit.

Runs before the servo moved into the cell used the `servo` variant of `run.py` at commit 90a4954, which added the servo of attempts 2 and 3 to the bare cell with `--tail` and `--link` for its tail and link widths.

## Results

Runs of 2026-12-23 with the commands shown, on `design/sr_tia.yaml` at tt.

| amplifier (command) | seed 0 | seeds 1 to 8 | X - V_REF, seeds 1 to 8 (uV) |
| --- | --- | --- | --- |
| pair 20/2 um ng 4, mirror 2/2 um (`drawn --seeds 0,...,8 --set pretune.amp_pair.w=20.0 --set pretune.amp_pair.l=2.0 --set pretune.amp_pair.ng=4 --set pretune.amp_load.w=2.0 --set pretune.amp_load.l=2.0`) | -1.94 % | -10.74 to +36.05 % | -5071 to +1179 |
| pair 40/4 um ng 8, mirror 8/8 um, the sizing point now (`drawn --seeds 0,...,8`) | -2.09 % | -4.79 to +7.78 % | -1271 to +202 |

The larger mirror and pair cut the spread about four times. The mirror alone (8/8 um with the old pair) gave -3.19 to +8.79 % on the same seeds in a scratch run. The spread left is still about thirty times the plan's share.

The lock moves with the mean X as the balance above says, to within a factor 1.3. For the old amplifier at seed 1, X - V_REF = -5.07 mV gives 3e/V_t = +30.4 % from the balance against +38.0 % measured from seed 0, and for the present one at seed 1, -1.27 mV gives +7.6 % against +9.9 %. Both have the sign of the balance, so a factor 2 or a swapped sign in the reading would show.

| auto-zero (command) | seed 0 | seed 1 | seed 2 |
| --- | --- | --- | --- |
| nulling (`nulling --seeds 0,1,2`) | +1281 % | +2298 % | +1447 % |
| servo, OTA 10 uA, AZ 10 ns (`servo --seeds 0,1,2 --strobes 30 --tail 5`) | +30.14 % | +31.56 % | +31.60 % |
| servo, OTA 40 uA, AZ 10 ns (`servo --seeds 0,1,2 --strobes 30 --tail 20`) | +12.40 % | +13.49 % | +13.49 % |
| servo, OTA 40 uA, AZ 18 ns (`servo --seeds 0,1,2 --strobes 30 --tail 20 --window 18`) | +6.31 % | +7.17 % | +7.24 % |

The nulling scheme fails because O leaves the integrator's level during AZ. O settles near the nulling gate's level, about 1 V below its working level of 1.9 V, and when the pMOS switch joins it again to C_int's floated plate, the charge of O's own capacitance steps X by about 20 mV. X then recovers over 10 to 15 ns with the element's D end on V_REF, so the element passes a charge that is not related to R. Any scheme that moves O in Z2 has this error unless O returns to within about 20 mV of its level, which a nulling pair at V_REF's level cannot give.

The servo leaves the amplifier and C_int alone and cancels the random part: the three seeds lie within 1.1 % of each other against 9.9 % for the drawn integrator on the same seeds. It adds a systematic X - V_REF of -4.5 mV with a 10 uA OTA, -2.1 mV with 40 uA and -1.3 mV with 40 uA and an 18 ns window. Its cause was not traced. The figures point at the OTA's settling in the AZ window, since its hold node moves only part of the way in each window and any disturbance per frame then shifts the point at which it stops. A longer OTA (L 8 um mirror, L 4 um pair, 40 uA, 18 ns) gave -2.8 mV at seed 0 in a scratch run.

Scratch runs of the same day at seed 0 (40 uA OTA, 10 ns window, 30 strobes) replaced parts of the servo one at a time, with a copy of `run.py` that is not kept.

| change | lock | X - V_REF (uV) |
| --- | --- | --- |
| none | +12.40 % | -2118 |
| every switch of the servo a charge-free switch of 500 ohm | -0.88 % | -134 |
| only the OTA's input switches to X and V_REF charge-free | +11.84 % | -2048 |
| only the hold switch and its dummy charge-free | +17.29 % | -2806 |
| only the switch from the OTA to CM charge-free | -3.24 % | +250 |
| the switch from the OTA to CM at W 0.3 um instead of 1 um | -2.56 % | +141 |
| CM at 4 pF instead of 1 pF | +12.32 % | -2111 |
| a 0.5 um dummy on CM, driven by AZ | +12.30 % | -2100 |
| the tails of the OTA and the nulling pair biased from an ideal copy of PB | +12.40 % | -2118 |

The systematic offset therefore comes from the switch between the OTA's output and CM, and not through CM, since neither a larger CM nor a dummy on it changed it. The likely path is that its gate AZ_N, from the local inverter, rises while the hold switch is still closing, so that its overlap charge reaches the hold node through the OTA's output. In further scratch runs on seeds 0 to 2, a 0.5 um dummy on the OTA's output driven by AZ left -0.95 to -1.01 mV, and delaying that switch's gate by two slow inverters left -1.5 to -2.0 mV.

The third attempt is the servo with that switch at W 0.3 um (`--link 0.3`, default 1 um).

| run (command) | X - V_REF over seeds 0 to 8 (uV) | lock over seeds 0 to 8 |
| --- | --- | --- |
| drawn integrator (`drawn --seeds 0,...,8`) | -1271 to +202 | -4.79 to +7.78 % |
| servo, 40 uA, W 0.3 um link (`servo --seeds 0,...,8 --strobes 30 --tail 20 --link 0.3`) | +51 to +196 | -6.20 to -0.49 % |

The servo holds X within 0.2 mV of V_REF on every seed, up to 1.2 % of lock by the balance above and still three times the plan's share, against up to 1.3 mV without it. The lock then spreads less for most seeds (-2.80 to -0.49 % for seeds other than 4), and the common part of about -2 % is the loop's own (fixed charges and window timing, doc/pretune.rst). Seed 4 reads -6.20 % with only +125 uV at X, and it read -4.79 % with +202 uV without the servo, so its error comes from a mismatch outside the amplifier, which this study does not separate (the rails' source and sink currents and the rail resistors are candidates). The servo was run at tt only, on ideal clocks, and is not in the cell.

The commands in the tables above name the variants of `run.py` at commit 90a4954, where `drawn` was the cell without the servo (`bare` now).

## The servo in the cell

The fourth attempt put the servo of attempt 3 into the pretune cell, with AZ from clockgen. On ideal clocks, `drawn --seeds 0,...,40 --strobes 30 --mismatch amplifier` gave a lock of -2.575 % at seed 0 and shifts of -0.90 to +1.58 % from it over seeds 1 to 40 (mean +0.14 %, sigma 0.53 %), with X - V_REF from -102 to +293 uV. In the lock bench of the block (`signoff sim signoff/sr_tia.toml lock --corner C --schematic --samples 0`) it made matters worse, +8.93 and +11.06 % for A and B at tt, +18.6 % for B at slow and +11.3 % at fast, against +2.39 and +1.46 % at tt without the servo. The gain per strobe rose to 1.06 at tt and 1.66 at fast.

Waveforms of the block at tt showed why. X sat 1.0 to 1.3 mV below V_REF in every frame, and NA settled 1.6 mV above V_REF while the OTA's offset was about 2.6 mV. The OTA follows NA with a time constant C/g_m of about 31 ns, so each AZ window of 8.5 ns leaves NA only part of the way, and NA stops where the OTA puts back in AZ the charge that the switches take from it in every frame. The offset left is then about Q/(g_m t_AZ), which does not fall with a larger hold capacitor. With clockgen's AZ, whose rise takes 0.7 ns, the dummy's cancellation no longer held, and Q was about 0.3 fC. The gain per strobe rose because the servo, at a time constant of about 30 ns with CM at 1 pF, also integrates the summing node's excursions that carry the lock signal.

Scratch copies of the block deck at tt, edited by a script that is not kept, tried the remedies below. A and B are err_a_pct and err_b_pct; X is the mean of X - V_REF over cycles 60 to 68.

| change to the attempt-4 servo | A | B | g_b | X (uV) |
| --- | --- | --- | --- | --- |
| none | +8.93 % | +11.06 % | 1.06 | -1000 to -1300 |
| link in series with a switch on AZ_N delayed by two inverters | +15.25 % | +16.37 % | 1.06 | -1880 |
| bottom-plate store (CB floats from AZ's fall until the close switch opens) | -1.15 % | +4.11 % | 0.99 | +507 |
| the same, hold capacitor 1 pF | -1.98 % | +0.37 % | 0.88 | +609 |
| the same, close switch three inverters after AZ_N, no dummy | +1.92 % | +3.66 % | 0.94 | +21 |
| the same, CM 5 pF | +2.60 % | +4.05 % | 0.57 | -73 |
| the same, OTA pair 80/2 um ng 8 | +8.46 % | +7.97 % | 0.72 | -947 |

The bottom-plate store with the delayed close switch and no dummy is the fifth attempt, now in the cell (doc/pretune.rst), with CM at 5 pF, which brought the gain per strobe back to 0.57 at tt, 0.92 at slow and 0.81 at fast. A larger OTA pair made the offset worse again. In that deck, which started NA at V_REF, B's window still saw X 0.39 mV low, because NA needs several AZ windows to reach the OTA's offset. The lock bench therefore starts NA 2.5 mV above V_REF, the OTA's settled offset at tt, and gives B -0.07 % there with X within 0.1 mV of V_REF.

| run (command) | seed 0 | seeds 1 to 40 | X - V_REF, seeds 1 to 40 (uV) |
| --- | --- | --- | --- |
| attempt 4 (`drawn --seeds 0,...,40 --strobes 30 --mismatch amplifier`, servo of attempt 3 in the cell) | -2.575 % | shifts -0.90 to +1.58 %, sigma 0.53 % | -102 to +293 |
| attempt 5, the cell now (the same command) | -5.398 % | shifts -1.36 to +2.28 %, sigma 0.80 % | +78 to +675 |

Runs of 2026-12-23 at tt. Both miss the +-0.4 % share. On these ideal clocks (100 ps edges, AZ 10 ns) the fifth attempt leaves X 442 uV above V_REF at seed 0, while in the block, on clockgen's AZ (0.7 ns rise, 8.4 ns wide), it stays within 0.1 mV. The store still depends on the edges and the width of AZ. Only the charge that the close switch and the link move as AZ starts is left to the OTA's partial settling in AZ, and about Q/(g_m t_AZ) of it stays as offset. A faster OTA or a store that takes that charge off NA is the next step.

The fifth attempt at slow and fast, seeds 0 to 5 with the same command and `--corner slow` or `--corner fast`, shifted the lock by -3.15 to -0.79 % (slow) and +0.87 to +2.51 % (fast) from seed 0, which locked at -1.93 % (slow) and -7.21 % (fast). At slow the held V_GS still moved by up to 0.69 mV over the last strobes, so 30 strobes do not settle the servo there and those figures carry that part.

Not run: 40 seeds at slow and fast, and a block run that separates the servo's recovery from the bench's start (doc/pretune.rst).
