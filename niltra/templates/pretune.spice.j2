* pretune: the loop that sets C_u R = 1/f_c on the element under tune
* rendered by niltra from {{ point.path }}; edit the sizing point, not this file
.subckt pretune PTO PTI VG CU_T IBIAS TEST ZERO CU1 CU2 TRK_N VDD VSS
{%- set d = point.pretune %}

* bias
XNB IBIAS IBIAS VSS VSS {{ d.bias_diode.model }} {{ d.bias_diode.spice() }}
XNF PB IBIAS VSS VSS {{ d.bias_feed.model }} {{ d.bias_feed.spice() }}
XPB PB PB VDD VDD {{ d.bias_pdiode.model }} {{ d.bias_pdiode.spice() }}

* V_REF, a replica of the input stage at its current density
XPR VREF PB VDD VDD {{ d.replica_source.model }} {{ d.replica_source.spice() }}
XQR VREF VREF VSS VSS npn13G2 Nx={{ d.replica_nx }}
XCR VREF VSS {{ d.ref_cap.model }} {{ d.ref_cap.spice() }}

* test rails V_REF + V_t and V_REF - V_t
XPT HI PB VDD VDD {{ d.rail_source.model }} {{ d.rail_source.spice() }}
XRH HI VREF VSS {{ d.rail_res.model }} {{ d.rail_res.spice() }}
XRL VREF LOT VSS {{ d.rail_res.model }} {{ d.rail_res.spice() }}
XNT LOT IBIAS VSS VSS {{ d.rail_sink.model }} {{ d.rail_sink.spice() }}
* the low rail's charge passes an always-on switch, so its drop tracks that of the drive switch
XRX LO VDD LOT VSS {{ d.rail_switch.model }} {{ d.rail_switch.spice() }}
{%- for index in range(d.counts.high_caps) %}
XCH{{ index }} VDD HI VDD VDD {{ d.mos_cap.model }} {{ d.mos_cap.spice() }}
{%- endfor %}
{%- for index in range(d.counts.low_caps) %}
XCL{{ index }} VDD LO VDD VDD {{ d.mos_cap.model }} {{ d.mos_cap.spice() }}
{%- endfor %}

* element drive, V_t in the test cycles and zero otherwise
XSD PTO TEST HI VSS {{ d.drive_switch.model }} {{ d.drive_switch.spice() }}
XSZ PTO ZERO VREF VSS {{ d.zero_switch.model }} {{ d.zero_switch.spice() }}

* C_u from the low rail into the summing node, bottom plate on VSS
XSL CU_T CU1 LO VSS {{ d.cu_switch.model }} {{ d.cu_switch.spice() }}
XSX CU_T CU2 PTI VSS {{ d.cu_switch.model }} {{ d.cu_switch.spice() }}

* summing node and integrator
{%- for index in range(d.counts.sum_caps) %}
XCX{{ index }} VDD PTI VDD VDD {{ d.mos_cap.model }} {{ d.mos_cap.spice() }}
{%- endfor %}
XCI PTI O {{ d.int_cap.model }} {{ d.int_cap.spice() }}
XPA S1 PB VDD VDD {{ d.amp_tail.model }} {{ d.amp_tail.spice() }}
XPP1 D1 PTI S1 VDD {{ d.amp_pair.model }} {{ d.amp_pair.spice() }}
XPP2 D2 VREF S1 VDD {{ d.amp_pair.model }} {{ d.amp_pair.spice() }}
XNM1 D1 D1 VSS VSS {{ d.amp_load.model }} {{ d.amp_load.spice() }}
XNM2 D2 D1 VSS VSS {{ d.amp_load.model }} {{ d.amp_load.spice() }}
XN2 O D2 VSS VSS {{ d.amp_gain.model }} {{ d.amp_gain.spice() }}
XP2 O PB VDD VDD {{ d.amp_source.model }} {{ d.amp_source.spice() }}
XCC D2 CZ {{ d.comp_cap.model }} {{ d.comp_cap.spice() }}
XRZ CZ O VSS {{ d.zero_res.model }} {{ d.zero_res.spice() }}

* track and hold, buffered onto VG
XST H TRK_N O VDD {{ d.track_switch.model }} {{ d.track_switch.spice() }}
XCHD H VSS {{ d.hold_cap.model }} {{ d.hold_cap.spice() }}
XNTB TB IBIAS VSS VSS {{ d.buffer_tail.model }} {{ d.buffer_tail.spice() }}
XNB1 B1 H TB VSS {{ d.buffer_pair.model }} {{ d.buffer_pair.spice() }}
XNB2 VG VG TB VSS {{ d.buffer_pair.model }} {{ d.buffer_pair.spice() }}
XPB1 B1 B1 VDD VDD {{ d.buffer_load.model }} {{ d.buffer_load.spice() }}
XPB2 VG B1 VDD VDD {{ d.buffer_load.model }} {{ d.buffer_load.spice() }}
XCG VG VSS {{ d.gate_cap.model }} {{ d.gate_cap.spice() }}
.ends pretune
