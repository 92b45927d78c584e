# Behavioural divider flops that leak through the clock edge

The settle run of the loop bench replaces div5 and the alias divider with smooth B-source views (benches/loop_views.py). Each flop is a master and a slave node, each a 1 fF capacitor charged towards its input through a 10 ps time constant while its clock gate is open.

## What was seen

In the first calibration run of the views alone at typical (views_cal0, no transistors), the div5 view gave one strobe_early pulse and then lost count: clk_ref never rose above 0.12 V and the flop nodes settled to fractions such as 0.09, 0.57 and 0.86 instead of 0 or 1. The bench stopped with "ref does not follow its clock within 2 ns".

## Cause

Both gates were tanh functions of fs about the same level (half the supply), so during each fs edge the master and the slave were open together for a few picoseconds. With a 10 ps time constant the slave picked up about 9% of the master's new value on the wrong edge. The views have no regeneration, so the fractions added up from cycle to cycle until the state decode was meaningless.

## Fix

The master opens above 70% of the clock swing and the slave below 30%, so at the 150 ps fs edge they are never open together and every transfer completes. The extra delay of the 30% threshold is taken up by the output stage, whose time constant the bench calibrates on the views alone. After the change the calibration run matched the transistor delays of ref, strobe_early, strobe_late and fb (400, 387, 383 and 375 ps at typical) to within 0.1 ps.
