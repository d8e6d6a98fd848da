* clockgen: non-overlapping phases, frame and period rings and swap decoder, {{ point.clockgen.divide }} cycles a period
* rendered by niltra from {{ point.path }}; edit the sizing point, not this file
.subckt clockgen CLK TEST ZERO CU1 CU2 TRK_N AZ TRA TRB PTA PTB GSA GSA_N GSB GSB_N VDD VSS
{%- set g = point.clockgen %}
{%- set last = g.bits - 1 %}
{%- macro fet(name, drain, gate, source, role) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ "VSS" if role.endswith("_n") else "VDD" }} {{ g[role].model }} {{ g[role].spice() }}
{%- endmacro %}
{%- macro inv(y, a, kind="logic") -%}
{{ fet(y ~ "_N", y, a, "VSS", kind ~ "_n") }}
{{ fet(y ~ "_P", y, a, "VDD", kind ~ "_p") }}
{%- endmacro %}
{%- macro nand(y, inputs, kind="logic", pull_down=None) -%}
{%- for a in inputs %}
{{ fet(y ~ "_N" ~ loop.index, y if loop.first else y ~ "_S" ~ loop.index0, a, "VSS" if loop.last else y ~ "_S" ~ loop.index, (pull_down or kind) ~ "_n") }}
{%- endfor %}
{%- for a in inputs %}
{{ fet(y ~ "_P" ~ loop.index, y, a, "VDD", kind ~ "_p") }}
{%- endfor %}
{%- endmacro %}
{%- macro nor(y, inputs, kind="logic", pull_up=None) -%}
{%- for a in inputs %}
{{ fet(y ~ "_N" ~ loop.index, y, a, "VSS", kind ~ "_n") }}
{%- endfor %}
{%- for a in inputs %}
{{ fet(y ~ "_P" ~ loop.index, y if loop.first else y ~ "_S" ~ loop.index0, a, "VDD" if loop.last else y ~ "_S" ~ loop.index, (pull_up or kind) ~ "_p") }}
{%- endfor %}
{%- endmacro %}
{%- macro delay(y, a, stages) -%}
{%- for stage in range(1, stages + 1) %}
{{ inv(y if stage == stages else y ~ stage, a if stage == 1 else y ~ (stage - 1), "delay") }}
{%- endfor %}
{%- endmacro %}
{%- macro dff(q, d, ck, ckb, master=None) -%}
{{ fet(q ~ "_TMN", d, ckb, q ~ "_M", "logic_n") }}
{{ fet(q ~ "_TMP", d, master or ck, q ~ "_M", "logic_p") }}
{{ inv(q ~ "_MN", q ~ "_M") }}
{{ fet(q ~ "_TSN", q ~ "_MN", ck, q ~ "_N", "logic_n") }}
{{ fet(q ~ "_TSP", q ~ "_MN", ckb, q ~ "_N", "logic_p") }}
{{ inv(q, q ~ "_N") }}
{%- endmacro %}

* phases: PH1_N low while CLK is high, PH2_N low while it is low, never both
* the slow pull-downs open a phase well after the other has closed, which leaves the frame ring time to settle
{{ inv("CLK_N", "CLK", "driver") }}
{{ nand("PH1_N", ["CLK", "PH2_D" if g.phase_stages else "PH2_N"], "logic", "delay") }}
{{ nand("PH2_N", ["CLK_N", "PH1_D" if g.phase_stages else "PH1_N"], "logic", "delay") }}
{%- if g.phase_stages %}
{{ delay("PH1_D", "PH1_N", g.phase_stages) }}
{{ delay("PH2_D", "PH2_N", g.phase_stages) }}
{%- endif %}

* frame ring on the rising CLK edge, TP 00, TN 01, Z1 11, Z2 10 (J1 J0)
* the master and slave nodes are dynamic and are rewritten every cycle
* the slave nMOS opens on CLK itself, a driver delay before CLK_N closes the master; this holds because D moves
* only after the slave and an inverter
{{ dff("J1", "J0", "CLK", "CLK_N") }}
{{ dff("J0", "J1B", "CLK", "CLK_N") }}
{{ inv("J1B", "J1") }}

* period ring of {{ g.bits }} stages on the rising edge of J1 (start of Z1), {{ 2 * g.bits }} frames a period
* K1 takes K0 or (K1 and not K4), which is K0 in every state of the cycle and brings the ring into the cycle from
* any other state within ten frames
* KLB falls through a weak pull-down, so that K0's master has closed before the rise of K4 reaches it
{%- for bit in range(g.bits) %}
{{ dff("K" ~ bit, {0: "KLB", 1: "K1_D"}.get(bit, "K" ~ (bit - 1)), "J1", "J1B") }}
{%- endfor %}
{{ inv("KLB", "K" ~ last, "weak") }}
{{ fet("K1_D_N1", "K1_D", "K0_N", "K1_D_S1", "logic_n") }}
{{ fet("K1_D_N2", "K1_D_S1", "K1_N", "VSS", "logic_n") }}
{{ fet("K1_D_N3", "K1_D_S1", "K" ~ last, "VSS", "logic_n") }}
{{ fet("K1_D_P1", "K1_D", "K0_N", "VDD", "logic_p") }}
{{ fet("K1_D_P2", "K1_D", "K1_N", "K1_D_S2", "logic_p") }}
{{ fet("K1_D_P3", "K1_D_S2", "K" ~ last, "VDD", "logic_p") }}

* SEL toggles as the incoming element joins the TIA (swap step 3); its slave holds for a whole period, so it
* has a weak keeper
{{ dff("SEL", "SEL_N", "TR_T", "TR_T_N") }}
{{ inv("SEL_N", "SEL", "weak") }}

* F2 from swap step 1 to 4
{{ nand("F2_N", ["K" ~ (last - 1), "K" ~ (last - 2) ~ "_N"]) }}

* test voltage and zero, break before make
* ZERO falls on the enable, ahead of the TEST driver, and rises through a slow pull-up after TEST has fallen
{{ nand("TEST_X", ["J1_N", "F2_N"], "driver") }}
{%- if g.break_stages %}
{{ delay("TEST_D", "TEST_X", g.break_stages) }}
{%- endif %}
{{ inv("TEST", "TEST_D" if g.break_stages else "TEST_X", "test") }}
{{ fet("ZERO_NA", "ZERO", "J1B", "ZERO_S1", "driver_n") }}
{{ fet("ZERO_NB", "ZERO_S1", "F2_N", "VSS", "driver_n") }}
{{ fet("ZERO_NC", "ZERO", "TEST", "VSS", "logic_n") }}
{{ fet("ZERO_PA", "ZERO_S2", "J1B", "VDD", "delay_p") }}
{{ fet("ZERO_PB", "ZERO_S2", "F2_N", "VDD", "delay_p") }}
{{ fet("ZERO_PC", "ZERO", "TEST", "ZERO_S2", "delay_p") }}

* C_u switches
{{ nand("TEST_EN_N", ["J1B", "F2_N"]) }}
{{ nor("CU1", ["TEST_EN_N", "PH1_N"], "driver") }}
{{ nor("CU2", ["TEST_EN_N", "PH2_N"], "driver") }}

* track-and-hold while CLK is low in Z1, auto-zero in PH1 of Z2 outside the swap
* the fourth branch of AZ is PAIR, the last two ring states, from swap step 1 to the end of the period
{%- set pair = ["K" ~ last, "K" ~ (last - 2) ~ "_N"] %}
{{ nand("TRK_N", ["CLK_N", "J1", "J0"]) }}
{%- for a in ["J1B", "J0", "PH1_N"] %}
{{ fet("AZ_N" ~ loop.index, "AZ", a, "VSS", "logic_n") }}
{%- endfor %}
{{ fet("AZ_N4", "AZ", pair[0], "AZ_S4", "logic_n") }}
{{ fet("AZ_N5", "AZ_S4", pair[1], "VSS", "logic_n") }}
{{ fet("AZ_P1", "AZ", "J1B", "AZ_S1", "logic_p") }}
{{ fet("AZ_P2", "AZ_S1", "J0", "AZ_S2", "logic_p") }}
{{ fet("AZ_P3", "AZ_S2", "PH1_N", "AZ_S3", "logic_p") }}
{{ fet("AZ_P4", "AZ_S3", pair[0], "VDD", "logic_p") }}
{{ fet("AZ_P5", "AZ_S3", pair[1], "VDD", "logic_p") }}

* gate switches in Z2 of the tuned element, never in swap step 2
* GSx follows GSx_N through a slow inverter, so the dummy turns on after the switch has turned off
* both NANDs share the pull-down stack below SEL and SEL_N
{{ fet("GSA_N_NS", "GSA_N", "SEL", "GS_S1", "delay_n") }}
{{ fet("GSB_N_NS", "GSB_N", "SEL_N", "GS_S1", "delay_n") }}
{{ fet("GS_N1", "GS_S1", "J1", "GS_S2", "delay_n") }}
{{ fet("GS_N2", "GS_S2", "J0_N", "GS_S3", "delay_n") }}
{{ fet("GS_N3", "GS_S3", "F2_N", "VSS", "delay_n") }}
{%- for y, select in (("GSA_N", "SEL"), ("GSB_N", "SEL_N")) %}
{%- for a in ("J1", "J0_N", "F2_N", select) %}
{{ fet(y ~ "_P" ~ loop.index, y, a, "VDD", "logic_p") }}
{%- endfor %}
{%- endfor %}
{{ inv("GSA", "GSA_N", "weak") }}
{{ inv("GSB", "GSB_N", "weak") }}

* transfer switches: the tuned element joins in TP of swap step 3, SEL then names it the TIA element
{{ nor("TR_T", ["F2_N", "J1", "J0"]) }}
{{ inv("TR_T_N", "TR_T") }}
{{ nand("TRA", ["SEL", "TR_T_N"], "driver") }}
{{ nand("TRB", ["SEL_N", "TR_T_N"], "driver") }}

* pretune switches: the tuned element leaves in swap step 2 and the outgoing one joins in step 5
{{ fet("PT_T_N_NA", "PT_T_N", "J1", "PT_T_N_S1", "logic_n") }}
{{ fet("PT_T_N_NB", "PT_T_N_S1", "J0", "VSS", "logic_n") }}
{{ fet("PT_T_N_NC", "PT_T_N", "F2_N", "VSS", "logic_n") }}
{{ fet("PT_T_N_PA", "PT_T_N_S2", "J1", "VDD", "logic_p") }}
{{ fet("PT_T_N_PB", "PT_T_N_S2", "J0", "VDD", "logic_p") }}
{{ fet("PT_T_N_PC", "PT_T_N", "F2_N", "PT_T_N_S2", "logic_p") }}
{{ nor("PTA", ["SEL_N", "PT_T_N"], "driver") }}
{{ nor("PTB", ["SEL", "PT_T_N"], "driver") }}
.ends clockgen
