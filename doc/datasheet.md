# HASP datasheet

HASP generates eight phases of an 800 MHz clock from a 125 MHz input. The oscillator is folded down by a sampler to a 25 or 50 MHz alias and locked to fs/5, so only the ring, its output buffers and the calibration prescaler run at the oscillator's rate. The sampler and the prescaler read the ring through small isolated taps of the output buffers. This release holds the ring (hasp_ring, with its band DAC and V-to-I) drawn in Magic, the nine other analog leaves as hand-kept transistor schematics, the hand-written top level, the control logic hasp_ctrl in SystemVerilog (doc/control.md), the loop model (doc/model.md), the block benches and the transistor loop bench. The logic goes through the stock OpenROAD flow.

Every figure on this page comes from the clean-clone run of `.ci/run` at commit 601209b (`signoff run` of signoff/hasp.toml and signoff/ring.toml), unless a line names another run. Every bench that holds the ring simulates its netlist extracted from the layout (capacitance only); the other blocks are schematics. Corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C) and fast (ff, 1.89 V, -40 °C).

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

On the drawn ring, with every other block on its schematic:

| Figure | typical | slow | fast |
|---|---|---|---|
| locked (settle and check runs) | 1 | 1 | 1 |
| check run: initial error against its aim of 2.5 x1 steps (ps) | 4.45 / 4.84 | 4.73 / 4.47 | 5.28 / 5.30 |
| check run: first reversal (judged cycle from 0), cycles from it | 3, 7 | 3, 7 | 3, 7 |
| dither in the check run, peak to peak (ps) | 2.72 | 2.41 | 3.63 |
| power with eight 50 fF loads (mW) | 5.77 | 5.18 | 6.53 |
| settle run: frequency error over the held cycles (ppm) | -2.88 | +0.22 | -0.61 |
| settle run: largest detector pulse (ns) | 5.09 | 5.42 | 4.81 |
| band of 800 MHz, Kvco_i, Kvco_p (MHz/V) | 9, 123.9, 44.5 | 12, 82.6, 40.0 | 7, 178.3, 48.4 |
| model against the check run's phase step (%) | 3.42 | 1.21 | 1.90 |

The check run's vint is preset within 2.5 kHz of 800 MHz by the measured open-loop frequency of its own deck (-1.18, -2.34 and -1.66 kHz). The README describes the two runs and their CPU time. The dither is a noiseless figure and is not random jitter.

Outside CI, with the same bench: the one-run form (the whole transistor deck from about 10 ps of error for 40 reference cycles) locked at typical and at slow, and the two-run form locked at 650 MHz (target code 3, alias divided by 1). At 575 MHz (code 0, negative alias with the swap) the check run on transistors passed, but the settle run did not start at its aim, so that target is not shown locked (README, lock beyond the one target).

## Control logic (bench logic)

The logic bench, cocotb on Icarus around the loop model, ran 47 cases with no failure, and the reset test left no output unknown. Among them, cold starts with true calibration steps from 0.6 to 1.25 counts a reference cycle locked in 20.96 to 29.12 µs, and at 0.4 and 1.6 counts a cycle in up to 28.52 µs, all on target. Registers, states and timing are in doc/control.md.

Through the stock OpenROAD flow on sky130hd (bench flow), hasp_ctrl takes 2697 standard cells and 25,481 µm² of cell area in a block 243.0 µm square, with no routing, antenna or flow violation and a worst slack with 5 % derate of 5.35 ns setup and 0.57 ns hold at slow (ss, 1.60 V, both -40 and 100 °C) and 5.32 ns setup and 0.17 ns hold at fast (ff, 1.95 V). clk_ref runs at 25 MHz and clk_pre at 91.94 MHz, the highest ring band a calibration count can see, divided by 16.

## Loop model (bench model)

The model bench fits the loop model at each corner to its own block runs on the drawn ring. The decision jitter has no operating point at any corner (the ring's bias-path noise), so no jitter-transfer or integrated jitter figure is given. The bench prints the free-running ring's phase noise at 1 MHz on the 800 MHz band by source. The ring's own devices give -101.7, -102.4 and -101.1 dBc/Hz at typical, slow and fast, and the bias path -75.1, -76.4 and -73.7 dBc/Hz, so the ring reads -75.1, -76.4 and -73.7 dBc/Hz in all (clean-clone CI run at f038cf6). At the plan's loop (sigma_d = 4.5 ps) the integrated jitter estimate from 10 kHz to 12.5 MHz is 57.1 ps rms at typical, 57.1 ps of it from the bias path (`signoff sim signoff/hasp.toml model --corner typical` on the drawn ring). These are estimates from ISF and .noise sensitivities, not a measured random jitter. The note on the ring's bias-path noise gives the figures of a rebuilt bias path that is not in this release.

| Figure | typical | slow | fast |
|---|---|---|---|
| x1 proportional step, 575 / 800 MHz (ps) | 2.11 / 2.02 | 2.06 / 1.87 | 2.13 / 2.13 |
| Kvco_i on the 575 / 800 MHz band (MHz/V) | 144 / 124 | 105 / 83 | 189 / 175 |

## Start-up and relock (bench model)

The model bench runs hasp_ctrl in Icarus around the loop model fitted at each corner, with each target's own Kvco_i and calibration currents, in `signoff sim signoff/hasp.toml model --corner CORNER` at commit f873683. Cold start is timed from the release of reset, and includes the register write that sets enable. Every start locked on its target with the right M and sign.

| Figure | typical | slow | fast |
|---|---|---|---|
| cold start, worst of the eight targets (µs) | 22.96 | 28.96 | 27.60 |
| cold start, best of the eight targets (µs) | 20.76 | 16.20 | 20.76 |
| relock after 20 µs of standby, worst of four (µs) | 0.709 | 0.844 | 1.046 |

| Target (MHz) | 575 | 600 | 650 | 675 | 700 | 725 | 775 | 800 |
|---|---|---|---|---|---|---|---|---|
| cold start, typical (µs) | 22.96 | 21.48 | 20.76 | 22.16 | 22.00 | 20.88 | 21.88 | 21.56 |
| cold start, slow (µs) | 28.96 | 16.76 | 17.52 | 28.64 | 16.20 | 22.88 | 23.88 | 21.40 |
| cold start, fast (µs) | 27.60 | 20.80 | 20.92 | 21.96 | 21.64 | 20.76 | 20.96 | 20.96 |

A start whose first 128-cycle count is already within three half-counts of target hands over after that one count and locks in 16 to 18 µs. One calibration step adds a count, and two steps a second one, which brings the start to 28 to 29 µs at slow, where the gear ladder is slowest. The relock stretch goal of 0.6 µs is not met at any corner.

The calibration leg moves the ring by the following steps in one reference cycle, in 128-cycle counts (3.125 MHz), up / down. The logic measures the step it gets after its first step (doc/control.md). The steps are measured through the closed hold switch. Driven as in STEP, with pi_en low, a four-cycle pulse on band 8 moves vint by 0.9996 to 0.9998 of that change at every corner and in both directions, because the hold switch closes while the leg is on.

| Target (MHz) | typical | slow | fast |
|---|---|---|---|
| 575, 600 | 0.727 / 0.767 | 0.690 / 0.723 | 0.819 / 0.858 |
| 650 | 0.788 / 0.828 | 0.720 / 0.755 | 0.819 / 0.858 |
| 675 | 0.788 / 0.828 | 0.744 / 0.781 | 0.921 / 0.971 |
| 700 | 0.848 / 0.888 | 0.744 / 0.781 | 0.921 / 0.971 |
| 725 | 0.848 / 0.888 | 0.764 / 0.801 | 0.921 / 0.971 |
| 775, 800 | 0.893 / 0.939 | 0.781 / 0.816 | 1.006 / 1.061 |

## Output phases (bench phases)

Over 20 mismatch samples at typical on the drawn ring, with the ring on band 9 and vint set for 800 MHz without mismatch, the worst spacing of adjacent phases at the buffer outputs is 7.00° from 45°, against 3° (10 of the 20 samples over 3°, mean 3.60°, clean-clone run at 601209b). The samples run at 721 to 877 MHz, and the run without mismatch at 800.4 MHz with 0.39°. Without mismatch the drawn ring's own differential crossings are within 0.47, 0.36 and 0.52° of 45° at typical, slow and fast (bench ring_alone).

## Block figures

### Bias (bench bias)

| Figure | typical | slow | fast |
|---|---|---|---|
| started on a 1 µs supply ramp | 1 | 1 | 1 |
| ib_ring (µA) | 19.6 | 15.8 | 24.5 |
| ib_pp, ib_pi (µA) | 10.05 | 8.93 | 11.67 |
| ib_cal (µA) | 3.51 | 3.97 | 3.08 |
| vmid and vpref against vdda/2 | +0.024 % | +0.023 % | +0.025 % |
| ring 20 ns after the operating point against its settled frequency (bench startpoint) | 0.00002 % | 0.00010 % | 0.00018 % |

ib_ring falls with temperature to hold the ring's frequency. ib_pp and ib_pi blend a share of the ring reference with a share of the core current, so that the proportional step holds over the corners. ib_cal is a share of the core current less 0.4 of a share of the ring reference, which rises with the MIM capacitor over the corners, so that the calibration leg's current over the integral capacitance holds.

### Ring (benches ring, gains, drift, kickback), drawn

| Figure | typical | slow | fast |
|---|---|---|---|
| continuous range with vint in its window (MHz) | 67.5 to 1145 | 58.1 to 920 | 82.2 to 1471 |
| least overlap of adjacent bands | 25.8 % | 25.3 % | 27.5 % |
| band 15 at vint = vmid (MHz) | 1116 | 898 | 1429 |
| band nearest 800 MHz and its frequency (MHz) | 9, 785.7 | 12, 784.2 | 7, 811.1 |
| Kvco_i on the 575 and 800 MHz bands (MHz/V) | 145 / 125 | 106 / 83 | 191 / 176 |
| Kvco_p on the 575 and 800 MHz bands (MHz/V) | 34.5 / 44.5 | 33.5 / 39.9 | 36.9 / 48.2 |
| proportional step of a x1 pulse, 575 and 800 MHz bands (ps) | 2.12 / 2.03 | 2.07 / 1.88 | 2.14 / 2.13 |
| drift from -40 to 105 °C on one band at vint = vmid (MHz) | -5.4 | +10.9 | -5.3 |
| supply pushing of bias, ring, held vint and resting vprop (MHz/V, bench pushing) | -31.7 | +61.2 | -117.6 |
| fs-rate modulation of the open ring, sampler clocked, peak to peak (ps) | 0.045 | 0.040 | 0.129 |

The window of vint is 0.5 to 1.2 V at the slow supply, scaled with the supply at the other corners. The supply pushing misses the project's row at every corner and is listed in signoff/pending. The proportional step is the loop's gain set from the drawn ring: pump_p's x1 current was trimmed up by 8 % for it (note on the pump_p step reference).

### Drawn ring (signoff/ring.toml)

hasp_ring is drawn by layout/hasp_ring/hasp_ring.tcl (`make layout`) as one flat cell of 131 by 74 µm, shown in doc/plots/ring_layout.png. blocks/hasp_ring/floorplan.md describes the floorplan. It passes Magic's and KLayout's DRC and matches its schematic in netgen. Its area is 9638 µm² (hasp_ring.area_um2) and its extracted wiring 558 fF in all (hasp_ring.wiring_fF). The table comes from signoff/ring.toml, which ended SIGNOFF PASS with the layout fault caught.

| Figure | typical | slow | fast |
|---|---|---|---|
| ring alone, band 15 at the top of the window, 20 µA into ib_ring (MHz) | 1158 | 1043 | 1271 |
| ring alone, worst spacing of the eight differential crossings from 45° | 0.47 | 0.36 | 0.52 |

Each band's range on the drawn ring, with vint at both ends of its window (bench ring), and the lower of its two ratios to the wire-loaded schematic (the floorplan sketch's capacitors on the schematic, bench ring_wired at slow and `signoff sim` of it at typical and fast at commit 85a6100). doc/plots/tuning_curves.png draws both. Every band keeps at least 0.805 of the wire-loaded schematic at every corner.

| Band | typical (MHz) | slow (MHz) | fast (MHz) | Ratio typical / slow / fast |
|---|---|---|---|---|
| 0 | 67.5 to 161.3 | 58.1 to 140.6 | 82.2 to 198.3 | 0.844 / 0.837 / 0.847 |
| 1 | 135.8 to 237.8 | 118.3 to 208.4 | 164.7 to 288.6 | 0.822 / 0.816 / 0.827 |
| 2 | 209.5 to 317.7 | 184.2 to 277.3 | 251.7 to 384.7 | 0.810 / 0.808 / 0.814 |
| 3 | 289.2 to 399.5 | 253.5 to 345.4 | 346.2 to 485.1 | 0.806 / 0.806 / 0.807 |
| 4 | 368.9 to 478.0 | 320.5 to 409.2 | 443.6 to 583.9 | 0.807 / 0.806 / 0.806 |
| 5 | 450.0 to 555.0 | 387.1 to 471.1 | 544.6 to 683.1 | 0.806 / 0.808 / 0.805 |
| 6 | 528.2 to 629.2 | 449.9 to 529.1 | 644.2 to 778.2 | 0.808 / 0.810 / 0.807 |
| 7 | 603.6 to 699.5 | 509.5 to 584.2 | 741.6 to 869.6 | 0.812 / 0.814 / 0.810 |
| 8 | 670.5 to 762.1 | 561.7 to 632.2 | 829.1 to 952.1 | 0.815 / 0.818 / 0.814 |
| 9 | 738.9 to 825.8 | 614.8 to 681.2 | 918.5 to 1036.5 | 0.818 / 0.822 / 0.816 |
| 10 | 803.6 to 886.0 | 664.5 to 727.0 | 1003.4 to 1116.9 | 0.822 / 0.826 / 0.818 |
| 11 | 865.3 to 943.9 | 711.5 to 770.4 | 1085.6 to 1195.0 | 0.825 / 0.830 / 0.820 |
| 12 | 923.0 to 997.8 | 755.0 to 810.5 | 1163.8 to 1269.1 | 0.829 / 0.833 / 0.824 |
| 13 | 978.8 to 1049.7 | 796.8 to 848.9 | 1240.0 to 1340.0 | 0.834 / 0.837 / 0.829 |
| 14 | 1031.8 to 1098.6 | 835.9 to 885.1 | 1312.8 to 1406.8 | 0.838 / 0.840 / 0.835 |
| 15 | 1081.7 to 1144.7 | 872.9 to 919.6 | 1381.6 to 1470.6 | 0.840 / 0.843 / 0.839 |

### Pumps (bench pumps, bench gains)

| Figure | typical | slow | fast |
|---|---|---|---|
| pump_i window, UP and DOWN each within 30 % of the gear's nominal and within 10 % of each other (V) | 0.14 to 1.62 | 0.18 to 1.49 | 0.12 to 1.73 |
| vint step over vmid step for a 10 mV supply step | 0.999 | 0.999 | 0.999 |
| vint leakage with the hold switch open (pA) | 1.8 | 3.3 | 1.7 |
| pump_p x1 pulse area, UP and DOWN (mV·ns) | 35.9 / -35.5 | 37.0 / -36.6 | 35.9 / -35.6 |

Every window edge above is a measured edge, set by the x128 gear, not the end of the sweep. The calibration leg is a fixed weight and four band-weighted copies of the bias block's calibration reference, steered into the replica buffer's output while off, and it gives 20.95 / 23.66 / 18.46 µA in DC on band 8 (bench model, typical / slow / fast). The hold switch joins pump_out to vint while pi_en is high or while either direction of the leg is on, and ref_lost opens it.

### Dividers and detector (bench refloss)

| Figure | typical | slow | fast |
|---|---|---|---|
| pumps off and ref_lost set after fs stops, UP and DOWN cycle (reference periods) | 5.13 / 4.32 | 7.39 / 6.55 | 3.62 / 2.82 |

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
