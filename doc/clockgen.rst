clockgen
========

clockgen derives every switch control of sr_tia from the 50 MHz input clock CLK. It splits each cycle into two non-overlapping phases, counts cycles in frames of four and frames in a period of ``clockgen.divide`` cycles (40 in ``design/sr_tia.yaml``), and decodes the six steps in which the two sr_cell elements A and B exchange places at the end of every period. The cell is drawn in static and dynamic CMOS with sg13_hv_nmos and sg13_hv_pmos devices only, and every output swings from VDD to VSS.

Circuit
-------

Two cross-coupled NAND gates make the active-low phases. PH1_N is low while CLK is high and PH2_N while CLK is low. Their pull-downs are slow (delay devices), so each phase opens well after the other has closed, and the frame ring has settled before the first phase-gated output moves. ``phase_stages`` is 0, and the NANDs need no delay chain of their own.

The frame ring holds the frame phase in two flip-flops. At every rising CLK edge J1 takes J0 and J0 takes the inverse of J1. It runs through TP (J1 J0 = 00), TN (01), Z1 (11) and Z2 (10), so exactly one bit changes in every cycle and every decode of the phase is free of hazards. The period ring K0 to K4 is a five-stage Johnson counter clocked by the rising edge of J1, which is the start of Z1. K0 takes KLB, the inverse of K4. K1 takes K1_D, which is K0 or K1 and not K4, from an OAI gate of six devices on K0_N, K1_N and K4. K2 to K4 each take the stage before. Its ten states s0 to s9 make a period of ten frames, so the divide is 8 times the number of stages. In every state of the cycle K1_D equals K0, so within the cycle the ring is a plain Johnson counter. No reset reaches clockgen, and its registers can power up in any of the 32 states. While K4 is low, K1 keeps a one once it holds one, which breaks the three other cycles that a plain Johnson counter of five stages has. From each of the 22 states outside the cycle the ring is in its cycle within ten frames (three from 01010 and from 01001, written K4 to K0). ``test_ring_reaches_its_cycle_from_every_state`` steps all 32 states through the logic of the rendered netlist. KLB is a weak inverter. When K4 rises at the start of Z1, its slow fall reaches K0's master only after J1B has closed it, so the ring steps from s4 to s5 at every corner.

The ring steps at the start of Z1, so the frame it counts is shifted by half a frame against the frame phase. Count frame n is Z1 and Z2 of frame n followed by TP and TN of frame n + 1, and the ring holds s_n throughout. The count c of a cycle is 4 m plus its frame phase (TP, TN, Z1, Z2 = 0 to 3), where m = 0 to 9 is the frame, and c = 0 is the TP that follows the Z2 of count frame 9. Two decodes of the ring drive the swap. F2 is s8 (K3 and not K2), which covers c = 34 to 37, and PAIR is s8 or s9 (K4 and not K2), which covers c = 34 to 39. F2_N is a NAND gate of its own, while PAIR is a series branch of the AZ gate and has no node.

SEL says which element is in the TIA (0 for A, with B tuned). It is a toggle flip-flop clocked by the decode of TP in F2 (swap step 3), so it changes just after the incoming element's transfer switch has closed.

TEST is high in TP and TN outside F2, as one window over both cycles. The NAND of J1_N and F2_N passes two delay inverters and a driver sized for the TEST load. ZERO is a complex gate that falls on the enable itself, ahead of TEST, and rises through slow pull-ups only after TEST has fallen, so the two never drive the element together (break before make). TEST stays high for the length of the two test cycles, against which the pretune loop balances the C_u charge, so R follows the window length and 0.08 ns of error is 0.2 % of lock error. The window is started and ended by the same path (see the hand check below).

CU1, CU2, TRK_N and AZ are decodes of the frame phase with one phase. CU1 and CU2 are the test enable with PH1_N and PH2_N. TRK_N is a NAND of J1, J0 and CLK_N, so it is low while CLK is low in Z1 and follows the clock without the dead time of PH2_N. It rises with the fall of CLK_N at the start of Z2, before J0 falls, so it is high again before any gate switch closes and before AZ rises. AZ, the integrator's auto-zero window, is high in PH1 of Z2 outside PAIR. It is one complex gate, the NOR of J1B, J0, PH1_N and the series pair K4 and K2_N. The gate switch of the tuned element closes in every Z2 outside F2. GSx_N is a NAND of the phase, F2_N and SEL (or SEL_N) with slow pull-downs. The two NAND gates share the series pull-down of J1, J0_N and F2_N below their SEL and SEL_N devices, and each keeps its own four pull-ups. GSx is GSx_N through a weak inverter, so it rises after GSx_N falls and falls after GSx_N rises. At turn-off the dummy thus takes its charge after the switch has opened, which is the order the charge cancellation needs. At turn-on the switch and the dummy overlap briefly, which is harmless because the switch is on and VG takes the dummy's charge.

The transfer and pretune switches are decodes of SEL, F2 and the frame phase, with their own driver stages. Apart from SEL no swap control is registered. Their inputs change only at a frame-phase edge, where one bit of J1 J0 changes, or at the ring's step, which follows the rise of J1 and also changes one bit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - high when
     - load in the testbench
   * - CLK
     - input, 50 MHz, 50 % duty, 2.5 V CMOS
     -
   * - TEST
     - TP and TN, except c = 36 and 37
     - four nMOS gates, W 40 um (8 fingers), L 0.45 um, and one W 10 um, L 0.45 um
   * - ZERO
     - not TEST, with break-before-make gaps
     - one nMOS gate, W 4 um, L 0.45 um
   * - CU1
     - PH1 of TP and TN, except c = 36 and 37
     - one nMOS gate, W 20 um (4 fingers), L 0.45 um
   * - CU2
     - PH2 of TP and TN, except c = 36 and 37
     - as CU1
   * - TRK_N
     - low (track) in PH2 of every Z1
     - one pMOS gate, W 2 um, L 0.4 um
   * - AZ
     - PH1 of every Z2, except c = 35 and 39 (integrator auto-zero)
     - two nMOS gates, W 4 um, L 0.45 um
   * - TRA, TRB
     - transfer switch of A, B closed
     - two nMOS gates, W 20 um (4 fingers), L 0.45 um
   * - PTA, PTB
     - pretune switch of A, B closed
     - as TRA
   * - GSA_N, GSB_N
     - low while the gate switch of A, B is closed
     - two pMOS gates, W 2 um, L 0.4 um
   * - GSA, GSB
     - dummy gates of A, B (GSx_N through a slow inverter)
     - two pMOS gates, W 1 um, L 0.4 um
   * - VDD, VSS
     - supply, 2.5 V (2.375 to 2.625 V), and ground
     -

The freeze of the pretune loop during a swap has no port. It reaches the loop through TEST, CU1, CU2 and AZ.

Frame
-----

Every cycle starts at a rising edge of CLK. PH1 is its first half and PH2 its second.

.. list-table::
   :header-rows: 1

   * - c mod 4
     - name
     - J1 J0
     - outputs outside the swap
   * - 0
     - TP
     - 0 0
     - TEST, CU1 in PH1, CU2 in PH2
   * - 1
     - TN
     - 0 1
     - TEST, CU1 in PH1, CU2 in PH2
   * - 2
     - Z1
     - 1 1
     - ZERO, TRK_N low in PH2
   * - 3
     - Z2
     - 1 0
     - ZERO, AZ in PH1, gate switch of the tuned element closed

TEST does not fall between TP and TN, because both cycles have J1 low.

.. list-table::
   :header-rows: 1

   * - ring state
     - K4 to K0
     - cycles c
     - decode
   * - s0
     - 00000
     - 2 to 5
     -
   * - s1
     - 00001
     - 6 to 9
     -
   * - s2
     - 00011
     - 10 to 13
     -
   * - s3
     - 00111
     - 14 to 17
     -
   * - s4
     - 01111
     - 18 to 21
     -
   * - s5
     - 11111
     - 22 to 25
     -
   * - s6
     - 11110
     - 26 to 29
     -
   * - s7
     - 11100
     - 30 to 33
     -
   * - s8
     - 11000
     - 34 to 37
     - F2, PAIR
   * - s9
     - 10000
     - 38, 39, 0, 1
     - PAIR

Swap
----

With SEL = 0, A is in the TIA and B is tuned. TRA and PTB are high, TRB and PTA are low, and the gate switch of B closes in every Z2, which is c = 3, 7 and so on to 31. The last six cycles of the period are the swap steps.

.. list-table::
   :header-rows: 1

   * - step
     - c
     - frame phase
     - change at the start of the cycle
   * - 1
     - 34
     - Z1
     - the ring reaches s8, and F2 and PAIR rise
   * - 2
     - 35
     - Z2
     - PTB falls, and neither AZ nor a gate switch closes
   * - 3
     - 36
     - TP
     - TRB rises and then SEL becomes 1, with both elements in the TIA, and TEST, CU1 and CU2 stay low
   * - 4
     - 37
     - TN
     - TRA falls, and TEST, CU1 and CU2 stay low
   * - 5
     - 38
     - Z1
     - PTA rises, and the ring reaches s9
   * - 6
     - 39
     - Z2
     - the gate switch of A closes for this cycle, and AZ stays low
   * -
     - 0
     - TP
     - TEST, CU1 and CU2 resume, now tuning A

Because SEL has changed at step 3, the strobe of step 6 goes to the outgoing element, which takes the integrator's value for the element just tuned. In the next period A is strobed at c = 3 to 31. The next swap mirrors this one with A and B exchanged. The transfer switches are make before break (TRB closes a whole cycle before TRA opens), and the pretune switch of the incoming element opens a cycle before its transfer switch closes, while that of the outgoing element closes a cycle after its transfer switch opens. TRK_N keeps running through the swap.

Registers and preset
--------------------

Every register is a master-slave flip-flop of eight devices with transmission gates and no clocked feedback. The master node X_M follows D while the clock is low and holds while it is high. The slave node X_N takes the inverse of X_M through its transmission gate while the clock is high, and X is X_N through an inverter. Both storage nodes are dynamic.

.. list-table::
   :header-rows: 1

   * - register
     - clock
     - holds
     - longest hold
     - preset node
   * - J1, J0
     - CLK
     - frame phase
     - half a cycle
     - J1_N, J0_N (slave)
   * - K0 to K4
     - J1
     - ring state
     - two cycles
     - K0_M to K4_M (master)
   * - SEL
     - TP of step 3
     - 0 while A is in the TIA
     - one period
     - SEL_N (slave)

The frame ring is clocked by CLK and CLK_N alone. The slave's nMOS therefore opens on CLK one driver delay before CLK_N has closed the master. This is safe because D changes only after the slave and an output inverter. In the bench, CLK_N crossed VDD/2 34 to 58 ps after CLK, and J0 and J1B changed at least 248 ps (fast), 343 ps (tt) and 461 ps (slow) after that (2026-12-23, the decks of ``signoff sim`` with ``--out /tmp/cgcut/cut3/CORNER``, on the netlist without CLK_P and before TRK_N moved onto CLK_N, rerun by ``ngspice -b run.sp`` with the internal nodes added to ``wrdata``). An input clock with slower edges than the bench's 100 ps widens the skew and must be checked again.

SEL holds for a whole period, so its slave node SEL_N, which is also its D input, has a weak keeper inverter from SEL. A testbench sets the state with ``.ic`` while CLK is low and J1 is high, when the frame ring's slaves and the period ring's masters hold it. For an instance named XCLK in Z1 of count frame 6 with SEL = 0, that is ``.ic v(xclk.j1_n)=0 v(xclk.j0_n)=0``, ``v(xclk.k0_m)=0``, ``v(xclk.k1_m)`` to ``v(xclk.k4_m)`` at VDD and ``v(xclk.sel_n)`` at VDD. The other nodes follow from these in the operating point.

Sizes
-----

The netlist ``build/cells/clockgen.spice`` is rendered from ``niltra/templates/clockgen.spice.j2`` with the ``clockgen`` section of ``design/sr_tia.yaml`` by ``.venv/bin/python -m niltra render design/sr_tia.yaml build/cells``. ``design/sr_tia_1k.yaml`` has the same section. The sizing reader accepts only a divide of 40, because the ring's feedback gate is drawn for five stages, even counts of delay stages, and only sg13_hv_nmos for the ``_n`` devices and sg13_hv_pmos for the ``_p`` devices.

.. list-table::
   :header-rows: 1

   * - sizing key
     - value
     - use
   * - divide
     - 40
     - cycles in a period, 8 per ring stage
   * - phase_stages
     - 0
     - delay inverters in the phase loop
   * - break_stages
     - 2
     - delay inverters on the TEST path
   * - logic_n, logic_p
     - W 0.6 um L 0.45 um, W 2.4 um L 0.4 um
     - registers, gates and transmission gates (56 and 67)
   * - delay_n, delay_p
     - W 0.6 um L 1.3 um, W 1.2 um L 1.3 um
     - slow pull-downs of the phase NANDs and the shared gate-switch stack, TEST delay inverters, ZERO pull-ups (11 and 5)
   * - driver_n, driver_p
     - W 4 um L 0.45 um, W 8 um L 0.4 um, 2 fingers each
     - CLK_N, the TEST NAND, ZERO's pull-down, CU1, CU2, TRA, TRB, PTA and PTB (17 and 15)
   * - weak_n, weak_p
     - W 0.6 um L 4 um, W 0.6 um L 4 um
     - SEL keeper, KLB and the GSA and GSB inverters (4 and 4)
   * - test_n, test_p
     - W 9 um L 0.45 um, W 7.8 um L 0.4 um, 2 fingers each
     - TEST driver (1 and 1)

The cell contains 181 devices. The eight registers take 64 of them, the inverters CLK_N, J1B, KLB and SEL_N 8, the phase NANDs 8, the ring decode F2_N 4, the ring's feedback gate K1_D 6 and the output logic and drivers the remaining 91. The plan's budget for clockgen is 150 devices, and this cell misses it by 31. Besides the 64 devices of the registers, each of the fourteen outputs needs a driver stage and most of them a decode of their own, and the TEST path carries a delay pair and its own sized driver to hold the window to two cycles. The miss is listed in ``signoff/pending``.

Two further cuts were simulated and taken back, because both move the TEST window. Driving CU1 and CU2 from TEST_X, without the separate NAND TEST_EN_N, would save 4 devices. The gate load of the two CU drivers slows the rise of TEST_X more than its fall, so the window grows by 0.013 to 0.030 ns and reaches the 40.08 ns bound at fast. Making ZERO a NOR of TEST_D1 and TEST would save 2 devices. Its gates load TEST_D1, whose slow pull-up then delays the rise of TEST, and the window shrinks by 0.15 to 0.21 ns. The runs were made on 2026-12-23 with ``signoff sim signoff/sr_tia.toml clockgen --corner CORNER --schematic --out /tmp/cgcut/TAG/CORNER -j 1``, each on the template with the other cuts named in the table.

.. list-table::
   :header-rows: 1

   * - cut (TAG)
     - kept cuts in the run
     - gap_min_ns (tt, slow, fast)
     - test_len_ns (tt, slow, fast)
     - steps_ok
   * - CU1 and CU2 from TEST_X (cut1)
     - none (184 devices less 4)
     - 0.555, 0.769, 0.390
     - 40.023, 39.969, 40.080 (40.0801 at fast, over)
     - 1
   * - CU1 and CU2 from TEST_X (cut1b)
     - shared gate-switch stack, frame ring on CLK, PAIR in AZ, TRK_N on CLK_N (175 devices less 4)
     - 0.559, 0.774, 0.393
     - 40.024, 39.972, 40.080 (40.0800 at fast, no margin)
     - 1
   * - ZERO as NOR of TEST_D1 and TEST (cut4)
     - shared gate-switch stack, frame ring on CLK
     - 0.564, 0.776, 0.398
     - 39.823, 39.728, 39.915
     - 1

Testbench
---------

``benches/clockgen.sp`` drives CLK from a pulse source with 100 ps edges and loads every output as in the port table, with the nMOS loads at 0.85 V on source and drain (the level of IN and the pretune loop) and the pMOS loads at 1.1 V. It presets Z1 of count frame 6 (ring s6, SEL = 0) with CLK low and runs 17 cycles. Cycle 0 is the Z2 of count frame 6 (c = 27), cycles 1 to 4 are a whole frame (c = 28 to 31), cycles 7 to 12 are steps 1 to 6 and cycles 13 to 16 are the first frame of the next period (c = 0 to 3). The transient uses a 200 ps step with no largest step set, and KLU. The deck prints idd_ua and writes the waveforms to ``clockgen.txt``, which ``benches/clockgen.py`` reads after each run. The script takes the ring length from the columns k0 to kN that the file holds and the divide as 8 times that length. A missing, garbled or ragged file, or a missing column, stops it with an error, and signoff then has no value for the rows.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - gap_min_ns
     - the least of two kinds of margin, at VDD/2 crossings. The first is the gap between two controls that must never be active together: TEST and ZERO, CU1 and CU2, TRA and PTA, TRB and PTB, TRK_N low and GSx_N low, TRK_N low and GSx high, TEST high and GSx_N low. The second is the time from each rise of GSx_N to the fall of GSx that ends the same window. An overlap, or a dummy that turns on before its switch has opened, counts as negative.
   * - test_len_ns
     - length at the VDD/2 crossings of the TEST window that is farthest from two clock periods, over every whole window of the run
   * - test_err_ns
     - test_len_ns less two clock periods
   * - steps_ok
     - 1 when every output is at a rail and at its level from the frame and swap tables at 45 % (PH1) and 95 % (PH2) of each cycle, no output crosses VDD/2 more often than its windows change, the count read from J1, J0 and K0 to K4 at 45 % advances by one each cycle with SEL toggling at step 3, the run contains a whole frame before step 1, every step and c = 0, and TRB closes before TRA opens, else 0
   * - idd_ua
     - mean VDD current over the 17 cycles

Two overlaps are left out of gap_min_ns on purpose. At turn-on GSx may rise after GSx_N has fallen, because the switch is then on and VG absorbs the dummy's charge. TEST high and GSx high may also overlap at the start of TP, provided GSx_N has already risen. Once the gate switch is open the held node is isolated, and the charge that the dummy takes from it when it turns on is the same whether or not the test voltage has started (to first order, since V_t is 50 mV). Only the order of GSx_N's rise before TEST's rise therefore matters for the element, and that pair is counted. The script prints the TEST/GSx high gap as a comment line, not counted.

The rows clockgen_gap (at least 0.3 ns), clockgen_steps (at least 1) and clockgen_test_length (39.92 to 40.08 ns) of ``signoff/sr_tia.toml`` hold these figures for cell clockgen. They are judged on the schematic until clockgen is laid out and stand in ``signoff/pending`` until then. ``tests/test_clockgen.py`` checks the template and the sizing reader, and runs ``benches/clockgen.py`` on waveforms rebuilt from the crossing times of a tt run (``tests/cases/clockgen_swap.yaml``, written by the test file's ``write_case``) with single edges moved.

Results
-------

The runs below were made on 2026-12-23 with ``signoff sim signoff/sr_tia.toml clockgen --corner CORNER --schematic --out /tmp/cgcut/cut6/CORNER -j 1``, three corners at a time, on the schematic rendered from the template and sizing point above, with the bench's largest step of 20 ps. The run time is ngspice's elapsed time for one run on one thread, with other simulations sharing the machine.

.. list-table::
   :header-rows: 1

   * - corner
     - gap_min_ns
     - GSx turn-off order (ns)
     - CU1/CU2 gap (ns)
     - TEST windows (ns)
     - test_len_ns
     - steps_ok
     - idd_ua
     - run time (s)
   * - tt
     - 0.582 (TEST/ZERO)
     - 0.657
     - 1.343
     - 40.002 (all three)
     - 40.002
     - 1
     - 41.6
     - 49
   * - slow
     - 0.807 (TEST/ZERO)
     - 0.885
     - 1.879
     - 39.942 (all three)
     - 39.942
     - 1
     - 37.0
     - 46
   * - fast
     - 0.409 (TEST/ZERO)
     - 0.448
     - 0.876
     - 40.066 (all three)
     - 40.066
     - 1
     - 47.1
     - 44
   * - limit
     - at least 0.3
     -
     -
     -
     - 39.92 to 40.08
     - at least 1
     -
     -

The signoff run of 2026-12-24 on the cell of 181 devices (``signoff run signoff/sr_tia.toml``, eight cores) gave the same gap_min_ns and TEST windows at each corner to the digits printed above, and idd_ua of 41.7, 37.0 and 47.2. The TEST/GSx high gap, which is not counted, was at least 0.47 ns at tt, 0.68 ns at slow and 0.29 ns at fast, so every dummy had turned on before TEST rose. The TEST window stays within 0.066 ns of two cycles, so the row has 0.014 ns left at fast and 0.022 ns at slow. TRK_N rose at least 1.85 ns (tt), 2.59 ns (slow) and 1.23 ns (fast) before AZ in every Z2. The same bench on the earlier cell of 184 devices, run on 2026-12-23 with ``--out /tmp/cgcut/base/CORNER``, gave a gap of 0.576, 0.799 and 0.404 ns and TEST windows of 40.001, 39.939 and 40.067 ns at tt, slow and fast.

The windows of the first frame after the preset were as follows, in ns after the rising CLK edge that starts the cycle named in the heading. An end past 20 ns lies in the next cycle. CU1 closes slightly before TEST rises, which is harmless because C_u is charged from its own rail. TRK_N falls with CLK at 10 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - ZERO falls (TP)
     - TEST rises (TP)
     - TEST falls (Z1)
     - ZERO rises (Z1)
     - CU1 high (TP)
     - CU2 high (TP)
     - TRK_N low (Z1)
     - AZ high (Z2)
     - GSB_N low (Z2)
     - GSB high (Z2)
   * - tt
     - 1.18
     - 2.17
     - 2.17
     - 2.82
     - 2.00 to 10.32
     - 11.66 to 20.33
     - 10.19 to 20.10
     - 1.99 to 10.48
     - 2.05 to 21.02
     - 4.45 to 21.68
   * - slow
     - 1.59
     - 2.96
     - 2.91
     - 3.80
     - 2.70 to 10.42
     - 12.30 to 20.44
     - 10.27 to 20.13
     - 2.78 to 10.63
     - 3.00 to 21.37
     - 6.33 to 22.26
   * - fast
     - 0.86
     - 1.51
     - 1.57
     - 2.03
     - 1.44 to 10.24
     - 11.12 to 20.25
     - 10.14 to 20.08
     - 1.33 to 10.37
     - 1.27 to 20.75
     - 2.91 to 21.20

The swap edges came at the following times after the start of their cycle, in ns.

.. list-table::
   :header-rows: 1

   * - corner
     - PTB falls (step 2)
     - TRB rises (step 3)
     - SEL rises (step 3)
     - TRA falls (step 4)
     - PTA rises (step 5)
   * - tt
     - 1.14
     - 1.60
     - 2.30
     - 1.07
     - 1.57
   * - slow
     - 1.53
     - 2.14
     - 3.11
     - 1.43
     - 2.12
   * - fast
     - 0.83
     - 1.18
     - 1.68
     - 0.79
     - 1.14

Period ring bench
-----------------

``benches/ring.sp`` holds clockgen with the loads of ``benches/clockgen.sp`` and presets Z1 with CLK low as that bench does, except that the masters K0_M to K4_M take the bits of the parameter ``ring``, K4 to K0 read as a binary number, which each row sets through its ``at``. It runs 124 cycles (31 frames) with a 200 ps step, no largest step and KLU, and writes CLK, J1, K0 to K4 and SEL to ``ring.txt``. ``benches/ring.py`` reads the ring at every fall of J1, the start of TP, where the ring has held its state for a cycle. Frames that start after ten frames (800 ns), the most the ring takes into its cycle, are judged. A bit between 10 % and 90 % of VDD counts as off the rails.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - stray_frames
     - judged frames whose state is not one of s0 to s9, or has a bit off the rails
   * - swap_min_cycles, swap_max_cycles
     - least and greatest time between two VDD/2 crossings of SEL after the bound, in clock periods

The rows clockgen_ring_stray (at most 0), clockgen_ring_swap_min (at least 39.5 cycles) and clockgen_ring_swap_max (at most 40.5 cycles) hold these figures at 01010 (``ring = 10``) and 01001 (``ring = 9``), two states that lay on other cycles of a plain five-stage Johnson counter. The script fails on a missing, garbled or ragged file, on columns other than K0 to K4, with fewer than ten judged frames, or with fewer than two swaps after the bound, and signoff then has no value for the rows. ``tests/test_ring.py`` runs it on waveforms rebuilt from the crossing times of a tt run from 01010 (``tests/cases/ring_mend_tt_10.yaml``) and on built ones with single frames and swaps moved.

The runs of 2026-12-24 were made with ``signoff sim signoff/sr_tia.toml ring --corner tt,slow,fast --schematic --samples 0 -j 6 --out /tmp/r25/mend_nomax``, six simulations on six cores beside a CI run on the other two. The run time is ngspice's elapsed time. The same runs with a largest step of 100 ps (``--out /tmp/ring/mend/rSTATE_CORNER``, 2026-12-24) gave the same figures and took 116 to 129 s.

.. list-table::
   :header-rows: 1

   * - corner
     - start
     - frames to the cycle
     - stray_frames
     - swap_min_cycles, swap_max_cycles
     - run time (s)
   * - tt
     - 01010
     - 3 (to s5)
     - 0
     - 40.007, 40.007
     - 70
   * - slow
     - 01010
     - 3 (to s5)
     - 0
     - 40.009, 40.009
     - 71
   * - fast
     - 01010
     - 3 (to s5)
     - 0
     - 40.006, 40.006
     - 78
   * - tt
     - 01001
     - 3 (to s4)
     - 0
     - 40.007, 40.007
     - 69
   * - slow
     - 01001
     - 3 (to s4)
     - 0
     - 40.009, 40.009
     - 69
   * - fast
     - 01001
     - 3 (to s4)
     - 0
     - 40.006, 40.006
     - 70
   * - limit
     -
     -
     - at most 0
     - at least 39.5, at most 40.5
     -

At fast the ring passed s4, s5 and s6 in turn in both runs, so the period was ten frames there too. ``study/ring_margin/run.sh`` times the fall of KLB against the close of K0's master. It reruns the deck from 01010 of each corner for 50 cycles with a largest step of 10 ps and reads the two rises of K4. In its run of 2026-12-24 (``bash study/ring_margin/run.sh /tmp/ring/study_margin``), J1B crossed VDD/2 268 to 299 ps (fast), 370 to 412 ps (tt) and 508 to 565 ps (slow) after J1, and KLB 655 to 672, 973 to 988 and 1310 to 1322 ps after J1, so KLB fell at least 356 ps after J1B. K0_M never fell below its level at the rise of J1. It rose instead, to 3.35 V (tt), 3.11 V (slow) and 3.59 V (fast), above VDD, while J1 rose. That overshoot of a dynamic master node is listed in ``signoff/pending``.

Time step
---------

The tables of this section are from the sizing before the GSx inverters were slowed to L 4 um and test_p was cut to W 7.8 um (weak_n and weak_p at L 3 um, test_p at W 9 um), with the bench's earlier default step. The three TEST windows of one run should be equal, since the circuit repeats every frame, yet at tt they spread over 0.019 ns. That spread is the numerical error of the bench's 200 ps step. The deck that signoff wrote for each run (``run.sp`` in its run folder) was run again with ngspice 45 directly in a copy of the run folder with the kit's ``.spiceinit``, with its ``tran`` line given a largest step (``tran 200p $&stop 0 20p`` for 20 ps) and nothing else changed. Runs marked as two at a time shared the machine with one other such run.

.. list-table::
   :header-rows: 1

   * - corner, largest step
     - gap_min_ns
     - TEST windows (ns)
     - test_len_ns
     - steps_ok
     - analysis time (s)
   * - tt, bench (none)
     - 0.452
     - 39.988, 40.004, 39.985
     - 39.985
     - 1
     - 8.4
   * - tt, 20 ps
     - 0.436
     - 40.015 (all three)
     - 40.015
     - 1
     - 54 (two at a time)
   * - slow, bench (none)
     - 0.613
     - 39.941, 39.938, 39.945
     - 39.938
     - 1
     - 9.6
   * - slow, 20 ps
     - 0.599
     - 39.958 (all three)
     - 39.958
     - 1
     - 46 (two at a time)
   * - slow, 10 ps
     - 0.599
     - 39.958 (all three)
     - 39.958
     - 1
     - 98 (two at a time)
   * - fast, bench (none)
     - 0.300
     - 40.063, 40.050, 40.065
     - 40.065
     - 1
     - 8.9
   * - fast, 50 ps
     - 0.297
     - 40.074, 40.075, 40.076
     - 40.076
     - 1
     - 19 (two at a time)
   * - fast, 20 ps
     - 0.292
     - 40.077, 40.077, 40.078
     - 40.078
     - 1
     - 48 (two at a time)
   * - fast, 10 ps
     - 0.291
     - 40.077, 40.077, 40.078
     - 40.078
     - 1
     - 80 (two at a time)

At 20 ps and below the figures agree within 1 ps. The bench's own step reads TEST 0.01 to 0.03 ns short and the gate-switch turn-off order up to 0.016 ns long. With a step that has converged, that sizing missed clockgen_gap at fast (GSA fell 0.291 ns after GSA_N rose, against 0.3 ns) and met clockgen_test_length by 0.002 ns. The bench therefore runs with a largest step of 20 ps, and the GSx inverters and the TEST driver were resized to the values of the sizes table. ``tests/cases/clockgen_fast_weak3.yaml`` keeps the crossings of the 20 ps run of the earlier sizing, which the checker must report under the gap limit, and ``tests/cases/clockgen_fast_20ps.yaml`` those of the present sizing at fast.

Hand check of the TEST length
-----------------------------

Both edges of a TEST window start at a rising CLK edge and pass the same stages: the slave transmission gate of J1 onto J1_N, whose nMOS is opened by CLK and whose pMOS by the driver inverter CLK_N, the NAND TEST_X of J1_N and F2_N, the two delay inverters TEST_D1 and TEST_D, and the TEST driver. F2_N is steady at both edges. At the start of TP, J1_N rises and TEST rises, and at the start of Z1, two cycles later, J1_N falls and TEST falls. The window is therefore two periods plus the delay of the falling path less that of the rising path. Only the rise and fall times of each stage enter, and one stage more on either path would add a whole gate delay of about 0.1 to 0.3 ns, beyond the 0.08 ns bound. ``test_test_edges_pass_the_same_stages`` checks this path in the rendered netlist.

The tt run above (``tests/cases/clockgen_swap.yaml``) gives the crossings of CLK, J1 (v(xclk.j1), J1_N through J1's own inverter) and TEST for the three windows, in ns.

.. list-table::
   :header-rows: 1

   * - window
     - edge
     - CLK
     - J1
     - TEST
     - CLK to J1
     - J1 to TEST
     - CLK to TEST
   * - 1
     - rise (TP)
     - 30.050
     - 30.800
     - 32.217
     - 0.750
     - 1.417
     - 2.167
   * - 1
     - fall (Z1)
     - 70.050
     - 70.774
     - 72.219
     - 0.724
     - 1.445
     - 2.169
   * - 2
     - rise (TP)
     - 110.050
     - 110.785
     - 112.217
     - 0.735
     - 1.432
     - 2.167
   * - 2
     - fall (Z1)
     - 150.050
     - 150.759
     - 152.219
     - 0.709
     - 1.460
     - 2.169
   * - 3
     - rise (TP)
     - 270.050
     - 270.756
     - 272.217
     - 0.706
     - 1.461
     - 2.167
   * - 3
     - fall (Z1)
     - 310.050
     - 310.727
     - 312.219
     - 0.677
     - 1.492
     - 2.169

The three windows all come out as 40 + 2.169 - 2.167 = 40.002 ns, which is the length measured directly. CLK to J1 covers the transmission gate and J1's inverter, with CLK_N ahead of the pMOS, in 0.68 to 0.75 ns. The two edges differ by at most 0.029 ns in that segment and 0.031 ns in J1 to TEST, so both paths have the same number of stages. ``test_test_length_by_hand`` repeats this comparison on the case file.
