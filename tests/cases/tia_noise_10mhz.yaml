# Input-referred noise at 10 MHz, derived from the model's formulas (A^2/Hz).
#   4kT at 300.15 K = 1.6576e-20 J
#   R_F   4kT/R_F = 1.6576e-20 / 4200                                  = 3.9467e-24
#   I_B   2 q I_B = 2 x 1.6022e-19 x 1.3e-6                            = 4.1657e-25
#   copy  (1.6e-12)^2                                                   = 2.56e-24
#   Y_out = 1/R_F + j w c_rest, w c_rest = 2 pi 1e7 x 300e-15 = 1.8850e-5 S
#         |Y_out|^2 = (2.3810e-4)^2 + (1.8850e-5)^2                     = 5.7045e-8
#   Y     = Y_out + g_pi + j w c_pi
#         |Y|^2 = (2.3810e-4 + 4e-5)^2 + (2 pi 1e7 x 318e-15)^2         = 7.7736e-8
#   I_C   2 q I_C |Y|^2 / gm^2 = 3.2044e-22 x 7.7736e-8 / 0.028^2      = 3.1772e-26
#   r_B   4kT r_B |Y_out|^2 = 1.6576e-20 x 25 x 5.7045e-8              = 2.3639e-26
#   R_C   4kT/R_C |Y|^2 / gm^2 = 1.2751e-23 x 7.7736e-8 / 7.84e-4      = 1.2643e-27
#   sum = 6.9799e-24, density = 2.6420 pA/rtHz
inputs:
  r_f: 4200.0
  r_c: 1300.0
  r_b: 25.0
  ib: 1.3e-6
  ic: 1.0e-3
  gm: 0.028
  g_pi: 4.0e-5
  c_pi: 18.0e-15
  c_rest: 300.0e-15
  copy: 1.6e-12
  kelvin: 300.15
  frequency: 1.0e+7
expected:
  R_F: 3.9467e-24
  I_B: 4.1657e-25
  copy: 2.56e-24
  I_C: 3.1772e-26
  r_B: 2.3639e-26
  R_C: 1.2643e-27
  total: 2.6420e-12
tolerance: 1.0e-4
