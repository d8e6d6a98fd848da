* ideal tia_core with one noisy resistor at the input, values derived from the formulas
* RN feeds its noise current into IN like the photocurrent, so inoise = sqrt(4 k T/RN)
* = sqrt(4 x 1.380649e-23 x 300.15/5k) = 1.8208 pA/rtHz at 27 C, whatever the loop gain
* idd = 2.75 mA

.subckt tia_core in out ibias vdd vss
VREF ref vss dc 0.9
EAMP a ref ref in 99
RPOLE a b 1k noisy=0
CPOLE b ref 1f
EOUT out vss b vss 1
RN in ref 5k

VBIAS ibias vss dc 0.7
IDD vdd vss dc 2.75m

VC1 c1 vss dc 0.6
VX x vss dc 1.1
VE3 e3 vss dc 1.6
VVR vr vss dc 0.75
VSD sd vss dc 0.4
VCAS vcas vss dc 0.95
.ends tia_core
