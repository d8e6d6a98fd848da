# VDD/2 crossings (ns) of a run of benches/clockgen.sp, written by tests/test_clockgen.py
# run: signoff sim signoff/sr_tia.toml clockgen --corner fast --schematic --out /tmp/cg3_fast (bench step 20 ps)
# case: PYTHONPATH=. .venv/bin/python tests/test_clockgen.py DATA VDD RUN > CASE
end: 350.0
signals:
  clk: {start: 0, edges: [10.05, 20.05, 30.05, 40.05, 50.05, 60.05, 70.05, 80.05, 90.05, 100.05, 110.05, 120.05, 130.05, 140.05, 150.05, 160.05, 170.05, 180.05, 190.05, 200.05, 210.05, 220.05, 230.05, 240.05, 250.05, 260.05, 270.05, 280.05, 290.05, 300.05, 310.05, 320.05, 330.05, 340.05]}
  test: {start: 0, edges: [31.582, 71.648, 111.582, 151.648, 271.582, 311.648]}
  zero: {start: 1, edges: [30.927, 72.105, 110.917, 152.052, 270.901, 312.107]}
  cu1: {start: 0, edges: [31.512, 40.291, 51.316, 60.291, 111.506, 120.291, 131.316, 140.291, 271.489, 280.28, 291.279, 300.28]}
  cu2: {start: 0, edges: [41.286, 50.325, 61.292, 70.321, 121.286, 130.325, 141.292, 150.321, 281.277, 290.325, 301.283, 310.321]}
  trk_n: {start: 0, edges: [10.344, 81.337, 90.332, 161.333, 170.329, 241.306, 250.332, 321.337, 330.332]}
  az: {start: 0, edges: [11.4, 20.417, 91.379, 100.417, 331.379, 340.417]}
  tra: {start: 1, edges: [210.89]}
  trb: {start: 0, edges: [191.24]}
  pta: {start: 0, edges: [231.201]}
  ptb: {start: 1, edges: [170.894]}
  gsa: {start: 0, edges: [252.904, 271.202, 332.904]}
  gsa_n: {start: 1, edges: [251.267, 270.756, 331.268]}
  gsb: {start: 0, edges: [12.934, 31.254, 92.904, 111.235]}
  gsb_n: {start: 1, edges: [11.297, 30.804, 91.268, 110.787]}
  j0: {start: 1, edges: [10.389, 50.402, 90.368, 130.402, 170.361, 210.378, 250.364, 290.394, 330.367]}
  j1: {start: 1, edges: [30.617, 70.594, 110.605, 150.582, 190.521, 230.487, 270.582, 310.557]}
  k0: {start: 0, edges: []}
  k1: {start: 1, edges: [70.937]}
  k2: {start: 1, edges: [151.02]}
  k3: {start: 1, edges: [230.846]}
  k4: {start: 1, edges: [310.927]}
  sel: {start: 0, edges: [191.77]}
