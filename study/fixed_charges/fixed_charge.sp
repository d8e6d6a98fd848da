* fixed_charge: pretune, C_u and one sr_cell on ideal clocks, X held at V_REF and VG by ideal sources; charge into X per frame
.param f_c = 50e6
.csparam f_c = f_c
.param period = {1 / f_c}
.csparam period = period
.param frame = {4 * period}
.csparam frame = frame
.param edge = 100p
.csparam edge = edge
.param frames = 6
.csparam frames = frames
.param gate_level = 1.9
.param sum_start = 0.82
.option rshunt = 1e12 klu

* clock crossings in ns from the edge that starts TP; run.py writes one set per corner and variant
.param zf = 2.25
.param tr = 4.45
.param tlen = 40.0
.param zr = 5.95
.param c1s = 2.05
.param c1e = 10.65
.param c2s = 12.15
.param c2e = 20.75
.param tks = 11.75
.param tke = 20.65
.param gns = 2.55
.param gne = 21.65
.param gds = 2.05
.param gde = 22.15
.param azs = 0.55
.param aze = 10.55
.csparam tr = tr
.csparam tlen = tlen
.csparam zr = zr

.param vref_hold = 0.85
.param r_ref = 1e12
.param ron_cu = 10

* R0 of the held cell read in Z1 of the last frame
.param t_stop = {(frames - 1) * frame + 50n}
.csparam t_stop = t_stop

VDD vdd 0 {vdd}
IB 0 ib dc 50u

VTEST test 0 pulse(0 {vdd} {tr * 1n - edge / 2} {edge} {edge} {tlen * 1n - edge} {frame})
VZERO zero zero0 pulse({vdd} 0 {zf * 1n - edge / 2} {edge} {edge} {2 * period + zr * 1n - zf * 1n - edge} {frame})
VZDC zero0 0 dc 0
VCU1A cu1 cu1m pulse(0 {vdd} {c1s * 1n - edge / 2} {edge} {edge} {(c1e - c1s) * 1n - edge} {frame})
VCU1B cu1m 0 pulse(0 {vdd} {period + c1s * 1n - edge / 2} {edge} {edge} {(c1e - c1s) * 1n - edge} {frame})
VCU2A cu2 cu2m pulse(0 {vdd} {c2s * 1n - edge / 2} {edge} {edge} {(c2e - c2s) * 1n - edge} {frame})
VCU2B cu2m 0 pulse(0 {vdd} {period + c2s * 1n - edge / 2} {edge} {edge} {(c2e - c2s) * 1n - edge} {frame})
VTRK trk_n 0 pulse({vdd} 0 {2 * period + tks * 1n - edge / 2} {edge} {edge} {(tke - tks) * 1n - edge} {frame})
VGSN gs_n 0 pulse({vdd} 0 {3 * period + gns * 1n - edge / 2} {edge} {edge} {(gne - gns) * 1n - edge} {frame})
VGS gs 0 pulse(0 {vdd} {3 * period + gds * 1n - edge / 2} {edge} {edge} {(gde - gds) * 1n - edge} {frame})
VAZ az 0 pulse(0 {vdd} {3 * period + azs * 1n - edge / 2} {edge} {edge} {(aze - azs) * 1n - edge} {frame})

* the element and C_u on the summing node X, which an ideal source holds at V_REF; VG of the element from an ideal source
ELEV lev 0 xp.vref 0 1
VX pti lev dc 0
VVG vgh lev dc {gate_level}
XS lev lev pto pti vgh 0 vdd gs gs_n vdd 0 sr_cell
XC cut 0 cf 0 0 cap_array
XP pto pti vg cut ib test zero cu1 cu2 trk_n az vdd 0 pretune
VREFX refx 0 dc {vref_hold}
RREFX xp.vref refx {r_ref}
*DUMMIES*
* small-signal probe of the drive node; zero in the transient
IPTO 0 pto dc 0 ac 1

VUP up lev 1m
VDN dn lev -1m
XUP up lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XDN dn lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EUPI xup.gi 0 vol='v(xup.s) + v(xs.gi) - v(xs.s)'
EUPO xup.go 0 vol='v(xup.d) + v(xs.go) - v(xs.d)'
EDNI xdn.gi 0 vol='v(xdn.s) + v(xs.gi) - v(xs.s)'
EDNO xdn.go 0 vol='v(xdn.d) + v(xs.go) - v(xs.d)'

VFIT fit 0 1.0
VFU fu lev 1m
VFD fd lev -1m
XFU fu lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XFD fd lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EFUI xfu.gi 0 vol='v(xfu.s) + v(fit)'
EFUO xfu.go 0 vol='v(xfu.d) + v(fit)'
EFDI xfd.gi 0 vol='v(xfd.s) + v(fit)'
EFDO xfd.go 0 vol='v(xfd.d) + v(fit)'

*RON_DEVICE*

XCM cm 0 cfm 0 0 cap_array
VCM cm 0 dc 0 ac 1

.ic v(xs.gi)={vref_hold + gate_level} v(xs.go)={vref_hold + gate_level} v(pto)={sum_start} v(cut)={sum_start}
* the servo's hold node and nulling gate float in the operating point, so they start at V_REF
.ic v(xp.na)={sum_start} v(xp.cm)={sum_start}

.control
set noaskquit
set num_threads=1
set numdgt = 10

op
let vref = v(xp.vref)
set vref = "$&vref"
let r_on_cu = 1m / -i(vron)
set r_on_cu = "$&r_on_cu"
let r_on_drive = 1m / -i(vrond)
set r_on_drive = "$&r_on_drive"
let r_on_zero = 1m / -i(vronz)
set r_on_zero = "$&r_on_zero"
echo "ron_drive_ohm = $&r_on_drive"
echo "ron_zero_ohm = $&r_on_zero"
let vt_hi = v(xp.hi) - v(xp.vref)
echo "vref_v = $&vref"
echo "ron_cu_ohm = $&r_on_cu"
echo "vt_hi_v = $&vt_hi"
let r_low = 2m / (i(vfd) - i(vfu))
set r_low = "$&r_low"
alter vfit dc = 1.2
op
let r_high = 2m / (i(vfd) - i(vfu))
set r_high = "$&r_high"

* C_u, and the drive node's capacitance with ZERO and TEST low (the float after TEST)
alter vzdc dc = -{vdd}
ac lin 1 1e6 1e6
let c_u = imag(-i(vcm)) / (2 * pi * 1e6)
set c_u = "$&c_u"
let c_pto = imag(1 / v(pto)) / (2 * pi * 1e6)
let c_pto_ff = c_pto * 1e15
echo "c_pto_ff = $&c_pto_ff"
* the share of it that ends on X itself (the element's channel and gate coupling between D and S)
let c_px = imag(i(vx) / v(pto)) / (2 * pi * 1e6)
let c_px_ff = c_px * 1e15
echo "c_px_ff = $&c_px_ff"
alter vzdc dc = 0
let r_target = 1 / (f_c * c_u)
set r_target = "$&r_target"
let c_u_pf = c_u * 1e12
echo "c_u_pf = $&c_u_pf"
echo "r_target_ohm = $r_target"
let v_t = ($r_low * 1.0 - $r_high * 1.2) / ($r_low - $r_high)
let vgs_coarse = v_t + $r_low * (1.0 - v_t) / $r_target
let below = vgs_coarse - 0.025
let above = vgs_coarse + 0.025
set below = "$&below"
set above = "$&above"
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
* two held gate levels, R about 3 % below and above the target
let gate_a = v_t + overdrive * 1.03
let gate_b = v_t + overdrive / 1.03
set gate_a = "$&gate_a"
set gate_b = "$&gate_b"

alterparam vref_hold = $vref
alterparam sum_start = $vref
*VARIANT*
let first = (frames - 2) * frame
let last = (frames - 1) * frame
let before = (frames - 3) * frame
let fall = first + (tr + tlen) * 1n
let rise = first + 2 * period + zr * 1n
* every analysis opens a new plot, so the instants are kept as variables
let w_from = fall + edge / 2
let w_to = rise - edge / 2
if w_to < w_from + 10p
  let w_to = w_from + 10p
end
set first = "$&first"
set last = "$&last"
set before = "$&before"
set w_from = "$&w_from"
set w_to = "$&w_to"
foreach level $gate_a $gate_b
  alterparam gate_level = $level
  reset
  tran 0.05n $&t_stop 0 0.05n
  meas tran q_last integ i(vx) from=$first to=$last
  meas tran q_prev integ i(vx) from=$before to=$first
  meas tran up find i(vup) at=$&t_stop
  meas tran down find i(vdn) at=$&t_stop
  let r_held = 2m / (down - up)
  echo "r_held_ohm = $&r_held"
  let q_last_fc = q_last * 1e15
  let q_prev_fc = q_prev * 1e15
  echo "q_last_fc = $&q_last_fc"
  echo "q_prev_fc = $&q_prev_fc"
  * the float after TEST: from the end of TEST's edge to the start of ZERO's, or 10 ps without it
  meas tran pto_fall find v(pto) at=$w_from
  meas tran pto_rise find v(pto) at=$w_to
  meas tran q_window integ i(vx) from=$w_from to=$w_to
  let step_mv = (pto_fall - pto_rise) * 1000
  let q_window_fc = q_window * 1e15
  echo "pto_step_mv = $&step_mv"
  echo "q_float_fc = $&q_window_fc"
end
rusage totiter
.endc
.end
