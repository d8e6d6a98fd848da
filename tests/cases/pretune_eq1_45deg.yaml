# Equation (1) of the SR paper with the practical choice given beside it
# (theta_D0 = 45 degrees, theta_R = 0, alpha = 1) and omega_R = 2 pi 1 kHz.
#   90 - 45 + 0 = 45 degrees, tan 45 = 1
#   R C_u = 1 / (1 x 2 pi x 1000) = 1 / 6283.19 = 1.59155e-4 s
equation: 1
inputs:
  theta_d0: 45.0
  theta_r: 0.0
  alpha: 1.0
  omega_r: 6283.185307179586
expected: 1.59155e-4
tolerance: 1.0e-5
