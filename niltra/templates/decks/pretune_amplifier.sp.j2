* pretune amplifier {{ corner.name }}: input offset with O at the lock gate voltage, DC gain and unity-gain frequency
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.subckt amplifier x o vref pb vdd
XPA s1 pb vdd vdd {{ p.amp_tail.model }} {{ p.amp_tail.spice() }}
XPP1 d1 x s1 vdd {{ p.amp_pair.model }} {{ p.amp_pair.spice() }}
XPP2 d2 vref s1 vdd {{ p.amp_pair.model }} {{ p.amp_pair.spice() }}
XNM1 d1 d1 0 0 {{ p.amp_load.model }} {{ p.amp_load.spice() }}
XNM2 d2 d1 0 0 {{ p.amp_load.model }} {{ p.amp_load.spice() }}
XN2 o d2 0 0 {{ p.amp_gain.model }} {{ p.amp_gain.spice() }}
XP2 o pb vdd vdd {{ p.amp_source.model }} {{ p.amp_source.spice() }}
XCC d2 cz {{ p.comp_cap.model }} {{ p.comp_cap.spice() }}
XRZ cz o 0 {{ p.zero_res.model }} {{ p.zero_res.spice() }}
XCI o 0 {{ p.int_cap.model }} {{ p.int_cap.spice() }}
.ends amplifier

* bias from the 50 uA reference
IBIAS vdd ibias 50u
XNB ibias ibias 0 0 {{ p.bias_diode.model }} {{ p.bias_diode.spice() }}
XNF pb ibias 0 0 {{ p.bias_feed.model }} {{ p.bias_feed.spice() }}
XPB pb pb vdd vdd {{ p.bias_pdiode.model }} {{ p.bias_pdiode.spice() }}

* V_REF replica
XPR vref pb vdd vdd {{ p.replica_source.model }} {{ p.replica_source.spice() }}
XQR vref vref 0 0 npn13G2 Nx={{ p.replica_nx }}
XCR vref 0 {{ p.ref_cap.model }} {{ p.ref_cap.spice() }}

* X closed on O at DC only, so that O settles at the wanted level; AC drives X open loop
.subckt closed x o vref pb vdd params: level=1
XAMP x o vref pb vdd amplifier
LFB o ofb 1e9
CFB ofb 0 1
EX xdc 0 vol='v(vref) + v(ofb) - level'
VAC x xdc dc 0 ac 1
.ends closed
XLOCK x o vref pb vdd closed level={{ level }}
XHIGH xh oh vref pb vdd closed level={{ "%.5f"|format(level + 0.05) }}
XLOW xl ol vref pb vdd closed level={{ "%.5f"|format(level - 0.05) }}
* the loop also closes with O on a rail, so the operating point is started at the wanted level
.nodeset v(o)={{ level }} v(oh)={{ "%.5f"|format(level + 0.05) }} v(ol)={{ "%.5f"|format(level - 0.05) }} v(x)={{ vref }} v(xh)={{ vref }} v(xl)={{ vref }}

VDD vdd 0 {{ corner.vdd }}

.control
op
let value = v(o)
echo "o = $&value"
let value = v(x) - v(vref)
echo "offset = $&value"
let value = (v(oh) - v(ol)) / (v(xl) - v(xh))
echo "gain = $&value"
ac lin 1 1meg 1meg
let value = abs(v(o)) * 2 * pi * 1e6
echo "unity = $&value"
.endc
.end
