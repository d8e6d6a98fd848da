# VDD/2 crossings (ns) of a run of benches/clockgen.sp, written by tests/test_clockgen.py
# run: signoff sim signoff/sr_tia.toml clockgen --corner tt --schematic --out /tmp/cgcut/cut6/tt -j 1
# case: PYTHONPATH=. .venv/bin/python tests/test_clockgen.py DATA VDD RUN > CASE
end: 350.0
signals:
  clk: {start: 0, edges: [10.05, 20.05, 30.05, 40.05, 50.05, 60.05, 70.05, 80.05, 90.05, 100.05, 110.05, 120.05, 130.05, 140.05, 150.05, 160.05, 170.05, 180.05, 190.05, 200.05, 210.05, 220.05, 230.05, 240.05, 250.05, 260.05, 270.05, 280.05, 290.05, 300.05, 310.05, 320.05, 330.05, 340.05]}
  test: {start: 0, edges: [32.217, 72.219, 112.217, 152.219, 272.217, 312.219]}
  zero: {start: 1, edges: [31.227, 72.868, 111.22, 152.801, 271.205, 312.869]}
  cu1: {start: 0, edges: [32.047, 40.368, 51.9, 60.367, 112.044, 120.368, 131.9, 140.367, 272.019, 280.354, 291.851, 300.354]}
  cu2: {start: 0, edges: [41.711, 50.385, 61.71, 70.381, 121.711, 130.385, 141.71, 150.381, 281.7, 290.385, 301.7, 310.381]}
  trk_n: {start: 0, edges: [10.149, 80.242, 90.149, 160.242, 170.149, 240.242, 250.149, 320.242, 330.149]}
  az: {start: 0, edges: [12.055, 20.534, 92.04, 100.534, 332.001, 340.531]}
  tra: {start: 1, edges: [211.122]}
  trb: {start: 0, edges: [191.646]}
  pta: {start: 0, edges: [231.618]}
  ptb: {start: 1, edges: [171.188]}
  gsa: {start: 0, edges: [254.491, 271.684, 334.483]}
  gsa_n: {start: 1, edges: [252.089, 271.027, 332.081]}
  gsb: {start: 0, edges: [14.523, 31.749, 94.503, 111.726]}
  gsb_n: {start: 1, edges: [12.119, 31.087, 92.1, 111.066]}
  j0: {start: 1, edges: [10.459, 50.455, 90.461, 130.455, 170.45, 210.42, 250.457, 290.446, 330.461]}
  j1: {start: 1, edges: [30.8, 70.774, 110.785, 150.759, 190.671, 230.631, 270.756, 310.727]}
  k0: {start: 0, edges: []}
  k1: {start: 1, edges: [71.28]}
  k2: {start: 1, edges: [151.381]}
  k3: {start: 1, edges: [231.149]}
  k4: {start: 1, edges: [311.312]}
  sel: {start: 0, edges: [192.35]}
