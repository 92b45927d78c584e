# hasp_detector floorplan sketch

The logic takes two rows of about 40 µm. The upper row holds the two phase-frequency flip-flops with the reset gates between them, then the swap pass gates and the output drivers at the right edge, next to the pump pins. The lower row holds the two wide-flag flip-flops and the reference-loss pulse generator, trip inverters and discharge transistor. The 1 pF MIM capacitor (22 µm by 22 µm) and the 39 µm poly resistor are placed beside the lower row, so the timer node stays short.

| Net | Run | Cw |
|---|---|---|
| lead_ref, lead_fb | flip-flop to reset NAND, swap gates and wide flip-flop, 20 µm | 3 fF each |
| rst | reset NAND to both flip-flops, 20 µm | 3 fF |
| rst_b | reset inverter to both master NANDs, 12 µm | 2 fF |
| up_sel, dn_sel | swap gates to the output NAND, 6 µm | 1 fF each |
| up_x, dn_x | output NAND to inverter and pass gate, 6 µm | 1 fF each |
| up, upb, dn, dnb | driver to the cell edge, 20 µm | 3 fF each |
| lost_b | trip inverter to both output NANDs, 14 µm | 2 fF |
| timer | resistor, capacitor, discharge and trip inverter, 12 µm | 2 fF |
| ref_lost, wide | driver to the cell edge, 12 µm | 2 fF each |
| ref_d3, clear | pulse generator to the discharge transistor, 6 µm | 1 fF each |

Remove every Cw_ capacitor once the cell is drawn and extracted.
