# hasp_prescaler floorplan sketch

The input inverter is placed at the in pin and stays on vddd. The header switch and its pull-down sit beside it, and the switched rail vsw runs over the four TSPC stages, which are placed in a line with each stage next to the one it clocks. The output gate and the cal inverter are placed at the clk_pre pin on vddd. The cell is about 24 um by 8 um. Wire loads come from this sketch at about 0.1 fF/um and will be removed once the block is drawn.

| Net | Route | Length (um) | Cw (fF) |
|---|---|---|---|
| in | pin to the input inverter | 4 | 0.5 |
| ck0 | input inverter to the first stage | 8 | 1 |
| cal | pin to the cal inverter | 6 | 1 |
| calb | to the header, its pull-down and the output gate | 10 | 1.5 |
| vsw | switched rail over four stages | 30 | 4 |
| a1 to a4, b1 to b4 | inside each stage | 2 | 0.2 each |
| q1 to q4 | stage output to its own input and the next stage | 6 | 0.8 each |
| s1a to s4c, so | series diffusion | - | 0.1 each |
| clk_pre | output gate to pin | 12 | 2 |

The route from the buffer row to in is placed at the top level (Cw_tap2).
