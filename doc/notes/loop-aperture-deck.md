# Sampler aperture on a short deck

The loop bench judges the check run's phase errors against the sampler's aperture. It was found on the ring deck (bias, drawn ring, eight buffers, sampler and prescaler, fs running, the ring detuned by vint) with 160 decisions and up to four probes of the detune, which took 652 to 722 s of CPU a corner, a quarter of the bench.

## Short deck

The aperture now comes from the sampler, the two buffers whose taps feed it and the fs wire, with the two ring phases that those buffers read replayed from 50 ohm as a sum of twelve harmonics. The harmonics are taken from the bench's own ring fit run nearest the target, against the rising crossing of ph0 - ph4, so the replayed ring has the drawn ring's edges at that corner. The drive frequency is exact, so no probe of the detune is needed. At slow the buffers' taps crossed 210.33 and -454.13 ps from the ring's crossing on the short deck against 210.34 and -454.12 ps on the ring deck with fs running, so the buffers see the same input. div5's fs input, one small inverter, moved the aperture by 0.6 ps at typical through 50 ohm, and it is left out.

## Gaps in the first sweep

The first short deck kept the old sweep: 160 decisions with the ring 400 kHz above 800 MHz. Each fs edge then sees the ring 0.4032 cycle later, so the decisions form five combs, each covering half the cycle. Near the decision edges they fell in clusters, with a gap of 16 ps around the rising edge at slow, and the fit put the aperture in the middle of the gap: 33.8 ps, against 26.9 ps (gap 4.6 ps) from the ring deck. The check run at slow then turned from UP to DOWN at -4.28 ps by that aperture, its pulses stayed UP through two cycles with errors of -0.56 and -2.94 ps, and its sign test failed.

## Fix

Two runs of the short deck, 41 and 101 decisions:

- The first drives the ring at fs times (6 + 16/41), so its 41 decisions fall evenly over the cycle, 0.0244 cycle apart. The fit gives the aperture and duty within half of that.
- The second drives the ring at the target plus fs times 0.002/5, so every fifth decision walks 0.002 cycle (2.5 ps at 800 MHz). The waves' starting phase, set from the first run's phases, puts that walk across ±0.02 cycle of the edge that makes the rising alias edge (the rising decision edge for a positive alias, the falling one for a negative alias). measure.decision_edge takes the middle of the step in the decisions there, and fails if they change more than once or the step lies in a gap.

On the drawn ring the aperture is then 23.1, 30.0 and 18.1 ps at typical, slow and fast (first run 16.2 to 16.9 ps at every corner), for about 45 s of CPU a corner.
