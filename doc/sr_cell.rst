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

Hold capacitor
--------------

Each gate is held by a cap_cmim plate of 36.51 um by 36.51 um (``sr_cell.hold_cap``, 2 pF drawn). The kit's model gives C = 1.5 fF/um2 times the area times the cap factor of the corner (0.9 at bcs, 1.1 at wcs), plus 40 aF/um of perimeter, which is not cornered. The plate is therefore 2.005 pF at typ, 2.205 pF at wcs and 1.805 pF at bcs, at 27 C.

``niltra hold`` places this plate on the hold node of its decks and reads C_H at every corner from the quadrature current at 1 MHz, at the corner's temperature. A reading more than 2 % away from the plate's hand value stops the check, because it means that the deck does not hold the drawn device at the corner's cap section. The error of the held resistance is the droop (leakage times the 1.28 us hold time) and the net feedthrough of the gate switch and its dummy (net charge over C_H), both divided by the element's gate overdrive at lock. Their sum must stay under the hold share of the lock error, 0.2 of +-2 % (0.4 %) by default. The margin is that limit divided by the sum.

``python -m niltra hold design/sr_tia.yaml`` gave:

.. list-table::
   :header-rows: 1

   * - corner
     - C_H (pF)
     - droop (uV)
     - net feedthrough (uV)
     - dR/R
     - margin
   * - tt
     - 2.005
     - 0.00
     - -21.6
     - 0.010 %
     - 41.1x
   * - slow
     - 2.206
     - 0.12
     - -19.0
     - 0.005 %
     - 73.7x
   * - fast
     - 1.805
     - 0.00
     - -25.7
     - 0.018 %
     - 22.7x

The fast corner governs, and the plate could be as small as 0.088 pF drawn. Without the dummy it would need 5.31 pF. On ``design/sr_tia_1k.yaml`` the same command gives 0.013 % at fast, where the overdrive is larger.

With the kit's mismatch sections the dummy no longer cancels the switch's charge exactly. ``study/hold_mismatch/run.py --corner tt`` (40 seeds) gave a net step sigma of 9.8 uV and a worst dR/R of 0.020 %, which 0.10 pF drawn would still meet. The same script with ``--corner fast`` gave 10.8 uV and 0.035 %, so the worst sample at the worst corner uses less than a tenth of the hold share and would need 0.17 pF drawn. ``study/hold_mismatch/README.md`` lists the mismatch terms and the full results.
