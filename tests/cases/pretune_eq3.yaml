# Equation (3): theta_R = 60 degrees, C_R = 10 pF, C_F = 20 pF, omega_R = 1e6 rad/s.
#   tan 60 = sqrt(3) = 1.732051
#   omega_3dB = (1e-11 x 1e6) / (2e-11 x 1.732051) = 0.5e6 / 1.732051 = 2.88675e5 rad/s
# Check: R_FEQ from (2) is 1.732051 / 1e-5 = 173.2 kohm, and 1 / (R_FEQ C_F) gives the same.
equation: 3
inputs:
  theta_r: 60.0
  c_r: 10.0e-12
  c_f: 20.0e-12
  omega_r: 1.0e+6
expected: 2.88675e+5
tolerance: 1.0e-5
