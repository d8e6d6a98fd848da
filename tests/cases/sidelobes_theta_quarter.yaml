# Second sidelobe with a threshold term, theta = 0.25.
#
# T = 1 s, T_G = 1/ln 2 = 1.4426950 s, T_F = 2 s, so e^(-T/T_G) = 1/2.
#
# (16) C_0 = (1.4426950 (1.25)(-1/2) + 0.25 (1)) / (1 (2))
#          = (-0.9016844 + 0.25) / 2 = -0.3258422
#
# (17) k = 2, scale = 1.4426950 (1.25)(-1/2) / 2 = -0.4508422
#      denominator 1 + j 4 pi / ln 2 = 1 + j 18.129440, 1 + 18.12944^2 = 329.67661
#      C_2 = -0.4508422 (1 - j 18.129440) / 329.67661 = -0.0013675 + j 0.0247925
#
# (21) gamma_2 = |C_2| / (4 pi) = (0.4508422 / 18.156999) / 12.566371 = 0.0248302 / 12.566371 = 0.0019759
#
# (22) gamma_2 = 1 (1/2)(1.25) / (2 (4 pi^2)(4)) = 0.625 / 315.82734 = 0.0019789
#
# (23) 1.25 (1/2) / ((1/2)(1.25) - 0.25) = 0.625 / 0.375 = 1.6666667
point:
  period: 1.0
  gate_tau: 1.4426950408889634
  filter_tau: 2.0
  theta: 0.25
expect:
  coefficient_zero: -0.3258422
  coefficient:
    2: [-0.0013675, 0.0247925]
  sidelobe:
    2: 0.0019759
  sidelobe_approx:
    2: 0.0019789
  error_bound: 1.6666667
tolerance: 2.0e-5
