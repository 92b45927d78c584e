# hasp_ctrl: calibration that bounced into FAIL

## What was seen

The logic bench's new cases were first run on the logic that counted rising clk_pre edges alone, handed over within one count and sized every step from TUNING_GAIN (Icarus around the loop model, typical `Params` with the calibration currents changed).

| Case | Steps in reference cycles | End |
|---|---|---|
| bounce_start, 1.3 counts a cycle, first count forced to -6.58 counts | +6, -2, +2, -2 | FAIL |
| step_1.6_k9, 1.6 counts a cycle, code 9 | -9, +6, -4, +3 | FAIL |

In bounce_start the readings were -6, +2, -2, +2 and -2 counts. The true error after the first step was +1.22 counts and after the second -1.38 counts, both close enough for TRACK, but each count opened at its own clk_pre phase and read the error one count further out.

## Cause

A count of rising edges is off by up to a whole count, depending on the clk_pre phase at which the window opens, and the free-running prescaler gives every count a phase of its own. With a hand-over window of one count, a true error above one count reads as two about a quarter of the time, and a step above 1.0 count a cycle then overshoots each time. At 1.6 counts a cycle the fixed gain of 1.0 overshoots every step by 60 %, and the error never falls inside the window.

## Fix

The counter takes both edges of clk_pre, so a reading is within one half-count of the ring's frequency, and the loop hands over within three half-counts. The logic measures the step from the change between the first two counts, uses it when the change is at least 4 counts in the step's own direction, clamps it to 0.25 to 4 times TUNING_GAIN, and sizes every later step from it. Both cases then lock with two steps (+7, -2 and -9, +4 cycles).

The falling-edge counter needs a gate synchroniser of its own. Gated by the rising-edge flops, its window is a whole number of periods long, it counts exactly as many edges as the rising one, and every reading comes out even.

## A first step too short to measure

The measured step was first taken from the first two counts alone. The logic bench case step_0.4_from_+8_at_tuning_0.5_k9 (0.4 counts a cycle up and down at code 9, TUNING_GAIN at 0.5, first STEP count forced to 8 counts above target) was then run once on that logic in `signoff sim signoff/hasp.toml logic`, beside the 46 cases that pass. Its first step of -4 cycles moved the ring by 1.6 counts, under the 4 counts that a measurement needs, so every later step kept TUNING_GAIN. The steps were -4, -3, -3 and -2 cycles, about a third of the error each, and the loop ended in FAIL with no lock in the 1250-cycle limit. The bench gave failures 1 of 47 cases in 40.7 s user and 3.1 s system CPU (43.3 s wall).

The cause is that a step too short to measure left nothing to correct the gain. The true gain of 2.5 cycles a count is five times TUNING_GAIN, and four steps at a fifth of the needed size do not reach the three half-counts of the hand-over.

The logic now tries each pair of counts in turn until a measurement is taken. When a step moves the count less than 4 counts in its own direction and the count stays on the same side of target, the gain in use is doubled for the next step, up to 4 times TUNING_GAIN. An overshoot or a change of the wrong sign never doubles it, the step limit stays at four, and STEP_FLAGS.doubled reports a doubling. The case then steps -4, -6 and -8 cycles (gains 0.5, 1.0 and 2.0) and locks on target at 33.64 µs without a measurement. Three other starts that had no measurement now double their gain once: step_0.4_k0 goes from +5, +3 cycles (27.24 µs) to +5, +6 (28.52 µs), step_0.4_k9 from -9, -5, -3, -2 (38.20 µs) to -9, -10 (27.64 µs), and step_0.6_k0 from +5, +2 to +5, +4 (27.32 µs both). Every other case gives the same steps and lock time as before. The bench then gave failures 0 of 47 cases in 41.2 s user and 3.2 s system CPU (43.9 s wall).
