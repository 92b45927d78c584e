# hasp_prescaler floorplan sketch

The eight input inverters are placed in a row under the eight phase tracks with identical stubs, and they stay on vddd. The header switch and its pull-down sit at the end of the row, and the switched rail vsw runs over the four TSPC stages, which are placed in a line with each stage next to the one it clocks. The output gate and the cal inverter are placed at the clk_pre pin on vddd. The cell is about 30 um by 10 um. Wire loads come from this sketch at about 0.1 fF/um and will be removed once the block is drawn.

| Net | Route | Length (um) | Cw (fF) |
|---|---|---|---|
| ph0 to ph7 | stub from the phase track to the inverter gate, same on every phase | 4 | 0.5 each |
| dmy0, dmy1, dmy3 to dmy7 | dummy inverter drains | 1 | 0.2 each |
| ck0 | ph2 inverter to the first stage | 8 | 1 |
| cal | pin to the cal inverter | 6 | 1 |
| calb | to the header, its pull-down and the output gate | 10 | 1.5 |
| vsw | switched rail over four stages | 30 | 4 |
| a1 to a4, b1 to b4 | inside each stage | 2 | 0.2 each |
| q1 to q4 | stage output to its own input and the next stage | 6 | 0.8 each |
| s1a to s4c, so | series diffusion | - | 0.1 each |
| clk_pre | output gate to pin | 12 | 2 |
