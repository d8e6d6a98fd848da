# Loop gain of the pretune loop

Rule 4 of the pretune loop asks for a gain per strobe g = 2 C_u V_t eta / (C_int V_ov) between 0.5 and 1.5 at every corner, so that an element started 10 % off lock is within 0.1 % of R after seven strobes. This study measures the gain and the settling of the loop itself at the tt, slow and fast corners of `signoff/sr_tia.limits.toml`, on ideal clocks, and tries a few sizings against the rule.

## Testbench

`loop_gain.sp` holds pretune, one cap_array (its C_u units on CU_T) and one sr_cell in its pretune position (PT high, TR low, both ends at a copy of V_REF), rendered from the sizing point with `niltra.netlist`. Only these three cells are rendered, so the deck does not depend on clockgen, which is being redesigned. The clocks are ideal pulse sources with 100 ps edges and the tt edges of clockgen (doc/clockgen.rst) at every corner.

| control | high (ns from the edge that starts TP) |
| --- | --- |
| TEST | 4.4 to 44.4, exactly the two test cycles |
| ZERO | 45.9 to 82.2 (1.5 ns gap after TEST, 2.2 ns before it) |
| CU1 | 2.0 to 10.6 and 22.0 to 30.6 |
| CU2 | 12.1 to 20.7 and 32.1 to 40.7 |
| TRK_N | low from 51.7 to 60.6 |
| GS_N | low from 62.5 to 81.6, the whole Z2 |
| GS | 62.0 to 82.1, the dummy's window 0.5 ns wider on both sides |
| AZ | 60.5 to 70.5, the window of study/autozero |

The deck first fits R = R_F1/(V_GS - V_T) on two copies of sr_cell at V_DS = +-1 mV, once at V_GS 1.0 and 1.2 V and again at +-25 mV around the lock point that fit gives, and takes C_u of the drawn array from an ac point. V_ov at lock is R_F1/R_target of the second fit, that is R/(dR/dV_GS) at lock, and the start is the V_GS at which R is 10 % above R_target.

The loop's own offsets between the held gate, VG, the track-and-hold (H) and the integrator output (O) are about 10 mV at slow. Started with all of them at one level, the first Z2 moves the gate away from lock, and the first steps then say nothing about g. The deck therefore runs twice. The first pass starts every gate node at the start level and locks for 20 strobes. The second pass starts from that locked state at the start of TP, with the gates, VG, H and O moved together by the amount that puts the held gate 10 % off lock, and runs 24 strobes. The gate switch is closed for the first 1.6 ns of each pass, as at the end of every Z2, but only from 0.6 ns on, because the operating point does not converge with it closed.

AZ drives the integrator's offset servo. Note that with these edges AZ rises 0.1 ns before TRK_N, whereas clockgen's TRK_N rises at least 1.2 ns before AZ. The servo's hold node NA and nulling gate CM float in the operating point, so they are preset by `.ic`, to V_REF in the first pass and to the first pass's final state in the second. The servo is not settled after the 20 strobes of the first pass at slow, because its hold node takes about 50 frames there (study/fixed_charges).

The held V_GS of the IN-side device is sampled 3 ns into each frame, after GS has fallen and before TEST rises. Sample k follows k strobes.

| figure | meaning |
| --- | --- |
| g_0, g_1, g_2 | 1 - (V_{k+2} - V_{k+1})/(V_{k+1} - V_k) for k = 0, 1, 2 |
| settle | strobes after which the held V_GS stays within 0.001 V_ov of its final value, the final value being the last sample plus the geometric tail of the last two steps |
| V_ov | R/(dR/dV_GS) of the element at lock, from the fit |
| C_u | model value of the drawn C_u at the corner |
| lock | R0 of the held cell after the last strobe against 1/(f_c C_u) |
| headroom | least distance of O and VG to the rails after the first frame |
| O swing | peak-to-peak O over the last two test cycles |

A corner counts as in the window when g_0, g_1 and g_2 all lie between 0.5 and 1.5, which a geometric sequence of gain g does. Steps smaller than 1 % of the settling band are taken as simulator noise. A run whose last steps grow, or that has not settled by its last sample, stops with an error.

## Running

```
PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/loop_gain/run.py [SIZING] [--set KEY=VALUE ...]
```

`--set` changes a copy of the sizing point (for example `--set pretune.int_cap.c=4.0`), never the design file. The three corners run two at a time, one ngspice thread each, with a fixed largest step of 0.05 ns and `.option klu`. The run length is set by the strobe counts. One run took about 100 s on three cores before the servo was added. The script returns 1 unless every corner is in the window and settles within seven strobes. `tests/test_loop_gain.py` checks the gain and settling arithmetic.

## Results

Runs of 2026-12-23 on `design/sr_tia.yaml` as it stood before the offset servo (C_int 3 pF, buffer tail 25 uA, C_H 2 pF), each row with the changes named. The pretune cell had no AZ port then, and the table was not repeated with the servo. V_ov is 0.221 V at tt, 0.343 V at slow and 0.148 V at fast, and C_u is 4.751, 5.214 and 4.289 pF. Neither changes between the rows.

| sizing | g_0, g_1, g_2 tt | slow | fast | settle tt, slow, fast |
| --- | --- | --- | --- | --- |
| present | -0.22, 0.43, 0.59 | -0.56, 0.35, 0.45 | 0.05, 0.57, 0.95 | 13, 12, 12 |
| C_int 2 pF | -0.32, 0.42, 0.70 | -0.65, 0.29, 0.47 | 0.03, 0.67, 1.52 | 17, 11, 18 |
| C_int 4 pF | -0.13, 0.44, 0.52 | -0.48, 0.40, 0.42 | 0.08, 0.50, 0.72 | 12, 8, 13 |
| buffer 200 uA | 0.83, 1.32, 0.34 | 0.63, 0.88, 1.45 | 1.03, -2.13, 0.81 | 9, 14, 6 |
| buffer 100 uA, C_H 1 pF | 0.82, 1.31, -0.16 | 0.64, 0.90, 1.95 | 0.99, 15.09, 0.43 | 7, 7, 7 |
| buffer 200 uA, C_H 1 pF | 0.96, 3.02, 0.44 | 0.81, 1.13, -0.25 | 1.10, -0.16, 0.62 | 6, 5, 5 |

The buffer rows scale the track-and-hold buffer by its finger count: buffer_tail W 8 or 16 um at 4 or 8 fingers (100 or 200 uA), buffer_pair W 16 or 32 um and buffer_load W 32 or 64 um. C_H is `sr_cell.hold_cap`.

Over every row the lock error was -1.81 to -1.95 % at tt, +1.72 to +1.81 % at slow and -4.40 to -4.62 % at fast, the headroom 0.59 to 0.61, 0.41 to 0.43 and 0.74 to 0.76 V, and the O swing 9.3 to 9.6, 9.8 to 10.0 and 7.4 to 7.9 mV. A smaller C_int lowers the headroom by about 10 mV per pF. The swing stays near 10 mV at every C_int, well under the C_u V_t/C_int step of a lone transfer (79 mV at 3 pF), because the 22 pF on the summing node takes each C_u dump and the amplifier spreads it over the cycle. The fast lock error is larger than the -0.7 % of the clockgen runs in doc/pretune.rst. The tt clock edges are used at every corner here and the difference was not followed up.

## Why g is not a gain per strobe

With the present sizing the held V_GS does not move geometrically. It overshoots by 1 to 4 % of V_ov and rings with a period of about ten strobes, so g_0 to g_2 disagree and settling takes 12 to 13 strobes. Smaller C_int, the lever of rule 4, makes the ringing worse. Two things in the loop are missing from the rule's first-order model.

The figures in this section come from exploratory runs of the same deck on 2026-12-23 that also printed VG, H and O in every frame.

The gate transfer eta is about 0.3 at slow and 0.5 at tt and fast, far from the 1 that the first-order model of rule 4 assumes. The buffer's 25 uA pair drives 2 pF on VG and both 2 pF hold capacitors through the gate switches, so VG is pulled toward the gate when the switches close and has not recovered when they open. With the integrator holding its state, the gate is then a second state of the loop, and the loop poles cannot be smaller than sqrt(1 - eta), about 0.7, whatever C_int is.

The IN-side hold capacitor sits between the gate and S, and S is on the summing node through the pretune switch in every cycle. Each Z2 refresh that moves the gate by dV therefore moves C_H dV of charge into the integrator, about 0.67 dV on O at C_int 3 pF, against the update. With the 200 uA buffer the first strobe corrects 60 to 100 % of the error, and this term leaves a tail of 0.5 to 1.5 % of V_ov that decays by about 0.8 a strobe (14 strobes at slow). Halving C_H removes most of the tail, which supports this reading. In a two-state model with this coupling (c = C_H/C_int) and the measured integrator step per strobe (about 0.45 of 2 C_u V_t/(C_int V_ov)), no choice of C_int and eta gets the slowest pole under about 0.63 at all three corners, because the integrator step and the coupling both scale with 1/C_int.

## Recommendation

C_int should not be reduced. At 2 pF the loop rings longer at tt and fast (17 and 18 strobes), and no C_int from 2 to 4 pF settles all three corners in seven strobes.

No change of the pretune section alone met the rule. The larger buffer makes the first strobe correct 60 to 100 % of the error but leaves the C_H tail (14 strobes at slow). The change that settles every corner with a margin is the 200 uA buffer (buffer_tail W 16 um at 8 fingers, buffer_pair W 32 um, buffer_load W 64 um) together with C_H 1 pF, at 6, 5 and 5 strobes. With the 100 uA buffer and C_H 1 pF every corner needs exactly seven, which leaves nothing for the real clocks. g_0 then lies between 0.81 (slow) and 1.10 (fast), but the later steps still ring, so none of the three samples is a gain per strobe and every corner is out of the window as defined above.

C_H is an sr_cell value that the hold module sizes for droop and feedthrough, and the buffer adds 175 uA against the 0.3 mA of the integrator and track-and-hold in the current budget. Both must be checked before either is adopted. Rule 4 should then be restated as settling in strobes, measured as here, because its g does not describe this loop.

## Not run

- The loop with the offset servo and its AZ window. The deck wires both, but no row above was run with them.
- The real clockgen, swap steps and FREEZE. Ideal clocks with the tt edges were used at every corner.
- Starts below lock, mismatch samples, crossings and seeds.
- The convergence check of rule 5 (reltol 1e-4, chgtol 1e-16 and a further tightening). Only the largest step was fixed.
- The hold module (droop and feedthrough) and the TIA benches for C_H 1 pF, the current budget and area of the larger buffer, and its stability with a 1 pF or 2 pF load.
- A V_t or gate drive that tracks V_ov, and topology changes such as taking S off the summing node during Z2.
