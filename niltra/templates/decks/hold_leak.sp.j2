* hold node {{ corner.name }}: leakage of the off gate switch and dummy, channel and overlap readings, C_H
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-18 vntol=1e-9

* hold: switch gate at VDD, dummy on with both ends at the held node
XSW held vdd source vdd {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XDM held 0 held vdd {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}
VHELD held 0 {{ held }}
VSOURCE source 0 {{ source }}

* channel readings: switch on as in track, dummy on as in hold
XSWON track 0 track vdd {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XDMTRACK dtrack 0 dtrack vdd {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}
VTRACK track 0 {{ held }}
VDTRACK dtrack 0 {{ held }}

* hold capacitor alone at the held voltage
XCH cap 0 {{ d.hold_cap.model }} {{ d.hold_cap.spice() }}
VCAP cap 0 dc {{ held }} ac 1

VDD vdd 0 {{ corner.vdd }}

.control
op
let leak = i(vheld)
echo "i_leak = $&leak"
let value = @n.xswon.nsg13_hv_pmos[vgt]
echo "switch_vgt = $&value"
let value = @n.xswon.nsg13_hv_pmos[lp_cox]
echo "switch_cox = $&value"
let value = @n.xswon.nsg13_hv_pmos[cgdol]
echo "switch_cov = $&value"
let value = @n.xdmtrack.nsg13_hv_pmos[vgt]
echo "dummy_vgt = $&value"
let value = @n.xdmtrack.nsg13_hv_pmos[lp_cox]
echo "dummy_cox = $&value"
let value = @n.xdmtrack.nsg13_hv_pmos[cgdol]
echo "dummy_cov = $&value"
* C_H from the quadrature current at 1 MHz, where the 55 mohm series resistor is negligible
ac lin 1 1meg 1meg
let c_h = -imag(i(vcap)) / (2 * pi * 1e6)
echo "c_h = $&c_h"
.endc
.end
