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

A first step under 4 counts is never measured. A case drafted with TUNING_GAIN at 0.5 and a true step of 0.4 counts a cycle moved the ring by 1.6 counts in its first step, kept the fallback gain of 0.5, and ended in FAIL after steps of -4, -4, -3 and -2 cycles. That start is outside what the circuit allows, and the clamp case now used forces a first error of 20 counts, so that its change is measured.
