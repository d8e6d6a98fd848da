# Hand checks of the block's transimpedance and supply current at tt.
#
# Transimpedance, from the ac bench at tt without photocurrent (fresh-clone CI run of commit 7b3c5bb,
# 2026-12-23):
#   R0 of B at its held V_GS (copies at V_DS = +-1 mV)     R = 4238.14 ohm
#   amplifier gain v(OUT)/v(IN) at 1 MHz                   A = 31.794
#   Z_T = R A / (1 + A) = 4238.14 x 31.794 / 32.794        = 4108.90 ohm = 72.275 dBohm
#   bench zt_dbohm                                         = 72.259 dBohm
#   The 0.016 dB left is Q1's input conductance, which this form leaves out. R doubled or halved moves the
#   hand figure by 6 dB.
#
# Supply current, branch by branch from the mirror ratios of the sizing point with IBIAS = 50 uA, Q1's
# collector current from the same ac bench's operating point (0.9771 mA in both runs), and the pretune and clockgen currents of their
# own testbenches at tt (doc/pretune.rst, doc/clockgen.rst):
#   sr_tia split: reference through the pMOS diode, core copy, pretune copy   3 x 0.050 = 0.1500 mA
#   tia_core reference through its pMOS diode                                             0.0500 mA
#   Q1 and Q2 (R_C and the load source)                                                   0.9771 mA
#   follower sink, 20 fingers of the 50 uA diode                                          1.0000 mA
#   replica source, 5 times the pMOS diode                                                0.2500 mA
#   cascode stack and base-current copy, a quarter of the diode each          2 x 0.0125 = 0.0250 mA
#   servo tail, 4 um against 40 um of the diode                                           0.0050 mA
#   pretune (pretune_lock, idd_pretune_ma)                                                0.5000 mA
#   clockgen (clockgen bench, idd_ua)                                                     0.0791 mA
#   sum                                                                                   3.0362 mA
#   lock bench idd_ma at tt (same run)                                                   3.0415 mA
transimpedance:
  r_element_ohm: 4238.14
  gain_1m: 31.794
  hand_dbohm: 72.275
  bench_dbohm: 72.2587
  tolerance_db: 0.1
supply_current:
  branches_ma:
    split: 0.150
    core_reference: 0.050
    q1: 0.9771
    follower: 1.000
    replica: 0.250
    stack_and_copy: 0.025
    servo: 0.005
    pretune: 0.500
    clockgen: 0.0791
  hand_ma: 3.0362
  bench_ma: 3.04149
  tolerance: 0.05
