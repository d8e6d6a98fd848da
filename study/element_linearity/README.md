# Feedback element linearity

The feedback element of sr_tia is a triode sg13_hv_nmos channel of 9 um total width at L 1 um, placed between OUT and IN with a transfer switch (sg13_hv_nmos, W 20 um, L 0.45 um, gate at 2.5 V) in series at each end. The width is split into two devices in parallel. The gate of the IN device (width W_in) is held at V_GS above its IN-end terminal, and the gate of the OUT device (width W_out) is held at the same V_GS above its OUT-end terminal. IN sits at 0.88 V. The element resistance R includes both switches.

## Why the element is split

A single device whose gate is held to its IN end is strongly nonlinear. When OUT rises above IN, the IN end is the source, so V_GS stays fixed while V_DS grows and the device moves toward saturation. When OUT falls below IN, the OUT end becomes the source and V_GS rises with the signal. I(V) therefore has a large square term. At every corner the single device carries less than 35 uA with OUT 0.3 V above IN, and it cannot carry a +-50 uA signal at all.

A device held to its OUT end has the mirrored characteristic, and in parallel the two square terms cancel. To first order the square term per unit width is proportional to (1 + δ) for the IN device and to (1 - δ) for the OUT device, where δ is the body-effect factor. The null therefore needs W_out/W_in = (1 + δ)/(1 - δ), which is larger than 1. The switches add a square term of their own, so the ratio is taken from simulation.

## Testbench

element.sp contains the single device and the split pair side by side. Each has its own pair of switches and a zero-volt current probe (Vprobe_single, Vprobe_split). Every triode gate is driven by a VCVS from Vdrive, whose value is `.param vgs`. V(OUT) is swept by +-0.3 V about 0.88 V in 1 mV steps, and the probe currents are written to element.dat. The deck runs on its own at tt and 27 C with `ngspice -b element.sp` in a folder that contains the kit's .spiceinit.

run.py copies the kit's .spiceinit and a rewritten deck into a new temporary folder for every run. At most three ngspice processes run at a time, each with one thread. At each corner the gate voltage is found by bisection so that the split pair's R0 is 4200 ohm, and the single device is simulated at the same gate voltage. H2 and H3 come from a polynomial fit of I(V), solved for V on a 256-point phase grid and transformed by FFT. A failed run, a missing output file or an unparsed line stops the script with the deck name and its parameters.

| quantity | definition |
| --- | --- |
| V_GS | gate voltage above the held end |
| V_G | gate voltage at DC (0.88 V + V_GS) |
| R0 | small-signal resistance at V_DS = 0 |
| R50 | incremental resistance at a DC photocurrent of 50 uA (OUT about 0.2 V below IN) |
| H2, H3 | second and third harmonic of V(OUT) - V(IN) for a +-50 uA sinusoidal element current, relative to the fundamental |

## Results

The tables were made on 2026-12-22 with ngspice 45 by the following command, with PDK_ROOT set to the kit installation:

```
PDK=ihp-sg13g2 python3 study/element_linearity/run.py
```

Split pair at W_in 3.2 um and W_out 5.8 um, single device of 9 um at the same gate voltage:

| corner | T (C) | V_GS (V) | V_G (V) | element | R0 (ohm) | R50 (ohm) | H2 (%) | H3 (%) | I at -0.3 V (uA) | I at +0.3 V (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 27 | 1.0740 | 1.954 | single | 4301 | 2464 | - | - | -120 | 25 |
| tt | 27 | 1.0740 | 1.954 | split | 4200 | 4121 | 0.23 | 0.09 | -72 | 72 |
| ss | 85 | 1.1584 | 2.038 | single | 4238 | 2714 | - | - | -107 | 32 |
| ss | 85 | 1.1584 | 2.038 | split | 4200 | 4328 | 0.60 | 0.68 | -70 | 67 |
| ff | -40 | 1.0019 | 1.882 | single | 4403 | 2200 | - | - | -139 | 19 |
| ff | -40 | 1.0019 | 1.882 | split | 4200 | 3666 | 0.73 | 1.10 | -78 | 80 |

The single device has no H2 or H3 because it cannot carry +50 uA inside the sweep. Its R0 is 1 to 5 % above the split pair's at the same gate voltage, because the kit's model gives two narrower devices slightly more conductance than one device of their total width.

Split pair at the W_in that nulls H2 at tt, gate retuned at each corner, with the W_in that would null H2 at each corner:

| corner | T (C) | V_GS (V) | R50 (ohm) | H2 (%) | H3 (%) | null W_in (um) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 27 | 1.0740 | 4088 | 0.01 | 0.08 | 3.254 |
| ss | 85 | 1.1585 | 4296 | 0.79 | 0.67 | 3.031 |
| ff | -40 | 1.0019 | 3638 | 0.49 | 1.11 | 3.363 |

## Sizing point

W_in 3.25 um and W_out 5.75 um (W_out/W_in = 1.77) null H2 at tt, 27 C. H2 changes by about 4 % per um of W_in, and the null moves to 3.03 um at ss, 85 C and to 3.36 um at ff, -40 C, so no single ratio holds H2 under 0.5 % at every corner. With the tt sizing H2 reaches 0.79 % at ss, 85 C.

H3 is hardly changed by the ratio. It exceeds 0.5 % at ss (0.67 %) and at ff (1.1 %), so it must be reduced by other means than W_out/W_in. At a DC photocurrent of 50 uA the incremental resistance also moves from R0 by -3 % at tt, +2 % at ss and -13 % at ff. Both effects must be carried into the TIA's linearity and gain budget.
