* window_shift: pretune, C_u and one sr_cell on ideal clocks, locked from the fitted gate voltage
.param f_c = 50e6
.csparam f_c = f_c
.param period = {1 / f_c}
.param frame = {4 * period}
.csparam frame = frame
.param edge = 100p
.param strobes = 16
.csparam strobes = strobes
.param gate_start = 1.9
.param level_start = 0.82
.option rshunt = 1e12 klu reltol=1e-4 chgtol=1e-16

* window edges at VDD/2, in ns after the rising edge that starts the named cycle
.param test_rise = 2.96
.param test_fall = 2.91
.param zero_fall = 1.59
.param zero_rise = 3.80
.param cu1_rise = 2.70
.param cu1_fall = 10.42
.param cu2_rise = 12.30
.param cu2_fall = 20.44
.param track_fall = 10.27
.param track_rise = 20.13
.param az_rise = 2.78
.param az_fall = 10.63
.param gate_fall = 3.00
.param gate_rise = 21.37
.param dummy_rise = 6.33
.param dummy_fall = 22.26

* t = 0 is the start of Z1, so the first strobe is an ordinary Z2 and TP starts at 2 periods
.param tp = {2 * period}
.param z1 = 0
.param z2 = {period}
.param ns = 1n

* held gate and lock read 10 ns into each Z1, after TEST and ZERO have settled
.param t_sample = 10n
.csparam t_sample = t_sample
.param t_stop = {strobes * frame + t_sample}
.csparam t_stop = t_stop
.csparam tp = tp
.csparam period = period
.csparam cu1_fall = cu1_fall
.csparam cu2_rise = cu2_rise
.csparam cu2_fall = cu2_fall
.csparam supply = vdd

VDD vdd 0 {vdd}
IB 0 ib dc 50u

* ideal clocks, one frame of Z1, Z2, TP and TN
VTEST test 0 pulse(0 {vdd} {tp + test_rise * ns - edge / 2} {edge} {edge}
+ {2 * period + (test_fall - test_rise) * ns - edge} {frame})
VZERO zero 0 pulse({vdd} 0 {tp + zero_fall * ns - edge / 2} {edge} {edge}
+ {2 * period + (zero_rise - zero_fall) * ns - edge} {frame})
VCU1A cu1 cu1m pulse(0 {vdd} {tp + cu1_rise * ns - edge / 2} {edge} {edge} {(cu1_fall - cu1_rise) * ns - edge} {frame})
VCU1B cu1m 0 pulse(0 {vdd} {tp + period + cu1_rise * ns - edge / 2} {edge} {edge} {(cu1_fall - cu1_rise) * ns - edge}
+ {frame})
VCU2A cu2 cu2m pulse(0 {vdd} {tp + cu2_rise * ns - edge / 2} {edge} {edge} {(cu2_fall - cu2_rise) * ns - edge} {frame})
VCU2B cu2m 0 pulse(0 {vdd} {tp + period + cu2_rise * ns - edge / 2} {edge} {edge} {(cu2_fall - cu2_rise) * ns - edge}
+ {frame})
VTRK trk_n 0 pulse({vdd} 0 {z1 + track_fall * ns - edge / 2} {edge} {edge} {(track_rise - track_fall) * ns - edge} {frame})
VAZ az 0 pulse(0 {vdd} {z2 + az_rise * ns - edge / 2} {edge} {edge} {(az_fall - az_rise) * ns - edge} {frame})
VGSN gs_n 0 pulse({vdd} 0 {z2 + gate_fall * ns - edge / 2} {edge} {edge} {(gate_rise - gate_fall) * ns - edge} {frame})
VGS gs 0 pulse(0 {vdd} {z2 + dummy_rise * ns - edge / 2} {edge} {edge} {(dummy_fall - dummy_rise) * ns - edge} {frame})

* loop under study, the element in its pretune position
ELEV lev 0 xp.vref 0 1
XS lev lev pto element vg 0 vdd gs gs_n vdd 0 sr_cell
VEL element pti 0
XC cell_top 0 cf 0 0 cap_array
VCU cell_top cut 0
XP pto pti vg cut ib test zero cu1 cu2 trk_n vdd 0 pretune

* R0 of the held cell, copies at V_DS = +-1 mV with the tuned cell's V_GS
VUP up lev 1m
VDN dn lev -1m
XUP up lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XDN dn lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EUPI xup.gi 0 vol='v(xup.s) + v(xs.gi) - v(xs.s)'
EUPO xup.go 0 vol='v(xup.d) + v(xs.go) - v(xs.d)'
EDNI xdn.gi 0 vol='v(xdn.s) + v(xs.gi) - v(xs.s)'
EDNO xdn.go 0 vol='v(xdn.d) + v(xs.go) - v(xs.d)'

* R against V_GS for the start value and V_ov
VFIT fit 0 1.0
VFU fu lev 1m
VFD fd lev -1m
XFU fu lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XFD fd lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EFUI xfu.gi 0 vol='v(xfu.s) + v(fit)'
EFUO xfu.go 0 vol='v(xfu.d) + v(fit)'
EFDI xfd.gi 0 vol='v(xfd.s) + v(fit)'
EFDO xfd.go 0 vol='v(xfd.d) + v(fit)'

* C_u of the drawn array at this corner
XCM cm 0 cfm 0 0 cap_array
VCM cm 0 dc 0 ac 1

* loop nodes at the start of Z1
.ic v(xs.gi)={gate_start} v(xs.go)={gate_start} v(xp.o)={gate_start} v(xp.h)={gate_start} v(vg)={gate_start}
.ic v(pti)={level_start} v(pto)={level_start} v(cut)={level_start}
* the servo's hold node and nulling gate float in the operating point
.ic v(xp.na)={level_start} v(xp.cm)={level_start}

.control
set noaskquit
set num_threads=1
set numdgt = 10

* V_REF and a coarse fit of R = R_F1 / (V_GS - V_T)
op
let vref = v(xp.vref)
set vref = "$&vref"
let r_low = 2m / (i(vfd) - i(vfu))
set r_low = "$&r_low"
alter vfit dc = 1.2
op
let r_high = 2m / (i(vfd) - i(vfu))
set r_high = "$&r_high"

* C_u and the target
ac lin 1 1e6 1e6
let c_u = imag(-i(vcm)) / (2 * pi * 1e6)
set c_u = "$&c_u"
let r_target = 1 / (f_c * c_u)
set r_target = "$&r_target"
let c_u_pf = c_u * 1e12
echo "c_u_pf = $&c_u_pf"
let v_t = ($r_low * 1.0 - $r_high * 1.2) / ($r_low - $r_high)
let vgs_coarse = v_t + $r_low * (1.0 - v_t) / $r_target
let below = vgs_coarse - 0.025
let above = vgs_coarse + 0.025
set below = "$&below"
set above = "$&above"

* fit at lock +-25 mV, so that V_ov is the local R / (dR/dV_GS)
alter vfit dc = $below
op
let r_below = 2m / (i(vfd) - i(vfu))
set r_below = "$&r_below"
alter vfit dc = $above
op
let r_above = 2m / (i(vfd) - i(vfu))
let v_t = ($r_below * $below - r_above * $above) / ($r_below - r_above)
let r_f1 = $r_below * ($below - v_t)
let overdrive = r_f1 / $r_target
echo "vov_v = $&overdrive"
let gate = $vref + v_t + overdrive
let vgs_fit = v_t + overdrive
echo "vgs_fit = $&vgs_fit"

* lock from the fitted gate voltage, every gate node there and the rest at V_REF
alterparam gate_start = $&gate
alterparam level_start = $vref
reset
tran 0.05n $&t_stop 0 0.05n

* held V_GS after each strobe, gates floating
let held = v(xs.gi) - v(xs.s)
let strobe = 0
while strobe <= strobes
  let when = strobe * frame + t_sample
  meas tran sample find held at=$&when
  let held_vgs = sample
  print held_vgs
  let strobe = strobe + 1
end

* lock error of the held cell after the last strobe
meas tran up find i(vup) at=$&t_stop
meas tran down find i(vdn) at=$&t_stop
let r_held = 2m / (down - up)
let error = (r_held * f_c * $c_u - 1) * 100
echo "lock_err_pct = $&error"

* charges and samples of the last test cycles, for the hand check
let last_tp = (strobes - 1) * frame + tp
let cycle = 0
while cycle < 2
  let at = last_tp + cycle * period + cu1_fall * 1n
  meas tran low_end find v(xp.lo) at=$&at
  let lo_cu1_end = low_end
  print lo_cu1_end
  let at = last_tp + cycle * period + cu2_fall * 1n
  meas tran sum_end find v(pti) at=$&at
  let x_cu2_end = sum_end
  print x_cu2_end
  let from = last_tp + cycle * period + cu2_rise * 1n - 0.5n
  let to = last_tp + cycle * period + cu2_fall * 1n + 0.5n
  meas tran dump integ i(vcu) from=$&from to=$&to
  let q_cu_fc = -dump * 1e15
  print q_cu_fc
  let cycle = cycle + 1
end
let from = (strobes - 1) * frame
let to = strobes * frame
meas tran element integ i(vel) from=$&from to=$&to
let q_el_fc = element * 1e15
echo "q_el_fc = $&q_el_fc"
let across = v(pto) - v(pti)
meas tran drive integ across from=$&from to=$&to
let drive_mv_ns = drive * 1e12
echo "drive_mv_ns = $&drive_mv_ns"
meas tran sum_mean avg v(pti) from=$&from to=$&to
meas tran high_mean avg v(xp.hi) from=$&from to=$&to
let x_mean_mv = (sum_mean - $vref) * 1000
echo "x_mean_mv = $&x_mean_mv"
let v_t_mv = (high_mean - $vref) * 1000
echo "v_t_mv = $&v_t_mv"
rusage all
.endc
.end
