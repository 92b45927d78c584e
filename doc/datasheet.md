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
| check run: initial error against its aim of 2.5 x1 steps (ps) | 4.62 / 4.88 | 4.72 / 4.51 | 5.15 / 5.28 |
| check run: first reversal (judged cycle from 0), cycles from it | 3, 7 | 3, 7 | 3, 7 |
| dither in the check run, peak to peak (ps) | 2.78 | 2.44 | 3.80 |
| power with eight 50 fF loads (mW) | 5.73 | 5.13 | 6.50 |
| settle run: frequency error over the held cycles (ppm) | -0.69 | +0.26 | -1.54 |
| settle run: largest detector pulse (ns) | 5.09 | 5.42 | 4.81 |
| band of 800 MHz, Kvco_i, Kvco_p (MHz/V) | 9, 276.8, 44.8 | 12, 173.7, 40.4 | 7, 367.2, 48.2 |
| model against the check run's phase step (%) | 6.19 | 5.46 | 7.75 |

The check run's vint is preset within 2.5 kHz of 800 MHz by the measured open-loop frequency of its own deck (-2.46, -1.53 and +1.97 kHz). The figures come from the clean-clone run of `.ci/run` at commit 5c8838a. The README describes the two runs and their CPU time. The dither is a noiseless figure and is not random jitter.

Outside CI, with the same bench: the one-run form (the whole transistor deck from about 10 ps of error for 40 reference cycles) locked at typical and at slow, and the two-run form locked at 650 MHz (target code 3, alias divided by 1). At 575 MHz (code 0, negative alias with the swap) the check run on transistors passed, but the settle run did not start at its aim, so that target is not shown locked (README, lock beyond the one target).

## Control logic (bench logic)

The logic bench, cocotb on Icarus around the loop model, ran 94 cases, and the reset test left no output unknown (`signoff sim` at f8970eb). 92 cases passed, and two failed as listed misses, which the bench prints and does not count as failures (benches/logic/README.md). On a ring that is a straight line in vint, cold starts with true calibration steps from 0.27 to 2.45 counts a reference cycle, the span that the model bench measures at the corners and at the two crossings it runs, locked in 21.53 to 28.89 µs, and from the worst band-search error of 12.5 counts at 0.6, 1.25 and 2.45 counts a cycle in 26.69 to 28.37 µs, all on target. At 0.2 and 2.8 counts a cycle, beyond that span, they locked in 26.81 to 33.65 µs. On the band table and the tuning curves that the model bench measured at ff, 105 °C and 1.89 V, cold starts at every target locked in 20.69 to 28.85 µs with steps of 0.27, 1.68 and 2.45 counts a cycle, but at 675 MHz with 2.45 counts a cycle on band 6's slope, which is 2.57 on band 5, 27 % above the largest measured there, the start took 32.57 µs, a listed miss. The other listed miss is a clamp case whose first step is measured on the clamp's bound and not flagged. Registers, states and timing are in doc/control.md.

Through the stock OpenROAD flow on sky130hd (bench flow), hasp_ctrl takes 2952 standard cells and 27,758 µm² of cell area in a block 253.0 µm square, with no routing, antenna or flow violation and a worst slack with 5 % derate of 1.04 ns setup and 0.57 ns hold at slow (ss, 1.60 V, both -40 and 100 °C) and 5.33 ns setup and 0.17 ns hold at fast (ff, 1.95 V) (`signoff sim` at f8970eb). The setup slack at slow is that of the path into the falling-edge flop that cuts a calibration pulse, which has the 8 ns that clk_ref is high. clk_ref runs at 25 MHz, high for one fs period, and clk_pre at 91.94 MHz, the highest ring band a calibration count can see, divided by 16.

## Loop model (bench model)

The model bench fits the loop model at each corner to its own block runs on the drawn ring. The decision jitter has no operating point at any corner (the ring's bias-path noise), so no jitter-transfer or integrated jitter figure is given. The bench prints the free-running ring's phase noise at 1 MHz on the 800 MHz band by source. The ring's own devices give -101.7, -102.4 and -101.1 dBc/Hz at typical, slow and fast, and the bias path -75.1, -76.5 and -73.7 dBc/Hz, so the ring reads -75.1, -76.5 and -73.7 dBc/Hz in all. At the plan's loop (sigma_d = 4.5 ps) the integrated jitter estimate from 10 kHz to 12.5 MHz is 55.3 ps rms at typical, 55.3 ps of it from the bias path. Both come from `signoff sim signoff/hasp.toml model --corner CORNER` on the drawn ring at commit cf7b904. These are estimates from ISF and .noise sensitivities, not a measured random jitter. The note on the ring's bias-path noise gives the figures of a rebuilt bias path that is not in this release.

| Figure | typical | slow | fast |
|---|---|---|---|
| x1 proportional step, 575 / 800 MHz (ps) | 2.05 / 1.98 | 2.06 / 1.87 | 1.99 / 2.08 |
| Kvco_i on the 575 / 800 MHz band (MHz/V) | 283 / 243 | 207 / 154 | 396 / 359 |

## Start-up and relock (bench model)

The model bench runs hasp_ctrl in Icarus around the loop model fitted at each corner, with each target's own Kvco_i and calibration currents and the ring on its measured tuning curves, in `signoff sim signoff/hasp.toml model --corner CORNER` at commit f8970eb, and at the two crossings where the calibration step is least and greatest: ss transistors at 1.71 V and -40 °C, and ff transistors at 1.89 V and 105 °C with the fast corner's low R and C. Cold start is timed from the release of reset, and includes the register write that sets enable. Every start locked on its target with the right M and sign, at the corners and at both crossings.

| Figure | typical | slow | fast | ss, 1.71 V, -40 °C | ff, 1.89 V, 105 °C |
|---|---|---|---|---|---|
| cold start, worst of the eight targets (µs) | 27.61 | 22.73 | 28.05 | 29.49 | 27.13 |
| cold start, best of the eight targets (µs) | 15.05 | 21.01 | 20.49 | 15.53 | 21.09 |
| relock after 20 µs of standby, worst of four (µs) | 1.022 | 1.001 | 1.106 | 1.105 | 0.747 |

| Target (MHz) | 575 | 600 | 650 | 675 | 700 | 725 | 775 | 800 |
|---|---|---|---|---|---|---|---|---|
| cold start, typical (µs) | 21.09 | 15.21 | 20.77 | 15.61 | 27.61 | 20.97 | 21.09 | 15.05 |
| cold start, slow (µs) | 22.53 | 21.01 | 21.97 | 22.01 | 22.73 | 21.21 | 21.29 | 22.01 |
| cold start, fast (µs) | 28.05 | 26.65 | 20.49 | 28.01 | 20.93 | 20.77 | 26.89 | 21.13 |
| cold start, ss, 1.71 V, -40 °C (µs) | 29.49 | 27.01 | 15.53 | 28.45 | 16.01 | 27.89 | 27.49 | 22.65 |
| cold start, ff, 1.89 V, 105 °C (µs) | 27.05 | 21.09 | 26.37 | 26.69 | 27.13 | 26.65 | 26.61 | 26.65 |

A start whose first 128-cycle count is already within three half-counts of target hands over after that one count and locks in 15 to 17 µs. One calibration step adds a count, and two steps a second one, which brings the start to 26 to 30 µs. The logic holds its first step to 8 cycles, so at ff, 1.89 V, 105 °C vint stays on the steep part of the ring's curve, and at fast, where the leg moves the ring by up to 1.21 counts a cycle, a first error of over 8 counts takes a second step (575, 600, 675 and 775 MHz). In these runs every start reached target in at most two steps. The relock stretch goal of 0.6 µs is not met at any corner. With the model's ring a straight line in vint, the relocks were 0.685 to 0.727 µs at the three corners; on its measured curves they are 1.001 to 1.106 µs (note on the relock after a wake far from the ring's phase).

The calibration leg moves the ring by the following steps in one reference cycle, in 128-cycle counts (3.125 MHz), up / down, in the same runs. The logic measures the step it gets after its first step (doc/control.md). The steps are measured through the closed hold switch. Driven as in STEP, with pi_en low, a four-cycle pulse on band 8 moves vint by 0.9995 to 1.000 of that change at every corner and in both directions, because the hold switch closes while the leg is on.

| Target (MHz) | typical | slow | fast | ss, 1.71 V, -40 °C | ff, 1.89 V, 105 °C |
|---|---|---|---|---|---|
| 575 | 0.745 / 0.806 | 0.603 / 0.650 | 0.780 / 0.827 | 0.274 / 0.317 | 1.676 / 1.742 |
| 600 | 0.745 / 0.806 | 0.641 / 0.691 | 0.914 / 0.981 | 0.274 / 0.317 | 1.927 / 2.023 |
| 650 | 0.808 / 0.871 | 0.670 / 0.722 | 0.914 / 0.981 | 0.291 / 0.337 | 1.927 / 2.023 |
| 675 | 0.808 / 0.871 | 0.670 / 0.722 | 0.914 / 0.981 | 0.302 / 0.353 | 1.927 / 2.023 |
| 700 | 0.808 / 0.871 | 0.693 / 0.746 | 1.022 / 1.110 | 0.302 / 0.353 | 2.137 / 2.259 |
| 725 | 0.868 / 0.935 | 0.693 / 0.746 | 1.022 / 1.110 | 0.309 / 0.363 | 2.137 / 2.259 |
| 775 | 0.914 / 0.987 | 0.726 / 0.782 | 1.022 / 1.110 | 0.322 / 0.370 | 2.137 / 2.259 |
| 800 | 0.914 / 0.987 | 0.726 / 0.782 | 1.116 / 1.213 | 0.322 / 0.370 | 2.314 / 2.451 |

## Output phases (bench phases)

Over 20 mismatch samples at typical on the drawn ring, with the ring on band 9 and vint set for 800 MHz without mismatch, the worst spacing of adjacent phases at the buffer outputs is 5.60° from 45°, against 3° (11 of the 20 samples over 3°, mean 3.64°, clean-clone run of `.ci/run` at 5c8838a). The samples run at 713.8 to 847.0 MHz (mean 786.1 MHz), and the run without mismatch at 802.6 MHz with 0.39° (`signoff sim` with no samples at the same commit). Without mismatch the drawn ring's own differential crossings are within 0.43, 0.36 and 0.54° of 45° at typical, slow and fast (bench ring_alone).

## Block figures

### Bias (bench bias)

| Figure | typical | slow | fast |
|---|---|---|---|
| started on a 1 µs supply ramp | 1 | 1 | 1 |
| bias start-up time, ib_pp through 8 µA from the start of the supply ramp (µs) | 2.27 | 2.91 | 1.74 |
| ib_ring (µA) | 19.6 | 15.8 | 24.5 |
| ib_pp, ib_pi (µA) | 10.05 | 8.93 | 11.67 |
| ib_cal (µA) | 1.84 | 2.00 | 1.68 |
| vmid and vpref against vdda/2 | +0.024 % | +0.023 % | +0.025 % |
| ring 20 ns after the operating point against its settled frequency (bench startpoint) | 0.00017 % | 0.00002 % | 0.00062 % |

ib_ring falls with temperature to hold the ring's frequency. ib_pp and ib_pi blend a share of the ring reference with a share of the core current, so that the proportional step holds over the corners. ib_cal is a share of the core current less 0.36 of a share of the ring reference, which rises with the MIM capacitor over the corners, so that the calibration leg's current over the integral capacitance holds at the three corners. It falls with temperature, to 1.62 µA at ss, 1.71 V and -40 °C with the passives low (crossings run). The figures come from `signoff sim` of bench bias at commit 4c77306. At the four crossings of the crossings run at the same commit the bias start-up time is 2.07 to 2.86 µs, so the slow corner's is the longest, and the control guide (Registers) gives it as the wait before enable.

### Ring (benches ring, gains, drift, kickback), drawn

The integral pair of the V-to-I switches fully inside the window, so each band spans about two tail currents, 1.45 to 2.0 band steps at every supply and temperature crossing, and its gain falls off towards the window's ends. The figures come from `signoff sim` at commit 4c77306, and those of bench gains at cf7b904.

| Figure | typical | slow | fast |
|---|---|---|---|
| continuous range with vint in its window (MHz) | 65.1 to 1165 | 56.4 to 935 | 79.0 to 1495 |
| least overlap of adjacent bands | 44.5 % | 44.2 % | 44.1 % |
| gaps from 570 to 800 MHz | none | none | none |
| band 15 at vint = vmid (MHz) | 1126 | 906 | 1440 |
| band nearest 800 MHz and its frequency (MHz, bench model) | 9, 798.1 | 12, 792.9 | 7, 826.4 |
| Kvco_i on the 575 and 800 MHz bands (MHz/V) | 320 / 275 | 235 / 175 | 455 / 411 |
| Kvco_p on the 575 and 800 MHz bands (MHz/V) | 34.4 / 44.4 | 31.4 / 40.4 | 29.9 / 48.2 |
| proportional step of a x1 UP pulse, 575 and 800 MHz bands (ps) | 2.06 / 2.00 | 2.07 / 1.89 | 2.00 / 2.09 |
| drift from -40 to 105 °C on one band at vint = vmid (MHz) | -11.5 | +1.1 | -11.3 |
| supply pushing of bias, ring, held vint and resting vprop (MHz/V, bench pushing) | -2.6 | +129.6 | -106.2 |
| fs-rate modulation of the open ring, sampler clocked, peak to peak (ps) | 0.036 | 0.034 | 0.043 |

At -40 °C and 1.71 V (rows range_low_cold to band_gap_cold):

| Figure | tt | ss, R and C high |
|---|---|---|
| continuous range with vint in its window (MHz) | 60.3 to 1132 | 48.2 to 947 |
| least overlap of adjacent bands | 38.8 % | 33.2 % |
| gaps from 570 to 800 MHz | none | none |

The window of vint is 0.5 to 1.2 V at the slow supply, scaled with the supply at the other corners. The Kvco_i of bench gains is its secant over ±0.175 V, and that of bench model the same secant on each target's band, with its halves above and below vmid for the calibration steps. The ring's slope near vmid, where the V-to-I pair's gain peaks, is higher, and it falls away from vmid: on band 5 at ff, 1.89 V and 105 °C the model bench's tuning curve gives 385 MHz/V over vmid ± 0.05 V, against its secant of 349 MHz/V over ± 0.175 V, 221 MHz/V from 0.18 to 0.26 V below vmid and 72 MHz/V from 0.31 to 0.36 V below (`signoff sim signoff/hasp.toml model --corner fast --at temp=105 --at vdd=1.89` at f8970eb). The loop model follows those curves on the bands that a band search can end on. The supply pushing misses the project's row at every corner and is listed in signoff/pending. The proportional step is the loop's gain set from the drawn ring: pump_p's x1 current was trimmed up by 8 % for it (note on the pump_p step reference).

### Drawn ring (signoff/ring.toml)

hasp_ring is drawn by layout/hasp_ring/hasp_ring.tcl (`make layout`) as one flat cell of 131 by 74 µm, shown in doc/plots/ring_layout.png. blocks/hasp_ring/floorplan.md describes the floorplan. It passes Magic's and KLayout's DRC and matches its schematic in netgen. Its area is 9638 µm² (hasp_ring.area_um2) and its extracted wiring 569 fF in all (hasp_ring.wiring_fF). The table comes from `signoff run signoff/ring.toml` at commit cf7b904, which ended SIGNOFF PASS with the layout fault caught.

| Figure | typical | slow | fast |
|---|---|---|---|
| ring alone, band 15 at the top of the window, 20 µA into ib_ring (MHz) | 1179 | 1062 | 1288 |
| ring alone, worst spacing of the eight differential crossings from 45° | 0.43 | 0.36 | 0.54 |

Each band's range on the drawn ring, with vint at both ends of its window (bench ring), and the lower of its two ratios to the wire-loaded schematic (the floorplan sketch's capacitors on the schematic, bench ring_wired), both from `signoff sim` at commit 4c77306. doc/plots/tuning_curves.png draws both, from the same runs. Every band keeps at least 0.805 of the wire-loaded schematic at every corner.

| Band | typical (MHz) | slow (MHz) | fast (MHz) | Ratio typical / slow / fast |
|---|---|---|---|---|
| 0 | 65.1 to 193.1 | 56.4 to 169.9 | 79.0 to 231.9 | 0.833 / 0.827 / 0.838 |
| 1 | 133.5 to 271.9 | 116.5 to 239.0 | 161.6 to 325.0 | 0.817 / 0.811 / 0.820 |
| 2 | 207.1 to 352.8 | 182.4 to 307.9 | 248.7 to 423.2 | 0.808 / 0.807 / 0.810 |
| 3 | 286.9 to 434.3 | 251.9 to 374.9 | 343.1 to 524.2 | 0.806 / 0.807 / 0.806 |
| 4 | 366.7 to 511.9 | 319.1 to 437.2 | 440.6 to 622.7 | 0.807 / 0.806 / 0.806 |
| 5 | 448.1 to 588.1 | 386.0 to 497.7 | 541.9 to 720.9 | 0.806 / 0.808 / 0.805 |
| 6 | 526.0 to 660.2 | 448.9 to 554.3 | 641.7 to 814.7 | 0.807 / 0.810 / 0.806 |
| 7 | 602.1 to 729.1 | 508.8 to 607.9 | 739.4 to 904.8 | 0.812 / 0.814 / 0.810 |
| 8 | 669.3 to 790.6 | 561.1 to 654.8 | 827.2 to 985.9 | 0.815 / 0.818 / 0.814 |
| 9 | 737.9 to 853.0 | 614.4 to 702.5 | 916.9 to 1068.5 | 0.818 / 0.822 / 0.816 |
| 10 | 802.8 to 912.1 | 664.2 to 747.2 | 1002.0 to 1148.7 | 0.822 / 0.826 / 0.818 |
| 11 | 864.6 to 968.7 | 711.4 to 789.5 | 1084.4 to 1225.4 | 0.825 / 0.830 / 0.820 |
| 12 | 922.5 to 1021.5 | 754.9 to 828.6 | 1162.8 to 1298.2 | 0.829 / 0.833 / 0.824 |
| 13 | 978.6 to 1072.1 | 796.8 to 866.0 | 1239.1 to 1367.8 | 0.834 / 0.837 / 0.829 |
| 14 | 1031.6 to 1119.9 | 836.0 to 901.2 | 1312.1 to 1432.8 | 0.838 / 0.840 / 0.835 |
| 15 | 1081.7 to 1164.8 | 873.1 to 934.9 | 1381.2 to 1495.4 | 0.840 / 0.843 / 0.839 |

### Pumps (bench pumps, bench gains)

| Figure | typical | slow | fast |
|---|---|---|---|
| pump_i window, UP and DOWN each within 30 % of the gear's nominal and within 10 % of each other (V) | 0.12 to 1.65 | 0.14 to 1.54 | 0.10 to 1.76 |
| vint step over vmid step for a 10 mV supply step | 0.999 | 0.999 | 0.999 |
| vint leakage with the hold switch open (pA) | 1.8 | 3.3 | 1.7 |
| pump_p x1 pulse area, UP and DOWN (mV·ns) | 35.9 / -35.5 | 37.0 / -36.6 | 35.9 / -35.6 |

Every window edge above is a measured edge, set by the x128 gear, not the end of the sweep (`signoff sim` of bench pumps at commit 4c77306). The x1 current is 72, 62 and 87 nA at typical, slow and fast (bench model), 0.75 of the plan's 0.1 µA, because Kvco_i is about twice the plan's. The calibration leg is a fixed weight and four band-weighted copies of the bias block's calibration reference, steered into the replica buffer's output while off, and it gives 11.06 / 11.99 / 10.14 µA in DC on band 8 (bench model, typical / slow / fast). The hold switch joins pump_out to vint while pi_en is high or while either direction of the leg is on, and ref_lost opens it.

### Dividers and detector (bench refloss)

| Figure | typical | slow | fast |
|---|---|---|---|
| pumps off and ref_lost set after fs stops, UP and DOWN cycle (reference periods) | 5.10 / 4.31 | 7.27 / 6.49 | 3.61 / 2.99 |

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
