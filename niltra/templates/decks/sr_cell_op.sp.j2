* sr_cell operating point {{ corner.name }}: element in the TIA position, gates at VG
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

{{ netlist }}

VDD vdd 0 {{ corner.vdd }}
VIN in 0 {{ vin }}
VG vg 0 {{ vin + vgs }}
VPLUS plus 0 {{ vin + vds }}
VMINUS minus 0 {{ vin - vds }}
XPLUS plus in pto pti vg vdd 0 0 0 vdd 0 sr_cell
XMINUS minus in pto2 pti2 vg vdd 0 0 0 vdd 0 sr_cell
RPTO pto 0 1e12
RPTI pti 0 1e12
RPTO2 pto2 0 1e12
RPTI2 pti2 0 1e12

.control
op
let resistance = {{ 2 * vds }} / (i(vminus) - i(vplus))
echo "r_op = $&resistance"
.endc
.end
