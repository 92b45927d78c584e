# Model bench: integral capacitance read across two bands

## Failure

The first model bench run with the band-weighted calibration leg printed an integral capacitance of 31.2 pF at typical and 23.7 pF at fast, against 41.0 and 36.8 pF before the change, and the calibration steps came out 1.3 to 1.6 times too large.

## Cause

The bench divides the charge of a 4-cycle UP pulse into a held vint by the rise of a floating vint under the same pulse. Once the leg's current depends on the band, the held pumps ran on the targets' bands and the floating pump on band 8, and the bench took the charge of the held pump on the lowest of those bands (band 6 at typical, band 5 at fast). The charge and the rise then came from two different currents.

## Fix

The bench always adds a held pump on the floating pump's band (8) and takes the capacitance from that pair. The capacitance itself does not depend on the band.

## The same fault in the fitted Params

The fix above set the printed capacitance, but each band's pulse figures still carried a capacitance of their own (that band's charge over band 8's rise), and the Params of the 575 and 800 MHz fits were built from them. The model behind the cold starts and relocks then ran with 31.2 and 44.5 pF at typical and 45.0 and 64.7 pF at slow instead of 40.1 and 45.0 pF, so its calibration step and its integral path were up to 30 % off. In one run at slow (`signoff sim signoff/hasp.toml model --corner slow`) the worst cold start read 31.60 us at 725 MHz, with a step of 0.55 counts a cycle in the model against the 0.80 that the bench printed for that target.

Each band's figures now keep only their currents, and every Params takes the capacitance of band 8 (`band_pump`, with a test that a band's own capacitance never reaches the Params). The same starts, rerun in Icarus from that run's Params with the capacitance set to band 8's, gave a worst cold start of 29.08 us at slow.
