# Core bench without C_F

Review row R7 asks whether opening C_F can fail the peaking row at all, since the amplifier's own poles lie far above the closed-loop bandwidth. `cf_open.patch` is a deliberate test bug that drops the C_F units from the cap_array template. `run.sh` applies it to a copy of the last commit (`git archive HEAD`), checks that the rendered cap_array has no C_F left, and runs the core bench (`benches/core_ac.sp`) at tt, slow and fast without and with 50 uA of photocurrent.

```
PDK_ROOT=/opt/pdk bash study/open_cf/run.sh
```

## Results

The run of 2026-12-22 with R_C of 1309 ohm gave the following. With C_F the same bench gives 378 to 506 MHz and no peaking.

| corner | photocurrent (uA) | Z_T (dBohm) | bandwidth (MHz) | peaking (dB) |
| --- | --- | --- | --- | --- |
| tt | 0 | 72.20 | 3742 | 0.000 |
| tt | 50 | 72.04 | 5806 | 0.071 |
| slow | 0 | 71.30 | 4847 | 0.387 |
| slow | 50 | 71.65 | 5160 | 1.777 |
| fast | 0 | 73.15 | 2252 | 0.000 |
| fast | 50 | 71.21 | 7091 | 0.000 |

Only the slow corner with photocurrent exceeds the 1 dB row, so a C_F-open fault can fail the peaking row through that case alone. The bandwidth row (at least 200 MHz) cannot catch it. The amplifier was not slowed to make the fault visible.
