sr_cell
=======

sr_cell is one switched-resistor element of sr_tia. The block contains two of them (A and B). While one element is connected between OUT and IN as the TIA's feedback resistor, the other is connected to the pretune loop, which sets its held gate voltage until its resistance equals 1/(f_c C_u).

Circuit
-------

The resistance is made by two sg13_hv_nmos triode devices in parallel between the inner nodes D (OUT side) and S (IN side). The gate of XRI is held to S by its hold capacitor XCI, and the gate of XRO is held to D by XCO. The square terms of the two channels have opposite signs and cancel when W_out/W_in is right, which a single device held to one end cannot do (study/element_linearity). Body effect makes the ratio larger than one.

Each end of the pair goes to the TIA through a transfer switch and to the pretune loop through a pretune switch of the same size, so the switch resistance is tuned together with the channels. Both gates are driven from VG through sg13_hv_pmos gate switches, each with a half-width dummy on the held node. The gate switches must open while the pretune test voltage is zero, so that both hold capacitors sample the same V_GS.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - OUT, IN
     - TIA output and input
   * - PTO, PTI
     - pretune loop, OUT and IN side
   * - VG
     - gate voltage from the track-and-hold
   * - TR
     - transfer switches on (high)
   * - PT
     - pretune switches on (high)
   * - GS_N, GS
     - gate switches on (GS_N low), dummy gates (GS, its complement)
   * - VDD, VSS
     - supply; VSS is the substrate tie

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - nodes
     - sizing key
   * - XRI
     - sg13_hv_nmos
     - D, S, gate GI
     - sr_cell.triode_in
   * - XRO
     - sg13_hv_nmos
     - D, S, gate GO
     - sr_cell.triode_out
   * - XCI, XCO
     - cap_cmim
     - GI to S, GO to D (top plate on the gate)
     - sr_cell.hold_cap
   * - XTO, XTI
     - sg13_hv_nmos
     - OUT to D, IN to S
     - sr_cell.transfer
   * - XPO, XPI
     - sg13_hv_nmos
     - PTO to D, PTI to S
     - sr_cell.pretune
   * - XGO, XGI
     - sg13_hv_pmos
     - VG to GO, VG to GI
     - sr_cell.gate_switch
   * - XDO, XDI
     - sg13_hv_pmos
     - shorted on GO, GI
     - sr_cell.gate_dummy

Views
-----

The schematic ``build/cells/sr_cell.spice`` is rendered from ``niltra/templates/sr_cell.spice.j2`` with the sizes of ``design/sr_tia.yaml``. The layout is built in three steps by ``make build``:

1. ``python -m niltra devices`` lists the PCell devices of the sizing point.
2. ``layout/pcell_templates.py`` instantiates each SG13_dev PCell under ``klayout -zz`` and records its bounding box and pins in ``build/layout/sg13g2_templates.yaml``. The committed copy in ``layout/tech/`` must equal it, which the sign-off's rebuilt check tests.
3. ``python -m niltra layout`` places the devices with laygo2 on the placement grid of ``layout/tech/sg13g2.yaml``, routes Metal2 and Metal3 on its routing grid and writes the GDS with ``klayout.db``.

The nMOS devices form one row with the OUT-side devices on the left and the IN-side devices on the right. Metal2 tracks cross the row, one for each net, and each source or drain strip drops a Via1 onto its net's track. The four pMOS devices sit in one NWell above, with an ntap1 to VDD. The hold capacitors sit side by side over both rows. Their bottom plates are reached through a Metal5 tab and their top plates through a TopMetal1 strap to a TopVia1 outside the MIM. Three ptap1 tiles under the nMOS row tie the substrate to VSS. Port labels are on Metal2 at the cell edges, with VSS and VDD on the Metal1 of the taps.

The layout is 78.6 um by 55.1 um, of which the two 2 pF hold capacitors take most. Sign-off runs the kit's KLayout DRC, Magic and Netgen LVS and an RC extraction on it.
