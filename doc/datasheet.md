# HASP datasheet

HASP generates eight phases of an 800 MHz clock from a 125 MHz input. The oscillator is folded down by a sampler to a 25 or 50 MHz alias and locked to fs/5, so only the ring, its output buffers and the calibration prescaler run at the oscillator's rate. The sampler and the prescaler read the ring through small isolated taps of the output buffers. This release holds the ten analog leaves as hand-kept transistor schematics with estimated wire loads, the hand-written top level, the control logic hasp_ctrl in SystemVerilog (doc/control.md), the loop model (doc/model.md), the block benches and the transistor loop bench. The ring is not drawn yet, and the logic has no run through the OpenROAD flow yet.

Every block figure on this page comes from ngspice on the schematic netlists, in the clean-clone run of `.ci/run` at commit 5b56873 unless a line names another run. The circuits of this release are those of that run. The loop, model, logic and phase figures come from `signoff sim` runs of this release, as each section says. None comes from an extracted layout. Corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C) and fast (ff, 1.89 V, -40 °C).

## Ports of the top level

| Port | Direction | Description |
|---|---|---|
| vdda, vddd, vss | supply | 1.8 V ±5 % analog and digital supplies, common ground |
| fs | in | 125 MHz sampling clock |
| band0 to band3 | in | ring band, band3 is the MSB |
| swap, div2 | in | alias sign and alias divider, from the target code |
| gp0 to gp2, gi0 to gi2 | in | proportional and integral pump gears, x2^code |
| pd_en, pp_en, pi_en | in | detector and pump enables; raise pd_en halfway through a reference cycle |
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

## Locked loop at 800 MHz (bench loop)

From `signoff sim signoff/hasp.toml loop` at each corner on this release (schematic):

| Figure | typical | slow | fast |
|---|---|---|---|
| locked (settle and check runs) | 1 | 1 | 1 |
| dither in the check run, peak to peak (ps) | 3.07 | 1.04 | 2.22 |
| power with eight 50 fF loads (mW) | 5.40 | 4.82 | 6.12 |
| settle run: frequency error over the held cycles (ppm) | -2.17 | -0.92 | +1.03 |
| settle run: largest detector pulse (ns) | 5.09 | 5.42 | 4.81 |
| model against the check run's phase step (%) | 5.41 | 7.03 | 1.14 |

The README describes the two runs and their CPU time. The dither is a noiseless figure and is not random jitter.

## Control logic (bench logic)

The logic bench, cocotb on Icarus around the loop model (`signoff sim` on this release), ran 21 cases with no failure, and the reset test left no output unknown. Registers, states and timing are in doc/control.md.

## Loop model (bench model)

From `signoff sim signoff/hasp.toml model` at each corner on this release. The decision jitter has no operating point at any corner (the ring's bias-path noise gives 56 to 62 ps for 4.5 ps in), so no jitter-transfer or integrated jitter figure is given. At the plan's loop (sigma_d = 4.5 ps) the integrated jitter estimate from 10 kHz to 12.5 MHz is 61 ps rms at typical. This is an estimate from ISF and .noise sensitivities, not a measured random jitter.

| Figure | typical | slow | fast |
|---|---|---|---|
| cold start, worst of eight targets (µs) | no lock | 26.6 | no lock |
| relock after 20 µs of standby (µs) | not reached | 0.85 | not reached |
| calibration step, 575 / 800 MHz (counts a reference cycle, TUNING gain 1.0) | 2.09 / 1.74 | 1.19 / 0.96 | 3.43 / 3.25 |

## Output phases (bench phases)

Over 20 mismatch samples at typical (`signoff sim` on this release), the worst spacing of adjacent phases at the buffer outputs is 6.02° from 45°, against 3°. Without mismatch it is 0.26° at typical, 0.30° at slow and 0.21° at fast.

## Block figures

### Bias (bench bias)

| Figure | typical | slow | fast |
|---|---|---|---|
| started on a 1 µs supply ramp | 1 | 1 | 1 |
| ib_ring (µA) | 19.6 | 15.8 | 24.5 |
| ib_pp, ib_pi (µA) | 10.05 | 8.93 | 11.67 |
| vmid and vpref against vdda/2 | +0.024 % | +0.023 % | +0.025 % |
| ring 20 ns after the operating point against its settled frequency (bench startpoint) | 0.00005 % | 0.00025 % | 0.00014 % |

ib_ring falls with temperature to hold the ring's frequency. ib_pp and ib_pi blend a share of the ring reference with a share of the core current, so that the proportional step holds over the corners.

### Ring (benches ring, gains, drift, kickback)

| Figure | typical | slow | fast |
|---|---|---|---|
| continuous range with vint in its window (MHz) | 76.8 to 1356 | 66.0 to 1084 | 94.1 to 1746 |
| least overlap of adjacent bands | 25.8 % | 25.3 % | 27.7 % |
| band 15 at vint = vmid (MHz) | 1324 | 1061 | 1701 |
| band nearest 800 MHz and its frequency (MHz) | 7, 804.6 | 9, 787.4 | 5, 767.5 |
| Kvco_i on the 575 and 800 MHz bands (MHz/V) | 195 / 162 | 141 / 114 | 245 / 231 |
| Kvco_p on the 575 and 800 MHz bands (MHz/V) | 32.9 / 48.9 | 36.3 / 44.2 | 31.0 / 47.7 |
| proportional step of a x1 pulse, 575 and 800 MHz bands (ps) | 2.06 / 2.02 | 2.06 / 1.93 | 1.98 / 2.06 |
| drift from -40 to 105 °C on one band at vint = vmid (MHz) | +0.3 | +28.0 | +1.1 |
| supply pushing of bias, ring, held vint and resting vprop (MHz/V, bench pushing) | +15.1 | +131.1 | -114.7 |
| fs-rate modulation of the open ring, sampler clocked, peak to peak (ps) | 0.059 | 0.049 | 0.217 |

The window of vint is 0.5 to 1.2 V at the slow supply, scaled with the supply at the other corners. The drift at slow and the supply pushing at slow and fast miss the project's rows and are listed in signoff/pending.

### Pumps (bench pumps, bench gains)

| Figure | typical | slow | fast |
|---|---|---|---|
| pump_i window, UP and DOWN each within 30 % of the gear's nominal and within 10 % of each other (V) | 0.14 to 1.62 | 0.18 to 1.49 | 0.12 to 1.73 |
| vint step over vmid step for a 10 mV supply step | 0.999 | 0.999 | 0.999 |
| vint leakage with the hold switch open (pA) | 1.8 | 3.3 | 1.7 |
| pump_p x1 pulse area, UP and DOWN (mV·ns) | 33.2 / -32.8 | 34.4 / -34.0 | 33.1 / -32.8 |

Every window edge above is a measured edge, set by the x128 gear, not the end of the sweep.

### Dividers and detector (bench refloss)

| Figure | typical | slow | fast |
|---|---|---|---|
| pumps off and ref_lost set after fs stops, UP and DOWN cycle (reference periods) | 5.13 / 4.36 | 7.39 / 6.55 | 3.62 / 2.82 |

### Sampler and prescaler (benches sampler, prescaler)

| Figure | typical | slow | fast |
|---|---|---|---|
| 125 decisions explained by one sampling instant | yes | yes | yes |
| fs to alias, worst of 125 decisions (ps) | 749 | 1071 | 413 |
| decision offset, hysteresis (mV) | 0.012, 0.033 | 0.012, 0.034 | 0.012, 0.032 |
| sampler vdda power (µW) | 23.5 | 22.1 | 25.0 |
| prescaler ratio at 800 MHz, 1.2 GHz and 2.0 GHz with cal = 1 | 16 | 16 | 16 |
| prescaler vddd current with cal = 1 and cal = 0 (µA) | 28.6 / 6.6 | 27.9 / 6.4 | 29.3 / 6.9 |

The offset and hysteresis are below the bench's 0.2 mV step, so they show only that neither is resolved at that step. The sampler's random offset has not been run over mismatch since its input devices stopped sitting on the ring.
