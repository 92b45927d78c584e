# hasp_sampler floorplan sketch

The sense amplifier is placed in the middle with its input pair next to the inp and inn pins, which take tap0 and tap4 from the buffer row. The clock buffer is placed at the fs pin end, and its output runs to the tail and the four precharge gates. The NAND RS latch and the output inverters follow the sense amplifier toward the alias pin. The cell is about 16 um by 10 um. Wire loads come from this sketch at about 0.1 fF/um and will be removed once the block is drawn.

| Net | Route | Length (um) | Cw (fF) |
|---|---|---|---|
| inp, inn | pin to the input gate | 4 | 0.5 each |
| fs | pin to the first inverter | 6 | 1 |
| fsb | between the clock inverters | 2 | 0.3 |
| clk | to the tail and four precharge gates | 8 | 1 |
| tail | tail drain to the pair sources | 2 | 0.3 |
| xp, xn | pair drain to the latch source and precharge device | 2 | 0.5 each |
| outp, outn | sense-amplifier latch to the NAND RS latch inputs | 3 | 1 each |
| q, qb | inside the NAND RS latch, to the output inverters | 5 | 0.8 each |
| sq, sqb | series pull-down diffusion | - | 0.1 each |
| alias | output inverter to pin | 12 | 2 |
| aliasb | balancing inverter output | 2 | 0.3 |

The routes from the buffer row to inp and inn are placed at the top level (Cw_tap0, Cw_tap4).
