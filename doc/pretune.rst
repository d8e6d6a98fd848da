Pretune loop
============

The pretune cell sets the resistance of the sr_cell under tune to 1/(f_c C_u). It compares, in every test cycle, the charge that the element passes at a test voltage V_t with the charge that C_u takes from the opposite rail, and integrates the difference onto the held gate. The comparison is the switched-capacitor scheme of the SR paper (section II, Fig. 2(b)). The cell is drawn in sg13_hv devices, cap_cmim and rppd, and it is rendered from the ``pretune`` section of ``design/sr_tia.yaml`` by ``niltra render``.

Circuit
-------

A replica npn13G2 (Nx 1) at the input stage's current density gives V_REF, the level at which the element sits in the TIA. A 100 uA current through two 500 ohm rppd resistors centred on V_REF gives the rails HI = V_REF + V_t and LO = V_REF - V_t (V_t 50 mV). Both rails are decoupled by pMOS gate capacitors.

In the two test cycles of a frame the element's D end (port PTO) is switched to HI and its S end (port PTI) sits on the summing node X. In both test cycles C_u is charged from LO during PH1 and dumped into X during PH2, with its bottom plate on VSS. At lock the element passes as much charge from HI into X as C_u removes toward LO, so that V_t T / R = C_u V_t. The low rail's charge passes an always-on switch of the drive switch's size. The drive switch carries the element current, about twice LO's average current, so its larger drop lowers the lock, most at slow, where its on-resistance is highest (Element B at slow in the block).

X carries about 22 pF of pMOS gate capacitance beside the integrating capacitor C_int. Each C_u dump therefore makes a small sawtooth at X instead of a step that the amplifier would have to follow. C_u is dumped at mid-cycle and leaves X at the end of the cycle, where the sawtooth crosses its mean, so C_u and the element see the same mean X to first order. The amplifier is a two-stage pMOS-input design with a gain of about 1e4, so that X stays within 0.05 mV of V_REF at the lock gate voltage.

In Z1 the track-and-hold samples the integrator output O, and a five-transistor nMOS follower drives VG. In Z2 the sr_cell's gate switches close and set both held V_GS to VG - V_REF with both ends at V_REF. The gates float during the test cycles, so the loop measures the element in exactly the held state that it will have in the TIA, and the gate switch's charge injection lies inside the loop.

The test voltage is not reversed. A reversal needs switches in series with the element that the TIA does not have (83 to 165 ohm each against 4.2 kohm), and the split pair already cancels the square term. The one-sided chord at 50 mV differs from R0 by -0.5 to +0.6 % over the corners, which the prediction carries. The integrator is not chopped either. A chopper at the amplifier's input pair was tried in the prototype, and its switch charge moved the lock by up to 3 %.

An offset servo cancels the amplifier's offset. A nulling pair (10/2 um, 10 uA) sits on the first stage's drains, with its gates on CM and V_REF. An auxiliary five-transistor OTA (pMOS pair 8/2 um, 40 uA) has its inputs on XA and NA. Outside AZ, XA is X, and the OTA integrates X - V_REF onto the 5 pF capacitor of CM, which holds X at V_REF through the nulling pair. In AZ, PH1 of Z2, XA moves to V_REF, CM holds, and the OTA's output closes onto NA, so that the 1 pF capacitor from NA to CB stores the OTA's own offset. C_int, O and the track-and-hold are never switched, so O does not leave its level in Z2. The OTA's offset at tt is about 2.5 mV, most of it systematic, because its output sits at V_REF while its mirror's diode sits at 1.2 V.

The offset store uses bottom-plate sampling. CB is switched to V_REF by XSB, whose gate BT is low only from the fall of AZ until the close switch XSA3 has opened. XSA3 is driven by AZ delayed through three inverters (AZ_D), and BT is the NAND of AZ_N and AZ_D. CB therefore floats while XSA3 opens and while the link to CM closes, and neither charge changes the charge on the hold capacitor. Without this, the OTA stored its offset only partly in each 8.5 ns window. The switch charge of every frame then set where NA stopped, about Q/(g_m t_AZ), which put X 1 to 2 mV below V_REF in the block and the lock 9 to 11 % high (study/autozero).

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
AZ      input     offset servo's auto-zero window, PH1 of Z2 outside swap steps 2 and 6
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
Z2           PTO on V_REF, gates closed   VG onto both hold capacitors, servo OTA zeroed in PH1 (AZ)
============ ============================ ===================================

The servo's switches follow AZ in this order.

=========== ======================================= ===============================================
node        rises                                   falls
=========== ======================================= ===============================================
AZ          start of PH1 in Z2 (clockgen)           end of PH1 in Z2
AZ_N        one inverter after AZ falls             one inverter after AZ rises
AZ_D        three inverters after AZ_N falls        three inverters after AZ_N rises
BT          when AZ_D falls                         when AZ_N rises
=========== ======================================= ===============================================

============ ======== ================================================================
switch       gate     closed
============ ======== ================================================================
XSA1         AZ_N     XA to X, outside AZ
XSA2         AZ       XA to V_REF, in AZ
XSA4         AZ_N     OTA output to CM, outside AZ
XSA3         AZ_D     OTA output to NA, in AZ delayed by three inverters
XSB          BT       CB to V_REF, except from the end of AZ until XSA3 has opened
============ ======== ================================================================

A frame is four f_c cycles (80 ns), and there is one strobe per frame. With the divide ratio of 40 an element has 8 strobes before swap step 1. The loop is frozen in swap steps 2 to 6, where TEST, CU1, CU2 and the auto-zero window AZ stay low.

Sizes
-----

=================== ========================== ===================================
device              size                       role
=================== ========================== ===================================
replica             npn13G2 Nx 1, 250 uA       V_REF
rail resistors      rppd 2 x 3.58 um, 499 ohm  V_t = 49.9 mV at 100 uA
rail capacitors     pMOS 250/20 um ng 25 (HI)  about 22 and 35 pF, each drawn as one device
                    and 400/20 um ng 40 (LO)
drive switch        nMOS 20/0.45 um ng 4       PTO to HI
low rail switch     nMOS 20/0.45 um ng 4       always on, LOT to LO
C_u switches        nMOS 20/0.45 um ng 4       CU_T to LO and to X
summing capacitor   pMOS 250/20 um ng 25       about 22 pF on X
C_int               cap_cmim 3.0 pF            integrating capacitor
amplifier           pMOS pair 40/4 um ng 8,    20 uA and 60 uA, C_c 0.25 pF, R_z 2.1 kohm
                    nMOS mirror 8/8 um,
                    nMOS gain stage 12/2 um
nulling pair        pMOS 10/2 um ng 2, 10 uA   gates on CM (5 pF) and V_REF
servo OTA           pMOS pair 8/2 um ng 2,     40 uA, g_m about 64 uS and gain about 130 at tt
                    nMOS mirror 4/4 um
servo switches      nMOS 1/0.45 um (XSA1,      offset store of 1 pF from NA to CB
                    XSA2, XSB), 0.6/0.45 um
                    (XSA3), 0.3/0.45 um (XSA4)
servo logic         nMOS 0.6/0.45 um, pMOS     three inverters and a NAND, one inverter of
                    1.2/0.4 um                 1/0.45 and 2/0.4 um for AZ_N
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

The study deck drives AZ of both pretune instances from clockgen and starts the servo's NA and CM at V_REF. ``run.py --windows N`` runs N pretune windows, B's and A's in turn, with each loop's own A on its PTO, PTI and VG as in the block. The runs of 2026-12-23 (study/pretune_lock/README.md) show two effects that the lock bench cannot. From 20 % off, one window leaves the loop at +3.0 to +3.5 % at tt, +8.6 to +11.8 % at slow and +1.8 % at fast. Over seven windows, from 20 % off and from the integrator rails, both copies reach the same values within 45 strobes and end at +2.1 to +2.2 % (tt), +4.9 % (slow) and +1.0 to +1.7 % (fast). The strobe of swap step 6 then lands 7.1 to 7.5 % of R low at tt and 2.0 to 3.3 % low at slow against the end of the window before, because X falls 2.7 mV under V_REF when the pretune switch opens in step 2 and the amplifier integrates that offset through the freeze. Each window spends its strobes recovering, and the ends of windows 4 to 7 spread over up to 1.1 % of R, so the settling share of 0.1 % is not met across a swap.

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

The last two were taken back. The slow corner stays 3 to 6 % high in every version on real clocks, while tt and fast move together. The prediction carries only about 2.4 % at slow (mostly the timing term), so a mechanism of about 3 % that grows at slow is not modelled. The candidates are the C_u switches' settling at 2.375 V and 85 C (about 1.7 ns against an 8 ns window), the charge of the floating drive node after TEST falls (about 2 ns at slow), and the V_REF node's impedance. In the block the narrower drive switch brings both elements within +-2 % at slow (Element B at slow in the block).

Element B at slow in the block
------------------------------

The lock rows read each element once the loop holds it: lock_error_a reads A in the lock bench after a window that follows a whole window of B's, and lock_error_b reads B in ``benches/lock_ring.sp`` with SEL preset to 1 at s1, after a window that follows a whole window of A's (doc/sr_tia.rst). The 6-core ``signoff run`` of 2026-12-24 on the netlist of commit 6351813 (extracted sr_cell) gave A +0.38, +1.44 and +1.71 % and B +0.14, +0.62 and +1.58 % at tt, slow and fast.

The drive switch sets the slow figures. Its drop at the element current exceeds the rail switch's drop at LO's average current, and the difference lowers the lock in proportion to its on-resistance, which is highest at slow, where C_u's switches raise it most (Slow corner and fixed charges). The switches term of ``niltra pretune --lock`` is -2.09, -3.72 and -1.15 % at tt, slow and fast with the drive switch at 20/0.45 um ng 4, against -0.21, -0.48 and -0.09 % at 40/0.45 um ng 8, where both elements read +3.1 to +3.7 % at slow.

The lock bench's B, read after its first seven strobes from the bench's start, is the loop's settling from the bench's preset and not its lock. It is printed as err_b_pct and held by lock_error_b_mc over the mismatch samples only. The same run read it at -1.42, -3.20 and +1.68 %.

Slow corner and fixed charges
-----------------------------

``study/fixed_charges`` (2026-12-23, ideal clocks at the edges of the clockgen of 175 devices at each corner, with the first version of the offset servo) switched each part of the loop to an ideal version one at a time. The loop on those windows locks at -1.54, +1.00 and -1.90 % (tt, slow, fast), so slow is 2.5 % above tt. No single part carries that excess. The C_u switches' on-resistance (228 ohm at slow against 149 ohm at tt) carries +1.6 %, because C_u's top plate lags X and LO while they still recover at the end of each window, and the PTO float after TEST +0.7 %. ``study/fixed_charges`` measured each charge that a frame adds to the summing node X regardless of R, with X held at V_REF, on the clockgen windows of 175 devices at each corner. The runs were made on 2026-12-23 with ``study/fixed_charges/run.py design/sr_tia.yaml --study charge``, on the working tree of 22:12 UTC with the first version of the offset servo. The charges are in % of 2 C_u V_t (475, 521 and 429 fC at tt, slow and fast).

.. list-table::
   :header-rows: 1

   * - charge per frame
     - tt
     - slow
     - fast
     - bar
     - result
   * - PTO floating after TEST until ZERO rises
     - -4.07 %
     - -3.60 %
     - -4.01 %
     - 0.1 %
     - missed
   * - TEST/ZERO gap before TEST
     - -1.10 %
     - -1.05 %
     - -1.07 %
     - 0.1 %
     - missed
   * - C_u top plate and C_u switch charge
     - +0.32 %
     - +0.58 %
     - +0.17 %
     - 0.1 %
     - missed
   * - gate switch and dummy
     - -0.24 %
     - -0.25 %
     - -0.23 %
     - 0.1 %
     - missed
   * - servo input switch on X
     - +0.19 %
     - +0.09 %
     - +0.26 %
     - 0.1 %
     - missed at tt and fast

The servo's figure is good to about 0.1 to 0.3 %, because its reference run (AZ held low) does not repeat from frame to frame. Two remedies for each of the first two charges were tried in the same study (a half-size dummy on the drive or ZERO switch, and a 0.3 ns break-before-make), and none meets the bar at every corner. The closest, the dummy on the ZERO switch, leaves -0.22, -0.31 and -0.02 %.

On the earlier sizing point of commit 70c27f6 and the clockgen of 184 devices the same charges were -3.43, -1.45, +0.74 and -0.35 % at tt. The drive switch's turn-off charge pulls the floating PTO 0.17 to 0.25 V below HI at the three corners, and the ZERO switch's charge lands on it before TEST, so the element then draws charge out of X. ``study/window_shift`` moved each window by 1 ns at constant length at slow. TEST moved the lock by +0.93 and -0.50 % and CU2 by -0.66 and +0.67 %, against the bar of 0.1 %, while CU1 moved it by under 0.01 %. The end of CU2 samples X while the element current still charges it, so C_u's charge follows that instant.

Lock-error budget
-----------------

The plan shares the +-2 % of the lock rows as below. The figures are from the studies named, on ideal clocks unless the block is named, and each is the largest at the three corners.

======================= ========= ========================================================================
term                    share     figure
======================= ========= ========================================================================
offset                  0.4 %     -1.36 to +2.28 % over seeds 1 to 40 at tt, servo in the cell (study/autozero)
fixed charges           0.4 %     -4.07 to +0.58 % each (study/fixed_charges)
chord                   0.6 %     -0.78 to +0.51 % (niltra pretune --lock)
window timing           0.2 %     0.95 % for a 1 ns shift of TEST at slow (study/window_shift)
settling                0.1 %     settle_b 6 to 7 of 7 strobes in the block (lock bench)
numerics                0.1 %     0.164 % of R at seed 1 (study/convergence, netlist of 08974b8, not rerun)
======================= ========= ========================================================================

Only the chord is within its share. The fixed charges and the timing dependence are the larger part of the block's systematic error at slow, and the servo's start transient the larger part of B's spread over the samples.

Integrator offset
-----------------

An offset e of the summing node X moves the lock by about -3 e/V_t, since the element sees it in all four cycles of a frame and C_u in the dump. ``study/autozero`` measures the lock over mismatch seeds at tt on ideal clocks. Before the servo, the integrator's pair was enlarged from 20/2 um with 4 fingers and a 2/2 um mirror to 40/4 um with 8 fingers and an 8/8 um mirror, which cut the lock over seeds 1 to 8 from -10.7..+36.0 % to -4.8..+7.8 %. In the block's lock bench (CI run of commit 08974b8) A still spread from -8.23 to +14.17 % and B from -19.89 to +11.35 % over the 40 samples.

Five schemes were tried, each recorded with its commands in the study's README.

=== ======================================================= =============================================== ==============================================
#   scheme                                                  ideal clocks, tt                                block, lock bench
=== ======================================================= =============================================== ==============================================
1   nulling pair fed from O in AZ, C_int's O plate floated  +1281 to +2298 % (seeds 0 to 2)                 not run
2   auxiliary OTA zeroed on its 2 pF hold capacitor, 1 um   +12.4 to +13.5 % (seeds 0 to 2), X 2.1 mV low   not run
    link to CM
3   the same with a 0.3 um link                             -6.20 to -0.49 % (seeds 0 to 8)                 not run
4   scheme 3 in the cell, CM 1 pF, half-size dummy on NA    shifts -0.90 to +1.58 % over seeds 1 to 40      +8.93 and +11.06 % at tt, +18.6 % (B) at slow
5   bottom-plate store, close switch on AZ_D, no dummy,     shifts -1.36 to +2.28 % over seeds 1 to 40      +1.03 and -0.37 % at tt (the cell now)
    1 pF store, CM 5 pF (the cell now)
=== ======================================================= =============================================== ==============================================

The shifts are the lock of each seed less that of seed 0 with mismatch only in the amplifier and the servo (``--mismatch amplifier``), which is the residual offset's share of the lock. The plan's share is +-0.4 %, so every scheme misses it on ideal clocks. Scheme 5 has a sigma of 0.80 % over the 40 seeds, and its seed 0 locks at -5.40 % with X 442 uV above V_REF on ideal clocks (100 ps AZ edges, 10 ns window), against X within 0.1 mV of V_REF in the block (0.7 ns AZ rise, 8.4 ns window). The store thus still depends on AZ's edges and width. Only the charge of the close switch and the link as AZ starts is left to the partial settling, and at a window of 8.4 ns and g_m of 64 uS that leaves about Q/(g_m t_AZ) of offset, so a charge of 0.05 fC already gives 0.1 mV.

In the block the servo cuts A's spread over the samples to -3.30..+5.56 % (38 samples, 2026-12-23, ``signoff sim signoff/sr_tia.toml lock --corner tt --schematic``) but widens B's to -18.73..+25.34 %. B is tuned in the first 7 strobes after the bench's start, and the samples show X 26 to 43 mV off V_REF in the first frame while O leaves its preset. The servo integrates that excursion onto CM and takes most of B's window to recover, so B's last strobes see X several mV off. A is tuned after the swap, when the servo has settled. Samples 13 and 30 stopped in the transient's operating point at Q1's self-heating model, which the earlier netlist passed, and ran once the lock bench set the core HBTs' thermal nodes near 2 K (doc/sr_tia.rst). The rows stay listed in ``signoff/pending``.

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
offset      (2 V_t - 4 e) / (2 (V_t + e)) - 1 with e the servo residual     below; follower and track-and-hold without offset
injection   C_u switch channel charge at turn-off, against C_u V_t           half of the channel charge to each side
timing      TEST/(2T) - 1 + c_lo (1/2 - CU1/T) + c_x (1/2 - CU2/T)           c_lo = C_u/(C_LO + C_u), c_x = C_u/(C_X + C_int + C_u); linear sawtooth on LO and X
=========== =============================================================== ==========================================

The timing term is the largest one. LO and X each carry a sawtooth, from the C_u charge and from the element current, and C_u leaves each node at the end of its own window. The sample equals the node's mean only when the window is exactly half a cycle long. With CU1 and CU2 near 8.6 ns of the 10 ns half cycle, each nanosecond short moves the lock by about 1.4 %. The loop gain per strobe, g = 2 C_u V_t eta / (C_int V_ov), is printed beside the terms and is not added to them, because an integrating loop has no static error from a finite gain. eta = 1 - exp(-T / (2 R_on C_H)) is the gate transfer in one Z2 cycle, with VG taken as a stiff source.

Not modelled: the V_REF node's own impedance, a mismatch between the rail source and sink currents and the amplifier's second pole.

Servo, fixed charges and window position
----------------------------------------

The prediction carries the residual offset of the summing node with the offset servo, three fixed charges of the drive node and the gate switch, and the place of the CU2 windows in the frame. Two further decks per corner supply them. ``pretune_servo`` holds the integrator's amplifier with its nulling pair and the servo's OTA at DC, with O at the lock gate voltage, and reads the switches of the servo at NA's level. ``pretune_drive`` holds element B in its pretune state with X on V_REF, lets TEST fall on one copy of PTO and ZERO fall on another (100 ps edges), and reads PTO twice after each edge. ``pretune_clock`` also measures the ZERO gaps, both CU2 windows from TEST's rise, the AZ window and the edges of element B's gate switch and dummy. The C_u top plate and C_u switch charge are the terms top plate and injection. The injection term now takes the channel of all fingers of the C_u switch, because ``lp_cox`` of the kit's PSP model is that of one finger.

============ ======================================================================== ==================================================
term         value                                                                    assumptions
============ ======================================================================== ==================================================
offset       (2 V_t - 4 e) / (2 (V_t + e)) - 1, with e the servo residual             element at HI - X in the two test cycles and at V_REF - X in Z1 and Z2, C_u moving X - LO twice
float        Q = v tau / (R_p + R_z) (1 - exp(-t_f / tau))                            PTO decays through the element with the tau of its readings, the share R_z / (R_p + R_z) is passed anyway once ZERO closes
gap          the same with the drive switch R_d and the gap t_g before TEST            ZERO's charge on the floating PTO
gate         k (q_s s_open + q_d s_dummy - (q_s + q_d) s_close)                       GO rides on D through C_H (k = C_H / (C_H + C_g)), s is the share of a charge on D that reaches X at the time of each edge, the IN side adds nothing over a frame
timing       the window term above plus the CU2 position                              CU2 windows where clockgen puts them against the same lengths from mid-cycle, in the frame model of the summing term
============ ======================================================================== ==================================================

Every fixed charge Q per frame enters as 1/(1 - Q/(2 C_u V_t)) - 1. In the float term v is PTO less X where the drive switch has let go (half an edge after TEST's crossing), R_p is the path from PTO through the element to X (``r_zero`` of the chord deck) and R_z the ZERO switch. The gate switch and dummy charges q_s and q_d are those of ``niltra hold`` (half the channel plus the overlap times VDD for the switch, the whole channel and both overlaps for the dummy). A charge on D reaches X by R_z + R_po over R_z + R_p while ZERO is on (R_po the element's pretune switch), in full where PTO floats long against tau, and by R_d + R_po over R_d + R_p while TEST is on.

The servo residual e is the sum of four parts.

============= ============================================================================= ======================================
part          value                                                                         readings
============= ============================================================================= ======================================
stored level  -a / (A - 1/k)                                                                NA - V_REF in AZ (a), OTA gain A
servo level   -(n / k) / (A - 1/k)                                                          X - V_REF with CM at V_REF (n) and dX/dCM (k)
NA charge     (q_start f / C_NA + q_end / C_store) / (1 - f), f = exp(-t_AZ g_m / C_NA)     channel charge and overlap of the hold switch, the link and the store switch
CM charge     -q_CM / (g_m (T_frame - t_AZ))                                                the same
============= ============================================================================= ======================================

NA does not settle in one AZ window (C_NA/g_m is 16 to 33 ns against 8 to 10 ns), so the charge that AZ's start leaves on NA and the step that AZ's end adds to the stored level are both held in part from frame to frame, by 1/(1 - f). The CM part is the mean OTA current that puts back on CM, outside AZ, what the switches take from it every frame. The charges follow from one rule: AZ's own switch acts before the AZ_N switches at both edges, a closing switch draws its channel from the node it joins, and an opening one gives half to each side. Two stores are known. With a half-size dummy on NA (study/autozero), q_end is the dummy's charge less the hold switch's. With the bottom-plate switch on CB, q_end is taken as zero. That switch opens into V_REF, whose impedance is far below that of CB through the hold capacitor to the follower, and nothing else at AZ's end reaches the stored level. The spread of e over mismatch samples adds the input offsets of the amplifier (divided by k), the nulling pair and the OTA, each from the kit's Pelgrom coefficients (delvto and factuo of ``sg13g2_moshv_mismatch.lib``) and divided by A, and the threshold spread of the three servo switches. The lock spread is 3/V_t times it, and the range of 40 samples is taken as 2.2 lock sigma either side of the total.

Results
~~~~~~~

The run of 2026-12-23 (``niltra pretune design/sr_tia.yaml --lock`` on the sizing point of this commit) gave the terms below, in % of R.

============ ======= ======= =======
term         tt      slow    fast
============ ======= ======= =======
chord        -0.18   -0.78   +0.51
switches     -0.21   -0.48   -0.09
rails        +0.30   +0.15   +0.32
summing      -0.12   -0.05   -0.17
top plate    -0.36   -0.33   -0.39
injection    -0.30   -0.26   -0.34
offset       -14.09  -16.20  -12.53
float        -4.70   -3.31   -5.72
gap          -0.99   -0.76   -1.10
gate         -0.24   -0.24   -0.22
timing       +1.94   +3.07   +1.18
total        -18.93  -19.20  -18.54
============ ======= ======= =======

==================================== ============ ============ ============
figure                               tt           slow         fast
==================================== ============ ============ ============
servo residual e                     +2453 uV     +3126 uV     +1960 uV
of it, NA charge at AZ's start       +2353 uV     +3035 uV     +1855 uV
of it, CM charge                     +122 uV      +131 uV      +116 uV
of it, stored and servo level        -23 uV       -40 uV       -11 uV
sigma of e                           39 uV        52 uV        30 uV
lock sigma                           0.23 %       0.29 %       0.20 %
float charge (% of 2 C_u V_t)        -4.93        -3.43        -6.06
gap charge                           -1.00        -0.77        -1.11
gate charge                          -0.24        -0.24        -0.22
float, gap, AZ from clockgen (ns)    1.59, 1.08,  2.18, 1.49,  1.12, 0.71,
                                     8.36         7.67         8.93
==================================== ============ ============ ============

The total is outside the +-2 % rows at every corner, and it misses the lock bench by 17 to 23 % of R (+1.03 and -0.37 % at tt, +3.60 and -2.12 % at slow, +1.23 and +1.32 % at fast in ``signoff sim`` runs of the same day, and +1.07 to +3.88 % and -1.73 to +1.79 % in the CI run of 69da557). Nearly all of the miss is the NA charge at AZ's start. The model holds the charge that the close switch draws from NA as it closes, 2 to 3 mV once held over frames, while the block's X stays within 0.1 mV of V_REF at tt with NA started at its settled level. The model of that charge is therefore wrong in size, and the prediction does not yet know the servo (pending ``niltra:predict:lock_error``). The float term is the next part, because clockgen's float after TEST is now 1.1 to 2.2 ns against tau of 0.4 to 0.5 ns.

Checks against the studies
~~~~~~~~~~~~~~~~~~~~~~~~~~

The servo model was evaluated on the store that study/autozero ran on 2026-12-23 (a copy of the sizing point with a 0.3 um dummy and 2 pF, tt, AZ 10 ns, with the ``pretune_servo`` deck and the functions above; the script was not kept). It gives e = -116 uV, of which -83 uV is the NA charge, and a sigma of 33 uV (lock sigma 0.20 %). The study measured +143 uV at seed 0 and +25 to +220 uV over seeds 1 to 7 (``run.py drawn --seeds 0,...,7 --strobes 30 --mismatch amplifier``). The model is therefore 259 uV low at seed 0, which is 1.6 % of lock. Its spread is under half the measured one, since the seven lock shifts of -0.445 to +0.786 % point to a sigma of about 0.45 %. The same model, with the 1 um link of the study's scratch runs (its channel and overlap scaled by width from the hold switch's readings), gives -2.08 mV at 40 uA and a 10 ns window and -1.21 mV with an 18 ns window, against -2.12 and -1.3 mV measured, so the held part of the NA charge accounts for the dependence on the window that the study had not traced. The measured lock shifts follow -3.3 (delta e)/V_t against the -3 of the frame.

study/fixed_charges measured its charges on the clockgen windows of commit 70c27f6 (float 0.649, 0.911 and 0.467 ns). At those floats the float term's charge is -3.73, -3.05 and -3.83 % of 2 C_u V_t against -3.43, -3.01 and -3.58 % measured, and at slow the gap term gives -0.76 % for a gap of 1.43 ns against -1.02 % measured. The gate term's -0.24 % compares with -0.35, -0.03 and -0.41 %, on edges of another clockgen. The C_u top plate and injection add to -0.66, -0.59 and -0.73 %, against +0.74, +0.81 and +0.80 % measured with X held, so that term misses in sign. study/window_shift moved CU2 by 1 ns at constant length and read -0.54 % (tt) and -0.66 % (slow) per ns. The frame model gives -0.27 and -0.33 % per ns, so the CU2 position term carries about half of the effect.

Comparison with the block
~~~~~~~~~~~~~~~~~~~~~~~~~

``niltra compare SIZING --lock`` sets the predicted total beside every value of a corner row that reads the lock bench (lock_error_a), and sets the predicted least and greatest of 40 samples beside the least and greatest value of lock_error_a_mc and lock_error_b_mc. Each is judged with the bar above, and every row outside its bar is marked and listed by name at the end. A missing or garbled line, a sample row with other than its samples' count of values, or samples at more than one corner stops the command. ``--block`` compares the corner rows only.

Not modelled or not run: the link's charge where AZ_N overlaps the hold switch's own edge, the edge rates of clockgen in the drive deck (100 ps there), the servo input switches (equal switches at equal levels, so their charge cancels to first order), the mismatch of the rail currents and rail resistors, which the sample range leaves out, and the servo's settling from the bench's start.

``niltra compare SIZING --lock`` reads the lock bench's err_a_pct and err_b_pct from the rows that hold them in the sign-off's ``build/signoff/sr_tia/spec/values.csv`` and sets the predicted total beside every measured value. The bar is 15 % of the measured error or 0.25 % of R, whichever is larger, because a relative bar on an error near zero says nothing. The floor is one eighth of the +-2 % limit. A missing file, a line that does not parse, a corner without a value or a missing prediction stops the command.
