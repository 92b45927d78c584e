# The two-run transistor loop bench

The whole transistor deck costs about 7 to 15 ms a time step, so a closed run that settles from a phase error and holds lock for 16 reference cycles does not fit a corner in 30 minutes. benches/loop.py (bench loop in signoff/hasp.toml, `make lock` at typical) therefore uses the two-run form at every corner. Every run is limited by counts of steps, cycles and runs, uses `.options method=trap bypass=0` and one thread, and is made by the bench itself at the corner it is given, so no result is shared with another bench.

## Runs

| Run | Deck | What it gives |
|---|---|---|
| ring fit (4 to 8) | bias, ring, eight buffers, sampler and prescaler on transistors, fs held low, 100 steps a cycle | band nearest the target at vint = vmid, Kvco_i as the secant from vmid to a run toward the target, Kvco_p (20 mV), the preset vint, the taps' shape and delay, and the harmonics of ph0 and ph4 |
| aperture_coarse, aperture_fine | the sampler with its two buffers, div5 and the alias divider, ph0 and ph4 replayed from 50 ohm; 41 decisions spread over the cycle, then 101 with every fifth walking 0.002 cycle across the decision edge | the sampler's aperture against the ring phase |
| dividers fit | div5 and alias divider on transistors, loaded by the detector | output delays, edge rates, the div5 output pattern and the dividers' starting state for the whole deck |
| view calibration (2) | the divider views alone | view delays matched to the transistors |
| settle_open0, settle_open1 | settle deck, pumps off | fs delay and alias divider state for the settle run |
| settle | bias, sampler, detector and both pumps on transistors; ring, div5 and alias divider as fitted B-source views; 50 ps steps | settling from about 40 ps of phase error, then 16 held cycles judged by the lock criterion |
| open0, open1 | whole transistor deck, pumps off, to 43 ns | fs delay and alias divider state that put the first judged cycle at its aim |
| open2 and on (up to four) | the same to 51 ns, at the check run's fs delay | vint within 2.5 kHz of the target by the frequency fitted from 35 ns; the delay moves again only on a miss of its aim over 1 ps |
| check | the last open-loop run's deck with 50 fF on each ck output, fs from 50 ohm with 150 ps edges, detector and pumps enabled | ten judged reference cycles from 2.5 x1 steps of phase error |

In the settle run the detector is enabled halfway through a reference cycle and the pumps one reference cycle later. In the check run div5 starts in the state that makes its first reference edge on the fourth falling fs edge, about 31 ns in, and the detector and pumps are enabled together 20 ns before it, halfway between edges, so no pulse is cut short and the first judged cycle is that first edge. The whole-deck runs step at a 200.5th of the target's cycle (note on the open-loop frequency of the whole deck). The settle run's ring is a phase integral against the target's grid, driven by the fitted Kvco_i and Kvco_p, so its step is set by what the sampler needs at each fs edge rather than by the ring.

## Judgement

The settle run passes when its last 16 reference cycles show no detector pulse over 8 ns, a fitted frequency within 50 ppm of 800 MHz, and ring edges within ±25 ps of the fitted grid. The check run passes when every judged cycle has one feedback edge within a sample (8 ns) of its reference edge, the detector pulses and the excursion of vprop - vpref follow the sign of the phase error until the pulses first reverse, the error has shrunk by then, and at least five judged cycles start at or after that reversal. `locked` is 1 only when both runs pass. The phase error of each cycle is taken from the sampler's aperture and the alias edge that the feedback edge came from, and the same model aligns the run. For a negative alias the rising alias edge comes at the aperture's other decision edge and a late ring gives an early alias edge, which the error takes into account. `dither_pp_ps` and `power_mw` are taken over the check cycles from the first reversal on, and are not printed when there are fewer than five of them.

## Results and cost

The figures of each run at each corner, and the CPU time of each run, are in the README's section on the transistor loop.

## The one-run form

`make lock-one-run CORNER=c` runs the whole transistor deck from about 10 ps of phase error for 40 reference cycles at the corner and judges the last 16 with the lock criterion. `signoff sim` is run first with HASP_LOOP_FORM=inputs, which only checks the corner's header and netlist and leaves them in build/lock-one-run/c/signoff, and benches/loop.py then runs with `--form one-run` on them. It takes about 40 minutes of one thread and is not part of CI. Its runs at typical and slow locked; their figures and CPU time are in the README.

## Margin

The check run used to aim at 10 ps, exactly five x1 steps, and at slow on the drawn ring it reversed in cycle 6 and kept four cycles against five. It now aims at 2.5 of the corner's measured x1 steps (from the settle run's proportional gain and the ring fit's Kvco_p), so that the first reversal comes in the fourth judged cycle, and the project's row loop_alignment holds its start within ±1.5 ps of that aim (design review findings R24 and R31). The count, sign and five-cycle criteria are as before.
