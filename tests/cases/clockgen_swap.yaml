# VDD/2 crossings (ns) of the tt run of benches/clockgen.sp, written by edges() in tests/test_clockgen.py
end: 270.0
signals:
  clk: {start: 0, edges: [10.05, 20.05, 30.05, 40.05, 50.05, 60.05, 70.05, 80.05, 90.05, 100.05, 110.05, 120.05, 130.05, 140.05, 150.05, 160.05, 170.05, 180.05, 190.05, 200.05, 210.05, 220.05, 230.05, 240.05, 250.05, 260.05]}
  drvp: {start: 0, edges: [13.853, 31.963, 93.854, 111.962, 253.882]}
  drvn: {start: 0, edges: [34.152, 51.997, 114.155, 131.997]}
  zero: {start: 1, edges: [12.489, 54.206, 92.497, 134.196, 252.482]}
  cu1: {start: 0, edges: [14.232, 20.848, 34.217, 40.848, 94.233, 100.848, 114.217, 120.848, 254.228, 260.848]}
  cu2: {start: 0, edges: [24.182, 30.896, 44.184, 50.896, 104.182, 110.896, 124.184, 130.895, 264.182]}
  chop: {start: 0, edges: [34.098, 51.99, 114.099, 131.99, 194.066, 211.991]}
  chop_n: {start: 1, edges: [32.019, 54.206, 112.019, 134.196, 191.999, 214.178]}
  trk_n: {start: 1, edges: [63.842, 70.7, 143.842, 150.701, 223.842, 230.7]}
  tra: {start: 1, edges: [191.538]}
  trb: {start: 0, edges: [171.62]}
  pta: {start: 0, edges: [211.621]}
  ptb: {start: 1, edges: [151.559]}
  gsa: {start: 0, edges: [234.06, 241.761]}
  gsa_n: {start: 1, edges: [234.912, 240.896]}
  gsb: {start: 0, edges: [74.046, 81.719]}
  gsb_n: {start: 1, edges: [74.933, 80.896]}
  freeze: {start: 0, edges: [151.811, 251.84]}
  j0: {start: 0, edges: [31.626, 71.578, 111.629, 151.569, 191.613, 231.55]}
  j1: {start: 1, edges: [11.681, 51.738, 91.68, 131.733, 171.663, 211.721, 251.678]}
  u0: {start: 0, edges: [11.325, 91.209, 171.332, 251.212]}
  u1: {start: 0, edges: [91.324, 251.211]}
  u2: {start: 1, edges: [251.211]}
  u3: {start: 1, edges: [251.212]}
  sel: {start: 0, edges: [251.282]}
