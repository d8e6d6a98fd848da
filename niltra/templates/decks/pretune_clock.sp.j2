* pretune clock {{ corner.name }}: TEST, CU1 and CU2 windows of clockgen
{{ corner.libraries() }}
.temp {{ corner.temp }}
.param vdd = {{ corner.vdd }}
.param period = {{ period }}
.option klu xmu=0.49
{{ clockgen }}

VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
XCLK clk test zero cu1 cu2 trk_n az tra trb pta ptb gsa gsa_n gsb gsb_n vdd 0 clockgen
* gate loads of the pretune cell and one sr_cell
CTEST test 0 0.25p
CZERO zero 0 0.02p
CCU1 cu1 0 0.1p
CCU2 cu2 0 0.1p

* Z2 of count frame 0, SEL = 0, CLK low: the frame slaves and the ring masters hold the state
.ic v(xclk.j1_n)=0 v(xclk.j0_n)={vdd}
{%- for bit in range(bits) %}
.ic v(xclk.k{{ bit }}_m)=0
{%- endfor %}
.ic v(xclk.sel_n)={vdd}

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
