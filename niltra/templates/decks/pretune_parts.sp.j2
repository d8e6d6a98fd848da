* pretune parts {{ corner.name }}: switch resistances, rail resistor, gate and plate capacitances
{{ corner.libraries() }}
.temp {{ corner.temp }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* V_REF from the replica, copied so that no device loads it
IREF vdd vbe {{ i_replica }}
XQREF vbe vbe 0 0 npn13G2 Nx={{ p.replica_nx }}
EREF vref 0 vbe 0 1

* unloaded rails from the rail current through one rail resistor each
IHIGH 0 high {{ i_rail }}
XRH high vref_h 0 {{ p.rail_res.model }} {{ p.rail_res.spice() }}
EREFH vref_h 0 vbe 0 1
ILOW low 0 {{ i_rail }}
XRL vref_l low 0 {{ p.rail_res.model }} {{ p.rail_res.spice() }}
EREFL vref_l 0 vbe 0 1

* drive switch at the high rail and rail switch at the low rail, 1 mV either side
EDP dp 0 vol='v(high) + 1m'
EDM dm 0 vol='v(high) - 1m'
VDP dp dpi 0
XSD dpi vdd dm 0 {{ p.drive_switch.model }} {{ p.drive_switch.spice() }}
ERP rp 0 vol='v(low) + 1m'
ERM rm 0 vol='v(low) - 1m'
VRP rp rpi 0
XSR rpi vdd rm 0 {{ p.rail_switch.model }} {{ p.rail_switch.spice() }}

* sr_cell gate switch at the lock gate voltage
EGP gp 0 vol='{{ gate }} + 1m'
EGM gm 0 vol='{{ gate }} - 1m'
VGP gp gpi 0
XSG gpi 0 gm vdd {{ gate_switch.model }} {{ gate_switch.spice() }}

* C_u switches on, one at each end of the C_u stroke
ELO lo 0 low 0 1
EXS xs 0 vref 0 1
XCL lo vdd lo 0 {{ p.cu_switch.model }} {{ p.cu_switch.spice() }}
XCX xs vdd xs 0 {{ p.cu_switch.model }} {{ p.cu_switch.spice() }}

* both C_u switches off on the top plate, held at V_REF
ETOP top_dc 0 vref 0 1
VTOP top top_dc dc 0 ac 1
XTL top 0 lo 0 {{ p.cu_switch.model }} {{ p.cu_switch.spice() }}
XTX top 0 xs 0 {{ p.cu_switch.model }} {{ p.cu_switch.spice() }}

* gate capacitors at the three rail levels, drain, source and bulk on VDD
EHC hc_dc 0 high 0 1
VHC hc hc_dc dc 0 ac 1
XMH vdd hc vdd vdd {{ p.mos_cap.model }} {{ p.mos_cap.spice() }}
ELC lc_dc 0 low 0 1
VLC lc lc_dc dc 0 ac 1
XML vdd lc vdd vdd {{ p.mos_cap.model }} {{ p.mos_cap.spice() }}
EXC xc_dc 0 vref 0 1
VXC xc xc_dc dc 0 ac 1
XMX vdd xc vdd vdd {{ p.mos_cap.model }} {{ p.mos_cap.spice() }}

* one C_u unit, C_int and the hold capacitor
VUNIT unit 0 dc 0 ac 1
XUNIT unit 0 {{ unit.model }} {{ unit.spice() }}
VINT int 0 dc 0 ac 1
XINT int 0 {{ p.int_cap.model }} {{ p.int_cap.spice() }}
VHOLD hold 0 dc 0 ac 1
XHOLD hold 0 {{ hold_cap.model }} {{ hold_cap.spice() }}

VDD vdd 0 {{ corner.vdd }}

.control
op
let value = v(vbe)
echo "vref = $&value"
let value = v(high) - v(vbe)
echo "v_high = $&value"
let value = v(vbe) - v(low)
echo "v_low = $&value"
let value = 2m / i(vdp)
echo "r_drive = $&value"
let value = 2m / i(vrp)
echo "r_rail_switch = $&value"
let value = 2m / i(vgp)
echo "r_gate = $&value"
let value = @n.xcl.nsg13_hv_nmos[vgt]
echo "vgt_low = $&value"
let value = @n.xcx.nsg13_hv_nmos[vgt]
echo "vgt_sum = $&value"
let value = @n.xcx.nsg13_hv_nmos[lp_cox]
echo "cu_cox = $&value"
let value = @n.xcx.nsg13_hv_nmos[cgdol]
echo "cu_cov = $&value"
ac lin 1 1meg 1meg
let value = -imag(i(vtop)) / (2 * pi * 1e6)
echo "c_top = $&value"
let value = -imag(i(vhc)) / (2 * pi * 1e6)
echo "c_mos_high = $&value"
let value = -imag(i(vlc)) / (2 * pi * 1e6)
echo "c_mos_low = $&value"
let value = -imag(i(vxc)) / (2 * pi * 1e6)
echo "c_mos_sum = $&value"
let value = -imag(i(vunit)) / (2 * pi * 1e6)
echo "c_unit = $&value"
let value = -imag(i(vint)) / (2 * pi * 1e6)
echo "c_int = $&value"
let value = -imag(i(vhold)) / (2 * pi * 1e6)
echo "c_hold = $&value"
.endc
.end
