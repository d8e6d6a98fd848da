# Window shift of the pretune loop

The pretune loop locks R to the TEST window against the charge that C_u takes from the summing node X at the end of each CU2 window. A window that moves at constant length should therefore leave the lock where it is. Rule 3 of the pretune loop (review row R18) asks that a shift of TEST, CU1 or CU2 by 1 ns moves the lock by less than 0.1 % of R at the slow corner. This study measures that shift on the cells themselves, on ideal clocks placed at clockgen's edges.

## Testbench

`window_shift.sp` holds pretune, one cap_array (its C_u units on CU_T) and one sr_cell in its pretune position, rendered from the sizing point with `niltra.netlist`, as in `study/loop_gain`. `run.py` writes the pretune instance line from the port names of the rendered `.subckt pretune` line, so that the AZ port is wired to the auto-zero window by name. A port that the study does not know stops the run. The servo's hold node NA and nulling gate CM float in the operating point, so they start at V_REF through `.ic`. Two 0 V sources measure the element's current into X and the current of C_u's top plate.

The clocks are ideal pulse sources with 100 ps edges. Every edge crosses VDD/2 at the time that clockgen gave at the same corner (doc/clockgen.rst, Results, 2026-12-23). Two sets are kept in `run.py`. Set 184 is the 184-device clockgen of commit 70c27f6 and set 175 is the cell after the device cuts, which is the default. The slow windows are as follows.

| control | set 175, ns from the edge that starts TP | set 184 |
| --- | --- | --- |
| TEST | 2.96 to 42.91 | 3.02 to 42.96 |
| ZERO | low from 1.59 to 43.80 | low from 1.59 to 43.87 |
| CU1 | 2.70 to 10.42 and 22.70 to 30.42 | 2.76 to 10.42 and 22.76 to 30.42 |
| CU2 | 12.30 to 20.44 and 32.30 to 40.44 | 12.54 to 20.48 and 32.54 to 40.48 |
| TRK_N | low from 50.27 to 60.13 | low from 52.69 to 60.50 |
| AZ | 62.78 to 70.63 | 62.77 to 70.62 |
| GS_N | low from 63.00 to 81.37 | low from 62.56 to 81.33 |
| GS | 66.33 to 82.26 | 64.89 to 81.96 |

The simulation starts at the beginning of Z1, so the first strobe is an ordinary Z2 and no gate switch is closed in the operating point.

## Method

The deck fits R = R_F1/(V_GS - V_T) on two copies of sr_cell at V_DS = +-1 mV, as `study/loop_gain` does, and takes C_u of the drawn array from an ac point. The held gates, VG, the track-and-hold and the integrator output start at the fitted lock V_GS, and the other loop nodes at V_REF. The loop then runs 32 strobes at the reference setting of `study/convergence` (largest step 0.05 ns, reltol 1e-4, chgtol 1e-16, KLU), one ngspice thread per run. The lock error is R0 of the held cell against 1/(f_c C_u), read 10 ns into the Z1 after the last strobe from two copies of the cell whose gates follow the held V_GS.

Every case runs its own lock from the same start. A shift moves both edges of one window by the same amount (both test cycles for CU1 and CU2). The change of a case is its lock error less that of the nominal windows at the same corner.

A gap under 0.3 ns at VDD/2 (the clockgen_gap limit) between TEST and ZERO or between CU1 and CU2 counts as an overlap. Where a shift would leave such a gap, the partner window (ZERO for TEST, the other C_u window for CU1 or CU2) is moved with it by the same amount, and the case is labelled with the move. At slow only TEST +1 ns needs this, because TEST would fall 0.11 ns (set 175) after ZERO rises. TEST -1 ns leaves 0.37 ns before TEST and keeps ZERO in place, which also widens the float after TEST to 1.89 ns. That case is therefore run a second time with ZERO moved along (marked extra, not judged), so that ZERO's own share shows.

| figure | meaning |
| --- | --- |
| lock | R0 of the held cell after the last strobe against 1/(f_c C_u), % |
| change | lock of the case less the nominal lock, % of R |
| spread | spread of the held V_GS over the last 8 strobes, % of R |
| X at CU2 end | V(PTI) at the end of CU2 in TP and TN of the last frame |
| LO at CU1 end | the low rail at the end of CU1 in TP and TN of the last frame |
| Q_cu | charge that C_u takes from X in each CU2 window, from 0.5 ns before to 0.5 ns after the window |
| Q_el | charge of the element into X over the last frame |
| drive | integral of V(PTO) - V(PTI) over the last frame |

A shift passes when its change is under 0.1 % of R and both its run and the nominal run have a spread under 0.01 % of R. A case whose spread reaches 0.01 % is reported as unsettled and counts as a miss. Where the CU1/CU2 gap is under 0.5 ns, Q_cu also holds part of CU1's turn-off, so it is only a diagnostic there (tt CU1 +1 ns and CU2 -1 ns).

## Running

```
PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/window_shift/run.py [SIZING] [--corners slow,tt,fast] [--clockgen 175|184] [--strobes 32] [--save FILE] [--load FILE]
```

The runs go two at a time, each bounded by a limit of 400,000 time points. `--save` writes the figures of every run to a JSON file, and `--load` prints the table again from such a file without running ngspice. The script returns 1 when a slow shift reaches 0.1 % of R or does not settle. `tests/test_window_shift.py` checks the gap rule, the partner moves, the instance line, the spread, the change and the verdict.

## Results

Set 175 was run on 2026-12-23 from 16:38 UTC with `PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/window_shift/run.py --keep /tmp/winshift/decks175 --save /tmp/winshift/figures175.json`. The sizing point was that of commit 08974b8, with the integrator pair at W 40 um L 4 um ng 8 and its load at W 8 um L 8 um, and the pretune cell had no AZ port. The 20 runs took 710 s. The nominal lock error was +1.616 % at slow, -1.384 % at tt and -2.119 % at fast, and C_u was 5.214, 4.751 and 4.289 pF.

| slow, set 175 | lock (%) | change (% of R) | spread (%) | X at CU2 end (mV) | verdict |
| --- | --- | --- | --- | --- | --- |
| nominal | +1.6163 | | 0.0017 | 775.81, 776.00 | |
| TEST +1 ns, ZERO along | +2.5479 | +0.9316 | 0.0029 | 775.49, 775.81 | miss |
| TEST -1 ns | +1.1138 | -0.5025 | 0.0044 | 776.20, 776.18 | miss |
| TEST -1 ns, ZERO along (extra) | +1.9371 | +0.3207 | 0.0029 | 776.18, 776.12 | not judged |
| CU1 +1 ns | +1.6090 | -0.0073 | 0.0035 | 775.82, 775.99 | pass |
| CU1 -1 ns | +1.6222 | +0.0059 | 0.0029 | 775.81, 776.01 | pass |
| CU2 +1 ns | +0.9540 | -0.6623 | 0.0058 | 776.14, 776.18 | miss |
| CU2 -1 ns | +2.2905 | +0.6742 | 0.0006 | 775.48, 775.81 | miss |

| tt and fast, set 175 (not judged) | tt change (% of R) | fast change (% of R) |
| --- | --- | --- |
| TEST +1 ns, ZERO along | +0.8274 | +0.6851 |
| TEST -1 ns, ZERO along | +0.4177 | +0.3115 |
| CU1 +1 ns | -0.0008 | -0.4295 (CU2 along) |
| CU1 -1 ns | +0.0021 | +0.4433 (CU2 along) |
| CU2 +1 ns | -0.5437 | -0.4295 (CU1 along) |
| CU2 -1 ns | +0.5605 | +0.4433 (CU1 along) |

At fast every C_u shift leaves a gap under 0.3 ns, so both C_u windows move together and CU1 +1 ns is the same run as CU2 +1 ns. Every spread at tt and fast stayed under 0.01 %, the largest being 0.0091 % (fast nominal).

Set 184 was run on 2026-12-23 from 16:22 UTC with `PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/window_shift/run.py --keep /tmp/winshift/decks --save /tmp/winshift/figures.json`, on `design/sr_tia.yaml` of commit 70c27f6 (integrator pair W 20 um L 2 um ng 4, load W 2 um L 2 um). Set 184 was then the only set, so the same runs are selected today by `--clockgen 184`. The table was printed again with `--clockgen 184 --load /tmp/winshift/figures.json` after the settling figure had been changed to the spread. The 20 runs took 669 s.

| set 184 | slow change (% of R) | tt change | fast change |
| --- | --- | --- | --- |
| nominal lock | +2.1019 % | -1.1537 % | -2.0864 % |
| TEST +1 ns, ZERO along | +0.9542 | +0.8409 | +0.7196 |
| TEST -1 ns | -0.4888 | +0.6947 (ZERO along) | +0.5778 (ZERO along) |
| TEST -1 ns, ZERO along (extra) | +0.4038 | | |
| CU1 +1 ns | -0.0005 | +0.0001 | -0.3159 (CU2 along, unsettled) |
| CU1 -1 ns | -0.0082 | -0.0026 | +0.3514 (CU2 along) |
| CU2 +1 ns | -0.5933 | -0.4501 | -0.3159 (CU1 along, unsettled) |
| CU2 -1 ns | +0.6050 | +0.4669 | +0.3514 (CU1 along) |

The fast case with both C_u windows 1 ns late had a spread of 0.0112 % in set 184 and counts as unsettled there. Its change is 28 times the spread, so the reading stands as an estimate.

## Hand check

The check is made on CU2 +1 ns at slow, set 175, from the figures that the two runs printed. At lock the element's charge into X over a frame equals the charge that C_u takes in its two CU2 windows. The element's charge is the drive integral over R, and C_u's is C_u times the step of X at the end of CU2 less LO at the end of CU1, so R follows the drive integral over that charge.

With CU2 1 ns later, X at the end of CU2 was 0.325 mV higher in TP and 0.180 mV higher in TN, and LO at the end of CU1 0.021 and 0.046 mV higher. C_u therefore took 5.214 pF x (0.304 + 0.134) mV = 2.29 fC more per frame, against 466.1 fC (the ammeter read 2.37 fC more). That is +0.49 % of the frame's charge. The drive integral fell by 2.40 of 1840.51 mV ns, which is -0.13 %. To pass the larger charge with the smaller drive, R must fall by 0.13 + 0.49 = 0.62 %. The run gives -0.662 %. The sign follows because a later end of CU2 samples X after more of the element's charge has arrived, so C_u removes more and the loop lowers R.

The step itself is bounded by the slope of X near the end of CU2. The element passes V_t/R = 51.3 mV / 3.90 kohm = 13.2 uA into the 22 pF of the summing capacitors, C_int (3 pF) and C_u, about 30 pF, which gives at most 0.44 mV per ns. The 0.325 mV of TP lies below that bound, as it must, because the amplifier takes part of the current. A factor of 2 in either term or a swapped sign would not fit these figures.

## Assessment

CU1 passes the bar at every corner where it moves alone (under 0.01 % of R). TEST and CU2 miss it at slow by a factor of 5 to 10 in both window sets, with changes of 0.49 to 0.95 % of R in size, and they move the lock by 0.31 to 0.84 % at tt and fast. The mechanism is the one of the hand check. Both shifts move the end of CU2 against the element's current, X at that instant moves by about 0.2 to 0.4 mV, and C_u times that step is about 0.5 % of the frame's charge. LO is a rail that recovers between the CU1 windows, and its sample moves by under 0.05 mV.

The TEST shift is not odd in its sign. With ZERO moved along, both TEST +1 ns and TEST -1 ns raise the lock at every corner, so the nominal TEST position is not at a point of zero slope, and the lock depends on where the edges of TEST sit against the CU and GS windows. At slow, moving ZERO by -1 ns with TEST -1 ns changes the lock by +0.82 % (set 175) on its own. In that case ZERO falls at 0.59 ns, before the gate switch has opened (GS_N rises at 1.37 ns), so PTO floats while the gate switch opens. Whether that is the cause was not checked.

Rule 3 therefore does not hold for this loop. Meeting it needs a loop whose lock does not depend on the instant at which CU2 ends, or a clockgen that holds the position of TEST and of the end of CU2 against each other and against the frame within about 0.1 to 0.2 ns, which the clockgen rows do not check today.

## Not run

- The real clockgen, swap steps and the freeze. Only ideal clocks at clockgen's tt, slow and fast edges were used.
- The pretune cell with its AZ port and offset servo. Neither sizing point had the port at the time of the runs, so the AZ source of the deck was not connected. The deck now wires it and presets NA and CM, but the tables above were not rerun. The servo's hold node takes about 50 frames at slow to settle from V_REF (study/fixed_charges), which is longer than the 32 strobes of these runs.
- Shifts of ZERO, TRK_N, AZ, GS_N and GS alone, and shifts other than +-1 ns.
- Mismatch samples and seeds, and the check of this deck at a setting tighter than the reference.
- The tracing of the TEST asymmetry and of ZERO's share.
- A fast run with 48 strobes on set 184 was started on 2026-12-23 at 16:35 UTC and stopped before its end, because the sizing point had changed under it. It gave no figures.
