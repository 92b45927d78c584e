# Reference-loss bench: tests of the count

The reference-loss bench counts reference periods from the last falling fs edge until both pumps stay below 1 % of their on current with ref_lost high. The count is made by the control block of the bench deck, and tests/test_refloss.py runs that control block unchanged on stand-ins for the divider, detector, bias and pumps (tests/cases/refloss_standin.sp). The stand-ins never reach the product netlists.

## How the stand-ins give a known answer

The stand-in divider makes ref on the falling fs edges, 2 ns late, and passes fs to the stand-in detector on its strobe_early pin. The detector charges a timer at 1 mV/ns from every falling fs edge, so it can raise ref_lost and cut up or dn at set delays after the last fs edge (t_lost, t_up and t_dn). Each pump follows up minus dn through a first-order lag, so its current falls to 1 % at tau·ln(100) after the cut. The expected count is therefore the latest of t_lost and the cut plus tau·ln(100) for the slower pump, divided by 40 ns.

| Case | What it checks |
|---|---|
| proportional pump last, up cut first and dn cut first | the count of each direction, and that the up and dn figures are not exchanged |
| integral pump last | the later of the two pumps sets the count |
| ref_lost last | ref_lost is part of the end condition |
| ref_lost dips after the up pumps settle | the last settling is taken, not the first |
| pumps never cut, pumps left at 2 % | no figure is printed |
| ref_lost never rises, ref_lost high from the start | no figure is printed |
| pump currents reversed, no integral pump current | no figure is printed |
| no reference edge | the deck stops with exit code 1 |

The known cases must agree within 0.005 periods (200 ps). The run's time step limits the interpolation to about 0.002 periods. A count taken from the last ref edge instead of the last fs edge is off by 0.05 periods in the up case and 0.8 periods in the dn case, and a 2 % threshold moves the count by tau·ln(2).

## Fault found: a zero on current passed the sign check

With the integral pump's current set to zero in the stand-in, the up case passed the check on the sign of the on current. The zero current measured about 1e-17 A, and in that run its sign happened to match. The case failed only later, because no current can fall below 1 % of zero. A missing pump current could therefore pass the on-window checks whenever the noise had the right sign.

The bench now rejects an on current below 1 nA before it checks the sign, and prints that an on current is below 1 nA. In this bench the transistor pumps deliver about 8 µA (pump_p) and 0.1 µA (pump_i) at typical, slow and fast, so the floor does not bear on them. After the change, `signoff sim signoff/hasp.toml refloss` on the schematic gave the same figures as before:

| Corner | refloss_up | refloss_down |
|---|---|---|
| typical | 5.13 periods | 4.33 periods |
| slow | 7.33 periods | 6.53 periods |
| fast | 3.63 periods | 2.83 periods |
