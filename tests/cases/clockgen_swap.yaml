# VDD/2 crossings (ns) of a run of benches/clockgen.sp, written by tests/test_clockgen.py
# run: signoff sim signoff/sr_tia.toml clockgen --corner tt --schematic --out /tmp/cgh_tt -j 1
# case: PYTHONPATH=. .venv/bin/python tests/test_clockgen.py DATA VDD RUN > CASE
end: 350.0
signals:
  clk: {start: 0, edges: [10.05, 20.05, 30.05, 40.05, 50.05, 60.05, 70.05, 80.05, 90.05, 100.05, 110.05, 120.05, 130.05, 140.05, 150.05, 160.05, 170.05, 180.05, 190.05, 200.05, 210.05, 220.05, 230.05, 240.05, 250.05, 260.05, 270.05, 280.05, 290.05, 300.05, 310.05, 320.05, 330.05, 340.05]}
  test: {start: 0, edges: [32.274, 72.262, 112.267, 152.271, 272.269, 312.254]}
  zero: {start: 1, edges: [31.241, 72.92, 111.244, 152.849, 271.215, 312.928]}
  cu1: {start: 0, edges: [32.098, 40.364, 51.928, 60.362, 112.079, 120.364, 131.926, 140.366, 272.047, 280.35, 291.893, 300.35]}
  cu2: {start: 0, edges: [41.896, 50.419, 61.894, 70.407, 121.896, 130.412, 141.909, 150.414, 281.878, 290.413, 301.883, 310.409]}
  trk_n: {start: 0, edges: [10.449, 81.984, 90.441, 161.981, 170.44, 241.935, 250.441, 321.982, 330.441]}
  az: {start: 0, edges: [12.053, 20.531, 92.039, 100.527, 332.039, 340.527]}
  tra: {start: 1, edges: [211.212]}
  trb: {start: 0, edges: [191.67]}
  pta: {start: 0, edges: [231.636]}
  ptb: {start: 1, edges: [171.207]}
  gsa: {start: 0, edges: [253.462, 271.458, 333.463]}
  gsa_n: {start: 1, edges: [251.793, 271.006, 331.794]}
  gsb: {start: 0, edges: [13.504, 31.524, 93.463, 111.507]}
  gsb_n: {start: 1, edges: [11.837, 31.059, 91.793, 111.044]}
  j0: {start: 1, edges: [10.521, 50.52, 90.488, 130.519, 170.48, 210.494, 250.485, 290.509, 330.488]}
  j1: {start: 1, edges: [30.816, 70.783, 110.803, 150.769, 190.693, 230.649, 270.775, 310.736]}
  k0: {start: 0, edges: []}
  k1: {start: 1, edges: [71.25]}
  k2: {start: 1, edges: [151.383]}
  k3: {start: 1, edges: [231.149]}
  k4: {start: 1, edges: [311.258]}
  sel: {start: 0, edges: [192.422]}
