# The design point of equation (24) at its edges with V_GS = 3 V_T (theta = 0.5).
#
# T/T_G = 1e-3 and T_G/T_F = 1e6, taken as T = 1000 s, T_G = 1e6 s, T_F = 1 s.
# 1 - e^(-1e-3) = 1e-3 - 0.5e-6 + 1.7e-10 = 9.995002e-4, e^(-1e-3) = 0.9990005
#
# (16) C_0 = (1e6 (1.5)(-9.995002e-4) + 0.5 (1000)) / (1000 (1))
#          = (-1499.2503 + 500) / 1000 = -0.9992503
#
# (22) gamma_1 = 1000 (9.995002e-4)(1.5) / (1 (4 pi^2)) = 1.4992503 / 39.478418 = 0.0379765
#      gamma_2 = gamma_1 / 4 = 0.0094941
#
# (21) the root is sqrt(1 + (2 pi k 1000)^2) = 2 pi k 1000 (1 + 1.3e-8 / k^2),
#      so (21) equals (22) to seven digits here
#
# (23) 1.5 (9.995002e-4) / (0.9990005 (1.5) - 0.5) = 1.4992503e-3 / 0.9985008 = 1.501501e-3
point:
  period: 1000.0
  gate_tau: 1.0e+6
  filter_tau: 1.0
  theta: 0.5
expect:
  coefficient_zero: -0.9992503
  sidelobe:
    1: 0.0379765
    2: 0.0094941
  sidelobe_approx:
    1: 0.0379765
    2: 0.0094941
  error_bound: 1.501501e-3
tolerance: 2.0e-6
