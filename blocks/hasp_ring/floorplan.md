# hasp_ring floorplan

## As drawn

The ring is drawn by layout/hasp_ring/hasp_ring.tcl as one flat cell, 131 by 74 um. The four stages stand in a row of four columns. Each column holds the two half-stages of one stage, one above and one below a horizontal phase channel, the lower one rotated by 180 degrees. A half-stage is 5.6 um wide and runs from its vss rail at the channel side to its vdda rail at the outer edge: the n starver beside the two n inverters, the input and output contacts in the gap above them, the two p inverters with an n-well tap beside them, and the p starver under the vdda rail. The inverter gates run straight from the n to the p devices, and the main inverters are contacted on opposite halves of source and drain, so that the output does not run beside vn or vp.

The channel holds the eight phase tracks on met2 in ring order (ph4 to ph7, then ph0 to ph3), so that neighbouring tracks carry phases 45 degrees apart, with a vss shield 1.2 um beyond each end track. Each half-stage reaches the channel with three met4 risers (main input, cross input and output), and the risers of the two rows interleave 0.93 um apart. The output takes the riser furthest from the cross input, which switches against it. Every phase has one output riser and two input risers, and the output riser is extended inside the channel until every phase carries the same length of riser. Each track runs the full width of the row and ends on the right edge as the phase pin.

The nctl and pctl lines run along each row on met1 over the starver gate bars, under met2 shields tied to vss and vdda, and the phase risers cross them only at right angles over the shields. Left of the core, a spine joins both rows' control lines on met2 and ties the rails on met3. The bias block (band DAC, V-to-I, proportional legs, run switch and control mirrors) sits left of the spine as one NMOS row and one PMOS row with a met2 routing channel between them, its ports on the left edge. Every device group has its substrate or well tap beside it.

## Estimate used before drawing

The first sketch put the four stages at the corners of a square, about 30 um on a side, with the band DAC and the V-to-I in rows to the left. Wire capacitance was estimated at 0.15 fF/um for met1 and met2 at minimum width with neighbours on both sides. Nodes made only of shared diffusion between abutted devices (the DAC cells and the proportional legs, between source and switch) carry no wire and get no load.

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

The schematic no longer carries these capacitors. blocks/hasp_ring/wire_loads.py adds them to the schematic netlist as build/netlist/hasp_ring_wired.spice, the wire-loaded view that the drawn ring's frequency is compared with, and every other bench simulates the extracted layout.
