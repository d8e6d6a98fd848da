# Equation (2) with C_R left out, which must be refused.
equation: 2
inputs:
  theta_r: 45.0
  omega_r: 1.0e+6
expected: 1.0e+5
tolerance: 1.0e-9
