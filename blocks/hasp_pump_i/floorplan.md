# hasp_pump_i floorplan sketch

The integral capacitor sets the block's size. Its 22 MIM tiles of 30 x 30 um sit on a 33 um pitch in a 5 x 5 grid, which also holds the replica node's 1.8 pF tile and leaves two places free for the vint and replica straps. Every tile has vint on its top plate. The bottom plates of the upper 11 tiles are strapped to vdda and those of the lower 11 to vss, so vint follows vmid (vdda/2) when the supply moves. The grid measures about 165 x 165 um. A strip of the same height runs along its left edge and holds, from the outside in, the NMOS unit array, the PMOS unit array and a column with the gear switches, the cascodes, the steering pairs, the calibration and hold switches, the replica buffer and the static logic. The block comes to about 290 x 165 um (48,000 um2).

| region | contents | size (um) |
|---|---|---|
| NMOS array | 294 units of 1.5/5 (100 input, 2 gear, 32 sink reference diode, 32 source reference leg, 128 sink) on a 2.5 x 6 um pitch, and 38 calibration units of 2/4 (3 diode, 3 feed, 32 leg) | 45 x 165 |
| PMOS array | 165 units of 4/4 (5 gear, 32 source reference, 128 source) and 35 calibration units of 4/4 (3 diode, 32 leg) on a 5 x 5.5 um pitch | 56 x 165 |
| switch column | gear switches, lvt cascodes, steering pairs, calibration band switches and steering gates, hold and guard, preset, replica buffer, logic | 25 x 165 |
| capacitor grid | 22 integral tiles (11 to vdda, 11 to vss), 1 replica tile | 165 x 165 |

The cascodes of the output source and sink are placed at the inner edge of each array, next to the steering pairs, so that up_sum, down_sum and pump_out stay short and the long runs are on the static output drains. The bias lines run the full height of their arrays. vint leaves the grid on a met4 strap at its left edge, where the hold and preset switches sit, and runs on to the block's port at the top edge.

## Estimated wire loads

The loads assume about 0.1 fF per um of met1 or met2. Each is a plain capacitor to vss named Cw_<net> in the schematic, and all of them are removed once the block is drawn.

| net | route | Cw (fF) |
|---|---|---|
| vint | grid edge to switches, buffer input and port, 300 um | 30 |
| ib_pi, up_bias, down_bias | full height of each array, 150 um | 15 |
| replica | buffer to switch cluster and replica tile, 80 um | 8 |
| vmid | port to preset switch and cascode gates, 80 um | 8 |
| ib_cal | port to the calibration diode, full height of the NMOS array, 150 um | 15 |
| cal_pbias | calibration diode to the PMOS leg units, 100 um | 10 |
| cal_up_leg, cal_down_leg, down_cascode, ref_ok | 60 um | 6 |
| band0 to band3 | port to the band switches and inverters, 40 um | 4 |
| gear_p, pump_out, up, upb, dn, dnb | 40 um | 4 |
| up_sum, down_sum, up_drain, down_drain, cal_up_on_b, cal_up_on, cal_down_on, hold, hold_b, pi_en | local, 30 um | 3 |
| ref_lost | port to the gating logic, 30 um | 3 |
| up_stack, up_bias_drain, gi2_off, buffer_mirror, buffer_tail, cal_down_on_b | local | 2 |
| band0_b to band3_b, cal_up_w0 to cal_up_w3, cal_dn_w0 to cal_dn_w3 | local | 2 |

Nodes inside a gate's series stack share diffusion and get no load.
