* pretune chord {{ corner.name }}: held element between the pretune ports, R at V_DS = 0 and at +V_t
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* pretune switch, triode pair with gates held to each end, pretune switch
.subckt element pto pti vdd
XPO pto vdd d 0 {{ d.pretune.model }} {{ d.pretune.spice() }}
XPI pti vdd s 0 {{ d.pretune.model }} {{ d.pretune.spice() }}
XRI d gi s 0 {{ d.triode_in.model }} {{ d.triode_in.spice() }}
XRO d go s 0 {{ d.triode_out.model }} {{ d.triode_out.spice() }}
EGI gi s vol='{{ vgs }}'
EGO go d vol='{{ vgs }}'
.ends element

* summing node at V_REF from the replica
IREF vdd vbe {{ i_replica }}
XQREF vbe vbe 0 0 npn13G2 Nx={{ replica_nx }}
EIN in 0 vbe 0 1

* V_t from the rail current through a rail resistor
IRAIL 0 high {{ i_rail }}
XRH high vref_h 0 {{ rail_res.model }} {{ rail_res.spice() }}
EREFH vref_h 0 vbe 0 1

EPLUS plus 0 vol='v(vbe) + 1m'
VPLUS plus plus_i 0
EMINUS minus 0 vol='v(vbe) - 1m'
VMINUS minus minus_i 0
ETEST test 0 high 0 1
VTEST test test_i 0
XPLUS plus_i in vdd element
XMINUS minus_i in vdd element
XTEST test_i in vdd element

VDD vdd 0 {{ corner.vdd }}

.control
op
let value = v(high) - v(vbe)
echo "v_t = $&value"
let value = 2m / (i(vplus) - i(vminus))
echo "r_zero = $&value"
let value = (v(high) - v(vbe)) / i(vtest)
echo "r_chord = $&value"
.endc
.end
