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

The leg is rebuilt in hasp_pump_i and gets its own reference from hasp_bias.

Each direction of the leg is a set of copies of a new bias current ib_cal, one fixed weight and one for each band bit (1, 2, 4 and 8), about 2.4 uA a weight at typical. The band bits switch the copies, so the leg current is (band + 1) weights and rises on the slower bands, where Kvco_i is lower. hasp_bias makes ib_cal from a PTAT share of the core current (as in ib_pi) less 0.4 of a share of the ring reference, which falls with temperature. A DC run of the two shares into a diode at each corner gave a difference that moves by +11 % at slow and -10 % at fast against typical, and the MIM capacitor moves by +12 % and -10 %, so the leg current over the integral capacitance holds over the three corners. Note that the three corners pair process with temperature (slow at 105 C, fast at -40 C), and this cancellation was not run at any other pairing.

The leg runs whenever the supply is up. While it is off, transmission gates steer each direction into the replica node, so its drain stays at the replica buffer's copy of vint, and a pulse carries the DC current from its first cycle. The gates to vint hold only the buffer's offset when the hold switch is open, so standby leakage is unchanged. During a pulse the replica buffer supplies the other direction's current, up to 34 uA at slow, so its tail was doubled to 60 uA and its PMOS load widened to 8 um.

## Results

`signoff sim signoff/hasp.toml model --corner CORNER` on schematics, one run at each corner. The step is the leg's mean current over a 4-cycle pulse on the target's band, times 40 ns, over the integral capacitance, times that band's Kvco_i secant above vmid for up and below it for down, in 3.125 MHz counts.

| Target (MHz) | typical: band, up / down | slow: band, up / down | fast: band, up / down |
|---|---|---|---|
| 575 | 6, 0.727 / 0.767 | 8, 0.690 / 0.723 | 5, 0.819 / 0.858 |
| 600 | 6, 0.727 / 0.767 | 8, 0.690 / 0.723 | 5, 0.819 / 0.858 |
| 650 | 7, 0.788 / 0.828 | 9, 0.720 / 0.755 | 5, 0.819 / 0.858 |
| 675 | 7, 0.788 / 0.828 | 10, 0.744 / 0.781 | 6, 0.921 / 0.971 |
| 700 | 8, 0.848 / 0.888 | 10, 0.744 / 0.781 | 6, 0.921 / 0.971 |
| 725 | 8, 0.848 / 0.888 | 11, 0.764 / 0.801 | 6, 0.921 / 0.971 |
| 775 | 9, 0.893 / 0.939 | 12, 0.781 / 0.816 | 7, 1.006 / 1.061 |
| 800 | 9, 0.893 / 0.939 | 12, 0.781 / 0.816 | 7, 1.006 / 1.061 |

| Figure | typical | slow | fast |
|---|---|---|---|
| cal_step_min, cal_step_max (counts a cycle) | 0.727, 0.939 | 0.690, 0.816 | 0.819, 1.061 |
| cal_step_updown | 0.051 | 0.047 | 0.052 |
| leg current over a 4-cycle pulse, up / down (uA) | 16.2 / 16.4 to 23.1 / 23.3 | 23.5 / 23.7 to 33.7 / 34.0 | 12.2 / 12.4 to 16.2 / 16.5 |
| leg current in DC on band 8 (uA) | 20.95 | 23.66 | 18.46 |
| integral capacitance (pF) | 40.1 | 45.0 | 35.5 |
| coldstart_us, coldstart_right | 27.16, 1 | 36.84, 1 | 32.52, 1 |
| relock_us | 0.683 | 0.683 | 0.886 |

The up and down currents of a pulse agree within 1.7 % on every band. The up/down difference of the step comes from Kvco_i, which is about 5 % higher below vmid than above it. The steps span 0.69 to 1.06 counts a cycle, a spread of 1.54 against the 2.08 that the window allows.

Every cold start now reaches the right target at every corner. In this run, still on the logic with a fixed gain, the cold_start row was met at typical and missed at slow (36.84 us at 725 MHz) and fast (32.52 us at 675 MHz). Two things then moved it. The model's Params still took each band's charge over band 8's rise as its capacitance, so the model stepped 30 % short at slow (note on the capacitance read across two bands), and the logic that measures its own step and counts half-counts was merged. The clean-clone run at commit 601209b then gave cold starts of 23.00, 29.32 and 27.48 us and relocks of 1.020, 0.844 and 1.045 us at typical, slow and fast, every start on its target, with the steps above unchanged.

The slow steps sit in the lower half of the window (0.69 to 0.82), and a leg about 8 % stronger would centre the three corners on it (0.75 to 1.15 by arithmetic, not run). It was left as it is, because the logic measures the step after its first one and the slow start time is set by the gear ladder.

The pumps bench is unchanged by the rebuild (window 0.14 to 1.62 V at typical, hold leakage 1.8, 3.3 and 1.7 pA, push_ratio 0.999 at every corner), refloss gives 5.10 / 7.29 / 3.60 periods up and 4.31 / 6.51 / 2.87 down (typical / slow / fast), and pushing -31.7 / +61.2 / -117.6 MHz/V, the figures of the release before the change.

## Planted fault

The fault pump_i_cal_feed draws the NMOS feed of the up leg's PMOS diode with 2 units instead of 3. The model bench was run at each corner on a copy of the project with the patch applied (`signoff sim signoff/hasp.toml model --corner CORNER`). cal_step_updown came to 0.366, 0.362 and 0.367 at typical, slow and fast, against 0.10, and cal_step_min to 0.486, 0.462 and 0.547, against 0.6.
