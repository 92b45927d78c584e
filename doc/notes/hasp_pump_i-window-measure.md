# hasp_pump_i: window rows blind to reversed currents

The first window measurement lived in the control code of the pumps bench (benches/blocks/pump_i.sp). It marked a point bad where the UP and DOWN currents differed by more than 10 % of their signed mean, and it swept vint only from 0.3 to 1.5 V. Both currents reversed give a negative mean, so no point was ever bad, and a pump at half its current passed as well. Every corner printed 0.30 to 1.50 V (0.30 to 1.49 V at slow), which were the ends of the sweep and not edges of the pump (design review finding R16).

The deck now sweeps vint from 0 V to the supply in 10 mV steps at each of the eight gears and writes every sweep to window_code0.dat to window_code7.dat in its run folder. benches/window.py runs after the deck and judges each point. A point is good only when both currents flow the right way, each lies within 30 % of its gear's nominal (0.1 uA times the gear, from the architecture's Loop budget) and the two agree within 10 % of their mean. The window of a gear is the run of good points around vmid. A gear whose point next to vmid fails has no window, and then the script prints no figures and exits 1, so both rows fail. A missing, truncated or unreadable sweep fails the same way.

The script prints the worst gear's edges with a flag for each:

| figure | meaning |
|---|---|
| window_low_v, window_high_v | lowest and highest good vint of the worst gear (V) |
| window_low_at_sweep_end, window_high_at_sweep_end | 1 when that figure is the end of the sweep, 0 when a failing point lies beyond it |
| window_low_gear, window_high_gear | gear that sets each figure |

With the capacitor split between vdda and vss, the pumps bench gives these windows on the schematic, one `signoff sim` run of the bench at each corner. Every edge is a measured one, and x128 sets both. The x1 gear alone holds from 0.07 V to within 0.05 to 0.07 V of the supply.

| corner | window (V) | edges | x1 up / down (uA) | x128 up / down (uA) |
|---|---|---|---|---|
| typical | 0.14 to 1.62 | measured | 0.103 / 0.102 | 12.83 / 12.81 |
| slow | 0.18 to 1.49 | measured | 0.103 / 0.103 | 12.85 / 12.83 |
| fast | 0.12 to 1.73 | measured | 0.102 / 0.102 | 12.82 / 12.79 |

The tests in tests/test_window.py feed reversed, halved, doubled and mismatched currents in both orders, windows that close inside the sweep on different gears, and broken files.
