tia_core
========

tia_core is the amplifier of sr_tia. Together with one sr_cell as the feedback resistor R_F and cap_array's C_F across it, it forms a shunt-feedback transimpedance amplifier from the photodiode current at IN to the voltage at OUT.

Circuit
-------

Q1 is a common-emitter input stage with its base at IN. Its collector current flows through the cascode Q2 into node X, where R_C (rppd) and the pMOS load source XMX meet. Q3 follows X to OUT and carries 1 mA into the nMOS sink XMF. Q4, with its base and collector at VDD, takes one V_BE out of Q3's collector voltage so that Q3 stays under 1.2 V of V_CE. The feedback element and C_F close the loop from OUT to IN, so at DC OUT sits at the level of IN, one V_BE above VSS.

Q1's current is set by a bias loop, not by R_C and the supply. The replica XQR is a diode-connected npn13G2 fed 250 uA, which is Q1's current density at 1 mA for Nx 4. The pMOS pair XMA and XMB compares V(IN) with the replica's V_BE and drives the gate of XMX through the 1.4 pF capacitor XCG. R_C carries only (VDD - 2 V_BE)/R_C, and XMX supplies the rest of Q1's 1 mA. The source also absorbs the change of R_C's current when DC photocurrent pulls X down, so R_C is sized so that its own current stays under 0.95 mA with 50 uA of photocurrent at every corner. The loop holds IN at the replica's V_BE, which is the level at which the pretune loop tunes the element. At low frequency the loop adds its own gain to the amplifier's, and the transimpedance rises from R_F A/(1 + A) toward R_F. The core bench gives 0.19 to 0.25 dB more at 1 kHz than at 1 MHz over the three corners.

The cascode's base VCAS is held by XQS (diode-connected npn13G2) over XMD (diode-connected nMOS), fed 12.5 uA by XMS. XMD therefore carries 12.5 uA less Q2's base current. XMP copies the 12.5 uA into IN and XMN takes out a copy of XMD's current, so the net current into IN is Q2's base current. Q2 carries Q1's emitter current at the same density, so its base current is close to Q1's. Both copy gates are filtered by rhigh resistors of about 160 kohm and 0.6 pF, so that only the output devices' own noise reaches IN. The core bench reads 0.07 to 0.24 mV across the element at DC, a residual of 14 to 63 nA against a base current of about 0.4 to 3 uA.

The plan took the copy from the replica's base current. That needs a servo around the replica whose loop gain is the replica's gm over a compensation capacitor, and with a follower running at the replica's sub-microampere base current the capacitor came out above 30 pF. Q2's base current needs no loop.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - IN
     - photodiode current, base of Q1 (about one V_BE)
   * - OUT
     - output, emitter of Q3
   * - IBIAS
     - 50 uA into the block
   * - VDD
     - supply, 2.5 V
   * - VSS
     - ground and substrate

Sizes
-----

The netlist ``build/cells/tia_core.spice`` is rendered from ``niltra/templates/tia_core.spice.j2`` with the ``tia_core`` and ``input_stage`` sections of ``design/sr_tia.yaml``. Mirror ratios are finger counts, and the sizing reader refuses a mirror whose finger widths or lengths differ.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - size
     - sizing key
     - current
   * - XQ1, XQ2
     - npn13G2
     - Nx 4
     - input_stage.nx
     - 1 mA
   * - XQ3, XQ4
     - npn13G2
     - Nx 4
     - tia_core.follower_nx
     - 1 mA
   * - XQR, XQS
     - npn13G2
     - Nx 1
     - tia_core.replica_nx
     - 250 uA, 12.5 uA
   * - XRC
     - rppd
     - W 1 um, L 4.795 um (1309 ohm)
     - tia_core.r_c
     - (VDD - 2 V_BE)/R_C
   * - XMX
     - sg13_hv_pmos
     - W 20 um (4 fingers), L 1 um
     - tia_core.load_source
     - the rest of 1 mA
   * - XMI0, XMI1, XMI2
     - nMOS diode, nMOS, pMOS diode
     - W 4 um L 2 um, W 4 um L 2 um, W 40 um (4) L 2 um
     - bias_diode, bias_sink, bias_pdiode
     - 50 uA each
   * - XMF
     - sg13_hv_nmos
     - W 80 um (20), L 2 um
     - follower_sink
     - 1 mA
   * - XMR
     - sg13_hv_pmos
     - W 200 um (20), L 2 um
     - replica_source
     - 250 uA
   * - XMS, XMP
     - sg13_hv_pmos
     - W 10 um, L 2 um
     - cascode_source, copy_source
     - 12.5 uA
   * - XMD, XMN
     - sg13_hv_nmos
     - W 8 um, L 2 um
     - cascode_diode, copy_sink
     - 12.5 uA less I_B
   * - XMT
     - sg13_hv_pmos
     - W 4 um, L 2 um
     - servo_tail
     - 5 uA
   * - XMA, XMB
     - sg13_hv_pmos
     - W 2 um, L 1 um
     - servo_pair
     -
   * - XML, XMK
     - sg13_hv_nmos
     - W 2 um, L 8 um
     - servo_load
     -
   * - XCC, XCG
     - cap_cmim
     - 1.4 pF
     - cascode_cap, servo_cap
     -
   * - XCP, XCN
     - cap_cmim
     - 0.6 pF
     - filter_cap
     -
   * - XRP, XRN
     - rhigh
     - W 0.5 um, L 60 um
     - r_filter
     -

cap_array
---------

cap_array contains C_u of the pretune loop and C_F as equal cap_cmim units, so that R_F C_F = N_F/(N_u f_c) is a unit count over the clock. The unit is C_u/240, a square plate of 3.58 um whose area and edge capacitance together give 19.8 fF (the edge term is 3 % of such a small unit and is not cornered). C_F is 4 units (79 fF). The 244 active units fill a 16 by 16 block with 12 spare places, and a ring of one unit surrounds it, which gives 80 dummy units with both plates on VSS. The netlist is rendered from ``niltra/templates/cap_array.spice.j2``. C_F's top plate is on IN, where the smaller parasitic of the top plate matters most.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - CU_T, CU_B
     - C_u, top and bottom plate
   * - CF_T, CF_B
     - C_F, top plate (IN) and bottom plate (OUT)
   * - VSS
     - dummy units

Core bench
----------

``benches/core_ac.sp`` holds tia_core, cap_array's C_F and one sr_cell in its TIA state (TR high, PT low, gate switches open) with 200 fF at IN and 100 fF at OUT. It first finds the lock V_GS at the corner. C_u of the drawn array is read from an .ac run at 1 MHz, and two more copies of sr_cell, their IN ends at the TIA's V(IN) and their OUT ends 1 mV above and below, are swept in V_GS until their resistance at V_DS = 0 equals 1/(f_c C_u). This is the quantity that ``niltra triode`` fits, found in the deck because the deck cannot know the corner's name. Each held gate of the TIA's element is then driven to that V_GS above its own end (S for the IN device, D for the OUT device) by a controlled source through a 1 MH inductor, so that with photocurrent the gate follows its end as the hold capacitor makes it. These ideal parts are in the bench only. The bench prints the figures below once without and once with 50 uA of DC photocurrent.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - zt_dbohm
     - transimpedance at 1 MHz
   * - bw_mhz
     - first frequency 3 dB under the 1 MHz value (ac sweep at 100 points a decade)
   * - peaking_db
     - largest value above 1 MHz less the 1 MHz value, never negative
   * - inoise_pa
     - input-referred noise density at 10 MHz from .noise
   * - vce_max_v
     - largest V_CE of Q1 to Q4, XQR and XQS
   * - idd_ma
     - VDD current of tia_core (the 50 uA reference comes from the bench)
   * - vgs_lock, c_u_pf
     - lock V_GS and C_u of the drawn array, printed once

The rows core_transimpedance, core_bandwidth, core_peaking, core_noise, core_hbt_vce and core_supply_current hold these figures for cell tia_core with the specification's limits. They are judged on the schematic until tia_core and cap_array are laid out, and stand in ``signoff/pending`` until then. ``tests/test_core_bench.py`` runs the bench on ideal stand-in cells whose figures follow from their own formulas.

Results
-------

The sign-off run inside ``.ci/run`` on a fresh clone on 2026-12-22, with R_C of 1309 ohm (schematic tia_core and cap_array, extracted sr_cell), gave the following. Each cell gives the value without and with 50 uA of photocurrent. The rows hold for a DC photocurrent from 0 to 50 uA.

.. list-table::
   :header-rows: 1

   * - corner
     - Z_T (dBohm)
     - bandwidth (MHz)
     - peaking (dB)
     - noise (pA/rtHz)
     - V_CE max (V)
     - idd (mA)
   * - tt
     - 72.20, 72.08
     - 393, 418
     - 0, 0
     - 2.66, 2.82
     - 0.889, 1.080
     - 2.30, 2.26
   * - slow
     - 71.30, 71.62
     - 412, 407
     - 0, 0
     - 2.97, 3.06
     - 0.828, 1.022
     - 2.22, 2.19
   * - fast
     - 73.15, 71.32
     - 378, 506
     - 0, 0
     - 2.36, 2.62
     - 0.984, 1.113
     - 2.35, 2.33
   * - limit
     - 70.5 to 73.5
     - at least 200
     - at most 1.0
     - at most 4.0
     - at most 1.2
     - at most 4.0

The lock V_GS found by the bench was 1.052 V (tt), 1.158 V (slow) and 0.973 V (fast), against 1.052, 1.162 and 0.972 V from ``niltra triode``. At fast the photocurrent lowers the transimpedance by 1.8 dB, because the element's resistance falls with 0.2 V across it (study/element_linearity). At the fast corner the transimpedance without photocurrent is 0.35 dB under the upper limit, where R_F is 4663 ohm and the loop gain is high.

Without C_F (``study/open_cf``, a patch applied to a copy) the bandwidth is 2.3 to 7.1 GHz. The peaking is at most 0.39 dB without photocurrent and reaches 1.78 dB only at slow with 50 uA, so only that case of a C_F-open fault can fail the peaking row.

At the 16 crossings of ``study/crossings`` every figure meets its limit except Q3's V_CE at 85 C and 2.625 V with 50 uA of photocurrent (1.272 to 1.349 V). That study gives the analysis and the clamp that was tried.
