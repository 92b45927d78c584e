# hasp_ring floorplan sketch

The four stages sit at the corners of a square, about 30 um on a side, so that every stage-to-stage link, the twist included, is one side of the square. Each stage holds its two starved inverters, the weak cross-coupled pair between them and the four starvers. The pctl and nctl lines run as a spine through the middle of the square. The band DAC, the run switch and the control mirrors form a row to the left of the ring. The V-to-I lies below that row: the pbias diode and the four tail pairs in one PMOS row, R1 beside the integral pair, and R2 (0.35 x 96 um of high_po, folded five times) beside the proportional pair. The proportional output diode and its four band-weighted legs sit at the end of the DAC row, so that each leg's switch shares its diffusion with the leg as the DAC cells do. Each phase leaves the stage that drives it on the nearest cell edge.

Wire capacitance is estimated at 0.15 fF/um for met1 and met2 at minimum width with neighbours on both sides. Nodes made only of shared diffusion between abutted devices (the DAC cells and the proportional legs, between source and switch) carry no wire and get no load.

| Node | Route | Length | Cw |
|---|---|---|---|
| ph0 to ph7 | stage output to the next stage and to the edge pin | 25 um | 4 fF each |
| vp0 to vp7, vn0 to vn7 | starver drain to inverter sources | 6 um | 1 fF each |
| pctl, nctl | bias spine past eight starvers and the control mirrors | 65 um | 10 fF each |
| isum | DAC row and proportional legs to the run switch | 20 um | 3 fF |
| vtoi, vdump, vtoi_p | pair drains to their mirror diodes | 15 um | 2 fF each |
| pbias | tail diode to the four tails | 15 um | 2 fF |
| ib_ring | input pin along the DAC row | 25 um | 4 fF |
| si1, si2, sp1, sp2 | tail drain to resistor end | 6 um | 1 fF each |
| runb | standby inverter to the nctl clamp | 6 um | 1 fF |

Every phase sees the same wire, so the eight phases stay equally loaded. When the ring is drawn, these capacitors are removed and the extracted netlist replaces them.
