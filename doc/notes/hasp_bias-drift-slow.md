# Ring drift at the slow corner

## What was seen

The drift bench (benches/drift.py, bias and ring on transistors, one band at vint = vmid, -40 to 105 C) gave -3.4 MHz at typical, +17.3 MHz at slow and -2.1 MHz at fast with the temperature-held ring reference. The row drift_cold_to_hot allows ±13 MHz, so slow was short by 4.3 MHz. With the ring as it stands now and the pump mirror on its own diode, the same reference gives +5.5, +22.6 and -1.0 MHz.

## Cause

The ring's own tempco is steepest at slow, and a Vgs over a resistor falls by a smaller fraction where the threshold is high, so one reference cannot hold every corner. The PTAT share on M8 moves all three corners the same way but not by the same amount. With the core as first built, a cut of 0.4 um in M8 (0.5 uA) moves slow by -7.5 MHz but fast by -13.3 MHz, so the share alone cannot bring slow below +13 MHz without taking fast below -13 MHz. The spread between the corners is set by the structure of the reference, not by one size.

## Attempts

Every figure below is from the drift bench on schematics, with the ring as it stood on the day of the change.

| Attempt | Change | Typical (MHz) | Slow (MHz) | Fast (MHz) |
|---|---|---|---|---|
| 1 | cascoded core, ctat mirror with a self-biased cascode (21k between the M14 and M14C gates) | not run | +96.3 | not run |
| 2 | as 1, with 9.6k so that M13 keeps its headroom | -33.4 | -0.3 | not run |
| 3 | cascoded core, plain ctat mirror, M8 at 3.5 uA | +22.3 | +34.5 | +25.4 |
| 3a | as 3, M8 at 2.5 uA | -11.0 | +15.2 | -11.6 |
| 3b | as 3a, R6 cut to 50.3 um | -10.5 | +9.9 | -20.7 |
| 4 | cascoded core with res_high_po resistors, M8 at 2.5 uA | -40.1 | -2.5 | not run |
| 4a | as 4, M8 at 3.3 uA | -17.4 | +8.7 | not run |
| 5 | core as first built, M8 at 2.26 um | -11.4 | +15.1 | -14.3 |
| 5a | core as first built, M8 at 2.4 um (kept) | -7.7 | +18.0 | -10.2 |

In attempt 1 the 0.38 V across R8 left M13, the follower of the ring reference, in triode at the slow process and -40 C (0.01 V across it), so the cold current collapsed. Attempt 2 brought slow in, but a cascode on a ctat mirror near triode steepened the fall of ib_ring at every corner, and the 33 MHz from typical to slow is more than the 26 MHz window. Attempts 3 and 4 show the same limit in other forms: slow and fast (or slow and typical) cannot both be placed by M8 and R6. The supply-pushing note gives the reasons why the cascoded core was not kept in the end.

## Status

The kept design (5a, figures from `signoff sim`) holds typical and fast with at least 2.8 MHz of margin and is short at slow by 5.0 MHz. Its cold and hot frequencies are in the results table of the note on the temperature-held ring reference. A second knob whose slow-to-fast ratio differs from the PTAT share's, for example a resistor of another tempco in the CTAT branch, or a ring whose own tempco spreads less over process, is needed to close the row.

## After the ring's proportional legs and the buffer loads

The ring's proportional gain now follows the band, through legs that copy the proportional pair's resting current into the band sum, and the drift bench loads every phase with 8 fF of wire and one output buffer, as the top level does, instead of the sampler and prescaler devices of the first build. With the kept bias, the drift bench (`signoff sim`, schematic) gives +0.3 MHz at typical, +28.0 MHz at slow and +1.1 MHz at fast. The row stays open at slow, and the balance of the ring reference has to be found again on this ring.
