* hold step {{ corner.name }}: gate switch and dummy opening onto C_H
{{ libraries }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
{%- if seed is not none %}
.option seed={{ seed }}
{%- endif %}

* both edges, switch edge alone, dummy edge alone
XSW1 both gate source vdd {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XDM1 both dummy both vdd {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}
XCH1 both 0 {{ d.hold_cap.model }} {{ d.hold_cap.spice() }}
XSW2 switch gate source vdd {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XDM2 switch vdd switch vdd {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}
XCH2 switch 0 {{ d.hold_cap.model }} {{ d.hold_cap.spice() }}
XSW3 alone vdd source vdd {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XDM3 alone dummy alone vdd {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}
XCH3 alone 0 {{ d.hold_cap.model }} {{ d.hold_cap.spice() }}

* steps read against the held voltage, because meas keeps six digits
VREF ref 0 {{ held }}
EBOTH d_both 0 both ref 1
ESWITCH d_switch 0 switch ref 1
EALONE d_alone 0 alone ref 1

VDD vdd 0 {{ corner.vdd }}
VSOURCE source 0 {{ held }}
VGATE gate 0 pulse(0 {{ corner.vdd }} 1n {{ edge }} {{ edge }} 10n 20n)
VDUMMY dummy 0 pulse({{ corner.vdd }} 0 1n {{ edge }} {{ edge }} 10n 20n)
.ic v(both)={{ held }} v(switch)={{ held }} v(alone)={{ held }}

.control
tran 5p 4n
foreach node both switch alone
  meas tran before find v(d_$node) at=0.9n
  meas tran after find v(d_$node) at=3.5n
  let step = after - before
  echo "step_$node = $&step"
end
.endc
.end
