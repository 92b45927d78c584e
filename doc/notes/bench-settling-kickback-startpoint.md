# Settling of the kickback and startpoint benches

## What was seen

The kickback bench took 538 to 623 s of CPU a corner and the startpoint bench 259 to 328 s, too much for design review finding R35, which asks every bench to stay far under its time-out and the whole sign-off run within 300 CPU-minutes. Most of it went on start-up that had ended long before the judged windows. The kickback bench opened its twelve fs cycles at 200 ns in both judged runs and searched the band from band 8 in three or four 80 ns probes. The startpoint bench ran the whole deck for 200 ns to take its settled frequency over 32 cycles from 150 ns.

## Settling measured

The phase of the ph0-ph4 crossings was compared with the grid fitted to the late part of each run (ps, fs held in the kickback deck). The kickback runs are the bench's former 299 ns runs with .ic on ph0 and ph4 only (grid from 200 ns), and its present 121 ns runs from the fundamental-mode snapshot that the startpoint deck uses (grid from 60 ns). The startpoint runs are the bench's deck run for 200 ns with its waveform written (grid from 120 ns).

| Deck, corner | 5 ns | 10 ns | 15 ns | 20 ns | 24 ns | 30 ns |
|---|---|---|---|---|---|---|
| kickback, ph0 and ph4 set, typical | 44.3 | 8.07 | 1.44 | 0.25 | 0.059 | -0.023 |
| kickback, ph0 and ph4 set, slow | 44.4 | 9.81 | 2.09 | 0.42 | 0.115 | -0.009 |
| kickback, ph0 and ph4 set, fast | 41.3 | 6.14 | 0.89 | 0.13 | 0.005 | 0.006 |
| kickback, snapshot, typical | 5.25 | 1.03 | 0.16 | 0.018 | -0.023 | -0.027 |
| kickback, snapshot, slow | 1.24 | 0.40 | 0.077 | 0.018 | -0.007 | -0.016 |
| kickback, snapshot, fast | 8.02 | 1.26 | 0.19 | 0.045 | 0.002 | 0.020 |
| startpoint, typical | 5.65 | 1.20 | 0.19 | -0.007 | 0.002 | -0.038 |
| startpoint, slow | 0.80 | 0.38 | 0.10 | 0.040 | 0.030 | 0.003 |
| startpoint, fast | 9.33 | 1.50 | 0.17 | 0.053 | -0.018 | 0.012 |

Values of a few hundredths of a ps are the floor of the crossing times at these steps. With ph0 and ph4 set, the kickback residual with fs held reaches that floor from a window start of 32 ns at every corner, and at 24 ns it is still 0.107 and 0.140 ps at typical and slow. From the snapshot it reaches the floor from 24 ns (0.030, 0.022 and 0.037 ps), while from 20 ns it is 0.043 and 0.060 ps at typical and fast.

With fs running the ring's frequency wanders by 1 to 2 kHz over 100 to 150 ns. In the 299 ns runs the kickback figure therefore moves with the window's start, from 32 to 200 ns, over 0.028 to 0.054 ps at typical, 0.029 to 0.051 ps at slow and 0.077 to 0.130 ps at fast. An early window shows the same spread as a late one.

In the startpoint deck the frequency over 32 cycles from 50 ns lies +0.19, -0.38 and -0.41 kHz (+0.25, -0.49 and -0.51 ppm) from the one over 32 cycles from 150 ns, at typical, slow and fast, by the deck's own measures. The 32-cycle frequency from any start between 30 and 120 ns lies within 1.3 kHz of it.

## Fix

The kickback deck now starts the ring from the snapshot of its fundamental mode on all eight phases, and both judged runs open their window at 24 ns, on the same fs phase as before, and stop one ring cycle after it. The band search starts from the band that the supply points to (12 at 1.71 V, 7 at 1.89 V, 9 otherwise) and steps by one band, so it usually needs two probes, which now run 28 ns and fit at least 10 cycles from 8 ns. The probes still choose the band. The bench prints its own CPU, ngspice included, as cpu_s.

The startpoint deck stops at 100 ns and takes its settled frequency over 32 cycles from 50 ns. The early window still starts 20 ns after the operating point. As before, the ring must run at 640 MHz or more for the settled window to fit.

## Result

Before means the benches as they stood before this change. Each bench was run one at a time with `/usr/bin/time -f "%U %S %e" signoff sim signoff/hasp.toml BENCH --corner C --out /tmp/BENCH_X_C`, while other simulations shared the machine. CPU is user plus system time. The same startpoint deck took 88 s at slow in one run and 146 s in another, so CPU figures taken at different times can differ by a factor of up to 1.7. The time points of each judged run do not depend on the load.

| Corner | Band | kickback, fs running (ps) | kickback, fs held (ps) | Judged runs (time points) | CPU (s) |
|---|---|---|---|---|---|
| typical, before | 9 | 0.054 | 0.037 | 47,331 and 46,875 | 538 |
| typical, after | 9 | 0.045 | 0.030 | 19,237 and 19,052 | 177 |
| slow, before | 12 | 0.042 | 0.016 | 47,406 and 46,817 | 581 |
| slow, after | 12 | 0.040 | 0.022 | 19,266 and 19,031 | 163 |
| fast, before | 7 | 0.110 | 0.036 | 48,810 and 48,419 | 623 |
| fast, after | 7 | 0.129 | 0.037 | 19,837 and 19,681 | 171 |

The ring runs at the same frequency as before within 1 kHz at every corner. The figure at fast moved by 0.019 ps, within the spread above.

| Corner | Band | From 20 ns (MHz) | startpoint_error before (%) | startpoint_error after (%) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| typical | 9 | 786.43 | 0.000049 | 0.000025 | 259 | 151 |
| slow | 12 | 784.71 | 0.000049 | 0.000098 | 292 | 146 |
| fast | 7 | 811.09 | 0.000355 | 0.000304 | 328 | 185 |
