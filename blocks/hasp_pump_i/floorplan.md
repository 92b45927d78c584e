# hasp_pump_i floorplan sketch

The integral capacitor sets the block's size. Its 22 MIM tiles of 30 x 30 um sit on a 33 um pitch in a 5 x 5 grid, which also holds the replica node's 1.8 pF tile and leaves two places free for the vint and replica straps. The grid measures about 165 x 165 um. A strip of the same height runs along its left edge and holds, from the outside in, the NMOS unit array, the PMOS unit array and a column with the switch cluster, the replica buffer and the static logic. The block comes to about 290 x 165 um (48,000 um2).

| region | contents | size (um) |
|---|---|---|
| NMOS array | 438 units of 1.5/5 (100 bias, 10 feed, 128 legs, 200 calibration) on a 2.5 x 6 um pitch | 40 x 165 |
| PMOS array | 338 units of 4/4 (10 bias, 128 legs, 200 calibration) on a 5 x 5.5 um pitch | 56 x 165 |
| switch column | leg switches, steering pairs, calibration T switches, hold and guard, preset, replica buffer, logic | 25 x 165 |
| capacitor grid | 22 integral tiles, 1 replica tile | 165 x 165 |

The leg switches are placed together at the inner edge of each array, next to the steering pairs, so that up_sum, down_sum and pump_out stay short and the long runs are on the static leg drains. The bias lines run the full height of their arrays. vint leaves the grid on a met4 strap at its left edge, where the hold and preset switches sit, and runs on to the block's port at the top edge.

## Estimated wire loads

The loads assume about 0.1 fF per um of met1 or met2. Each is a plain capacitor to vss named Cw_<net> in the schematic, and all of them are removed once the block is drawn.

| net | route | Cw (fF) |
|---|---|---|
| vint | grid edge to switches, buffer input and port, 300 um | 30 |
| ib_pi, pbias | full height of each array, 150 um | 15 |
| replica | buffer to switch cluster and replica tile, 80 um | 8 |
| vmid | port to preset switch, 80 um | 8 |
| cal_up_leg, cal_down_leg | calibration units to their switches, 60 um | 6 |
| up_leg0 to up_leg7 | PMOS leg groups to leg switches, 50 um | 5 |
| down_leg0 to down_leg7 | NMOS leg groups to leg switches, 40 um | 4 |
| pump_out | steering, calibration and hold switches, 40 um | 4 |
| up_sum, down_sum | leg switches to steering pair, 30 um | 3 |
| ref_lost, ref_ok | gating logic to calibration and hold gates | 5, 4 |
| up, upb, dn, dnb | port to gating gates | 4 |
| gear_on1 to gear_on7, gear_off1 to gear_off7 | decoder to leg switches | 4 |
| up_on, up_on_b, down_on, down_on_b, hold, hold_b, preset, cal_up_on_b, cal_down_on, gi0, gi1, gi2, cal | local logic | 3 |
| buffer_mirror, buffer_tail, preset_b, cal_up_on, cal_down_on_b, cal_up, cal_dn, pi_en | local | 2 |
| cal_up_mid, cal_down_mid, pi_en_b | inside the switch cluster | 1 |

Nodes inside a gate's series stack share diffusion and get no load.
