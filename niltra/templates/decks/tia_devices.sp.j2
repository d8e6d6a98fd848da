* tia_core devices {{ corner.name }}: npn13G2 and MOS figures at the core's bias
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 itl1=500
{%- macro mos(name, drain, gate, source, bulk, role) -%}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ d[role].model }} {{ d[role].spice() }}
{%- endmacro %}

VDD vdd 0 {{ corner.vdd }}

* bias reference
IREF 0 ibias dc {{ i_ref }} ac 0
{{ mos("XMI0", "ibias", "ibias", "0", "0", "bias_diode") }}
{{ mos("XMI1", "pb", "ibias", "0", "0", "bias_sink") }}
{{ mos("XMI2", "pb", "pb", "vdd", "vdd", "bias_pdiode") }}

* replica and cascode stack at their mirror currents; the stack gives Q2 its base current
IREP 0 vr {{ i_replica }}
XQR vr vr 0 0 npn13G2 Nx={{ replica_nx }}
ISTACK 0 vcas {{ i_cascode }}
VSTACK vcas stack 0
XQS stack stack sd 0 npn13G2 Nx={{ replica_nx }}
{{ mos("XMD", "sd", "sd", "0", "0", "cascode_diode") }}
XCC vcas 0 {{ d.cascode_cap.model }} {{ d.cascode_cap.spice() }}

* Q1 with its base at V(IN) and its emitter current forced, so no loop holds a heated device
EB1 b1 0 vr 0 1
VB1 b1 q1b 0
VC1 c1 q1c 0
XQ1 q1c q1b e1 0 npn13G2 Nx={{ nx }}
IE1 e1 rail {{ ie1 }}
VRAIL rail 0 -2

* Q2 on Q1, collector at X
VC2 x q2c 0
XQ2 q2c vcas c1 0 npn13G2 Nx={{ nx }}

* Q3 at the sink current with X one V_BE above V(IN), Q4 above it
EX x_ref 0 vr 0 1
VX x x_ref {{ vbe_guess }}
VB3 x q3b 0
XQ3 e3 q3b out 0 npn13G2 Nx={{ follower_nx }}
XQ4 vdd vdd e3 0 npn13G2 Nx={{ follower_nx }}
IE3 out rail {{ i_follower }}

* held copies of Q1, Q2 and Q3 for the small-signal figures
VH1B h1b 0 dc {{ vbe_guess }} ac 0
VH1C h1c 0 dc 1 ac 0
XH1 h1c h1b 0 0 npn13G2 Nx={{ nx }} selft=0
VH2B h2b 0 dc 1.7 ac 0
VH2C h2c 0 dc 1.7 ac 0
VH2E h2e 0 dc 0.8
XH2 h2c h2b h2e 0 npn13G2 Nx={{ nx }} selft=0
VH3B h3b 0 dc 1.7 ac 0
VH3C h3c 0 dc 1.7 ac 0
VH3E h3e 0 dc 0.8
XH3 h3c h3b h3e 0 npn13G2 Nx={{ follower_nx }} selft=0

* rest of X: R_C and the load source, whose gate servo takes Q2's collector and Q3's base current
EXM xm_ref 0 x 0 1
VXM xm xm_ref dc 0 ac 0
VRC xm xrc 0
XRC vdd xrc 0 {{ d.r_c.model }} {{ d.r_c.spice() }}
VMX xm xmx 0
{{ mos("XMX", "xmx", "bg", "vdd", "vdd", "load_source") }}
FX2 0 sx VC2 1
FX3 0 sx VB3 1
FXM sx 0 VXM 1
CHOLDX sx 0 1
* a leak, so that sx is not floating while the load source is off during gmin stepping
RSX sx 0 1e9
EBG bg 0 sx 0 -1

* follower sink at OUT, held at its mirror current
EMF mf_ref 0 out 0 1
VMF mf_ref mfd dc 0 ac 0
{{ mos("XMF", "mfd", "gmf", "0", "0", "follower_sink") }}
ISETF 0 sf {{ i_follower }}
FSETF sf 0 VMF 1
CHOLDF sf 0 1
EMFG gmf 0 sf 0 1

* base-current copy with its filters, drains held at V(IN)
XRP pb pf 0 {{ d.r_filter.model }} {{ d.r_filter.spice() }}
XCP pf vdd {{ d.filter_cap.model }} {{ d.filter_cap.spice() }}
{{ mos("XMP", "cd", "pf", "vdd", "vdd", "copy_source") }}
XRN sd nf 0 {{ d.r_filter.model }} {{ d.r_filter.spice() }}
XCN nf 0 {{ d.filter_cap.model }} {{ d.filter_cap.spice() }}
{{ mos("XMN", "cd", "nf", "0", "0", "copy_sink") }}
ECD cd_ref 0 vr 0 1
VCD cd_ref cd dc 0 ac 0
HCD hcd 0 VCD 1

.nodeset v(sx)=-1.6 v(sf)=1.0 v(xq1.t)=5 v(xq2.t)=5 v(xq3.t)=5 v(xq4.t)=5 v(xqr.t)=2

.control
set numdgt = 12
* heated bias
op
let v_in = v(vr)
let v_cas = v(vcas)
let v_c1 = v(c1)
let v_x = v(x)
let v_out = v(out)
let v_e3 = v(e3)
let v_sd = v(sd)
let v_b1 = v(b1)
let v_e1 = v(e1)
let v_bg = v(bg)
let v_gmf = v(gmf)
let ib1 = i(vb1)
let ib3 = i(vb3)
let ic2 = i(vc2)
let ib2 = {{ i_cascode }} - i(vstack)
let i_rc = -i(vrc)
let i_mx = -i(vmx)
let i_copy = -i(vcd)
let rise1 = v(xq1.t)
let rise2 = v(xq2.t)
let rise3 = v(xq3.t)
foreach name v_in v_cas v_c1 v_x v_out v_e3 v_sd v_b1 v_e1 v_bg v_gmf ib1 ib2 ib3 ic2 i_rc i_mx i_copy rise1 rise2 rise3
  let value = $name
  echo "$name = $&value"
end

* copy noise into IN
noise v(hcd) iref lin 1 {{ noise_frequency }} {{ noise_frequency }}
setplot noise1
let copy_noise = onoise_spectrum
echo "copy_noise = $&copy_noise"
setplot op1

* held copies at the same terminal voltages and temperature
alter @q.xh1.qnpn13g2[dtemp] = $&rise1
alter @q.xh2.qnpn13g2[dtemp] = $&rise2
alter @q.xh3.qnpn13g2[dtemp] = $&rise3
let vbe1 = v_b1 - v_e1
let vce1 = v_c1 - v_e1
alter vh1b dc = $&vbe1
alter vh1c dc = $&vce1
alter vh2b dc = $&v_cas
alter vh2c dc = $&v_x
alter vh2e dc = $&v_c1
alter vh3b dc = $&v_x
alter vh3c dc = $&v_e3
alter vh3e dc = $&v_out
op
let ic_h1 = -i(vh1c)
let gx1 = @q.xh1.qnpn13g2[gx]
let rbx1 = @xh1:npn13g2_nx_vbic[rbx]
echo "ic_h1 = $&ic_h1"
echo "gx1 = $&gx1"
echo "rbx1 = $&rbx1"

* base side driven: input and forward admittances, and the node admittances
alter @vh1b[acmag] = 1
alter @vh2b[acmag] = 1
alter @vh3b[acmag] = 1
alter @vxm[acmag] = 1
alter @vmf[acmag] = 1
alter @vcd[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let w = 2 * pi * {{ frequency }}
let b11_1 = -imag(i(vh1b)) / w
let b11_3 = -imag(i(vh3b)) / w
let c_rc = imag(i(vrc)) / w
let c_mx = imag(i(vmx)) / w
let g_mx = real(i(vmx))
let c_mf = -imag(i(vmf)) / w
let g_mf = -real(i(vmf))
let c_copy = -imag(i(vcd)) / w
foreach name b11_1 b11_3 c_rc c_mx g_mx c_mf g_mf c_copy
  let value = $name
  echo "$name = $&value"
end
alter @vh1b[acmag] = 0
alter @vh2b[acmag] = 0
alter @vh3b[acmag] = 0
alter @vxm[acmag] = 0
alter @vmf[acmag] = 0
alter @vcd[acmag] = 0

* collector side driven: feedback and output admittances
alter @vh1c[acmag] = 1
alter @vh2c[acmag] = 1
alter @vh3c[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let w = 2 * pi * {{ frequency }}
let c_mu1 = imag(i(vh1b)) / w
let c_mu3 = imag(i(vh3b)) / w
let c_out2 = -imag(i(vh2c)) / w
foreach name c_mu1 c_mu3 c_out2
  let value = $name
  echo "$name = $&value"
end

.endc
.end
