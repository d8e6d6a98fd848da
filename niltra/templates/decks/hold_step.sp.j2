* hold step {{ corner.name }}: gate switch and dummy opening onto C_H
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* both edges, switch edge alone, dummy edge alone
XSW1 both gate source vdd {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XDM1 both dummy both vdd {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}
CH1 both 0 {{ c_h }}
XSW2 switch gate source vdd {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XDM2 switch vdd switch vdd {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}
CH2 switch 0 {{ c_h }}
XSW3 alone vdd source vdd {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XDM3 alone dummy alone vdd {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}
CH3 alone 0 {{ c_h }}

VDD vdd 0 {{ corner.vdd }}
VSOURCE source 0 {{ held }}
VGATE gate 0 pulse(0 {{ corner.vdd }} 1n {{ edge }} {{ edge }} 10n 20n)
VDUMMY dummy 0 pulse({{ corner.vdd }} 0 1n {{ edge }} {{ edge }} 10n 20n)
.ic v(both)={{ held }} v(switch)={{ held }} v(alone)={{ held }}

.control
tran 5p 4n
foreach node both switch alone
  meas tran before find v($node) at=0.9n
  meas tran after find v($node) at=3.5n
  let step = after - before
  echo "step_$node = $&step"
end
.endc
.end
