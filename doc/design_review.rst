Design review
=============

The plan was reviewed before any circuit design by reviewers who read only the specification, the plan and the locked rows. Each finding below was shown with a failing case and fixed in the plan. The table keeps the project's own record: the case, its severity, the fix, and the run that covers it. "Built" means the fix is in the circuits or the logic of this release, "to come" that the part it lives in is not built yet.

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
     - logic bench cold starts at all eight targets; row cold_start (bench model) at every corner
     - built; in the clean-clone run at 601209b every cold start locks on target, in 23.00, 29.32 and 27.48 us at worst at typical, slow and fast (see R25)
   * - R2
     - Bandwidth estimated as Kp fref / 2 pi gives 3.3 MHz in the sampled loop, over the 2.5 MHz limit.
     - high
     - 2.0 ps and 1.5 kHz per 4 ns pulse, proportional step within 8 % over corners, Kp and Ki trimmed together.
     - rows jtf_bandwidth and jtf_peaking (bench model) at every corner; tests/test_model.py against the closed form
     - built; the rows print no figure while the decision jitter has no operating point (see C1)
   * - R3
     - A fixed relock schedule after standby settles in 2.5 to 2.9 us, over 1.2 us.
     - high
     - pump_p steps down from x32 with W = 4 after wake, pump_i stays at x1, guarded hold switch, alias divider keeps its state, pumps start one cycle after the detector.
     - logic bench case standby_from_locked; row relock (bench model) at every corner
     - built; in the clean-clone run at 601209b relock takes 1.02, 0.84 and 1.05 us at worst at typical, slow and fast
   * - R4
     - A calibration gain re-measured from quantised counts can be zero, so a reachable target ends in FAIL.
     - high
     - The TUNING gain is never re-measured, and the first step comes from a 128-cycle count.
     - logic bench cases tuning_gain_0.85 and tuning_gain_1.15
     - built; both pass; replaced by R25, where the logic measures its own step after the first one and the circuit's step lies within 0.69 to 1.06 counts a cycle
   * - R5
     - A 12 % margin of the top band at slow becomes 717 MHz after extraction, so 775 and 800 MHz fail calibration.
     - high
     - Estimated wire loads in the ring schematic and band 15 at slow of at least 1000 MHz there.
     - row band15_reach (bench ring_wired, the wire-loaded view) at slow; range rows (bench ring) on the extracted ring
     - built; the drawn ring keeps 0.806 to 0.879 of the wire-loaded schematic band by band at every corner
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
     - logic bench cases long_standby and wrong_m
     - built
   * - R8
     - A preset from another deck, or a change of step setting, puts the transistor loop outside its 40 kHz hold range.
     - high
     - The loop bench finds its preset vint on the whole transistor deck at the closed run's own 200 steps a cycle, to within 20 kHz.
     - loop bench (benches/loop.py) at every corner, lock rows; the check run takes vint from two whole-deck open-loop runs to within 20 kHz
     - built
   * - R9
     - pump_p current returning into vmid makes the proportional path positive feedback.
     - medium
     - pump_p returns to its own vpref, which the V-to-I's proportional input reads.
     - row prop_sign (bench gains) at every corner; the check run's sign test
     - built
   * - R10
     - A vmid 10 % high uses up the margin of the control window.
     - medium
     - vmid and vpref are vdda/2 from equal kit-resistor dividers, within 3 %.
     - rows vmid_error and vpref_error (bench bias) at every corner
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
     - built; logic bench case lock_at_x1
   * - S3
     - A TARGET written during standby can wake into TRACK and lock at the old frequency.
     - Holds for the plan. A write or recalibrate during standby must send the next wake through BAND.
     - built; logic bench case target_in_standby
   * - S4
     - At 575 MHz the same pulse gives a 40 % larger phase step in picoseconds and the bandwidth reaches about 3.1 MHz.
     - Holds for the plan. Pump currents must scale with the target code, and the model must report the worst of 575 and 800 MHz.
     - the ring's proportional gain follows the band current instead of scaling the pumps (R18); the model bench takes the worst of 575 and 800 MHz, and prints no bandwidth yet (see C1)
   * - S5
     - Standby entered from TRACK wakes with pump_i at x1, which is far too slow to remove the remaining frequency error.
     - Holds for the plan. Only standby from LOCKED keeps the frequency as held, and a wake after standby from TRACK uses the acquisition ladder.
     - built; logic bench case standby_from_track

Review of the first build
-------------------------

The first build was reviewed by reading its netlists, benches and sign-off configuration, with short simulations of single blocks and of the whole deck at typical. Each finding is a repair to what was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R11
     - With bypass=1 the whole deck runs the ring 1.2 % fast, and runs that should agree differ by up to 721 ppm against a 50 ppm hold range.
     - high
     - ``bypass=0`` in every deck that measures a frequency or a phase: ``[spice] options`` for the deck benches, and every deck that a command bench writes.
     - tests/test_loop.py builds every deck of the loop bench and checks for ``bypass=0`` and one thread
     - built
   * - R12
     - The one-run transistor loop costs 45 to 60 minutes a corner.
     - high
     - The two-run loop bench (settle on fitted ring and divider views, check of ten cycles on transistors). The one-run form is a make target run at typical and recorded.
     - loop bench at every corner; ``make lock-one-run``
     - built; lock met at every corner since a third open-loop run aligns the check run to its aim
   * - R13
     - The supply moves the oscillator by +101 MHz/V at typical, through the bias currents and through vmid, which followed vdda while vint sat on a capacitor to vss.
     - high
     - The integral capacitor is split equally between vdda and vss, so vint follows vmid. The bias currents were to reject the supply (see the status).
     - rows supply_pushing (bench pushing) and vint_supply_tracking (bench pumps)
     - capacitor split built; the row is met at typical and open at slow and fast, where the ring's own supply sensitivity misses, and the supply-rejecting bias core was tried and not kept
   * - R14
     - At fast the operating point left pg at 0.36 V and the ring ran up to twice its frequency for over 40 ns; the pump gate filter outlasted the loop bench's skip.
     - high
     - The wrong state came from KLU on the whole deck; the bias has one DC solution (checked by forcing pg across the supply at 48 process and temperature points) and no deck uses KLU or a .nodeset. The slow gate filter is gone, and the pump mirrors have their own diode.
     - row startpoint_error (bench startpoint) at every corner
     - built
   * - R15
     - Kvco_p is 35, 50 and 69 MHz/V at slow, typical and fast, so the bandwidth lands near 1.4 MHz at slow and 2.8 MHz at fast.
     - high
     - One compensation: the V-to-I's proportional gain follows the band current (legs switched by the band code copy the proportional pair into the band sum), and the pump currents stay fixed in design but come from the ring reference's lines (a weighted share of the ctat line and of pg), so that the resistor and mobility corners cancel.
     - rows prop_step_low, prop_step_high and prop_sign (bench gains) at every corner
     - built; the step is 1.91 to 2.06 ps over the three corners and both bands
   * - R16
     - The window measurement divides the UP and DOWN difference by their signed mean, so reversed currents pass.
     - medium
     - benches/window.py judges each current's sign and size against its gear's nominal (±30 %) and their agreement (10 %), and flags whether an edge is measured or the end of the sweep.
     - tests/test_window.py (reversed, halved, swapped and closing windows); rows window_low_measured and window_high_measured
     - built
   * - R17
     - The leaf sheets came from a general schematic writer, every device on a grid joined only by labels.
     - medium
     - The writer and the generators are removed, and each sheet is kept by hand. Each redraw was checked by comparing the sorted device lines of its netlist with the netlist before it.
     - reading each sheet in xschem
     - built

Review of the updated plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R18
     - Two stacked gain compensations give a 1.44 ps step and 1.35 MHz at 575 MHz.
     - high
     - Only the proportional path is compensated, by the V-to-I's gain following the band current; the pump currents are not scaled by the target code.
     - bench gains at 575 and 800 MHz at every corner; bandwidth rows at the worst of both (bench model)
     - proportional path built; the integral path is not compensated, and its Kvco_i spread is behind C2
   * - R19
     - A settle run at 200 steps a cycle and a preset search of several whole-deck runs do not fit 30 minutes.
     - high
     - The settle run has no buffers on its fitted ring and a step set by the sampler. The check run takes its band from the bench's own ring runs and vint from two short open-loop runs interpolated with the measured Kvco_i.
     - CPU time of each run a corner, printed by the loop bench and recorded in the README
     - built
   * - R20
     - Agreement on the settle run compares the model with itself, and dither over every check cycle includes the injected error.
     - high
     - Dither and power are taken over the check run's cycles after the first reversal and fail with fewer than five. Agreement is judged on the check run once the model exists.
     - rows dither, power and model_agreement (bench loop)
     - built; agreement 5.4, 7.0 and 1.1 % at typical, slow and fast
   * - R21
     - A standby 1.5 µs after a wake from LOCKED is taken as from TRACK and relocks in about 2 µs.
     - medium
     - A frequency-held flag kept from a wake out of LOCKED until LOCKED returns.
     - logic bench case standby_after_wake; the model bench's relock cases
     - built
   * - R22
     - The fs-clocked sampler and its whole dummy copies on the ring nodes kick the ring by ±11 ps at the fs rate.
     - high
     - Each phase drives one output buffer, whose small isolated tap feeds the sampler (tap0, tap4) or the prescaler (tap2). No clocked device hangs on a ring node.
     - row kickback (bench kickback) at every corner; lock and dither rows
     - built
   * - R23
     - The loop bench aimed at 10 ps of initial error and started at -72 ps.
     - medium
     - The aperture is swept on transistors in a run of its own, with the ring detuned so that the fs edges walk across the cycle, and the same aperture aligns and judges both runs. The check run prints its initial error and its aim.
     - row loop_alignment (initial_error_miss_ps, within ±1.5 ps since R31) at every corner, from the loop bench figures initial_error_ps and initial_error_aim_ps
     - built; the last open-loop run is the check run's own deck up to the enable

Review of the drawn-ring build and of the changed plan
------------------------------------------------------

The drawn-ring build was reviewed by reading its netlists, benches, notes and pending list, with a clean-clone run of CI and two one-run transistor loops, and the plan changed after it was reviewed again by count-level and L(z) arithmetic. Each finding is a repair to what was built or to the plan. Those whose part is not built yet are marked "to come".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R24
     - At slow the check run started 10.3 ps out with a 1.86 ps step and -10.3 kHz of preset error, reversed in cycle 6 and kept four cycles against five. At fast the model, not given the check run's frequency offset, slewed 2.36 ps a cycle against 2.93 ps.
     - high
     - vint is preset from the measured frequency of open-loop runs at the check run's own fs delay to within 2.5 kHz (``check_offset_khz``), the check run starts 2.5 of the corner's measured x1 steps from its aim's zero, and the model starts from the check run's measured phase error and from its frequency between pulses (``check_quiet_offset_khz``).
     - rows lock_corners, dither and model_agreement at every corner (bench loop)
     - built; in the clean-clone run at 85a6100 the loop locks at every corner, starting 0.39, 0.26 and 0.03 ps from its aim, the offset of the check run's deck is -1.18, -2.31 and -0.74 kHz, the dither at slow 2.39 ps and the agreement 3.09, 2.48 and 1.11 % at typical, slow and fast
   * - R25
     - A fixed calibration gain overshoots at typical and fast (1.34 to 3.43 counts a cycle against 1.0), and up and down steps differ by 33 %.
     - high
     - The logic measures its own step after the first one; the calibration leg is steered into a dump node while off; the circuit keeps the step within 0.6 to 1.25 counts a cycle at every corner and target.
     - rows cold_start, cold_start_target and relock at every corner; logic bench cases from 0.4 to 1.6 counts a cycle; three new project rows of the model bench, cal_step_min (at least 0.6), cal_step_max (at most 1.25) and cal_step_updown (at most 0.10), which hold the plan's calibration-step budget and the 10 % up and down agreement at every corner and target, because a step outside them makes the first step miss the time budget or leave the window; they add gates and ease none
     - built; the logic measures, clamps and reports its step (STEP_GAIN) and doubles a gain whose step fell short, and every logic bench case from 0.4 to 1.6 counts a cycle locks; the leg is steered into the replica buffer while off, band-weighted and fed from a reference that follows the MIM capacitor, so in the clean-clone run at 601209b the step is 0.69 to 1.06 counts a cycle over corners, targets and directions with up and down within 5.2 %, every cold start locks on target in 23.00, 29.32 and 27.48 µs at worst and relock takes 1.02, 0.84 and 1.05 µs at typical, slow and fast (rows cal_step_min, cal_step_max and cal_step_updown)
   * - R26
     - The ring's bias path gives 61 ps of the jitter estimate at typical, and the decision jitter has no operating point.
     - high
     - A noise budget for the bias path (2.5 ps), a free-running ring at -98 dBc/Hz at 1 MHz as the design target and -92 dBc/Hz as a project row.
     - rows jitter, jtf_bandwidth and jtf_peaking; a phase-noise row
     - to come; the model bench now prints the free-running ring's phase noise at 1 MHz by source (ring, bias path, pumps) at every corner, and the release's ring reads about -75 dBc/Hz; a rebuilt bias path (1:1 stacked control diodes, eight times the currents, degenerated legs and mirrors, a filtered and bypassed leg gate line) reached -95.3 dBc/Hz and 5.6 ps on the wire-loaded schematic but broke the drift, band-overlap or calibration-symmetry rows in each of five attempts, so it is not in the release (note on the ring's bias-path noise)
   * - R27
     - The output buffers' mismatch sets the phase spacing (7.29 degrees worst of 20), and a buffer sized for matching broke the loop bench.
     - high
     - A first stage sized for matching with rise and fall within 20 ps, band currents trimmed for the added load, tap delays taken from the buffer's own bench.
     - row phase_spacing; the loop bench at every corner
     - to come; the phases bench now runs the ring at 800 MHz at typical (it ran at 656 MHz on the drawn ring), where the worst of 20 samples is 7.00 degrees in the clean-clone run at 601209b
   * - R28
     - The loop bench took 44 to 50 minutes a corner, 11 of them in a 160-decision aperture sweep on the ring deck.
     - medium
     - The aperture comes from the sampler, its two buffers and the fs wire with the ring phases replayed, in two runs of 41 and 101 decisions; the open-loop runs are shorter and start their judged cycle at about 31 ns.
     - CPU of each run a corner, printed by the loop bench and recorded in the README; tests/test_loop.py (aperture of a replayed ring with a known answer)
     - built; the bench takes 1059, 945 and 1149 s of CPU at typical, slow and fast in the clean-clone run at 85a6100, the aperture 102 to 124 s of it
   * - R29
     - The x1 step was centred on a decision jitter of 4.5 ps that the circuit does not have.
     - medium
     - Centre the step on sigma_d at the loop's fixed point once the ring's noise is known, and hold sigma_d within 20 % over corners.
     - row jtf_bandwidth at every corner
     - to come; with the rebuilt bias path the decision jitter settled at 5.7 to 6.7 ps on the wire-loaded schematic, and a x1 step centred on it (about 2.6 ps) gave 1.79 to 2.23 MHz; the release keeps the 2.0 ps step, because its ring's decision jitter has no operating point
   * - R30
     - Each 128-cycle count opens at its own clk_pre phase, so the three-count calibration bounces between readings of ±2 into FAIL.
     - high
     - Count both edges of clk_pre, hand over within three half-counts, keep the step under 1.25 counts a cycle.
     - logic bench cases with each count at its own phase; row cold_start
     - built; both edges are counted and the loop hands over within three half-counts, bounce_start, which ends in FAIL on the rising-edge counter, locks, and the circuit's step stays under 1.25 counts a cycle (1.06 at most, at fast); cold_start is met at every corner in the clean-clone run at 601209b, with 29.32 µs at slow
   * - R31
     - Three steps put the check run's reversal on the edge between cycles 4 and 5, and the alignment row allowed ±5 ps.
     - high
     - Aim at 2.5 steps, tighten loop_alignment to ±1.5 ps, and judge the agreement by the slew and the interpolated time of the first zero crossing.
     - row loop_alignment at ±1.5 ps; rows lock_corners and model_agreement
     - built
   * - R32
     - The spread of sigma_d and of the step together break the bandwidth row, and Ki has no bound.
     - high
     - Budget step over sigma_d at 0.85 to 1.15 of nominal at every corner and at 575 and 800 MHz, and Ki within ±15 % of its Kp-squared value.
     - rows jtf_bandwidth and jtf_peaking at the worst of 575 and 800 MHz
     - to come; the model bench now prints Kp over the plan's Kp and Ki over its Kp-squared value at both targets whenever the decision jitter settles; on the rebuilt path Kp stayed within 0.92 to 1.08, but Ki spread 0.74 to 1.40, because Kvco_i is a fixed number of MHz/V on every band and over corners
   * - R33
     - The noise sub-budgets did not add up: a ring at -92 dBc/Hz gives 7.9 ps alone through the loop.
     - medium
     - Bias path at most 2.5 ps, ring with bias at -98 dBc/Hz as the design target, -92 dBc/Hz as the project row.
     - the phase-noise row; row jitter at typical
     - to come; the rebuilt path gave the ring -100.1 and the bias path -97.1 dBc/Hz at 1 MHz (wire-loaded schematic), short of the -98 dBc/Hz design target and inside the -92 dBc/Hz row; the row comes with the rebuilt path
   * - R34
     - Without the aperture sweep the loop bench still took 33 to 39 minutes, 20 of them in the check run.
     - medium
     - The detector and pumps are enabled together half a reference cycle before the first judged edge, which div5's starting state puts at about 31 ns, and the open-loop runs stop at 43 and 51 ns.
     - CPU of each run a corner in the README
     - built; the check run takes 459 to 534 s and the open-loop runs 178 to 256 s
   * - R35
     - A clean-clone CI run took 575 CPU-minutes and failed on its time-outs with two more simulations on the machine; the pumps bench spent 1622 s in gmin stepping.
     - high
     - Every bench within its budget and at least three times under its time-out: the pumps bench's gear sweeps as slow transient ramps, the ring benches' band table in shorter runs, the pushing bench in one run, the phases bench over 20 ns, the jitter estimate in two short kick runs, and shorter settles in the kickback and startpoint benches.
     - the CPU of every bench a corner in the README; the clean-clone run of CI
     - built; the clean-clone run at 85a6100 took 133 CPU-minutes and 23 minutes of wall time on eight cores; the flow bench (393 s) stays over its 6 minutes

Findings of this build
----------------------

The builds found the faults below in the circuits and in the benches. Each has a design note, and each open one stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Finding
     - Status
   * - C1
     - The decision jitter, iterated with the bang-bang gain it sets, has no operating point.
     - Flicker noise of the ring's bias path (the ib_ring diode, the band DAC legs and the V-to-I mirrors) gives 61 ps rms at the plan's loop against a 5 ps budget (ISF and .noise estimate at typical).
     - open; three attempts on the band DAC reached 25 ps and were not kept (note on the ring's bias-path noise)
   * - C2
     - Cold starts at typical and fast end in FAIL.
     - The calibration step is 1.74 to 2.09 counts a reference cycle at typical and 3.25 to 3.43 at fast against the TUNING gain of 1.0, because Kvco_i spreads by two over corners and the calibration leg starts at about 1.7 times its DC current.
     - built; the logic measures its own step, and the leg is band-weighted, fed from a reference that follows the MIM capacitor and steered into the replica buffer while off, which gives 0.69 to 1.06 counts a cycle and cold starts that lock at every corner (R25, note on the calibration step gain)
   * - C3
     - The eight phases miss 3 degrees in the mismatch run.
     - 6.02 degrees worst over 20 samples at typical, 0.43 to 1.89 degrees at the ring nodes, so the output buffers' first stage sets most of it.
     - open; an n-heavy first stage gave 2.81 degrees but broke the loop bench at typical and fast, so it is not in the release (note on output buffer matching)
   * - C4
     - On the drawn ring the check run at slow started 0.6 ps from its detector's decision point and failed its sign test, and at typical the settle run failed.
     - The aperture sweep took 64 decisions, so the sampler's aperture was known only to about 10 ps, and it set its detune from Kvco_i at vmid, which at the preset of the drawn ring's bands left the detune at 98 kHz against 400 kHz and the phases in five clusters with gaps between them.
     - built; the sweep takes 160 decisions, short probes set its detune within 25 %, and the aperture fit refuses phases with gaps (note on the sampler aperture)
   * - C5
     - Five open-loop runs at typical never brought the measured frequency within 2.5 kHz of 800 MHz, and runs a fraction of a picosecond of fs delay apart read up to 44 kHz apart.
     - The frequency was fitted from 20 ns, through the ring's start-up tail, and at exactly 200 steps a cycle every ring edge fell at the same place against the steps that restart at each fs edge.
     - built; the fit starts at 35 ns, the whole deck steps at a 200.5th of a cycle (5 kHz spread), vint is stepped at the check run's own fs delay, and the model takes the check run's frequency between pulses (note on the open-loop frequency of the whole deck)
   * - C6
     - The check run at slow failed its sign test after the aperture moved to a short deck.
     - Its 160 decisions at 400 kHz detune fell in five combs that left a 16 ps gap around the rising decision edge at slow, and the fit put the aperture 7 ps late in the gap.
     - built; a first run spreads 41 decisions evenly and a second walks 2.5 ps steps across the edge (note on the sampler aperture on a short deck)
   * - C7
     - The phases bench judged the drawn ring at 656 MHz.
     - Its band was chosen on the wire-loaded schematic, where band 7 ran at 804.6 MHz.
     - built; it runs at 800 MHz at typical, fails a run without mismatch that is more than 2 % away, and the project's row phases_frequency holds the mean of its 20 mismatch samples within 2 % of 800 MHz (784 to 816 MHz at typical, where the samples run; 789.5 MHz in the clean-clone run at 601209b), a new gate that eases none, because sign-off runs only the samples and the spacing must be judged at 800 MHz (note on the band of the phases bench)
   * - C8
     - The pumps bench spent 1622 s of CPU at fast.
     - signoff runs ngspice in HSPICE compatibility mode, where every point of a DC sweep is a fresh operating point, and the replica buffer's loop never converges from cold without gmin stepping.
     - built; the gear sweeps are slow transient ramps on the same 10 mV grid (note on the pumps bench time)
   * - C9
     - STEP's calibration steps never reach vint.
     - Only pi_en, low in STEP, closed the hold switch.
     - built; the leg closes it too; rows cal_reach_low (≥ 0.95) and cal_reach_high (≤ 1.05) hold STEP's step to the closed-switch step, easing nothing
   * - C10
     - Bands did not overlap at ss, 1.71 V, -40 °C (-12.8 %).
     - The V-to-I pair stayed linear, so its span fell with ib_ring times R1, and lost headroom.
     - built; pair switches fully; rows there ease nothing
   * - C11
     - Calibration hunted at ff, 1.89 V, 105 °C (37.5 µs).
     - ib_cal rises with temperature, so a whole cycle stepped 2.45 counts against a ±3 half-count window.
     - built; half-cycle steps, finer gain, 2-count measurement; new hot rows ease nothing; cold_start_cold met
   * - C12
     - A first calibration step at ff, 1.89 V, 105 °C reached the ring's flat part.
     - The model's ring was straight.
     - built; measured curves in the model; first step at most 8 cycles; steps fit clk_ref's 8 ns high time
