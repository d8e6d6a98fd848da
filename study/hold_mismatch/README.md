# Gate switch and dummy mismatch on the hold node

Each hold capacitor of sr_cell (cap_cmim, 36.51 um square, 2 pF drawn) is sampled by an sg13_hv_pmos gate switch (W 2 um, L 0.4 um) and kept quiet by a half-size dummy (W 1 um, L 0.4 um) whose gate moves the other way. Without mismatch the dummy takes back nearly all of the charge that the opening switch puts on C_H, and the net step is about -20 uV at tt. With mismatch the two devices no longer match, so the net step spreads around that value. This study measures that spread with the kit's mismatch models and compares the resulting error with the hold share of `niltra hold`.

## Mismatch model

The kit has mismatch sections for every corner of the MOS and capacitor libraries (`mos_tt_mismatch` in `cornerMOShv.lib`, `cap_typ_mismatch` in `cornerCAP.lib` and the same for the other corners). They carry the corner parameters of the plain sections and place `agauss` terms on every device instance:

| device | parameter | sigma |
| --- | --- | --- |
| sg13_hv_pmos | delvto | 4.5 mV um / sqrt(W L), so 5.0 mV for the switch and 7.1 mV for the dummy |
| sg13_hv_pmos | factuo | 0.4 % um / sqrt(W L) |
| sg13_hv_pmos | W and L | 3 nm each, independent of size |
| cap_cmim | area capacitance | 1 % um / sqrt(W L), 0.03 % for the hold plate |

The deck is `niltra/templates/decks/hold_step.sp.j2`, which `niltra.hold.step_deck` renders with the mismatch sections and `.option seed=N` when a seed is given. It holds three copies of the hold node: switch and dummy together (the net step), the switch alone and the dummy alone. Every instance draws its own sample. The step is read between 0.9 ns and 3.5 ns around a 100 ps gate edge, with the source at the locked gate voltage of the corner and C_H as the cap_cmim of the sizing point.

Seeds 1 to 40 are run at each corner. Every run has its own temporary folder and its own `.spiceinit` with `set num_threads=1`. The same seed gives the same draws at every corner, so the corners are not independent samples (seed 19 is the worst at all three). The script stops if two seeds give the same net step, because that would mean the mismatch sections were not used.

## Running

```
PDK_ROOT=/opt/pdk .venv/bin/python study/hold_mismatch/run.py --corner tt
```

The sizing point defaults to `design/sr_tia.yaml`, the sample count to 40 and the share to 0.2. The samples are written to `samples_CORNER.csv` beside the script. One corner takes about 3 s on 8 cores.

## Results

These figures come from the command above with `--corner tt`, `--corner slow` and `--corner fast` on design/sr_tia.yaml, with ngspice 45. The hold share is 0.2 of the +-2 % lock error, so dR/R must stay under 0.40 %. dR/R is |net step| plus droop over the hold time, divided by the element's gate overdrive at lock (V_ov).

| corner | C_H (pF) | V_ov (V) | net step without mismatch (uV) | mean (uV) | sigma (uV) | range (uV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2.0053 | 0.2215 | -19.77 | -16.70 | 9.79 | -44.16 to 5.86 |
| slow | 2.2057 | 0.3514 | -17.34 | -14.51 | 9.42 | -40.97 to 6.91 |
| fast | 1.8050 | 0.1462 | -23.83 | -20.36 | 10.79 | -50.38 to 4.51 |

| corner | mean dR/R | worst dR/R | inside the share by | smallest C_H for the worst sample (pF drawn) |
| --- | --- | --- | --- | --- |
| tt | 0.0078 % | 0.0199 % | 20.1x | 0.100 |
| slow | 0.0044 % | 0.0117 % | 34.2x | 0.058 |
| fast | 0.0142 % | 0.0345 % | 11.6x | 0.172 |

The switch edge alone has a sigma of 6.3 uV and the dummy edge alone 9.3 uV at tt, against edges of +1.196 mV and -1.215 mV. Mismatch therefore leaves about 0.8 % of the switch's edge uncancelled (one sigma), which is half the systematic net step. Even the worst of 40 samples at fast uses less than a tenth of the share, and the 2 pF plate could shrink to about 0.17 pF before it reached the share. That figure scales both terms as 1/C_H. It does not account for the change of the channel charge split on a much smaller plate, so it is an estimate, not a size to draw.

The sample mean sits about 3 uV above the step of the plain sections at every corner, about two standard errors of the mean. The cause was not traced, and it is small against the share.

On the 1 kohm point (`design/sr_tia_1k.yaml`, same switch, dummy and plate) the same command at tt gives a net step sigma of 10.5 uV and a worst dR/R of 0.0120 %, because V_ov is larger (0.397 V).
