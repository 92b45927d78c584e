# hasp_div5 floorplan sketch

The cell is one row of standard-height logic, about 32 µm by 8 µm. The fs buffer sits at the left edge next to the fs pin. The three flip-flops follow in counting order (q0, q1, q2) with the next-state NOR above the first one. The decode gates and output inverters for strobe_early, ref and strobe_late sit at the right edge, next to their pins on the side that faces the detector.

The estimated wire loads below are for the nets that run across the cell. Nets that stay inside one gate or one flip-flop are left to the device junctions. Every value assumes local metal at about 0.15 fF/µm.

| Net | Run | Cw |
|---|---|---|
| fsb, fsi | clock trunk along the three flip-flops, 20 µm | 3 fF each |
| q0, q2 | flip-flop to next flip-flop and decode, 10 µm | 1.5 fF |
| q1 | to q2 flip-flop, NOR and two decode gates, 13 µm | 2 fF |
| q1b | to the strobe_early gate, 7 µm | 1 fF |
| d0 | NOR to the first flip-flop, 3 µm | 0.5 fF |
| ref, strobe_early, strobe_late | output inverter to the cell edge, 25 µm | 4 fF each |

The wire from the cell edge to the detector and the logic is not included here. Remove every Cw_ capacitor once the cell is drawn and extracted.
