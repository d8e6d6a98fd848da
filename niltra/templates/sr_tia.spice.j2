* sr_tia: shunt-feedback TIA whose feedback resistor is a pair of pretuned switched-resistor elements
* rendered by niltra from {{ point.path }}; edit the sizing point, not this file
.subckt sr_tia IN OUT CLK IBIAS VDD VSS
{%- set d = point.sr_tia %}
{%- macro mos(name, drain, gate, source, bulk, role) -%}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ d[role].model }} {{ d[role].spice() }}
{%- endmacro %}

* bias split
{{ mos("XMB0", "IBIAS", "IBIAS", "VSS", "VSS", "bias_diode") }}
{{ mos("XMB1", "PB", "IBIAS", "VSS", "VSS", "bias_sink") }}
{{ mos("XMB2", "PB", "PB", "VDD", "VDD", "bias_pdiode") }}
{{ mos("XMB3", "BIAS_CORE", "PB", "VDD", "VDD", "core_source") }}
{{ mos("XMB4", "BIAS_PT", "PB", "VDD", "VDD", "pretune_source") }}

* amplifier, C_F and C_u
XCORE IN OUT BIAS_CORE VDD VSS tia_core
XCAP CU_T VSS IN OUT VSS cap_array

* elements A and B, each either in the TIA or in the pretune loop
XA OUT IN PTO PTI VG TRA PTA GSA GSA_N VDD VSS sr_cell
XB OUT IN PTO PTI VG TRB PTB GSB GSB_N VDD VSS sr_cell

XPT PTO PTI VG CU_T BIAS_PT TEST ZERO CU1 CU2 TRK_N AZ VDD VSS pretune
XCLK CLK TEST ZERO CU1 CU2 TRK_N AZ TRA TRB PTA PTB GSA GSA_N GSB GSB_N VDD VSS clockgen
.ends sr_tia
