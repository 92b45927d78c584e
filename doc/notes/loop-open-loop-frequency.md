# Open-loop frequency of the whole deck

The check run is preset to within 2.5 kHz of 800 MHz by the measured frequency of open-loop runs of the whole transistor deck. Two effects made that measurement wrong by more than the tolerance, and both are taken out of the loop bench.

## Start-up tail

The ring starts from a snapshot of its mode and the deck from ngspice's operating point. Against the grid that the ring settles to, its phase stands about 6 ps off at 5 ns, 1.7 ps at 10 ns, 0.3 ps at 20 ns and under 0.05 ps from 30 ns (three open-loop runs of 120 ns at typical, fs delays 0.1 and 1 ps apart). A frequency fitted from 20 ns to 47 ns took that tail for a frequency error and read +4 to +9 kHz, where the same runs read within ±0.2 kHz of one another from 47 ns on. With the 20 ns start, five open-loop runs at typical never brought the measured frequency within 2.5 kHz.

The whole deck's open-loop runs now fit the frequency from 35 ns. The check run's first judged reference edge comes at about 31 ns, where the tail is under 0.05 ps, so the judged error is not affected.

## Solver step pattern

With the frequency fitted from 35 ns, runs that differ only by a fraction of a picosecond of fs delay still read up to about 40 kHz apart. The step setting was exactly 200 steps a cycle of 800 MHz, and every fs edge is a breakpoint, so where the solver's steps fall against the ring's edges depends on the fs delay, and the trapezoidal error of the ring's frequency (about 80 ppm at this step) moves with it. A change of vint of a few hundred microvolts moves the ring's phase against the fs edges as well: in one run 283 µV moved the frequency by 76 kHz against 35 kHz from the ring's gain. Measured at typical on one open-loop deck, fitted from 35 to 51 ns:

| Change from the reference run | Frequency offset (kHz) |
|---|---|
| none (fs delay 1073.15 ps, vint 1.006267 V) | -28.8 |
| vint 12 µV higher | -29.9 |
| a breakpoint added at 11.3 ns by a source that drives nothing | -18.9 |
| fs delay 0.1, 0.25, 0.5, 1.0, 1.5 and 2.5 ps later | -19.8, -20.2, -8.6, +0.1, +15.6, +15.4 |
| steps of 6.2187 ps (201 a cycle) in place of 6.25 ps | -12.3 |

At 200 or 201 steps a cycle every ring edge within one fs period falls at the same place against the steps that restart at each fs edge, so their errors add. At 200.5 steps a cycle they alternate between two places, and the same four fs delays (0, 0.5, 1.0 and 1.5 ps later) read -6.8, -12.0, -10.3 and -10.6 kHz, a spread of 5 kHz against 44 kHz (at 200.25 steps, 15 kHz). Every whole-deck run of the loop bench now steps at a 200.5th of the target's cycle, which costs 0.25 % more steps. Smaller steps would shrink the effect as the square of the step, at a cost the bench cannot carry within its time.

What spread remains is still larger than the 2.5 kHz preset, so the open-loop runs find the fs delay first and then step vint at that delay, and the last open-loop run and the check run are the same deck up to the enable (a delay change of more than 1 ps starts the vint steps again). The figure `check_offset_khz` is the last run's measured offset.

After the enable the check run's own pulses and breakpoints move its steps again, so its frequency between pulses can differ from the open-loop figure. The model that the agreement compares with starts from the check run's own frequency, fitted in the windows from 25 to 35 ns after each reference edge up to the first zero crossing (`check_quiet_offset_khz`). The ring's frequency follows a pulse's vprop reply with a lag: in the check run at slow it stood 130 kHz up from 8 to 16 ns after an UP pulse and 36 kHz up from 16 to 25 ns, while vprop - vpref had fallen to 1.1 mV and 54 µV, and it came within a few kilohertz of its open-loop figure from 25 ns until the next cycle's pulses. A first window from 16 ns read +13.6 kHz there, and the model then slewed 2.54 ps a cycle against the check run's 1.95.
