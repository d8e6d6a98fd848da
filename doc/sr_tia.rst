sr_tia
======

sr_tia is a shunt-feedback transimpedance amplifier whose feedback resistor is one of two switched-resistor elements, A and B. While one element sits between OUT and IN, the other is tuned by the pretune loop until its resistance is 1/(f_c C_u), and every 64 cycles of CLK the two change places in six make-before-break steps. The transimpedance therefore follows a capacitor and a clock rather than a sheet resistance. The netlist ``build/cells/sr_tia.spice`` is rendered by ``niltra render`` from ``niltra/templates/sr_tia.spice.j2`` and the sizing point ``design/sr_tia.yaml``.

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

The one reference current at IBIAS enters an nMOS diode. An nMOS copy feeds a pMOS diode, and two pMOS copies of it give 50 uA each to the IBIAS ports of tia_core and pretune. The five devices are the ``sr_tia`` section of the sizing point. FREEZE of clockgen is left unconnected, because the freeze reaches the loop through TEST, CU1 and CU2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - IN
     - input
     - photodiode current, about 0.82 V DC (the replica's V_BE)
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

A period is 64 cycles (1.28 us at 50 MHz). The element under tune has 13 strobes before the swap, and the element in the TIA holds its gates on its own hold capacitors.

Swap sequence
-------------

With SEL = 0, A is in the TIA and B is tuned. The last six cycles of each period (counts 58 to 63) are the swap steps, one step a cycle.

.. list-table::
   :header-rows: 1

   * - step
     - count
     - change
   * - 1
     - 58
     - B's gate switches stay open from here on (its gate is held)
   * - 2
     - 59
     - FREEZE: TEST, CU1 and CU2 stay low, and B leaves the pretune loop (PTB low)
   * - 3
     - 60
     - B joins the TIA (TRB high), so both elements are in parallel for one cycle
   * - 4
     - 61
     - A leaves the TIA (TRA low)
   * - 5
     - 62
     - A joins the pretune loop (PTA high)
   * - 6
     - 63
     - A's gate switches close for this cycle and take VG, and the loop is released at count 0

At count 0 SEL becomes 1, and the next swap repeats the sequence with A and B exchanged. The outgoing element takes the integrator's held value at step 6, which is the lock voltage of the element just tuned, so it starts its own window within the mismatch of the two elements.

Testbenches
-----------

Both testbenches hold the whole block with 200 fF at IN and 100 fF at OUT, a 50 MHz CLK with 100 ps edges and 50 uA into IBIAS. The counter is preset through ``.ic`` to the Z2 cycle of count 7 with SEL = 0, so that A is in the TIA and B's gate takes 12 strobes before the swap. Count c then starts at (c - 7.5) periods. Every start value comes from an operating point of the deck itself, never from the sizing tool.

``benches/lock.sp`` starts A's gates and the integrator at a gate voltage for R 10 % above 1/(f_c C_u) and B's gates 10 % below, from a two-point fit of R(V_GS) on copies of sr_cell at V_REF and C_u of a drawn array at the corner. B is tuned in the first period, joins the TIA at count 60 and is alone there from count 61. A is tuned in the second period and is alone in the TIA from count 125. The input current steps from -5 uA to +5 uA while B is alone in the TIA and back while A is, and each element's resistance is the change of V(OUT) - V(IN), averaged over one cycle before and after the step, over the change of the element current. The element current is the input step less the change of Q1's base current, read from Q1's model.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - err_a_pct, err_b_pct
     - R f_c C_u - 1 of A and of B in the TIA, in %
   * - base_step_a_pct, base_step_b_pct
     - Q1's base-current change as a share of the input step
   * - idd_ma
     - mean VDD current over one whole period (counts 64 to 127), both clocks running
   * - c_u_pf
     - C_u of the drawn array at the corner

``benches/ac.sp`` runs B's window and the swap from a start 10 % above the plan's R_F (4620 ohm), with the integrator and the gates there. The start is a fixed resistance, so a changed C_u moves only the lock that the loop finds. At the end of count 63 the deck reads B's two held V_GS. It then holds each gate at its V_GS above its own end through a controlled source and a 1 MH inductor, holds the 14 registers of clockgen at count 64 (SEL = 1) in the same way, and runs an operating point, an ac analysis from 100 kHz to 10 GHz and a noise analysis at 10 MHz, without and with 50 uA of DC photocurrent. The inductors carry no current over the 1.1 us of the transient and are open at every frequency of the ac analysis. These ideal parts are in the testbench only.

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
