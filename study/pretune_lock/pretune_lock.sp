* pretune_lock: pretune, clockgen, C_u and one sr_cell, locked from 10 % above and 10 % below
.param f_c = 50e6
.csparam f_c = f_c
.param period = {1 / f_c}
.csparam period = period
.param edge = 100p
.param start_above = 1.9
.param start_below = 1.95
.param int_above = 1.9
.param int_below = 1.95
.param vref_start = 0.82
* pretune windows, B's and A's in turn, and the run ends in swap step 1 after the last one
.param windows = WINDOWS
.csparam windows = windows
* the first rising CLK edge starts count 4, count c starts at (c - 3.5) periods, and a window is 40 counts
.param t_hold = {period * (40 * windows - 9)}
.csparam t_hold = t_hold
.param t_stop = {period * (40 * windows - 8.75)}
.csparam t_stop = t_stop
.param band = 0.005
.csparam band = band
.csparam supply = vdd
.option rshunt = 1e12 klu

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VDDP vddp 0 {vdd}
IB1 0 ib1 dc 50u
IB2 0 ib2 dc 50u
VCLK clk 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
XCLK clk test zero cu1 cu2 trk_n az tra trb pta ptb gsa gsa_n gsb gsb_n vddc 0 clockgen

ELEV lev 0 xp1.vref 0 1

.if (windows == 1)
* element B is tuned, A would be in the TIA
XLOADA 0 0 0 0 0 tra pta gsa gsa_n vdd 0 sr_cell
.else
* each loop has its own A, in the TIA until the first swap and tuned in even windows
XA1 lev lev pto1 pti1 vg1 tra pta gsa gsa_n vdd 0 sr_cell
XA2 lev lev pto2 pti2 vg2 tra pta gsa gsa_n vdd 0 sr_cell
.ic v(xa1.gi)={start_above} v(xa1.go)={start_above} v(xa2.gi)={start_below} v(xa2.go)={start_below}
VUA1 ua1 lev 1m
VDA1 da1 lev -1m
XUA1 ua1 lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XDA1 da1 lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EUA1I xua1.gi 0 vol='v(xua1.s) + v(xa1.gi) - v(xa1.s)'
EUA1O xua1.go 0 vol='v(xua1.d) + v(xa1.go) - v(xa1.d)'
EDA1I xda1.gi 0 vol='v(xda1.s) + v(xa1.gi) - v(xa1.s)'
EDA1O xda1.go 0 vol='v(xda1.d) + v(xa1.go) - v(xa1.d)'
VUA2 ua2 lev 1m
VDA2 da2 lev -1m
XUA2 ua2 lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XDA2 da2 lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EUA2I xua2.gi 0 vol='v(xua2.s) + v(xa2.gi) - v(xa2.s)'
EUA2O xua2.go 0 vol='v(xua2.d) + v(xa2.go) - v(xa2.d)'
EDA2I xda2.gi 0 vol='v(xda2.s) + v(xa2.gi) - v(xa2.s)'
EDA2O xda2.go 0 vol='v(xda2.d) + v(xa2.go) - v(xa2.d)'
.endif

* loop started above lock
XS1 lev lev pto1 pti1 vg1 trb ptb gsb gsb_n vdd 0 sr_cell
XC1 cu1t 0 cf1 0 0 cap_array
XP1 pto1 pti1 vg1 cu1t ib1 test zero cu1 cu2 trk_n az vddp 0 pretune

* loop started below lock
XS2 lev lev pto2 pti2 vg2 trb ptb gsb gsb_n vdd 0 sr_cell
XC2 cu2t 0 cf2 0 0 cap_array
XP2 pto2 pti2 vg2 cu2t ib2 test zero cu1 cu2 trk_n az vdd 0 pretune

* R0 of each held cell, copies at V_DS = +-1 mV with the tuned cell's V_GS, and in the long form of A too
VU1 u1 lev 1m
VD1 d1 lev -1m
XU1 u1 lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XD1 d1 lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EU1I xu1.gi 0 vol='v(xu1.s) + v(xs1.gi) - v(xs1.s)'
EU1O xu1.go 0 vol='v(xu1.d) + v(xs1.go) - v(xs1.d)'
ED1I xd1.gi 0 vol='v(xd1.s) + v(xs1.gi) - v(xs1.s)'
ED1O xd1.go 0 vol='v(xd1.d) + v(xs1.go) - v(xs1.d)'
VU2 u2 lev 1m
VD2 d2 lev -1m
XU2 u2 lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
XD2 d2 lev 0 0 0 vdd 0 0 vdd vdd 0 sr_cell
EU2I xu2.gi 0 vol='v(xu2.s) + v(xs2.gi) - v(xs2.s)'
EU2O xu2.go 0 vol='v(xu2.d) + v(xs2.go) - v(xs2.d)'
ED2I xd2.gi 0 vol='v(xd2.s) + v(xs2.gi) - v(xs2.s)'
ED2O xd2.go 0 vol='v(xd2.d) + v(xs2.go) - v(xs2.d)'

* R against V_GS for the start values, never from the loop itself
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

* clocks: CLK starts low in the Z2 of count frame 0, SEL = 0, so the next cycle is the TP of frame 1; the frame
* slaves and the ring masters hold the state
.ic v(xclk.j1_n)=0 v(xclk.j0_n)={vdd}
.ic v(xclk.k0_m)=0 v(xclk.k1_m)=0 v(xclk.k2_m)=0 v(xclk.k3_m)=0 v(xclk.k4_m)=0
.ic v(xclk.sel_n)={vdd}

* held gates, integrator and track-and-hold start off lock; the summing node and C_u start at V_REF
.ic v(xs1.gi)={start_above} v(xs1.go)={start_above} v(xp1.h)={start_above} v(vg1)={start_above}
.ic v(xp1.o)={int_above} v(pti1)={vref_start} v(pto1)={vref_start} v(cu1t)={vref_start}
.ic v(xs2.gi)={start_below} v(xs2.go)={start_below} v(xp2.h)={start_below} v(vg2)={start_below}
.ic v(xp2.o)={int_below} v(pti2)={vref_start} v(pto2)={vref_start} v(cu2t)={vref_start}
* the servo's hold node and nulling gate at V_REF too, since the operating point leaves both floating
.ic v(xp1.na)={vref_start} v(xp1.cm)={vref_start} v(xp2.na)={vref_start} v(xp2.cm)={vref_start}
* the transient's operating point fails at slow from the 20 % start unless the replica's thermal node is guided
.nodeset v(xp1.xqr.t)=2 v(xp2.xqr.t)=2

.control
set noaskquit
set num_threads=1

* V_REF, and R of the element at two V_GS for R = R_F1 / (V_GS - V_T)
op
let vref = v(xp1.vref)
let low = 2m / (i(vfd) - i(vfu))
set vref = "$&vref"
set low = "$&low"
alter vfit dc = 1.2
op
let high = 2m / (i(vfd) - i(vfu))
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
let overdrive = r_f1 / $r_target
set overdrive = "$&overdrive"
let vgs_fit = v_t + overdrive
echo "vgs_fit = $&vgs_fit"

* starts above and below the target by the run's fraction, the integrator output at the gate level or at a rail
let above = $vref + v_t + r_f1 / ((1 + START) * $r_target)
let below = $vref + v_t + r_f1 / ((1 - START) * $r_target)
alterparam start_above = $&above
alterparam start_below = $&below
let int_above = RAIL_LOW
let int_below = RAIL_HIGH
alterparam int_above = $&int_above
alterparam int_below = $&int_below
alterparam vref_start = $vref
reset
tran 0.1n $&t_stop 0 0.1n

* lock error of each held cell, R0 at V_DS = 0 in step 1
meas tran up1 find i(vu1) at=$&t_hold
meas tran down1 find i(vd1) at=$&t_hold
meas tran up2 find i(vu2) at=$&t_hold
meas tran down2 find i(vd2) at=$&t_hold
let r1 = 2m / (down1 - up1)
let r2 = 2m / (down2 - up2)
let error1 = (r1 / $r_target - 1) * 100
let error2 = (r2 / $r_target - 1) * 100
echo "lock_err_pct = $&error1"
echo "lock_err_pct = $&error2"

* both held V_GS after the last strobe
let held_in1 = v(xs1.gi) - v(xs1.s)
let held_out1 = v(xs1.go) - v(xs1.d)
let held_in2 = v(xs2.gi) - v(xs2.s)
let held_out2 = v(xs2.go) - v(xs2.d)
meas tran vgs_in1 find held_in1 at=$&t_hold
meas tran vgs_out1 find held_out1 at=$&t_hold
meas tran vgs_in2 find held_in2 at=$&t_hold
meas tran vgs_out2 find held_out2 at=$&t_hold
let split1 = (vgs_in1 - vgs_out1) * 1000
let split2 = (vgs_in2 - vgs_out2) * 1000
echo "vgs_in_v = $&vgs_in1"
echo "vgs_out_v = $&vgs_out1"
echo "vgs_in_v = $&vgs_in2"
echo "vgs_out_v = $&vgs_out2"
echo "vgs_split_mv = $&split1"
echo "vgs_split_mv = $&split2"

* held V_GS and lock error of the tuned element after every strobe, read in PH2 of the next Z1: strobes at
* counts 3 to 31 of each window, and the strobe of swap step 6 (count 39), which goes to the next window's element
let held1 = v(xs1.gi) - v(xs1.s)
let held2 = v(xs2.gi) - v(xs2.s)
if windows > 1
  let held_a1 = v(xa1.gi) - v(xa1.s)
  let held_a2 = v(xa2.gi) - v(xa2.s)
end
let strobes = 9 * windows - 1
let written1 = vector(strobes)
let written2 = vector(strobes)
let strobe = 0
let window = 0
while window < windows
  let slot = 1
  while slot < 10
    let count = 40 * window + 4 * slot - 1
    let tuned = window
    if slot = 9
      let count = 40 * window + 39
      let tuned = window + 1
    end
    if strobe < strobes
      let when = count * period
      if tuned - 2 * floor(tuned / 2) = 1
        meas tran sample1 find held_a1 at=$&when
        meas tran sample2 find held_a2 at=$&when
        meas tran strobe_up1 find i(vua1) at=$&when
        meas tran strobe_down1 find i(vda1) at=$&when
        meas tran strobe_up2 find i(vua2) at=$&when
        meas tran strobe_down2 find i(vda2) at=$&when
      else
        meas tran sample1 find held1 at=$&when
        meas tran sample2 find held2 at=$&when
        meas tran strobe_up1 find i(vu1) at=$&when
        meas tran strobe_down1 find i(vd1) at=$&when
        meas tran strobe_up2 find i(vu2) at=$&when
        meas tran strobe_down2 find i(vd2) at=$&when
      end
      let written1[strobe] = sample1
      let written2[strobe] = sample2
      let strobe_error1 = (2m / (strobe_down1 - strobe_up1) / $r_target - 1) * 100
      let strobe_error2 = (2m / (strobe_down2 - strobe_up2) / $r_target - 1) * 100
      echo "strobe_above_pct = $&strobe_error1"
      echo "strobe_below_pct = $&strobe_error2"
    end
    let strobe = strobe + 1
    let slot = slot + 1
  end
  let window = window + 1
end

* settling: the first strobe after which the held V_GS stays within band x V_ov of its last value
let limit = band * $overdrive
let settled1 = 0
let settled2 = 0
let strobe = 1
while strobe < strobes
  if abs(written1[strobe - 1] - written1[strobes - 1]) > limit
    let settled1 = strobe + 1
  end
  if abs(written2[strobe - 1] - written2[strobes - 1]) > limit
    let settled2 = strobe + 1
  end
  let strobe = strobe + 1
end
echo "settle_strobes = $&settled1"
echo "settle_strobes = $&settled2"

* ripple of the held gate over the last three frames, and the integrator's headroom
let ripple_from = t_hold - 12 * period
meas tran high1 max held1 from=$&ripple_from to=$&t_hold
meas tran low1 min held1 from=$&ripple_from to=$&t_hold
meas tran high2 max held2 from=$&ripple_from to=$&t_hold
meas tran low2 min held2 from=$&ripple_from to=$&t_hold
let ripple1 = (high1 - low1) * 1000
let ripple2 = (high2 - low2) * 1000
echo "gate_ripple_mv = $&ripple1"
echo "gate_ripple_mv = $&ripple2"
let headroom_from = 5 * period
meas tran top1 max v(xp1.o) from=$&headroom_from to=$&t_stop
meas tran bottom1 min v(xp1.o) from=$&headroom_from to=$&t_stop
meas tran top2 max v(xp2.o) from=$&headroom_from to=$&t_stop
meas tran bottom2 min v(xp2.o) from=$&headroom_from to=$&t_stop
meas tran gate_top1 max v(vg1) from=$&headroom_from to=$&t_stop
meas tran gate_top2 max v(vg2) from=$&headroom_from to=$&t_stop
let headroom1 = min(min(supply - top1, bottom1), supply - gate_top1)
let headroom2 = min(min(supply - top2, bottom2), supply - gate_top2)
echo "headroom_v = $&headroom1"
echo "headroom_v = $&headroom2"

* mean offset of the summing node from V_REF over the last two frames
let offset_from = t_hold - 8 * period
let offset1 = v(pti1) - v(xp1.vref)
let offset2 = v(pti2) - v(xp2.vref)
meas tran mean_offset1 avg offset1 from=$&offset_from to=$&t_hold
meas tran mean_offset2 avg offset2 from=$&offset_from to=$&t_hold
let offset_uv1 = mean_offset1 * 1e6
let offset_uv2 = mean_offset2 * 1e6
echo "x_offset_uv = $&offset_uv1"
echo "x_offset_uv = $&offset_uv2"

* headroom of the integrator output over every swap, steps 1 to 6
let window = 0
while window < windows - 1
  let swap_from = (40 * window + 30.5) * period
  let swap_to = (40 * window + 36.5) * period
  meas tran swap_top1 max v(xp1.o) from=$&swap_from to=$&swap_to
  meas tran swap_bottom1 min v(xp1.o) from=$&swap_from to=$&swap_to
  meas tran swap_top2 max v(xp2.o) from=$&swap_from to=$&swap_to
  meas tran swap_bottom2 min v(xp2.o) from=$&swap_from to=$&swap_to
  let swap_room1 = min(supply - swap_top1, swap_bottom1)
  let swap_room2 = min(supply - swap_top2, swap_bottom2)
  echo "swap_headroom_v = $&swap_room1"
  echo "swap_headroom_v = $&swap_room2"
  let window = window + 1
end

* supply current of the pretune cell and of clockgen
meas tran pretune_current avg i(vddp) from=$&headroom_from to=$&t_stop
meas tran clock_current avg i(vddc) from=$&headroom_from to=$&t_stop
let idd_pretune = -pretune_current * 1000
let idd_clock = -clock_current * 1000
echo "idd_pretune_ma = $&idd_pretune"
echo "idd_clockgen_ma = $&idd_clock"
rusage all
.endc
.end
