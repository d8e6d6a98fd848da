* tia element {{ corner.name }}: sr_cell locked to {{ r_f }} ohm in its TIA state, admittances at {{ frequency }} Hz
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

{{ cell }}

VDD vdd 0 {{ corner.vdd }}

* V(IN) is the replica's V_BE
IREP 0 vr {{ i_replica }}
XQR vr vr 0 0 npn13G2 Nx={{ replica_nx }}

* element in its TIA state, both ends at V(IN), gates held at V_GS above their own ends and open above DC
EEL el_ref 0 vr 0 1
VELI el_in el_ref dc 0 ac 0
VELO el_out el_ref dc 0 ac 0
XEL el_out el_in pto pti vg vdd 0 0 vdd vdd 0 sr_cell
VPT pto 0 dc 0.85
RPT pto pti 1
VVG vg 0 dc 1.5
EGI gi_e 0 xel.s 0 1
VGI gi_d gi_e dc 1.0
LGI gi_d xel.gi 1e6
EGO go_e 0 xel.d 0 1
VGO go_d go_e dc 1.0
LGO go_d xel.go 1e6

* lock: two copies with their OUT ends 1 mV up and down, gates swept together
VPLUS plus el_ref dc 1m
VMINUS minus el_ref dc -1m
XUP plus el_ref pto pti vg vdd 0 0 vdd vdd 0 sr_cell
XDOWN minus el_ref pto pti vg vdd 0 0 vdd vdd 0 sr_cell
VSWEEP sweep 0 dc 1.0
EUPI xup.gi 0 vol='v(xup.s)+v(sweep)'
EUPO xup.go 0 vol='v(xup.d)+v(sweep)'
EDNI xdown.gi 0 vol='v(xdown.s)+v(sweep)'
EDNO xdown.go 0 vol='v(xdown.d)+v(sweep)'
.nodeset v(vr)=0.85 v(xqr.t)=2

.control
set numdgt = 12
dc vsweep {{ sweep[0] }} {{ sweep[1] }} {{ sweep[2] }}
let resistance = 2m / (i(vminus) - i(vplus))
meas dc vgs_lock find v(sweep) when resistance={{ r_f }}
set vgs_lock = "$&vgs_lock"
alter vgi dc = $vgs_lock
alter vgo dc = $vgs_lock
echo "vgs_lock = $vgs_lock"
op
let v_in = v(vr)
echo "v_in = $&v_in"

* OUT end driven, then IN end
alter @velo[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let w = 2 * pi * {{ frequency }}
let c_el_fb = imag(i(veli)) / w
let r_el = 1 / real(i(veli))
let c_el_out = -imag(i(velo) + i(veli)) / w
foreach name c_el_fb r_el c_el_out
  let value = $name
  echo "$name = $&value"
end
alter @velo[acmag] = 0
alter @veli[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let w = 2 * pi * {{ frequency }}
let c_el_in = -imag(i(veli) + i(velo)) / w
echo "c_el_in = $&c_el_in"
.endc
.end
