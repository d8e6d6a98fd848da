* ideal tia_core with Q1 at 1.15 V and QS at 1.21 V, values derived from the formulas
* V_CE: Q1 1.15, Q2 0.5, Q3 1.6 - 0.9 = 0.7, Q4 0.9, QR 0.75, QS 1.61 - 0.4 = 1.21 V, so vce_max = 1.21 V

.subckt tia_core in out ibias vdd vss
VREF ref vss dc 0.9
EAMP a ref ref in 99
RPOLE a b 1k noisy=0
CPOLE b ref 1f
EOUT out vss b vss 1

VBIAS ibias vss dc 0.7
IDD vdd vss dc 3.2m

VC1 c1 vss dc 1.15
VX x c1 dc 0.5
VE3 e3 vss dc 1.6
VVR vr vss dc 0.75
VSD sd vss dc 0.4
VCAS vcas vss dc 1.61
.ends tia_core
