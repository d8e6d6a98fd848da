# Equation (3) with C_F given as text, which must be refused.
equation: 3
inputs:
  theta_r: 60.0
  c_r: 10.0e-12
  c_f: twenty pF
  omega_r: 1.0e+6
expected: 2.88675e+5
tolerance: 1.0e-5
