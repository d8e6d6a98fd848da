* sr_cell: one switched-resistor element
* rendered by niltra from {{ point.path }}; edit the sizing point, not this file
.subckt sr_cell OUT IN PTO PTI VG TR PT GS GS_N VDD VSS
{%- set d = point.sr_cell %}

* triode pair, gates held to the IN end and to the OUT end
XRI D GI S VSS {{ d.triode_in.model }} {{ d.triode_in.spice() }}
XRO D GO S VSS {{ d.triode_out.model }} {{ d.triode_out.spice() }}
XCI GI S {{ d.hold_cap.model }} {{ d.hold_cap.spice() }}
XCO GO D {{ d.hold_cap.model }} {{ d.hold_cap.spice() }}

* transfer switches to the TIA
XTO OUT TR D VSS {{ d.transfer.model }} {{ d.transfer.spice() }}
XTI IN TR S VSS {{ d.transfer.model }} {{ d.transfer.spice() }}

* pretune switches
XPO PTO PT D VSS {{ d.pretune.model }} {{ d.pretune.spice() }}
XPI PTI PT S VSS {{ d.pretune.model }} {{ d.pretune.spice() }}

* gate switches with half-size dummies
XGI GI GS_N VG VDD {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XDI GI GS GI VDD {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}
XGO GO GS_N VG VDD {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XDO GO GS GO VDD {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}
.ends sr_cell
