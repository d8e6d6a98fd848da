# VDD/2 crossings (ns) of a run of benches/clockgen.sp, written by tests/test_clockgen.py
# sizing: weak_n and weak_p at L 3 um and test_p at W 9 um, the sizing before the GSx inverters were slowed
# run: signoff sim signoff/sr_tia.toml clockgen --corner fast --schematic --out /tmp/cgh_fast -j 1, then its run.sp rerun with ngspice -b after its tran line was changed to 'tran 200p $&stop 0 20p'
# case: PYTHONPATH=. .venv/bin/python tests/test_clockgen.py DATA VDD RUN > CASE
end: 350.0
signals:
  clk: {start: 0, edges: [10.05, 20.05, 30.05, 40.05, 50.05, 60.05, 70.05, 80.05, 90.05, 100.05, 110.05, 120.05, 130.05, 140.05, 150.05, 160.05, 170.05, 180.05, 190.05, 200.05, 210.05, 220.05, 230.05, 240.05, 250.05, 260.05, 270.05, 280.05, 290.05, 300.05, 310.05, 320.05, 330.05, 340.05]}
  test: {start: 0, edges: [31.581, 71.659, 111.581, 151.659, 271.581, 311.659]}
  zero: {start: 1, edges: [30.928, 72.115, 110.918, 152.062, 270.901, 312.117]}
  cu1: {start: 0, edges: [31.512, 40.291, 51.316, 60.291, 111.506, 120.291, 131.316, 140.291, 271.489, 280.28, 291.279, 300.28]}
  cu2: {start: 0, edges: [41.286, 50.325, 61.292, 70.321, 121.286, 130.325, 141.292, 150.321, 281.277, 290.325, 301.283, 310.321]}
  trk_n: {start: 0, edges: [10.344, 81.337, 90.332, 161.333, 170.329, 241.306, 250.332, 321.337, 330.332]}
  az: {start: 0, edges: [11.4, 20.417, 91.379, 100.417, 331.379, 340.417]}
  tra: {start: 1, edges: [210.89]}
  trb: {start: 0, edges: [191.24]}
  pta: {start: 0, edges: [231.201]}
  ptb: {start: 1, edges: [170.894]}
  gsa: {start: 0, edges: [252.262, 271.036, 332.263]}
  gsa_n: {start: 1, edges: [251.139, 270.744, 331.139]}
  gsb: {start: 0, edges: [12.292, 31.087, 92.263, 111.068]}
  gsb_n: {start: 1, edges: [11.168, 30.791, 91.139, 110.774]}
  j0: {start: 1, edges: [10.389, 50.402, 90.368, 130.402, 170.361, 210.378, 250.364, 290.394, 330.367]}
  j1: {start: 1, edges: [30.618, 70.594, 110.605, 150.582, 190.521, 230.487, 270.582, 310.557]}
  k0: {start: 0, edges: []}
  k1: {start: 1, edges: [70.937]}
  k2: {start: 1, edges: [151.02]}
  k3: {start: 1, edges: [230.846]}
  k4: {start: 1, edges: [310.927]}
  sel: {start: 0, edges: [191.754]}
