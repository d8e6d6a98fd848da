# Crossings of the core bench

The specification's corners pair slow transistors with hot, low supply and fast transistors with cold, high supply. This study runs the core bench (`benches/core_ac.sp`, schematic cells rendered from `design/sr_tia.yaml`) at the 16 crossings that the corners leave out: MOS and HBT slow (ss, wcs) or fast (ff, bcs), against passives (cap_cmim and rppd) at wcs or bcs, at -40 C and 85 C, at 2.375 V and 2.625 V. Each crossing is run without and with 50 uA of DC photocurrent, and each figure is held to the limit of its core_* row.

```
PDK_ROOT=/opt/pdk .venv/bin/python study/crossings/run.py
```

## Results

The run of 2026-12-22 with R_C of 1309 ohm took 45 s on 8 cores. 28 of 32 cases meet every limit.

| figure | least | greatest | limit |
| --- | --- | --- | --- |
| transimpedance (dBohm) | 70.92 | 73.15 | 70.5 to 73.5 |
| bandwidth (MHz) | 381 | 519 | at least 200 |
| peaking (dB) | 0.00 | 0.00 | at most 1.0 |
| noise at 10 MHz (pA/rtHz) | 2.36 | 3.08 | at most 4.0 |
| V_CE (V) | 0.828 | 1.349 | at most 1.2 |
| supply current (mA) | 2.18 | 2.43 | at most 4.0 |

The four misses are all V_CE of Q3 at 85 C and 2.625 V with 50 uA of photocurrent (1.272 to 1.349 V). Q4's base is at VDD, so Q4 takes one V_BE (about 0.72 V when hot) and Q3 takes the rest of VDD - V(OUT), while the photocurrent pulls OUT about 0.2 V down. Without photocurrent the same crossings give 1.07 to 1.11 V. The specification's corners are not affected (slow is hot at 2.375 V, fast is cold at 2.625 V), and the largest value stays under the kit's minimum BVCEO of 1.4 V.

A fixed drop below VDD on Q4's base cannot mend it. Cold at 2.375 V without photocurrent, Q4's V_BE is 0.97 V and Q3 is left with 0.45 V, so the drop must be near zero there, while the hot, high-supply case needs at least 0.16 V. A clamp of three diode-connected npn13G2 on Q4's base gives that shape. It was tried and removed, because the clamp devices carry almost no current when cold, and ngspice's operating point of the self-heating npn13G2 then failed (NaN on the thermal node) at the fast corner. The miss is listed in `signoff/pending`.
