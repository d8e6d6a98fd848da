clockgen
========

clockgen derives every switch control of sr_tia from the 50 MHz input clock CLK. It splits each cycle into two non-overlapping phases, counts cycles in a frame of four and in a period of ``clockgen.divide`` cycles (64 in ``design/sr_tia.yaml``), and decodes the six steps in which the two sr_cell elements A and B exchange places at the end of every period. The cell is drawn in static CMOS with sg13_hv_nmos and sg13_hv_pmos devices only, and every output is driven full swing from VDD to VSS.

Circuit
-------

Two cross-coupled NOR gates make the phases from CLK. PH1 is high while CLK is high and PH2 while CLK is low, and each waits for the other to have been low for ``phase_stages`` delay inverters, which sets the dead time between them.

All flip-flops are positive-edge master-slave flip-flops with transmission gates and clocked feedback inverters. They share one register clock CK, which is the inverse of PH2, so every register changes just after PH2 falls. With ``phase_stages`` at 2 the dead time ends at about the same moment, and J1 can change up to 0.1 ns after PH1 has risen. Only CU1 is gated with PH1. A late J1 at the start of TP only delays its window, and at the start of Z1 it leaves a pulse shorter than 0.1 ns inside the CU1 gate that does not reach the output (CU1 stays below 1 mV). Outputs gated with PH2 see settled registers.

The frame phase is held in two flip-flops J1 and J0 in Johnson code, so exactly one of them changes in every cycle and any decode of the phase is free of hazards. A synchronous binary counter U advances at the end of each Z2 cycle and counts the frames of the period. SEL toggles after the last cycle of the period. The count c of a cycle is 4 U plus the frame phase.

The swap controls must never glitch, so they are registered. A decoder computes FREEZE and the transfer, pretune and gate-switch enables of A and B for the next count, and seven flip-flops take them at the same edge as the counter. Because the enables of the next cycle depend on SEL, they are selected by the next value of SEL before the registers, not after them.

TEST and ZERO are decoded from J1 and the FREEZE register. Their enable is high in the TP and TN cycles outside FREEZE, as one window over both cycles. TEST is this enable delayed on both edges by ``break_stages`` inverters, so it stays high for the length of the two test cycles, against which the pretune loop balances the C_u charge. ZERO is low while either the enable or a copy delayed by twice ``break_stages`` inverters is high. It therefore falls before TEST rises and rises after TEST falls (break before make), and in the gaps neither switch drives the element. CU1, CU2 and TRK_N are the AND of the frame phase with PH1 or PH2.

The gate-switch window of each element is the output of its enable register and spans a whole Z2 cycle, from just after the edge that starts it to just after the edge that ends it. GSx is the OR of this window and a copy delayed by ``gate_stages`` inverters, and GSx_N is the inverse of their AND. GSx therefore rises before GSx_N falls and falls after GSx_N rises, so the half-size dummy in sr_cell never conducts while its gate switch does. TEST rises one break-before-make delay into TP, which is later than GSx falls, so the gate switch is open whenever the element is driven.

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
     - TP or TN cycle, not FREEZE
     - four nMOS gates, W 40 um (8 fingers), L 0.45 um, and one W 10 um, L 0.45 um
   * - ZERO
     - not TEST (Z1, Z2 and FREEZE)
     - one nMOS gate, W 4 um, L 0.45 um
   * - CU1
     - TP or TN cycle, PH1, not FREEZE
     - one nMOS gate, W 20 um (4 fingers), L 0.45 um
   * - CU2
     - TP or TN cycle, PH2, not FREEZE
     - as CU1
   * - TRK_N
     - low (track) in PH2 of Z1
     - one pMOS gate, W 2 um, L 0.4 um
   * - TRA, TRB
     - transfer switches of A, B closed
     - two nMOS gates, W 20 um (4 fingers), L 0.45 um
   * - PTA, PTB
     - pretune switches of A, B closed
     - as TRA
   * - GSA, GSB
     - gate switch of A, B closed (dummy gates)
     - two pMOS gates, W 1 um, L 0.4 um
   * - GSA_N, GSB_N
     - low while the gate switch of A, B is closed
     - two pMOS gates, W 2 um, L 0.4 um
   * - FREEZE
     - swap steps 2 to 6
     - four nMOS gates, W 10 um, L 0.45 um
   * - VDD, VSS
     - supply, 2.5 V (2.375 to 2.625 V), and ground
     -

Frame
-----

Every cycle starts at a rising edge of CLK. PH1 is its first half and PH2 its second. The frame phase is c mod 4.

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
     - ZERO, gate switch of the tuned element closed

Outputs change only at the edges of their windows. The cycle-level outputs change at a rising CLK edge and the phase-gated ones at either edge, each later by the delays given in the results. TEST does not fall between TP and TN, because both cycles have J1 low.

Swap
----

With SEL = 0, A is in the TIA and B is tuned. TRA and PTB are high, TRB, PTA and GSA are low, and GSB is high in every Z2 cycle. The last six cycles of the period (P = ``clockgen.divide``) are the swap steps.

.. list-table::
   :header-rows: 1

   * - step
     - c
     - frame phase
     - change at the start of the cycle
   * - 1
     - P - 6
     - Z1
     - GSB is held low from here on
   * - 2
     - P - 5
     - Z2
     - FREEZE rises, PTB falls
   * - 3
     - P - 4
     - TP
     - TRB rises, both elements are in the TIA
   * - 4
     - P - 3
     - TN
     - TRA falls
   * - 5
     - P - 2
     - Z1
     - PTA rises
   * - 6
     - P - 1
     - Z2
     - GSA closes for this cycle
   * -
     - 0
     - TP
     - FREEZE falls, SEL = 1

The next swap mirrors this one with A and B exchanged. FREEZE holds TEST, CU1 and CU2 low and ZERO high, so no C_u transfer reaches the integrator while an element is moved. TRK_N keeps running. The transfer switches are make before break (TRB closes a whole cycle before TRA opens), and each pretune switch opens a cycle before its transfer switch closes.

Flip-flops and preset
---------------------

Each flip-flop X has four storage nodes: X_M and X_MN in the master latch, which follows D while CK is low, and X (the stored value) and X_N (its complement) in the slave latch.

.. list-table::
   :header-rows: 1

   * - flip-flop
     - holds in cycle c
   * - J1, J0
     - frame phase, as in the frame table
   * - U0 to U(k-1)
     - c div 4, with k = log2(P) - 2 bits (U0 to U3 at P = 64)
   * - SEL
     - 0 while A is in the TIA
   * - FREEZE_R
     - FREEZE
   * - TRA_R, TRB_R, PTA_R, PTB_R
     - TRA, TRB, PTA, PTB
   * - GSA_R, GSB_R
     - 1 in a Z2 cycle in which the gate switch of A, B is closed

A testbench can start the counter anywhere in the period with ``.ic`` on the slave nodes, for example ``.ic v(xclk.u2)={vdd} v(xclk.u2_n)=0`` for an instance named XCLK. CLK must start low, so that CK is low and only the slave latches hold state. The bench also sets CLK_N, CLK_P, PH1, PH2, CK and CKB to their levels for CLK low, which lets the operating point converge without source stepping. Every flip-flop of the table must be set, since an unset latch can settle at its metastable point.

Sizes
-----

The netlist ``build/cells/clockgen.spice`` is rendered from ``niltra/templates/clockgen.spice.j2`` with the ``clockgen`` section of ``design/sr_tia.yaml``. ``design/sr_tia_1k.yaml`` has the same section except for ``phase_stages``, which is 6 there. The sizing reader accepts a divide that is a power of two of at least 16, even stage counts, and only sg13_hv_nmos for the ``_n`` devices and sg13_hv_pmos for the ``_p`` devices. At a divide of 64 the cell contains 580 devices. The 14 flip-flops take 224 of them, the other gates 302, the delay chains 32 and the output drivers 22.

.. list-table::
   :header-rows: 1

   * - sizing key
     - value
     - use
   * - divide
     - 64
     - cycles in a period, P
   * - phase_stages
     - 2
     - delay inverters of the dead time between PH1 and PH2
   * - break_stages
     - 4
     - delay inverters of break before make on TEST and ZERO
   * - gate_stages
     - 2
     - delay inverters between GSx and GSx_N
   * - logic_n, logic_p
     - W 0.6 um L 0.45 um, W 1.2 um L 0.4 um
     - gates, flip-flops and transmission gates (263 of each)
   * - delay_n, delay_p
     - W 0.6 um L 1.3 um, W 1.2 um L 1.3 um
     - delay inverters (16 of each)
   * - driver_n, driver_p
     - W 4 um L 0.45 um, W 8 um L 0.4 um, 2 fingers each
     - output inverters of TEST, ZERO, CU1, CU2, TRA to PTB and FREEZE, and the CK and CKB buffers (11 of each)

GSA, GSA_N, GSB, GSB_N and TRK_N drive small gates and come from logic inverters.

Testbench
---------

``benches/clockgen.sp`` drives CLK from a pulse source with 100 ps edges and loads every output as in the port table, with the nMOS loads at 0.85 V on source and drain (the level of IN and the pretune loop) and the pMOS loads at 1.1 V. It presets count 51 of 64 with SEL = 0 (Z2) and runs 13 cycles from count 52. That is one whole frame before the swap, two more cycles, the six steps and the first cycle of the next period. The deck prints idd_ua and writes the waveforms, which ``benches/clockgen.py`` reads after each run.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - gap_min_ns
     - least gap at the VDD/2 crossings between two controls that must never be active together: TEST and ZERO, CU1 and CU2, TRK_N low and GSx high or GSx_N low, TEST and GSx high or GSx_N low, GSx low and GSx_N low, TRA and PTA, TRB and PTB. An overlap counts as a negative gap.
   * - steps_ok
     - 1 when every output is at a rail and at its level from the frame and swap tables at 45 % and 95 % of each cycle, no output crosses VDD/2 more often than its windows change, the count advances by one each cycle with SEL toggling after P - 1, the run contains a whole frame before step 1 and every step, and TRA opens after TRB closes; else 0
   * - idd_ua
     - mean VDD current over the 13 cycles

The rows clockgen_gap (at least 0.3 ns) and clockgen_steps (at least 1) of ``signoff/sr_tia.toml`` hold these figures for cell clockgen. They are judged on the schematic until clockgen is laid out and stand in ``signoff/pending`` until then. ``tests/test_clockgen.py`` checks the template and the sizing reader, and runs ``benches/clockgen.py`` on waveforms rebuilt from the crossing times of a tt run (``tests/cases/clockgen_swap.yaml``) with single edges moved.

Results
-------

``signoff sim signoff/sr_tia.toml clockgen --corner CORNER --schematic`` gave the following on the schematic. The run time is ngspice's elapsed time for one run on one thread. It varies with the load of the machine, and these runs shared it with other simulations. About 80 % of it is spent evaluating the device models (50 of 61 s at tt), so it follows the device count.

.. list-table::
   :header-rows: 1

   * - corner
     - gap_min_ns
     - TEST/ZERO gap (ns)
     - CU1/CU2 gap (ns)
     - steps_ok
     - idd_ua
     - run time (s)
   * - tt
     - 0.837 (GSB/GSB_N)
     - 1.474
     - 1.272
     - 1
     - 79.1
     - 61.1
   * - slow
     - 1.134 (GSB/GSB_N)
     - 2.086
     - 1.752
     - 1
     - 70.7
     - 43.4
   * - fast
     - 0.572 (GSA/GSA_N)
     - 0.973
     - 0.878
     - 1
     - 89.6
     - 61.0
   * - limit
     - at least 0.3
     -
     -
     - at least 1
     -
     -

The windows of the first frame after the preset were as follows, in ns after the rising CLK edge that starts the cycle named in the heading. An end past 20 ns lies in the next cycle. CU1 closes before TEST rises, which is harmless because C_u is charged from its own rail.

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
     - GSB_N low (Z2)
   * - tt
     - 2.22
     - 4.44
     - 4.42
     - 5.91
     - 2.04 to 10.66
     - 12.07 to 20.77
     - 11.73 to 20.61
     - 2.52 to 21.58
   * - slow
     - 2.98
     - 6.02
     - 5.96
     - 8.04
     - 2.77 to 10.89
     - 12.81 to 21.02
     - 12.40 to 20.84
     - 3.43 to 22.14
   * - fast
     - 1.64
     - 3.19
     - 3.21
     - 4.25
     - 1.47 to 10.49
     - 11.49 to 20.58
     - 11.22 to 20.46
     - 1.80 to 21.16

TEST is high for 39.98 ns at tt, 39.93 ns at slow and 40.02 ns at fast, against the 40 ns of the two test cycles. The slow corner (ss, 2.375 V, 85 C) has the longest delays and therefore the widest gaps. GSB_N is low for 18.7 ns there, which is the time the gate switch has to charge the hold capacitors.

Delay chains
------------

The same bench was run at fast and slow with other stage counts. The least gap stays with the gate-switch pair, which ``gate_stages`` sets and which is already at its least value of 2, until ``break_stages`` is cut. The last column is the least time by which J1 settles before PH1 rises at fast, where a negative value means after.

.. list-table::
   :header-rows: 1

   * - phase_stages, break_stages
     - devices
     - TEST/ZERO gap, fast and slow (ns)
     - CU1/CU2 gap, fast and slow (ns)
     - gap_min_ns at fast
     - J1 before PH1 at fast (ns)
   * - 6, 4
     - 596
     - 0.996, 2.070
     - 2.234, 4.347
     - 0.581 (GSA/GSA_N)
     - 1.24
   * - 4, 4
     - 588
     - 1.027, 2.071
     - 1.548, 3.045
     - 0.578 (GSA/GSA_N)
     - 0.57
   * - 2, 4
     - 580
     - 0.973, 2.086
     - 0.878, 1.752
     - 0.572 (GSA/GSA_N)
     - -0.09
   * - 6, 2
     - 588
     - 0.354, 0.804
     - 2.234, 4.347
     - 0.354 (TEST/ZERO)
     -
   * - 2, 2
     - 572
     - 0.348, 0.799
     - 0.878, 1.752
     - 0.348 (TEST/ZERO)
     -

Every run gave steps_ok = 1. With ``break_stages`` at 2 the TEST/ZERO gap at fast is within 0.06 ns of the limit. The delay chains hold only 32 to 48 of the devices, so cutting them shortens a run by a few percent at most.
