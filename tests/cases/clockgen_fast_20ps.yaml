# VDD/2 crossings (ns) of a run of benches/clockgen.sp, written by tests/test_clockgen.py
# run: signoff sim signoff/sr_tia.toml clockgen --corner fast --schematic --out /tmp/cgcut/cut6/fast -j 1
# case: PYTHONPATH=. .venv/bin/python tests/test_clockgen.py DATA VDD RUN > CASE
end: 350.0
signals:
  clk: {start: 0, edges: [10.05, 20.05, 30.05, 40.05, 50.05, 60.05, 70.05, 80.05, 90.05, 100.05, 110.05, 120.05, 130.05, 140.05, 150.05, 160.05, 170.05, 180.05, 190.05, 200.05, 210.05, 220.05, 230.05, 240.05, 250.05, 260.05, 270.05, 280.05, 290.05, 300.05, 310.05, 320.05, 330.05, 340.05]}
  test: {start: 0, edges: [31.557, 71.623, 111.557, 151.623, 271.557, 311.623]}
  zero: {start: 1, edges: [30.914, 72.079, 110.905, 152.031, 270.892, 312.081]}
  cu1: {start: 0, edges: [31.493, 40.291, 51.293, 60.291, 111.489, 120.291, 131.293, 140.291, 271.473, 280.28, 291.257, 300.28]}
  cu2: {start: 0, edges: [41.167, 50.301, 61.167, 70.298, 121.167, 130.301, 141.167, 150.298, 281.159, 290.301, 301.158, 310.298]}
  trk_n: {start: 0, edges: [10.126, 80.188, 90.126, 160.188, 170.126, 240.188, 250.126, 320.188, 330.126]}
  az: {start: 0, edges: [11.407, 20.42, 91.385, 100.42, 331.358, 340.417]}
  tra: {start: 1, edges: [210.841]}
  trb: {start: 0, edges: [191.233]}
  pta: {start: 0, edges: [231.194]}
  ptb: {start: 1, edges: [170.885]}
  gsa: {start: 0, edges: [252.957, 271.216, 332.951]}
  gsa_n: {start: 1, edges: [251.318, 270.768, 331.313]}
  gsb: {start: 0, edges: [12.973, 31.269, 92.964, 111.25]}
  gsb_n: {start: 1, edges: [11.334, 30.817, 91.324, 110.799]}
  j0: {start: 1, edges: [10.351, 50.35, 90.353, 130.35, 170.345, 210.324, 250.351, 290.344, 330.353]}
  j1: {start: 1, edges: [30.608, 70.586, 110.596, 150.574, 190.511, 230.477, 270.572, 310.55]}
  k0: {start: 0, edges: []}
  k1: {start: 1, edges: [70.93]}
  k2: {start: 1, edges: [151.002]}
  k3: {start: 1, edges: [230.834]}
  k4: {start: 1, edges: [310.956]}
  sel: {start: 0, edges: [191.735]}
