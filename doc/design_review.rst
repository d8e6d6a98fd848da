Design review table
===================

Every fault found in the sr_tia plan is kept here with the test or run that covers it. The ids R1 to R10 are those of the first review of the plan. The ids C1 to C4 are the cases of the second review, each checked with the shortest simulation or calculation that shows it. A row whose test does not exist yet has a matching row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 20 7

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - R1
     - Q3 with its collector at VDD sees 1.51 to 1.71 V of V_CE over the corners, above the 1.2 V row and the 1.4 V minimum BVCEO.
     - high
     - Q4 (npn13G2, base at VDD) is placed in Q3's collector. The V_CE check covers every npn13G2 of the block.
     - core_ac.vce_max_v over Q1 to Q4, the replica and the cascode stack at tt, slow and fast, without and with 50 uA of photocurrent: at most 1.113 V (signoff run, 2026-12-22); study/crossings at 16 crossings, where Q3 reaches 1.27 to 1.35 V at 85 C and 2.625 V with photocurrent (listed); niltra.hbt case rejecting 1.21 V; ac.vce_max_v over every npn13G2 of sr_tia, pretune's replica included, at tt, slow and fast with and without photocurrent (doc/sr_tia.rst)
     - core and ac benches and crossings; Q3 crossing listed
   * - R2
     - Each C_u transfer steps the integrator by 159 to 238 mV, so a gate held at an f_c edge is 80 to 120 mV off its mean and R_F is off by 20 to 35 %.
     - high
     - The pretune cell's track-and-hold samples the integrator in Z1, after the last C_u transfer of the frame, and the gate switches close only in Z2 with both element ends at V_REF. The gates float during the test cycles, so no sawtooth reaches them.
     - pretune_lock.gate_ripple_mv and lock_err_pct at tt, slow and fast (study/pretune_lock, results in doc/pretune.rst); lock.err_a_pct and err_b_pct of the block (doc/sr_tia.rst); long form moving swap step 1 not written
     - study and lock bench; long form no
   * - R3
     - A test voltage reversed every cycle into a single-ended integrator gives zero net charge over two cycles for any R, so the loop never corrects.
     - high
     - The drawn loop does not reverse the test voltage, so there is nothing to demodulate. A reversal would need switches in series with the element that the TIA does not have (83 to 165 ohm against 4.2 kohm), and the split pair already cancels the square term.
     - pretune_lock started 10 % above and below lock at tt, slow and fast (study/pretune_lock, doc/pretune.rst); the lock bench of sr_tia with A and the integrator 10 % above and B 10 % below (doc/sr_tia.rst); the 20 % starts with AZ on the offset servo (``run.py --start 0.2``, 2026-12-23, study/pretune_lock/README.md) end their window at +3.04 and +3.49 % (tt), +11.76 and +8.58 % (slow) and +1.75 and +1.84 % (fast), and over seven windows (``--windows 7``) both copies reach the same values and end at +2.19 % (tt), +4.93 % (slow) and +1.74 % (fast); niltra.pretune case with a non-zero two-cycle charge (tests/test_pretune.py)
     - bench at 10 %; 20 % run, missed at tt and slow
   * - R4
     - At W/L 3.7 the slow corner needs 2.47 V of gate against an integrator ceiling near 2.18 V, for +57 % of lock error.
     - high
     - W/L is set from the worst-corner lock voltage (8 to 10 at L 1 um). The sizing point has a total W/L of 9. niltra.triode checks headroom at every corner and crossing.
     - niltra.triode case 1 mV past the limit (tests/test_triode.py) and ``niltra triode`` at 19 corners and crossings
     - tool only
   * - R5
     - Q1's base current puts 7 to 16 mV of V_DS on the element, 1.5 to 4 % off the tuned R, and an R_meas based on the input step hides 1.2 to 1.9 % of it.
     - high
     - A copy of the replica's base current is injected into IN. R_meas uses the element current.
     - tia_core injects a copy of Q2's base current into IN; the core bench reads 0.07 to 0.24 mV across the element at DC (tt, slow, fast); niltra.triode prediction at V_DS = I_B R_F, which gives -0.07 to +0.26 % for the split element; lock.err_a_pct and err_b_pct from the element current, the input step less Q1's base-current step read from Q1's model (0.15 to 1.0 % of the step, lock.base_step_a_pct), at tt, slow and fast and over 40 samples (doc/sr_tia.rst)
     - copy, tool and lock bench
   * - R6
     - 43 lock runs of four swap periods need over 300 CPU minutes against a 20 minute share.
     - high
     - The lock bench starts from ``.ic`` about 10 % off lock, presets the counter so that B has 7 strobes, and runs B's window, a swap, A's window and a swap (1.53 us at a divide of 40). The helper copies leave the deck before the transient, and clockgen has 175 devices. Each run's time is printed in the CI log. A run takes 80 to 84 s of one core alone at the three corners (one measured run each on a pinned core, 2026-12-23).
     - whole sign-off within 60 minutes on 2 cores, with the time of one lock run in the CI log
     - times printed; see niltra:ci:time
   * - R7
     - Without C_F the hand models give under 0.06 dB of peaking, so the C_F fault might never fail spec:peaking.
     - high
     - C_F sets the dominant closed-loop time constant. The open-C_F peaking is simulated on the schematic before the fault is written, and the amplifier is never slowed to catch it.
     - core bench on a copy without C_F (study/open_cf, 2026-12-22): 2.3 to 7.1 GHz of bandwidth, peaking at most 0.39 dB without photocurrent and 1.78 dB at slow with 50 uA, so only the photocurrent case can fail the peaking row; the cf_open fault entry needs the cap_array layout
     - schematic run; fault not yet
   * - R8
     - The per-cycle loop gain reaches 1.04 to 1.46 at the fast corner, and C_u transfers during the swap wind the integrator into its rail.
     - medium
     - C_int (3 pF at a test voltage of 50 mV) with the 200 uA buffer gives a gain per strobe g_b of 0.53 (tt) to 0.96 (slow) in the lock bench. The update lands in the same frame as its measurement, so there is no track-and-hold delay. clockgen holds TEST, CU1 and CU2 low in swap steps 2 to 6.
     - pretune_lock.settle_strobes and headroom_v (study/pretune_lock, doc/pretune.rst); ``niltra pretune --lock`` gives g per strobe; clockgen.steps_ok shows the freeze at tt, slow and fast; the long form from each integrator rail (``run.py --rails --windows 7``, 2026-12-23, seven windows and six swaps, study/pretune_lock/README.md) keeps the integrator output at least 0.40 V from its rails in every swap, and both copies end at +2.06 % (tt), +4.95 and +4.92 % (slow) and +1.03 % (fast), within 0.1 % of R of their last strobe only from strobe 61 (tt, slow) and 55 (fast) of 62; the approach is not monotonic, because the strobe of swap step 6 lands 7.1 to 7.5 % of R low at tt against the end of the window before (2.0 to 3.3 % at slow), and a probe at tt traces it to X falling 2.7 mV under V_REF in step 2 and O rising 24 mV while the amplifier integrates through the freeze
     - long form run; no rail, not monotonic
   * - R9
     - Ic/VT overstates Q1's gm (15.8 mS against 38.7 mS at 1 mA), so the predicted bandwidth misses by 20 %.
     - medium
     - niltra.hbt uses the extrinsic gm with emitter and base resistance.
     - ``niltra compare`` against the core bench at tt, slow and fast (2026-12-22): bandwidth within -0.1 to +0.9 % at 4.2 kohm and -0.3 to +0.1 % at 1 kohm, noise within -1.8 to -0.5 %; the extrinsic gm against an .ac run (tests/test_hbt.py)
     - yes
   * - R10
     - Q1's current follows (VDD - 2 V_BE)/R_C, 1.4 to 1.67 mA instead of 1 mA, and the integrator was budgeted at 50 uA.
     - medium
     - Q1 is biased by a loop. The tool reports the current budget at each corner from the operating point.
     - tia_core's bias loop holds V(IN) at a replica's V_BE through a pMOS source beside R_C; core_ac.idd_ma 2.22 to 2.35 mA at tt, slow and fast; ``niltra compare`` sets niltra.tia's current budget beside it; lock.idd_ma of sr_tia at tt, slow and fast with both clocks running, and a branch-by-branch hand sum at tt (tests/test_block_hand.py)
     - core bench, lock bench and tool

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 20 7

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - C1
     - A short lock bench that starts at the predicted lock measures one device that was never pretuned, and a loop that never moves still passes both lock rows.
     - high
     - Both gates and the integrator start about 10 % off lock. The bench runs until each device has had its own pretune window and been swapped in, and measures it only then. The counter preset shortens the first window.
     - lock bench: A, B and the integrator start 10 % off, the preset leaves B 12 strobes, and each element is measured in the TIA only after its own window and swap (doc/sr_tia.rst)
     - yes
   * - C2
     - One triode device with its gate held to the IN end cannot carry 50 uA within 0.3 V (study/element_linearity, tt, 2026-12-22), far from the 1 % THD row.
     - high
     - The element is split into two parallel devices, one held to the IN end (W 3.26 um) and one to the OUT end (W 5.74 um), and both gates open with the test voltage at zero. The square term then nulls at tt. At the corners the study gives H2 up to 0.8 % and H3 up to 1.1 %, and R moves by -13 % at ff with 50 uA of DC photocurrent.
     - study/element_linearity; thd bench (pending niltra:bench:thd)
     - study only
   * - C3
     - A track-and-hold strobed every f_c cycle freezes the chopper's two-cycle ripple onto the gate, up to 2.9 % of R error with 60 mV of test voltage and 5 mV of offset.
     - high
     - One strobe per four-cycle frame, always in Z1 after both test cycles. The drawn loop has no chopper, so the integrator's own offset is not cancelled and enters the lock as 2 V_os/V_t, which matters over mismatch.
     - pretune_lock at tt, slow and fast (study/pretune_lock, doc/pretune.rst); lock_error_a_mc and lock_error_b_mc over 40 samples, which miss by far because the integrator's offset is not cancelled (pending niltra:design:integrator_offset)
     - corners and samples; unmet
   * - C4
     - A and B alternate every 64 cycles, so their difference is a square wave at f_sw/2 (391 kHz). At +2 % and -2 % each sideband is 0.04/pi, or -38 dBc, while a spur figure read at f_in +- f_sw stays blind to it.
     - medium
     - The spur post script reports the largest tone at f_in +- f_sw/2 and at f_in +- f_sw, and the bench runs once with A and B at different resistances.
     - spur bench (pending niltra:bench:spur)
     - no

Third review
------------

Rows R11 to R14 are those of the second round of the plan's review, which worked with small decks of the split pair. The drawn pretune cell answers R11 and R12 by keeping the gates floating while the test voltage is applied.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 20 7

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - R11
     - The OUT-side hold capacitor is referenced to D, which the test voltage moves, so gate switches that open 1 ns after the test voltage returns to zero leave the two held V_GS 32 to 62 mV apart.
     - high
     - The gate switches close only in Z2, with both ends at V_REF for the whole of Z1 and Z2, and stay open during the test cycles.
     - pretune_lock.vgs_split_mv, the held V_GS of the two devices apart after the last strobe, at tt, slow and fast (study/pretune_lock, doc/pretune.rst)
     - study
   * - R12
     - Reversing V_t every cycle swings D by 2 V_t, and the OUT-side C_H recharges through the pretune switch, so the loop reads R 4 to 7 % high.
     - high
     - V_t is not reversed, and the gates float during the test cycles, so no hold capacitor recharges through the pretune switch. The lock error is R0 of the held cell from copies at V_DS = +-1 mV, never the loop's average.
     - pretune_lock.lock_err_pct (study/pretune_lock, doc/pretune.rst); lock.err_a_pct and err_b_pct measure the element in the TIA after its swap (doc/sr_tia.rst)
     - yes
   * - R13
     - Chopping cancels even-order terms only, so the chord over +-V_t exceeds R0 by 0.2 to 1.0 %.
     - medium
     - With one polarity the loop locks the one-sided chord at +V_t, which ``niltra pretune --lock`` carries as its chord term (-0.78 to +0.51 % over the corners).
     - chord term against the lock bench in ``niltra compare --lock``
     - yes
   * - R14
     - A lock run of 2 to 3 us costs 162 to 243 s on one core, and B needs about 12 strobes.
     - high
     - The lock run is 1.53 us with 7 strobes for B and 8 for A. ngspice runs with a largest step of 0.2 ns and chgtol 1e-16, checked against a reference setting per corner in study/convergence (R17). The samples spread over the CI machine's cores through signoff.
     - CI log (bench runs)
     - yes

Fourth review
-------------

Rows R15 to R19 are those of the third round of the plan's review, made on the schematic of the whole block.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 20 7

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - R15
     - An auto-zero in Z1 writes a held V_GS near 0 V in every Z2, and a chopper inside the amplifier cancels the lock signal.
     - high
     - clockgen gives an auto-zero window AZ in PH1 of Z2, low in swap steps 2 and 6 (doc/clockgen.rst). The pretune cell has an offset servo: an auxiliary OTA, zeroed in AZ on a bottom-plate store, drives a nulling pair of the amplifier, and C_int, O and the track-and-hold are never switched (doc/pretune.rst).
     - clockgen.steps_ok checks AZ in every cycle of the swap; study/autozero (ideal clocks, tt, 2026-12-23) records five schemes, and the one in the cell moves the lock by -1.36 to +2.28 % over seeds 1 to 40 with mismatch only in the amplifier and servo, against the share of +-0.4 %; in the block at tt it holds X within 0.1 mV of V_REF and gives +1.03 and -0.37 % for A and B (signoff sim, 2026-12-23)
     - yes; share missed
   * - R16
     - With clockgen at 200 devices and divide 64, a lock run costs 4.2 to 5.7 CPU-minutes, so 43 runs need 60 to 122 minutes on 2 cores.
     - high
     - clockgen on a Johnson frame ring and a five-stage Johnson period ring with SEL (175 devices, listed against the 150 of the plan), divide 40 with 8 strobes a window, helper copies out of the transient.
     - one lock run 80 to 84 CPU-s alone at the three corners (2026-12-23), within the 90 s budget; .ci/run on a clean clone held to 2 cores, 1653 s at commit 48863eb and 2237 s at 59b95b1 (README)
     - yes
   * - R17
     - Halving the largest step accepts a lock figure 1.4 % from the 0.05 ns run, and reltol and chgtol move it further.
     - high
     - A reference setting per corner (0.05 ns, reltol 1e-4, chgtol 1e-16) checked by a tighter one (0.025 ns, reltol 3e-5, chgtol 1e-17), and the sign-off setting of 0.2 ns with chgtol 1e-16.
     - study/convergence at tt, slow, fast and seeds 1 to 3 (doc/sr_tia.rst): the reference holds within 0.015 % of R of the tighter run, and the sign-off setting within 0.1 % of R except B at fast and at seed 2 (0.115 %)
     - yes; two items listed
   * - R18
     - The lock budget adds to exactly 2 %, and the TEST length moves R 2.5 % per ns with no row.
     - high
     - clockgen_test_length holds TEST within 0.08 ns of two cycles at every corner. The budget and the window-shift study belong to the rework of the loop.
     - clockgen_test_length at tt, slow and fast with a 20 ps step (39.942 to 40.066 ns); study/window_shift (ideal clocks at clockgen's slow edges, 2026-12-23): 1 ns shifts of TEST and CU2 move the lock 0.49 to 0.95 % at slow and CU1 under 0.01 %; study/fixed_charges (rerun on the clockgen of 175 devices, 2026-12-23): the PTO float after TEST (-3.60 to -4.07 %), the TEST/ZERO gap (-1.05 to -1.10 %), the C_u top plate (+0.17 to +0.58 %), the gate switch (-0.23 to -0.25 %) and the servo's input switch (+0.09 to +0.26 %) of 2 C_u V_t; dummies on the drive and ZERO switches and 0.3 ns of break-before-make left at best -0.02 to -0.31 %
     - row; studies show misses
   * - R19
     - The C_F fault relies on peaking that only the slow case with photocurrent shows, and the cu_scaled fault run stopped in its operating point.
     - high
     - The amplifier is not slowed. The faulted cu_scaled ac runs now reach their operating points.
     - in the CI run of 69da557 on 2 cores, signoff's fault cu_scaled is caught by the transimpedance row on the schematic at slow (69.81 and 70.01 dBohm) and fast (70.12 dBohm), while tt gives 70.97 and 70.76 dBohm and alone would not catch it; cf_open needs the cap_array layout
     - cu_scaled yes (not at tt); cf_open listed
   * - I24
     - The period ring powers up outside its cycle and never returns.
     - high
     - K1 takes K0 or K1 and not K4; weak KLB.
     - ring rows from 01010 and 01001, lock_ring at tt, 32-state netlist test.
     - yes
   * - I31
     - Once locked, A and B sat +3.1 to +3.7 % high at slow.
     - high
     - Drive switch 20/0.45 um ng 4; lock_error_b reads steady B.
     - signoff run of 6351813: A +1.44 %, B +0.62 % at slow.
     - yes
