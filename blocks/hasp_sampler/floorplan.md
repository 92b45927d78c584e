# hasp_sampler floorplan sketch

The sense amplifier is placed in the middle with its input pair on the ph0 and ph4 tracks. Three dummy sense amplifiers, each a full copy up to its buffer inverters, sit on both sides of it, in the order ph1/ph5, ph2/ph6, ph3/ph7, so that every phase track runs the same short stub down to one input-sized gate. The clock buffer is placed at the fs pin end, and its output runs as a spine along the four tails and the sixteen precharge gates. The inverters, the NOR RS latch and the output inverters follow the sense amplifier toward the alias pin. The cell is about 40 um by 12 um. Wire loads come from this sketch at about 0.1 fF/um and will be removed once the block is drawn.

| Net | Route | Length (um) | Cw (fF) |
|---|---|---|---|
| ph0 to ph7 | stub from the phase track to the gate, same on every phase | 4 | 0.5 each |
| fs | pin to the first inverter | 6 | 1 |
| fsb | between the clock inverters | 2 | 0.3 |
| clk | spine along four tails and sixteen precharge gates | 25 | 3 |
| tail, dtail1 to dtail3 | tail drain to the pair sources | 2 | 0.3 each |
| xp, xn, dx1 to dx7 | pair drain to the latch source or precharge device | 2 | 0.5 each |
| outp, outn | latch to the buffer inverters | 3 | 1 each |
| set, reset | buffer inverters to the NOR RS latch | 3 | 0.5 each |
| do1 to do7 | dummy latch outputs to their buffer inverters, as outp | 3 | 1 each |
| db1 to db7 | dummy buffer outputs, as set | 3 | 0.5 each |
| q, qb | inside the NOR RS latch, to the output inverters | 5 | 0.8 each |
| sq, sqb | series pull-up diffusion | - | 0.1 each |
| alias | output inverter to pin | 12 | 2 |
| aliasb | balancing inverter output | 2 | 0.3 |
