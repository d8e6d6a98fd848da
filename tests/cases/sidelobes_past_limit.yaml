# Just past the droop limit. T/T_G = 1.1 is above ln 3 = 1.0986123 for
# theta = 0.5, so the gate falls below V_T before the period ends.
point:
  period: 1.1
  gate_tau: 1.0
  filter_tau: 1.0
  theta: 0.5
