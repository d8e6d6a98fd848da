# Fixed charges and the slow corner of the pretune loop

Rule 2 of the pretune loop (shared/architecture.md) holds each of four fixed charges of a frame under 0.1 % of 2 C_u V_t, and review row R18 set that bar. doc/pretune.rst leaves a slow-corner excess of about 3 % unexplained (pending niltra:design:lock_corners). This study does two things. It switches the non-ideal parts of the loop in and out one at a time and reads the lock. It also measures the charge that each mechanism adds to the summing node X in a frame.

## Decks

Both decks hold pretune, one cap_array and one sr_cell in its pretune position, rendered from the sizing point with `niltra.netlist`, as `study/loop_gain` does. The clocks are ideal pulses with 100 ps edges. Every edge is given by its crossing time (`.param zf ... gde`, written by run.py). Two clock sets are used:

- ideal: the edges of study/loop_gain at every corner. This is the earlier clockgen at tt: TEST 40.0 ns, a 1.5 ns float after TEST, and CU windows of 8.6 ns.
- clockgen: each corner's own windows from the Results of doc/clockgen.rst at commit 70c27f6, the first frame after the preset. After TEST the float lasts 0.649, 0.911 and 0.467 ns (tt, slow, fast), TEST lasts 40.001, 39.939 and 40.067 ns, and CU1 and CU2 are 7.66 to 8.52 ns.

`fixed_lock.sp` is the closed loop of study/loop_gain in a single pass. The gates, VG, H and O start at the V_GS where the deck's own fit puts R at 1/(f_c C_u). The loop then runs 14 strobes, and R0 of the held cell is read in Z1 after the last strobe (two copies at V_DS = +-1 mV, as in loop_gain). The last step of the held V_GS is printed as a settling check. It stayed under 0.06 % of R in every run.

`fixed_charge.sp` holds X at V_REF through an ideal source (VX from X to a buffered copy of V_REF). The element's VG comes from an ideal source, so the gate switches, the dummies and the hold capacitors still operate in Z2. C_int is left out, and the amplifier's input sees V_REF on both sides, so nothing but the element, C_u and their switches puts charge into X. The deck runs 6 frames at two gate levels, with R about 3 % below and above the target. It integrates i(VX) over the last whole frame, reads R0 of the held cell, and takes the charge per frame at R = 1/(f_c C_u) from a line in 1/R through the two points. Interpolating at R = 1/(f_c C_u) removes what a mechanism does to the held V_GS (for example gate-switch injection). That effect is inside the loop, and it is not a charge added regardless of R. The frame before the last is integrated as well, as a periodicity check.

Each part is made ideal by an exact edit of the rendered cells, made by run.py, which refuses an edit that does not match exactly one line:

| part | ideal version |
| --- | --- |
| C_u switches XSL, XSX | a behavioural switch (tanh of the clock, 0.1 V wide) at 10 ohm ("fast"), or at R_on of the drawn switch at V_REF with its gate at VDD ("ron": 149, 228 and 95 ohm). The ron version has no channel charge, overlap or junction |
| drive and ZERO switches XSD, XSZ | the same behavioural switch at the drawn R_on (75/114/47 and 739/1134/465 ohm) |
| gate switches and dummies of sr_cell | a 2 kohm behavioural switch on GS_N, with the dummies removed |
| V_REF | the replica node held through 1 mohm at its own operating-point level |
| PTO float after TEST | ZERO rises at TEST's fall crossing |
| TEST/ZERO gap before TEST | ZERO falls at TEST's rise crossing |
| CU1/CU2 gaps | both gaps shortened to 0.15 ns by starting CU2 and CU1 earlier, with the window ends kept |

## Running

```
git show 70c27f6:design/sr_tia.yaml > /tmp/fixedq/sr_tia_70c27f6.yaml
PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/fixed_charges/run.py /tmp/fixedq/sr_tia_70c27f6.yaml [--study lock|charge|all] [--only KEY,...] [--keep DIR]
```

The default sizing is design/sr_tia.yaml. The runs below used the sizing point of commit 70c27f6. Commit 08974b8 later enlarged the integrator's input pair and mirror, which moved the lock of these decks by up to 0.4 %, and the study was not rerun on it. run.py runs the three corners of `signoff/sr_tia.limits.toml` side by side, with at most 3 ngspice processes of one thread each, a largest step of 0.05 ns and KLU. It prints the tables below. The charge study took 4 min 11 s and the lock study 11 min 40 s on 2026-12-23, with other simulations sharing the 8 cores. `tests/test_fixed_charges.py` checks the clock edits, the interpolation, the deck edits and the hand check below.

## 1. The slow-corner mechanism

Runs of 2026-12-23, `run.py /tmp/fixedq/sr_tia_70c27f6.yaml --study lock`. Each cell is the lock error, R0 f_c C_u - 1.

The first row reproduces study/loop_gain (-1.94, +1.73 and -4.61 % there). The block's lock bench read +2.60/+2.03, +5.19/+6.07 and +2.04/+1.90 % (A/B at tt, slow and fast, doc/sr_tia.rst). The slow excess over tt is therefore 3.3 % in the block, 3.7 % in the ideal-clock loop and 3.2 % in the loop on clockgen windows. The loop reproduces it. The block's common offset of about 3.5 % at every corner is not a slow-corner effect, and it was not followed up here.

Ideal clocks, one part removed or switched into the all-ideal core

| run | tt | slow | fast | slow - tt |
| --- | --- | --- | --- | --- |
| ideal-clock loop (base) | -1.94 % | +1.77 % | -4.61 % | +3.71 |
| core: C_u 10 ohm, no float, ideal V_REF, ideal gate switches | +6.00 | +6.18 | +6.19 | +0.18 |
| core + PTO float | -1.68 | +0.38 | -3.31 | |
| core + drawn C_u switches | +5.83 | +7.67 | +4.96 | |
| core + C_u switches at the drawn R_on | +7.61 | +9.15 | +7.01 | |
| core + replica V_REF | +6.04 | +6.32 | +6.11 | |
| core + drawn gate switches | +5.62 | +5.87 | +5.80 | |
| base, C_u switches 10 ohm | -1.83 | +0.35 | -3.61 | |
| base, C_u switches at the drawn R_on | -0.45 | +2.96 | -2.94 | |
| base, no PTO float | +5.52 | +7.46 | +4.53 | |
| base, V_REF ideal | -2.11 | +1.52 | -4.65 | |
| base, gate switches ideal | -1.65 | +2.05 | -4.30 | |
| base, drive and ZERO switches ideal (float kept) | +7.41 | +9.70 | +6.19 | |
| the same without the float | +6.27 | +8.72 | +4.91 | |

Clockgen windows of each corner, one part removed

| run | tt | slow | fast | slow - tt |
| --- | --- | --- | --- | --- |
| clockgen windows (all parts drawn) | -1.04 % | +2.13 % | -2.04 % | +3.17 |
| no PTO float | +5.01 | +7.55 | +4.09 | |
| drive and ZERO switches ideal | +6.17 | +9.46 | +4.46 | |
| C_u switches 10 ohm | -0.96 | +0.90 | -0.75 | |
| C_u switches at the drawn R_on | +0.49 | +3.64 | -0.01 | |
| V_REF ideal | -1.03 | +1.93 | -2.07 | |
| gate switches ideal | -0.70 | +2.45 | -1.68 | |
| all four ideal | +5.51 | +6.38 | +5.85 | +0.87 |

Share of each part. Each share is the lock with the part drawn less the lock without it, in % of R. The ideal-clock figures are switched into the core; the clockgen figures are removed from the full loop.

| part | ideal clocks tt, slow, fast | its slow - tt | clockgen tt, slow, fast | its slow - tt |
| --- | --- | --- | --- | --- |
| PTO float after TEST (drive switch charge included) | -7.68, -5.80, -9.50 | +1.88 | -6.05, -5.42, -6.13 | +0.63 |
| of it, the drive and ZERO switches' charge (float kept) | -9.34, -7.92, -10.80 | +1.42 | -7.21, -7.33, -6.50 | -0.12 |
| C_u switches as drawn | -0.17, +1.49, -1.23 | +1.66 | -0.08, +1.23, -1.29 | +1.31 |
| of it, R_on alone (ideal switch at R_on against 10 ohm) | +1.61, +2.97, +0.82 | +1.36 | +1.45, +2.74, +0.74 | +1.29 |
| of it, the switches' charge (drawn against R_on) | -1.78, -1.48, -2.05 | +0.30 | -1.53, -1.51, -2.03 | +0.02 |
| V_REF's impedance | +0.04, +0.14, -0.08 | +0.10 | -0.01, +0.20, +0.03 | +0.21 |
| gate switches and dummies | -0.38, -0.31, -0.39 | +0.07 | -0.34, -0.32, -0.36 | +0.02 |
| rest (the core) | | +0.18 | | +0.87 |
| sum of the shares | | 3.89 against 3.71 | | 3.04 against 3.17 |

The shares add up to the excess within 0.2 %.

Finding. No single part carries the slow excess. On the block's clockgen windows the largest share is the on-resistance of the C_u switches, +1.3 % of the 3.2 %. The run that shows it is "clockgen windows, C_u switches at the drawn R_on" against "C_u switches 10 ohm": +0.49/+3.64/-0.01 against -0.96/+0.90/-0.75. The drawn switch is 228 ohm at slow, against 149 ohm at tt and 95 ohm at fast. With X held (section 2) the same R_on moves the charge by only +0.40 % at slow and -0.02 % at tt, so this is not incomplete settling: exp(-7.7 ns / 1.1 ns) is under 0.1 %. The likely reading, which no run of its own has tested, is a lag. At the end of CU2 the real X is still recovering from the dump, and at the end of CU1 LO is still recovering. The C_u top plate follows each node through R_on and lags it by about its slope times R_on (C_u || C_node), so C_u moves less charge and R locks higher, about 2 % per ns of that time constant. No term of the prediction holds this.

The second share is the PTO float after TEST, and it is a fixed charge (section 2). The drive switch's channel charge lands on the floating PTO and pulls PTO about 0.34 V below HI. That is below X, so the element takes charge out of X until ZERO rises. The float moves the lock by -6 to -9.5 %, far over the budget. Its corner spread depends on the window. On the 1.5 ns window of the ideal clocks it carries +1.9 % of the slow excess, because the injection is smaller at 2.375 V and ss. On clockgen's windows the float is longer at slow (0.91 ns) than at tt (0.65 ns), which cancels most of that, and +0.6 % is left. The remaining +0.9 % on clockgen windows is in the core: the shorter CU windows at slow (7.66 and 7.94 ns against 8.26 and 8.52 ns at tt), which is the timing share.

The attempts in doc/pretune.rst agree with this. Removing the gap after TEST there raised tt by 4.6 %, the same sign as "no PTO float" here. Wider C_u switches (W 40 um) lowered slow by about 2 %, as the R_on share here predicts.

## 2. Fixed charges of a frame

Runs of 2026-12-23, `run.py /tmp/fixedq/sr_tia_70c27f6.yaml --study charge`, on clockgen windows. Each figure is the charge into X per frame at R = 1/(f_c C_u) with the mechanism present, less the charge with it removed, in % of 2 C_u V_t. C_u is the corner's (4.751, 5.214 and 4.289 pF) and V_t is 50 mV (475, 521 and 429 fC). A positive charge into X moves the lock up by about the same percentage (see the open-loop column below).

| mechanism | tt | slow | fast | bar 0.1 % |
| --- | --- | --- | --- | --- |
| (a) PTO floating after TEST falls until ZERO rises, drawn switches | -3.43 % | -3.01 % | -3.58 % | missed |
| (a) the same with ideal drive and ZERO switches (the node's own C V_t) | +0.46 % | +0.47 % | +0.44 % | missed |
| (a) of it: drive and ZERO switch charge on the floating PTO | -4.81 % | -4.65 % | -3.91 % | missed |
| (b) TEST/ZERO gap before TEST (ZERO switch charge on the floating PTO) | -1.45 % | -1.02 % | -1.07 % | missed |
| (b) CU1/CU2 gaps, drawn switches (see note) | +0.32 % | +1.29 % | +0.33 % | not a fixed charge |
| (b) CU1/CU2 gaps, 10 ohm switches (see note) | +0.55 % | +0.82 % | +0.38 % | not a fixed charge |
| (c) C_u top plate and C_u switch charge (drawn against ideal at R_on) | +0.74 % | +0.81 % | +0.80 % | missed |
| (d) sr_cell gate switch and dummy | -0.35 % | -0.03 % | -0.41 % | missed at tt and fast |
| for comparison, C_u switch R_on with X held (not a fixed charge) | -0.02 % | +0.40 % | -0.09 % | |

Charge into X per frame at the target R and the lock at which it is zero (open loop, X held):

| variant | Q tt, slow, fast (fC) | open-loop lock % | frame-to-frame fC |
| --- | --- | --- | --- |
| all parts drawn | 1.40, 8.76, 4.02 | +0.36, +1.92, +1.22 | 0.08, 0.03, 1.61 |
| ZERO rises as TEST falls | 17.71, 24.46, 19.37 | +4.71, +6.18, +6.06 | 0.08, 0.08, 1.61 |
| ZERO falls as TEST rises | 8.30, 14.07, 8.59 | +2.20, +3.26, +2.63 | 0.08, 0.03, 1.61 |
| CU1/CU2 gaps 0.15 ns | -0.10, 2.05, 2.63 | -0.02, +0.45, +0.79 | 0.08, 0.05, 1.60 |
| C_u switches ideal at R_on | -2.11, 4.56, 0.61 | -0.54, +1.03, +0.18 | 0.08, 0.03, 1.60 |
| C_u switches ideal, 10 ohm | -2.01, 2.46, 1.01 | -0.51, +0.55, +0.30 | 0.08, 0.03, 1.61 |
| the same, CU gaps 0.15 ns | -4.62, -1.81, -0.62 | -1.17, -0.40, -0.18 | 0.08, 0.03, 1.61 |
| gate switches ideal | 3.04, 8.93, 5.78 | +0.79, +2.07, +1.76 | 0.08, 0.70, 1.61 |
| drive and ZERO switches ideal | 24.25, 33.02, 20.80 | +6.76, +8.06, +6.64 | 0.20, 0.03, 1.59 |
| the same, ZERO rises as TEST falls | 22.06, 30.58, 18.93 | +6.06, +7.41, +6.01 | 0.08, 0.03, 1.59 |

Every mechanism except the CU gaps misses the 0.1 % bar by a factor of 3 to 50. The drive node is the worst: the drive switch's turn-off charge (about 31 fC on 92 fF) and the ZERO switch's turn-off charge before TEST both land on a floating PTO and pass through the element. The budget's fixed-charge line (0.4 %) cannot be met by this topology as drawn. Candidates, none of them tried here: a half-size dummy on the drive switch, driving PTO to V_REF without a float (make-before-break onto V_REF through a resistor), or holding D rather than PTO.

Notes on the method:

- The CU1/CU2 gaps move no charge by themselves, because the top plate floats and its charge is conserved. Shortening them at fixed window ends starts CU1 about 1.4 ns earlier, and LO then recovers longer before CU1 ends. The figure is that timing effect on LO (it also appears with 10 ohm switches), not a fixed charge. A gap cannot be removed at constant window length and constant end, so (b) for the CU gaps is reported as not separable by this method.
- (c) and (d) measured with X held do not include what their charge does through the real X node's dynamics. The closed-loop shares of section 1 (C_u switch charge -1.5 to -2.0 %, gate switches -0.3 to -0.4 %) are larger than (c) and (d) here, and of the other sign for (c). The frame's charge balance is not the whole story for a charge that X's sawtooth then carries.
- The fast corner drifts by 1.6 fC a frame in every variant alike, 0.35 % of 2 C_u V_t. Its origin was not found (the amplifier was excluded). It cancels in the differences, which agree to 0.01 fC. The gate variant at slow (0.70 fC) and the drive variant at tt (0.20 fC) were less periodic, so those entries are uncertain by about 0.1 to 0.15 %.

## Hand check

Figure (a) with ideal drive and ZERO switches at tt, +0.462 % of 475.1 fC = +2.19 fC, is checked as a capacitance times a voltage step.

When TEST falls, PTO sits v0 above X. With HI at 49.9 mV in the operating point, less about 5.4 mV of droop (500 ohm x 11 uA over the 40 ns of TEST, tau 11 ns) and about 1 mV on the drive switch, v0 is about 44 mV. The node's capacitance is 92 fF (ac point of PTO with TEST and ZERO low). Part of it ends on X itself and carries no net charge into X: the element's own D-S coupling through its floating gates. In triode each gate's channel charge splits half to each end, GO rides on D and GI on S, so the coupling is half of XRO's gate (5.74 um^2 x 4.65 fF/um^2 / 2 = 13.3 fF), plus half of XRI's (3.26 x 4.65 / 2 = 7.6 fF), plus overlaps (about 2 fF): about 23 fF. C_ox is from tox 7.43 nm of sg13_hv_nmos. The effective C is therefore 92 - 23 = 69 fF.

- With the float, the node decays through the element (4209 ohm plus the 149 ohm pretune switch) for the gap of 2.870 - 2.221 = 0.649 ns, with tau = 4358 x 69 fF = 0.30 ns. X gives C v0 (1 - e^(-0.649/0.30)) = 69 fF x 44 mV x 0.885 = 2.69 fC, and the rest of C v0 after ZERO closes, shared in the ratio 739/(739 + 4358) = 0.145 with the ZERO switch.
- Without the float, X gives the share 0.145 of C v0.
- The difference is C v0 (1 - e^(-gap/tau)) x 4358/5097 = 2.69 x 0.855 = 2.30 fC, against 2.19 fC simulated (1.05). A factor of 2 in the simulated figure would show as 0.52 or 2.1.

For the drawn switches, the run prints the charge into X during the float window beside C_PTO times PTO's step. At tt PTO steps from 0.531 to 0.741 V (-210 mV from X's side). Then 92 fF x 210 mV = 19.3 fC and the integrated charge is 12.2 fC, an effective 58 fF against the 69 fF of the estimate above (1.19). The 0.34 V drop of PTO when TEST falls is 31 fC of the drive switch's charge on 92 fF. A hand estimate of half the channel charge plus the overlap coupling (83.7 fF x 0.8 V / 2 + 11.9 fF x 1.6 V = 52 fC) is 1.7 times that, so only the order is checked there. The ac point also prints C_PTO,X from the current into X, which came out at -6 fF at tt, against the 20 to 35 fF that the window implies. That ac figure is not used: its operating point has the floating gates at a rshunt level, not at the held V_GS.

## Not run

- The block and its lock bench. Both decks hold pretune, C_u and one sr_cell on ideal clocks, without clockgen's edge rates or loading. The clockgen windows are the first frame after the preset at commit 70c27f6, not the clockgen now being changed in the working tree.
- The block's common offset of about 3.5 % against the loop decks, at every corner.
- Convergence at reltol 1e-4 or chgtol 1e-16. Only the 0.05 ns largest step was fixed. The same variant (clockgen windows) read -0.93 and -1.04 % at tt in two runs whose decks differed only by two added R_on copies, so the lock figures carry about 0.1 % of numerical scatter.
- Mismatch samples, seeds and the swap steps.
- Any remedy: a dummy on the drive switch, a float-free PTO drive, or C_u switches sized for the lag. The lag reading of the R_on share was not confirmed by a run that holds X's slope.
- The origin of the 1.6 fC per frame drift at fast in the charge deck.
