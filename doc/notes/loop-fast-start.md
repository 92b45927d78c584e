# Divider start state in the whole-deck runs

The loop bench aligns its check run on two open-loop runs of the same whole transistor deck (open0 and open1, see the note on the two-run transistor loop bench). The alignment holds only when div5 and the alias divider start all three runs in the same state, because the reference phase and the alias edge that the feedback edge comes from are discrete states that no delay of fs can change. The bench therefore starts both dividers from a settled state taken from its own dividers fit run, and the check run confirms that its detector enable falls mid-cycle between its own reference edges.

## What was seen

At fast (ff, 1.89 V, -40 °C), with `signoff sim signoff/hasp.toml loop --corner fast` on the schematic, the settle run locked (+1.03 ppm, pulses up to 4.81 ns, edges within 2.97 ps), but the check run started at -1240.2 ps against its 10 ps aim. Each of its ten judged cycles had a misplaced feedback edge and a DOWN pulse of 19.67 ns, so the check run failed and the loop_alignment row was missed. In that run open0, open1 and check pinned every internal node of div5 and of the alias divider with .ic to the values of ngspice's operating point.

## Cause

At fast the operating point leaves every flop node of both dividers at 0.883 V, half the supply. A pin to those values holds the flops at their balance point during the operating point and releases them there, so they fall out of it on numerical accident exactly as they do without a pin. In the failed run div5 came out as (q0, q1, q2) = 000 in open0, with reference edges at 14.39 and 54.39 ns, and as 111 in open1 and check. State 111 lies outside the five-state cycle, gives a stray reference edge at 0.47 ns and enters the cycle one state later, so open1's reference edges came at 0.47 and 39.29 ns.

The alias divider also fell differently. In open1 the feedback edge came 3.68 ns before the reference edge at 39.29 ns, and in the check run 19.68 ns before the one at 79.0 ns. The check run's divider passed the other alias edge (20 ns away), although open1 had reported the same divider state, so the check run started one ring cycle (about 1.25 ns) from its aim.

## Fix

The dividers fit run saves every internal node of div5 and of the alias divider. The bench reads div5 in the middle of the run's last fs low phase and the alias divider in the middle of its last alias high phase, and sets these values with .ic in open0, open1 and check. The whole deck holds fs low until 2 ns plus the fs delay, and the sampler's operating point holds alias high (1.58 V at fast), so the pinned state agrees with the clock levels of every run. You will find the two .ic lines in the log of the dividers fit, after "whole-deck runs start from".

The bench fails when:

- a flop node (a name ending in _m, _mb, _mk or _s, or a q node) of the state it reads lies between a quarter and three quarters of the supply,
- alias starts low in an open-loop run,
- the check run's detector enable falls more than 0.1 of a reference cycle (4 ns) from the middle between its own reference edges.

When open1 shows the other alias divider state, the check run starts the alias divider one toggle away, as before, and div5 from the pinned state. The one-run form also runs the dividers fit to get the same start.

With the pin, two 60 ns whole-deck runs at fast with fs delayed by 0 and 0.6 ns both started div5 in state 000 and gave their first reference edges at 14.39 and 14.99 ns.

## Results

Figures are from the schematic, with `signoff sim signoff/hasp.toml loop --corner CORNER` and the bench as described above. At both corners open1 showed the other alias divider state, and the check run's detector enable fell 20.00 ns after its own reference edge.

| Figure | Run | Fast | Typical |
|---|---|---|---|
| locked | both | 1 | 1 |
| settle_ns, within 25 ps of the final phase | settle | 140 | 380 |
| settle_initial_error_ps (aim 40) | settle | 39.53 | 39.65 |
| settle_final_error_ps | settle | 8.17 | -9.19 |
| settle_freq_ppm | settle | 1.03 | -2.17 |
| settle_max_pulse_ns | settle | 4.809 | 5.088 |
| settle_max_residual_ps | settle | 2.97 | 2.30 |
| initial_error_ps (aim 10) | check | 13.76 | 8.86 |
| initial_error_miss_ps | check | 3.76 | -1.14 |
| check_reversal_cycle, cycles from it | check | 3, 7 | 3, 7 |
| dither_pp_ps | check | 2.45 | 3.06 |
| power_mw | check | 6.116 | 5.397 |
| check_predicted_khz | open0, open1 | -3.71 | -0.42 |
| band, Kvco_i, Kvco_p (MHz/V) | ring fit | 5, 234.0, 49.6 | 7, 162.5, 48.9 |
| sampler aperture (ps after the fs crossing) | aperture | 7.5 | 15.0 |

CPU seconds of one thread, with a CI run of the project on the same machine:

| Run | Fast | Typical |
|---|---|---|
| ring fit | 126 | 69 |
| aperture | 171 | 136 |
| dividers fit | 28 | 32 |
| view calibration | 2 | 2 |
| settle_open0 and settle_open1 | 15 | 12 |
| settle | 156 | 138 |
| open0 | 103 | 100 |
| open1 | 123 | 87 |
| check | 806 | 690 |
| total | 1529 | 1264 |
