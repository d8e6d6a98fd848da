* ring: clockgen from a preset state of its period ring, every frame read after the settling bound
.param period = 20n
.csparam period = period
.param edge = 100p
* the preset, K4 to K0 as a binary number set by each row's at (10 is 01010, 30 is s6)
.param state = {ring}
* ten frames of settling, the most the ring takes from any of its 32 states, two periods after them and a frame
.param cycles = 124
.csparam cycles = cycles
.param level = 0.85
.param gate_level = 1.1
.option klu

VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
VLEVEL level 0 {level}
VGATE vg 0 {gate_level}
XCLK clk test zero cu1 cu2 trk_n az tra trb pta ptb gsa gsa_n gsb gsb_n vdd 0 clockgen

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

* auto-zero switches of the integrator
XLAZ1 level az level 0 sg13_hv_nmos w=4u l=0.45u ng=1
XLAZ2 level az level 0 sg13_hv_nmos w=4u l=0.45u ng=1

* Z1 with CLK low: the frame slaves hold Z1, SEL = 0, and the ring masters hold the preset
.ic v(xclk.j1_n)=0 v(xclk.j0_n)=0
.ic v(xclk.sel_n)={vdd}
.ic v(xclk.k0_m)={vdd * (state - 2 * floor(state / 2))}
.ic v(xclk.k1_m)={vdd * (floor(state / 2) - 2 * floor(state / 4))}
.ic v(xclk.k2_m)={vdd * (floor(state / 4) - 2 * floor(state / 8))}
.ic v(xclk.k3_m)={vdd * (floor(state / 8) - 2 * floor(state / 16))}
.ic v(xclk.k4_m)={vdd * (floor(state / 16) - 2 * floor(state / 32))}

.control
set noaskquit
set num_threads=1
let stop = (cycles + 0.5) * period
* no largest step: the figures are logic levels and swap times, which a largest step of 100 ps left unchanged to
* 0.001 cycles at tt, slow and fast from both presets (doc/clockgen.rst, Period ring bench)
tran 200p $&stop
if $sim_status <> 0
  echo "ring: the transient stopped"
  quit 2
end

* waveforms for benches/ring.py
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(clk) v(xclk.j1) v(xclk.k0) v(xclk.k1) v(xclk.k2) v(xclk.k3) v(xclk.k4) v(xclk.sel)
rusage all
.endc
.end
