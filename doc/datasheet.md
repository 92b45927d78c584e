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

## Block figures

Each block deck runs with `make deck DECK=benches/blocks/NAME.sp CORNER=...`. Corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C) and fast (ff, 1.89 V, -40 °C). All figures are from the schematic.

### Bias (bias_start.sp)

| Figure | typical | slow | fast |
|---|---|---|---|
| started on a 1 µs supply ramp | 1 | 1 | 1 |
| ib_ring (µA) | 20.0 | 16.2 | 24.8 |
| ib_pp, ib_pi (µA) | 10.1 | 10.4 | 10.2 |
| vmid and vpref against vdda/2 | +0.02 % | +0.02 % | +0.03 % |

ib_ring follows a law that holds the ring's frequency over temperature (about 21.8 µA at -40 °C to 18.9 µA at 105 °C at typical), so it is judged against that law's value at the run's temperature.

### Ring (ring_bands.sp, drift.py)

| Figure | typical | slow | fast |
|---|---|---|---|
| band 0 at vint = vmid (MHz) | 167 | 183 | 166 |
| band 15 at vint = vmid (MHz) | 1228 | 1109 | 1339 |
| Kvco_i at band 8 (MHz/V) | 147 | 104 | 204 |
| Kvco_p at band 8 (MHz/V) | 50 | 35 | 69 |
| ring, DAC and V-to-I power at band 8 (mW) | 2.06 | 1.75 | 2.47 |
| drift from -40 to 105 °C on one band (MHz) | -3.4 | +17.3 | -2.1 |

The band table above was measured with an ideal 20 µA reference, before the ring got its temperature-held reference. Band 15 reaches 1109 MHz at slow, 11 % over the 1000 MHz that the range plan asks of the wire-loaded schematic. The gains spread by a factor of two over the corners (see the note on Kvco spread). The drift at slow is over the 13 MHz that calibration leaves in the integral window.

### Pumps (pump_p.sp, pump_i.sp)

| Figure | typical | slow | fast |
|---|---|---|---|
| pump_p up and down at x1 (µA) | 8.38 / 8.35 | 8.61 / 8.54 | 8.47 / 8.50 |
| pump_p up and down at x32 (µA) | 241 / 245 | 245 / 248 | 244 / 249 |
| pump_p charge of a 4 ns pulse at x1 (fC) | 32.9 | 33.7 | 33.5 |
| pump_i up and down at x1 (µA) | 0.103 / 0.102 | 0.103 / 0.103 | 0.102 / 0.102 |
| pump_i up and down at x128 (µA) | 12.83 / 12.81 | 12.85 / 12.82 | 12.82 / 12.79 |
| pump_i window, up and down within 10 % (V) | 0.30 to 1.50 | 0.30 to 1.49 | 0.30 to 1.50 |
| calibration leg up and down (µA) | 20.2 / 20.0 | 20.2 / 19.8 | 20.2 / 20.2 |

The window edges at 0.30 and 1.50 V are the ends of the sweep.

### Dividers and detector (div5.sp, aliasdiv.sp, detector.sp, refloss.sp)

| Figure | typical | slow | fast |
|---|---|---|---|
| div5 delay from the falling fs edge to ref (ps) | 380 | 477 | 314 |
| aliasdiv delay, follow and divide by 2 (ps) | 354 / 368 | 461 / 482 | 284 / 293 |
| detector pulse at 4 ns and 12 ns of error (ns) | 4.63 / 12.62 | 4.85 / 12.83 | 4.49 / 12.48 |
| detector minimum pulse (reset delay, ps) | 658 | 892 | 508 |
| ref_lost trip after the last ref edge (ns) | 199 | 283 | 139 |
| pumps off and ref_lost set after fs stops, UP and DOWN cycle (reference periods) | 5.13 / 4.33 | 7.33 / 6.53 | 3.63 / 2.83 |

div5 restarts into its 40 ns period from all eight power-up states, including the illegal ones.

### Sampler, buffers and prescaler (sampler.sp, outbuf.sp, prescaler.sp)

| Figure | typical | slow | fast |
|---|---|---|---|
| sampling instant after the fs midpoint (ps) | 209 | 275 | 158 |
| fs to alias, worst of 125 decisions (ps) | 728 | 946 | 392 |
| outbuf delay rise and fall into 50 fF (ps) | 210 / 210 | 260 / 247 | 167 / 175 |
| outbuf power at 800 MHz (µW) | 355 | 327 | 384 |
| prescaler divides 800 and 1200 MHz by 16 | yes | yes | yes |
| prescaler vddd current with cal = 0 (µA) | 19.8 | 19.1 | 21.9 |

The sampler's random offset from a 12-seed mismatch run at typical is about 16.5 mV (about 1.9 ps), over the 10 mV aimed for. It shifts the lock phase against fs and does not touch the spacing of the phases.

