# Charge of the drive node PTO floating after TEST falls, tt, worked from the figures below.
#
# Figures:
#   pretune_drive: PTO - X = -151.3 mV 0.3 ns and -78.4 mV 0.6 ns after TEST's crossing (100 ps edge)
#   pretune_chord: PTO to X through the held element 4211.8 ohm; ZERO switch 738.2 ohm
#   pretune_clock: ZERO rises 1.591 ns after TEST falls; C_u 4.751 pF and V_t 49.76 mV
#
#   tau   = 0.3 ns / ln(151.3 / 78.4) = 0.3 / 0.657440 ns                       = 0.456315 ns
#   PTO where the drive switch has let go, 50 ps after the crossing:
#           -151.3 mV x exp(0.25 / 0.456315) = -151.3 x 1.729560 mV              = -261.68 mV
#   C_eff = tau / 4211.8 ohm = 108.3 fF, of which the share 4211.8 / (4211.8 + 738.2) = 0.85087
#   goes through the element only because PTO floats; the rest it would pass after ZERO closes anyway
#   float = 1.591 - 0.05 ns = 1.541 ns, 1 - exp(-1.541 / 0.456315)               = 0.965852
#   Q     = -261.68 mV x 0.456315 ns / 4950 ohm x 0.965852
#         = -261.68 mV x 92.1849 fF x 0.965852                                  = -23.299 fC
#   against 2 C_u V_t = 2 x 4.751 pF x 49.76 mV = 472.82 fC                      = -4.928 %
#   lock  = 1 / (1 + 0.049278) - 1                                               = -4.696 %
#   With ZERO rising as TEST falls (float 0) the charge is zero; taking the whole C_eff instead of
#   the share gives -5.79 %, and a float of 0.649 ns (clockgen of commit 70c27f6) gives -3.73 %.
decay:
  inputs: {first: -0.1513, second: -0.0784, spacing: 0.3e-9}
  expected: 0.456315e-9
start: -0.26168
charge:
  inputs: {tau: 0.456315e-9, window: 1.541e-9, resistance: 4211.8, other: 738.2}
  expected: -23.299e-15
lock:
  inputs: {c_u: 4.751e-12, v_t: 0.04976}
  expected: {share: -0.049278, term: -0.046963}
tolerance: 1.0e-3
