# hasp_bias floorplan sketch

The bias block is planned as a strip of about 120 x 70 um next to the pumps. The PMOS mirror row (M3, M4, M11, the ring reference mirror M14 and M15, M8, and the pump mirror M9, M18, M10 and M19) runs along the top edge under the vdda strap, so pg and ctat are straight wires. The NMOS core (M1, M2), the start-up devices (M5, M6, M7) and R1 sit below the mirror row. The ring reference (M12, M13 and R6) sits beside the core, with M12 next to M1 so the two see the same temperature. The pump mirror sits at the end of the row nearest the pumps, so pg and ctat both run past M15 and M8 to reach it. The calibration reference (M20 and M21 in the PMOS row, the NMOS pair M22 and M23 below them) sits beside the pump mirror. The two dividers sit at the right end, each next to its own pair of 30 x 30 um MIM plates, and vmid and vpref leave the block from there. The current outputs leave on the side that faces the ring and the pumps.

Wire loads are estimated at 0.2 fF/um and entered in the schematic as Cw_<net>. You can delete them once the block is drawn and extracted.

| net | route | length (um) | Cw (fF) |
|---|---|---|---|
| pg | PMOS row gate line, M3 to M11, M8, M18 and M19, and C4 | 85 | 17 |
| ng | M1 to M2, M6 and M7 | 30 | 6 |
| nr | M2 source to R1 | 10 | 2 |
| st | M5, M6 and M7 | 10 | 2 |
| vgs_d | M11 drain to M12 and M13 gate | 15 | 3 |
| vgs_g | M12 gate, M13 source and R6 | 20 | 4 |
| ctat | M13 drain to M14, M15, M9 and M10 gates | 45 | 9 |
| ib_ring | M8 and M15 drains to block edge | 30 | 6 |
| ib_pp | M9 and M18 drains to block edge | 30 | 6 |
| ib_pi | M10 and M19 drains to block edge | 30 | 6 |
| ib_cal | M20 and M23 drains to block edge | 30 | 6 |
| cal_sub | M21 drain to the M22 and M23 gates | 10 | 2 |
| vmid | divider tap and C1 to block edge | 25 | 5 |
| vpref | divider tap and C2 to block edge | 25 | 5 |

The wires from the block edge to the consumers are top-level wires and are not included here.
