* npn13G2 small-signal gm {{ corner.name }}: Nx {{ nx }}, {{ currents[0] }} A, V_CE {{ vce }} V
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

{% include "hbt_servo.sp.j2" %}

* the held device is measured, because ngspice's .ac of the self-heated one disagrees
* with its own DC and transient results below the thermal corner
.control
set numdgt = 12
op
let rise = v(xqheat.t)
let vbe = v(base_heat)
print rise vbe
alter @q.xqheld.qnpn13g2[dtemp] = $&rise
alter vbase dc = $&vbe
ac lin 1 {{ frequency }} {{ frequency }}
let gm_ac = mag(vheld#branch / v(base_held))
print gm_ac
op
let ic_held = -vheld#branch
print ic_held
.endc
.end
