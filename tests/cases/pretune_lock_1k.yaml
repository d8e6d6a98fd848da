# Switched-capacitor lock at the second point, R_F = 1 kohm at f_c = 50 MHz.
#   C_u = 20 pF, f_c C_u = 50e6 x 20e-12 = 1e-3 S, R = 1000 ohm
equation: lock
inputs:
  f_c: 50.0e+6
  c_u: 20.0e-12
expected: 1000.0
tolerance: 1.0e-9
