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
.param level = 0.85
* 1: R(V_GS) copies for the start value, 2: lock transient, 3: op, ac and noise with the gates held
.param stage = 1
* cycle k starts at (k + 0.5) periods in count c = k + 7 of the period (Z2 of count frame 1, SEL = 0). B is
* tuned with 7 strobes, goes into the TIA at k = 29 and is alone there from k = 30. The run ends in the TP of
* the next period (k = 33, SEL = 1)
.param t_stop = {period * 33.75}
.csparam t_stop = t_stop
.option rshunt = 1e12 klu

VDD vdd 0 {vdd}

.if (stage == 1)

* R against V_GS at 1.0 and 1.2 V for the start values, copies at a replica V_REF
IREF 0 lev dc 250u
XQL lev lev 0 0 npn13G2 Nx=1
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
EHDO xhd.go 0 vol='v(xhd.d) + 1.2'

.else

IBIAS 0 ibias dc 50u
VCLK clk 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
XDUT in out clk ibias vdd 0 sr_tia
CSOURCE in 0 {c_source}
CLOAD out 0 {c_load}
IIN 0 in dc 0 ac 1


.endif

.if (stage == 2)

* Z1 of count frame 1 with CLK low: the frame slaves and the ring masters hold count 6, SEL = 0; gates and
* integrator at the start value, C_u at the low rail
.ic v(xdut.xclk.j1_n)=0 v(xdut.xclk.j0_n)=0
.ic v(xdut.xclk.k0_m)={vdd} v(xdut.xclk.k1_m)=0 v(xdut.xclk.k2_m)=0 v(xdut.xclk.k3_m)=0 v(xdut.xclk.k4_m)=0
.ic v(xdut.xclk.sel_n)={vdd}
.ic v(xdut.xa.gi)={level + vgs_start} v(xdut.xa.go)={level + vgs_start}
.ic v(xdut.xb.gi)={level + vgs_start} v(xdut.xb.go)={level + vgs_start}
.ic v(xdut.xpt.o)={level + vgs_start} v(xdut.xpt.h)={level + vgs_start}
.ic v(xdut.cu_t)={level - 0.05}
* IN, OUT, the element ends and the test rails at V_REF and V_REF +- V_t, their levels in lock; with these
* nodes free the operating point can start the self-heating model of the npn13G2 far from its rise and stop
* in some mismatch samples
.ic v(in)={level} v(out)={level} v(xdut.pti)={level} v(xdut.pto)={level}
.ic v(xdut.xpt.hi)={level + 0.05} v(xdut.xpt.lo)={level - 0.05}
* the servo's nulling gate at V_REF and its hold node at the OTA's settled offset at tt, as in the lock bench
.ic v(xdut.xpt.cm)={level} v(xdut.xpt.na)={level + 2.5m}

.endif

.if (stage == 3)

* held gates: V_GS above each device's own end, open above DC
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

* state of the TP that ends the run (ring 10000, SEL = 1) with CLK low: floating frame slaves, ring slaves and
* the masters that follow them, and SEL, each held through 1 MH
VH_J1 h_j1 0 {vdd}
LH_J1 h_j1 xdut.xclk.j1_n 1e6
VH_J0 h_j0 0 {vdd}
LH_J0 h_j0 xdut.xclk.j0_n 1e6
VH_K0 h_k0 0 {vdd}
LH_K0 h_k0 xdut.xclk.k0_n 1e6
VH_K1 h_k1 0 {vdd}
LH_K1 h_k1 xdut.xclk.k1_n 1e6
VH_K2 h_k2 0 {vdd}
LH_K2 h_k2 xdut.xclk.k2_n 1e6
VH_K3 h_k3 0 {vdd}
LH_K3 h_k3 xdut.xclk.k3_n 1e6
VH_K4 h_k4 0 0
LH_K4 h_k4 xdut.xclk.k4_n 1e6
VH_SEL h_sel 0 0
LH_SEL h_sel xdut.xclk.sel_n 1e6

* the servo's hold node, which floats in this state, at its level in the lock bench; CM is left to the OTA,
* because holding it as well stopped the operating point at slow with 50 uA of photocurrent
VH_NA h_na 0 {level + 2.5m}
LH_NA h_na xdut.xpt.na 1e6

* the core HBTs' thermal nodes start near their rise, as in the lock bench; without this start the operating
* point at slow with 50 uA of photocurrent does not converge
.nodeset v(xdut.xcore.xq1.t)=2 v(xdut.xcore.xq2.t)=2 v(xdut.xcore.xq3.t)=2 v(xdut.xcore.xq4.t)=2

.endif

.control
set noaskquit
set num_threads=1

* V_REF, and R of the element at two V_GS for R = R_F1 / (V_GS - V_T)
op
if $sim_status <> 0
  echo "ac: the operating point of the R(V_GS) copies failed"
  quit 2
end
let level = v(lev)
set level = "$&level"
let low = 2m / (i(vld) - i(vlu))
let high = 2m / (i(vhd) - i(vhu))
set low = "$&low"
set high = "$&high"
let v_t = ($low * 1.0 - $high * 1.2) / ($low - $high)
let r_f1 = $low * (1.0 - v_t)
let start = v_t + r_f1 / r_start
alterparam vgs_start = $&start
alterparam level = $level
alterparam stage = 2
reset

* lock transient
save v(xdut.xb.gi) v(xdut.xb.s) v(xdut.xb.go) v(xdut.xb.d)
tran 0.1n $&t_stop 0 0.1n
if $sim_status <> 0
  echo "ac: the transient stopped"
  quit 2
end
let held_in = v(xdut.xb.gi) - v(xdut.xb.s)
let held_out = v(xdut.xb.go) - v(xdut.xb.d)
meas tran vgs_in find held_in at=$&t_stop
meas tran vgs_out find held_out at=$&t_stop
echo "vgs_in_v = $&vgs_in"
echo "vgs_out_v = $&vgs_out"
let mean = (vgs_in + vgs_out) / 2
alterparam vgs_b_in = $&vgs_in
alterparam vgs_b_out = $&vgs_out
alterparam vgs_hold = $&mean
alterparam stage = 3
reset
* noise needs the sparse solver
option sparse

* without and with DC photocurrent
foreach current 0 $&photocurrent
  alter iin dc = $current
  op
  if $sim_status <> 0
    echo "ac: the operating point with the held gates failed"
    quit 2
  end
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
