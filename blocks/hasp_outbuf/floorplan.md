# hasp_outbuf floorplan sketch

The four inverters are placed in one row, input at the left and the 50 fF output pin at the right. The tap inverter sits under the first stage, and the tap pin leaves the cell at its lower edge toward the sampler and prescaler. The cell is about 14 um by 8 um. The eight copies stack beside the ring, so every phase enters its buffer over the same stub. The wire loads in the schematic come from this sketch at about 0.1 fF/um for M1 and M2 and will be removed once the block is drawn.

| Net | Route | Length (um) | Cw (fF) |
|---|---|---|---|
| in | pin stub to the first gate | 2 | 0.5 |
| n1 | stage 1 to stage 2 and the tap inverter | 4 | 0.6 |
| n2 | stage 2 to stage 3 | 5 | 0.8 |
| n3 | stage 3 to the output stage | 8 | 1.2 |
| out | output stage to pin | 12 | 2 |
| tap | tap inverter to pin | 3 | 0.5 |

The wire between the ring and the buffer (Cw_ph<k>) and the route from the tap pin to the sampler or prescaler (Cw_tap<k>) are not part of this cell and are placed at the top level.
