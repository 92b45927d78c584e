# hasp_pump_p floorplan sketch

The proportional pump is planned as a block of about 110 x 70 um. The output source (32 units of 6 x 2 um) and the source reference (8 units) form the top row, and the output sink (128 units of 1 x 2 um) forms the bottom row. The two steering pairs sit between the rows on a short vprop and vpref spine. The gear mirrors (input diode, gp0 legs, gp1 diode, gp2 diode and the source reference leg with its cascode) are placed in a column at the left end, next to the four steering drivers and the enable gates, where up, upb, dn, dnb, the gear bits and the enables enter. The enable gates only reach the steering drivers, which sit beside them. R1 and the two 22 x 22 um MIM plates of C1 sit at the right end of the spine, and the vpref strap leaves from there.

Wire loads are estimated at 0.2 fF/um and entered in the schematic as Cw_<net>. You can delete them once the block is drawn and extracted.

| net | route | length (um) | Cw (fF) |
|---|---|---|---|
| ib_pp | port to the input diode and gp0 legs | 40 | 8 |
| gear_p | gear column | 30 | 6 |
| nb | gear column to the gate line of the sink row | 60 | 12 |
| nb_cascode | gear column, both cascode gates | 20 | 4 |
| pb | gear column to the gate line of the source row | 60 | 12 |
| pb_stack, gp2_off, pp_off | inside the gear column | 10, 5, 5 | 2, 1, 1 |
| up_source, down_sink | output drains to their steering pair | 20 | 4 |
| vprop | steering pairs to R1 and C1 | 40 | 8 |
| vpref | steering dumps, R1 and C1 to the block edge | 50 | 10 |
| up_gate, up_dump, down_gate, down_dump | drivers to steering gates | 15 | 3 |
| on, off | enable gates to the steering drivers | 10 | 2 |

The top-level wire from vprop to the ring's V-to-I is not included here.
