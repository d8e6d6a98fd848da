* lock_ring: sr_tia locked from 10 % off with the period ring and SEL preset from the row's at, each element read in
* every span that starts after the ring has reached its cycle (benches/lock_ring.py)
.param f_c = 50e6
.csparam f_c = f_c
.param period = {1 / f_c}
.csparam period = period
.param edge = 100p
* the ring's state, K4 to K0 as a binary number, and SEL (1 puts B in the TIA first)
.param state = {ring}
.param first = {sel}
.param start_above = 1.9
.param start_below = 1.95
.param level = 0.85
.param step = 10u
.param max_step = 0.2n
.csparam max_step = max_step
.param fit = 1
* cycle k starts at (k + 0.5) periods. From 01010 the ring reaches its cycle in three frames, and B, which joins the
* TIA at the third swap (cycle 65), is read in cycles 69 to 75. From s1 with SEL = 1, B joins the TIA at cycle 69
* after a whole window that follows A's, and is read in cycles 72 to 75
.param t_stop = {period * 77}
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

* input current from -step / 2 to step / 2 and back every three cycles, with its steps in the middle of a cycle,
* so that a whole cycle from 1.5 cycles after each step can be read; VIIN reads it
IIN 0 iin pulse({-step / 2} {step / 2} {2 * period} 1n 1n {3 * period - 1n} {6 * period})
VIIN iin in 0

* Z1 with CLK low: the frame slaves hold Z1, SEL's slave its preset, and the ring masters the preset state
.ic v(xdut.xclk.j1_n)=0 v(xdut.xclk.j0_n)=0
.ic v(xdut.xclk.sel_n)={vdd * (1 - first)}
.ic v(xdut.xclk.k0_m)={vdd * (state - 2 * floor(state / 2))}
.ic v(xdut.xclk.k1_m)={vdd * (floor(state / 2) - 2 * floor(state / 4))}
.ic v(xdut.xclk.k2_m)={vdd * (floor(state / 4) - 2 * floor(state / 8))}
.ic v(xdut.xclk.k3_m)={vdd * (floor(state / 8) - 2 * floor(state / 16))}
.ic v(xdut.xclk.k4_m)={vdd * (floor(state / 16) - 2 * floor(state / 32))}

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
save v(in) v(out) i(viin) v(xdut.xclk.j1) v(xdut.xclk.k0) v(xdut.xclk.k1) v(xdut.xclk.k2) v(xdut.xclk.k3)
+ v(xdut.xclk.k4) v(xdut.xclk.sel) @q.xdut.xcore.xq1.qnpn13g2[ib] v(clk)
tran 0.1n $&t_stop 0 $&max_step
if $sim_status <> 0
  echo "lock_ring: the transient stopped"
  quit 2
end

* waveforms for benches/lock_ring.py, with the target as a column of its own
let element = v(out) - v(in)
let base = @q.xdut.xcore.xq1.qnpn13g2[ib]
let target = 0 * element + $r_target
set wr_singlescale
set wr_vecnames
wrdata lock_ring.txt v(clk) element base i(viin) target v(xdut.xclk.j1) v(xdut.xclk.k0) v(xdut.xclk.k1)
+ v(xdut.xclk.k2) v(xdut.xclk.k3) v(xdut.xclk.k4) v(xdut.xclk.sel)
rusage all
.endc
.end
