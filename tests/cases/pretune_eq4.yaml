# Equation (4): theta_R = 30 degrees, C_R = 5 pF, C_F = 1 pF, omega_R = 2 pi 10 kHz.
#   tan 30 = 0.577350, C_R / C_F = 5, omega_R = 62831.85 rad/s
#   omega_0 = 5 x 62831.85 / 0.577350 = 314159.3 / 0.577350 = 5.44140e5 rad/s
equation: 4
inputs:
  theta_r: 30.0
  c_r: 5.0e-12
  c_f: 1.0e-12
  omega_r: 62831.85307179586
expected: 5.44140e+5
tolerance: 1.0e-5
