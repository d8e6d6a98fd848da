* pretune clock {{ corner.name }}: TEST, CU1, CU2 and AZ windows of clockgen, its ZERO gaps and element B's gate switch edges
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
CAZ az 0 0.02p
* element B's gate switches and dummies, whose drivers are weak
CGSB gsb 0 5f
CGSBN gsb_n 0 9f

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
* ZERO is high in the starting Z2, so its first fall comes before TEST and its first rise after it
meas tran zero_fall when v(zero)={{ corner.vdd / 2 }} fall=1
meas tran zero_rise when v(zero)={{ corner.vdd / 2 }} rise=1
let gap_ns = (test_rise - zero_fall) * 1e9
let float_ns = (zero_rise - test_fall) * 1e9
echo "gap_ns = $&gap_ns"
echo "float_ns = $&float_ns"
* both C_u dumps of the frame from TEST's rise, so that their place in the frame is known
meas tran first_rise when v(cu2)={{ corner.vdd / 2 }} rise=1
meas tran first_fall when v(cu2)={{ corner.vdd / 2 }} fall=1
let dump1_start_ns = (first_rise - test_rise) * 1e9
let dump1_end_ns = (first_fall - test_rise) * 1e9
let dump2_start_ns = (dump_rise - test_rise) * 1e9
let dump2_end_ns = (dump_fall - test_rise) * 1e9
echo "dump1_start_ns = $&dump1_start_ns"
echo "dump1_end_ns = $&dump1_end_ns"
echo "dump2_start_ns = $&dump2_start_ns"
echo "dump2_end_ns = $&dump2_end_ns"
* the first AZ window, in Z2 after the frame
meas tran az_rise when v(az)={{ corner.vdd / 2 }} rise=1
meas tran az_fall when v(az)={{ corner.vdd / 2 }} fall=1
let az_ns = (az_fall - az_rise) * 1e9
echo "az_ns = $&az_ns"
* SEL = 0 puts element B in the loop; it opens at the start of TP and closes again in Z2
meas tran open_at when v(gsb_n)={{ corner.vdd / 2 }} rise=1
meas tran dummy_at when v(gsb)={{ corner.vdd / 2 }} fall=1
meas tran close_at when v(gsb_n)={{ corner.vdd / 2 }} fall=1
meas tran release_at when v(gsb)={{ corner.vdd / 2 }} rise=1
let open_ns = (open_at - test_rise) * 1e9
let dummy_ns = (dummy_at - test_rise) * 1e9
let close_ns = (close_at - test_rise) * 1e9
let release_ns = (release_at - test_rise) * 1e9
echo "open_ns = $&open_ns"
echo "dummy_ns = $&dummy_ns"
echo "close_ns = $&close_ns"
echo "release_ns = $&release_ns"
.endc
.end
