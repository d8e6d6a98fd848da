# Just inside the droop limit. With theta = 0.5 the FET stays on while
# e^(-T/T_G) (1.5) > 0.5, that is T/T_G < ln 3 = 1.0986123.
#
# T/T_G = 1.09, e^(-1.09) = 0.3362165
# (23) 1.5 (1 - 0.3362165) / (0.3362165 (1.5) - 0.5) = 0.9956752 / 0.0043247 = 230.23
point:
  period: 1.09
  gate_tau: 1.0
  filter_tau: 1.0
  theta: 0.5
expect:
  error_bound: 230.23
tolerance: 1.0e-4
