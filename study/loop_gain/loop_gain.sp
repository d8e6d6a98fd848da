* loop_gain: pretune, C_u and one sr_cell on ideal clocks, started 10 % above lock
.param f_c = 50e6
.csparam f_c = f_c
.param period = {1 / f_c}
.param frame = {4 * period}
.csparam frame = frame
.param edge = 100p
.param strobes = 24
.csparam strobes = strobes
.param lead = 20
.csparam lead = lead
.param in_start = 1.9
.param out_start = 1.9
.param int_start = 1.9
.param hold_start = 1.9
.param drive_start = 1.9
.param sum_start = 0.82
.param top_start = 0.82
.param cu_start = 0.82
.param null_start = 0.82
.param servo_start = 0.82
.option rshunt = 1e12 klu

* frame timing from the rising edge that starts TP, as clockgen gives it at tt
.param t_zero = 2.2n
.param t_test = 4.4n
.param gap = 1.5n
.param t_charge = 2.0n
.param t_dump = 12.1n
.param w_cu = 8.6n
.param t_track = 11.7n
.param w_track = 8.9n
.param t_gate = 2.5n
.param w_gate = 19.1n
.param t_close = 0.6n
.param t_open = 1.6n

* held gates sampled after the dummy opens; the locked state of the first pass is read at the start of TP
.param t_sample = 3.0n
.csparam t_sample = t_sample
.param t_lead = {lead * frame + t_sample + 0.5n}
.csparam t_lead = t_lead
* the lock error is read in Z1 after the last strobe, gates floating and both ends at V_REF
.param t_stop = {strobes * frame + 50n}
.csparam t_stop = t_stop
.csparam supply = vdd

VDD vdd 0 {vdd}
IB 0 ib dc 50u

* ideal clocks, one frame of TP, TN, Z1 and Z2
VTEST test 0 pulse(0 {vdd} {t_test} {edge} {edge} {2 * period - edge} {frame})
VZERO zero 0 pulse({vdd} 0 {t_zero} {edge} {edge} {t_test + 2 * period + gap - t_zero - edge} {frame})
VCU1A cu1 cu1m pulse(0 {vdd} {t_charge} {edge} {edge} {w_cu - edge} {frame})
VCU1B cu1m 0 pulse(0 {vdd} {t_charge + period} {edge} {edge} {w_cu - edge} {frame})
VCU2A cu2 cu2m pulse(0 {vdd} {t_dump} {edge} {edge} {w_cu - edge} {frame})
VCU2B cu2m 0 pulse(0 {vdd} {t_dump + period} {edge} {edge} {w_cu - edge} {frame})
VTRK trk_n 0 pulse({vdd} 0 {2 * period + t_track} {edge} {edge} {w_track - edge} {frame})
VGSN gs_n gs_n_first pulse({vdd} 0 {3 * period + t_gate} {edge} {edge} {w_gate - edge} {frame})
* the dummy's window is 0.5 ns wider on both sides, so it never conducts with its switch
VGS gs gs_first pulse(0 {vdd} {3 * period + t_gate - 0.5n} {edge} {edge} {w_gate + 1n - edge} {frame})
* the end of the Z2 before the first frame, so that the gates start from a closure as in every later frame; the gate
* switch closes only after t = 0, because the operating point does not converge with it closed
VGSN0 gs_n_first 0 pwl(0 0 {t_close} 0 {t_close + edge} {-vdd} {t_open - edge / 2} {-vdd} {t_open + edge / 2} 0)
VGS0 gs_first 0 pwl(0 0 {t_close - 0.5n} 0 {t_close - 0.5n + edge} {vdd} {t_open + 0.5n - edge / 2} {vdd} {t_open + 0.5n + edge / 2} 0)
* the integrator's auto-zero window, as in study/autozero
VAZ az 0 pulse(0 {vdd} {3 * period + 0.5n} {edge} {edge} {10n - edge} {frame})

* loop under study, the element in its pretune position
ELEV lev 0 xp.vref 0 1
XS lev lev pto pti vg 0 vdd gs gs_n vdd 0 sr_cell
XC cut 0 cf 0 0 cap_array
XP pto pti vg cut ib test zero cu1 cu2 trk_n az vdd 0 pretune

* R0 of the held cell, copies at V_DS = +-1 mV with the tuned cell's V_GS
VUP up lev 1m
VDN dn lev -1m
XUP up lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XDN dn lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EUPI xup.gi 0 vol='v(xup.s) + v(xs.gi) - v(xs.s)'
EUPO xup.go 0 vol='v(xup.d) + v(xs.go) - v(xs.d)'
EDNI xdn.gi 0 vol='v(xdn.s) + v(xs.gi) - v(xs.s)'
EDNO xdn.go 0 vol='v(xdn.d) + v(xs.go) - v(xs.d)'

* R against V_GS for the start value and V_ov, never from the loop itself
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

* loop nodes at the start of TP
.ic v(xs.gi)={in_start} v(xs.go)={out_start} v(xp.o)={int_start} v(xp.h)={hold_start} v(vg)={drive_start}
.ic v(pti)={sum_start} v(pto)={top_start} v(cut)={cu_start}
* the servo's nulling gate and hold node float in the operating point
.ic v(xp.cm)={null_start} v(xp.na)={servo_start}

.control
set noaskquit
set num_threads=1
* print keeps ten digits, so the 0.1 % steps of a settled loop are not lost to rounding
set numdgt = 10

* V_REF and a coarse fit of R = R_F1 / (V_GS - V_T); every analysis opens a new plot, so values are kept as variables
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

* the fit again at lock +-25 mV, so that V_ov is the local R / (dR/dV_GS)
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
let vgs_fit = v_t + overdrive
echo "vov_v = $&overdrive"
echo "vgs_fit = $&vgs_fit"
let gate = $vref + v_t + r_f1 / (1.1 * $r_target)
set gate = "$&gate"

* first pass from R 10 % above the target, every gate node at the same level and the rest at V_REF
alterparam in_start = $gate
alterparam out_start = $gate
alterparam int_start = $gate
alterparam hold_start = $gate
alterparam drive_start = $gate
alterparam sum_start = $vref
alterparam top_start = $vref
alterparam cu_start = $vref
alterparam null_start = $vref
alterparam servo_start = $vref
reset
tran 0.05n $&t_lead 0 0.05n

* the locked state at the start of TP, with the gate nodes moved so that the held gate is again 10 % off; the run
* below then starts on the loop's own offsets between gate, VG, H and O instead of a jump at the first strobe
let when = lead * frame + t_sample
meas tran locked_gate find v(xs.gi) at=$&when
let shift = $gate - locked_gate
let when = lead * frame
meas tran locked_in find v(xs.gi) at=$&when
meas tran locked_out find v(xs.go) at=$&when
meas tran locked_int find v(xp.o) at=$&when
meas tran locked_hold find v(xp.h) at=$&when
meas tran locked_drive find v(vg) at=$&when
meas tran locked_sum find v(pti) at=$&when
meas tran locked_top find v(pto) at=$&when
meas tran locked_cu find v(cut) at=$&when
meas tran locked_null find v(xp.cm) at=$&when
meas tran locked_servo find v(xp.na) at=$&when
let level = locked_in + shift
alterparam in_start = $&level
let level = locked_out + shift
alterparam out_start = $&level
let level = locked_int + shift
alterparam int_start = $&level
let level = locked_hold + shift
alterparam hold_start = $&level
let level = locked_drive + shift
alterparam drive_start = $&level
alterparam sum_start = $&locked_sum
alterparam top_start = $&locked_top
alterparam cu_start = $&locked_cu
alterparam null_start = $&locked_null
alterparam servo_start = $&locked_servo
reset
tran 0.05n $&t_stop 0 0.05n

* held V_GS after each Z2, with the gates floating
let held = v(xs.gi) - v(xs.s)
let strobe = 0
while strobe <= strobes
  let when = strobe * frame + t_sample
  meas tran sample find held at=$&when
  let held_vgs = sample
  print held_vgs
  let strobe = strobe + 1
end

* lock error of the held cell at the end
meas tran up find i(vup) at=$&t_stop
meas tran down find i(vdn) at=$&t_stop
let r_held = 2m / (down - up)
let error = (r_held * f_c * $c_u - 1) * 100
echo "lock_err_pct = $&error"

* integrator and VG against the rails after frame 1, and the swing of O in the last test cycles
let headroom_from = frame
meas tran top max v(xp.o) from=$&headroom_from to=$&t_stop
meas tran bottom min v(xp.o) from=$&headroom_from to=$&t_stop
meas tran gate_top max v(vg) from=$&headroom_from to=$&t_stop
let headroom = min(min(supply - top, bottom), supply - gate_top)
echo "headroom_v = $&headroom"
let swing_from = (strobes - 1) * frame
let swing_to = swing_from + 2 * frame / 4
meas tran swing_top max v(xp.o) from=$&swing_from to=$&swing_to
meas tran swing_bottom min v(xp.o) from=$&swing_from to=$&swing_to
let swing = (swing_top - swing_bottom) * 1000
echo "o_swing_mv = $&swing"
rusage all
.endc
.end
