# theta is left out
point:
  period: 1.0
  gate_tau: 1000.0
  filter_tau: 1.0e-3
