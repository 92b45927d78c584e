# Logic bench

The logic bench closes the loops of hasp_ctrl around the loop model. The RTL runs in Icarus with a timescale of 1 ps, and cocotb drives its ports from the model one reference period at a time. clk_ref rises at 4 ns + n·40 ns, which is the model's own time base.

## How the harness works

At each reference edge the harness reads the RTL's outputs into `Controls`, runs `Loop.period` and schedules the fb transitions, the clk_pre edges and the wide level of the period. Each clk_pre rise from `prescaler_edges` is followed by a fall eight ring cycles later. The model integrates the ring's phase and keeps the prescaler's origin while cal and run stay high, so the prescaler runs freely through BAND and STEP and each count opens at its own clk_pre phase. `Loop.force(prescaler_phase=...)` moves that origin, which only the forced-start cases do. rst_n, ref_lost and the register port are driven by the cases.

hasp_ctrl changes pd_en, pp_en and pi_en on the falling clk_ref edge, so each period is run in two steps. At the rising edge a copy of the model runs the period with the old enables, and its fb and clk_pre edges up to the falling edge are scheduled. At the falling edge the model itself runs the period with the new enables from 8 ns on, and the rest of the edges and the wide level are scheduled. clk_ref is high for the first 8 ns of its 40, one fs period, as hasp_div5 makes it. The two runs must agree up to the falling edge, or the case fails.

A calibration pulse starts on a rising clk_ref edge and may end on the falling one. The harness runs the period up to the falling edge with cal_up and cal_dn as the rising edge left them. When the falling edge lowers one of them, `Loop.period` ends the pulse there (`cal_end_s`), the record keeps the rising edge's value and notes the cut, and the pulse length counts that period as 0.2 of a cycle. A calibration output that rises on the falling edge fails the case.

The pumps take ref_lost directly, so the model's pumps and calibration leg are off while ref_lost is high. While clk_ref is stopped, fb and wide are held and the model's detector is off, because the model has no notion of a missing reference.

The register port is driven as a four-phase handshake on a grid of its own (30.03 ns, which is 33.3 MHz), unrelated to clk_ref. An access that gets no acknowledge within 64 bus cycles fails the case.

## Running it

You run the bench from the project root:

```
python3 benches/logic.py
```

It builds in `build/logic/bench/logic`, or in `$SIGNOFF_DIR/logic` under `signoff sim`, and prints one line a case. Every failing case stays in the list and is printed as a miss with its reason. A case named in `LISTED_MISSES` of benches/logic.py that fails is printed as a listed miss, with its reason and the one given there, and is not counted in failures; a listed case that passes is printed as such. The bench then runs the reset test (`reset_unknown()` of benches/logic_reset.py) and prints its figures.

| Figure | Meaning |
|---|---|
| failures | cases that ran and failed, other than listed misses |
| listed_misses | cases of `LISTED_MISSES` that ran and failed |
| cases | cases that ran to a verdict |
| reset_unknown | output bits that are x or z after reset |

The bench exits non-zero only when a case cannot run: the RTL does not compile, a tool or the model is missing, or a case crashes without a verdict. A failing case is a figure, not an error.

## Cases

Every case runs with `Params.typical()`, whose ring is a straight line in vint, or with its calibration currents or bands changed as listed, and fixed model seeds. The hot_curve cases take the ring that the model bench measured at ff, 105 °C, 1.89 V instead. Each also fails when an output is x or z at a reference edge, when locked is high while a gear code is above 0, when reg_ack moves against reg_req, or when an output other than the three enables changes away from the rising edge.

| Case | What is done | Pass rule |
|---|---|---|
| cold_k0 to cold_k9 (8 cases) | cold start at each allowed code | locked within 30 µs of reset release and held 64 cycles, final frequency within 1 MHz of 575 + 25k MHz, RESULT swap and div2 as in the frequency plan, STATUS reads LOCKED, no pass through FAIL |
| refused_codes | codes 2, 7 and 10 to 15 written while locked at code 8 | STATUS.refused set by each and cleared by a write of 1, TARGET keeps 8, lock never drops |
| unreachable_target | code 9 with every band scaled so band 15 sits at 600 MHz | after 1250 cycles STATUS reads FAIL with cal_fail set, and locked never rose |
| tuning_gain_0.85, tuning_gain_1.15 | cold start at code 9 with TUNING_GAIN at 0.85 and 1.15 of the true gain | as a cold start |
| lock_at_x1 | cold start at code 0 | gears descend (5, 7), (4, 5), (3, 3), (2, 2), (1, 1), (0, 0), and locked rises at least 32 cycles after (x1, x1) |
| standby_from_locked | 20 µs standby from LOCKED at code 9 | pumps off before run falls, band, swap and div2 kept, no calibration on wake, gear_i stays 0, gear_p starts at 5, relock within 1.2 µs |
| standby_from_track | 2 µs standby four cycles into the cold start's TRACK | wake runs the whole acquisition ladder with no calibration, then locks on target |
| standby_after_wake | standby 1.5 µs after a wake from LOCKED, taken in TRACK | the second wake keeps gear_i at 0 and relocks within 1.2 µs |
| target_in_standby | TARGET changed from 3 to 8 during standby | wake calibrates with vint preset and locks at 775 MHz |
| long_standby | 110 µs standby at code 5 | wake calibrates and locks on target |
| reference_loss | clk_ref and fb stopped, ref_lost raised five periods later | locked and the pump enables fall within 1 ns with no clock, pumps stay off on the first three edges back, STATUS.ref_lost holds until a write of 1 clears it, and the loop locks again |
| wrong_m | model forced from 650 MHz to 775 MHz while locked at code 3 | locked never rises more than 12.5 MHz from target, a count runs, and the loop ends locked at 650 MHz |
| register_port | every register written and read back from a 33.3 MHz and a 101 MHz grid | reset values 16 and 0x48 in the TUNING registers, STEP_GAIN reads 16 and STEP_FLAGS 0 after reset, STEP_GAIN follows TUNING_GAIN before a measurement, STEP_GAIN and STEP_FLAGS ignore writes, each read returns what was written, RESULT ignores writes, recalibrate self-clears, sticky bits clear |
| step_0.27_k0 to step_2.45_k9 (16 cases) | cold start at codes 0 and 9 with a true step of 0.27, 0.4, 0.6, 1.0, 1.25, 1.6, 2.0 and 2.45 counts a cycle, the same up and down, which spans the 0.27 to 2.45 that the model bench measures at the three corners and at ss, -40 °C, 1.71 V and ff, 105 °C, 1.89 V | as a cold start, no pass through FAIL, and a measured gain within 25 % of the true one |
| step_0.2_k0, step_0.2_k9, step_2.8_k0, step_2.8_k9 | the same at 0.2 and 2.8 counts a cycle, beyond what the model bench measures | locked on target within the 1250-cycle limit, no pass through FAIL, a measured gain within 25 %; the lock time is printed and not held to 30 µs |
| step_0.6_from_-12.5_k9, step_1.25_from_+12.5_k9, step_2.45_from_-12.5_k9, step_2.45_from_+12.5_k9 | the first STEP count forced to the worst band-search error of 12.5 counts: below target at 0.6, above at 1.25, and both ways at 2.45 counts a cycle | as a cold start |
| step_2.8_from_+10.3_k9 | 2.8 counts a cycle from 10.3 counts above target, where steps of whole cycles needed a third step | locked on target within the cycle limit, no pass through FAIL; the lock time is printed and not held to 30 µs |
| up_0.66_down_0.6_k9, up_0.6_down_0.66_k9 | up and down steps 10 % apart in both orders near 0.6 counts a cycle, from the band search's own error | as a cold start, with the measured gain within 25 % of the true step in the direction of the step it was measured on |
| up_1.25_down_1.14_k9 and up_1.14_down_1.25_k9, each from -12.5 and +12.5 (4 cases) | up and down 10 % apart near 1.25, the first error forced to both signs, so the first step overshoots and the step measured one way is applied the other | as above |
| up_1.33_down_1.0_k9_from_-12.5, up_1.33_down_1.0_k9_from_+12.5 | the first build's 33 % (up 1.33 times down), first error of both signs | as above |
| clamp_0.2_from_-20_at_tuning_1_k9 | 0.2 counts a cycle from 20 counts below target, so the true gain (5) is above 4 times TUNING_GAIN | STEP_GAIN reads 64 (4.0) with STEP_FLAGS measured and clamped, locked on target within the cycle limit, no pass through FAIL; a listed miss: the 8-cycle first step moves the ring by 1.6 counts, read as 2, and is measured at 4.0 without the clamp |
| clamp_0.15_from_-20_at_tuning_1_k9 | 0.15 counts a cycle from 20 counts below target: the 8-cycle first step moves the ring by 1.2 counts, the gain goes to 4, and the second step measures 6.7 | as for clamp_0.2; the lock time is printed and not held to 30 µs |
| clamp_1.6_from_+8_at_tuning_3_k9 | 1.6 counts a cycle from 8 counts above target with TUNING_GAIN at 3.0, so the measured gain (0.625) is below a quarter of it | STEP_GAIN reads 12 (0.75) with both flags set, locked on target within the cycle limit, no pass through FAIL |
| step_0.4_from_+8_at_tuning_0.5_k9 | 0.4 counts a cycle up and down at code 9 from 8 counts above target with TUNING_GAIN at 0.5 (8), so the first step of 4 cycles moves the ring by 1.6 counts, about the 2 counts that a measurement needs | locked on target within the cycle limit, no pass through FAIL; the lock time is printed and not held to 30 µs |
| step_0.4_from_+4_at_tuning_0.5_k9 | the same from 4 counts above target, so steps of 2 and then 3 cycles move the ring by 0.8 and 1.2 counts and the gain is doubled twice | as above |
| hot_curve_step_0.27_k0 to hot_curve_step_2.8_k9 (32 cases) | cold start at every allowed code on the band table at vmid and the tuning curves of bands 4 to 7 that the model bench measured at ff, 105 °C, 1.89 V, with the leg set to 0.27, 1.68, 2.45 and 2.8 counts a cycle at band 6's slope at vmid (367 MHz/V) | as a cold start; at 2.8 the lock time is printed and not held to 30 µs; hot_curve_step_2.45_k4 is a listed miss, because that leg moves band 5 by 2.57 counts a cycle, beyond the 1.93 to 2.02 measured there, and its cut second step comes back 3.5 half-counts short |
| bounce_start | 1.3 counts a cycle at code 9, the first STEP count forced to -6.58 counts and each count's clk_pre phase set (0.8, 0.9, 0.1, 0.9, 0.1 of a period) so that counts of rising edges alone read -6, +2, -2, +2, -2 | as a cold start, within 30 µs |
| half_counts_k0, half_counts_k9 | the first six BAND and STEP counts of a cold start read inside the RTL as the sequencer takes them | each reading within one half-count of twice the ring's frequency times the window over 16, and at least one odd reading |

The cases that take a measurement also record after which calibration pulse the RTL's measured flag rose (measured_step), and the measured gain is compared with the true step of that pulse's direction.

The calibration gain cases scale the model's `i_cal_up_a` and `i_cal_dn_a` together and leave TUNING_GAIN at its reset value of 16 (1.0). The true gain is the number of reference cycles of the calibration current that move the ring by one 128-cycle count (3.125 MHz). The step cases set the two currents apart with `step_params`, from the true step in counts a reference cycle.

A cold start passes through FAIL when run falls after it first rose, since only FAIL stops the ring during a cold start. The forced-start cases wait for STEP, force vint so that the first count sees the given error, and, when phases are listed, place the prescaler as each count's settling begins so that the count opens at the listed phase. On the logic that counted rising edges alone, bounce_start read -6, +2, -2, +2, -2 with steps of +6, -2, +2, -2 cycles and ended in FAIL, as design review finding R30 describes. The same case and phases now give one step of +6.2 cycles and lock. On the logic that measured only its first step, step_0.4_from_+8_at_tuning_0.5_k9 kept TUNING_GAIN, stepped -4, -3, -3 and -2 cycles and ended in FAIL. It now measures its first step and steps -4 and -12 cycles, and step_0.4_from_+4_at_tuning_0.5_k9 doubles the gain twice, steps -2, -3 and -4 cycles and locks. The cases print the lock time, the signed calibration pulses and the step gain with its flags.

## Cold start and relock figures

`run_starts(params_by_code, folder)` in starts.py serves the model bench. It takes one corner's fitted `Params` for each of the eight target codes, runs each cold start and each relock with its own code's `Params`, and returns three figures. The model bench gives codes 0 to 5 the 575 MHz fit and codes 6 to 9 the 800 MHz fit.

| Figure | Measured as |
|---|---|
| coldstart_us | worst of the eight cold starts, from reset release to the last rise of locked, which then holds for 64 cycles (limit 1250 reference cycles) |
| coldstart_right | 1 when every start ends locked with a mean ring frequency over its last 32 cycles within 1 MHz of 575 + 25k MHz |
| relock_us | worst time from the wake request (reg_req of the CONTROL write that clears standby) until the model's phase error stays within 25 ps of the mean of its last 16 cycles |

A run that never locks or never settles gives inf. The relocks are 20 µs standbys from LOCKED with the corner's leak: code 9 with model seeds 1 and 2, code 0 with seed 3, and code 9 with seed 4 where a second standby begins 1.5 µs after the wake.

At typical the bench takes about 60 s of CPU and `run_starts` about 20 s, on one core.
