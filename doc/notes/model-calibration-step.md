# Calibration step gain over corners

## Failure

With the RTL driving the loop model, every cold start at typical and at fast ended in FAIL with cal_fail set, so the model bench printed coldstart_us = inf and coldstart_right = 0 there. At slow all eight targets locked within 26.6 us.

## Cause

Calibration applies abs(error) x TUNING gain reference cycles of the calibration current after each 128-cycle count, and the plan's time budget needs the true step within ±15 % of the TUNING gain (1.0 reference cycle a count). The model bench measured the step in counts a reference cycle (`signoff sim` of bench model, schematic):

| Corner | 575 MHz band | 800 MHz band | Kvco_i at 800 MHz (MHz/V) | Calibration current, 4-cycle pulse / DC (uA) | Integral capacitor (pF) |
|---|---|---|---|---|---|
| typical | 2.09 | 1.74 | 161 | 34.7 / 20.3 | 41.0 |
| slow | 1.19 | 0.96 | 113 | 30.5 / 18.1 | 45.9 |
| fast | 3.43 | 3.25 | 230 | 40.5 / 23.6 | 36.8 |

Three things add up. Only the proportional input of the V-to-I follows the band current, so Kvco_i spreads by two over corners. The calibration leg's current rises with the corner's speed while the MIM capacitor falls. The leg's drain rests at vdda while it is off, so when cal_up rises the large mirror pulls its gate down and the leg gives about 1.7 times its DC current for the first microseconds. A step that is more than twice the error overshoots, so the error never shrinks and the logic stops after four steps.

## Fix

Not done in this release. The circuit fix is to give the integral input of the V-to-I the same band-current tail as the proportional input, so that Kvco_i at a given target holds over corners, to take the calibration leg from a reference that follows it, and to steer the leg's current into a dump node while it is off so that a pulse carries its DC current. The rows cold_start, cold_start_target and relock stay open at typical and fast until then.
