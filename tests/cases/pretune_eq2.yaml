# Equation (2): theta_R = 45 degrees, C_R = 10 pF, omega_R = 1e6 rad/s.
#   tan 45 = 1, C_R omega_R = 1e-11 x 1e6 = 1e-5 S
#   R_FEQ = 1 / 1e-5 = 100 kohm
equation: 2
inputs:
  theta_r: 45.0
  c_r: 10.0e-12
  omega_r: 1.0e+6
expected: 1.0e+5
tolerance: 1.0e-9
