# hasp_outbuf floorplan sketch

The four inverters are placed in one row, input at the left and the 50 fF output pin at the right, about 14 um by 6 um. The eight copies stack beside the ring so that every phase enters its buffer over the same stub. The wire loads in the schematic come from this sketch at about 0.1 fF/um for M1 and M2 and will be removed once the block is drawn.

| Net | Route | Length (um) | Cw (fF) |
|---|---|---|---|
| in | pin stub to the first gate | 2 | 0.5 |
| n1 | stage 1 to stage 2 | 3 | 0.5 |
| n2 | stage 2 to stage 3 | 5 | 0.8 |
| n3 | stage 3 to the output stage | 8 | 1.2 |
| out | output stage to pin | 12 | 2 |

The wire between the ring and the buffer is not part of this cell (Cw_ph<k> at the top level).
