* npn13G2 extrinsic gm table {{ corner.name }}: Nx {{ nx }}, V_CE {{ vce }} V
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

{% include "hbt_servo.sp.j2" %}
{% macro held(side, point) %}
op
let vbe_{{ side }}_{{ point }} = v(base_held)
let ib_{{ side }}_{{ point }} = -vbase#branch
let ic_{{ side }}_{{ point }} = -vheld#branch
print vbe_{{ side }}_{{ point }} ib_{{ side }}_{{ point }} ic_{{ side }}_{{ point }}
{% endmacro %}

.control
set numdgt = 12
{% for current in currents %}
{% set point = loop.index0 %}
alter iset dc = {{ current }}
op
let rise_{{ point }} = v(xqheat.t)
let vbe_{{ point }} = v(base_heat)
let ic_{{ point }} = vsense#branch
print rise_{{ point }} vbe_{{ point }} ic_{{ point }}
alter @q.xqheld.qnpn13g2[dtemp] = $&rise_{{ point }}
let low = vbe_{{ point }} - {{ swing }}
let high = vbe_{{ point }} + {{ swing }}
set high = "$&high"
alter vbase dc = $&low
{{ held("lo", point) }}
alter vbase dc = $high
{{ held("hi", point) }}
{% endfor %}
.endc
.end
