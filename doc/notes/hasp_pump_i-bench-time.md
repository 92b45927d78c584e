# hasp_pump_i: pumps bench spent its time in gmin stepping

The pumps bench took 450 to 831 s of CPU a corner, against the minute in the architecture's Verification section (design review finding R35), and its log held one gmin-stepping note for every dc point (1677 at typical). The sign-off runs ngspice in HSPICE compatibility mode (ngbehavior=hsa), and in that mode a dc sweep solves each point as a new operating point from the junction start instead of continuing from the point before. The bench's operating point does not converge by plain Newton iteration from that start, because of the replica buffer's unity-gain loop. A nodeset on the replica node alone was enough for the pulse pump, whose vint sits at vmid, but the swept pumps carry the replica and pump nodes along with vint. So every sweep point made a failed direct attempt and then went through dynamic gmin stepping, about 260 iterations a point at typical. The tolerances played no part. With abstol, vntol and reltol at their defaults every point still needed gmin stepping.

Nodesets could not stand in for continuation. They are fixed values, and with every pump node set from the solution at vmid, 109 of the 181 points of the x1 sweep still needed gmin stepping.

The gear sweeps are now slow transient ramps of vint, one for each gear. The ramp has a corner on every 10 mV grid point, so the transient lands on each one, and it spends 100 ms a step, which leaves 4 pA of charging current in the 40 pF on vint. A transient step takes 2 to 3 iterations, and about 4.5 steps fall between grid points. Only the grid points are written for window.py, in the same format as before, and the deck writes no sweep when the ramp misses its grid by 1 uV or more, so window.py then fails the rows. The pulse and supply-step sources are held at their start values during the ramps and get their waveforms back before the pulse run.

The picoampere figures stay in dc, where no charging current reaches the ammeters. Reference loss and the idle pump's leakage with the hold closed share one sweep from 0.5 to 1.2 V in 50 mV steps, and the hold-open sweep uses the same steps. The leakage and the buffer offset rise toward both ends of that range, so the maxima are the same as on the 10 mV grid. The calibration leg is solved only at the 10 mV grid points next to vmid that its average uses. These operating points skip the direct attempt and step gmin by 3 instead of 10 (options noopiter and gminfactor=3), which took 115 iterations a point at fast against 494.

One `signoff sim` run of the bench at each corner, before and after the change, on the same netlists:

| figure, before / after | typical | slow | fast |
|---|---|---|---|
| CPU, user + system (s) | 491.3 / 33.2 | 450.3 / 36.0 | 831.3 / 30.5 |
| gmin-stepping notes in the log | 1677 / 41 | 1605 / 43 | 1749 / 43 |
| window (V) | 0.14 to 1.62 / same | 0.18 to 1.49 / same | 0.12 to 1.73 / same |
| x1 up (uA) | 0.102599 / 0.102595 | 0.103060 / 0.103056 | 0.102351 / 0.102347 |
| x1 down (uA) | 0.102262 / 0.102266 | 0.102574 / 0.102579 | 0.102046 / 0.102049 |
| x128 up (uA) | 12.8344 / 12.8344 | 12.8542 / 12.8542 | 12.8159 / 12.8159 |
| x128 down (uA) | 12.8071 / 12.8071 | 12.8249 / 12.8249 | 12.7882 / 12.7882 |
| hold leakage (pA) | 1.8008 / 1.8008 | 3.3280 / 3.3280 | 1.7100 / 1.7100 |
| push_ratio | 0.99900 / 0.99900 | 0.99914 / 0.99914 | 0.99888 / 0.99888 |

Every gear's window is the same at every corner. The pulse steps agree within 0.02 %, and the held pulse, a few nanovolts, within 0.5 %. Over all 4344 swept points the currents agree with the dc sweep within 0.46 nA, and within 0.005 % from 0.3 to 1.4 V. The idle pump's current with the hold closed now includes the 1.2 V end and reads 4.20 pA at typical against 4.09 pA, because the rounding of the old 10 mV dc sweep had left 1.2 V out there. The CPU figures vary by up to a quarter between runs on a loaded machine.
