* pretune servo {{ corner.name }}: levels, gains and hold switch charge of the offset servo, O at the lock gate voltage
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* integrator amplifier with the nulling pair on its first stage, compensation left out at DC
.subckt nulled x o vref cm pb vdd
XPA s1 pb vdd vdd {{ p.amp_tail.model }} {{ p.amp_tail.spice() }}
XPP1 d1 x s1 vdd {{ p.amp_pair.model }} {{ p.amp_pair.spice() }}
XPP2 d2 vref s1 vdd {{ p.amp_pair.model }} {{ p.amp_pair.spice() }}
XNM1 d1 d1 0 0 {{ p.amp_load.model }} {{ p.amp_load.spice() }}
XNM2 d2 d1 0 0 {{ p.amp_load.model }} {{ p.amp_load.spice() }}
XN2 o d2 0 0 {{ p.amp_gain.model }} {{ p.amp_gain.spice() }}
XP2 o pb vdd vdd {{ p.amp_source.model }} {{ p.amp_source.spice() }}
XPNT sn pb vdd vdd {{ p.null_tail.model }} {{ p.null_tail.spice() }}
XPN1 d1 cm sn vdd {{ p.null_pair.model }} {{ p.null_pair.spice() }}
XPN2 d2 vref sn vdd {{ p.null_pair.model }} {{ p.null_pair.spice() }}
.ends nulled

* auxiliary OTA, plus is XA and minus is NA
.subckt ota plus minus out pb vdd
XAT sa pb vdd vdd {{ p.servo_tail.model }} {{ p.servo_tail.spice() }}
XAP1 a1 plus sa vdd {{ p.servo_pair.model }} {{ p.servo_pair.spice() }}
XAP2 out minus sa vdd {{ p.servo_pair.model }} {{ p.servo_pair.spice() }}
XAN1 a1 a1 0 0 {{ p.servo_load.model }} {{ p.servo_load.spice() }}
XAN2 out a1 0 0 {{ p.servo_load.model }} {{ p.servo_load.spice() }}
.ends ota

* bias from the 50 uA reference
IBIAS vdd ibias 50u
XNB ibias ibias 0 0 {{ p.bias_diode.model }} {{ p.bias_diode.spice() }}
XNF pb ibias 0 0 {{ p.bias_feed.model }} {{ p.bias_feed.spice() }}
XPB pb pb vdd vdd {{ p.bias_pdiode.model }} {{ p.bias_pdiode.spice() }}

* V_REF replica
XPR vref pb vdd vdd {{ p.replica_source.model }} {{ p.replica_source.spice() }}
XQR vref vref 0 0 npn13G2 Nx={{ p.replica_nx }}
XCR vref 0 {{ p.ref_cap.model }} {{ p.ref_cap.spice() }}

* amplifier closed on X at DC only, so that O settles at the lock level; CM at V_REF and 10 mV above
.subckt closed x o vref cm pb vdd params: level=1
XAMP x o vref cm pb vdd nulled
LFB o ofb 1e9
CFB ofb 0 1
EX x 0 vol='v(vref) + v(ofb) - level'
.ends closed
ECM0 cm0 0 vref 0 1
ECM1 cm1 0 vol='v(vref) + 10m'
XN0 x0 o0 vref cm0 pb vdd closed level={{ level }}
XN1 x1 o1 vref cm1 pb vdd closed level={{ level }}

* OTA in AZ, its output closed onto NA with XA at V_REF
XAZ vref na na pb vdd ota

* OTA open loop, its output held 50 mV above and below V_REF through XA at DC
.subckt open plus out vref pb vdd params: shift=0
XOTA plus vref out pb vdd ota
LFB out ofb 1e9
CFB ofb 0 1
EPLUS plus 0 vol='2 * v(vref) + shift - v(ofb)'
.ends open
XOH ph oh vref pb vdd open shift=50m
XOL pl ol vref pb vdd open shift=-50m

* hold switch, link and the dummy or the bottom-plate switch on, at NA's level, which CM, OA and CB share to
* within millivolts
ENS ns 0 na 0 1
XSC ns vdd ns 0 {{ p.servo_close.model }} {{ p.servo_close.spice() }}
XSK ns vdd ns 0 {{ p.servo_link.model }} {{ p.servo_link.spice() }}
XSU ns vdd ns 0 {{ p[store].model }} {{ p[store].spice() }}

* hold capacitor
VCAP cap 0 dc 0 ac 1
XCAP cap 0 {{ p.servo_cap.model }} {{ p.servo_cap.spice() }}

* the loop also closes with O on a rail, so the operating point is started at the wanted level
.nodeset v(o0)={{ level }} v(o1)={{ level }} v(x0)={{ vref }} v(x1)={{ vref }} v(na)={{ vref }} v(oh)={{ "%.4f"|format(vref + 0.05) }} v(ol)={{ "%.4f"|format(vref - 0.05) }}

VDD vdd 0 {{ corner.vdd }}

.control
op
let value = v(o0)
echo "o = $&value"
let value = v(x0) - v(vref)
echo "null_offset = $&value"
let value = (v(x1) - v(x0)) / 10m
echo "null_slope = $&value"
let value = v(na) - v(vref)
echo "az_level = $&value"
let value = (v(oh) - v(ol)) / ((v(ph) - v(vref)) - (v(pl) - v(vref)))
echo "servo_gain = $&value"
let value = @n.xn0.xamp.xpp1.nsg13_hv_pmos[gm]
echo "amp_pair_gm = $&value"
let value = @n.xn0.xamp.xpp1.nsg13_hv_pmos[ids]
echo "amp_pair_id = $&value"
let value = @n.xn0.xamp.xnm1.nsg13_hv_nmos[gm]
echo "amp_load_gm = $&value"
let value = @n.xn0.xamp.xpn1.nsg13_hv_pmos[gm]
echo "null_pair_gm = $&value"
let value = @n.xn0.xamp.xpn1.nsg13_hv_pmos[ids]
echo "null_pair_id = $&value"
let value = @n.xaz.xap1.nsg13_hv_pmos[gm]
echo "servo_pair_gm = $&value"
let value = @n.xaz.xap1.nsg13_hv_pmos[ids]
echo "servo_pair_id = $&value"
let value = @n.xaz.xan1.nsg13_hv_nmos[gm]
echo "servo_load_gm = $&value"
let value = @n.xaz.xap2.nsg13_hv_pmos[cgg]
echo "servo_gate_c = $&value"
let value = @n.xsc.nsg13_hv_nmos[vgt]
echo "close_vgt = $&value"
let value = @n.xsc.nsg13_hv_nmos[lp_cox]
echo "close_cox = $&value"
let value = @n.xsc.nsg13_hv_nmos[cgdol]
echo "close_cov = $&value"
let value = @n.xsu.nsg13_hv_nmos[vgt]
echo "store_vgt = $&value"
let value = @n.xsu.nsg13_hv_nmos[lp_cox]
echo "store_cox = $&value"
let value = @n.xsu.nsg13_hv_nmos[cgdol]
echo "store_cov = $&value"
let value = @n.xsk.nsg13_hv_nmos[vgt]
echo "link_vgt = $&value"
let value = @n.xsk.nsg13_hv_nmos[lp_cox]
echo "link_cox = $&value"
let value = @n.xsk.nsg13_hv_nmos[cgdol]
echo "link_cov = $&value"
ac lin 1 1meg 1meg
let value = -imag(i(vcap)) / (2 * pi * 1e6)
echo "c_servo = $&value"
.endc
.end
