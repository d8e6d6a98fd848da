kit: [ihp-sg13g2]

sr_cell:
  triode_in: {model: sg13_hv_nmos, w: 3.26, l: 1.0, ng: 1}
