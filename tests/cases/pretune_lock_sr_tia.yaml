# Switched-capacitor lock, C_u R = 1/f_c, at the design point (f_c 50 MHz, C_u 4.76 pF).
#   f_c C_u = 50e6 x 4.76e-12 = 2.38e-4 S
#   R = 1 / 2.38e-4 = 4201.68 ohm
equation: lock
inputs:
  f_c: 50.0e+6
  c_u: 4.76e-12
expected: 4201.68
tolerance: 1.0e-5
