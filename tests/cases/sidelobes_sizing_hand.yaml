# One corner of a sizing point, mapped onto section IV of the SR paper.
#
# f_c = 50 MHz, C_F = 0.08 pF against C_u = 4.8 pF, so T_F = R_F C_F = 0.08 / (4.8 x 50e6) = 3.333333e-10 s.
# V_T = 0.8 V and V_ov = 0.2 V, so theta = 4 and the held V_GS is 1.0 V.
# C_H = 2 pF and I_leak = 2 pA, so T_G = 2e-12 x 1.0 / 2e-12 = 1 s.
# T_F 4 pi^2 = 3.333333e-10 x 39.478418 = 1.3159473e-8
#
# divide 40: T = 40 / 50e6 = 0.8 us, 1 - e^(-8e-7) = 7.9999968e-7
#   (22) gamma_1 = 0.8e-6 (7.9999968e-7)(5) / 1.3159473e-8 = 3.1999987e-12 / 1.3159473e-8 = 2.431707e-4
#        20 log10(2.431707e-4) = -72.28 dB; (21) agrees to 1e-12 since 2 pi T_G / T = 7.85e6
#   (23) 5 (7.9999968e-7) / (0.9999992 (5) - 4) = 3.9999984e-6 / 0.999996 = 4.000014e-6
#
# divide 64: T = 64 / 50e6 = 1.28 us, 1 - e^(-1.28e-6) = 1.2799992e-6
#   (22) gamma_1 = 1.28e-6 (1.2799992e-6)(5) / 1.3159473e-8 = 8.191995e-12 / 1.3159473e-8 = 6.225170e-4
#        20 log10(6.225170e-4) = -64.12 dB
#   (23) 5 (1.2799992e-6) / (0.99999872 (5) - 4) = 6.399996e-6 / 0.9999936 = 6.400037e-6
sizing:
  f_c: 50.0
  c_u: 4.8
  c_f: 0.08
node:
  threshold: 0.8
  overdrive: 0.2
  c_h: 2.0e-12
  leak: 2.0e-12
expect:
  filter_tau: 3.333333e-10
  gate_tau: 1.0
  theta: 4.0
  40: {period: 0.8e-6, sidelobe: 2.431707e-4, decibels: -72.28, error_bound: 4.000014e-6}
  64: {period: 1.28e-6, sidelobe: 6.225170e-4, decibels: -64.12, error_bound: 6.400037e-6}
tolerance: 2.0e-6
