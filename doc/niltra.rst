niltra
======

niltra is the sizing tool of sr_tia. It reads the sizing point ``design/sr_tia.yaml``, renders netlists and decks from Jinja2 templates and runs ngspice in batch to fit its device models. It is run from the repository root as ``.venv/bin/python -m niltra COMMAND``.

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``render SIZING FOLDER``
     - cell netlists
   * - ``devices SIZING FILE``
     - PCell list for ``layout/pcell_templates.py``
   * - ``layout SIZING --templates T --devices G OUT``
     - sr_cell GDS
   * - ``triode SIZING [--ripple V] [--vsat V]``
     - element fit, lock headroom and the element's R at V_DS = I_B R_F
   * - ``hbt SIZING``
     - input stage sizing and the V_CE check
   * - ``pretune SIZING``, ``hold SIZING``, ``paper``
     - pretune loop, hold capacitor and the papers' worked figures
   * - ``size SIZING [--out FILE]``
     - R_C and C_F, written with the rest of the ``tia_core`` and ``cap_array`` sections
   * - ``predict SIZING``
     - the hand model of the TIA at every corner, with its checks
   * - ``compare SIZING``
     - the core bench in ngspice against ``predict``, figure by figure
   * - ``compare SIZING --block``
     - ``predict`` beside the ac bench's transimpedance, bandwidth and noise and the lock bench's lock errors of the last sign-off run

A command that cannot read its sizing point, whose ngspice run fails or whose figure is missing prints the reason and exits 1.

ngspice runs
------------

``niltra.spice`` renders a deck from ``niltra/templates/decks/`` and runs ``ngspice -b`` in a new temporary folder outside the repository, with the kit's ``.spiceinit`` copied beside the deck, PDK=ihp-sg13g2 and one thread. Several runs go side by side, one for each core. Decks print their figures as ``name = value``. The copied ``.spiceinit`` also sets ``num_threads=1``, because ngspice otherwise evaluates the OSDI models on more than one thread. A non-zero exit, an ngspice error, a failed measure, a missing figure and a value that is not a number each stop the run with the deck's name. The corners are read from ``signoff/sr_tia.limits.toml``, so the tool and the sign-off simulate the same ones.

Element model
-------------

``niltra.triode`` builds a DC table of the element as it sits in the TIA: transfer switch, the two triode devices with their gates held to their own ends, transfer switch. The IN end sits at V_REF, the V_BE of a diode-connected npn13G2 run at the input stage's current density, and OUT is moved by plus and minus 1 mV, so R is the incremental resistance at V_DS = 0. V_GS is swept from 0.8 to 1.8 V in 10 mV steps. R_F1 and V_T of

    R = R_F1 / (V_GS - V_T)

are fitted to the conductance over the points within a factor 1.5 of the target R. The switches make R depart from this form, and the fit's largest deviation inside that window is printed.

The target is 1/(f_c C_u), with C_u scaled by the kit's cap corner factor (0.9 at bcs, 1.1 at wcs). Lock headroom is the supply less the lock gate voltage V_REF + V_GS, the residual gate ripple and the integrator output stage's saturation voltage. It is checked at the three corners of the specification and at 16 crossings of process (ss, ff), temperature (-40, 85 C), supply (2.375, 2.625 V) and cap corner (wcs, bcs). The W/L that would just meet the ceiling at the worst row is printed with the present W/L, counting the channels only.

The input stage's base current flows through the feedback element and sets V_DS = I_B R_F. It is read from an npn13G2 unit at the replica's V_BE and multiplied by the input stage's Nx, and the element's R is simulated again at that V_DS.

The fit was compared with an operating point of the rendered sr_cell netlist at the tt lock voltage (``tests/test_triode.py``), and they agree within 2 %.

Results at the present sizing point
-----------------------------------

``python -m niltra triode design/sr_tia.yaml`` on 2026-12-22 (ripple 20 mV, output stage 200 mV) gave a lock gate voltage of 1.72 to 2.02 V and a headroom of at least 133 mV. The worst row is ss, -40 C, 2.375 V with cap wcs, where V_REF is highest and C_u largest. At that row a W/L of 5.4 would just meet the ceiling, against 9.0 in the sizing point.

The base current shifts the split element's R by -0.07 % to +0.26 % at the three corners (I_B 0.4 to 3.2 uA, V_DS 1.7 to 12.4 mV). The first review of the plan estimated 1.5 to 4 % for a single device held to one end, whose square term does not cancel.

.. list-table::
   :header-rows: 1

   * - corner
     - V_REF (V)
     - V_T (V)
     - R_F1 (ohm V)
     - target (ohm)
     - V_G at lock (V)
     - headroom (mV)
   * - tt
     - 0.819
     - 0.830
     - 931
     - 4202
     - 1.871
     - 409
   * - slow
     - 0.777
     - 0.810
     - 1342
     - 3820
     - 1.938
     - 217
   * - fast
     - 0.870
     - 0.826
     - 682
     - 4669
     - 1.842
     - 563
   * - ss, -40 C, 2.375 V, cap wcs
     - 0.885
     - 0.934
     - 775
     - 3820
     - 2.022
     - 133

Input stage
-----------

``niltra.hbt`` runs npn13G2 at 0.7 to 1.4 times the collector current with V_CE at 0.8 V and takes gm_ext and beta from small steps of the base drive. r_E and r_B of

    1/gm_ext = V_T/I_C + r_E + r_B/beta

are fitted with both held at or above zero, where V_T is taken at the self-heated junction temperature. R_C is A/gm_ext at tt for a loop gain A of 20. Every size is then checked at the three corners and at six crossings of the HBT corner, temperature and supply, with rppd at bcs. The V_CE of Q1 to Q4 is estimated from the plan's bias (IN and OUT one V_BE up, the cascode base two V_BE up, Q4's base at VDD) and must stay at or under 1.2 V, 0.2 V under the kit's minimum BVCEO. A size is also refused when R_C's own current, (VDD - 2 V_BE)/R_C, exceeds I_C, because the bias loop would then have to sink the difference.

The fitted gm was compared with an .ac run of the same device at 1 MHz (``tests/test_hbt.py``), with the device held at its self-heated temperature. They agree within 2 %. A separate run on 2026-12-22, not kept as a test, gave 14.2 mS from ngspice's .ac of the self-heating device at 1 MHz, against 17.9 mS from DC steps and from a 100 kHz transient of the same device. The .ac result of a self-heating npn13G2 is therefore not used below its thermal corner (about 33 MHz for Nx 1).

``python -m niltra hbt design/sr_tia.yaml`` on 2026-12-22 gave the following at 1 mA and tt.

.. list-table::
   :header-rows: 1

   * - Nx
     - r_E (ohm)
     - gm_ext (mS)
     - R_C (ohm)
     - lowest A
     - highest I_RC (mA)
     - highest V_CE (V)
   * - 1
     - 36.5
     - 15.85
     - 1262
     - 15.1
     - 0.87
     - 0.991
   * - 2
     - 19.2
     - 22.00
     - 909
     - 15.0
     - 1.29
     - 1.058
   * - 4
     - 10.1
     - 27.63
     - 724
     - 15.0
     - 1.71
     - 1.113
   * - 8
     - 5.4
     - 31.84
     - 628
     - 15.0
     - 2.06
     - 1.163

r_B comes out at its bound of zero for every size. Over this range of current, beta changes too little to separate r_B from r_E, so r_E carries the whole excess over V_T/I_C. The tool picks Nx 1, the only size whose R_C current stays under I_C, while the sizing point has Nx 4. With R_C sized at tt the loop gain falls to 15 at hot crossings with rppd at bcs, under the plan's 20. Both results are inputs to the TIA core's sizing and are kept in the pending list under niltra:cell:tia_core.

Pretune loop and hold capacitor
-------------------------------

``niltra.pretune`` holds equations (1) to (4) of the switched-resistor paper and the switched-capacitor lock condition R = 1/(f_c C_u). For the chopped loop it gives the net charge over two cycles, 2 V_t (C_u - T/R) with demodulation, which vanishes only at lock. The loop gain per strobe is C_u V_t |dR/dV_G| / (R C_int) for each of the two cycles of a chop period, with |dR/dV_G| = R^2/R_F1 from the element fit at each corner. With the track-and-hold's one strobe of delay the error follows x[k+1] = x[k] - g x[k-1], whose poles are real up to g = 0.25 and leave the unit circle at g = 1. The check uses the limit of 0.5. An offset and the even-order part leave g/(2+g) of their unbalanced error on R when the track-and-hold is strobed every cycle, and nothing when it is strobed once per chop period in a fixed phase.

``niltra.hold`` takes the leakage of the off gate switch and its dummy from an ngspice operating point at each corner and the feedthrough from the model's own gate capacitance, with the dummy's charge taken off. The hold node is the drawn cap_cmim, whose capacitance at each corner is read from the deck. The droop is counted over one swap period of ``clockgen.divide`` cycles of f_c, the time an element spends in the TIA. A sizing point without a clockgen section is refused, and so is a divide that is not a whole number of four-cycle frames longer than the six swap cycles. A transient of the gate switch and dummy opening onto it at tt gave switch and dummy edges within a factor 1.4 of the hand values (``tests/test_hold.py``).

``niltra hold SIZING --divide 64,40`` prints one table for each divide given and for the sizing point's own divide, which is marked. Each table gives the droop, the switch, dummy and net steps, dR/R against the share of the lock error and the smallest C_H at every corner. One closing line per divide says whether it passes at every corner, and the command exits 1 when any printed divide fails. ``--divide`` takes a comma list and can be repeated, and without it only the sizing point's own divide is printed.

``python -m niltra pretune design/sr_tia.yaml`` and ``python -m niltra hold design/sr_tia.yaml`` on 2026-12-22 (V_t 100 mV, offset 5 mV) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - smallest C_int (pF)
     - g per strobe at 13.02 pF
     - overshoot
     - R error strobed every cycle
     - C_H feedthrough dR/R
     - without dummy
   * - tt
     - 8.60
     - 0.33
     - 3.5 %
     - 1.42 %
     - 0.010 %
     - 0.61 %
   * - slow
     - 5.42
     - 0.21
     - 0 %
     - 0.94 %
     - 0.005 %
     - 0.36 %
   * - fast
     - 13.02
     - 0.50
     - 25 %
     - 2.00 %
     - 0.018 %
     - 1.07 %

C_int must be at least 13.0 pF, set by the fast corner (7.8 pF at a test voltage of 60 mV). At the 0.5 limit the loop still overshoots by 25 % at fast, so the monotonic settling that the lock bench's long form expects needs g at or under 0.25, about 26 pF. The 2 pF hold capacitor keeps droop and feedthrough under 0.4 % of R at every corner only because the dummy cancels most of the switch's charge. Without the dummy it would need 5.3 pF. With the kit's mismatch models over 40 seeds the worst net step still keeps dR/R at 0.035 % (fast), 11.6 times inside the share (study/hold_mismatch). The C_int figures above belong to the planned chopped loop at 100 mV; the drawn loop of doc/pretune.rst uses 3 pF at 50 mV.

``python -m niltra hold design/sr_tia.yaml --divide 64,40`` on 2026-12-23 gave the same feedthrough at both divides, so only the droop moved:

.. list-table::
   :header-rows: 1

   * - corner
     - I_leak (fA)
     - droop at 64 (uV)
     - droop at 40 (uV)
     - dR/R at 64 and 40
   * - tt
     - 0.9
     - 0.001
     - under 0.001
     - 0.010 %
   * - slow
     - 214.7
     - 0.125
     - 0.078
     - 0.005 %
   * - fast
     - 0.2
     - under 0.001
     - under 0.001
     - 0.018 %

Both divides pass at every corner, and the smallest C_H stays 0.088 pF, set by fast. The droop is under 1 % of the net feedthrough step of 19 to 26 uV, so the hold capacitor does not limit the divide.

Sidelobes and the reference figures
-----------------------------------

``niltra.sidelobes`` gives the Fourier coefficients of the element's time-varying conductance (equations (16) and (17) of the switched-resistor paper, in closed form and by numerical integration), the sidelobe ratios of equations (21) and (22) and the time-domain error bound of equation (23). A point past the gate time at which the device turns off is refused. ``niltra sidelobes FILE`` reads a point from a YAML file (``tests/cases/sidelobes_design_point.yaml`` is the paper's design point) and prints C_0, the first ``--harmonics`` sidelobes and the bound.

``niltra sidelobes --sizing SIZING --divide 64,40`` applies the same model to the sizing point at every corner. The period T is ``clockgen.divide``/f_c, so the first sidelobe lies at f_in +- f_sw. T_G is C_H V_GS/|I_leak|, which gives the decay of equation (7) the initial slope of the leakage, theta is V_T/V_ov from the element fit, and T_F is R_F C_F = C_F/(C_u f_c). C_H, I_leak, V_T and V_ov come from the same runs as ``niltra hold``. For each divide given and for the sizing point's own, the command prints theta, T_G, T/T_G, the first sidelobe by equations (21) and (22) and the bound of equation (23) at each corner. The first sidelobe by equation (21) must be at or under the ``switching_spur`` limit of ``signoff/sr_tia.limits.toml`` at every corner. Only the first is checked, because gamma_k falls with k. One closing line per divide says whether it passes, and the command exits 1 when any divide fails or any corner is refused.

``python -m niltra sidelobes --sizing design/sr_tia.yaml --divide 64,40`` on 2026-12-23 gave T_F = 0.333 ns and:

.. list-table::
   :header-rows: 1

   * - corner
     - theta
     - T_G (s)
     - first sidelobe at 64 (dBc)
     - first sidelobe at 40 (dBc)
     - bound (23) at 64
     - bound (23) at 40
   * - tt
     - 3.75
     - 2270
     - -131.7
     - -139.9
     - 2.7e-9
     - 1.7e-9
   * - slow
     - 2.31
     - 11.9
     - -89.2
     - -97.4
     - 3.5e-7
     - 2.2e-7
   * - fast
     - 5.65
     - 11100
     - -142.5
     - -150.7
     - 7.7e-10
     - 4.8e-10

Both divides pass against -40 dBc. The sidelobe at 40 is 8.2 dB under that at 64, because gamma_1 follows T squared while T is far under T_G. The model holds the gate droop only. The tone at f_in +- f_sw/2 that a difference between A and B gives and the feedthrough step at each swap are not in it, and are left to the spur bench (pending niltra:bench:spur). Equation (21) is applied as printed, and whether its assumptions hold with T_F at 0.33 ns against a T of 0.8 to 1.28 us was not checked.

``niltra paper`` recomputes the worked figures of both reference papers and prints each with the paper's value, the recomputed value and the difference. A figure passes within half a unit of its last printed digit. It runs in CI, where on 2026-12-22 it gave 13 misses of 37 figures. They fall into three groups. Four Table I entries and the section V error claim of the switched-resistor paper disagree with the table's other columns, and one Table III pretune frequency reads as 0.76 Hz where the scaling of its neighbours gives about 725 Hz. The self-tuned filter paper's Q step count (38.6) and both Q step errors leave out the 3/4 ratio of nominal to total array resistance that its W_o count uses. Its four voltage figures follow from sines of angles already rounded to 0.01 degree. The Table III theoretical column cannot be recomputed because the paper does not print the measured phase and capacitance behind it, so its consistency with the experimental column and the stated error is checked instead.

TIA model
---------

``niltra.tia`` is a hand model of tia_core with one sr_cell and C_F around it. ngspice gives only device figures: Q1's extrinsic gm and beta from the ``niltra.hbt`` tables, the capacitances of Q1 to Q3 held at their own heated temperatures, the conductance and capacitance of R_C, the load source and the follower sink, the noise of the base-current copy with its filters, and the locked element's OUT-IN and shunt capacitances (``tia_devices.sp.j2``, ``tia_element.sp.j2``). R_F is 1/(f_c C_u) with C_u of the drawn array at the corner. The loop gain A is gm_ext times the resistance at X times the follower's gain, Z_T is R_F A/(1 + A) at 1 MHz, and the bandwidth and peaking come from a nodal solve of IN, X and OUT over frequency. The input noise at 10 MHz sums R_F, Q1's base shot noise, the copy devices, Q1's collector shot noise and R_C through the input admittance, and r_B. V_CE of every npn13G2 is taken from the bias levels, also with 50 uA of photocurrent, and the supply current from the mirror ratios.

``niltra size`` takes R_C (rppd, W 1 um) as the smallest value that keeps A at or above 20 at the corners and at the crossings of ``niltra.hbt``, and keeps R_C's own current at or under 0.95 I_C with 50 uA of photocurrent at the three corners and without photocurrent at the crossings, so that the load source never runs dry. C_F is the number of units (at least 4) that puts the tt bandwidth nearest 400 MHz. Everything else in ``tia_core`` comes from a fixed table of designer choices. The command rewrites only the part of the sizing point below its marker line.

``niltra compare`` runs ``benches/core_ac.sp`` on cells rendered from the sizing point (``niltra.bench``, which sets ``.param f_c`` from the point) and prints every figure beside the prediction. The bar is 15 % on bandwidth and noise. A second sizing point, ``design/sr_tia_1k.yaml``, has R_F = 1 kohm with f_c kept at 50 MHz, so C_u is 20 pF. Its triode widths are 4.2 times larger at the same L, and ``niltra size`` gave it R_C of 1303 ohm and 5 units of C_F. It is simulated and never laid out.

``niltra compare SIZING --block`` reads the ac bench's transimpedance, bandwidth and noise without photocurrent, and the lock bench's err_a_pct and err_b_pct, from the sign-off's ``build/signoff/sr_tia/spec/values.csv``, and sets ``niltra.tia``'s prediction and the lock-error prediction of ``niltra.pretune`` beside them with the same bars as above. signoff writes no value of a row one of whose runs failed. When neither lock row has a value the command says so, marks it as a miss and leaves the lock prediction out. A missing or garbled file stops it. CI runs it after the sign-off (``make compare-block``).

``niltra compare`` on 2026-12-22 gave the following errors of the prediction against the bench, without photocurrent. Both points meet the bar at every corner.

.. list-table::
   :header-rows: 1

   * - point
     - corner
     - bandwidth bench / error
     - noise bench / error
     - Z_T bench / error
     - idd error
   * - 4.2 kohm
     - tt
     - 396 MHz / +0.9 %
     - 2.66 pA/rtHz / -0.6 %
     - 72.20 dBohm / +0.4 %
     - +1.5 %
   * - 4.2 kohm
     - slow
     - 411 MHz / -0.1 %
     - 2.97 / -0.7 %
     - 71.30 / +0.2 %
     - +5.0 %
   * - 4.2 kohm
     - fast
     - 385 MHz / +0.4 %
     - 2.36 / -0.5 %
     - 73.15 / +0.2 %
     - -0.9 %
   * - 1 kohm
     - tt
     - 366 MHz / +0.1 %
     - 4.58 / -1.2 %
     - 59.72 / +0.3 %
     - +1.5 %
   * - 1 kohm
     - slow
     - 385 MHz / -0.3 %
     - 5.26 / -1.8 %
     - 58.83 / -0.1 %
     - +4.9 %
   * - 1 kohm
     - fast
     - 349 MHz / +0.1 %
     - 3.88 / -0.8 %
     - 60.68 / +0.2 %
     - -0.9 %

The model leaves out channel-length modulation in the mirrors, which accounts for the 5 % of supply current at slow, and it does not model the element's change of resistance under photocurrent, so the 1.8 dB loss of transimpedance at fast with 50 uA is not predicted. At 1 kohm the noise exceeds 4 pA/rtHz, because R_F alone gives 4.1 pA/rtHz. The lock error is not predicted yet.
