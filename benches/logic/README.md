# Logic bench

The logic bench closes the loops of hasp_ctrl around the loop model. The RTL runs in Icarus with a timescale of 1 ps, and cocotb drives its ports from the model one reference period at a time. clk_ref rises at 4 ns + n·40 ns, which is the model's own time base.

## How the harness works

At each reference edge the harness reads the RTL's outputs into `Controls`, runs `Loop.period` and schedules the fb transitions, the clk_pre edges and the wide level of the period. Each clk_pre rise from `prescaler_edges` is followed by a fall eight ring cycles later. rst_n, ref_lost and the register port are driven by the cases.

hasp_ctrl changes pd_en, pp_en and pi_en on the falling clk_ref edge, so each period is run in two steps. At the rising edge a copy of the model runs the period with the old enables, and its fb and clk_pre edges up to the falling edge are scheduled. At the falling edge the model itself runs the period with the new enables from 20 ns on, and the rest of the edges and the wide level are scheduled. The two runs must agree on the first half, or the case fails.

The pumps take ref_lost directly, so the model's pumps and calibration leg are off while ref_lost is high. While clk_ref is stopped, fb and wide are held and the model's detector is off, because the model has no notion of a missing reference.

The register port is driven as a four-phase handshake on a grid of its own (30.03 ns, which is 33.3 MHz), unrelated to clk_ref. An access that gets no acknowledge within 64 bus cycles fails the case.

## Running it

You run the bench from the project root:

```
python3 benches/logic.py
```

It builds in `build/logic/bench/logic`, or in `$SIGNOFF_DIR/logic` under `signoff sim`, and prints one line a case. Every failing case stays in the list and is printed as a miss with its reason. The bench then runs the reset test (`reset_unknown()` of benches/logic_reset.py) and prints its figures.

| Figure | Meaning |
|---|---|
| failures | cases that ran and failed |
| cases | cases that ran to a verdict |
| reset_unknown | output bits that are x or z after reset |

The bench exits non-zero only when a case cannot run: the RTL does not compile, a tool or the model is missing, or a case crashes without a verdict. A failing case is a figure, not an error.

## Cases

Every case runs with `Params.typical()` and fixed model seeds. Each also fails when an output is x or z at a reference edge, when locked is high while a gear code is above 0, when reg_ack moves against reg_req, or when an output other than the three enables changes away from the rising edge.

| Case | What is done | Pass rule |
|---|---|---|
| cold_k0 to cold_k9 (8 cases) | cold start at each allowed code | locked within 30 µs of reset release and held 64 cycles, final frequency within 1 MHz of 575 + 25k MHz, RESULT swap and div2 as in the frequency plan, STATUS reads LOCKED |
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
| register_port | every register written and read back from a 33.3 MHz and a 101 MHz grid | reset values 16 and 0x48 in the TUNING registers, each read returns what was written, RESULT ignores writes, recalibrate self-clears, sticky bits clear |

The calibration gain cases scale the model's `i_cal_up_a` and `i_cal_dn_a` together and leave TUNING_GAIN at its reset value of 16 (1.0). The true gain is the number of reference cycles of the calibration current that move the ring by one 128-cycle count (3.125 MHz).

## Cold start and relock figures

`run_starts(params_by_code, folder)` in starts.py serves the model bench. It takes one corner's fitted `Params` for each of the eight target codes, runs each cold start and each relock with its own code's `Params`, and returns three figures. The model bench gives codes 0 to 5 the 575 MHz fit and codes 6 to 9 the 800 MHz fit.

| Figure | Measured as |
|---|---|
| coldstart_us | worst of the eight cold starts, from reset release to the last rise of locked, which then holds for 64 cycles (limit 1250 reference cycles) |
| coldstart_right | 1 when every start ends locked with a mean ring frequency over its last 32 cycles within 1 MHz of 575 + 25k MHz |
| relock_us | worst time from the wake request (reg_req of the CONTROL write that clears standby) until the model's phase error stays within 25 ps of the mean of its last 16 cycles |

A run that never locks or never settles gives inf. The relocks are 20 µs standbys from LOCKED with the corner's leak: code 9 with model seeds 1 and 2, code 0 with seed 3, and code 9 with seed 4 where a second standby begins 1.5 µs after the wake.

At typical the bench takes about 35 s of CPU and `run_starts` about 20 s, on one core.
