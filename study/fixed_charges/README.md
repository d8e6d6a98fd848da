# Fixed charges and the slow corner of the pretune loop

Rule 2 of the pretune loop (shared/architecture.md) holds each of four fixed charges of a frame under 0.1 % of 2 C_u V_t, and review row R18 set that bar. When it was run, doc/pretune.rst left a slow-corner excess of about 3 % unexplained. This study does two things. It switches the non-ideal parts of the loop in and out one at a time and reads the lock. It also measures the charge that each mechanism adds to the summing node X in a frame, and tries remedies for the two largest.

## Decks

Both decks hold pretune, one cap_array and one sr_cell in its pretune position, rendered from the sizing point with `niltra.netlist`, as `study/loop_gain` does. The pretune instance has its AZ port, driven by an ideal AZ pulse. The clocks are ideal pulses with 100 ps edges. Every edge is given by its crossing time (`.param zf ... aze`, written by run.py). Two clock sets are used:

- ideal: the edges of study/loop_gain at every corner, the earlier clockgen at tt (TEST 40.0 ns, a 1.5 ns float after TEST, CU windows of 8.6 ns), with AZ from 0.55 to 10.55 ns into Z2 as in study/autozero. AZ then rises 0.1 ns before TRK_N.
- clockgen: each corner's own windows from the Results of doc/clockgen.rst, the cell of 175 devices, first frame after the preset. The float after TEST lasts 0.648, 0.898 and 0.454 ns (tt, slow, fast), the gap before TEST 0.99, 1.37 and 0.65 ns, TEST 40.002, 39.942 and 40.066 ns, CU1 8.32, 7.72 and 8.80 ns and CU2 8.67, 8.14 and 9.13 ns. AZ is high from 1.99 to 10.48, 2.78 to 10.63 and 1.33 to 10.37 ns into Z2. Before these runs run.py held the windows of the 184-device cell of commit 70c27f6.

The pretune cell contains the integrator's offset servo. Its hold node NA and its nulling gate CM float in the operating point, so both decks preset them by `.ic`. The hold node settles slowly. In a trial run of the same deck from V_REF, the held V_GS still moved by 0.07 % of R per strobe after 30 strobes at slow, with a ratio of 0.875 between successive steps. run.py therefore first runs the clockgen-window loop for 48 strobes from V_REF (`--settle`) and starts NA and CM of every lock run at the levels that run ends with. On the netlist below these were NA +2.420, +3.383 and +1.404 mV and CM -0.716, -0.949 and -0.609 mV against V_REF (tt, slow, fast), and NA moved by at most 0.6 uV in the last frame. The 14-strobe lock from that start was -1.53, +1.00 and -1.90 %, against -1.56, +1.02 and -1.91 % after the 48 strobes. The same start is used on the ideal clocks.

`fixed_lock.sp` is the closed loop of study/loop_gain in a single pass. The gates, VG, H and O start at the V_GS where the deck's own fit puts R at 1/(f_c C_u). The loop then runs 14 strobes, and R0 of the held cell is read in Z1 after the last strobe (two copies at V_DS = +-1 mV, as in loop_gain). The last step of the held V_GS is printed as a settling check, and so is the step of NA over the last frame. A `.nodeset` of V_REF at 0.8 V is placed in the deck because the operating point with the ideal drive switches does not converge at slow without it.

`fixed_charge.sp` holds X at V_REF through an ideal source (VX from X to a buffered copy of V_REF). The element's VG comes from an ideal source, so the gate switches, the dummies and the hold capacitors still operate in Z2. C_int is left out, and the amplifier's input sees V_REF on both sides, so nothing but the element, C_u and their switches puts charge into X. The deck runs 6 frames at two gate levels, with R about 3 % below and above the target. It integrates i(VX) over the last whole frame, reads R0 of the held cell, and takes the charge per frame at R = 1/(f_c C_u) from a line in 1/R through the two points. Interpolating at R = 1/(f_c C_u) removes what a mechanism does to the held V_GS (for example gate-switch injection). That effect is inside the loop, and it is not a charge added regardless of R. The frame before the last is integrated as well, as a periodicity check.

In `fixed_charge.sp` the servo has no loop to close. Its input switch connects the auxiliary OTA to X outside AZ, but X is held at V_REF, so the OTA integrates only its own residual offset onto CM, and CM moves O, which drives nothing that reaches X in this deck. The servo reaches X only through the charge of that input switch, which opens from X when AZ rises and closes onto it again when AZ falls. The variant with AZ held low, in which the switch never moves, measures that charge.

Each part is made ideal, and each remedy drawn, by an exact edit of the rendered cells or the deck, made by run.py, which refuses an edit that does not match exactly one line:

| part | ideal version |
| --- | --- |
| C_u switches XSL, XSX | a behavioural switch (tanh of the clock, 0.1 V wide) at 10 ohm ("fast"), or at R_on of the drawn switch at V_REF with its gate at VDD ("ron": 149, 228 and 95 ohm). The ron version has no channel charge, overlap or junction |
| drive and ZERO switches XSD, XSZ | the same behavioural switch at the drawn R_on (75/114/47 and 739/1134/465 ohm) |
| gate switches and dummies of sr_cell | a 2 kohm behavioural switch on GS_N, with the dummies removed |
| V_REF | the replica node held through 1 mohm at its own operating-point level |
| PTO float after TEST | ZERO rises at TEST's fall crossing |
| TEST/ZERO gap before TEST | ZERO falls at TEST's rise crossing |
| CU1/CU2 gaps | both gaps shortened to 0.15 ns by starting CU2 and CU1 earlier, with the window ends kept |
| servo switches (charge deck only) | AZ held low |

| remedy | edit |
| --- | --- |
| (a) 1, dummy on the drive switch | an nMOS of half the drive switch (W 20 um, L 0.45 um, 4 fingers) with drain and source on PTO, its gate on the ideal complement of TEST |
| (a) 2, shorter float | ZERO rises 0.3 ns after TEST falls, the clockgen_gap limit |
| (b) 1, dummy on the ZERO switch | an nMOS of half the ZERO switch (W 2 um, L 0.45 um) on PTO, its gate on the ideal complement of ZERO |
| (b) 2, shorter gap | ZERO falls 0.3 ns before TEST rises |

The complements have the same crossings as TEST and ZERO. A dummy driven through an inverter would turn on later than its switch turns off, which does not matter on a floating node, and off later than its switch turns on, which then lands its charge on a driven node.

## Running

```
PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/fixed_charges/run.py [SIZING] [--study lock|charge|all] [--only KEY,...] [--keep DIR] [--settle N | --servo CORNER:NA:CM,...]
```

The default sizing is design/sr_tia.yaml. run.py runs the three corners of `signoff/sr_tia.limits.toml` two at a time, one ngspice thread each, with a largest step of 0.05 ns, KLU and a limit of 400,000 time points per transient. `--servo` takes the NA and CM start in mV from an earlier settling run instead of running one. A run that ngspice cannot finish is shown as failed in the tables, the other runs go on, and the script returns 1. `tests/test_fixed_charges.py` checks the clock edits, the remedies' edits, the interpolation, the verdict against the bar, the deck edits and the hand check below.

The runs below were made on 2026-12-23 on the working tree of 22:12 UTC, copied to /tmp/h2/snap so that later edits could not reach them. That tree had the servo's first version in design/sr_tia.yaml and niltra (hold capacitor 2 pF with a half-size dummy, CM 1 pF, link W 0.3 um) and drew each group of gate capacitors in pretune as one device. The commands were run in /tmp/h2/snap with PYTHONPATH=/tmp/h2/snap:

```
/work/main/.venv/bin/python study/fixed_charges/run.py design/sr_tia.yaml --study charge --keep /tmp/h2/runs/decks
/work/main/.venv/bin/python study/fixed_charges/run.py design/sr_tia.yaml --study lock --servo tt:2.420:-0.716,slow:3.383:-0.949,fast:1.404:-0.609 --keep /tmp/h2/runs/decks2
```

The servo start is that of `--study lock --only clock`, run before on the same tree (4 min 14 s). The charge study took 9 min 36 s and the lock study 21 min 16 s, with other simulations sharing the 8 cores.

A first lock run of the same evening, without the `.nodeset`, stopped at the ideal-drive variant at slow, when the operating point failed. Its other results were not kept.

## 1. The slow-corner mechanism

Runs of 2026-12-23, `--study lock` as above. Each cell is the lock error, R0 f_c C_u - 1.

On clockgen windows the slow excess over tt is 2.5 % (-1.54, +1.00 and -1.90 % at tt, slow and fast), and on the ideal clocks 3.4 % (-3.49, -0.07 and -5.38 %). The block's lock bench and study/loop_gain were not rerun on this netlist, so the loop is not compared with them here.

Ideal clocks, one part removed or switched into the all-ideal core

| run | tt | slow | fast | slow - tt |
| --- | --- | --- | --- | --- |
| ideal-clock loop (base) | -3.49 % | -0.07 % | -5.38 % | +3.42 |
| core: C_u 10 ohm, no float, ideal V_REF, ideal gate switches | +3.26 | +2.74 | +4.86 | -0.52 |
| core + PTO float | -3.63 | -2.20 | -4.17 | |
| core + drawn C_u switches | +3.86 | +5.31 | +4.03 | |
| core + C_u switches at the drawn R_on | +5.03 | +6.19 | +5.73 | |
| core + replica V_REF | +3.11 | +2.75 | +4.57 | |
| core + drawn gate switches | +2.87 | +2.40 | +4.46 | |
| base, C_u switches 10 ohm | -4.01 | -2.42 | -4.71 | |
| base, C_u switches at the drawn R_on | -2.47 | +0.68 | -3.99 | |
| base, no PTO float | +3.28 | +4.89 | +3.32 | |
| base, V_REF ideal | -3.38 | -0.10 | -5.18 | |
| base, gate switches ideal | -3.16 | +0.25 | -5.03 | |
| base, drive and ZERO switches ideal (float kept) | +5.27 | +7.07 | +5.21 | |
| the same without the float | +4.26 | +6.23 | +4.04 | |

Clockgen windows of each corner, one part removed, and the four remedies of section 3

| run | tt | slow | fast | slow - tt |
| --- | --- | --- | --- | --- |
| clockgen windows (all parts drawn) | -1.54 % | +1.00 % | -1.90 % | +2.54 |
| no PTO float | +3.98 | +5.78 | +3.99 | |
| drive and ZERO switches ideal | +5.28 | +7.53 | +4.41 | |
| C_u switches 10 ohm | -2.14 | -1.40 | -1.21 | |
| C_u switches at the drawn R_on | -0.50 | +1.85 | -0.40 | |
| V_REF ideal | -1.59 | +0.76 | -1.76 | |
| gate switches ideal | -1.26 | +1.27 | -1.61 | |
| all four ideal | +3.71 | +3.24 | +5.21 | -0.47 |

Share of each part. Each share is the lock with the part drawn less the lock without it, in % of R. The ideal-clock figures are switched into the core, and the clockgen figures are removed from the full loop.

| part | ideal clocks tt, slow, fast | its slow - tt | clockgen tt, slow, fast | its slow - tt |
| --- | --- | --- | --- | --- |
| PTO float after TEST (drive switch charge included) | -6.89, -4.94, -9.03 | +1.95 | -5.52, -4.78, -5.89 | +0.74 |
| of it, the drive and ZERO switches' charge (float kept) | -8.76, -7.14, -10.59 | +1.62 | -6.82, -6.53, -6.31 | +0.29 |
| C_u switches as drawn | +0.60, +2.57, -0.83 | +1.97 | +0.60, +2.40, -0.69 | +1.80 |
| of it, R_on alone (ideal switch at R_on against 10 ohm) | +1.77, +3.45, +0.87 | +1.68 | +1.64, +3.25, +0.81 | +1.61 |
| of it, the switches' charge (drawn against R_on) | -1.17, -0.88, -1.70 | +0.29 | -1.04, -0.85, -1.50 | +0.19 |
| V_REF's impedance | -0.15, +0.01, -0.29 | +0.16 | +0.05, +0.24, -0.15 | +0.19 |
| gate switches and dummies | -0.39, -0.34, -0.40 | +0.05 | -0.29, -0.27, -0.29 | +0.02 |
| rest (the core) | | -0.52 | | -0.47 |
| sum of the shares | | 3.61 against 3.42 | | 2.28 against 2.54 |

The shares add up to the excess within 0.3 %.

Finding. The on-resistance of the C_u switches now carries most of the slow excess, +1.6 % of 2.5 % on clockgen windows and +1.7 % of 3.4 % on the ideal clocks. The drawn switch is 228 ohm at slow, against 149 ohm at tt and 95 ohm at fast. With X held (section 2) the same R_on moves the charge by only +0.40 % at slow and -0.03 % at tt, so incomplete settling of C_u is not the cause. The likely reading, which no run has tested, is a lag. At the end of CU2 the real X is still recovering from the dump, and at the end of CU1 LO is still recovering, so the top plate, which follows each node through R_on, lags it and C_u moves less charge.

The PTO float after TEST is the largest share at every corner (-4.8 to -9.0 % of R) and a fixed charge (section 2). Its corner spread carries +0.7 % of the excess on clockgen windows and +2.0 % on the 1.5 ns float of the ideal clocks. The core's own share is now -0.5 % on both clock sets, against +0.2 % (ideal clocks) and +0.9 % (184-device windows) in the earlier runs. The servo holds the mean of X within -234 to +487 uV of V_REF in these runs, and the variants that change the loop most also move the servo's CM by up to 0.7 mV from its start.

The loop is sensitive to how the gate capacitors are drawn. Drawing each group of them as one device of the summed fingers (the template of 22:08 UTC) moved the 48-strobe lock on clockgen windows from -0.549, +1.753 and -0.844 % to -1.564, +1.015 and -1.912 % (tt, slow, fast), in two runs of the same day whose decks differed only in those lines. This was not traced.

On the sizing point of commit 70c27f6, without the servo and on the 184-device windows, the clockgen-window loop read -1.04, +2.13 and -2.04 % and the ideal-clock loop -1.94, +1.77 and -4.61 %.

## 2. Fixed charges of a frame

Runs of 2026-12-23, `--study charge` as above, on clockgen windows. Each figure is the charge into X per frame at R = 1/(f_c C_u) with the mechanism present, less the charge with it removed, in % of 2 C_u V_t. C_u is the corner's (4.751, 5.214 and 4.289 pF) and V_t is 50 mV (475, 521 and 429 fC). A positive charge into X moves the lock up by about the same percentage.

| mechanism | tt | slow | fast | bar 0.1 % |
| --- | --- | --- | --- | --- |
| (a) PTO floating after TEST falls until ZERO rises, drawn switches | -4.07 % | -3.60 % | -4.01 % | missed |
| (a) the same with ideal drive and ZERO switches (the node's own C V_t) | +0.51 % | +0.51 % | +0.49 % | missed |
| (a) of it, drive and ZERO switch charge on the floating PTO | -4.98 % | -4.81 % | -4.21 % | missed |
| (b) TEST/ZERO gap before TEST (ZERO switch charge on the floating PTO) | -1.10 % | -1.05 % | -1.07 % | missed |
| (b) CU1/CU2 gaps, drawn switches (see note) | +0.33 % | +1.09 % | +0.70 % | not a fixed charge |
| (b) CU1/CU2 gaps, 10 ohm switches (see note) | +0.53 % | +0.78 % | +0.34 % | not a fixed charge |
| (c) C_u top plate and C_u switch charge (drawn against ideal at R_on) | +0.32 % | +0.58 % | +0.17 % | missed |
| (d) sr_cell gate switch and dummy | -0.24 % | -0.25 % | -0.23 % | missed |
| servo input switch on X (drawn against AZ held low, see note) | +0.19 % | +0.09 % | +0.26 % | missed at tt and fast |
| for comparison, C_u switch R_on with X held (not a fixed charge) | -0.03 % | +0.40 % | -0.09 % | |

Charge into X per frame at the target R and the lock at which it is zero (open loop, X held):

| variant | Q tt, slow, fast (fC) | open-loop lock % | frame-to-frame fC |
| --- | --- | --- | --- |
| all parts drawn | -1.23, 5.73, 0.02 | -0.31, +1.30, +0.01 | 0.06, 0.04, 0.01 |
| ZERO rises as TEST falls | 18.08, 24.49, 17.20 | +4.65, +5.80, +5.34 | 0.64, 0.04, 0.01 |
| ZERO falls as TEST rises | 3.97, 11.18, 4.60 | +1.03, +2.53, +1.39 | 0.01, 0.04, 0.01 |
| CU1/CU2 gaps 0.15 ns | -2.80, 0.03, -2.96 | -0.71, +0.01, -0.88 | 0.01, 0.04, 0.01 |
| C_u switches ideal at R_on | -2.74, 2.68, -0.71 | -0.70, +0.60, -0.21 | 0.01, 0.04, 0.01 |
| C_u switches ideal, 10 ohm | -2.61, 0.60, -0.31 | -0.67, +0.13, -0.09 | 0.01, 0.04, 0.01 |
| the same, CU gaps 0.15 ns | -5.12, -3.47, -1.75 | -1.30, -0.77, -0.52 | 0.01, 0.04, 0.01 |
| gate switches ideal | -0.11, 7.05, 1.02 | -0.03, +1.60, +0.30 | 0.53, 0.04, 0.00 |
| drive and ZERO switches ideal | 22.45, 30.83, 18.10 | +6.78, +7.46, +5.69 | 0.02, 0.04, 0.01 |
| the same, ZERO rises as TEST falls | 20.01, 28.15, 15.98 | +5.91, +6.75, +5.00 | 0.20, 0.04, 0.01 |
| AZ held low | -2.12, 5.24, -1.08 | -0.53, +1.18, -0.32 | 1.49, 0.37, 0.53 |

Every mechanism misses the 0.1 % bar, the servo's switch at slow excepted, by a factor of 1.7 to 50. The drive node is the worst, because the drive switch's turn-off charge and the ZERO switch's turn-off charge before TEST both land on a floating PTO and pass through the element. The budget's fixed-charge line (0.4 %) cannot be met by this topology as drawn.

On the sizing point of commit 70c27f6, without the servo and on the 184-device windows, (a) read -3.43, -3.01 and -3.58 %, (b) -1.45, -1.02 and -1.07 %, (c) +0.74, +0.81 and +0.80 % and (d) -0.35, -0.03 and -0.41 %.

Notes on the method:

- The CU1/CU2 gaps move no charge by themselves, because the top plate floats and its charge is conserved. Shortening them at fixed window ends starts CU1 about 1.4 ns earlier, and LO then recovers longer before CU1 ends. The figure is that timing effect on LO (it also appears with 10 ohm switches), not a fixed charge, so (b) for the CU gaps is reported as not separable by this method.
- (c) and (d) measured with X held do not include what their charge does through the real X node's dynamics. The closed-loop shares of section 1 (C_u switch charge -0.9 to -1.7 %, gate switches -0.3 to -0.4 %) are larger than (c) and (d) here, and of the other sign for (c).
- Every variant repeats within 0.07 fC from frame to frame except, at tt, ZERO rising as TEST falls (0.64 fC), the ideal gate switches (0.53 fC), the short float of section 3 (0.68 fC) and the ideal drive without float (0.20 fC). (a) at tt and its remedy 2 are therefore uncertain by about 0.13 %, and (d) at tt by 0.11 %. The drift of 1.6 fC a frame that the fast corner showed in the earlier runs is gone (0.006 fC).
- With AZ held low the OTA integrates onto CM in every frame, and that variant drifts by 0.4 to 1.5 fC a frame. The servo's row is therefore good to about 0.1 to 0.3 % only.

## 3. Remedies for the two largest charges

Two remedies were tried for each of (a) and (b), drawn as listed under Decks. Each was run in both decks at the three corners on the same evening (`--study charge` and `--study lock` as above). The charge left is the charge into X with the remedy less that of the unremedied loop with the mechanism removed (ZERO on the TEST edge), so a perfect remedy reads zero. The lock is that of the clockgen-window loop with the remedy, and its change is against that loop (-1.54, +1.00 and -1.90 %).

| remedy | charge left tt, slow, fast (% of 2 C_u V_t) | bar 0.1 % | lock tt, slow, fast | lock change |
| --- | --- | --- | --- | --- |
| (a) as drawn | -4.07, -3.60, -4.01 | missed | -1.54, +1.00, -1.90 % | |
| (a) 1, half-size dummy on the drive switch | +1.98, +2.04, +1.62 | missed | +6.73, +8.44, +6.21 % | +8.27, +7.44, +8.11 |
| (a) 2, ZERO rises 0.3 ns after TEST falls | -2.61, -2.08, -3.04 | missed | +0.39, +2.98, -0.54 % | +1.93, +1.98, +1.36 |
| (b) as drawn | -1.10, -1.05, -1.07 | missed | -1.54, +1.00, -1.90 % | |
| (b) 1, half-size dummy on the ZERO switch | -0.22, -0.31, -0.02 | missed at tt and slow | -0.28, +1.97, -0.40 % | +1.26, +0.97, +1.51 |
| (b) 2, ZERO falls 0.3 ns before TEST rises | -0.47, -0.40, -0.66 | missed | -0.68, +1.83, -1.46 % | +0.86, +0.83, +0.45 |

No remedy meets the bar at all three corners. The half-size dummy on the drive switch takes 1.4 to 1.6 times the charge of (a), so it overshoots by +1.6 to +2.0 % and raises the lock by about 8 %. The drive switch therefore leaves less than half of its channel charge on PTO, probably because PTO floats on about 92 fF while HI is a large rail. The shorter float keeps 0.3 ns of the 0.45 to 0.90 ns, and since the node decays with a time constant of about 0.3 ns it removes only 24 to 42 % of (a). The dummy on the ZERO switch comes closest, within 0.02 % at fast but -0.22 and -0.31 % at tt and slow. The shorter gap before TEST removes about 60 % of (b) at tt and slow and 38 % at fast, where the drawn gap is already 0.65 ns.

The charge that a dummy takes is proportional to its width, so the runs bound the width at which each would balance. This was not run. The drive dummy would balance at about 13.4, 12.8 and 14.2 um (tt, slow, fast), and one width of 13.5 um would leave about +0.02, +0.21 and -0.21 %. The ZERO dummy would balance at about 2.5, 2.8 and 2.0 um, and 2.4 um would leave about -0.05, -0.16 and +0.19 %. Neither meets 0.1 % at every corner, because the share of the switch charge that lands on PTO changes with the corner's edge rate and voltages. Meeting the bar needs a drive that does not float PTO at all, for example D rather than PTO held, or a float-free transfer onto V_REF, and none of these was tried.

## Hand check

Figure (a) with ideal drive and ZERO switches at tt, +0.513 % of 475.1 fC = +2.44 fC, is checked as a capacitance times a voltage step.

When TEST falls, PTO sits v0 above X. With HI at 49.9 mV in the operating point, less about 5.4 mV of droop (500 ohm x 11 uA over the 40 ns of TEST, tau 11 ns) and about 1 mV on the drive switch, v0 is about 44 mV. The node's capacitance is 92 fF (ac point of PTO with TEST and ZERO low, 91.8 fF in this run). Part of it ends on X itself and carries no net charge into X, namely the element's own D-S coupling through its floating gates. In triode each gate's channel charge splits half to each end, GO rides on D and GI on S, so the coupling is half of XRO's gate (5.74 um^2 x 4.65 fF/um^2 / 2 = 13.3 fF), plus half of XRI's (3.26 x 4.65 / 2 = 7.6 fF), plus overlaps (about 2 fF), about 23 fF in all. C_ox is from tox 7.43 nm of sg13_hv_nmos. The effective C is therefore 92 - 23 = 69 fF.

- With the float, the node decays through the element (4209 ohm plus the 149 ohm pretune switch) for the gap of 2.820 - 2.172 = 0.648 ns, with tau = 4358 x 69 fF = 0.30 ns. X gives C v0 (1 - e^(-0.648/0.30)) = 69 fF x 44 mV x 0.885 = 2.69 fC, and the rest of C v0 after ZERO closes, shared in the ratio 739/(739 + 4358) = 0.145 with the ZERO switch.
- Without the float, X gives the share 0.145 of C v0.
- The difference is C v0 (1 - e^(-gap/tau)) x 4358/5097 = 2.69 x 0.855 = 2.30 fC, against 2.44 fC simulated (0.94). A factor of 2 in the simulated figure would show as 0.47 or 1.9.

For the drawn switches, the run prints the charge into X during the float window beside C_PTO times PTO's step. At tt PTO steps by -214.8 mV over the window. Then 91.8 fF x 214.8 mV = 19.7 fC, and the integrated charge is 12.8 fC, an effective 59.5 fF against the 69 fF of the estimate above (1.16).

## Not run

- The block and its lock bench, and study/loop_gain and study/window_shift with the servo. Both decks here hold pretune, C_u and one sr_cell on ideal clocks, without clockgen's edge rates or loading.
- The servo of the later working tree (bottom-plate sampling of the hold capacitor, CM 5 pF), which replaced the first version after these runs were started.
- The cause of the lock shift from drawing the gate capacitors as one device each.
- Convergence at reltol 1e-4 or chgtol 1e-16. Only the 0.05 ns largest step was fixed. The last step of the held V_GS was under 0.06 % of R in every run but one (V_REF ideal at fast, 0.12 %), and NA moved by up to 4.8 uV in the last frame of the variants that change X most, so the lock figures carry about 0.1 % of settling and numerical scatter.
- Mismatch samples, seeds and the swap steps.
- Dummies at the balancing widths estimated in section 3, a float-free PTO drive, and C_u switches sized for the lag. The lag reading of the R_on share was not confirmed by a run that holds X's slope.
