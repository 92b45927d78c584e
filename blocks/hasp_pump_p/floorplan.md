# hasp_pump_p floorplan sketch

The proportional pump is planned as a block of about 140 x 80 um. The PMOS sources (33 units of 6 x 2 um, including the diode M3) form the top row and the NMOS sinks (137 units of 1 x 2 um, including M1 and M2) form the bottom row, with the legs in order of weight from left to right. The steering switches of each leg sit between the two rows, on a vprop spine that runs the width of the legs. The switch drivers and the gear decode are placed in a column at the left end, where up, upb, dn and dnb enter. R1 and the two 22 x 22 um MIM plates of C1 sit at the right end of the spine, and the vpref strap leaves from there.

Wire loads are estimated at 0.2 fF/um and entered in the schematic as Cw_<net>. You can delete them once the block is drawn and extracted.

| net | route | length (um) | Cw (fF) |
|---|---|---|---|
| ib_pp | NMOS gate line across the sink row | 75 | 15 |
| pb | PMOS gate line across the source row | 75 | 15 |
| vprop | spine through every leg to R1 and C1 | 100 | 20 |
| vpref | R1 and C1 to block edge | 50 | 10 |
| on | decode to the leg 0 drivers | 15 | 3 |
| onb | decode to the leg enable gates | 25 | 5 |
| pc0 to pc5 | source drain to its two switches, grows with leg width | 10 to 35 | 2 to 7 |
| nc0 to nc5 | sink drain to its two switches, grows with leg width | 10 to 35 | 2 to 7 |
| usw, udp, dsw, ddp (each leg) | driver to switch gates | 15 | 3 |
| en1 to en5, enb1 to enb5 | decode to the leg drivers | 15 | 3 |

The top-level wire from vprop to the ring's V-to-I is not included here.
