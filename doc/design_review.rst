Design review
=============

The plan was reviewed before any circuit design by reviewers who read only the specification, the plan and the locked rows. Each finding below was shown with a failing case and fixed in the plan. The table keeps the project's own record: the case, its severity, the fix, and the run that covers it. "Built" means the fix is in the circuits of this release, "to come" that the part it lives in is not built yet.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A 6.25 MHz hand-over error takes 8.3 us or more to pull in through the x1 integral path, so cold start reaches 33 to 42 us.
     - high
     - Binary gears in both pumps (pump_p to x32, pump_i to x128) and a ladder from (x32, x128) to (x1, x1) in TRACK.
     - model cold start at every corner and target (to come)
     - gears built, ladder to come
   * - R2
     - Bandwidth estimated as Kp fref / 2 pi gives 3.3 MHz in the sampled loop, over the 2.5 MHz limit.
     - high
     - 2.0 ps and 1.5 kHz per 4 ns pulse, proportional step within 8 % over corners, Kp and Ki trimmed together.
     - model bandwidth and peaking rows (to come)
     - pump currents built, model to come
   * - R3
     - A fixed relock schedule after standby settles in 2.5 to 2.9 us, over 1.2 us.
     - high
     - pump_p steps down from x32 with W = 4 after wake, pump_i stays at x1, guarded hold switch, alias divider keeps its state, pumps start one cycle after the detector.
     - model relock row (to come)
     - hold switch and static alias divider built, logic to come
   * - R4
     - A calibration gain re-measured from quantised counts can be zero, so a reachable target ends in FAIL.
     - high
     - The TUNING gain is never re-measured, and the first step comes from a 128-cycle count.
     - logic bench cases at 0.85 and 1.15 of the true gain (to come)
     - to come
   * - R5
     - A 12 % margin of the top band at slow becomes 717 MHz after extraction, so 775 and 800 MHz fail calibration.
     - high
     - Estimated wire loads in the ring schematic and band 15 at slow of at least 1000 MHz there.
     - ring band bench at slow (the figure is in the datasheet); range rows on the drawn ring (to come)
     - built in the schematic
   * - R6
     - fs stops in an UP cycle, so UP stays on and the ring runs away with locked still set.
     - high
     - An RC reference-loss timer in the detector turns both pumps off without a clock.
     - reference-loss rows of the project's configuration at every corner
     - built
   * - R7
     - After a long standby at 105 C leakage moves the ring across the alias zero and it locks on the wrong M.
     - medium
     - Standby over 100 us wakes through BAND, and a 32-cycle count confirms the frequency after a loss of lock.
     - logic bench cases (to come)
     - to come
   * - R8
     - A preset from another deck, or a change of step setting, puts the transistor loop outside its 40 kHz hold range.
     - high
     - The loop bench finds its preset vint on the whole transistor deck at the closed run's own 200 steps a cycle, to within 20 kHz.
     - loop bench (benches/loop.py), lock rows
     - bench built, not yet in the sign-off configuration
   * - R9
     - pump_p current returning into vmid makes the proportional path positive feedback.
     - medium
     - pump_p returns to its own vpref, which the V-to-I's proportional input reads.
     - loop bench (sign of the proportional path); pump bench
     - built
   * - R10
     - A vmid 10 % high uses up the margin of the control window.
     - medium
     - vmid and vpref are vdda/2 from equal kit-resistor dividers, within 3 %.
     - bias bench
     - built

Second review of the plan
-------------------------

These cases were found later by reading the plan. Each was checked against the design as it stands, by simulation where the part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Finding
     - Status
   * - S1
     - After calibration at -40 C, the die warms to 105 C in lock and the ring drifts out of the part of the vint window that calibration left.
     - Holds, and the first cut was far worse: with the beta multiplier's current, band 8 ran at 589 MHz at -40 C and 1087 MHz at 105 C. The ring now has its own reference that falls with temperature. The drift from -40 to 105 C on one band is -3.4 MHz at typical, +17.3 MHz at slow and -2.1 MHz at fast, against 13 MHz (drift rows of the project's configuration).
     - fixed at typical and fast, open at slow and listed
   * - S2
     - With W = 8, lock (32 cycles without a wide flag) can be declared before the ladder reaches (x1, x1).
     - Holds for the plan. The lock count must start only when both pumps are at x1.
     - rule in the control description, logic to come
   * - S3
     - A TARGET written during standby can wake into TRACK and lock at the old frequency.
     - Holds for the plan. A write or recalibrate during standby must send the next wake through BAND.
     - rule in the control description, logic to come
   * - S4
     - At 575 MHz the same pulse gives a 40 % larger phase step in picoseconds and the bandwidth reaches about 3.1 MHz.
     - Holds for the plan. Pump currents must scale with the target code, and the model must report the worst of 575 and 800 MHz.
     - rule in the model description, model to come
   * - S5
     - Standby entered from TRACK wakes with pump_i at x1, which is far too slow to remove the remaining frequency error.
     - Holds for the plan. Only standby from LOCKED keeps the frequency as held, and a wake after standby from TRACK uses the acquisition ladder.
     - rule in the control description, logic to come
