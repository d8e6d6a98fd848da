* ideal tia_core with a fast amplifier pole, values derived from the formulas
* Z_T = R A/(1 + A) = 5 kohm x 99/100, 73.8921 dBohm
* bw = sqrt(10^0.3 - 1) (1 + A)/(2 pi (R C_in + tau + (1 + A) R C_F)) = 610.66 MHz with C_in = 200 fF, tau = 1 ps
* V_CE: Q1 0.6, Q2 0.5, Q3 1.6 - v(out), Q4 0.9, QR 0.75, QS 0.55 V
* v(out) = 0.9 - I_ph R A/(1 + A) = 0.9 V and 0.6525 V, so vce_max = 0.9 V and 0.9475 V
* idd = 3.2 mA

.subckt tia_core in out ibias vdd vss
VREF ref vss dc 0.9
EAMP a ref ref in 99
RPOLE a b 1k noisy=0
CPOLE b ref 1f
EOUT out vss b vss 1

VBIAS ibias vss dc 0.7
IDD vdd vss dc 3.2m

VC1 c1 vss dc 0.6
VX x vss dc 1.1
VE3 e3 vss dc 1.6
VVR vr vss dc 0.75
VSD sd vss dc 0.4
VCAS vcas vss dc 0.95
.ends tia_core
