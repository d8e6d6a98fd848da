# VDD/2 crossings (ns) of the tt run of benches/clockgen.sp, written by edges() in tests/test_clockgen.py
end: 270.0
signals:
  clk: {start: 0, edges: [10.05, 20.05, 30.05, 40.05, 50.05, 60.05, 70.05, 80.05, 90.05, 100.05, 110.05, 120.05, 130.05, 140.05, 150.05, 160.05, 170.05, 180.05, 190.05, 200.05, 210.05, 220.05, 230.05, 240.05, 250.05, 260.05]}
  test: {start: 0, edges: [14.493, 54.473, 94.494, 134.464, 254.484]}
  zero: {start: 1, edges: [12.274, 55.959, 92.251, 135.939, 252.253]}
  cu1: {start: 0, edges: [12.087, 20.713, 32.096, 40.691, 92.088, 100.702, 112.105, 120.713, 252.112, 260.714]}
  cu2: {start: 0, edges: [22.122, 30.824, 42.102, 50.838, 102.114, 110.824, 122.125, 130.823, 262.121]}
  trk_n: {start: 1, edges: [61.779, 70.662, 141.779, 150.663, 221.78, 230.662]}
  tra: {start: 1, edges: [191.536]}
  trb: {start: 0, edges: [171.614]}
  pta: {start: 0, edges: [211.614]}
  ptb: {start: 1, edges: [151.565]}
  gsa: {start: 0, edges: [231.691, 252.473]}
  gsa_n: {start: 1, edges: [232.556, 251.623]}
  gsb: {start: 1, edges: [12.462, 71.69, 92.466]}
  gsb_n: {start: 0, edges: [11.625, 72.567, 91.626]}
  freeze: {start: 0, edges: [151.72, 251.7]}
  j0: {start: 0, edges: [31.466, 71.405, 111.466, 151.405, 191.472, 231.398]}
  j1: {start: 1, edges: [11.486, 51.563, 91.487, 131.556, 171.48, 211.566, 251.486]}
  u0: {start: 0, edges: [11.322, 91.206, 171.328, 251.209]}
  u1: {start: 0, edges: [91.32, 251.208]}
  u2: {start: 1, edges: [251.208]}
  u3: {start: 1, edges: [251.208]}
  sel: {start: 0, edges: [251.279]}
