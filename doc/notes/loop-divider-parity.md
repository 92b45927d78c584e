# Alias divider state at the start of a loop run

At 800 MHz (k = 9) the alias divider halves a 50 MHz alias, so it passes every other alias edge. Which of the two it passes is set by its state at the operating point and by how many alias edges arrive before the judged cycles. The loop bench aligns each closed run by delaying fs, and a delay of fs moves the phase error only within one ring cycle (1.25 ns), because a delay of a whole ring cycle leaves every sampler decision unchanged.

## What was seen

In the first settle run at typical (fitted ring, div5 and alias divider, other blocks on transistors), the open-loop run had a phase error of -1253 ps, and fs was delayed by 1207 ps to aim at +40 ps. The closed run started at -1210 ps instead. Its feedback edge sat 19.75 ns before the reference edge, the detector gave one-sided 19.75 ns DOWN pulses, and after 48 reference cycles the ring was still slewing (-497 ppm, pulses up to 12.4 ns), so the settle run did not lock.

## Cause

The divider passed the other alias edge, so the error was the aim less one ring cycle. No delay of fs can reach the aim from there, because the divider's parity is a discrete state that a shift of timing does not change.

## Fix

The bench now makes two open-loop runs before each closed run. The first, undelayed, gives the delay. The second, with fs delayed, shows which alias edge the divider passes. When it is the other one, the closed run starts the divider in its other state: the settle run sets the view's flop with .ic, and the check run sets .ic on every internal node of the transistor alias divider to the values that the second open-loop run shows one alias edge later. The second run also trims the delay by the residual error within the cycle.

## div5 at a metastable operating point

At fast (ff, 1.89 V, -40 °C) the first check run with the alias divider started in its other state stopped with "check run has 9 of 10 judged reference cycles". Its operating point had clk_ref low, while both open-loop runs had started with clk_ref high, so its reference edges came at 15, 55 and 95 ns against 38.4 and 39.0 ns in the open-loop runs. The enables, placed halfway between the open-loop runs' reference edges, fell 4 ns after reference edges of the check run, and the alignment no longer held.

At that corner ngspice's operating point leaves every flop node of div5 at 0.883 V, half the supply (for example q0, q1, q2, f0_m and f0_s), and the counter falls out of that balance in the first nanoseconds on numerical accident. Any change to the deck, such as an .ic on the alias divider or an extra saved node, can move the reference phase by whole fs periods between runs that should agree. Pinning each run's div5 to the first run's starting values does not help, because those values are the balance point itself: a rerun at fast with that pin started its second open-loop run with a reference edge at 0.47 ns and then at 39.3 ns, against 14.4 and 54.4 ns in the first.

The bench now starts div5 and the alias divider in every whole-deck run from the settled state that the dividers fit run shows with fs low and alias high, and the check run fails when its detector enable is not mid-cycle between its own reference edges (see the note on the divider start state in the whole-deck runs). A div5 whose operating point is a definite state, as required of the bias block by design review finding R14, would remove the hazard at its source.
