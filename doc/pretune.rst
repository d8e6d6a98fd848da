Pretune loop
============

The pretune cell sets the resistance of the sr_cell under tune to 1/(f_c C_u). It compares, in every test cycle, the charge that the element passes at a test voltage V_t with the charge that C_u takes from the opposite rail, and integrates the difference onto the held gate. The comparison is the switched-capacitor scheme of the SR paper (section II, Fig. 2(b)). The cell is drawn in sg13_hv devices, cap_cmim and rppd, and it is rendered from the ``pretune`` section of ``design/sr_tia.yaml`` by ``niltra render``.

Circuit
-------

A replica npn13G2 (Nx 1) at the input stage's current density gives V_REF, the level at which the element sits in the TIA. A 100 uA current through two 500 ohm rppd resistors centred on V_REF gives the rails HI = V_REF + V_t and LO = V_REF - V_t (V_t 50 mV). Both rails are decoupled by pMOS gate capacitors.

In the two test cycles of a frame the element's D end (port PTO) is switched to HI and its S end (port PTI) sits on the summing node X. In both test cycles C_u is charged from LO during PH1 and dumped into X during PH2, with its bottom plate on VSS. At lock the element passes as much charge from HI into X as C_u removes toward LO, so that V_t T / R = C_u V_t. The low rail's charge passes an always-on switch of half the drive switch's width. Its drop at LO's average current then tracks the drive switch's drop at the element current over the corners.

X carries about 22 pF of pMOS gate capacitance beside the integrating capacitor C_int. Each C_u dump therefore makes a small sawtooth at X instead of a step that the amplifier would have to follow. C_u is dumped at mid-cycle and leaves X at the end of the cycle, where the sawtooth crosses its mean, so C_u and the element see the same mean X to first order. The amplifier is a two-stage pMOS-input design with a gain of about 1e4, so that X stays within 0.05 mV of V_REF at the lock gate voltage.

In Z1 the track-and-hold samples the integrator output O, and a five-transistor nMOS follower drives VG. In Z2 the sr_cell's gate switches close and set both held V_GS to VG - V_REF with both ends at V_REF. The gates float during the test cycles, so the loop measures the element in exactly the held state that it will have in the TIA, and the gate switch's charge injection lies inside the loop.

The test voltage is not reversed. A reversal needs switches in series with the element that the TIA does not have (83 to 165 ohm each against 4.2 kohm), and the split pair already cancels the square term. The one-sided chord at 50 mV differs from R0 by -0.5 to +0.6 % over the corners, which the prediction carries. The integrator is not chopped either. A chopper at the amplifier's input pair was tried in the prototype, and its switch charge moved the lock by up to 3 %.

Ports
-----

======= ========= ==========================================================
port    direction description
======= ========= ==========================================================
PTO     output    element's D end through its own pretune switch
PTI     inout     summing node, element's S end through its own pretune switch
VG      output    gate voltage to the sr_cell's gate switches
CU_T    inout     top plate of the cap_array's C_u units
IBIAS   input     50 uA reference current into the cell
TEST    input     test cycles (TP and TN), from clockgen
ZERO    input     Z1 and Z2, from clockgen
CU1     input     C_u charge phase (PH1 of a test cycle)
CU2     input     C_u dump phase (PH2 of a test cycle)
TRK_N   input     track-and-hold, low in PH2 of Z1
VDD     supply    2.5 V
VSS     supply    ground
======= ========= ==========================================================

Frame
-----

============ ============================ ===================================
cycle        element                      loop
============ ============================ ===================================
TP, TN       PTO on HI, PTI on X          C_u from LO in PH1, into X in PH2
Z1           PTO on V_REF                 track-and-hold samples O in PH2
Z2           PTO on V_REF, gates closed   VG onto both hold capacitors
============ ============================ ===================================

A frame is four f_c cycles (80 ns), and there is one strobe per frame. With the divide ratio of 40 an element has 8 strobes before swap step 1. The loop is frozen in swap steps 2 to 6, where TEST, CU1, CU2 and the auto-zero window AZ stay low.

Sizes
-----

=================== ========================== ===================================
device              size                       role
=================== ========================== ===================================
replica             npn13G2 Nx 1, 250 uA       V_REF
rail resistors      rppd 2 x 3.58 um, 499 ohm  V_t = 49.9 mV at 100 uA
rail capacitors     5 (HI) and 8 (LO) x pMOS   about 22 and 35 pF
                    50/20 um ng 5
drive switch        nMOS 40/0.45 um ng 8       PTO to HI
low rail switch     nMOS 20/0.45 um ng 4       always on, tracks the drive switch
C_u switches        nMOS 20/0.45 um ng 4       CU_T to LO and to X
summing capacitor   5 x pMOS 50/20 um ng 5     about 22 pF on X
C_int               cap_cmim 3.0 pF            integrating capacitor
amplifier           pMOS pair 40/4 um ng 8,    20 uA and 60 uA, C_c 0.25 pF, R_z 2.1 kohm
                    nMOS mirror 8/8 um,
                    nMOS gain stage 12/2 um
track-and-hold      pMOS 2/0.4 um, 1 pF        sampled in Z1
buffer              nMOS pair 32/1 um ng 8,    drives VG with 2 pF on it and both hold
                    200 uA                     capacitors of sr_cell (1 pF each) in Z2
=================== ========================== ===================================

Testbench
---------

``study/pretune_lock/pretune_lock.sp`` holds pretune, clockgen, the cap_array's C_u units and one sr_cell (element B, in its pretune state). It was the [[bench]] ``pretune_lock`` of the sign-off until the lock bench of sr_tia (doc/sr_tia.rst) measured both elements in the block, and ``study/pretune_lock/run.py`` now runs it at the three corners. Two copies of the loop run in the same deck from the same clockgen, one started with the held gates, the track-and-hold and the integrator output at R 10 % above the target and one 10 % below. The start values come from a two-point fit of R = R_F1/(V_GS - V_T) on separate copies of the cell in the deck's own operating points, and the target from the drawn array's C_u at the corner (an ac point), so nothing is taken from the loop or from the tool. The counter starts in Z2 of frame 0, which leaves 13 strobes before swap step 1. The figures are read in step 1, with both ends of the element back at V_REF and the gates held since the last Z2.

================= ==========================================================================
figure            meaning
================= ==========================================================================
lock_err_pct      R0 of the held cell against 1/(f_c C_u), from two copies of the cell at V_DS = +-1 mV whose gates follow the tuned cell's held V_GS; once per start
settle_strobes    first strobe after which the held V_GS stays within 0.5 % of V_ov of its last value
gate_ripple_mv    peak-to-peak held V_GS of the IN-side device over the last three frames
vgs_in_v          held V_GS of the IN-side device
vgs_out_v         held V_GS of the OUT-side device
vgs_split_mv      difference of the two held V_GS (review row R11)
headroom_v        least distance of the integrator output and of VG to the rails after frame 1
idd_pretune_ma    mean supply current of one pretune cell
idd_clockgen_ma   mean supply current of clockgen
================= ==========================================================================

The row ``pretune_lock_error`` held lock_err_pct to the specification's +-2 % for cell pretune while the deck was a sign-off bench. The rows lock_error_a and lock_error_b of the block replace it.

Results
-------

The fresh-clone CI run of 2026-12-22 (``signoff run signoff/sr_tia.toml``, schematic netlists) gave the figures below, one per start (above, below). They are from the clockgen of that run (divide 64, 13 strobes) and the earlier buffer (25 uA) and hold capacitors (2 pF), and the study deck was not rerun after those changes.

============== ===================== ===================== =====================
figure         tt                    slow                  fast
============== ===================== ===================== =====================
lock_err_pct   +0.01, +0.14          +6.03, +5.12          -0.69, -0.81
settle_strobes 8, 8                  11, 13                10, 10
gate_ripple_mv 2.91, 2.83            2.77, 5.56            3.47, 3.27
vgs_split_mv   0.26, 0.27            0.14, 0.09            0.29, 0.29
headroom_v     0.62, 0.61            0.44, 0.41            0.77, 0.77
idd_pretune_ma 0.51                  0.50                  0.51
run time       456 s                 457 s                 501 s
============== ===================== ===================== =====================

The loop meets the +-2 % row at tt and fast and misses it at slow. The gate ripple is the step that each Z2 closure and opening leaves on the held gate, about 1 % of R at tt, and it is inside the measured lock error because the loop measures the held state. The two held V_GS stay within 0.35 mV of each other, so the R11 mismatch is gone. Most of the run time was the earlier clockgen's 580 devices.

Loop gain and settling
----------------------

The loop does not move the held V_GS geometrically. The gate takes only part of VG in one Z2 (eta about 0.3 at slow and 0.5 at tt and fast with the earlier 25 uA buffer), so the gate is a second state of the loop, and the IN-side hold capacitor, whose lower plate stays on the summing node in Z2, puts part of every gate update back into the integrator. The loop therefore rings over about ten strobes. ``study/loop_gain`` (ideal clocks, 2026-12-23) measured this and tried C_int of 2 and 4 pF and stronger buffers. A smaller C_int, the lever of the plan's rule, rings longer. A 200 uA buffer with 1 pF hold capacitors settled a 10 % start within 0.1 % of R in 6, 5 and 5 strobes (tt, slow, fast) there, and both are in the sizing point now (sr_cell.hold_cap 1 pF). In the block the lock bench prints the gain per strobe g_b, the least-squares ratio of the successive changes of B's writes, and the strobes to settle (doc/sr_tia.rst). The fresh-clone CI run of commit 59b95b1 held to 2 cores gives g_b of 0.54 at tt, 0.98 at slow and 0.71 at fast, and B and A are not within 0.1 % of R of their last write before the last strobe or two, so seven strobes do not yet settle the loop (pending niltra:design:lock_settling).

Attempts at the slow corner
---------------------------

The design was brought to the loop above in steps, each run with ``signoff sim signoff/sr_tia.toml pretune_lock --schematic`` or with a copy of the bench on ideal clocks. Each row gives the lock error from the start above and from the start below.

============================================================= ================= ================= =================
attempt                                                       tt                slow              fast
============================================================= ================= ================= =================
ideal clocks, C_int 2 pF, C_u windows 9.2 ns                  -0.45, -0.42 %    +1.54, +1.45 %    -1.23, -1.27 %
clockgen with 6 phase stages (C_u windows 6.7 ns), C_int 2 pF +8.11, +7.52 %    not run           not run
2 phase stages (C_u windows 8.6 ns), C_int 2 pF               +0.19, -0.18 %    not run           -0.94, -0.70 %
C_int 3 pF (the drawn loop, CI run)                           +0.01, +0.14 %    +6.03, +5.12 %    -0.69, -0.81 %
TEST and ZERO without the gap after TEST, more capacitance    +4.61, +4.70 %    +6.19, +5.73 %    +4.25, +3.96 %
on LO and X
C_u switches at W 40 um                                       not read          +3.89, +3.24 %    -2.94, -3.05 %
============================================================= ================= ================= =================

The last two were taken back. The slow corner stays 3 to 6 % high in every version on real clocks, while tt and fast move together. The prediction carries only about 2.4 % at slow (mostly the timing term), so a mechanism of about 3 % that grows at slow is not modelled. The candidates are the C_u switches' settling at 2.375 V and 85 C (about 1.7 ns against an 8 ns window), the charge of the floating drive node after TEST falls (about 2 ns at slow), and the V_REF node's impedance. The row stays unmet at slow with its figure (niltra:design:pretune_slow).

Slow corner and fixed charges
-----------------------------

``study/fixed_charges`` (2026-12-23, ideal clocks at clockgen's edges of each corner, sizing point of commit 70c27f6) switched each part of the loop to an ideal version one at a time. No single part carries the slow excess of about 3.2 % over tt. The C_u switches' on-resistance (228 ohm at slow against 149 ohm at tt) carries +1.3 %, because C_u's top plate lags X and LO while they still recover at the end of each window, the PTO float after TEST +0.6 %, and the shorter CU windows at slow most of the rest. The same study measured each charge that a frame adds to X regardless of R, in % of 2 C_u V_t.

============================================== ============= ============= =============
charge per frame                               tt            slow          fast
============================================== ============= ============= =============
PTO floating after TEST until ZERO rises       -3.43 %       -3.01 %       -3.58 %
TEST/ZERO gap before TEST                      -1.45 %       -1.02 %       -1.07 %
C_u top plate and C_u switch charge            +0.74 %       +0.81 %       +0.80 %
gate switch and dummy                          -0.35 %       -0.03 %       -0.41 %
============================================== ============= ============= =============

Each misses the plan's bar of 0.1 %. The drive switch's turn-off charge (about 31 fC) pulls the floating PTO about 0.34 V below HI, and the ZERO switch's charge lands on it before TEST, so the element then draws charge out of X. ``study/window_shift`` moved each window by 1 ns at constant length at slow. TEST moved the lock by +0.93 and -0.50 % and CU2 by -0.66 and +0.67 %, against the bar of 0.1 %, while CU1 moved it by under 0.01 %. The end of CU2 samples X while the element current still charges it, so C_u's charge follows that instant.

Lock-error budget
-----------------

The plan shares the +-2 % of the lock rows as below. The figures are from the studies named, on ideal clocks unless the block is named, and each is the largest at the three corners.

======================= ========= ========================================================================
term                    share     figure
======================= ========= ========================================================================
offset                  0.4 %     -4.8 to +7.8 % over seeds 1 to 8 at tt (study/autozero)
fixed charges           0.4 %     -3.6 to +0.8 % each (study/fixed_charges)
chord                   0.6 %     -0.5 to +0.6 % (niltra pretune --lock)
window timing           0.2 %     0.95 % for a 1 ns shift of TEST at slow (study/window_shift)
settling                0.1 %     settle_b 7 of 7 strobes in the block (lock bench)
numerics                0.1 %     0.164 % of R at seed 1 (study/convergence)
======================= ========= ========================================================================

Only the chord is within its share. The fixed charges and the timing dependence are the larger part of the block's systematic +1 to +8 %, and the offset the larger part of its spread over the samples.

Integrator offset
-----------------

An offset e of the summing node X moves the lock by about 3 e/V_t, since the element sees it in all four cycles of a frame and C_u in the dump. ``study/autozero`` measures the lock over mismatch seeds at tt on ideal clocks (2026-12-23). With the first input pair (20/2 um, 4 fingers) and its 2/2 um nMOS mirror, seeds 1 to 8 locked between -10.7 and +36.0 %. The pair is now 40/4 um with 8 fingers and the mirror 8/8 um, at the same current densities, and the same seeds give -4.8 to +7.8 %. This is still about thirty times the plan's share of +-0.4 %.

Two auto-zero schemes were tried in that study and neither is in the cell. A nulling pair fed from O in PH1 of Z2, with C_int's O plate floated, fails because O settles about 1 V below its working level and steps X by about 20 mV when it rejoins C_int (locks of +1281 to +2298 %). An auxiliary OTA that is zeroed on its own hold capacitor in AZ and integrates X - V_REF onto a nulling pair of the amplifier leaves O alone. It brings three seeds within 1.1 % of each other, against 9.9 % without it, but adds a systematic offset of -2.1 mV with a 40 uA OTA (+12.4 to +13.5 %), which falls to -1.3 mV with an 18 ns window (+6.3 to +7.2 %). Scratch runs at seed 0 trace it to the switch between the OTA's output and its nulling gate. With that switch at W 0.3 um instead of 1 um (the third attempt), seeds 0 to 8 hold X within +51 to +196 uV of V_REF and lock between -6.20 and -0.49 %, where seed 4 carries a mismatch from outside the amplifier. The servo is not yet in the cell. The figures of each run are in the study's README.

Lock error prediction
---------------------

``niltra pretune SIZING --lock`` predicts the lock error of the drawn loop at every corner from the sizing point alone. The lock error is R0 of the held cell at V_DS = 0 against 1/(f_c C_u), with C_u the model value of the drawn array. The lock V_GS comes from the element fit of ``niltra triode``, and four small decks per corner supply the device figures. ``pretune_chord`` measures the held cell between the pretune ports, ``pretune_parts`` the switch resistances, the rail resistor and the capacitances, ``pretune_amplifier`` the amplifier's offset, gain and unity-gain frequency with O at the lock gate voltage, and ``pretune_clock`` the TEST, CU1 and CU2 windows of clockgen.

At lock the charge balance of a frame is that the integral of (V_D - V_X)/R over the two test cycles equals 2 C_u (V_X - V_LO), with V_X taken at the end of CU2 and V_LO at the end of CU1. Each term is one departure from the ideal levels as a fraction of R, computed with every other term at its ideal value, and the total is their sum. A term that cannot be evaluated is shown as missing, and so is the total.

=========== =============================================================== ==========================================
term        value                                                           assumptions
=========== =============================================================== ==========================================
chord       R0 / R(+V_t) - 1                                                gates held at the lock V_GS above their own ends; coupling of the floating gates to the channel left out
switches    (R_rs I_LO - R_d I_e) / V_t, I_e = V_t/R, I_LO = C_u V_t f_c/2  kit resistances at V_DS = 0 with the gate at VDD
rails       HI over the test cycles and LO at the end of CU1, less the      RC periodic steady state, V_REF stiff, equal source and sink currents
            switch term's mean drop
summing     R at which the integral of X - V_REF over a frame is zero       X carries the sum capacitors and C_int, the amplifier an integrator at its unity-gain frequency
top plate   -C_top / C_u                                                    junction and overlap capacitance of both C_u switches on CU_T
amplifier   -2 (X - V_REF) / V_t                                            DC point with O at the lock gate voltage; follower and track-and-hold without offset
injection   C_u switch channel charge at turn-off, against C_u V_t           half of the channel charge to each side
timing      TEST/(2T) - 1 + c_lo (1/2 - CU1/T) + c_x (1/2 - CU2/T)           c_lo = C_u/(C_LO + C_u), c_x = C_u/(C_X + C_int + C_u); linear sawtooth on LO and X
=========== =============================================================== ==========================================

The timing term is the largest one. LO and X each carry a sawtooth, from the C_u charge and from the element current, and C_u leaves each node at the end of its own window. The sample equals the node's mean only when the window is exactly half a cycle long. With CU1 and CU2 near 8.6 ns of the 10 ns half cycle, each nanosecond short moves the lock by about 1.4 %. The loop gain per strobe, g = 2 C_u V_t eta / (C_int V_ov), is printed beside the terms and is not added to them, because an integrating loop has no static error from a finite gain. eta = 1 - exp(-T / (2 R_on C_H)) is the gate transfer in one Z2 cycle, with VG taken as a stiff source.

Not modelled: the V_REF node's own impedance, a mismatch between the rail source and sink currents, the charge of the PTO and D nodes at each test start and while PTO floats after TEST falls, the amplifier's second pole, and gate-switch feedthrough (0.01 to 0.02 % from ``niltra hold``).

``niltra compare SIZING --lock`` reads the lock bench's err_a_pct and err_b_pct (rows lock_error_a and lock_error_b at the corners) from the sign-off's ``build/signoff/sr_tia/spec/values.csv`` and sets the predicted total beside every measured value. The bar is 15 % of the measured error or 0.25 % of R, whichever is larger, because a relative bar on an error near zero says nothing. The floor is one eighth of the +-2 % limit. A missing file, a line that does not parse, a corner without a value or a missing prediction stops the command.
