# Calibration step when hot

## Failure

A loop model fitted at ff, 1.89 V and 105 °C, with the fast corner's low R and C, took 37.52 µs to cold start at 675 MHz against the 30 µs of the cold-start row. That model's fit, made outside this project's benches, takes the ring's slope near vmid, where the V-to-I pair's gain peaks, and it found two to five of the eight targets over 30 µs with the ring moved by ±0.3 % and the leg by ±10 %. At 675 MHz the five counts read 411, 448, 437, 428 and 433 half-counts against a target of 432, so STEP hunted around target and handed over after its fourth step.

The model bench had never been fitted there. Fitted there now (rows cold_start_hot and cold_start_target_hot, `signoff sim signoff/hasp.toml model --corner fast --at temp=105 --at vdd=1.89` at 124bda7 with the rows added), it gave calibration steps of 1.676 to 2.451 counts a cycle and cold starts of 26.28 to 27.20 µs, every start on its target, on the logic of that commit. The model bench takes Kvco_i as a secant over vmid ± 0.175 V, 349 MHz/V on band 5 there, against 385 MHz/V over vmid ± 0.05 V on the tuning curve of band 5 that the bench has measured since (note on the first calibration step on the ring's curve). Rerun from the same fit with Kvco_i 10 % higher, the leg 10 % higher, both, and the leg 10 % lower with Kvco_i 10 % higher (four scratch runs of the starts alone), that logic gave 27.20 to 27.32 µs.

The logic bench showed the fault. Its true steps stopped at 1.6 counts a cycle. Forced starts at 2.0, 2.45 and 2.8 counts a cycle, from 12 first errors between -12.5 and +12.5 counts at codes 0 and 9 (scratch runs of the bench's forced-start case), needed a third step in 9 of the 72 starts and locked in 33.0 to 34.7 µs.

## Cause

hasp_bias makes ib_cal from a PTAT share less a share of the ring reference, so it rises with temperature. The fit holds the step within 0.6 to 1.25 counts a cycle at the three corners only because they pair ss with 105 °C and ff with -40 °C. At ff and 105 °C the step is 1.7 to 2.5 counts a cycle, and at ss and -40 °C 0.27 to 0.37 (note on band overlap cold at low supply).

At 2.45 counts a cycle one reference cycle of the leg moves the count by 4.9 half-counts, against a hand-over window of ±3. The measured gain was held to a sixteenth of a cycle a count, which near 0.4 cycles a count is a step of 15 %. By arithmetic, after a first step that overshoots by 30 half-counts, the second step then misses by up to 2.5 half-counts of rounding and 2.3 of gain, so it can land outside the window.

At ss, -40 °C six of the model bench's eight starts step, and in five of them the first step moved the count by less than the 8 half-counts that a measurement needed. The logic then doubled its gain instead, and the start at 725 MHz took three steps and 34.32 µs (row cold_start_cold). With half-cycle steps and that threshold, forced starts at 0.27 and 0.4 counts a cycle took a third step in 15 of 48.

## Fix

The logic was mended. Its structure is unchanged: one calibration, a binary band search on 32-cycle counts, then count-driven integral steps on 128-cycle counts.

- Each step is sized in half reference cycles. The pulse starts on the rising clk_ref edge, and an odd last half is cut on the falling edge by a falling-edge flop that gates cal_up and cal_dn.
- The measured gain is held in 4.6, to 1/64 of a cycle a count. STEP_GAIN reads it rounded to the sixteenth.
- A step's change is measured from 2 counts (4 half-counts) instead of 4.
- flow/hasp_ctrl.sdc bounds the paths from the falling-edge flop to cal_up and cal_dn to 16 ns from the falling edge, as for the enables. The rising-edge output delay failed them by 2.83 ns at slow.
- The loop model takes a calibration pulse that ends inside its period (`cal_end_s`), and the logic bench's harness passes it the cut.
- The logic bench's true steps now run from 0.2 to 2.8 counts a cycle, with the worst band-search error at 2.45 both ways and 2.8 from 10.3 counts.

Two mends were tried. With half-cycle steps and the finer gain alone (e837961), the 72 forced starts above all locked in two steps, within 29.32 µs, but the model at ss, -40 °C still took 34.32 µs. Measuring from 2 counts brought that to 29.28 µs.

The circuit was left as it is. A reference that followed Kvco_i over the integral capacitance at every pairing of process and temperature would need to track the ring's gain, which no bias share does. Moving ib_cal's temperature slope alone would move the step at slow and at fast, which already sit at 0.603 and 1.213 against 0.6 and 1.25.

## Results

`signoff sim signoff/hasp.toml BENCH` at 80760c3, with the model bench at each corner and at both crossings:

| Figure | typical | slow | fast | ss, 1.71 V, -40 °C | ff, 1.89 V, 105 °C |
|---|---|---|---|---|---|
| calibration step, least and most (counts a cycle) | 0.745, 0.987 | 0.603, 0.782 | 0.780, 1.213 | 0.274, 0.370 | 1.676, 2.451 |
| cold start, worst of eight (µs), before | 21.48 | 29.00 | 26.72 | 34.32 | 27.20 |
| cold start, worst of eight (µs), after | 21.48 | 27.32 | 27.36 | 29.28 | 27.36 |
| every start on its target | yes | yes | yes | yes | yes |
| relock, worst of four (µs), after | 0.726 | 0.685 | 0.727 | 0.984 | 0.906 |

The "before" figures are the bench at 124bda7 (the logic of the release) in the same set of runs. The logic bench ran 61 cases with no failure, and the flow bench ended with no violation and slacks of 4.59 and 0.57 ns at slow and 5.31 and 0.17 ns at fast.

The model at ff, 105 °C was also rerun on the new logic from its fit with the leg and Kvco_i moved by ±10 % (six scratch runs). Five of them locked every start within 27.40 µs. With both 10 % up, the start at 575 MHz handed over 0.33 MHz from target and then locked at 450 MHz, one alias low, in the gear ladder's first gear. The logic of the release, on the same scaled fit, handed over at a different count and locked on target. This was not followed further: the slip happens after the hand-over, in the acquisition ladder, and no row judges a fit scaled off its benches.

On the ring's measured tuning curve, which the model has followed since, the logic of this note took 32.61 µs at ff, 105 °C; the note on the first calibration step on the ring's curve gives the cause and the mend.
