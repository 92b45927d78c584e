# hasp_ring floorplan

## As drawn

The ring is drawn by layout/hasp_ring/hasp_ring.tcl as one flat cell, 131 by 74 um. The four stages stand in a row of four columns. Each column holds the two half-stages of one stage, one above and one below a horizontal phase channel, the lower one rotated by 180 degrees. A half-stage is 5.6 um wide and runs from its vss rail at the channel side to its vdda rail at the outer edge: the n starver beside the two n inverters, the input and output contacts in the gap above them, the two p inverters with an n-well tap beside them, and the p starver under the vdda rail. The inverter gates run straight from the n to the p devices, and the main inverters are contacted on opposite halves of source and drain, so that the output does not run beside vn or vp.

The channel holds the eight phase tracks on met2 in ring order (ph4 to ph7, then ph0 to ph3), so that neighbouring tracks carry phases 45 degrees apart, with a vss shield 1.2 um beyond each end track. Each half-stage reaches the channel with three met4 risers (main input, cross input and output), and the risers of the two rows interleave 0.93 um apart. The output takes the riser furthest from the cross input, which switches against it. Every phase has one output riser and two input risers, and the output riser is extended inside the channel until every phase carries the same length of riser. Each track runs the full width of the row and ends on the right edge as the phase pin.

The nctl and pctl lines run along each row on met1 over the starver gate bars, under met2 shields tied to vss and vdda, and the phase risers cross them only at right angles over the shields. Left of the core, a spine joins both rows' control lines on met2 and ties the rails on met3. The bias block (band DAC, V-to-I, proportional legs, run switch and control mirrors) sits left of the spine as one NMOS row and one PMOS row with a met2 routing channel between them, its ports on the left edge. Every device group has its substrate or well tap beside it.

## Estimate used before drawing

The first sketch put the four stages at the corners of a square, about 30 um on a side, with the band DAC and the V-to-I in rows to the left. The bias block as rebuilt for noise was sized from its device widths, with fingers of at most 8 um at a pitch of L + 0.29 um and every resistor folded into 8 um segments 0.56 um apart. That gives an NMOS row of about 270 um with a 32 um square for the filter capacitor at its input end, and a PMOS row of about 210 um, about three times the width of the block drawn before. The routes below run along rows of that length, with the ports and the switch drive at the left end, the run switch and the control stacks at the spine, and a 15 um channel between the rows. Wire capacitance was estimated at 0.15 fF/um for met1 and met2 at minimum width with neighbours on both sides. Nodes made only of shared diffusion between abutted devices (the DAC cells and the proportional legs, between source and switch) carry no wire and get no load.

| Node | Route | Length | Cw |
|---|---|---|---|
| ph0 to ph7 | stage output to the next stage and to the edge pin | 25 um | 4 fF each |
| vp0 to vp7, vn0 to vn7 | starver drain to inverter sources | 6 um | 1 fF each |
| pctl | run switch across the channel, the gates of both PMOS control stacks, and the spine past eight starvers | 200 um | 30 fF |
| nctl | PMOS stack drain across the channel, the NMOS control stack, the standby clamp and the spine past eight starvers | 110 um | 16.5 fF |
| isum | base leg and DAC switches, integral output and proportional switches, to the run switch | 200 um | 30 fF |
| vtoi | pair drain across the channel to the integral mirror | 60 um | 9 fF |
| vdump | pair drains across the channel to the dump diode | 50 um | 7.5 fF |
| vtoi_p | pair drain across the channel to the proportional diode and its four legs | 120 um | 18 fF |
| pbias | tail bias source across the channel to the tail diode and the four tails | 100 um | 15 fF |
| ib_ring | input pin to the input diode, the filter resistor and both bypass switches | 60 um | 9 fF |
| ib_f | filter resistor and bypass switches through the capacitor array and along the leg gates | 130 um | 19.5 fF |
| si1, si2, sp1, sp2 | tail drain to pair source and resistor end | 12 um | 1.8 fF each |
| runb | standby inverter at the switch drive to the nctl clamp at the spine | 270 um | 40.5 fF |
| sw, swb | switch drive across the channel to the bypass switch gates | 20 um | 3 fF each |
| swn | NOR series node between its two PMOS | 2 um | 0.3 fF |
| sm1, sl0 | one-finger source to its resistor | 4 um | 0.6 fF each |
| s_base, s11 | source to its resistor | 6 um | 0.9 fF each |
| sl1 | two leg fingers to two resistors | 8 um | 1.2 fF |
| sl2 | four leg fingers to four resistors | 16 um | 2.4 fF |
| sl3 | eight leg fingers to eight resistors | 32 um | 4.8 fF |
| s12, s21, s22, s23 | eight fingers to their resistor | 12 um | 1.8 fF each |
| s13, s14, s17, s18 | six tail fingers to their resistor | 10 um | 1.5 fF each |
| s80 | proportional diode, 32 fingers, to its resistor | 44 um | 6.6 fF |
| s81, s82 | leg fingers to the folded resistor | 10 um | 1.5 fF each |
| s83 | eight leg fingers to their resistor | 14 um | 2.1 fF |
| s84 | sixteen leg fingers to their resistor | 24 um | 3.6 fF |
| m29_s1, m29_s2, m29_s3, m30_s1, m30_s2, m30_s3 | strap between two levels of a 24-finger stack | 30 um | 4.5 fF each |
| m31_s1, m31_s2, m31_s3 | strap between two levels of a 12-finger stack | 15 um | 2.25 fF each |

The schematic no longer carries these capacitors. blocks/hasp_ring/wire_loads.py adds them to the schematic netlist as build/netlist/hasp_ring_wired.spice, the wire-loaded view that the drawn ring's frequency is compared with, and every other bench simulates the extracted layout.
