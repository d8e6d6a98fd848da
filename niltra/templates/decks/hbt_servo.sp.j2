* self-heated device, held at its collector current by a servo that CHOLD opens above DC
ISET 0 x {{ currents[0] }}
FSENSE x 0 VSENSE 1
CHOLD x 0 1
EDRIVE base_heat 0 x 0 1
VSENSE supply_heat collector_heat 0
VHEAT supply_heat 0 {{ vce }}
XQHEAT collector_heat base_heat 0 0 npn13G2 Nx={{ nx }}
* a start for the thermal node too, or every op falls back to gmin stepping
.nodeset v(x)={{ vbe_guess }} v(xqheat.t)=5

* same device with its temperature held, as the signal sees it above the thermal corner
VBASE base_held 0 dc {{ vbe_guess }} ac 1
VHELD collector_held 0 {{ vce }}
XQHELD collector_held base_held 0 0 npn13G2 Nx={{ nx }} selft=0
