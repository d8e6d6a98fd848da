* pretune: the loop that sets C_u R = 1/f_c on the element under tune
* rendered by niltra from {{ point.path }}; edit the sizing point, not this file
.subckt pretune PTO PTI VG CU_T IBIAS TEST ZERO CU1 CU2 TRK_N AZ VDD VSS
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
* the low rail's charge passes an always-on switch of the drive switch's size; the drive switch's larger drop
* at the element current lowers the lock, most at slow (doc/pretune.rst)
XRX LO VDD LOT VSS {{ d.rail_switch.model }} {{ d.rail_switch.spice() }}
* the gate capacitors are one device each of the unit's fingers times the count, to keep the bench's
* PSP instances down
XCH VDD HI VDD VDD {{ d.mos_cap.model }} {{ d.mos_cap.spice(d.counts.high_caps) }}
XCL VDD LO VDD VDD {{ d.mos_cap.model }} {{ d.mos_cap.spice(d.counts.low_caps) }}

* element drive, V_t in the test cycles and zero otherwise
XSD PTO TEST HI VSS {{ d.drive_switch.model }} {{ d.drive_switch.spice() }}
XSZ PTO ZERO VREF VSS {{ d.zero_switch.model }} {{ d.zero_switch.spice() }}

* C_u from the low rail into the summing node, bottom plate on VSS
XSL CU_T CU1 LO VSS {{ d.cu_switch.model }} {{ d.cu_switch.spice() }}
XSX CU_T CU2 PTI VSS {{ d.cu_switch.model }} {{ d.cu_switch.spice() }}

* summing node and integrator
XCX VDD PTI VDD VDD {{ d.mos_cap.model }} {{ d.mos_cap.spice(d.counts.sum_caps) }}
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

* offset servo, the OTA integrating X - V_REF onto CM outside AZ and holding its own offset on NA in AZ
XIAN AZ_N AZ VSS VSS {{ d.az_invert_n.model }} {{ d.az_invert_n.spice() }}
XIAP AZ_N AZ VDD VDD {{ d.az_invert_p.model }} {{ d.az_invert_p.spice() }}
XPNT SN PB VDD VDD {{ d.null_tail.model }} {{ d.null_tail.spice() }}
XPN1 D1 CM SN VDD {{ d.null_pair.model }} {{ d.null_pair.spice() }}
XPN2 D2 VREF SN VDD {{ d.null_pair.model }} {{ d.null_pair.spice() }}
XCM CM VSS {{ d.null_cap.model }} {{ d.null_cap.spice() }}
XAT SA PB VDD VDD {{ d.servo_tail.model }} {{ d.servo_tail.spice() }}
XAP1 A1 XA SA VDD {{ d.servo_pair.model }} {{ d.servo_pair.spice() }}
XAP2 OA NA SA VDD {{ d.servo_pair.model }} {{ d.servo_pair.spice() }}
XAN1 A1 A1 VSS VSS {{ d.servo_load.model }} {{ d.servo_load.spice() }}
XAN2 OA A1 VSS VSS {{ d.servo_load.model }} {{ d.servo_load.spice() }}
XSA1 XA AZ_N PTI VSS {{ d.servo_input.model }} {{ d.servo_input.spice() }}
XSA2 XA AZ VREF VSS {{ d.servo_input.model }} {{ d.servo_input.spice() }}
XSA4 CM AZ_N OA VSS {{ d.servo_link.model }} {{ d.servo_link.spice() }}

* offset store with bottom-plate sampling: CB floats from the end of AZ until the close switch, on AZ
* delayed by three inverters, has opened, so neither that switch nor the link closing onto CM moves the stored
* charge
XSA3 NA AZ_D OA VSS {{ d.servo_close.model }} {{ d.servo_close.spice() }}
XCA NA CB {{ d.servo_cap.model }} {{ d.servo_cap.spice() }}
XSB CB BT VREF VSS {{ d.servo_bottom.model }} {{ d.servo_bottom.spice() }}
{%- for name, source, drain in (("XID1", "AZ_N", "AZ_1"), ("XID2", "AZ_1", "AZ_2"), ("XID3", "AZ_2", "AZ_D")) %}
{{ name }}N {{ drain }} {{ source }} VSS VSS {{ d.az_delay_n.model }} {{ d.az_delay_n.spice() }}
{{ name }}P {{ drain }} {{ source }} VDD VDD {{ d.az_delay_p.model }} {{ d.az_delay_p.spice() }}
{%- endfor %}
XBP1 BT AZ_N VDD VDD {{ d.az_delay_p.model }} {{ d.az_delay_p.spice() }}
XBP2 BT AZ_D VDD VDD {{ d.az_delay_p.model }} {{ d.az_delay_p.spice() }}
XBN1 BT AZ_N BS VSS {{ d.az_delay_n.model }} {{ d.az_delay_n.spice() }}
XBN2 BS AZ_D VSS VSS {{ d.az_delay_n.model }} {{ d.az_delay_n.spice() }}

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
