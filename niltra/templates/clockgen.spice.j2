* clockgen: non-overlapping phases, divide-by-{{ point.clockgen.divide }} counter and swap decoder
* rendered by niltra from {{ point.path }}; edit the sizing point, not this file
.subckt clockgen CLK TEST ZERO CU1 CU2 TRK_N TRA TRB PTA PTB GSA GSA_N GSB GSB_N FREEZE VDD VSS
{%- set g = point.clockgen %}
{%- set frame_bits = g.bits - 2 %}
{%- macro fet(name, drain, gate, source, role) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ "VSS" if role.endswith("_n") else "VDD" }} {{ g[role].model }} {{ g[role].spice() }}
{%- endmacro %}
{%- macro inv(y, a, kind="logic") -%}
{{ fet(y ~ "_N", y, a, "VSS", kind ~ "_n") }}
{{ fet(y ~ "_P", y, a, "VDD", kind ~ "_p") }}
{%- endmacro %}
{%- macro nand2(y, a, b) -%}
{{ fet(y ~ "_NA", y, a, y ~ "_S1", "logic_n") }}
{{ fet(y ~ "_NB", y ~ "_S1", b, "VSS", "logic_n") }}
{{ fet(y ~ "_PA", y, a, "VDD", "logic_p") }}
{{ fet(y ~ "_PB", y, b, "VDD", "logic_p") }}
{%- endmacro %}
{%- macro nand3(y, a, b, c) -%}
{{ fet(y ~ "_NA", y, a, y ~ "_S1", "logic_n") }}
{{ fet(y ~ "_NB", y ~ "_S1", b, y ~ "_S2", "logic_n") }}
{{ fet(y ~ "_NC", y ~ "_S2", c, "VSS", "logic_n") }}
{{ fet(y ~ "_PA", y, a, "VDD", "logic_p") }}
{{ fet(y ~ "_PB", y, b, "VDD", "logic_p") }}
{{ fet(y ~ "_PC", y, c, "VDD", "logic_p") }}
{%- endmacro %}
{%- macro nor2(y, a, b) -%}
{{ fet(y ~ "_NA", y, a, "VSS", "logic_n") }}
{{ fet(y ~ "_NB", y, b, "VSS", "logic_n") }}
{{ fet(y ~ "_PA", y ~ "_S1", a, "VDD", "logic_p") }}
{{ fet(y ~ "_PB", y, b, y ~ "_S1", "logic_p") }}
{%- endmacro %}
{%- macro nor3(y, a, b, c) -%}
{{ fet(y ~ "_NA", y, a, "VSS", "logic_n") }}
{{ fet(y ~ "_NB", y, b, "VSS", "logic_n") }}
{{ fet(y ~ "_NC", y, c, "VSS", "logic_n") }}
{{ fet(y ~ "_PA", y ~ "_S1", a, "VDD", "logic_p") }}
{{ fet(y ~ "_PB", y ~ "_S2", b, y ~ "_S1", "logic_p") }}
{{ fet(y ~ "_PC", y, c, y ~ "_S2", "logic_p") }}
{%- endmacro %}
{%- macro aoi22(y, a, b, c, d) -%}
{{ fet(y ~ "_NA", y, a, y ~ "_S1", "logic_n") }}
{{ fet(y ~ "_NB", y ~ "_S1", b, "VSS", "logic_n") }}
{{ fet(y ~ "_NC", y, c, y ~ "_S2", "logic_n") }}
{{ fet(y ~ "_ND", y ~ "_S2", d, "VSS", "logic_n") }}
{{ fet(y ~ "_PA", y ~ "_S3", a, "VDD", "logic_p") }}
{{ fet(y ~ "_PB", y ~ "_S3", b, "VDD", "logic_p") }}
{{ fet(y ~ "_PC", y, c, y ~ "_S3", "logic_p") }}
{{ fet(y ~ "_PD", y, d, y ~ "_S3", "logic_p") }}
{%- endmacro %}
{%- macro mux(y, select, high, low) -%}
{{ aoi22(y ~ "_N", select, high, select ~ "_N", low) }}
{{ inv(y, y ~ "_N") }}
{%- endmacro %}
{%- macro delay(y, a, stages) -%}
{%- for stage in range(1, stages + 1) -%}
{{ inv(y if stage == stages else y ~ stage, a if stage == 1 else y ~ (stage - 1), "delay") }}{{ "\n" if not loop.last }}
{%- endfor -%}
{%- endmacro %}
{%- macro dff(q, d) -%}
{{ fet(q ~ "_TMN", d, "CKB", q ~ "_M", "logic_n") }}
{{ fet(q ~ "_TMP", d, "CK", q ~ "_M", "logic_p") }}
{{ inv(q ~ "_MN", q ~ "_M") }}
{{ fet(q ~ "_FMN", q ~ "_M", "CK", q ~ "_S1", "logic_n") }}
{{ fet(q ~ "_FMNI", q ~ "_S1", q ~ "_MN", "VSS", "logic_n") }}
{{ fet(q ~ "_FMP", q ~ "_M", "CKB", q ~ "_S2", "logic_p") }}
{{ fet(q ~ "_FMPI", q ~ "_S2", q ~ "_MN", "VDD", "logic_p") }}
{{ fet(q ~ "_TSN", q ~ "_MN", "CK", q ~ "_N", "logic_n") }}
{{ fet(q ~ "_TSP", q ~ "_MN", "CKB", q ~ "_N", "logic_p") }}
{{ inv(q, q ~ "_N") }}
{{ fet(q ~ "_FSN", q ~ "_N", "CKB", q ~ "_S3", "logic_n") }}
{{ fet(q ~ "_FSNI", q ~ "_S3", q, "VSS", "logic_n") }}
{{ fet(q ~ "_FSP", q ~ "_N", "CK", q ~ "_S4", "logic_p") }}
{{ fet(q ~ "_FSPI", q ~ "_S4", q, "VDD", "logic_p") }}
{%- endmacro %}
{%- macro gate_switch(y, q) -%}
{{ inv(y ~ "_W_N", q) }}
{{ inv(y ~ "_W", y ~ "_W_N") }}
{{ delay(y ~ "_WL", y ~ "_W", g.gate_stages) }}
{{ nor2(y ~ "_WIDE_N", y ~ "_W", y ~ "_WL") }}
{{ inv(y, y ~ "_WIDE_N") }}
{{ nand2(y ~ "_NARROW_N", y ~ "_W", y ~ "_WL") }}
{{ inv(y ~ "_NARROW", y ~ "_NARROW_N") }}
{{ inv(y ~ "_N", y ~ "_NARROW") }}
{%- endmacro %}

* clock input and non-overlapping phases
{{ inv("CLK_N", "CLK") }}
{{ inv("CLK_P", "CLK_N") }}
{{ nor2("PH1", "CLK_N", "PH2_D") }}
{{ nor2("PH2", "CLK_P", "PH1_D") }}
{{ delay("PH1_D", "PH1", g.phase_stages) }}
{{ delay("PH2_D", "PH2", g.phase_stages) }}

* register clock, rising after PH2 falls so that every register changes in the dead time before PH1
{{ inv("CK_A", "PH2") }}
{{ inv("CKB", "CK_A", "driver") }}
{{ inv("CK", "CKB", "driver") }}

* frame phase in Johnson code (J1 J0), TP 00, TN 01, Z1 11, Z2 10
* J0 reaches J1 through two inverters, which adds hold margin against the skew of CK and CKB
{{ inv("J0_D", "J1") }}
{{ inv("J0_B", "J0") }}
{{ inv("J1_D", "J0_B") }}
{{ nor2("Z2", "J1_N", "J0") }}
{{ inv("Z2_N", "Z2") }}

* frame count, advanced at the end of Z2, and SEL after the last frame
{%- set carry = namespace(high="Z2", low="Z2_N") %}
{%- for bit in range(frame_bits) %}
{{ aoi22("NX" ~ bit, "U" ~ bit, carry.high, "U" ~ bit ~ "_N", carry.low) }}
{{ nand2("C" ~ bit ~ "_N", carry.high, "U" ~ bit) }}
{{ inv("C" ~ bit, "C" ~ bit ~ "_N") }}
{%- set carry.high = "C" ~ bit %}
{%- set carry.low = "C" ~ bit ~ "_N" %}
{%- endfor %}
{{ aoi22("NXSEL", "SEL", carry.high, "SEL_N", carry.low) }}
{{ inv("NXSEL_N", "NXSEL") }}
{{ inv("NX0_N", "NX0") }}

* swap decode of the next count, whose frame phase is (J0, not J1)
{%- set top = namespace(name="NX1") %}
{%- for bit in range(2, frame_bits) %}
{{ nand2("TOP" ~ bit ~ "_N", top.name, "NX" ~ bit) }}
{{ inv("TOP" ~ bit, "TOP" ~ bit ~ "_N") }}
{%- set top.name = "TOP" ~ bit %}
{%- endfor %}
{%- set top = top.name %}
{{ nand2("Z1_N", "J0", "J1") }}
{{ nand2("LATE", "NX0_N", "Z1_N") }}
{{ nand2("FREEZE_D_N", top, "LATE") }}
{{ inv("FREEZE_D", "FREEZE_D_N") }}
{{ nand2("HALF", "NX0_N", "J0_N") }}
{{ nand2("GE6_N", top, "HALF") }}
{{ nand2("GE4_N", top, "NX0") }}
{{ inv("GE4", "GE4_N") }}
{{ nand2("NOT_TP", "J0_N", "J1") }}
{{ nand2("GE3_N", "GE4", "NOT_TP") }}
{{ nand2("GE2_N", "GE4", "J0") }}
{{ inv("GE2", "GE2_N") }}
{{ nand2("GE1_N", "GE2", "J1") }}
{{ inv("GE1", "GE1_N") }}
{{ nand3("ZG_N", "J0", "J1", "GE6_N") }}
{{ inv("ZG", "ZG_N") }}

* register inputs
{{ mux("GSA_D", "NXSEL", "ZG", "GE1") }}
{{ mux("GSB_D", "NXSEL", "GE1", "ZG") }}
{{ mux("TRA_D", "NXSEL", "GE4", "GE3_N") }}
{{ mux("TRB_D", "NXSEL", "GE3_N", "GE4") }}
{{ mux("PTA_D", "NXSEL", "FREEZE_D_N", "GE2") }}
{{ mux("PTB_D", "NXSEL", "GE2", "FREEZE_D_N") }}

* flip-flops
{{ dff("J0", "J0_D") }}
{{ dff("J1", "J1_D") }}
{%- for bit in range(frame_bits) %}
{{ dff("U" ~ bit, "NX" ~ bit) }}
{%- endfor %}
{{ dff("SEL", "NXSEL") }}
{%- for name in ("FREEZE", "TRA", "TRB", "PTA", "PTB", "GSA", "GSB") %}
{{ dff(name ~ "_R", name ~ "_D") }}
{%- endfor %}

* test voltage and zero, break before make
* TEST is delayed on both edges to keep its width equal to the two test cycles. ZERO opens on the
* undelayed enable and closes after the second delay, which leaves a gap on either side of TEST.
{{ nor2("ZERO_E_N", "J1", "FREEZE_R") }}
{{ delay("TEST_D", "ZERO_E_N", g.break_stages) }}
{{ delay("ZERO_L", "TEST_D", g.break_stages) }}
{{ inv("TEST_X", "TEST_D") }}
{{ inv("TEST", "TEST_X", "driver") }}
{{ nor2("ZERO_X", "ZERO_E_N", "ZERO_L") }}
{{ inv("ZERO_Y", "ZERO_X") }}
{{ inv("ZERO", "ZERO_Y", "driver") }}

* C_u switches
{{ nand3("CU1_X", "J1_N", "FREEZE_R_N", "PH1") }}
{{ inv("CU1", "CU1_X", "driver") }}
{{ nand3("CU2_X", "J1_N", "FREEZE_R_N", "PH2") }}
{{ inv("CU2", "CU2_X", "driver") }}

* track-and-hold
{{ nand3("TRK_X", "J1", "J0", "PH2") }}
{{ inv("TRK_Y", "TRK_X") }}
{{ inv("TRK_N", "TRK_Y") }}

* gate switches, GSx high around the whole GSx_N low window
{{ gate_switch("GSA", "GSA_R") }}
{{ gate_switch("GSB", "GSB_R") }}

* transfer and pretune switches, freeze
{%- for name in ("TRA", "TRB", "PTA", "PTB", "FREEZE") %}
{{ inv(name ~ "_X", name ~ "_R") }}
{{ inv(name, name ~ "_X", "driver") }}
{%- endfor %}
.ends clockgen
