* core_ac: tia_core with C_F and one sr_cell in its TIA state, held gates at the lock V_GS
.param f_c = 50e6
.csparam f_c = f_c
.param c_source = 200f
.param c_load = 100f
.param photocurrent = 50u
.csparam photocurrent = photocurrent

VDD vdd 0 {vdd}
IBIAS 0 ibias dc 50u
XCORE in out ibias vdd 0 tia_core
XCAP cu_t 0 in out 0 cap_array
XSR out in pto pti vg vdd 0 0 vdd vdd 0 sr_cell
CSOURCE in 0 {c_source}
CLOAD out 0 {c_load}
IIN 0 in dc 0 ac 1
VCU cu_t 0 dc 0 ac 0
VPT pto 0 dc 0.85
RPT pto pti 1
VVG vg 0 dc 1.5

* held gates: V_GS above each device's own end, open above DC
EGI gi_e 0 xsr.s 0 1
VGI gi_d gi_e dc 1.0
LGI gi_d xsr.gi 1e6
EGO go_e 0 xsr.d 0 1
VGO go_d go_e dc 1.0
LGO go_d xsr.go 1e6

* two copies of the element at the TIA's input level, OUT ends 1 mV up and down
ELEVEL level 0 in 0 1
VPLUS plus_out level dc 1m
VMINUS minus_out level dc -1m
XUP plus_out level pto pti vg vdd 0 0 vdd vdd 0 sr_cell
XDOWN minus_out level pto pti vg vdd 0 0 vdd vdd 0 sr_cell
VSWEEP sweep 0 dc 1.0
EUPI xup.gi 0 vol='v(xup.s)+v(sweep)'
EUPO xup.go 0 vol='v(xup.d)+v(sweep)'
EDNI xdown.gi 0 vol='v(xdown.s)+v(sweep)'
EDNO xdown.go 0 vol='v(xdown.d)+v(sweep)'

.control
set noaskquit
set num_threads=1
* C_u of the array at this corner
op
alter @iin[acmag] = 0
alter @vcu[acmag] = 1
ac lin 1 1e6 1e6
let c_u = imag(-i(vcu)) / (2 * pi * 1e6)
let r_target = 1 / (f_c * c_u)
set c_u = "$&c_u"
set r_target = "$&r_target"
alter @iin[acmag] = 1
alter @vcu[acmag] = 0

* lock V_GS: R of the element at V_DS = 0 equal to 1/(f_c C_u)
dc vsweep 0.6 2.0 0.002
let resistance = 2m / (i(vminus) - i(vplus))
meas dc lock find v(sweep) when resistance=$r_target
set vgs_lock = "$&lock"
alter vgi dc = $vgs_lock
alter vgo dc = $vgs_lock
let c_u_pf = $c_u * 1e12
echo "c_u_pf = $&c_u_pf"
echo "r_target = $r_target"
echo "vgs_lock = $vgs_lock"
let photo = photocurrent
set photo = "$&photo"

* without and with DC photocurrent
foreach current 0 $photo
  alter iin dc = $current
  op
  * Q1, Q2, Q3, Q4, the replica and the stack device
  let vce_q1 = v(xcore.c1)
  let vce_q2 = v(xcore.x) - v(xcore.c1)
  let vce_q3 = v(xcore.e3) - v(out)
  let vce_q4 = v(vdd) - v(xcore.e3)
  let vce_qr = v(xcore.vr)
  let vce_qs = v(xcore.vcas) - v(xcore.sd)
  let vce_max = vce_q1
  foreach device q2 q3 q4 qr qs
    let vce_max = (vce_max + vce_$device + abs(vce_max - vce_$device)) / 2
  end
  let idd = -i(vdd) * 1e3
  let element = (v(out) - v(in)) * 1e3
  echo "photocurrent_a = $current"
  echo "vce_max_v = $&vce_max"
  echo "idd_ma = $&idd"
  echo "element_mv = $&element"

  ac dec 100 1e5 1e10
  let z = db(v(out))
  meas ac at_1m find z at=1e6
  let edge = at_1m - 3
  meas ac corner when z=edge fall=1
  meas ac highest max z from=1e6 to=1e10
  let bandwidth = corner / 1e6
  let peaking = (highest - at_1m + abs(highest - at_1m)) / 2
  echo "zt_dbohm = $&at_1m"
  echo "bw_mhz = $&bandwidth"
  echo "peaking_db = $&peaking"

  noise v(out) iin lin 1 1e7 1e7
  let density = inoise_spectrum * 1e12
  echo "inoise_pa = $&density"
end
rusage all
.endc
.end
