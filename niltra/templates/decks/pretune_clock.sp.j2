* pretune clock {{ corner.name }}: TEST, CU1 and CU2 windows of clockgen
{{ corner.libraries() }}
.temp {{ corner.temp }}
.param vdd = {{ corner.vdd }}
.param period = {{ period }}
.option klu xmu=0.49
{{ clockgen }}

VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
XCLK clk test zero cu1 cu2 trk_n tra trb pta ptb gsa gsa_n gsb gsb_n freeze vdd 0 clockgen
* gate loads of the pretune cell and one sr_cell
CTEST test 0 0.25p
CZERO zero 0 0.02p
CCU1 cu1 0 0.1p
CCU2 cu2 0 0.1p

* Z2 of frame 0, SEL = 0
.ic v(xclk.clk_n)={vdd} v(xclk.clk_p)=0 v(xclk.ph1)=0 v(xclk.ph2)={vdd} v(xclk.ck)=0 v(xclk.ckb)={vdd}
.ic v(xclk.j1)={vdd} v(xclk.j1_n)=0 v(xclk.j0)=0 v(xclk.j0_n)={vdd}
{%- for bit in range(bits) %}
.ic v(xclk.u{{ bit }})=0 v(xclk.u{{ bit }}_n)={vdd}
{%- endfor %}
.ic v(xclk.sel)=0 v(xclk.sel_n)={vdd} v(xclk.freeze_r)=0 v(xclk.freeze_r_n)={vdd}
.ic v(xclk.tra_r)={vdd} v(xclk.tra_r_n)=0 v(xclk.trb_r)=0 v(xclk.trb_r_n)={vdd}
.ic v(xclk.pta_r)=0 v(xclk.pta_r_n)={vdd} v(xclk.ptb_r)={vdd} v(xclk.ptb_r_n)=0
.ic v(xclk.gsa_r)=0 v(xclk.gsa_r_n)={vdd} v(xclk.gsb_r)={vdd} v(xclk.gsb_r_n)=0

.control
set num_threads=1
tran 10p {{ 5 * period_value }}
* first TEST window after the preset, and the C_u windows of its TN cycle
meas tran test_rise when v(test)={{ corner.vdd / 2 }} rise=1
meas tran test_fall when v(test)={{ corner.vdd / 2 }} fall=1
meas tran charge_rise when v(cu1)={{ corner.vdd / 2 }} rise=2
meas tran charge_fall when v(cu1)={{ corner.vdd / 2 }} fall=2
meas tran dump_rise when v(cu2)={{ corner.vdd / 2 }} rise=2
meas tran dump_fall when v(cu2)={{ corner.vdd / 2 }} fall=2
let test_ns = (test_fall - test_rise) * 1e9
let charge_ns = (charge_fall - charge_rise) * 1e9
let dump_ns = (dump_fall - dump_rise) * 1e9
echo "test_ns = $&test_ns"
echo "charge_ns = $&charge_ns"
echo "dump_ns = $&dump_ns"
.endc
.end
