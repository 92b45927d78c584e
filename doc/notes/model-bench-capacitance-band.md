# Model bench: integral capacitance read across two bands

## Failure

The first model bench run with the band-weighted calibration leg printed an integral capacitance of 31.2 pF at typical and 23.7 pF at fast, against 41.0 and 36.8 pF before the change, and the calibration steps came out 1.3 to 1.6 times too large.

## Cause

The bench divides the charge of a 4-cycle UP pulse into a held vint by the rise of a floating vint under the same pulse. Once the leg's current depends on the band, the held pumps ran on the targets' bands and the floating pump on band 8, and the bench took the charge of the held pump on the lowest of those bands (band 6 at typical, band 5 at fast). The charge and the rise then came from two different currents.

## Fix

The bench always adds a held pump on the floating pump's band (8) and takes the capacitance from that pair. The capacitance itself does not depend on the band.
