# Phases bench: band and run length

The phases bench runs the bias, the drawn ring, the eight output buffers into 50 fF and the sampler and prescaler as tap loads, and prints the worst spacing of the buffers' rising edges from 45 degrees (spacing_error_deg) and the ring frequency (freq_mhz). The phase_spacing row judges it over 20 mismatch samples at typical.

## What was seen

The deck held the ring on band 7 with vint at vmid. The band table of the wire-loaded schematic gave band 7 as the band nearest 800 MHz (804.6 MHz), but on the drawn and extracted ring the deck ran at 655.7 MHz without mismatch and at 592 to 718 MHz over the samples. The row was therefore judged on a clock about 18 % slow.

The bench also cost 1101 s of CPU for its 20 samples at typical, about 55 s a sample, against the 8 minutes a corner of the plan's Verification section (design review finding R35).

## Cause

The extracted wiring slows the ring, and the deck's band was not taken again from the drawn ring. The deck also ran 60 ns at 6.25 ps and measured 16 cycles from 30 ns, although the spacing settles within a few nanoseconds of the ring's start from its snapshot.

## Fix

The band and vint now follow the corner's supply, and vint comes from its own source through 1 kohm, in place of the tie to vmid.

| Corner | Band | vint - vmid (V) | Source of the setting | Without mismatch (MHz) |
|---|---|---|---|---|
| typical | 9 | +0.109 | loop bench ring fit: 786.4 MHz at vmid, Kvco_i 125.1 MHz/V | 800.38 |
| slow | 12 | +0.189 | ring bench 784.2 MHz at vmid, loop bench Kvco_i 83.6 MHz/V | 800.47 |
| fast | 7 | -0.063 | ring bench 811.1 MHz at vmid, loop bench Kvco_i 177.1 MHz/V | 800.21 |

A run without mismatch (the kit's MC_MM_SWITCH at 0) now stops with exit code 1 when freq_mhz is more than 2 % from 800 MHz. The mismatch samples keep the nominal band and vint and are not held to the frequency. With the old band 7 at vint = vmid, the run without mismatch at typical gave 655.8 MHz and failed on this check. Note that the sign-off run holds only the 20 samples, so the check acts on runs made with `--samples 0`.

The transient now stops at 10 ns plus five periods of 570 MHz (18.75 ns) and the spacing is averaged over four ck0 cycles from 10 ns. In 60 ns runs of two samples, measured over sliding two-cycle windows, the spacing stayed within 0.01 degree of its value over 16 cycles from 30 ns from 3 ns on, and the frequency was within 0.05 % of it from 10 ns on. The step stays at 6.25 ps, 200 steps a cycle.

## 100 steps a cycle

Five samples (the run without mismatch and seeds 1, 10, 16 and 19) were run at band 9, with vint 0.1087 V above vdd/2, for 60 ns at 6.25 ps and at 12.5 ps. These runs were made outside the configuration, from copies of the sign-off decks with the waveforms written out. The crossings were taken with the deck's linear interpolation.

| Seed | Frequency (MHz) | 200 steps, 10 ns + 4 cycles (deg) | 100 steps, same window, change (deg) | 100 against 200 steps, 20 ns + 8 cycles (deg) | Worst change of one spacing, either window (deg) |
|---|---|---|---|---|---|
| none | 800.4 | 0.391 | -0.032 | -0.053 | 0.054 |
| 1 | 757.2 | 2.286 | +0.001 | -0.008 | 0.009 |
| 10 | 850.3 | 7.622 | +0.015 | -0.009 | 0.020 |
| 16 | 782.0 | 5.821 | -0.008 | -0.005 | 0.013 |
| 19 | 740.8 | 5.399 | +0.001 | -0.007 | 0.031 |

At 800 MHz and 12.5 ps a period is exactly 100 steps, so every cycle puts each edge at the same place between two points, and the interpolation error of each phase does not average out over the cycles. That case moved the figure by 0.053 degree, more than the 0.05 degree that the crossings may add, so the bench keeps 200 steps a cycle. At 150 steps a cycle the change stayed within 0.007 degree (0.020 for one spacing), but a 22 ns run cost about as much CPU as at 200 steps.

## Result

`signoff sim signoff/hasp.toml phases --corner typical -j 2`, 20 mismatch samples at typical. The middle column is the new run length with the old band 7 at vint = vmid, which shows what the shorter run alone does.

| Seed | Before, band 7 (deg / MHz) | New run, band 7 (deg / MHz) | New run, 800 MHz (deg / MHz) |
|---|---|---|---|
| 1 | 2.159 / 619.7 | 2.158 / 619.8 | 2.286 / 757.2 |
| 2 | 2.502 / 617.0 | 2.501 / 617.1 | 2.519 / 762.9 |
| 3 | 1.626 / 604.5 | 1.627 / 604.6 | 1.705 / 738.0 |
| 4 | 4.442 / 656.7 | 4.444 / 656.8 | 4.736 / 803.4 |
| 5 | 2.603 / 634.3 | 2.601 / 634.3 | 2.452 / 774.1 |
| 6 | 3.833 / 656.1 | 3.836 / 656.2 | 3.800 / 813.5 |
| 7 | 2.411 / 681.7 | 2.411 / 681.8 | 2.347 / 822.0 |
| 8 | 2.734 / 604.8 | 2.736 / 604.8 | 2.841 / 738.7 |
| 9 | 4.289 / 660.3 | 4.291 / 660.4 | 4.218 / 805.0 |
| 10 | 7.295 / 706.6 | 7.299 / 706.7 | 7.623 / 850.3 |
| 11 | 3.596 / 667.1 | 3.600 / 667.2 | 3.756 / 806.3 |
| 12 | 4.403 / 709.4 | 4.404 / 709.5 | 4.451 / 852.2 |
| 13 | 1.301 / 684.8 | 1.303 / 684.9 | 1.343 / 813.4 |
| 14 | 3.973 / 600.7 | 3.975 / 600.8 | 4.095 / 748.2 |
| 15 | 4.226 / 662.3 | 4.228 / 662.3 | 4.185 / 799.5 |
| 16 | 5.736 / 623.4 | 5.740 / 623.5 | 5.824 / 781.9 |
| 17 | 4.350 / 623.0 | 4.353 / 623.1 | 4.667 / 746.0 |
| 18 | 4.917 / 642.7 | 4.913 / 642.8 | 5.073 / 800.5 |
| 19 | 4.970 / 592.4 | 4.970 / 592.4 | 5.402 / 740.8 |
| 20 | 3.089 / 717.6 | 3.095 / 717.7 | 3.224 / 861.8 |
| worst, mean | 7.295, 3.723 | 7.299, 3.724 | 7.623, 3.827 |
| over 3 degrees | 13 of 20 | 13 of 20 | 13 of 20 |
| CPU, user + system (s) | 1101.7 | 353.1 | 388.5 |

The shorter run moves each sample by 0.006 degree at most. At 800 MHz the worst sample rises from 7.29 to 7.62 degrees, and the samples run at 738 to 862 MHz (mean 790.8 MHz). Without mismatch the spacing error at typical is 0.389 degree on band 7 and 0.392 on band 9, and it is 0.450 degree at slow and 0.363 at fast.

The CPU figures were taken on a shared machine, so they vary by 20 to 30 % from run to run. The phase_spacing row stays open, set by the output buffers' mismatch (note on output buffer matching).
