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

## Status

The release keeps the first band DAC. Attempt 3 cut the estimate from 61.1 to 25.0 ps but still misses 15 ps, moves the 575 MHz target to another band so that prop_step_high is missed at typical (2.167 ps), was not run at fast or through the kickback, drift and pushing benches, and brings a 100 us settling of the filtered line at power-up that the cold start, timed from reset release, would have to wait for. The row jitter and the jitter-transfer rows stay open with the first design's figures. The next change is the control diodes M29 to M31 as series stacks and source resistors on M21 and M22, with the gate filter and a fast-charge path for power-up, and a trim of the base leg to restore the band plan.
