* tia_core: shunt-feedback input stage, follower and bias around one feedback element
* rendered by niltra from {{ point.path }}; edit the sizing point, not this file
.subckt tia_core IN OUT IBIAS VDD VSS
{%- set d = point.tia_core %}
{%- set nx = point.input_stage.nx %}
{%- macro mos(name, drain, gate, source, bulk, role) -%}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ d[role].model }} {{ d[role].spice() }}
{%- endmacro %}

* bias reference
{{ mos("XMI0", "IBIAS", "IBIAS", "VSS", "VSS", "bias_diode") }}
{{ mos("XMI1", "PB", "IBIAS", "VSS", "VSS", "bias_sink") }}
{{ mos("XMI2", "PB", "PB", "VDD", "VDD", "bias_pdiode") }}

* input stage and cascode
XQ1 C1 IN VSS VSS npn13G2 Nx={{ nx }}
XQ2 X VCAS C1 VSS npn13G2 Nx={{ nx }}
XRC VDD X VSS {{ d.r_c.model }} {{ d.r_c.spice() }}
{{ mos("XMX", "X", "BG", "VDD", "VDD", "load_source") }}

* follower, Q4 keeps Q3's V_CE under 1.2 V
XQ3 E3 X OUT VSS npn13G2 Nx={{ d.follower_nx }}
XQ4 VDD VDD E3 VSS npn13G2 Nx={{ d.follower_nx }}
{{ mos("XMF", "OUT", "IBIAS", "VSS", "VSS", "follower_sink") }}

* replica at Q1's current density
{{ mos("XMR", "VR", "PB", "VDD", "VDD", "replica_source") }}
XQR VR VR VSS VSS npn13G2 Nx={{ d.replica_nx }}

* cascode base; the stack carries the source current less Q2's base current
{{ mos("XMS", "VCAS", "PB", "VDD", "VDD", "cascode_source") }}
XQS VCAS VCAS SD VSS npn13G2 Nx={{ d.replica_nx }}
{{ mos("XMD", "SD", "SD", "VSS", "VSS", "cascode_diode") }}
XCC VCAS VSS {{ d.cascode_cap.model }} {{ d.cascode_cap.spice() }}

* base-current copy into IN: source copy less stack copy, gates filtered
XRP PB PF VSS {{ d.r_filter.model }} {{ d.r_filter.spice() }}
XCP PF VDD {{ d.filter_cap.model }} {{ d.filter_cap.spice() }}
{{ mos("XMP", "IN", "PF", "VDD", "VDD", "copy_source") }}
XRN SD NF VSS {{ d.r_filter.model }} {{ d.r_filter.spice() }}
XCN NF VSS {{ d.filter_cap.model }} {{ d.filter_cap.spice() }}
{{ mos("XMN", "IN", "NF", "VSS", "VSS", "copy_sink") }}

* bias loop: holds V(IN) at the replica's V_BE through the load source
{{ mos("XMT", "T", "PB", "VDD", "VDD", "servo_tail") }}
{{ mos("XMA", "A1", "IN", "T", "VDD", "servo_pair") }}
{{ mos("XMB", "BG", "VR", "T", "VDD", "servo_pair") }}
{{ mos("XML", "A1", "A1", "VSS", "VSS", "servo_load") }}
{{ mos("XMK", "BG", "A1", "VSS", "VSS", "servo_load") }}
XCG BG VDD {{ d.servo_cap.model }} {{ d.servo_cap.spice() }}
.ends tia_core
