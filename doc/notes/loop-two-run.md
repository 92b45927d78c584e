# The two-run transistor loop bench

The whole transistor deck costs about 10 to 15 ms a time step, so a closed run that settles from a phase error and holds lock for 16 reference cycles does not fit a corner in 30 minutes. benches/loop.py (bench loop in signoff/hasp.toml, `make lock` at typical) therefore uses the two-run form at every corner. Every run is limited by counts of steps, cycles and runs, uses `.options method=trap bypass=0` and one thread, and is made by the bench itself at the corner it is given, so no result is shared with another bench.

## Runs

| Run | Deck | What it gives |
|---|---|---|
| ring fit (3 to 6) | bias, ring, eight buffers, sampler and prescaler on transistors, fs held low, 100 steps a cycle | band nearest 800 MHz at vint = vmid, Kvco_i and Kvco_p about it (20 mV steps), the preset vint, the shape and delay of the taps that the sampler reads |
| aperture | the same deck with fs running and the ring 400 kHz above 800 MHz, 64 fs cycles | the sampler's aperture against the ring phase |
| dividers fit | div5 and alias divider on transistors, loaded by the detector | output delays, edge rates and the div5 output pattern |
| view calibration (2) | the divider views alone | view delays matched to the transistors |
| settle_open0, settle_open1 | settle deck, pumps off | fs delay and alias divider state for the settle run |
| settle | bias, sampler, detector and both pumps on transistors; ring, div5 and alias divider as fitted B-source views; 50 ps steps | settling from about 40 ps of phase error, then 16 held cycles judged by the lock criterion |
| open0, open1 | whole transistor deck, pumps off, 200 steps a cycle; open0 2.5 MHz below target | vint within 20 kHz of 800 MHz, fs delay and alias divider state for the check run |
| check | whole transistor deck with 50 fF on each ck output and fs from 50 ohm with 150 ps edges | ten judged reference cycles from about 10 ps of phase error |

In both closed runs the detector is enabled halfway through a reference cycle and the pumps one reference cycle later, with the band, vint and pumps at ×1 preset. The settle run's ring is a phase integral against the 800 MHz grid, driven by the fitted Kvco_i and Kvco_p, so its step is set by what the sampler needs at each fs edge rather than by the ring.

## Judgement

The settle run passes when its last 16 reference cycles show no detector pulse over 8 ns, a fitted frequency within 50 ppm of 800 MHz, and ring edges within ±25 ps of the fitted grid. The check run passes when every judged cycle has one feedback edge within a sample (8 ns) of its reference edge, the detector pulses and the excursion of vprop - vpref follow the sign of the phase error until the pulses first reverse, the error has shrunk by then, and at least five judged cycles start at or after that reversal. `locked` is 1 only when both runs pass. The phase error of each cycle is taken from the sampler's aperture and the alias edge that the feedback edge came from, and the same model aligns the run. `dither_pp_ps` and `power_mw` are taken over the check cycles from the first reversal on, and are not printed when there are fewer than five of them.

## Results

Figures are from the schematic (estimated wire loads), with `signoff sim signoff/hasp.toml loop --corner CORNER`. settle_ns and settle_final_error_ps were taken again from the same settle waveforms after the bench came to measure settling against the settle run's own final phase. At fast (ff, 1.89 V, -40 °C) the ring fit chose band 5 (767.2 MHz at vmid, Kvco_i 234.0 MHz/V, Kvco_p 49.6 MHz/V, preset vint 1.085 V), and two settle runs locked (-3.77 and +1.03 ppm, pulses up to 4.69 and 4.81 ns, edges within 3.82 and 2.97 ps), but no check run has been judged there yet, because div5 starts from a metastable operating point at that corner (see the note on the alias divider state).

| Figure | Run | Typical | Slow |
|---|---|---|---|
| locked | both | 1 | 1 |
| settle_ns, within 25 ps of the final phase | settle | 420 | 460 |
| settle_initial_error_ps (aim 40) | settle | 39.64 | 39.87 |
| settle_final_error_ps (the settle run's own lock point) | settle | -10.2 | -11.7 |
| settle_freq_ppm | settle | -1.67 | -0.87 |
| settle_max_pulse_ns | settle | 4.889 | 5.215 |
| settle_max_residual_ps | settle | 2.25 | 2.46 |
| initial_error_ps (aim 10) | check | 11.75 | 10.03 |
| check_reversal_cycle, cycles from it | check | 4, 6 | 5, 5 |
| dither_pp_ps | check | 4.55 | 3.16 |
| power_mw | check | 5.422 | 4.862 |
| check_predicted_khz | open0, open1 | -0.53 | -1.52 |
| band, Kvco_i, Kvco_p (MHz/V) | ring fit | 7, 162.5, 48.9 | 9, 113.6, 44.1 |
| sampler aperture (ps after the fs crossing) | aperture | 15.0 | 26.3 |

## Cost

CPU seconds of one thread, measured with about seven other simulations on the machine.

| Run | Typical | Slow |
|---|---|---|
| ring fit (5 runs) | 69 | 65 |
| aperture | 154 | 166 |
| dividers fit | 30 | 26 |
| view calibration | 2 | 2 |
| settle_open0 and settle_open1 | 16 | 15 |
| settle | 178 | 166 |
| open0 | 128 | 124 |
| open1 | 114 | 125 |
| check | 717 | 694 |
| total | 1407 | 1383 |

The whole deck took 9.4 to 12.4 ms a time point (75,500 points in the check run) and each run spent 1 to 5 s reading the netlist and the models. The bench's time-out in signoff/hasp.toml is 45 minutes, against about 24 minutes of CPU a corner.

## The one-run form

`make lock-one-run` runs the whole transistor deck from about 10 ps of phase error for 40 reference cycles at typical and judges the last 16 with the lock criterion. `signoff sim` is run first with HASP_LOOP_FORM=inputs, which only checks the corner's header and netlist and leaves them in build/lock-one-run/signoff, and benches/loop.py then runs with `--form one-run` on them. It takes about an hour of one thread and is not part of CI.

Its run at typical (schematic, the netlists of the two-run results above) locked: over the last 16 of 40 reference cycles the frequency was -0.75 ppm from 800 MHz, no detector pulse exceeded 4.90 ns, the ring edges stayed within 1.86 ps of the fitted grid, the dither was 3.69 ps peak to peak and the power 5.421 mW. It started from 11.75 ps of phase error. The closed run took 269,289 time points and 2405 s of CPU (8.9 ms a point), and the whole form 2815 s with its ring fit, aperture and two open-loop runs.
