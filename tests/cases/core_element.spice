* ideal sr_cell and cap_array, values derived from the formulas
* R = R1/(V_GS - VT) with R1 = 3700 ohm and VT = 0.4567 V, C_u = 4 pF, C_F = 50 fF
* vgs_lock = VT + R1 f_c C_u = 0.4567 + 3700 x 50 MHz x 4 pF = 1.1967 V, where R = 5 kohm

.subckt sr_cell out in pto pti vg tr pt gs gs_n vdd vss
VD out d dc 0
VS in s dc 0
* each gate sets half the conductance, so both holds must track their own end
BR d s i = v(d, s) * (v(gi, s) + v(go, d) - 2 * 0.4567) / (2 * 3700)
CGI gi s 2p
CGO go d 2p
.ends sr_cell

.subckt cap_array cu_t cu_b cf_t cf_b vss
CU cu_t cu_b 4p
CF cf_t cf_b 50f
.ends cap_array
