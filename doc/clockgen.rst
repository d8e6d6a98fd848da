clockgen
========

clockgen derives every switch control of sr_tia from the 50 MHz input clock CLK. It splits each cycle into two non-overlapping phases, counts cycles in a frame of four and in a period of ``clockgen.divide`` cycles (64 in ``design/sr_tia.yaml``), and decodes the six steps in which the two sr_cell elements A and B exchange places at the end of every period. The cell is drawn in static CMOS with sg13_hv_nmos and sg13_hv_pmos devices only, and every output is driven full swing from VDD to VSS.

Circuit
-------

Two cross-coupled NOR gates make the phases from CLK. PH1 is high while CLK is high and PH2 while CLK is low, and each waits for the other to have been low for ``phase_stages`` delay inverters, which sets the dead time between them.

All flip-flops are positive-edge master-slave flip-flops with transmission gates and clocked feedback inverters. They share one register clock CK, which is the inverse of PH2. Every register therefore changes just after PH2 falls, inside the dead time before PH1 rises, and no output that is gated with PH1 or PH2 can glitch when the count advances.

The frame phase is held in two flip-flops J1 and J0 in Johnson code, so exactly one of them changes in every cycle and any decode of the phase is free of hazards. A synchronous binary counter U advances at the end of each Z2 cycle and counts the frames of the period. SEL toggles after the last cycle of the period. The count c of a cycle is 4 U plus the frame phase.

The swap controls must never glitch, so they are registered. A decoder computes FREEZE and the transfer, pretune and gate-switch enables of A and B for the next count, and seven flip-flops take them at the same edge as the counter. Because the enables of the next cycle depend on SEL, they are selected by the next value of SEL before the registers, not after them.

DRVP, DRVN, ZERO, CHOP and CHOP_N are decoded from J1, J0 and the FREEZE register. Each is delayed on its rising edge only, by the AND of the signal with a copy delayed by ``break_stages`` inverters, so that of two outputs that change at the same cycle edge the falling one is always low first (break before make). CU1, CU2 and TRK_N are the AND of the frame phase with PH1 or PH2. The gate-switch window of each element is its registered enable ANDed with PH1. GSx is the OR of this window and a copy delayed by ``gate_stages`` inverters, and GSx_N is the inverse of their AND. GSx therefore rises before GSx_N falls and falls after GSx_N rises, so the half-size dummy in sr_cell never conducts while its gate switch does.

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
   * - DRVP
     - TP cycle and not FREEZE
     - four nMOS gates, W 10 um, L 0.45 um
   * - DRVN
     - TN cycle and not FREEZE
     - as DRVP
   * - ZERO
     - neither DRVP nor DRVN
     - as DRVP
   * - CU1
     - TP or TN cycle, PH1, not FREEZE
     - as DRVP
   * - CU2
     - TP or TN cycle, PH2, not FREEZE
     - as DRVP
   * - CHOP, CHOP_N
     - TN cycle, and its complement
     - as DRVP
   * - TRK_N
     - low (track) in PH2 of Z1
     - one pMOS gate, W 4 um, L 0.4 um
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
     - as DRVP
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
     - DRVP, CU1 in PH1, CU2 in PH2
   * - 1
     - TN
     - 0 1
     - DRVN, CHOP, CU1 in PH1, CU2 in PH2
   * - 2
     - Z1
     - 1 1
     - ZERO, TRK_N low in PH2
   * - 3
     - Z2
     - 1 0
     - ZERO, gate switch of the tuned element closed in PH1

Outputs change only at the edges of their windows. The cycle-level outputs change at a rising CLK edge and the phase-gated ones at either edge, each later by the delays given in the results.

Swap
----

With SEL = 0, A is in the TIA and B is tuned. TRA and PTB are high, TRB, PTA and GSA are low, and GSB follows Z2 and PH1. The last six cycles of the period (P = ``clockgen.divide``) are the swap steps.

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
     - GSA closes in this cycle's PH1
   * -
     - 0
     - TP
     - FREEZE falls, SEL = 1

The next swap mirrors this one with A and B exchanged. FREEZE holds DRVP, DRVN, CU1 and CU2 low, so no C_u transfer reaches the integrator while an element is moved. CHOP and TRK_N keep running. The transfer switches are make before break (TRB closes a whole cycle before TRA opens), and each pretune switch opens a cycle before its transfer switch closes.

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
     - 1 in a Z2 cycle whose PH1 closes the gate switch of A, B

A testbench can start the counter anywhere in the period with ``.ic`` on the slave nodes, for example ``.ic v(xclk.u2)={vdd} v(xclk.u2_n)=0`` for an instance named XCLK. CLK must start low, so that CK is low and only the slave latches hold state. The bench also sets CLK_N, CLK_P, PH1, PH2, CK and CKB to their levels for CLK low, which lets the operating point converge without source stepping. Every flip-flop of the table must be set, since an unset latch can settle at its metastable point.

Sizes
-----

The netlist ``build/cells/clockgen.spice`` is rendered from ``niltra/templates/clockgen.spice.j2`` with the ``clockgen`` section of ``design/sr_tia.yaml`` (``design/sr_tia_1k.yaml`` has the same). The sizing reader accepts a divide that is a power of two of at least 16, even stage counts, and only sg13_hv_nmos for the ``_n`` devices and sg13_hv_pmos for the ``_p`` devices. At a divide of 64 the cell contains 672 devices and 14 flip-flops.

.. list-table::
   :header-rows: 1

   * - sizing key
     - value
     - use
   * - divide
     - 64
     - cycles in a period, P
   * - phase_stages
     - 6
     - delay inverters of the dead time between PH1 and PH2
   * - break_stages
     - 4
     - delay inverters of break before make on DRVP, DRVN, ZERO, CHOP, CHOP_N
   * - gate_stages
     - 2
     - delay inverters between GSx and GSx_N
   * - logic_n, logic_p
     - W 0.6 um L 0.45 um, W 1.2 um L 0.4 um
     - gates, flip-flops and transmission gates (286 of each)
   * - delay_n, delay_p
     - W 0.6 um L 1.3 um, W 1.2 um L 1.3 um
     - delay inverters (36 of each)
   * - driver_n, driver_p
     - W 4 um L 0.45 um, W 8 um L 0.4 um, 2 fingers each
     - output inverters of DRVP to CU2, CHOP, CHOP_N, TRA to PTB and FREEZE, and the CK and CKB buffers (14 of each)

GSA, GSA_N, GSB, GSB_N and TRK_N drive small gates and come from logic inverters.

Testbench
---------

``benches/clockgen.sp`` drives CLK from a pulse source with 100 ps edges and loads every output as in the port table, with the nMOS loads at 0.85 V on source and drain (the level of IN and the pretune loop) and the pMOS loads at 1.1 V. It presets count 51 of 64 with SEL = 0 (Z2) and runs 13 cycles from count 52. That is one whole frame before the swap, two more cycles, the six steps and the first cycle of the next period. The deck prints idd_ua and writes the waveforms, which ``benches/clockgen.py`` reads after each run.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - gap_min_ns
     - least gap at the VDD/2 crossings between two controls that must never be active together: CU1 and CU2, DRVP, DRVN and ZERO pairwise, CHOP and CHOP_N, CU1 or CU2 and ZERO, TRK_N low and GSx high or GSx_N low, DRVP or DRVN and GSx high or GSx_N low, GSx low and GSx_N low, TRA and PTA, TRB and PTB. An overlap counts as a negative gap.
   * - steps_ok
     - 1 when every output is at a rail and at its level from the frame and swap tables at 45 % and 95 % of each cycle, no output crosses VDD/2 more often than its windows change, the count advances by one each cycle with SEL toggling after P - 1, the run contains a whole frame before step 1 and every step, and TRA opens after TRB closes; else 0
   * - idd_ua
     - mean VDD current over the 13 cycles

The rows clockgen_gap (at least 0.3 ns) and clockgen_steps (at least 1) of ``signoff/sr_tia.toml`` hold these figures for cell clockgen. They are judged on the schematic until clockgen is laid out and stand in ``signoff/pending`` until then. ``tests/test_clockgen.py`` checks the template and the sizing reader, and runs ``benches/clockgen.py`` on waveforms rebuilt from the crossing times of a tt run (``tests/cases/clockgen_swap.yaml``) with single edges moved.

Results
-------

``signoff sim signoff/sr_tia.toml clockgen --corner CORNER --schematic`` gave the following on the schematic. The run time is ngspice's elapsed time for one run on one thread, which varies by about 10 % with the load of the machine.

.. list-table::
   :header-rows: 1

   * - corner
     - gap_min_ns
     - least gap of a C_u or test-voltage control (ns)
     - steps_ok
     - idd_ua
     - run time (s)
   * - tt
     - 0.823 (GSB/GSB_N)
     - 1.357 (DRVP/ZERO)
     - 1
     - 107.0
     - 64.5
   * - slow
     - 1.142 (GSA/GSA_N)
     - 1.881 (DRVP/ZERO)
     - 1
     - 96.4
     - 56.1
   * - fast
     - 0.566 (GSA/GSA_N)
     - 0.894 (DRVP/ZERO)
     - 1
     - 122.0
     - 66.3
   * - limit
     - at least 0.3
     -
     - at least 1
     -
     -

The windows of the first frame after the preset, in ns after the rising CLK edge that starts the cycle, were as follows. In TP cycles DRVP rises before CU1 closes. In TN cycles DRVN is later, because its decode waits for J0, and it crosses VDD/2 6 to 95 ps before CU1 does (6 ps at fast). C_u is charged for the rest of PH1, so only the test voltage at the end of PH1 matters.

.. list-table::
   :header-rows: 1

   * - corner
     - ZERO falls
     - DRVP rises
     - CU1 high
     - CU2 high
     - TRK_N low
     - GSB_N low
   * - tt
     - 2.44
     - 3.80
     - 4.18 to 10.80
     - 14.13 to 20.85
     - 13.79 to 20.65
     - 4.88 to 10.85
   * - slow
     - 3.31
     - 5.20
     - 5.70 to 11.08
     - 15.62 to 21.11
     - 15.18 to 20.86
     - 6.67 to 11.14
   * - fast
     - 1.79
     - 2.68
     - 2.94 to 10.61
     - 12.94 to 20.63
     - 12.61 to 20.48
     - 3.41 to 10.63

The slow corner (ss, 2.375 V, 85 C) has the longest delays and therefore the widest gaps and the shortest windows. GSB_N is low for 4.5 ns there, which is the time the gate switch has to charge the hold capacitors.
