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
| open0, open1, open2 | whole transistor deck, pumps off, 200 steps a cycle; open0 2.5 MHz below target, open2 at the check run's own vint, fs delay and divider state | vint within 20 kHz of 800 MHz, fs delay and alias divider state for the check run |
| check | whole transistor deck with 50 fF on each ck output and fs from 50 ohm with 150 ps edges | ten judged reference cycles from about 10 ps of phase error |

In both closed runs the detector is enabled halfway through a reference cycle and the pumps one reference cycle later, with the band, vint and pumps at ×1 preset. The settle run's ring is a phase integral against the 800 MHz grid, driven by the fitted Kvco_i and Kvco_p, so its step is set by what the sampler needs at each fs edge rather than by the ring.

## Judgement

The settle run passes when its last 16 reference cycles show no detector pulse over 8 ns, a fitted frequency within 50 ppm of 800 MHz, and ring edges within ±25 ps of the fitted grid. The check run passes when every judged cycle has one feedback edge within a sample (8 ns) of its reference edge, the detector pulses and the excursion of vprop - vpref follow the sign of the phase error until the pulses first reverse, the error has shrunk by then, and at least five judged cycles start at or after that reversal. `locked` is 1 only when both runs pass. The phase error of each cycle is taken from the sampler's aperture and the alias edge that the feedback edge came from, and the same model aligns the run. `dither_pp_ps` and `power_mw` are taken over the check cycles from the first reversal on, and are not printed when there are fewer than five of them.

## Results and cost

The figures of each run at each corner, and the CPU time of each run, are in the README's section on the transistor loop.

## The one-run form

`make lock-one-run` runs the whole transistor deck from about 10 ps of phase error for 40 reference cycles at typical and judges the last 16 with the lock criterion. `signoff sim` is run first with HASP_LOOP_FORM=inputs, which only checks the corner's header and netlist and leaves them in build/lock-one-run/signoff, and benches/loop.py then runs with `--form one-run` on them. It takes about an hour of one thread and is not part of CI.

Its run at typical, on the netlists of commit cada2f2, locked. Its figures and CPU time are in the README.

## Margin at slow

The check run aims at 10 ps. The x1 step with the integral path is about 2.0 to 2.3 ps a cycle, so 10 ps takes five one-sided cycles to cross, and the first reversal then leaves five of the ten judged cycles. A start 1.76 ps past the aim left only four at slow. A third open-loop run now aligns the check run to within 0.32 ps of its aim at every corner, and slow locks with five cycles after its reversal (note on the check run's alignment). The aim stays at 10 ps, because a smaller aim would ease the check.
