# Jitter estimate: the kick transients

## Failure

The ISF and .noise estimate (benches/jitter.py, called by the model bench) took 523 s of CPU at typical and 492 s at slow, against a plan of 8 minutes for the whole model bench at a corner. Almost all of it was one kick transient of 704 ns at 200 steps a cycle (111,212 time points), with 32 phase kicks 12 cycles apart and three kicks on each control line 24 cycles apart. The .noise runs took about 5 s.

## Cause

Each phase kick waited nine cycles before its shift was read, for a pctl tail that settles within a few cycles. Reading the same run's shifts from one cycle after each kick moved the ISF's rms by 2.3 % at typical. The control kicks waited 18 cycles each, although only the pctl kick has a tail that long (a time constant of about 2.6 cycles at typical and 3 at slow).

## Fix

The estimate now runs two transients at 200 steps a cycle, 28,578 time points in all:

| Run | Kicks | Read from |
|---|---|---|
| control, 65 ns | one on pctl, then one on nctl 18 cycles later | 15 cycles after the pctl kick, 5 after the nctl kick |
| phase, 114 ns | 32 phase kicks two cycles apart, at (k + 0.5)/32 of the cycle of node k mod 8 | one cycle after each kick |

The control run's fit gives the grid on which the phase kicks are placed. The phase kicks are taken in order of where they fall in ph0's cycle, so each follows the one before by two cycles or a little more. Both runs fit the edges from 25 ns on.

## Hazards met on the way

- A placing run at 50 steps a cycle measured the period 0.24 % long. Over the kick train this moved the later kicks onto the positions of earlier ones, so pairs of kicks landed together. The same coarse step read the pctl and nctl shifts 3 % and 8 % off those at 200 steps. Every run therefore stays at 200 steps a cycle.
- The drawn ring's eight nodes do not give quite the same ISF. Where the ISF is flat, neighbouring points of the old run that fall on different nodes differ by up to 0.05 in Gamma, far more than the fit's noise. Two runs with 24 phase kicks, on other nodes at other points of the cycle, moved the ring's share by 1 % and 6 % at typical, so the 32 positions and their nodes are kept as they were.
- Edges between 20 and 25 ns still carry the start-up, whose period is off by 90 to 10 ppm there. Fitted with them, the one pctl kick read 2.7 % high at slow. From 25 ns on it reads within 0.3 %, and the phase fit's residual fell from 22 to 5 fs.
- The dc of the ISF trades against the fitted period and drift over a long train. Refitting the old 704 ns run with a drift polynomial of order 1 to 5 moved Gamma_dc from -0.061 to -0.003 at slow and the ring's decision error from 2.48 to 2.71 ps. The same refits of the new 114 ns run move Gamma_dc by 0.02 and the ring's figures by under 0.5 %.

## Results

`signoff sim signoff/hasp.toml model` on the drawn ring, before and after the change. The phase noise is free-running at 1 MHz, and the decision error and integrated jitter are for the plan's loop at sigma_d = 4.5 ps, because the decision jitter has no operating point (note on the ring's bias-path noise).

| Figure | Typical before | Typical after | Slow before | Slow after |
|---|---|---|---|---|
| Gamma_rms | 0.5303 | 0.5365 | 0.4853 | 0.4736 |
| Gamma_dc | -0.0195 | 0.0175 | -0.0608 | 0.0130 |
| pctl, nctl sensitivity (rad/fC) | -0.0741, 0.0273 | -0.0740, 0.0274 | -0.0592, 0.0235 | -0.0594, 0.0232 |
| phase noise at 1 MHz, ring / bias / pumps (dBc/Hz) | -101.82 / -75.07 / -135.68 | -101.72 / -75.08 / -135.68 | -101.97 / -76.45 / -135.99 | -102.37 / -76.43 / -135.99 |
| decision error, ring / bias (ps rms) | 2.667 / 57.846 | 2.701 / 57.777 | 2.711 / 53.635 | 2.590 / 53.805 |
| integrated jitter, ring / bias / total (ps rms) | 2.591 / 57.297 / 57.374 | 2.625 / 57.229 / 57.307 | 2.634 / 53.095 / 53.177 | 2.518 / 53.263 / 53.340 |
| ISF and noise (s of CPU) | 523.0 | 121.3 | 491.6 | 85.4 |

Every other figure of the bench came out the same. The pumps, fs and dither figures do not depend on the kicks. The slow runs before and after were made under different loads of the machine (the unchanged band runs took 151.5 s and 103.9 s), so their CPU times compare only through the time points.

The ring's share at slow is 4.5 % lower than before (0.40 dB in phase noise). That lies inside the spread of the old run's own refits above (2.48 to 2.71 ps), and the bias path, which carries over 99 % of every total, agrees within 0.3 %.
