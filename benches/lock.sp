* lock: sr_tia locked from 10 % off, each element measured in the TIA after its own pretune window
.param f_c = 50e6
.csparam f_c = f_c
.param period = {1 / f_c}
.csparam period = period
.param edge = 100p
.param start_above = 1.9
.param start_below = 1.95
.param step = 10u
.csparam step = step
.param max_step = 0.2n
.csparam max_step = max_step
* CLK starts low in the Z2 of count 7 with SEL = 0, so count c starts at (c - 7.5) periods and B's gate takes
* 12 strobes. B goes into the TIA at count 60 and is alone there from count 61 (53.5 periods). A is tuned in
* the next period and is alone in the TIA from count 125 (117.5 periods)
.param t_flip = {period * 56}
.param t_back = {period * 119.25}
.param t_stop = {period * 120.5}
.csparam t_stop = t_stop
.option rshunt = 1e12 klu

VDD vdd 0 {vdd}
IBIAS 0 ibias dc 50u
VCLK clk 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
XDUT in out clk ibias vdd 0 sr_tia
CSOURCE in 0 200f
CLOAD out 0 100f

* input current steps up between B's two windows and back down between A's two
IIN 0 in pwl(0 {-step / 2} {t_flip} {-step / 2} {t_flip + 1n} {step / 2} {t_back} {step / 2} {t_back + 1n} {-step / 2})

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

* C_u of the drawn array at this corner
XCM cm 0 cfm 0 0 cap_array
VCM cm 0 dc 0 ac 1

* clocks: count 7 (Z2 of frame 1), SEL = 0, A in the TIA and B in the pretune loop
.ic v(xdut.xclk.clk_n)={vdd} v(xdut.xclk.clk_p)=0 v(xdut.xclk.ph1)=0 v(xdut.xclk.ph2)={vdd}
.ic v(xdut.xclk.ck)=0 v(xdut.xclk.ckb)={vdd}
.ic v(xdut.xclk.j1)={vdd} v(xdut.xclk.j1_n)=0 v(xdut.xclk.j0)=0 v(xdut.xclk.j0_n)={vdd}
.ic v(xdut.xclk.u0)={vdd} v(xdut.xclk.u0_n)=0 v(xdut.xclk.u1)=0 v(xdut.xclk.u1_n)={vdd}
.ic v(xdut.xclk.u2)=0 v(xdut.xclk.u2_n)={vdd} v(xdut.xclk.u3)=0 v(xdut.xclk.u3_n)={vdd}
.ic v(xdut.xclk.sel)=0 v(xdut.xclk.sel_n)={vdd} v(xdut.xclk.freeze_r)=0 v(xdut.xclk.freeze_r_n)={vdd}
.ic v(xdut.xclk.tra_r)={vdd} v(xdut.xclk.tra_r_n)=0 v(xdut.xclk.trb_r)=0 v(xdut.xclk.trb_r_n)={vdd}
.ic v(xdut.xclk.pta_r)=0 v(xdut.xclk.pta_r_n)={vdd} v(xdut.xclk.ptb_r)={vdd} v(xdut.xclk.ptb_r_n)=0
.ic v(xdut.xclk.gsa_r)=0 v(xdut.xclk.gsa_r_n)={vdd} v(xdut.xclk.gsb_r)={vdd} v(xdut.xclk.gsb_r_n)=0

* register states for the operating points: each slave node is held at its preset through 1 MH, which passes
* no current during the transient
VH_J1 h_j1 0 {vdd}
LH_J1 h_j1 xdut.xclk.j1 1e6
VH_J0 h_j0 0 0
LH_J0 h_j0 xdut.xclk.j0 1e6
VH_U0 h_u0 0 {vdd}
LH_U0 h_u0 xdut.xclk.u0 1e6
VH_U1 h_u1 0 0
LH_U1 h_u1 xdut.xclk.u1 1e6
VH_U2 h_u2 0 0
LH_U2 h_u2 xdut.xclk.u2 1e6
VH_U3 h_u3 0 0
LH_U3 h_u3 xdut.xclk.u3 1e6
VH_SEL h_sel 0 0
LH_SEL h_sel xdut.xclk.sel 1e6
VH_FREEZE_R h_freeze_r 0 0
LH_FREEZE_R h_freeze_r xdut.xclk.freeze_r 1e6
VH_TRA_R h_tra_r 0 {vdd}
LH_TRA_R h_tra_r xdut.xclk.tra_r 1e6
VH_TRB_R h_trb_r 0 0
LH_TRB_R h_trb_r xdut.xclk.trb_r 1e6
VH_PTA_R h_pta_r 0 0
LH_PTA_R h_pta_r xdut.xclk.pta_r 1e6
VH_PTB_R h_ptb_r 0 {vdd}
LH_PTB_R h_ptb_r xdut.xclk.ptb_r 1e6
VH_GSA_R h_gsa_r 0 0
LH_GSA_R h_gsa_r xdut.xclk.gsa_r 1e6
VH_GSB_R h_gsb_r 0 {vdd}
LH_GSB_R h_gsb_r xdut.xclk.gsb_r 1e6

* A's gates and the integrator at R 10 % above lock, B's gates 10 % below; the loop's own nodes take their
* operating point, since holding them as well made it fail in some mismatch samples
.ic v(xdut.xa.gi)={start_above} v(xdut.xa.go)={start_above}
.ic v(xdut.xb.gi)={start_below} v(xdut.xb.go)={start_below}
.ic v(xdut.xpt.o)={start_above} v(xdut.xpt.h)={start_above} v(xdut.vg)={start_above}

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

* C_u and the target
ac lin 1 1e6 1e6
let c_u = imag(-i(vcm)) / (2 * pi * 1e6)
let r_target = 1 / (f_c * c_u)
set r_target = "$&r_target"
let c_u_pf = c_u * 1e12
echo "c_u_pf = $&c_u_pf"
let v_t = ($low * 1.0 - $high * 1.2) / ($low - $high)
let r_f1 = $low * (1.0 - v_t)

* starts at R 10 % above and below the target
let above = $level + v_t + r_f1 / (1.1 * $r_target)
let below = $level + v_t + r_f1 / (0.9 * $r_target)
alterparam start_above = $&above
alterparam start_below = $&below
reset
save all @q.xdut.xcore.xq1.qnpn13g2[ib]
tran 0.1n $&t_stop 0 $&max_step

* element R in the TIA: V(OUT) - V(IN) over the input step less Q1's base-current step, averaged over a cycle
let element = v(out) - v(in)
let base = @q.xdut.xcore.xq1.qnpn13g2[ib]
let from = 54.5 * period
let to = 55.5 * period
meas tran v_b1 avg element from=$&from to=$&to
meas tran i_b1 avg base from=$&from to=$&to
let from = 56.5 * period
let to = 57.5 * period
meas tran v_b2 avg element from=$&from to=$&to
meas tran i_b2 avg base from=$&from to=$&to
let from = 118 * period
let to = 119 * period
meas tran v_a1 avg element from=$&from to=$&to
meas tran i_a1 avg base from=$&from to=$&to
let from = 119.5 * period
let to = 120.5 * period
meas tran v_a2 avg element from=$&from to=$&to
meas tran i_a2 avg base from=$&from to=$&to
* a rising input current lowers V(OUT) - V(IN)
let r_b = (v_b1 - v_b2) / (step - (i_b2 - i_b1))
let r_a = (v_a2 - v_a1) / (step - (i_a1 - i_a2))
let err_a = (r_a / $r_target - 1) * 100
let err_b = (r_b / $r_target - 1) * 100
echo "err_a_pct = $&err_a"
echo "err_b_pct = $&err_b"
let base_step_a = (i_a1 - i_a2) / step * 100
let base_step_b = (i_b2 - i_b1) / step * 100
echo "base_step_a_pct = $&base_step_a"
echo "base_step_b_pct = $&base_step_b"

* mean supply current over one whole swap period
let from = 56.5 * period
let to = 120.5 * period
meas tran supply avg i(vdd) from=$&from to=$&to
let idd = -supply * 1000
echo "idd_ma = $&idd"
rusage all
.endc
.end
