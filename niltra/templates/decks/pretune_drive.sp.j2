* pretune drive {{ corner.name }}: PTO after TEST falls and after ZERO falls, with the held element B on X
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
{{ sr_cell }}

* V_REF from the replica, and HI from the rail current through one rail resistor, both copied
IREF vdd vbe {{ i_replica }}
XQREF vbe vbe 0 0 npn13G2 Nx={{ p.replica_nx }}
EREF vref 0 vbe 0 1
IHIGH 0 high {{ i_rail }}
XRH high vref_h 0 {{ p.rail_res.model }} {{ p.rail_res.spice() }}
EREFH vref_h 0 vbe 0 1
EHI hi 0 high 0 1
EVG vg 0 vol='v(vbe) + {{ vgs }}'

* the element in its pretune state, gate switches open, X held at V_REF; A: TEST falls, B: ZERO falls
{%- for copy, test, zero in (("a", "pulse(" ~ corner.vdd ~ " 0 1n " ~ edge ~ " " ~ edge ~ " 10n 20n)", "0"),
                             ("b", "0", "pulse(" ~ corner.vdd ~ " 0 1n " ~ edge ~ " " ~ edge ~ " 10n 20n)")) %}
X{{ copy }} vref vref pto_{{ copy }} x_{{ copy }} vg 0 vdd 0 vdd vdd 0 sr_cell
VX{{ copy }} x_{{ copy }} vref 0
XSD{{ copy }} pto_{{ copy }} test_{{ copy }} hi 0 {{ p.drive_switch.model }} {{ p.drive_switch.spice() }}
XSZ{{ copy }} pto_{{ copy }} zero_{{ copy }} vref 0 {{ p.zero_switch.model }} {{ p.zero_switch.spice() }}
VTEST{{ copy }} test_{{ copy }} 0 {{ test }}
VZERO{{ copy }} zero_{{ copy }} 0 {{ zero }}
* the floating gates take the held V_GS in the operating point through 1 Gohm, which they keep over the run
EGI{{ copy }} gi_{{ copy }} 0 vol='v(x{{ copy }}.s) + {{ vgs }}'
RGI{{ copy }} x{{ copy }}.gi gi_{{ copy }} 1e9
EGO{{ copy }} go_{{ copy }} 0 vol='v(x{{ copy }}.d) + {{ vgs }}'
RGO{{ copy }} x{{ copy }}.go go_{{ copy }} 1e9
ED{{ copy }} d_{{ copy }} 0 pto_{{ copy }} x_{{ copy }} 1
{%- endfor %}

* ZERO switch and the element's pretune switch at V_REF, gates on, 1 mV either side
EZP zp 0 vol='v(vbe) + 1m'
EZM zm 0 vol='v(vbe) - 1m'
VZP zp zpi 0
XZR zpi vdd zm 0 {{ p.zero_switch.model }} {{ p.zero_switch.spice() }}
EPP pp 0 vol='v(vbe) + 1m'
EPM pm 0 vol='v(vbe) - 1m'
VPP pp ppi 0
XPR ppi vdd pm 0 {{ d.pretune.model }} {{ d.pretune.spice() }}

* gate switch and dummy at the held gate, both on
EGH gh 0 vol='v(vbe) + {{ vgs }}'
XGS gh 0 gh vdd {{ d.gate_switch.model }} {{ d.gate_switch.spice() }}
XGD gh 0 gh vdd {{ d.gate_dummy.model }} {{ d.gate_dummy.spice() }}

VDD vdd 0 {{ corner.vdd }}

.control
op
let value = 2m / i(vzp)
echo "r_zero_switch = $&value"
let value = 2m / i(vpp)
echo "r_pretune_switch = $&value"
let value = @n.xgs.nsg13_hv_pmos[vgt]
echo "gate_vgt = $&value"
let value = @n.xgs.nsg13_hv_pmos[lp_cox]
echo "gate_cox = $&value"
let value = @n.xgs.nsg13_hv_pmos[cgdol]
echo "gate_cov = $&value"
let value = @n.xgd.nsg13_hv_pmos[vgt]
echo "dummy_vgt = $&value"
let value = @n.xgd.nsg13_hv_pmos[lp_cox]
echo "dummy_cox = $&value"
let value = @n.xgd.nsg13_hv_pmos[cgdol]
echo "dummy_cov = $&value"
let value = @n.xa.xro.nsg13_hv_nmos[lp_cox]
echo "element_cox = $&value"
tran 2p 2.5n
* PTO against X before the edge and twice after its crossing at 1 ns plus half the edge
{%- for copy, name in (("a", "float"), ("b", "gap")) %}
meas tran {{ copy }}0 find v(d_{{ copy }}) at=0.95n
meas tran {{ copy }}1 find v(d_{{ copy }}) at={{ first }}
meas tran {{ copy }}2 find v(d_{{ copy }}) at={{ second }}
let value = {{ copy }}0
echo "{{ name }}_before = $&value"
let value = {{ copy }}1
echo "{{ name }}_first = $&value"
let value = {{ copy }}2
echo "{{ name }}_second = $&value"
{%- endfor %}
.endc
.end
