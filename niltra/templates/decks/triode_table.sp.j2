* triode table {{ corner.name }}: element resistance against held V_GS
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* switch, triode pair with gates held to each end, switch
.subckt element out in vdd drive
XTO out vdd d 0 {{ d.transfer.model }} {{ d.transfer.spice() }}
XTI in vdd s 0 {{ d.transfer.model }} {{ d.transfer.spice() }}
XRI d gi s 0 {{ d.triode_in.model }} {{ d.triode_in.spice() }}
XRO d go s 0 {{ d.triode_out.model }} {{ d.triode_out.spice() }}
EGI gi s drive 0 1
EGO go d drive 0 1
.ends element

* V_REF from a diode-connected replica at the input stage's current density
IREF 0 vbe {{ iref }}
XQREF vbe vbe 0 0 npn13G2 Nx=1
EIN in 0 vbe 0 1

* unit of the input stage at the same V_BE, for its base current
EBASE base_drive 0 vbe 0 1
VBASE base_drive base_unit 0
VCOLLECTOR collector_unit 0 {{ vce }}
XQUNIT collector_unit base_unit 0 0 npn13G2 Nx=1

VDD vdd 0 {{ corner.vdd }}
VDRIVE drive 0 1
EPLUS plus_ref 0 vbe 0 1
VPLUS plus plus_ref {{ vcenter + vds }}
EMINUS minus_ref 0 vbe 0 1
VMINUS minus minus_ref {{ vcenter - vds }}
XPLUS plus in vdd drive element
XMINUS minus in vdd drive element

.control
op
let vref_op = v(vbe)
echo "vref = $&vref_op"
let base_op = i(vbase)
echo "ib_unit = $&base_op"
let collector_op = -i(vcollector)
echo "ic_unit = $&collector_op"
dc vdrive {{ start }} {{ stop }} {{ step }}
let resistance = {{ 2 * vds }} / (i(vminus) - i(vplus))
let count = length(resistance)
echo "points = $&count"
let k = 0
while k < count
  let value = resistance[k]
  echo "r_$&k = $&value"
  let k = k + 1
end
.endc
.end
