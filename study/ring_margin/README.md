# Period ring: KLB against the close of K0's master

When K4 rises at the start of Z1, KLB falls, and K0's master must have closed before that fall reaches it, or the
ring skips s5. `run.sh` has signoff write the ring bench's deck from 01010 (`benches/ring.sp`, `ring = 10`) at tt,
slow and fast, reruns each deck in ngspice for 50 cycles with a largest step of 10 ps, and writes J1, J1B, K4, KLB,
K0_M and K0. `margin.py` prints, for each rise of K4, when K4, J1B and KLB crossed VDD/2 after the rise of J1, and
the least and greatest value of K0_M in the 5 ns after it.

```
PDK_ROOT=/opt/pdk bash study/ring_margin/run.sh [OUT]
```

## Results

The run of 2026-12-24 (`bash study/ring_margin/run.sh /tmp/ring/study_margin`, on the netlist with the ring's
feedback gate and a weak KLB, 181 devices) gave the following, in ps after the rise of J1.

| corner | K4 rises | J1B falls | KLB falls | K0_M at the rise of J1 (V) | K0_M greatest (V) |
| --- | --- | --- | --- | --- | --- |
| tt | 290, 272 | 370, 412 | 988, 973 | 2.794, 2.789 | 3.353, 3.356 |
| slow | 416, 402 | 508, 565 | 1322, 1310 | 2.639, 2.635 | 3.103, 3.106 |
| fast | 194, 173 | 268, 299 | 672, 655 | 2.952, 2.940 | 3.581, 3.585 |

KLB fell at least 356 ps after J1B, at fast, and K0_M never fell below its level at the rise of J1 (its least value in the 5 ns equals that level). K0_M rose
above VDD as J1 rose, up to 3.59 V at fast. That is listed in `signoff/pending` (niltra:design:master_overshoot).
