# gate_tau is written with its unit
point:
  period: 1.0
  gate_tau: 1000 s
  filter_tau: 1.0e-3
  theta: 0.5
