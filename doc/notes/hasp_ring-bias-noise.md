# Bias-path noise of the ring

## Failure

The jitter estimate (benches/jitter.py, ISF and .noise at the cycle's bias points, schematic) gives 61 ps rms from 10 kHz to 12.5 MHz at typical with the plan's loop, against the specification's 15 ps, and the decision jitter has no operating point, so the model bench prints neither the jitter nor the jitter-transfer rows. The ring's frequency is proportional to the current summed in isum, so every current noise that reaches isum, pctl or nctl is frequency noise.

## Attempt 3

The release keeps the band DAC as first built, because none of the three attempts below met the row and the third broke a met row (see Status). The third attempt changed the band DAC as follows:

- The ib_ring diode M1 drives the legs' gate line (ib_filtered) through R3 (2 Mohm of xhigh_po) and C1 (one 60 x 60 um MIM plate, 7.2 pF). With the gates of the legs the line has a corner near 8 kHz and a time constant near 21 us, so the flicker noise of M1 and of the bias block stays out of the loop's band.
- M1, the DAC legs M2 to M9 and the V-to-I reference M11 use L = 4 with the same W/L as before, and each has 68 kohm of xhigh_po for every 5 uA unit in its source (Rs1 to Rs11), so gm R is about 5. A leg of N units has one resistor of 68/N kohm, with its length trimmed for the resistor heads, because ngspice ignored m= on the kit's resistor subcircuit. C1 is one plate for the same reason.
- The legs never switch off. A leg whose band bit is low is steered into vdda by its dump switch (M91, M94, M97, M100, driven through the inverters M89 to M99), and M101 holds isum up while run is low. The gate charge on ib_filtered therefore does not change with the band or in standby.
- The V-to-I output mirror M21, M22 and the dump diode M23 use L = 4, W = 8, mult = 2.

The control mirrors M29, M30 and M31 keep their sizes, because their L must match the starvers for the 1:8 ratio.

## Cause

At typical on band 7 the jitter estimate was 61 ps rms from 10 kHz to 12.5 MHz, and 99.7 % of it came from the bias path. A .noise run with pctl or nctl held at its running voltage ranks the devices by the current noise they put into the held line. Each share below is weighted by |1 - H|^2 / f^2 of the plan's sampled loop (Kp = 0.36, Ki = 0.013), so it follows the jitter integral.

| Device | pctl share | nctl share |
|---|---|---|
| xring.M1 (ib_ring diode) | 50.0 % | 44.5 % |
| xring.M7 (band bit 2) | 9.4 % | 8.4 % |
| xring.M11 (V-to-I reference) | 5.1 % | 4.5 % |
| xring.M5 (band bit 1) | 4.8 % | 4.2 % |
| xring.M29 (pctl diode) | 4.0 % | 3.5 % |
| xbias.M1 (core diode) | 3.9 % | 3.5 % |
| xring.M22, M21 (V-to-I output) | 3.5 %, 3.3 % | 3.1 %, under 3 % |
| xring.M31, M30 (nctl copy) | under 3 % | 5.7 %, 5.3 % |

## Attempts

Every jitter figure comes from benches/jitter.py at typical on band 7 (schematic, ISF and .noise estimate, loop transfer at the plan's sigma_d). The weighted noise is the diagnostic above, summed over all devices, in A^2/Hz^2.

| Attempt | Change | Weighted noise, pctl / nctl | Band 7 at vmid | Jitter: bias / ring / dither / fs / total |
|---|---|---|---|---|
| before | | 3.92e-28 / 4.81e-28 | 804.5 MHz | 61.0 / 3.2 / 1.4 / 0.3 / 61.1 ps |
| 1 | gate filter, steering, L = 4 as above, and M29, M30, M31 at L = 0.7 with W doubled | 6.01e-29 / 9.14e-29 | 656.3 MHz | not run |
| 2 | attempt 1 with M29, M30, M31 as before, source resistors given as one unit with m = N | 3.92e-29 / 9.56e-29 | 810.4 MHz | 20.7 / 3.5 / 1.4 / 0.3 / 21.0 ps |
| 3 | attempt 2 with one resistor of 68/N kohm a leg and C1 as one plate | not run | 775.7 MHz | 24.7 / 3.4 / 1.4 / 0.3 / 25.0 ps |

Attempt 1 was dropped because the longer control diodes no longer matched the L = 0.35 starvers. The NMOS diode at L = 0.7 needs about 44 mV less Vgs than the starvers, so the ring slowed by 18 % and the gains bench picked band 9 for 800 MHz. The jitter bench does not accept band 9 with the plan's band table, so it was not run.

Attempt 2 was dropped because ngspice ignored m= on the kit resistor, so every multi-unit leg and M1 had the resistance of one unit. The ring bench at typical found band 4 below band 3 (band 1 at 294 to 437 MHz, band 4 at 342 to 484 MHz), and the startpoint bench at slow lost its edges. Its jitter figure is for a DAC that does not follow the band plan.

Attempt 3's estimate of 25.0 ps rms is 2.4 times lower than before but still misses the specification's 15 ps. The free-running ring is at -57.7 dBc/Hz at 100 kHz, -82.5 at 1 MHz and -102.8 at 10 MHz. sigma_d still has no operating point, so the jitter figures are for the plan's loop at 4.5 ps. In attempt 2, which has the same control mirrors, the largest shares of the weighted noise were M29 (40 % of pctl and 18 % of nctl), M31 and M30 (29 % and 27 % of nctl), and M22 and M21 (15 % each of pctl).

The next step is a change to those devices. Each control diode can be built as four series devices of L = 0.35 with four times the width, which keeps its threshold matched to the starvers while giving it the area of an L = 1.4 device (6.7 times less flicker power for the PMOS and 3.3 times for the NMOS in a mirror test at 41 uA). M21 and M22 can take source resistors as the legs did.

## Rows with attempt 3

The rows below come from `signoff sim` on the schematic of attempt 3. The gains and startpoint runs at typical read C1 as four 30 x 30 um plates with m = 4, which sets no DC value. Every empty cell was not run.

| Row | Typical | Slow | Fast |
|---|---|---|---|
| range_low (at most 570 MHz) | 68.9 MHz, met | 60.1 MHz, met | |
| range_high (at least 800 MHz) | 1328.8 MHz, met | 1069.1 MHz, met | |
| band_overlap (at least 20 %) | 27.5 %, met | 27.3 %, met | |
| band15_reach (at least 1000 MHz, judged at slow) | 1295.8 MHz | 1045.1 MHz, met (1061.2 before) | |
| prop_step_low (at least 1.84 ps) | 2.1245 ps, met | | |
| prop_step_high (at most 2.16 ps) | 2.1672 ps, missed (2.0599 before) | | |
| prop_sign | 1, met | | |
| bias started, vmid_error, vpref_error | 1, 0.024 %, 0.024 %, met | | |
| startpoint_error (at most 0.1 %) | 0.0008 %, met | | |
| kickback (at most 5 ps) | | | |
| drift_cold_to_hot (pending) | | | |
| supply_pushing (pending) | | | |

prop_step_high is missed at typical. The gains bench now finds 575 MHz on band 5 (600.4 MHz) and 800 MHz on band 7 (774.8 MHz), because the degenerated legs give each band a little less current than before. The step then reaches 2.1672 ps at 575 MHz. A small trim of the base leg M2 or of the unit current should restore the band plan, and the bench must be rerun after it.

## Hazards of attempt 3

The filtered line settles about 100 us after the supply comes up. The benches start from ngspice's operating point, where the line is already settled, so none of them shows that start-up.

The pushing bench steps the supply at 300 ns and reads the frequency 600 ns later. That is much shorter than the filter's time constant, so the bias block's share of the pushing (ib_ring rises about 8 %/V) does not reach the legs within the bench. The DC pushing is unchanged by the filter.

## Rebuilt path (attempts 4 to 8, not in the release)

The next design rebuilt every device that feeds pctl and nctl to a budget. The held-line .noise run above served as the measure, divided by the line's DC current, so that the bias path's share of -98 dBc/Hz at 1 MHz becomes about -155 dB/Hz of relative current noise on the pctl line; the first build read -128.5 dB/Hz (typical, band 7, wire-loaded schematic).

- The control diodes are 1:1 with a starver instead of 1:8, each a series stack of four devices of the starvers' length with 16 times a starver's gate area, so the pctl and nctl lines carry about 330 and 350 uA at 800 MHz. A PMOS diode of one starver's size read -151.2 dB/Hz at 1 MHz at 376 uA, the stack -157.4.
- Every DAC and V-to-I current is eight times the first build's, every band leg carries 0.3 to 0.4 V on its own high_po unit resistors, and the legs take their gate from a line behind 2 Mohm of xhigh_po and a 7 pF gate capacitor, with a transmission gate across the resistor that is closed while cal is high or run is low (a new ring input, cal).
- The V-to-I's tails and output mirrors are degenerated, because the integral output mirror's flicker was two thirds of the pctl noise once the rest was fixed.

| Run (typical, band 7, wire-loaded schematic) | pctl line at 10 kHz / 100 kHz / 1 MHz | free-running ring at 1 MHz: bias / ring / total |
|---|---|---|
| first build | -113.4 / -121.5 / -128.5 dB/Hz | -75.1 / -101.7 / -75 dBc/Hz |
| stacks, currents x8, degenerated legs and tails, 8 kHz filter | -125.0 / -139.7 / -147.5 | not run |
| with the output mirrors degenerated | -129.6 / -149.4 / -153.8 | -97.1 / -100.1 / -95.3 dBc/Hz |

With that path and the x1 step re-centred on the decision jitter (R2 and the pump currents), the model bench on the wire-loaded schematic (`signoff sim` with the ring's schematic view, attempt 6 below) printed sigma_d 5.93, 5.73 and 6.65 ps, jtf_bandwidth 1.79 to 2.23 MHz and jtf_peaking 0.72 to 0.88 dB at typical, slow and fast, and 5.61 ps of jitter at typical (bias path 4.33 ps), against the rows' 1.5 to 2.5 MHz, 1 dB and 15 ps. The loop rows were met there, but the rebuilt path broke rows that the release meets:

| Attempt | Change | Outcome |
|---|---|---|
| 4 | the path above | filter_settle missed: the filtered line took 3.9, 4.9 and 3.1 us to settle after the supply's rise at typical, slow and fast, against 2 us |
| 5 | the 7 pF capacitor removed, the bias core started sooner | the line settled in 1.1 to 1.4 us, but the bias noise from 10 to 300 kHz rose 9 dB and sigma_d to 6.5 to 7.8 ps, so the bandwidth missed at typical and slow (1.47, 1.27 MHz) and the peaking at fast (1.13 dB); the undegenerated dump diode bent the integral pair, and cal_step_updown reached 0.13 to 0.14 against 0.10 |
| 6 | the capacitor kept and charged through a diode of three times the current, the dump diode matched, the step and the integral pump re-centred | every model row met except Ki (0.74 to 1.40 of its Kp²-scaled value against 0.85 to 1.15), but drift_cold_to_hot read -21.4, +11.5 and -38.4 MHz against ±13, and the band overlap fell to about 15 % against 20 % |
| 7 | legs at L = 1 in lvt with 0.3 V degeneration, more PTAT share in ib_ring, a band-weighted integral reference | drift -5.4, +11.5 and -10.5 MHz (met, with 1.5 MHz of margin at slow), but the bands moved and the band overlap and the step fell further |
| 8 | output mirrors at 0.15 V or with the integral pair at 84 uA, R1 shortened for overlap | either the overlap (4.6 to 24 %), the drift at slow (15 to 26 MHz) or the calibration symmetry (up to 0.146) missed |

The rebuilt path's drift spread between the slow and fast corners is 22 to 27 MHz against the row's 26 MHz window, because the slow ring's tempco is the steepest and the path adds its own; the band overlap needs about 30 % more Kvco_i than the degenerated V-to-I gives inside the integral window; and at 105 C on the typical process the integral pair's Kvco_i above and below vmid differ by 34 %, because the output mirrors' resistors take the pair's headroom at low vint.

## Status

The release keeps the first bias path, and the jitter and jitter-transfer rows stay open with its figures. The rebuilt path is kept on the project's ring-noise branch, with its drawn bias block (DRC and LVS clean at the state of attempt 6, 211 by 74 um). A last trial on the wire-loaded schematic had output mirrors with no resistors (the integral mirror at L = 4, 16 um a finger) and R1 at 0.7 um. That version kept its headroom at 105 C and gave a band overlap of 34 to 36 %. But the mirrors' channel noise put the pctl line back at -149.8 dB/Hz at 1 MHz, Kvco_i above and below vmid still differed by 10 to 17 %, and the drift read -8.5, +15.4 and -13.2 MHz. The next step is a V-to-I that keeps both its headroom and its degeneration, for example with a lower-voltage output node fed through a cascode, and that is linear enough for Kvco_i to rise by a third inside the window. The drift balance also needs a term of its own at the slow corner.
