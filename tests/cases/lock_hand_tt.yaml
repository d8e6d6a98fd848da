# Lock error terms (b) and (g) of the pretune loop at tt, worked from the figures below.
#
# Sizing and loop figures:
#   f_c 50 MHz (T 20 ns), C_u 4.76 pF, V_t 100 uA x 500 ohm = 50 mV
#   R = 1/(f_c C_u) = 1/(50e6 x 4.76e-12) = 1/2.38e-4 = 4201.68 ohm
#   drive switch (W 40 L 0.45 ng 8) 83 ohm at tt
#   rail switch (W 20 L 0.45 ng 4) 141 ohm, kit model at LO = V_REF - V_t (pretune_parts deck, tt)
#   C_int 2.0 pF and C_H 2.0 pF drawn
#   sr_cell gate switch 4470 ohm at V_G 1.871 V (pretune_parts deck, tt)
#   V_ov = R_F1/R = 931/4202 = 0.22156 V (doc/niltra.rst, element fit at tt)
#
# (b) drive switch drop against the rail switch drop
#   element current   I_e  = V_t/R = 0.05 x 2.38e-4              = 11.900 uA
#   low rail current  I_LO = C_u V_t f_c x 2/4
#                          = 4.76e-12 x 0.05 x 50e6 / 2            =  5.950 uA
#   drive drop        83 ohm x 11.900 uA                           =  0.98770 mV
#   rail switch drop  141 ohm x 5.950 uA                           =  0.83895 mV
#   term = (0.83895 - 0.98770) / 50                                = -0.2975 %
#   The drive drop lowers the element's voltage, so the loop sets R low, and the rail switch drop
#   lowers C_u's swing, so the loop sets R high. Leaving out the 2/4 gives +1.38 %, a sign error +0.30 %.
#
# (g) loop gain per strobe
#   tau = R_on x 2 C_H = 4470 x 4.0e-12                            = 17.88 ns
#   eta = 1 - exp(-T/tau) = 1 - exp(-1.11857) = 1 - 0.32675         =  0.67325
#   g = 2 C_u V_t eta / (C_int V_ov)
#     = 2 x 4.76e-12 x 0.05 x 0.67325 / (2.0e-12 x 0.22156)
#     = 0.32046e-12 / 0.44312e-12                                  =  0.7232
#   One test cycle instead of two gives 0.36, and C_H in place of 2 C_H gives eta 0.893 and g 0.96.
switches:
  inputs: {r_drive: 83.0, r_rail_switch: 141.0, resistance: 4201.68, c_u: 4.76e-12, f_c: 50.0e+6, v_t: 0.05}
  expected: -0.002975
transfer:
  inputs: {r_gate: 4470.0, c_hold: 2.0e-12, f_c: 50.0e+6}
  expected: 0.67325
gain:
  inputs: {c_u: 4.76e-12, v_t: 0.05, c_int: 2.0e-12, overdrive: 0.22156}
  expected: 0.7232
tolerance: 1.0e-3
