# Check run at slow on the drawn ring

On the drawn ring the check run at slow starts 10.25 ps from its aim's zero (aim 10 ps, decision point +1.83 ps), and its error falls by 1.54 ps a reference cycle. The first reversal comes in cycle 6, which leaves four of the ten check cycles after it against the five that the lock criterion asks for, so `locked` is 0 at slow and the dither, which is taken only after the reversal, is not printed.

The slew is set by the x1 proportional step on the 800 MHz band (1.79 ps in the model, 1.86 to 1.88 ps in the gains bench) less the drift of the check run's own frequency error (-10.3 kHz predicted by the open-loop runs, about 0.4 ps a cycle). With 800 MHz on band 12 of the drawn ring at slow, the step sits at the low end of its 1.84 to 2.16 ps row, and ten cycles from 10 ps then leave no room. On the schematic the 800 MHz band was 9 and the run reversed in cycle 5.

Not done in this release: the open-loop runs leave the check run's frequency within 20 kHz, and a third vint step from the open2 run's measured frequency would take the drift out. The step could also be centred higher in its row at slow alone by a pump current that follows the band, which the proportional legs already do for Kvco_p.

## Outcome

The check run now presets vint to within 2.5 kHz by the measured open-loop frequency at its own fs delay and aims at 2.5 measured x1 steps (note on the two-run transistor loop bench, margin). At slow (`signoff sim` of bench loop) it started at 4.73 ps against an aim of 4.47 ps, reversed in cycle 3 and kept seven cycles after it, with 2.39 ps of dither.
