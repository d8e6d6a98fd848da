* ideal tia_core with a slow amplifier pole, values derived from the formulas
* Z_T(s) = -R A/(1 + A)/(1 + s b + s^2 c), b = (R C_in + tau + (1 + A) R C_F)/(1 + A), c = tau R (C_in + C_F)/(1 + A)
* zeta = b/(2 sqrt(c)) = 0.5217 with tau = 1 kohm x 9p, peaking = -20 log10(2 zeta sqrt(1 - zeta^2)) = 1.0102 dB over 1 MHz

.subckt tia_core in out ibias vdd vss
VREF ref vss dc 0.9
EAMP a ref ref in 99
RPOLE a b 1k noisy=0
CPOLE b ref 9p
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
