sg13_hv_nmos triode element, single device against split pair

.param vgs = 1.074
.param w_total = 9u
.param w_in = 3.2u
.param w_out = 5.8u
.param l_triode = 1u
.param w_switch = 20u
.param l_switch = 0.45u
.param v_switch = 2.5
.param v_in = 0.88
.param v_span = 0.3

* run.py rewrites the corner (mos_tt, mos_ss, mos_ff) and the temperature
.lib cornerMOShv.lib mos_tt
.temp 27

* sources
Vin in 0 {v_in}
Vout out 0 {v_in}
Vswitch sw 0 {v_switch}
Vdrive drive 0 {vgs}

* single device, gate held to the in end
Vprobe_single out single_out 0
Xswitch_out_single single_out sw single_d 0 sg13_hv_nmos w={w_switch} l={l_switch}
Xtriode_single single_d single_g single_s 0 sg13_hv_nmos w={w_total} l={l_triode}
Egate_single single_g single_s drive 0 1
Xswitch_in_single single_s sw in 0 sg13_hv_nmos w={w_switch} l={l_switch}

* split pair, one gate held to each end
Vprobe_split out split_out 0
Xswitch_out_split split_out sw split_d 0 sg13_hv_nmos w={w_switch} l={l_switch}
Xtriode_in split_d gate_in split_s 0 sg13_hv_nmos w={w_in} l={l_triode}
Egate_in gate_in split_s drive 0 1
Xtriode_out split_s gate_out split_d 0 sg13_hv_nmos w={w_out} l={l_triode}
Egate_out gate_out split_d drive 0 1
Xswitch_in_split split_s sw in 0 sg13_hv_nmos w={w_switch} l={l_switch}

.dc Vout {v_in-v_span} {v_in+v_span} 1m

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
run
wrdata element.dat v(in) i(vprobe_single) i(vprobe_split)
.endc

.end
