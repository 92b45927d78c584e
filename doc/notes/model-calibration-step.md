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

# Calibration step with the enables of STEP

## Failure

hasp_ctrl keeps the detector and both pumps off in STEP, so pi_en is low while the calibration leg runs. In hasp_pump_i each direction of the leg is switched into pump_out, which reaches vint only through the hold switch, and the hold switch was closed by pi_en and ref_ok alone. While it was open, its guard tied pump_out to the replica node, so every calibration step ran into the replica buffer and vint did not move. The pumps bench and the model bench measured the leg with pi_en held high, and the loop model added the calibration current to vint whatever pi_en was, so neither saw it.

The model bench now pulses the leg a third time in a deck of its own. It joins hasp_bias, hasp_div5, hasp_detector, hasp_pump_p and hasp_pump_i as the top level joins them, with the top level's wire loads and fs from 50 Ω, and drives cal, cal_up, cal_dn, preset, pd_en, pp_en and pi_en as hasp_ctrl drives them in STEP. It compares vint's change over a four-cycle pulse each way with the change through the closed hold switch on the same band (band 8), and the rows cal_reach_low and cal_reach_high hold that share to 0.95 to 1.05. The loop model passes only the measured share of each calibration current to vint while pi_en is low.

On the circuit before the repair (`signoff sim signoff/hasp.toml model --corner CORNER` at commit 67e53dd, schematic with the drawn ring):

| Corner | vint change through the closed switch, up / down (mV) | with the enables of STEP (mV) | cold starts that locked |
|---|---|---|---|
| typical | +82.873 / -83.888 | +0.0000 / -0.0000 | 725 MHz in 20.84 µs |
| slow | +83.485 / -84.183 | +0.0000 / -0.0001 | 600, 650 and 700 MHz in 16.76, 17.52 and 16.20 µs |
| fast | +82.308 / -83.836 | -0.0000 / -0.0000 | none |

The starts that locked were those whose first 128-cycle count already lay within three half-counts of target. Every other start ended in FAIL with cal_fail set, and the relocks, which start from a cold start, never settled, so coldstart_us and relock_us were infinite at every corner.

## Fix

The hold switch now also closes while either direction of the leg is on. Its gate is an AOI211, hold_b = not((pi_en and ref_ok) or cal_up_on or cal_down_on), where cal_up_on and cal_down_on already carry cal and ref_ok, so a reference loss still opens the switch. pi_en stays low in STEP, and the logic is unchanged. The leg's steering into the replica node while off, the guard, the preset and the standby hold are unchanged, and in standby cal is low, so the switch stays open. The behavioural view follows the same rule.

The pull-up of the new gate is a stack of three minimum devices, and hold_b rises in 0.43 ns through it. The kick on vint when the switch opens (the pumps bench's hold_step_uv) rose from 1.43 to 3.04 µV at typical, about 0.4 kHz on the 800 MHz band, well inside the ×1 hold range. Wider pull-up devices were tried on the pumps and refloss benches at typical: 1.26 µm gave 2.70 µV, and 2.52 µm gave 1.70 µV but moved the refloss figures from 5.09 / 4.32 to 5.19 / 4.54 periods, because the bench's vint current rings under trap integration near its 1 nA threshold (both read 5.09 / 4.31 with gear integration). The minimum size was kept.

## Results

`signoff sim signoff/hasp.toml model --corner CORNER` at commit f873683, schematic with the drawn ring:

| Figure | typical | slow | fast |
|---|---|---|---|
| vint change through the closed switch, up / down (mV) | +82.872 / -83.889 | +83.483 / -84.185 | +82.308 / -83.838 |
| vint change with the enables of STEP, up / down (mV) | +82.853 / -83.860 | +83.460 / -84.157 | +82.294 / -83.807 |
| share, least and greatest of up and down | 0.9997, 0.9998 | 0.9997, 0.9997 | 0.9996, 0.9998 |
| cold start, worst of the eight targets (µs) | 22.96 | 28.96 | 27.60 |
| every cold start on its target | yes | yes | yes |
| relock after 20 µs of standby, worst of four (µs) | 0.709 | 0.844 | 1.046 |
| CPU of the bench (s), of it the new deck | 458, 68 | 449, 64 | 521, 68 |

| Target (MHz) | 575 | 600 | 650 | 675 | 700 | 725 | 775 | 800 |
|---|---|---|---|---|---|---|---|---|
| cold start, typical (µs) | 22.96 | 21.48 | 20.76 | 22.16 | 22.00 | 20.88 | 21.88 | 21.56 |
| cold start, slow (µs) | 28.96 | 16.76 | 17.52 | 28.64 | 16.20 | 22.88 | 23.88 | 21.40 |
| cold start, fast (µs) | 27.60 | 20.80 | 20.92 | 21.96 | 21.64 | 20.76 | 20.96 | 20.96 |

The same bench at typical on the commit before both changes (56e52cf) gave 23.00 µs and a relock of 1.020 µs. Rerun with the shares set to exactly 1 and every other figure of the fit at f873683, the starts give 23.04 µs and 1.000 µs. Each relock starts from the state that its cold start leaves, so its worst case moves by up to a third with a step a few hundredths of a percent smaller.

The calibration step rows are unchanged, because they are measured through the closed switch as before. At typical the pumps bench gives the release's window (0.14 to 1.62 V), hold leakage (1.80 pA) and push_ratio (0.999), and refloss 5.09 and 4.32 periods against 5.10 and 4.31 (`signoff sim` of each bench at commit 249dc24).
