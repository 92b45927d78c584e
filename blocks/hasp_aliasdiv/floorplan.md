# hasp_aliasdiv floorplan sketch

The cell is a single row about 16 µm by 8 µm. The alias buffer sits at the left edge, the toggle flip-flop in the middle and the select gates at the right, where fb leaves toward the detector. The two follow-path inverters sit under the flip-flop so that the follow path and the toggle path have the same length.

| Net | Run | Cw |
|---|---|---|
| clk, alias_b | buffer to the flip-flop and follow path, 12 µm | 2 fF each |
| q, qb | flip-flop to the select gate and back to its input, 7 µm | 1 fF each |
| follow | follow inverters to the select gate, 7 µm | 1 fF |
| pick_div, pick_one | into the output NAND, 3 µm | 0.5 fF each |
| fb | output NAND to the cell edge, 25 µm | 4 fF |

Remove every Cw_ capacitor once the cell is drawn and extracted.
