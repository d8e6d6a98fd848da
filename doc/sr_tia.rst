sr_tia
======

sr_tia is a shunt-feedback transimpedance amplifier whose feedback resistor is one of two switched-resistor elements, A and B. While one element sits between OUT and IN, the other is tuned by the pretune loop until its resistance is 1/(f_c C_u), and every 40 cycles of CLK the two change places in six make-before-break steps. The transimpedance therefore follows a capacitor and a clock rather than a sheet resistance. The netlist ``build/cells/sr_tia.spice`` is rendered by ``niltra render`` from ``niltra/templates/sr_tia.spice.j2`` and the sizing point ``design/sr_tia.yaml``.

Circuit
-------

The block joins six cells, each described in its own document.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - role
   * - XCORE
     - tia_core
     - Q1 with cascode Q2, R_C, follower Q3 with Q4, bias loop and base-current copy (doc/tia_core.rst)
   * - XCAP
     - cap_array
     - C_u (240 units) from CU_T to VSS and C_F (4 units) from IN to OUT
   * - XA, XB
     - sr_cell
     - elements A and B, OUT and IN through their transfer switches, PTO and PTI through their pretune switches (doc/sr_cell.rst)
   * - XPT
     - pretune
     - V_REF, test rails, C_u switches, integrator and track-and-hold (doc/pretune.rst)
   * - XCLK
     - clockgen
     - phases, frame counter and swap decoder (doc/clockgen.rst)

The one reference current at IBIAS enters an nMOS diode. An nMOS copy feeds a pMOS diode, and two pMOS copies of it give 50 uA each to the IBIAS ports of tia_core and pretune. The five devices are the ``sr_tia`` section of the sizing point. clockgen's AZ output, the auto-zero window of the integrator, is left unconnected until the pretune cell has an auto-zeroed integrator.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - IN
     - input
     - photodiode current, 0 to 50 uA DC, about 0.82 V DC (the replica's V_BE)
   * - OUT
     - output
     - TIA output, at IN's level plus the element's drop
   * - CLK
     - input
     - pretune clock f_c, 50 MHz, 2.5 V CMOS
   * - IBIAS
     - input
     - 50 uA reference current into the block
   * - VDD
     - supply
     - 2.5 V (2.375 to 2.625 V)
   * - VSS
     - supply
     - ground and substrate

Clocks
------

clockgen splits each CLK cycle into PH1 (CLK high) and PH2 (CLK low) and counts cycles in frames of four. One strobe of the loop takes one frame.

.. list-table::
   :header-rows: 1

   * - cycle
     - element under tune
     - loop
   * - TP, TN
     - D end on HI, S end on the summing node, gates floating
     - C_u charged from LO in PH1 and dumped into the summing node in PH2
   * - Z1
     - both ends at V_REF
     - the track-and-hold samples the integrator in PH2
   * - Z2
     - both ends at V_REF, gate switches closed
     - VG is copied onto both hold capacitors

A period is 40 cycles (0.8 us at 50 MHz), ten frames. The element under tune has 8 strobes before the swap, and the element in the TIA holds its gates on its own hold capacitors.

Swap sequence
-------------

With SEL = 0, A is in the TIA and B is tuned. The last six cycles of each period (counts 34 to 39) are the swap steps, one step a cycle.

.. list-table::
   :header-rows: 1

   * - step
     - count
     - change
   * - 1
     - 34
     - B's gate switches stay open from here on (its gate is held)
   * - 2
     - 35
     - TEST, CU1, CU2 and AZ stay low, and B leaves the pretune loop (PTB low)
   * - 3
     - 36
     - B joins the TIA (TRB high), so both elements are in parallel for one cycle, and SEL becomes 1
   * - 4
     - 37
     - A leaves the TIA (TRA low)
   * - 5
     - 38
     - A joins the pretune loop (PTA high)
   * - 6
     - 39
     - A's gate switches close for this cycle and take VG, and the loop is released at count 0

The next swap repeats the sequence with A and B exchanged. SEL changes in step 3, where both elements are in the TIA and every control of A equals its twin of B, so the change cannot glitch an output. The outgoing element takes the integrator's held value at step 6, which is the lock voltage of the element just tuned, so it starts its own window within the mismatch of the two elements.

Testbenches
-----------

Both testbenches hold the whole block with 200 fF at IN and 100 fF at OUT, a 50 MHz CLK with 100 ps edges and 50 uA into IBIAS. CLK starts low in the Z1 cycle of count 6 with SEL = 0, set through ``.ic`` on the dynamic nodes of clockgen's registers, so that A is in the TIA and B's gate takes 7 strobes before the swap. Cycle k then starts at (k + 0.5) periods and is count k + 7. Every start value comes from an operating point of the deck itself, never from the sizing tool.

Each deck runs in passes selected by ``.if``. The first holds only the helper copies: two pairs of sr_cell copies at V_DS = +-1 mV with V_GS of 1.0 and 1.2 V on a replica V_REF (an npn13G2 at 250 uA), which give R = R_F1/(V_GS - V_T), and, in the lock bench, a drawn cap_array whose C_u is read from an ac point. After ``alterparam`` and ``reset`` the copies leave the deck, so the transient holds the block alone. The transient's operating point is solved with the register nodes, the gates, the integrator and the track-and-hold, C_u's top plate, IN, OUT, both element ends and the two test rails set through ``.ic`` at their levels in lock. With IN and OUT free, the operating point started the self-heating model of the npn13G2 far from its temperature rise and did not converge in some mismatch samples. A ``.nodeset`` on the thermal nodes at their rise in a tt operating point made the slow corner fail on an earlier netlist. With the offset servo, samples 13 and 30 at tt stopped in that operating point, so the lock bench now sets the thermal nodes of Q1 to Q4 near 2 K through ``.nodeset``. Both samples then ran, and the nominal corners moved by at most 0.16 % of R in scratch runs of 2026-12-23. The ac bench sets the same nodeset in its third pass, whose operating point at slow with 50 uA of photocurrent does not converge without it. The pretune cell's offset servo starts with its nulling gate CM at V_REF and its hold node NA 2.5 mV above V_REF, the OTA's settled offset at tt, because both float in the operating point. A corner or sample whose offset differs settles from there within the run. In the ac bench's third pass NA is held at that level through 1 MH, and CM is left to the OTA, because holding it as well stopped the operating point at slow with 50 uA of photocurrent. After every operating point and transient the deck stops with a message naming the analysis and exit status 2 when ngspice reports a failure (``sim_status``).

``benches/lock.sp`` starts A's gates and the integrator at a gate voltage for R 10 % above 1/(f_c C_u) and B's gates 10 % below. The track-and-hold tracks the integrator in the first half cycle, so B's first strobe writes the integrator's start value. B is tuned in the first period, joins the TIA at k = 29 and is alone there from k = 30. A takes the integrator's value in swap step 6 (k = 32), is tuned in the second period with 8 strobes and is alone in the TIA from k = 70. The run ends at 76.5 periods (1.53 us). The input current steps from -5 uA to +5 uA while B is alone in the TIA and back while A is, and each element's resistance is the change of V(OUT) - V(IN), averaged over one cycle before and after the step, over the change of the element current. The element current is the input step less the change of Q1's base current, read from Q1's model. The held V_GS of each element is read after each write of its gate, in the first half of the next Z1.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - err_a_pct, err_b_pct
     - R f_c C_u - 1 of A and of B in the TIA, in %
   * - base_step_a_pct, base_step_b_pct
     - Q1's base-current change as a share of the input step
   * - idd_ma
     - mean VDD current over one whole period (k = 36 to 76), both clocks running
   * - g_b
     - gain per strobe from B's writes V_k: 1 - g is the least-squares ratio of the changes V_(k+1) - V_k over V_k - V_(k-1), k = 1 to 5
   * - settle_b, settle_a
     - strobes after which every later write stays within 0.1 % of R (0.001 V_ov) of the last one; A's count leaves out its first write
   * - vov_b_v, vov_a_v
     - V_GS of the last write less V_T of the fit
   * - c_u_pf
     - C_u of the drawn array at the corner

``benches/ac.sp`` runs B's window and the swap from a start 10 % above the plan's R_F (4620 ohm), with the integrator and the gates there. The start is a fixed resistance, so a changed C_u moves only the lock that the loop finds. It has the same preset as the lock bench. At k = 33 (the TP after the swap, SEL = 1) the deck reads B's two held V_GS. A third pass then holds each gate at its V_GS above its own end through a controlled source and a 1 MH inductor, holds the floating register nodes of clockgen at that count in the same way, adds the two copies of sr_cell that read R0 of B, and runs an operating point, an ac analysis from 100 kHz to 10 GHz and a noise analysis at 10 MHz, without and with 50 uA of DC photocurrent. The inductors are open at every frequency of the ac analysis. These ideal parts are in the testbench only.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - zt_dbohm
     - transimpedance at 1 MHz
   * - bw_mhz
     - -3 dB frequency below the 1 MHz value
   * - peaking_db
     - largest transimpedance above the 1 MHz value, less that value
   * - inoise_pa
     - input-referred current noise density at 10 MHz
   * - vce_max_v
     - largest V_CE of Q1 to Q4, tia_core's replica and stack device and pretune's replica
   * - r_element_ohm
     - R0 of B at its held V_GS, from two copies of sr_cell at V_DS = +-1 mV at IN's level
   * - gain_1m
     - amplifier gain v(OUT)/v(IN) at 1 MHz
   * - ic_q1_ma
     - Q1's collector current

``benches/lock_ring.sp`` is the lock bench with the period ring and SEL preset from the row's ``at`` (``ring``, K4 to K0 as a binary number, and ``sel``). The input current is a square wave of 10 uA peak to peak that steps every three cycles, and the run ends at 77 periods. ``benches/lock_ring.py`` reads the mean of V(OUT) - V(IN), the input current and Q1's base current over one cycle from 1.5 cycles after each step. Each pair of adjacent readings in a span gives R as the change of V(OUT) - V(IN) over the change of the element current. A span runs from two cycles after the swap that brings its element into the TIA to one cycle before the next swap. The ring is in its cycle from the first frame after which every frame holds a state of the cycle. err_a_pct and err_b_pct are the mean R of each span against 1/(f_c C_u), farthest from zero over the element's spans whose swap comes after that frame. The script fails if the ring never stays in its cycle, if an element has no span with two readings after it, or on a missing or garbled file, and ``tests/test_lock_ring.py`` runs it on built waveforms. The rows lock_ring_error_a and lock_ring_error_b hold both figures within +-2 % at tt from 01010 with SEL = 0, a start outside the ring's cycle. With SEL = 1 at s1 (``ring = 1``, ``sel = 1``), A takes the bench's first window, and B is tuned in a whole window that follows A's, as the lock bench tunes A. The specification's row lock_error_b and the project's row lock_steady_error_b hold B's figure of that run at tt, slow and fast, B in the loop's steady state.

The rows of the specification hold zt_dbohm, bw_mhz, peaking_db, inoise_pa and vce_max_v of the ac bench, each printed without and with photocurrent, err_a_pct and idd_ma of the lock bench, and err_b_pct of ``benches/lock_ring.sp`` with SEL = 1 at s1. The project's row lock_gain holds g_b between 0.5 and 1.5 at the corners. lock_error_a_mc and lock_error_b_mc run the lock bench over 40 mismatch samples at tt. The fault ``cu_scaled`` (``tests/faults/cu_scaled.patch``) scales C_u by 1.3 in a copy of the sizing point, keeps the unit and C_F, rebuilds the netlists and must fail the transimpedance row. In the CI run of 69da557 it did so at slow (69.81 and 70.01 dBohm) and at fast (70.12 dBohm, with 70.53 dBohm under photocurrent), and not at tt (70.97 and 70.76 dBohm).

Results
-------

The figures below are from the 6-core ``signoff run`` of 2026-12-24 on the netlist of commit 6351813, held to cores 2 to 7, with the extracted sr_cell and the schematics of the other cells. Every lock run ran through, the 40 mismatch samples included. In that run the ac bench at slow stopped in its operating point with 50 uA of photocurrent, before the bench set the thermal nodes in its third pass. The ac figures are therefore from ``signoff sim signoff/sr_tia.toml ac`` at tt, slow and fast on the netlist and bench of that commit, and at tt and fast they equal those of the whole run. sr_tia is not laid out, so every row of the block stands in ``signoff/pending``. The rows hold for a DC photocurrent from 0 to 50 uA.

In the same run ``benches/lock_ring.sp`` read B with SEL = 1 at s1 (lock_error_b and lock_steady_error_b) at +0.14 % (tt), +0.62 % (slow) and +1.58 % (fast). From 01010 with SEL = 0 at tt it read A at -1.82 % and B at +0.12 %. The same lock and lock_ring decks at the reference setting of review row R17 (0.05 ns, reltol 1e-4) read A at +0.09, +1.38 and +1.00 % and B at -0.07, +0.41 and +0.91 %, so the sign-off setting is within 0.1 % of R of the reference only for A at slow, and 0.71 % off for A at fast (``study/convergence/runs_6351813.txt``). Every reference figure meets +-2 %.

.. list-table:: ac bench, without / with 50 uA of photocurrent
   :header-rows: 1

   * - corner
     - zt_dbohm
     - bw_mhz
     - peaking_db
     - inoise_pa
     - vce_max_v
   * - tt
     - 72.01 / 71.96
     - 412 / 434
     - 0 / 0
     - 2.67 / 2.83
     - 0.889 / 1.076
   * - slow
     - 71.23 / 71.54
     - 423 / 420
     - 0 / 0
     - 2.97 / 3.06
     - 0.829 / 1.021
   * - fast
     - 72.96 / 71.27
     - 397 / 523
     - 0 / 0
     - 2.38 / 2.63
     - 0.983 / 1.110
   * - limit
     - 70.5 to 73.5
     - at least 200
     - at most 1.0
     - at most 4.0
     - at most 1.2

.. list-table:: lock bench at the corners
   :header-rows: 1

   * - corner
     - err_a_pct
     - err_b_pct (settling)
     - g_b
     - settle_b, settle_a
     - base-current step A, B (% of the input step)
     - idd_ma
     - C_u (pF)
   * - tt
     - +0.38
     - -1.42
     - 0.47
     - 7, 7
     - 0.42, 0.44
     - 3.13
     - 4.751
   * - slow
     - +1.44
     - -3.20
     - 0.84
     - 7, 7
     - 0.81, 0.91
     - 2.89
     - 5.214
   * - fast
     - +1.71
     - +1.68
     - 0.86
     - 7, 8
     - 0.17, 0.16
     - 3.43
     - 4.289
   * - limit
     - +-2
     - none
     - 0.5 to 1.5
     -
     -
     - at most 4.0
     -

The ac bench meets its rows at every corner. lock_error_a and lock_error_b are met at tt, slow and fast. lock_gain misses at tt (0.47). The lock bench's err_b_pct is B after its first seven strobes from the bench's start, the loop's settling from the bench's preset, and has no limit of its own at the corners (doc/pretune.rst, Element B at slow in the block). The printed base-current step is the share of the input step that Q1's base takes. Without it R would read that much high (review row R5).

Mismatch
--------

Over the 40 samples of the same run A lies between -5.36 and +4.87 % and B between -21.83 and +25.38 %. An offset e at the summing node moves the lock by about 3 e/V_t, and the offset servo of the pretune cell (doc/pretune.rst) leaves A's spread above. B's wider spread follows the servo's recovery from the bench's start, which B's seven strobes see (signoff/pending, niltra:design:integrator_offset).

Simulation settings
-------------------

The lock bench runs with a largest time step of 0.2 ns, chgtol 1e-16 and KLU. ``study/convergence`` compares it with a reference setting (0.05 ns, reltol 1e-4, chgtol 1e-16), which a tighter one (0.025 ns, reltol 3e-5, chgtol 1e-17) confirmed within 0.015 % of R on the netlist of commit 48863eb. The table below is the comparison on the netlist of 08974b8 (runs of 2026-12-23 in ``study/convergence/runs_08974b8.txt``, schematic sr_cell). The sign-off setting counts where both elements agree with the reference within 0.1 % of R.

.. list-table::
   :header-rows: 1

   * - case
     - sign-off A, B (%)
     - reference A, B (%)
     - largest difference (% of R)
   * - tt
     - +2.001, +1.227
     - +1.946, +1.279
     - 0.055, counts
   * - slow
     - +4.506, +8.512
     - +4.419, +8.382
     - 0.131, miss
   * - fast
     - +1.507, +1.105
     - +1.452, +1.103
     - 0.056, counts
   * - tt seed 1
     - +1.964, +0.078
     - +1.823, +0.242
     - 0.164, miss
   * - tt seed 2
     - +6.541, +5.120
     - +6.625, +5.042
     - 0.084, counts
   * - tt seed 3
     - -6.418, -6.193
     - -6.326, -6.155
     - 0.092, counts

The misses were B at fast and seed 2 on the earlier netlist and are B at slow and seed 1 on this one, so they follow the switch events of each run rather than a corner. They were not traced. A lock run of 08974b8 took 83.5 s (tt), 79.8 s (slow) and 81.0 s (fast) of one core, each measured once alone on a pinned core with the schematic sr_cell. On the netlist of 69da557, with the offset servo and the gate capacitors drawn as one device per group, it took 81.7 s, 78.8 s and 80.8 s, measured the same way. With the ac bench's largest step of 0.1 ns and the default gmin, the faulted cu_scaled copy reaches its operating point at tt (70.55 and 70.95 dBohm in a scratch run of 2026-12-23 on the earlier netlist).

Hand checks
-----------

``tests/test_block_hand.py`` holds the ac bench's transimpedance at tt against R0 A/(1 + A) from the same run's R0 of B and amplifier gain (72.275 against 72.259 dBohm), and the lock bench's idd_ma at tt against a sum of the branch currents from the mirror ratios, Q1's collector current and the pretune and clockgen testbenches (3.036 against 3.042 mA). The worked figures are in ``tests/cases/block_hand_tt.yaml``, and a factor of two in R or in the sum fails both checks.
