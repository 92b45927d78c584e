# Output buffer matching and the phase spacing

## What was seen

The phases bench (ring on band 7 at vint = vmid, eight buffers into 50 fF, 20 mismatch samples at typical) gave a worst spacing error of 2.96 to 6.02 degrees over the samples, with a mean of 4.29 and 19 of 20 samples over the 3 degree limit of the phase_spacing row. Without mismatch the same deck gives 0.26 degrees. A copy of the deck that measures at the ring nodes ph0 to ph7 gave 0.43 to 1.89 degrees on the same samples, so most of the error is added by the buffers. Note that one degree at 800 MHz is 3.47 ps.

## Cause

The delay spread of an inverter is its trip point mismatch divided by the slope of its input. The ring's phases are close to sine waves, with a 10 to 90 % rise of 367 ps at typical, so the first stage of the buffer sees a slope of only about 4.5 mV/ps at mid supply. The first stage was drawn at 0.84/0.15 um (n) and 1.68/0.15 um (p), which is 0.38 um² of gate in all, and its threshold mismatch moved each buffer's rising edge by several picoseconds.

A diagnostic deck, run outside the configuration, drives the eight buffers from ideal 806 MHz sines with the ring's edge rate, with the phases bench's tap and clock loads. Over 20 samples it gives 2.0 to 7.6 degrees with the first stage as drawn and 0.35 to 1.29 degrees with a first stage of 16 times the gate area, so the first stage carries nearly all of the error. The same deck showed three things that set the fix:

- Longer and wider devices help more than the square root of the area alone suggests.
- The pfet is the worse device per unit area in this PDK, so a trip point set mostly by the nfet matches better for the same input capacitance. With equal gate area, an n-heavy stage (1.26/0.3 n, 1.26/0.3 p) gave a sigma of 0.53 degrees against 1.09 for a p-heavy one (0.6/0.3 n, 2.4/0.3 p).
- The ring slows as its phase nodes are loaded. Each extra 0.1 um² of first-stage gate costs about 1 % of ring frequency, and band15_reach had 6 % of margin (1061 MHz against 1000 MHz at slow).

## Fix

The first stage is now an n-heavy inverter with 0.6 um² of gate. Because its trip point sits low, the stage alone delays the falling output by about 70 ps more than the rising one, and the slow rise of n1 also skews the tap. The second stage and the tap inverter are made n-heavy as well to take that skew back. These stages switch on the fast n1 edge, so their own mismatch adds little. The third and output stages, the junction areas and the wire loads are unchanged.

| Device | Before W/L (um) | After W/L (um) | Reason |
|---|---|---|---|
| M1 (n, stage 1) | 0.84/0.15 | 1.8/0.25 | 0.45 um² for matching on the slow ring edge |
| M2 (p, stage 1) | 1.68/0.15 | 1.0/0.15 | weak p puts the trip point low, onto M1 |
| M3 (n, stage 2) | 1.95/0.15 | 3.0/0.15 | wide n takes back the stage 1 skew |
| M4 (p, stage 2) | 3.1/0.15 | 2.0/0.15 | narrow p, with M3 against the stage 1 skew |
| MTN (n, tap) | 0.64/0.15 | 1.0/0.15 | sampler pair and 5 fF, widened with MTP for tap balance |
| MTP (p, tap) | 1.28/0.15 | 0.9/0.15 | tap rise/fall balance |

## Attempts

Every attempt was first screened with the diagnostic deck (buffer-only spacing over 20 samples, and the ring frequency on band 7 at typical without mismatch, 806 MHz with the first stage as drawn). Only the chosen sizes were run on the phases and ring benches.

| Stage 1 n, p (um) | Other changes | Buffer only, 20 samples (deg) | Ring at typical (MHz) |
|---|---|---|---|
| 0.84/0.15, 1.68/0.15 (as drawn) | none | 2.03 to 7.63 | 806.0 |
| 0.84/0.3, 1.68/0.3 | none | 1.16 to 4.48 | 779.8 |
| 1.68/0.3, 3.36/0.3 | none | 0.71 to 2.44 | 710.8 |
| 0.84/0.4, 1.68/0.4 | none | 0.97 to 3.80 | 763.4 |
| 1.1/0.25, 2.2/0.25 | none | 1.10 to 3.96 | 768.2 |
| 1.26/0.3, 1.26/0.3 | none | 0.77 to 3.11 | 777.7 |
| 0.6/0.3, 2.4/0.3 | none | 1.63 to 6.35 | 768.0 |
| 1.5/0.3, 0.84/0.3 | none | 0.75 to 3.01 | 782.2 |
| 1.8/0.25, 0.9/0.25 | none | 0.76 to 2.63 | 780.0 |
| 2.4/0.25, 1.2/0.25 | none | 0.62 to 2.12 | 755.1 |
| 1.8/0.25, 1.0/0.15 | stage 2 and tap as in the table above | 0.82 to 2.54 | 781.9 |

The 1.8/0.25 and 0.9/0.25 stage matched as well as any stage that kept the ring within 4 %, but it gave the outbuf bench a delay skew of -170 ps and a tap skew of 194 ps. The final sizes keep most of its matching and bring both skews back near the original ones.

## Result

Phases bench, 20 mismatch samples at typical, and ring bench at slow, schematic:

| Figure | Before | After | Limit |
|---|---|---|---|
| phase_spacing, worst of 20 samples (deg) | 2.96 to 6.02 | 1.25 to 2.81 | at most 3 |
| band15_reach at slow (MHz) | 1061 | 1033.1 | at least 1000 |

The ring bench at typical gives band15_vmid 1289.7 MHz, low 74.7 MHz, high 1320.8 MHz and 25.81 % overlap, and at fast 1658.3, 91.3, 1702.5 MHz and 27.19 %. At slow the range is 64.1 to 1056.1 MHz with 25.31 % overlap. The extra input load moves band 7 at typical from 806 to 782 MHz, so the band that serves 800 MHz at each corner must be taken from a new run of the band table before the loop is judged again.

Block benches at typical, schematic:

| Figure | Before | After |
|---|---|---|
| outbuf delay rise / fall (ps) | 222.5 / 224.5 | 237.0 / 254.9 |
| outbuf delay skew (ps) | -2.1 | -18.0 |
| outbuf tap delay rise / fall (ps) | 137.5 / 158.6 | 138.9 / 188.9 |
| outbuf power at 800 MHz into 50 fF (uW) | 383.0 | 386.0 |
| kickback (ps pp) | | 0.06 |
| prescaler ratio_top | | 16 |
| sampler decisions_fit | | 1 |

Eight buffers draw 3.09 mW, within the 4 mW that the power budget gives them. The loop bench and its power row were not rerun.

## Status

The release keeps the buffer as first drawn. With the sizes above, a whole `signoff run` of the configuration (schematic) gave 2.81 degrees in the phases bench and met the ring, gains, kickback, prescaler and sampler rows, but the loop bench failed at two corners. At typical the ring's band 7 fell to 781.5 MHz, the settle run locked about 105 ps from the aperture's zero, and the check run's detector pulled its error away from the 10 ps aim with DOWN pulses, so the sign test failed. At fast band 5 fell to 743 MHz, vint for 800 MHz sat at 1.21 V near the top of the window, the two open-loop runs predicted 70 kHz off, and the third open-loop run landed a whole ring cycle from its aim. The n-heavy first stage also moved the tap's rise and fall delays 50 ps apart (139 against 189 ps), which the loop bench's tap view and aperture do not follow. The next attempt must keep the tap's rise and fall balanced and the ring's band plan, for example by matching on a larger first stage with the ring's bands trimmed up to take back its load.
