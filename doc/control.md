# Control logic (hasp_ctrl)

hasp_ctrl is not built yet. In the transistor loop every code it would drive is a static preset, so this page is the description that the SystemVerilog must meet. It runs on clk_ref (25 MHz) and counts the ring on clk_pre, the prescaler's output, which runs only during calibration.

## Cold start

Cold start runs IDLE, BAND, STEP, TRACK and LOCKED, timed from the release of reset.

| State | What happens | Leaves when |
|---|---|---|
| BAND | vint is preset to vmid and a binary search runs over the 16 bands on 32-cycle counts (1 count is 12.5 MHz) | the band whose count is nearest the target is chosen |
| STEP | 128-cycle counts (1 count is 3.125 MHz) drive the calibration leg for abs(error) x TUNING gain reference cycles | the count is within one step of target, or four steps have failed (FAIL, cal_fail set) |
| TRACK | the detector is enabled, and the pumps one reference cycle later; both pumps descend the gear ladder | both pumps are at x1 and lock holds |
| LOCKED | locked is asserted | 4 wide flags in 16 cycles, a new target, recalibrate, standby |

The TUNING gain is never re-measured from two quantised counts.

pd_en must rise away from the rising clk_ref edge, halfway through a reference cycle, because the logic runs on clk_ref. In a settle run of the loop bench an enable within 4 ns of the reference edge, with a late feedback edge, held the detector in the wrong edge pairing, with 36 ns pulses of the wrong sign (see the note on the detector enable). The loop bench enables the detector that way, and the pumps one reference cycle later.

## Gear ladder

After calibration the ladder is (pump_p, pump_i) = (x32, x128), (x16, x32), (x8, x8), (x4, x4), (x2, x2), (x1, x1). A gear is left when the last W cycles held no wide flag and their UP and DOWN counts differ by 2 or less (W = 8 for acquisition, 4 for relock, both in TUNING).

The 32-cycle lock count starts only once both pumps are at x1. Lock that starts counting earlier can be declared at (x2, x2) or higher, and the loop would then run for good at twice its designed gains. This adds about 1.3 us to a cold start.

## Standby and wake

Standby stops the pumps, then the ring, and keeps band, swap, div2 and vint behind the guarded hold switch. A standby longer than 100 us, counted on clk_ref, wakes through BAND.

| Standby entered from | Wake |
|---|---|
| LOCKED | TRACK with pump_i held at x1, pump_p from x32 down the ladder with W = 4 |
| TRACK | TRACK with the whole acquisition ladder, pump_i starting at x128, because the frequency was not yet settled when standby began |
| any other state | BAND |

A TARGET write or a recalibrate request made during standby sets a flag that sends the next wake through BAND. Without it, a wake into TRACK would lock at the old frequency (for example 650 MHz held while TARGET reads 775 MHz, which share swap and div2), and nothing counts the frequency there.

## Reference loss

ref_lost comes from the detector's RC timer and turns both pumps off without a clock. The logic clears locked and sets the sticky STATUS.ref_lost. The register port needs clk_ref, so while fs is absent it gives no acknowledge.
