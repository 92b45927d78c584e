# HASP datasheet

HASP generates eight phases of an 800 MHz clock from a 125 MHz input. The oscillator is folded down by a sampler to a 25 or 50 MHz alias and locked to fs/5, so only the ring, its buffers and the calibration prescaler run at the oscillator's rate. This release holds the ten analog leaves as first-cut transistor schematics with estimated wire loads, the hand-written top level, and the transistor loop bench. The control logic, the loop model and the drawn ring are not built yet (see doc/control.md and doc/model.md).

Every figure on this page comes from ngspice on the schematic netlists, with the run named beside it. None comes from an extracted layout, and none from the model.

## Ports of the top level

| Port | Direction | Description |
|---|---|---|
| vdda, vddd, vss | supply | 1.8 V ±5 % analog and digital supplies, common ground |
| fs | in | 125 MHz sampling clock |
| band0 to band3 | in | ring band, band3 is the MSB |
| swap, div2 | in | alias sign and alias divider, from the target code |
| gp0 to gp2, gi0 to gi2 | in | proportional and integral pump gears, x2^code |
| pd_en, pp_en, pi_en | in | detector and pump enables |
| cal, cal_up, cal_dn, preset | in | calibration leg, prescaler power and vint preset |
| run | in | ring run (0 is standby) |
| ck0 to ck7 | out | eight phases, 45° apart, each for 50 fF |
| clk_ref, fb, wide, ref_lost | out | reference clock, divided alias, wide-error flag, reference loss |
| clk_pre | out | ring divided by 16, during calibration only |

## Frequency plan

The target code k gives fVCO = 575 + 25k MHz. HASP is signed off at k = 9 (800 MHz, M = 6, +50 MHz alias, N = 2, swap = 0).

| k | MHz | M | Alias (MHz) | N | swap |
|---|---|---|---|---|---|
| 0 | 575 | 5 | -50 | 2 | 1 |
| 1 | 600 | 5 | -25 | 1 | 1 |
| 3 | 650 | 5 | +25 | 1 | 0 |
| 4 | 675 | 5 | +50 | 2 | 0 |
| 5 | 700 | 6 | -50 | 2 | 1 |
| 6 | 725 | 6 | -25 | 1 | 1 |
| 8 | 775 | 6 | +25 | 1 | 0 |
| 9 | 800 | 6 | +50 | 2 | 0 |

BLOCK_FIGURES
