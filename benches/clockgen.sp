* clockgen: one frame and one whole swap from a counter preset 13 cycles before the end of the period
.param period = 20n
.csparam period = period
.param edge = 100p
.param cycles = 13
.csparam cycles = cycles
.param level = 0.85
.param gate_level = 1.1
* KLU takes this deck in about half the time of the default solver
.option klu
* slight damping of the trapezoidal rule, because its ringing on the idle outputs can stall the
* time step in PH2 of Z1 ("timestep too small") after small changes to the netlist
.option xmu=0.49

VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
VLEVEL level 0 {level}
VGATE vg 0 {gate_level}
XCLK clk test zero cu1 cu2 trk_n tra trb pta ptb gsa gsa_n gsb gsb_n freeze vdd 0 clockgen

* transfer and pretune switches of sr_cell A and B
XLTRA1 level tra level 0 sg13_hv_nmos w=20u l=0.45u ng=4
XLTRA2 level tra level 0 sg13_hv_nmos w=20u l=0.45u ng=4
XLTRB1 level trb level 0 sg13_hv_nmos w=20u l=0.45u ng=4
XLTRB2 level trb level 0 sg13_hv_nmos w=20u l=0.45u ng=4
XLPTA1 level pta level 0 sg13_hv_nmos w=20u l=0.45u ng=4
XLPTA2 level pta level 0 sg13_hv_nmos w=20u l=0.45u ng=4
XLPTB1 level ptb level 0 sg13_hv_nmos w=20u l=0.45u ng=4
XLPTB2 level ptb level 0 sg13_hv_nmos w=20u l=0.45u ng=4

* gate switches and their dummies
XLGSAN1 vg gsa_n vg vdd sg13_hv_pmos w=2u l=0.4u ng=1
XLGSAN2 vg gsa_n vg vdd sg13_hv_pmos w=2u l=0.4u ng=1
XLGSA1 vg gsa vg vdd sg13_hv_pmos w=1u l=0.4u ng=1
XLGSA2 vg gsa vg vdd sg13_hv_pmos w=1u l=0.4u ng=1
XLGSBN1 vg gsb_n vg vdd sg13_hv_pmos w=2u l=0.4u ng=1
XLGSBN2 vg gsb_n vg vdd sg13_hv_pmos w=2u l=0.4u ng=1
XLGSB1 vg gsb vg vdd sg13_hv_pmos w=1u l=0.4u ng=1
XLGSB2 vg gsb vg vdd sg13_hv_pmos w=1u l=0.4u ng=1

* pretune inputs: drive and zero switches, C_u switches, track switch
* TEST is loaded with four drive switches and one more gate, the most it may carry
XLTEST1 level test level 0 sg13_hv_nmos w=40u l=0.45u ng=8
XLTEST2 level test level 0 sg13_hv_nmos w=40u l=0.45u ng=8
XLTEST3 level test level 0 sg13_hv_nmos w=40u l=0.45u ng=8
XLTEST4 level test level 0 sg13_hv_nmos w=40u l=0.45u ng=8
XLTEST5 level test level 0 sg13_hv_nmos w=10u l=0.45u ng=1
XLZERO level zero level 0 sg13_hv_nmos w=4u l=0.45u ng=1
XLCU1 level cu1 level 0 sg13_hv_nmos w=20u l=0.45u ng=4
XLCU2 level cu2 level 0 sg13_hv_nmos w=20u l=0.45u ng=4
XLTRK vg trk_n vg vdd sg13_hv_pmos w=2u l=0.4u ng=1

* freeze
XLFREEZE1 level freeze level 0 sg13_hv_nmos w=10u l=0.45u ng=1
XLFREEZE2 level freeze level 0 sg13_hv_nmos w=10u l=0.45u ng=1
XLFREEZE3 level freeze level 0 sg13_hv_nmos w=10u l=0.45u ng=1
XLFREEZE4 level freeze level 0 sg13_hv_nmos w=10u l=0.45u ng=1

* CLK low: PH2 high, register clock low
.ic v(xclk.clk_n)={vdd} v(xclk.clk_p)=0 v(xclk.ph1)=0 v(xclk.ph2)={vdd} v(xclk.ck)=0 v(xclk.ckb)={vdd}

* count 51 of 64 (Z2, SEL = 0) and its registers; CLK starts low, so only the slave latches are set
.ic v(xclk.j1)={vdd} v(xclk.j1_n)=0 v(xclk.j0)=0 v(xclk.j0_n)={vdd}
.ic v(xclk.u0)=0 v(xclk.u0_n)={vdd} v(xclk.u1)=0 v(xclk.u1_n)={vdd}
.ic v(xclk.u2)={vdd} v(xclk.u2_n)=0 v(xclk.u3)={vdd} v(xclk.u3_n)=0
.ic v(xclk.sel)=0 v(xclk.sel_n)={vdd} v(xclk.freeze_r)=0 v(xclk.freeze_r_n)={vdd}
.ic v(xclk.tra_r)={vdd} v(xclk.tra_r_n)=0 v(xclk.trb_r)=0 v(xclk.trb_r_n)={vdd}
.ic v(xclk.pta_r)=0 v(xclk.pta_r_n)={vdd} v(xclk.ptb_r)={vdd} v(xclk.ptb_r_n)=0
.ic v(xclk.gsa_r)=0 v(xclk.gsa_r_n)={vdd} v(xclk.gsb_r)={vdd} v(xclk.gsb_r_n)=0

.control
set noaskquit
set num_threads=1
let stop = (cycles + 0.5) * period
tran 200p $&stop

* mean VDD current over whole cycles
let start = period / 2
meas tran idd_mean avg i(vdd) from=$&start to=$&stop
let idd_ua = -idd_mean * 1e6
echo "idd_ua = $&idd_ua"

* waveforms for benches/clockgen.py
set wr_singlescale
set wr_vecnames
wrdata clockgen.txt v(clk) v(test) v(zero) v(cu1) v(cu2) v(trk_n)
+ v(tra) v(trb) v(pta) v(ptb) v(gsa) v(gsa_n) v(gsb) v(gsb_n) v(freeze)
+ v(xclk.j0) v(xclk.j1) v(xclk.u0) v(xclk.u1) v(xclk.u2) v(xclk.u3) v(xclk.sel)
rusage all
.endc
.end
