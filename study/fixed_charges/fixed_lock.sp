* fixed_lock: pretune, C_u and one sr_cell on ideal clocks, locked from the fit's lock point; parts idealised by run.py
.param f_c = 50e6
.csparam f_c = f_c
.param period = {1 / f_c}
.param frame = {4 * period}
.csparam frame = frame
.param edge = 100p
.csparam edge = edge
.param strobes = 14
.csparam strobes = strobes
.param gate_start = 1.9
.param sum_start = 0.82
.param servo_offset = 0
.param null_offset = 0
.option rshunt = 1e12 klu
* the operating point with the ideal drive switches does not converge at slow without a start for V_REF
.nodeset v(xp.vref)=0.8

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

* V_REF held by an ideal source through r_ref; 1e12 leaves the replica's own impedance
.param vref_hold = 0.85
.param r_ref = 1e12
* on-resistance of the idealised C_u switches
.param ron_cu = 10

* lock read in Z1 after the last strobe, gates floating and both ends at V_REF
.param t_stop = {strobes * frame + 50n}
.csparam t_stop = t_stop
.param t_sample = 50n
.csparam t_sample = t_sample
.csparam supply = vdd

VDD vdd 0 {vdd}
IB 0 ib dc 50u

* ideal clocks with 100 ps edges centred on the crossings, one frame of TP, TN, Z1 and Z2
VTEST test 0 pulse(0 {vdd} {tr * 1n - edge / 2} {edge} {edge} {tlen * 1n - edge} {frame})
VZERO zero 0 pulse({vdd} 0 {zf * 1n - edge / 2} {edge} {edge} {2 * period + zr * 1n - zf * 1n - edge} {frame})
VCU1A cu1 cu1m pulse(0 {vdd} {c1s * 1n - edge / 2} {edge} {edge} {(c1e - c1s) * 1n - edge} {frame})
VCU1B cu1m 0 pulse(0 {vdd} {period + c1s * 1n - edge / 2} {edge} {edge} {(c1e - c1s) * 1n - edge} {frame})
VCU2A cu2 cu2m pulse(0 {vdd} {c2s * 1n - edge / 2} {edge} {edge} {(c2e - c2s) * 1n - edge} {frame})
VCU2B cu2m 0 pulse(0 {vdd} {period + c2s * 1n - edge / 2} {edge} {edge} {(c2e - c2s) * 1n - edge} {frame})
VTRK trk_n 0 pulse({vdd} 0 {2 * period + tks * 1n - edge / 2} {edge} {edge} {(tke - tks) * 1n - edge} {frame})
VGSN gs_n 0 pulse({vdd} 0 {3 * period + gns * 1n - edge / 2} {edge} {edge} {(gne - gns) * 1n - edge} {frame})
VGS gs 0 pulse(0 {vdd} {3 * period + gds * 1n - edge / 2} {edge} {edge} {(gde - gds) * 1n - edge} {frame})
VAZ az 0 pulse(0 {vdd} {3 * period + azs * 1n - edge / 2} {edge} {edge} {(aze - azs) * 1n - edge} {frame})

* loop under study, the element in its pretune position
ELEV lev 0 xp.vref 0 1
XS lev lev pto pti vg 0 vdd gs gs_n vdd 0 sr_cell
XC cut 0 cf 0 0 cap_array
XP pto pti vg cut ib test zero cu1 cu2 trk_n az vdd 0 pretune
VREFX refx 0 dc {vref_hold}
RREFX xp.vref refx {r_ref}
*DUMMIES*

* R0 of the held cell, copies at V_DS = +-1 mV with the tuned cell's V_GS
VUP up lev 1m
VDN dn lev -1m
XUP up lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XDN dn lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EUPI xup.gi 0 vol='v(xup.s) + v(xs.gi) - v(xs.s)'
EUPO xup.go 0 vol='v(xup.d) + v(xs.go) - v(xs.d)'
EDNI xdn.gi 0 vol='v(xdn.s) + v(xs.gi) - v(xs.s)'
EDNO xdn.go 0 vol='v(xdn.d) + v(xs.go) - v(xs.d)'

* R against V_GS for the start value, never from the loop itself
VFIT fit 0 1.0
VFU fu lev 1m
VFD fd lev -1m
XFU fu lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XFD fd lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EFUI xfu.gi 0 vol='v(xfu.s) + v(fit)'
EFUO xfu.go 0 vol='v(xfu.d) + v(fit)'
EFDI xfd.gi 0 vol='v(xfd.s) + v(fit)'
EFDO xfd.go 0 vol='v(xfd.d) + v(fit)'

* on-resistance of a C_u switch at V_REF with its gate at VDD (run.py copies the drawn device here)
*RON_DEVICE*

* C_u of the drawn array at this corner
XCM cm 0 cfm 0 0 cap_array
VCM cm 0 dc 0 ac 1

.ic v(xs.gi)={gate_start} v(xs.go)={gate_start} v(xp.o)={gate_start} v(xp.h)={gate_start} v(vg)={gate_start}
.ic v(pti)={sum_start} v(pto)={sum_start} v(cut)={sum_start}
* the servo's hold node and nulling gate float in the operating point; they start at V_REF plus the offsets that
* run.py takes from a long settling run, because the hold node takes about 50 frames at slow to get there
.ic v(xp.na)={sum_start + servo_offset} v(xp.cm)={sum_start + null_offset}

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
echo "vref_v = $&vref"
echo "ron_cu_ohm = $&r_on_cu"
let vt_hi = v(xp.hi) - v(xp.vref)
let vt_lo = v(xp.vref) - v(xp.lot)
echo "vt_hi_v = $&vt_hi"
echo "vt_lo_v = $&vt_lo"
let r_low = 2m / (i(vfd) - i(vfu))
set r_low = "$&r_low"
alter vfit dc = 1.2
op
let r_high = 2m / (i(vfd) - i(vfu))
set r_high = "$&r_high"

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
set gate = "$&gate"

* the loop from the fit's lock point; the settings of the variant come in here
alterparam gate_start = $gate
alterparam sum_start = $vref
alterparam vref_hold = $vref
*VARIANT*
reset
tran 0.05n $&t_stop 0 0.05n

let held = v(xs.gi) - v(xs.s)
let strobe = strobes - 3
while strobe <= strobes
  let when = strobe * frame + t_sample
  meas tran sample find held at=$&when
  let held_vgs = sample
  print held_vgs
  let strobe = strobe + 1
end

meas tran up find i(vup) at=$&t_stop
meas tran down find i(vdn) at=$&t_stop
let r_held = 2m / (down - up)
let error = (r_held * f_c * $c_u - 1) * 100
echo "lock_err_pct = $&error"

* rails and summing node over the last whole frame
let from = (strobes - 1) * frame
let to = strobes * frame
meas tran hi_mean avg v(xp.hi) from=$&from to=$&to
meas tran lo_mean avg v(xp.lo) from=$&from to=$&to
meas tran ref_mean avg v(xp.vref) from=$&from to=$&to
meas tran x_mean avg v(pti) from=$&from to=$&to
let hi_mv = (hi_mean - ref_mean) * 1000
let lo_mv = (ref_mean - lo_mean) * 1000
let x_uv = (x_mean - ref_mean) * 1e6
echo "hi_mv = $&hi_mv"
echo "lo_mv = $&lo_mv"
echo "x_uv = $&x_uv"

* servo state at the end, and the step of its hold node over the last frame
meas tran na_end find v(xp.na) at=$&to
meas tran na_before find v(xp.na) at=$&from
meas tran cm_end find v(xp.cm) at=$&to
let na_mv = (na_end - ref_mean) * 1000
let cm_mv = (cm_end - ref_mean) * 1000
let na_step_uv = (na_end - na_before) * 1e6
echo "na_mv = $&na_mv"
echo "cm_mv = $&cm_mv"
echo "na_step_uv = $&na_step_uv"
rusage totiter
.endc
.end
