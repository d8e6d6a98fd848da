# Lock condition with a negative C_u, which must be refused.
equation: lock
inputs:
  f_c: 50.0e+6
  c_u: -4.76e-12
expected: 4201.68
tolerance: 1.0e-5
