# hasp_pump_i: held vint did not follow vmid

The V-to-I in the ring reads vint against vmid, and vmid is vdda/2. With all 22 integral tiles between vint and vss, a held vint stayed where it was when the supply moved while vmid moved by half the step, so a slow supply change looked like an integral error (design review finding R13, the architecture's Blocks section).

The pumps bench now steps the supply of one idle pump by 10 mV over 10 ns, with vmid taken from a 20 k/20 k divider of that supply, and prints the step of vint over the step of vmid (push_ratio). On the schematic at typical (run hasp.sim.pumps) vint moved by 0.0024 mV against 5.0 mV of vmid, a ratio of 0.0005.

The integral capacitor is now split into 11 tiles from vint to vdda and 11 from vint to vss, still 40 pF in all, with vint on every top plate. The hold switch, its guard and the preset switch are unchanged.

| figure (pumps bench, schematic) | typical | slow | fast |
|---|---|---|---|
| push_ratio, vint step over vmid step | 0.999 | 0.999 | 0.999 |
| hold leakage into vint, 0.5 to 1.2 V (pA) | 1.8 | 3.3 | 1.7 |
| x1 step of a 4 ns up pulse on 40 pF (uV, about 10.3 expected) | 10.4 | 9.1 | 12.2 |

The small shortfall from 1 comes from the wire load and the switch and buffer capacitances on vint, which still return to vss.
