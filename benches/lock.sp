* lock: sr_tia locked from 10 % off, each element measured in the TIA after its own pretune window
.param f_c = 50e6
.csparam f_c = f_c
.param period = {1 / f_c}
.csparam period = period
.param edge = 100p
.param start_above = 1.9
.param start_below = 1.95
.param level = 0.85
.param step = 10u
.csparam step = step
.param max_step = 0.2n
.csparam max_step = max_step
.param fit = 1
* cycle k starts at (k + 0.5) periods in count c = k + 7 of the period (Z2 of count frame 1, SEL = 0), so B
* takes 7 strobes (k = 0 to 24). B is alone in the TIA from k = 30 and A, tuned with 8 strobes, from k = 70
.param t_flip = {period * 34}
.param t_back = {period * 74}
.param t_stop = {period * 76.5}
.csparam t_stop = t_stop
* chgtol 1e-16 brings the lock figures within about 0.1 % of R of a tight reference (study/convergence), and
* without it the time step stalled at Q1 in one mismatch sample when B joins the TIA (tt sample 18, step 3)
.option rshunt = 1e12 klu chgtol=1e-16

VDD vdd 0 {vdd}
.if (fit == 1)

* R against V_GS at 1.0 and 1.2 V for the start values, copies at a replica V_REF; they leave the deck before
* the transient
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

* C_u of the drawn array at this corner and sample
XCM cm 0 cfm 0 0 cap_array
VCM cm 0 dc 0 ac 1

.else

IBIAS 0 ibias dc 50u
VCLK clk 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
XDUT in out clk ibias vdd 0 sr_tia
CSOURCE in 0 200f
CLOAD out 0 100f

* input current steps up between B's two windows and back down between A's two
IIN 0 in pwl(0 {-step / 2} {t_flip} {-step / 2} {t_flip + 1n} {step / 2} {t_back} {step / 2} {t_back + 1n} {-step / 2})

* Z1 of count frame 1 with CLK low: the frame slaves and the ring masters hold count 6, SEL = 0
.ic v(xdut.xclk.j1_n)=0 v(xdut.xclk.j0_n)=0
.ic v(xdut.xclk.k0_m)={vdd} v(xdut.xclk.k1_m)=0 v(xdut.xclk.k2_m)=0 v(xdut.xclk.k3_m)=0 v(xdut.xclk.k4_m)=0
.ic v(xdut.xclk.sel_n)={vdd}

* A's gates and the integrator at R 10 % above lock, B's gates 10 % below; the track-and-hold tracks in this
* half cycle
.ic v(xdut.xa.gi)={level + start_above} v(xdut.xa.go)={level + start_above}
.ic v(xdut.xb.gi)={level + start_below} v(xdut.xb.go)={level + start_below}
.ic v(xdut.xpt.o)={level + start_above} v(xdut.xpt.h)={level + start_above}
* C_u charged to the low rail, as it leaves the Z1 of every frame
.ic v(xdut.cu_t)={level - 0.05}
* IN, OUT, the element ends and the test rails at V_REF and V_REF +- V_t, their levels in lock; with these
* nodes free the operating point can start the self-heating model of the npn13G2 far from its rise and stop
* in some mismatch samples
.ic v(in)={level} v(out)={level} v(xdut.pti)={level} v(xdut.pto)={level}
.ic v(xdut.xpt.hi)={level + 0.05} v(xdut.xpt.lo)={level - 0.05}
* the servo's nulling gate at V_REF and its hold node at the OTA's settled offset at tt, 2.5 mV above V_REF, as
* after the servo has run since power-up; the operating point leaves both floating. A corner or sample whose offset
* differs settles from there within the run
.ic v(xdut.xpt.cm)={level} v(xdut.xpt.na)={level + 2.5m}
* the temperature rise of the core's HBTs near 2 K, because samples 13 and 30 at tt otherwise stop in the
* operating point, where the self-heating model of Q1 gets a NaN
.nodeset v(xdut.xcore.xq1.t)=2 v(xdut.xcore.xq2.t)=2 v(xdut.xcore.xq3.t)=2 v(xdut.xcore.xq4.t)=2


.endif

.control
set noaskquit
set num_threads=1

* V_REF, and R of the element at two V_GS for R = R_F1 / (V_GS - V_T)
op
if $sim_status <> 0
  echo "lock: the operating point of the R(V_GS) copies failed"
  quit 2
end
let level = v(lev)
set level = "$&level"
let low = 2m / (i(vld) - i(vlu))
let high = 2m / (i(vhd) - i(vhu))
set low = "$&low"
set high = "$&high"

* C_u and the target
ac lin 1 1e6 1e6
if $sim_status <> 0
  echo "lock: the ac point of C_u failed"
  quit 2
end
let c_u = imag(-i(vcm)) / (2 * pi * 1e6)
let r_target = 1 / (f_c * c_u)
set r_target = "$&r_target"
let c_u_pf = c_u * 1e12
echo "c_u_pf = $&c_u_pf"
let v_t = ($low * 1.0 - $high * 1.2) / ($low - $high)
set v_t = "$&v_t"
let r_f1 = $low * (1.0 - v_t)

* starts at R 10 % above and below the target, then the block alone
let above = v_t + r_f1 / (1.1 * $r_target)
let below = v_t + r_f1 / (0.9 * $r_target)
alterparam start_above = $&above
alterparam start_below = $&below
alterparam level = $level
alterparam fit = 0
reset
save v(in) v(out) i(vdd) v(xdut.xa.gi) v(xdut.xa.s) v(xdut.xb.gi) v(xdut.xb.s)
+ @q.xdut.xcore.xq1.qnpn13g2[ib]
tran 0.1n $&t_stop 0 $&max_step
if $sim_status <> 0
  echo "lock: the transient stopped"
  quit 2
end

* element R in the TIA: V(OUT) - V(IN) over the input step less Q1's base-current step, averaged over a cycle
let element = v(out) - v(in)
let base = @q.xdut.xcore.xq1.qnpn13g2[ib]
let from = 32.5 * period
let to = 33.5 * period
meas tran v_b1 avg element from=$&from to=$&to
meas tran i_b1 avg base from=$&from to=$&to
let from = 35.5 * period
let to = 36.5 * period
meas tran v_b2 avg element from=$&from to=$&to
meas tran i_b2 avg base from=$&from to=$&to
let from = 72.5 * period
let to = 73.5 * period
meas tran v_a1 avg element from=$&from to=$&to
meas tran i_a1 avg base from=$&from to=$&to
let from = 75.5 * period
let to = 76.5 * period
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

* held V_GS after each write of the gate, read in PH1 of the next Z1 with both ends near V_REF: B from the
* integrator's start value (k = 0), A from the integrator's value at the end of B's window (swap step 6, k = 32)
let held_b = v(xdut.xb.gi) - v(xdut.xb.s)
let held_a = v(xdut.xa.gi) - v(xdut.xa.s)
let vgs_b = vector(7)
let vgs_a = vector(9)
let write = 0
while write < 7
  let at = (4 * write + 3.75) * period
  meas tran sample find held_b at=$&at
  let vgs_b[write] = sample
  let write = write + 1
end
let write = 0
while write < 9
  let at = (32 + 4 * write + 3.75) * period
  meas tran sample find held_a at=$&at
  let vgs_a[write] = sample
  let write = write + 1
end

* gain per strobe g from the successive changes d of B's writes, d(k + 1) = (1 - g) d(k) in the least-squares
* sense, and the strobes after which every later write stays within 0.1 % of R (0.001 V_ov) of the last one
let product = 0
let square = 0
let write = 1
while write < 6
  let change = vgs_b[write] - vgs_b[write - 1]
  let product = product + change * (vgs_b[write + 1] - vgs_b[write])
  let square = square + change * change
  let write = write + 1
end
if square = 0
  echo "lock: B's writes do not move, so the gain per strobe cannot be read"
  quit 2
end
let g = 1 - product / square
let overdrive_b = vgs_b[6] - $v_t
let overdrive_a = vgs_a[8] - $v_t
let settle_b = 1
let write = 6
while write > 0
  if abs(vgs_b[write - 1] - vgs_b[6]) >= 0.001 * overdrive_b
    let settle_b = write + 1
    break
  end
  let write = write - 1
end
let settle_a = 0
let write = 8
while write > 0
  if abs(vgs_a[write - 1] - vgs_a[8]) >= 0.001 * overdrive_a
    let settle_a = write
    break
  end
  let write = write - 1
end
echo "g_b = $&g"
echo "settle_b = $&settle_b"
echo "settle_a = $&settle_a"
echo "vov_b_v = $&overdrive_b"
echo "vov_a_v = $&overdrive_a"

* mean supply current over one whole swap period
let from = 36.5 * period
let to = 76.5 * period
meas tran supply avg i(vdd) from=$&from to=$&to
let idd = -supply * 1000
echo "idd_ma = $&idd"
rusage all
.endc
.end
