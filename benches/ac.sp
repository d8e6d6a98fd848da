* ac: sr_tia after B's pretune window and swap, then op, ac and noise with the held gates fixed
.param f_c = 50e6
.param period = {1 / f_c}
.param edge = 100p
.param c_source = 200f
.param c_load = 100f
.param photocurrent = 50u
.csparam photocurrent = photocurrent
* start R of the gates and the integrator, 10 % above the plan's R_F and never taken from C_u
.param r_start = 4620
.csparam r_start = r_start
.csparam supply = vdd
.param vgs_start = 1.5
.param vgs_b_in = 1.5
.param vgs_b_out = 1.5
.param vgs_hold = 1.0
.param level_start = 0.85
* CLK starts low in the Z2 of count 7 with SEL = 0; count c starts at (c - 7.5) periods. B is tuned with 12
* strobes, goes into the TIA at count 60 and is alone there from count 61. The run ends in count 64 (TP, SEL = 1)
.param t_stop = {period * 56.75}
.csparam t_stop = t_stop
.option rshunt = 1e12 klu

VDD vdd 0 {vdd}
IBIAS 0 ibias dc 50u
VCLK clk 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
XDUT in out clk ibias vdd 0 sr_tia
CSOURCE in 0 {c_source}
CLOAD out 0 {c_load}
IIN 0 in dc 0 ac 1

* held gates for op, ac and noise: V_GS above each device's own end, open above DC
EAI eai 0 xdut.xa.s 0 1
VAI vai eai dc {vgs_start}
LAI vai xdut.xa.gi 1e6
EAO eao 0 xdut.xa.d 0 1
VAO vao eao dc {vgs_start}
LAO vao xdut.xa.go 1e6
EBI ebi 0 xdut.xb.s 0 1
VBI vbi ebi dc {vgs_b_in}
LBI vbi xdut.xb.gi 1e6
EBO ebo 0 xdut.xb.d 0 1
VBO vbo ebo dc {vgs_b_out}
LBO vbo xdut.xb.go 1e6

* R against V_GS at 1.0 and 1.2 V for the start values, copies at V_REF, the level of IN
ELEV lev 0 xdut.xpt.vref 0 1
VLU lu lev 1m
VLD ld lev -1m
XLU lu lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XLD ld lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
ELUI xlu.gi 0 vol='v(xlu.s) + 1.0'
ELUO xlu.go 0 vol='v(xlu.d) + 1.0'
ELDI xld.gi 0 vol='v(xld.s) + 1.0'
ELDO xld.go 0 vol='v(xld.d) + 1.0'
VHU hu lev 1m
VHD hd lev -1m
XHU hu lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XHD hd lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EHUI xhu.gi 0 vol='v(xhu.s) + 1.2'
EHUO xhu.go 0 vol='v(xhu.d) + 1.2'
EHDI xhd.gi 0 vol='v(xhd.s) + 1.2'
EHDO xhd.go 0 vol='v(xhd.d) + 1.2

* R0 of B at its held V_GS, from copies at V_DS = +-1 mV
ERL rlev 0 in 0 1
VRU ru rlev 1m
VRD rd rlev -1m
XRU ru rlev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XRD rd rlev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
VHOLD hold 0 {vgs_hold}
ERUI xru.gi 0 vol='v(xru.s) + v(hold)'
ERUO xru.go 0 vol='v(xru.d) + v(hold)'
ERDI xrd.gi 0 vol='v(xrd.s) + v(hold)'
ERDO xrd.go 0 vol='v(xrd.d) + v(hold)'

* clocks from count 7 (Z2 of frame 1), SEL = 0, A in the TIA and B in the pretune loop
.ic v(xdut.xclk.clk_n)={vdd} v(xdut.xclk.clk_p)=0 v(xdut.xclk.ph1)=0 v(xdut.xclk.ph2)={vdd}
.ic v(xdut.xclk.ck)=0 v(xdut.xclk.ckb)={vdd}
.ic v(xdut.xclk.j1)={vdd} v(xdut.xclk.j1_n)=0 v(xdut.xclk.j0)=0 v(xdut.xclk.j0_n)={vdd}
.ic v(xdut.xclk.u0)={vdd} v(xdut.xclk.u0_n)=0 v(xdut.xclk.u1)=0 v(xdut.xclk.u1_n)={vdd}
.ic v(xdut.xclk.u2)=0 v(xdut.xclk.u2_n)={vdd} v(xdut.xclk.u3)=0 v(xdut.xclk.u3_n)={vdd}
.ic v(xdut.xclk.sel)=0 v(xdut.xclk.sel_n)={vdd} v(xdut.xclk.freeze_r)=0 v(xdut.xclk.freeze_r_n)={vdd}
.ic v(xdut.xclk.tra_r)={vdd} v(xdut.xclk.tra_r_n)=0 v(xdut.xclk.trb_r)=0 v(xdut.xclk.trb_r_n)={vdd}
.ic v(xdut.xclk.pta_r)=0 v(xdut.xclk.pta_r_n)={vdd} v(xdut.xclk.ptb_r)={vdd} v(xdut.xclk.ptb_r_n)=0
.ic v(xdut.xclk.gsa_r)=0 v(xdut.xclk.gsa_r_n)={vdd} v(xdut.xclk.gsb_r)={vdd} v(xdut.xclk.gsb_r_n)=0
.ic v(xdut.xpt.o)={level_start + vgs_start} v(xdut.xpt.h)={level_start + vgs_start}
.ic v(xdut.vg)={level_start + vgs_start}

* register states for the operating points: count 7 with SEL = 0 before the transient, count 64 (TP, SEL = 1)
* after it. Each register's slave node is held through 1 MH, which passes no current in the transient
.param sel_hold = 0
.param u0_hold = {vdd}
.param j1_hold = {vdd}
.param tra_hold = {vdd}
.param trb_hold = 0
.param pta_hold = 0
.param ptb_hold = {vdd}
.param gsb_hold = {vdd}
VH_J1 h_j1 0 {j1_hold}
LH_J1 h_j1 xdut.xclk.j1 1e6
VH_J0 h_j0 0 0
LH_J0 h_j0 xdut.xclk.j0 1e6
VH_U0 h_u0 0 {u0_hold}
LH_U0 h_u0 xdut.xclk.u0 1e6
VH_U1 h_u1 0 0
LH_U1 h_u1 xdut.xclk.u1 1e6
VH_U2 h_u2 0 0
LH_U2 h_u2 xdut.xclk.u2 1e6
VH_U3 h_u3 0 0
LH_U3 h_u3 xdut.xclk.u3 1e6
VH_SEL h_sel 0 {sel_hold}
LH_SEL h_sel xdut.xclk.sel 1e6
VH_FREEZE_R h_freeze_r 0 0
LH_FREEZE_R h_freeze_r xdut.xclk.freeze_r 1e6
VH_TRA_R h_tra_r 0 {tra_hold}
LH_TRA_R h_tra_r xdut.xclk.tra_r 1e6
VH_TRB_R h_trb_r 0 {trb_hold}
LH_TRB_R h_trb_r xdut.xclk.trb_r 1e6
VH_PTA_R h_pta_r 0 {pta_hold}
LH_PTA_R h_pta_r xdut.xclk.pta_r 1e6
VH_PTB_R h_ptb_r 0 {ptb_hold}
LH_PTB_R h_ptb_r xdut.xclk.ptb_r 1e6
VH_GSA_R h_gsa_r 0 0
LH_GSA_R h_gsa_r xdut.xclk.gsa_r 1e6
VH_GSB_R h_gsb_r 0 {gsb_hold}
LH_GSB_R h_gsb_r xdut.xclk.gsb_r 1e6

.control
set noaskquit
set num_threads=1

* V_REF, and R of the element at two V_GS for R = R_F1 / (V_GS - V_T)
op
let level = v(xdut.xpt.vref)
set level = "$&level"
let low = 2m / (i(vld) - i(vlu))
let high = 2m / (i(vhd) - i(vhu))
set low = "$&low"
set high = "$&high"
let v_t = ($low * 1.0 - $high * 1.2) / ($low - $high)
let r_f1 = $low * (1.0 - v_t)
let start = v_t + r_f1 / r_start
alterparam vgs_start = $&start
alterparam vgs_b_in = $&start
alterparam vgs_b_out = $&start
alterparam level_start = $level
reset

* lock transient: the hold sources keep B's start value, and 1 MH passes no current in 1.2 us
tran 0.1n $&t_stop 0 0.1n
let held_in = v(xdut.xb.gi) - v(xdut.xb.s)
let held_out = v(xdut.xb.go) - v(xdut.xb.d)
meas tran vgs_in find held_in at=$&t_stop
meas tran vgs_out find held_out at=$&t_stop
echo "vgs_in_v = $&vgs_in"
echo "vgs_out_v = $&vgs_out"
* a fresh operating point, since one started from the end of the transient does not converge
let mean = (vgs_in + vgs_out) / 2
alterparam vgs_b_in = $&vgs_in
alterparam vgs_b_out = $&vgs_out
alterparam vgs_hold = $&mean
alterparam sel_hold = $&supply
alterparam j1_hold = 0
alterparam u0_hold = 0
alterparam tra_hold = 0
alterparam trb_hold = $&supply
alterparam pta_hold = $&supply
alterparam ptb_hold = 0
alterparam gsb_hold = 0
reset
* noise needs the sparse solver
option sparse

* without and with DC photocurrent
foreach current 0 $&photocurrent
  alter iin dc = $current
  op
  * every npn13G2 of the block at its operating point
  let vce_q1 = v(xdut.xcore.c1)
  let vce_q2 = v(xdut.xcore.x) - v(xdut.xcore.c1)
  let vce_q3 = v(xdut.xcore.e3) - v(out)
  let vce_q4 = v(vdd) - v(xdut.xcore.e3)
  let vce_qr = v(xdut.xcore.vr)
  let vce_qs = v(xdut.xcore.vcas) - v(xdut.xcore.sd)
  let vce_qp = v(xdut.xpt.vref)
  let vce_max = vce_q1
  foreach device q2 q3 q4 qr qs qp
    let vce_max = (vce_max + vce_$device + abs(vce_max - vce_$device)) / 2
  end
  let idd = -i(vdd) * 1e3
  let collector = @q.xdut.xcore.xq1.qnpn13g2[ic] * 1e3
  let element = (v(out) - v(in)) * 1e3
  let r_element = 2m / (i(vrd) - i(vru))
  let level_tra = v(xdut.tra)
  let level_trb = v(xdut.trb)
  echo "photocurrent_a = $current"
  echo "vce_max_v = $&vce_max"
  echo "idd_op_ma = $&idd"
  echo "ic_q1_ma = $&collector"
  echo "element_mv = $&element"
  echo "r_element_ohm = $&r_element"
  echo "tra_v = $&level_tra"
  echo "trb_v = $&level_trb"

  ac dec 100 1e5 1e10
  let z = db(v(out))
  meas ac at_1m find z at=1e6
  let edge = at_1m - 3
  meas ac corner when z=edge fall=1
  meas ac highest max z from=1e6 to=1e10
  let bandwidth = corner / 1e6
  let peaking = (highest - at_1m + abs(highest - at_1m)) / 2
  * the amplifier's gain from IN to OUT, for the hand check Z_T = R A / (1 + A)
  let amplifier = mag(v(out)) / mag(v(in))
  meas ac gain_1m find amplifier at=1e6
  echo "gain_1m = $&gain_1m"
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
