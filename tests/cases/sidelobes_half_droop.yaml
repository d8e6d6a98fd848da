# Gate droops to half its overdrive in one period, theta = 0.
#
# T = 1 s, T_G = 1/ln 2 = 1.4426950 s, T_F = 1 s, so e^(-T/T_G) = 1/2 exactly.
#
# (16) C_0 = T_G (1 + 0)(1/2 - 1) / (T T_F) = -T_G/2 = -1/(2 ln 2) = -0.7213475
#
# (17) for k = 1 the denominator is 1 + j 2 pi T_G / T = 1 + j 2 pi / ln 2 = 1 + j 9.0647202
#      C_1 = -0.7213475 (1 - j 9.0647202) / (1 + 9.0647202^2)
#          = -0.7213475 (1 - j 9.0647202) / 83.169153
#          = -0.0086733 + j 0.0786207,  |C_1| = 0.7213475 / 9.1197123 = 0.0790976
#      for k = 2 the denominator is 1 + j 18.129440, 1 + 18.12944^2 = 329.67661
#      C_2 = -0.7213475 (1 - j 18.129440) / 329.67661 = -0.0021880 + j 0.0396680
#
# (21) gamma_1 = |C_1| T / (2 pi) = 0.0790976 / 6.2831853 = 0.0125888
#      gamma_2 = |C_2| T / (4 pi), |C_2| = 0.7213475 / 18.156999 = 0.0397283, gamma_2 = 0.0031615
#
# (22) gamma_k = T (1 - 1/2)(1 + 0) / (T_F 4 pi^2 k^2)
#      gamma_1 = 1 / (8 pi^2) = 0.0126651, gamma_2 = gamma_1 / 4 = 0.0031663
#
# (23) (1)(1/2) / ((1/2)(1) - 0) = 1
point:
  period: 1.0
  gate_tau: 1.4426950408889634
  filter_tau: 1.0
  theta: 0.0
expect:
  coefficient_zero: -0.7213475
  coefficient:
    1: [-0.0086733, 0.0786207]
    2: [-0.0021880, 0.0396680]
  sidelobe:
    1: 0.0125888
    2: 0.0031615
  sidelobe_approx:
    1: 0.0126651
    2: 0.0031663
  error_bound: 1.0
tolerance: 2.0e-5
