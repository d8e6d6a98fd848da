# Servo residual at tt with the hold switch and its dummy on NA, worked from the figures below.
#
# Deck figures (pretune_servo, tt, rounded):
#   CM at V_REF leaves X at -258 uV, and X moves -0.508 V per V of CM
#   NA sits 2.463 mV above V_REF in AZ, the OTA's gain is 130.67 and its pair's gm 64 uS
#   NA carries 2.057 pF (hold capacitor and XAP2's gate), AZ is 10 ns of the 80 ns frame
#   channel charge and overlap: hold switch 0.94 fC, 0.243 fF; link 0.47 fC, 0.121 fF; dummy 0.44 fC, 0.119 fF
#
# (1) finite gain, e = (V_CM - V_NA)/gain with V_CM - V_REF = (e - null_offset)/null_slope
#   gain - 1/null_slope = 130.67 + 1/0.508 = 130.67 + 1.968504          = 132.638504
#   stored = -2.463 mV / 132.638504                                      = -18.5693 uV
#   level  = -(-258 uV / -0.508) / 132.638504 = -507.874 uV / 132.638504 = -3.8290 uV
#
# (2) charge onto NA, VDD 2.5 V on every overlap
#   AZ rises: hold switch takes 0.94 + 0.243 x 2.5 = 1.5475 fC of electrons from NA, the link gives back
#   0.47/2 + 0.121 x 2.5 = 0.5375 fC through the closed hold switch, the dummy 0.44 + 2 x 0.119 x 2.5 = 1.035 fC
#   start = 1.5475 - 0.5375 - 1.035                                      = -0.0250 fC
#   AZ falls: end = 1.035 - (0.94/2 + 0.6075) = 1.035 - 1.0775           = -0.0425 fC
#   left in one window = exp(-10 ns x 64 uS / 2.057 pF) = exp(-0.311133) = 0.732617
#   hold = (-0.0250 x 0.732617 - 0.0425) fC / 2.057 pF / (1 - 0.732617)
#        = (-0.018315 - 0.0425) / 2.057 / 0.267383 mV = -0.029565 / 0.267383 mV
#                                                                         = -110.57 uV
#   If NA settled in every window (left 0), hold would be -0.0425/2.057 = -20.7 uV.
#
# (3) charge onto CM, put back by the OTA over the 70 ns outside AZ
#   servo = 0.2350 + 0.3025 - 0.47 = 0.0675 fC; cm = -0.0675 fC / (64 uS x 70 ns)  = -15.067 uV
#
# residual = -18.569 - 3.829 - 110.572 - 15.067                           = -148.037 uV
#
# (4) lock, the element on HI - X for 2 of the 4 cycles and on V_REF - X for the rest, V_t 50 mV
#   (2 x 50 mV + 4 x 0.148037 mV) / (2 x (50 - 0.148037) mV) - 1 = 100.592148 / 99.703926 - 1 = +0.8909 %
#   The bare -3 e/V_t gives +0.888 %; the -2 e/V_t of a frame without Z1 and Z2 would give +0.59 %.
servo:
  inputs: {null_offset: -258.0e-6, null_slope: -0.508, az_level: 2.463e-3, gain: 130.67}
  expected: {stored: -18.5693e-6, level: -3.8290e-6}
charges:
  inputs: {close: [0.94e-15, 0.243e-15], link: [0.47e-15, 0.121e-15], switch: [0.44e-15, 0.119e-15], vdd: 2.5}
  expected: {start: -0.0250e-15, end: -0.0425e-15, servo: 0.0675e-15}
hold:
  inputs: {c_hold: 2.057e-12, gm: 64.0e-6, window: 10.0e-9, frame: 80.0e-9}
  expected: {left: 0.732617, hold: -110.57e-6, cm: -15.067e-6}
residual: -148.037e-6
lock:
  inputs: {v_t: 0.05}
  expected: 0.008909
tolerance: 1.0e-3
