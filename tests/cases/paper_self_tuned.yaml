# Band-pass example of the self-tuned filter paper, derived from its formulas as below.
#
# Sensitivities, with h = R_2/R_4 = 49 and Q = 10:
#   W_o goes as (R_2 R_4)^(-1/2), so S(W_o, R_2) = -1/2
#   S(Q, R_b) = 1 + 2 R_b/(R_1 h - 2 R_b) = 1 + 2Q/sqrt(h) = 1 + 20/7 = 3.857143
#
# Steps, with R_nom = 3/4 R_t and the array spanning R_t/2 to R_t:
#   dR_2/R_t2 = 0.01 / (-1/2) * 3/4 = -0.015, steps = 0.5/0.015 = 33.333, 2^6 = 64 > 33.3
#   dR_b/R_bnom = 0.05 / 3.857143 = 0.0129630
#   dR_b/R_tb = 0.0129630 * 3/4 = 0.0097222, steps = 0.5/0.0097222 = 51.429, 2^6 = 64 > 51.4
#
# Phase of the band-pass, written as -atan(Q (W/W_0 - W_0/W)) which equals the
# two-pole form:
#   W_0 up 1 %, W = 1:  Q (1/1.01 - 1.01) = 10 (0.990099 - 1.01) = -0.199010
#                       atan(0.199010) = 11.2554 deg
#   Q test at W = 1.05 W_0: 1.05 - 1/1.05 = 0.0976190
#     Q = 10:    atan(0.976190) = 44.3097 deg
#     Q = 10.5:  atan(1.025000) = 45.7073 deg
#     Q = 10.2:  atan(0.995714) = 44.8770 deg
#
# Voltage shift for a 1 V peak input:
#   1000 sin(11.2554 deg) = 195.18 mV
#   1000 (sin 45.7073 - sin 44.3097) = 1000 (0.715782 - 0.698536) = 17.245 mV
sensitivity_wo: -0.5
sensitivity_q: 3.857143
steps_wo: 33.333
steps_q: 51.429
bits: 6
phase_wo: 11.2554
phase:
  10.0: -44.3097
  10.5: -45.7073
  10.2: -44.8770
volts_wo: 195.18
volts_q: 17.245
tolerance: 1.0e-4
