# Equation (1) with a quadrature detector (theta_D0 = 90 degrees), theta_R = 30
# degrees, alpha = 2 and omega_R = 1e4 rad/s.
#   90 - 90 + 30 = 30 degrees, tan 30 = 1/sqrt(3) = 0.577350
#   R C_u = 0.577350 / (2 x 1e4) = 2.88675e-5 s
equation: 1
inputs:
  theta_d0: 90.0
  theta_r: 30.0
  alpha: 2.0
  omega_r: 1.0e+4
expected: 2.88675e-5
tolerance: 1.0e-5
