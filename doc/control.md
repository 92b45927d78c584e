# Control logic (hasp_ctrl)

hasp_ctrl is the loop's sequencer and register block, written in SystemVerilog in rtl/hasp_ctrl.sv. It runs on clk_ref, the 25 MHz reference from the ÷5, and counts the ring on both edges of clk_pre, the prescaler's ÷16 output, which runs only while cal is asserted. It calibrates the band and the integral node, hands the loop to the detector, steps both pumps down their gear ladders, and reports lock. It also holds the standby state, which keeps the band, the sign and the integral node's voltage.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, 25 MHz |
| clk_pre | in | 1 | ring ÷16 from the prescaler, low while cal = 0, both edges counted |
| rst_n | in | 1 | reset, active low |
| fb | in | 1 | alias divider output, sampled on the rising clk_ref edge |
| wide | in | 1 | detector wide flag, sampled on the rising clk_ref edge |
| ref_lost | in | 1 | reference-loss timer of the detector, asynchronous |
| reg_req, reg_we | in | 1 each | register request and write enable |
| reg_addr | in | 3 | register address |
| reg_wdata | in | 8 | write data |
| band | out | 4 | band DAC code |
| swap | out | 1 | detector UP and DOWN swap |
| div2 | out | 1 | alias divider ratio 2 |
| gear_p | out | 3 | pump_p gear code, the pump is ×2^code (0 to 5) |
| gear_i | out | 3 | pump_i gear code, the pump is ×2^code (0 to 7) |
| run | out | 1 | ring on |
| pd_en | out | 1 | detector enable |
| pp_en, pi_en | out | 1 each | proportional and integral pump enables |
| cal | out | 1 | prescaler power and calibration leg |
| cal_up, cal_dn | out | 1 each | calibration current into and out of vint |
| preset | out | 1 | vint tied to vmid |
| locked | out | 1 | lock indicator |
| reg_ack | out | 1 | register acknowledge |
| reg_rdata | out | 8 | read data, valid while reg_ack is high |

Every output is a flop, a flop gated by ref_lost, or, for cal_up and cal_dn, a flop gated by a falling-edge flop. pd_en, pp_en and pi_en change on the falling clk_ref edge, 8 ns after the reference edge, because clk_ref is high for one fs period. cal_up and cal_dn rise on the rising edge and fall on either edge, because a calibration pulse may end 8 ns into a cycle. Every other output changes on the rising edge.

## Registers

You access the registers through a four-phase handshake. Drive reg_addr, reg_we and reg_wdata, then raise reg_req and hold all of them until reg_ack rises. reg_rdata is valid while reg_ack is high. Lower reg_req, and wait for reg_ack to fall before the next access. reg_req passes two clk_ref flops, so you may drive the port from any clock, and an access takes about three reference cycles each way. The port needs clk_ref, so while fs is absent it gives no acknowledge and your driver must time out.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | TARGET | 3:0 target code k | 9 | read and write |
| 1 | CONTROL | 0 enable, 1 standby, 2 recalibrate | 0 | read and write, bit 2 reads 0 |
| 2 | STATUS | 0 locked, 1 lost, 2 cal_fail, 3 refused, 4 ref_lost, 7:5 state | 0 | read, write 1 to clear bits 1, 3 and 4 |
| 3 | RESULT | 3:0 band, 4 swap, 5 div2 | 0 | read |
| 4 | TUNING_GAIN | 7:0 calibration step gain, unsigned 4.4 | 16 (1.0) | read and write |
| 5 | TUNING_WINDOW | 3:0 W for acquisition, 7:4 W for relock | 8 and 4 | read and write |
| 6 | STEP_GAIN | 7:0 calibration step gain in use, unsigned 4.4 | 16 (TUNING_GAIN) | read, writes ignored |
| 7 | STEP_FLAGS | 0 measured, 1 clamped, 2 doubled | 0 | read, writes ignored |

STEP_GAIN reads the gain that sizes the next calibration step. It is the measured gain when STEP_FLAGS.measured is 1. Otherwise it is TUNING_GAIN, or twice or four times TUNING_GAIN (at most 255) when the logic has doubled the gain, so it follows writes to TUNING_GAIN until a measurement is taken. STEP_FLAGS.clamped is 1 when the measurement fell outside 0.25 to 4 times TUNING_GAIN and STEP_GAIN holds the bound. STEP_FLAGS.doubled is 1 when a step too short to measure fell short of target and the gain was doubled at least once. Both are cleared on every entry to BAND and keep their values through TRACK, LOCKED, FAIL and STANDBY. To read the measured step, check that measured is 1 and clamped is 0, then take 16 / STEP_GAIN counts a reference cycle, which is 50 / STEP_GAIN MHz of ring frequency for each reference cycle of the calibration current. For example, a STEP_GAIN of 13 (0.8125) is 1.23 counts or 3.85 MHz a cycle. The logic holds a measured gain to 1/64 of a cycle a count and STEP_GAIN reads it rounded to the sixteenth. The measurement itself is good to about ±50 % at the smallest change that is used, and to ±10 % from a change of 10 counts.

The target frequency is fVCO = 575 + 25k MHz. A TARGET write of 2, 7 or a code above 9 is refused. The old target stays and STATUS.refused is set. The sequencer takes the target when it enters BAND, and it decodes swap and div2 there.

| k | 0 | 1 | 3 | 4 | 5 | 6 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|
| MHz | 575 | 600 | 650 | 675 | 700 | 725 | 775 | 800 |
| swap | 1 | 1 | 0 | 0 | 1 | 1 | 0 | 0 |
| div2 | 1 | 0 | 0 | 1 | 1 | 0 | 0 | 1 |

Enable is 0 after reset, so the logic waits in IDLE with the ring off. You write TARGET first and then CONTROL with enable set. Set enable no sooner than 2.91 µs after the supplies reach 1.71 V, because the bias block needs up to 2.91 µs to start. A write of 1 to CONTROL.recalibrate restarts at BAND, and the bit clears itself. lost, refused and ref_lost are sticky. cal_fail is asserted while the state is FAIL.

## States

| Code | State | run | cal | preset | Detector and pumps | Leaves when |
|---|---|---|---|---|---|---|
| 0 | IDLE | 0 | 0 | 1 | off | enable is set |
| 1 | BAND | 1 | 1 | 1 | off | four band counts are done |
| 2 | STEP | 1 | 1 | 0 | off, the calibration leg reaches vint through the hold switch | a 128-cycle count is within three half-counts of target, or four steps have failed |
| 3 | TRACK | 1 | 0, 1 for a confirming count | 0 | on, gear ladder | 32 quiet cycles at (×1, ×1) |
| 4 | LOCKED | 1 | 0 | 0 | on at (×1, ×1) | 4 wide flags in 16 cycles |
| 5 | FAIL | 0 | 0 | 1 | off | a TARGET write, recalibrate, standby or enable cleared |
| 6 | STANDBY | 0 | 0 | 0 | off | CONTROL.standby cleared |

A clear of CONTROL.enable sends every state to IDLE. A valid TARGET write or a recalibrate request sends every active state except STANDBY to BAND. band, swap and div2 keep their values in IDLE, FAIL and STANDBY, and RESULT reads them.

## Cold start

Cold start runs IDLE, BAND, STEP, TRACK and LOCKED, and it is timed from the CONTROL write that sets enable.

Every count is read in half-counts, because the counter takes both edges of clk_pre (see Counter hand-over). A count opens at whatever clk_pre phase the free-running prescaler has at that moment, so a count of rising edges alone is off by up to a whole count, and a difference of two such counts by up to two. With both edges, a reading is within one half-count of the ring's frequency.

BAND ties vint to vmid (preset = 1), powers the prescaler and starts the ring. A binary search then probes bands 8, 4 or 12, and so on, on 32-cycle counts of clk_pre. One count is 12.5 MHz, and the target is 46 + 2k counts, which is 92 + 4k half-counts. A probe keeps its bit while the count is at or below target. The search remembers the probe whose count was nearest the target, and it ends on that band, not on the last probe. Four probes suffice, because the last band at or below target and the next one above it are both probed. Band 0 is never probed, and the range plan puts it far below 575 MHz.

STEP releases vint and measures on 128-cycle counts. One count is 3.125 MHz, and the target is 184 + 8k counts, which is 368 + 16k half-counts. When the reading is within three half-counts of target, the loop goes to TRACK, and the true error is then under 2 counts (6.25 MHz). Otherwise the calibration current runs for the error in counts times the step gain in cycles a count, a length the logic forms in 1/128 of a reference cycle. The pulse starts on a rising clk_ref edge and ends on a rising edge after whole cycles, or on the falling edge of its last cycle, 8 ns in, where a falling-edge flop cuts cal_up or cal_dn. A cut cycle gives 0.2 of a cycle, so a length whose fraction of a cycle is under 13/128 ends on the rising edge before it, one from 13/128 to 77/128 is cut, and one from 77/128 up runs to the next rising edge. The pulse is then within 0.4 of a cycle of its size. The first step runs for at most 8 cycles. A count below target drives cal_up, because a higher vint raises the frequency, and a count above target drives cal_dn. pi_en stays low, because the integral pump closes its hold switch by itself while cal_up or cal_dn is high. A count that is still off after four steps ends in FAIL with cal_fail asserted, so an unreachable target never reports lock.

The first step uses TUNING_GAIN. The true step of the calibration leg spreads by more than a factor of three over corners and targets, and its up and down currents differ, so the logic measures the step it got and sizes every later step from that. The measurement is the change from one count to the next, divided by the length of the pulse between them as it was applied, a cut cycle counting 26/128. It is stored as a gain in cycles a count, 64 × half-cycles / change in half-counts in unsigned 4.6, four times finer than TUNING_GAIN. A gain in cycles a count is also half-cycles a half-count, so a step is the error in half-counts times the gain. It is used only when the change is in the direction of the step and at least 2 counts (4 half-counts). A smaller change is too coarse after the half-count quantisation of two readings, and a change of the wrong sign comes from a railed vint or an unreachable target. The measured gain is clamped to 0.25 to 4 times TUNING_GAIN (never below 1/16 and never above 255/16), so it never gives a zero, negative or runaway step. The logic tries the first two counts, then each later pair in turn, until a measurement is taken, and keeps that measurement for the rest of STEP. A restoring divider forms the gain in 11 reference cycles after the count that completes the measurement, one quotient bit a cycle, and the next step waits for it. Every entry to BAND clears the measurement and starts a fresh one.

A step that moves the count less than 2 counts in its own direction and leaves it on the same side of target has fallen short, because the gain in use is too small. The logic then doubles the gain in use for the next step, up to 4 times TUNING_GAIN, which is two doublings. A first step held to 8 cycles that falls short in this way shows a gain of over 4 cycles a count, so the gain in use goes to 4 times TUNING_GAIN at once. A step that overshoots target, or moves the count the wrong way, never doubles the gain. Without a measurement the later steps use TUNING_GAIN with its doublings. The step limit stays at four, so an unreachable target still ends in FAIL.

The ring's frequency is not a straight line in vint: the V-to-I pair's slope falls away from vmid, to about half its value at vmid 0.2 V out and to a fifth 0.33 V out. A gain measured over a step that carried vint far out is then the mean over a flat part, and the step back falls short. The 8-cycle limit keeps the first step within 0.19 V of vmid at the largest leg current, 20.9 µA on 35.5 pF at ff, 105 °C and 1.89 V, where the leg moves the ring by up to 2.45 counts a cycle. At the least, 0.27 counts a cycle at ss, -40 °C and 1.71 V, 8 cycles still move the ring by the 2 counts that a measurement needs, though that measurement is coarse. The pulse's 0.4 cycle of resolution moves the count by up to 2 half-counts at 2.45 counts a cycle, against the window of three. A step measured in one direction and applied in the other is wrong by the mismatch between the up and down currents, which the circuit keeps within 10 %. The logic bench runs true steps from 0.2 to 2.8 counts a cycle on a straight ring, and cold starts on the ring's measured curves at ff, 105 °C and 1.89 V.

Each count waits for settling first. The first count after BAND starts waits 3 cycles for the ring and the prescaler to start, and every later count waits 2 cycles after a band change or a calibration step. The count is then handed back to clk_ref, which takes 4 cycles with clk_pre near 50 MHz and up to 6 cycles with clk_pre near 25 MHz. Each step is sized one cycle after its count, and a step that follows a measurement also waits for the divider.

| Step | Reference cycles | Time at 40 ns a cycle |
|---|---|---|
| band search, 3 + 32 + 4 and three times 2 + 32 + 4 | 153 | 6.1 µs |
| integral steps, three times 2 + 128 + 4, two sizing cycles and the divider, plus the two steps | 415 + steps | 16.6 µs + steps |
| detector and pump enables | 2 | 0.08 µs |
| gear ladder, at least 5 W with W = 8 | 40 or more | 1.6 µs or more |
| lock count | 32 | 1.3 µs |

With 15 cycles of calibration steps and a 50-cycle ladder the cold start takes about 667 cycles (26.7 µs), against the specification's 30 µs. The three cycles that the CONTROL write spends in the register port's synchroniser come on top. A fourth count adds 135 cycles (5.4 µs) and the third step's cycles.

## Tracking and lock

TRACK turns the detector on first and the pumps one reference cycle later, so the detector's first pulse, which may be truncated, is dropped. The enables change 8 ns after the rising clk_ref edge. An enable within 4 ns of the reference edge, with a late feedback edge, can hold the detector in the wrong edge pairing, which gave 36 ns pulses of the wrong sign in a settle run of the loop bench.

The pumps then descend a gear ladder. After calibration the ladder is (gear_p, gear_i) = (5, 7), (4, 5), (3, 3), (2, 2), (1, 1), (0, 0), which is (×32, ×128) down to (×1, ×1). The integral path pulls in the hand-over error quickly while the damping stays above its ×1 value. The logic leaves a gear when the last W cycles in that gear held no wide flag and their UP and DOWN counts differ by 2 or less. W comes from TUNING_WINDOW (8 for acquisition and 4 for relock after reset, and a W of 0 acts as 1). A rule of fixed cycle counts, or of the first sign reversal, gears down while a frequency error remains.

The logic counts UP and DOWN from fb sampled on the rising clk_ref edge. fb high at the reference edge means the feedback edge came first, which is a DOWN pulse when swap = 0 and an UP pulse when swap = 1. Every cycle counts as one UP or one DOWN.

Lock is 32 consecutive cycles with no wide flag, counted only once both gears are at code 0. A lock count that started earlier could be declared at (×2, ×2) or higher, and the loop would then run for good at twice its designed gains.

## Loss of lock

In LOCKED, 4 wide flags within the last 16 cycles are a loss of lock. locked falls, STATUS.lost is set, and the loop runs TRACK again with the acquisition ladder. After the 32-cycle lock count at (×1, ×1) the logic powers the prescaler (cal = 1, with cal_up and cal_dn low), waits 3 cycles for it to start, and confirms the frequency with one 32-cycle count while the loop keeps tracking. A reading within two half-counts (one count) of 92 + 4k sets locked again. Any other count means a wrong M or sign, and the logic recalibrates from BAND. If locked has not returned within 250 reference cycles (10 µs) of the loss, the logic also recalibrates from BAND.

## Standby and wake

Set CONTROL.standby to enter standby and clear it to wake. From LOCKED, standby stops the pumps and the detector 8 ns after the reference edge and the ring (run = 0) one cycle later. band, swap, div2 and vint are kept, with preset = 0 and the pumps off, so the integral node sits behind its guarded hold switch. The alias divider keeps its state because the alias is static. The logic counts the standby on clk_ref, which keeps running.

Wake sets run on a rising clk_ref edge. The detector follows one cycle later and the pumps one cycle after that, which gives the ring 60 ns to restart before the detector sees it. The wake depends on where the standby began and on the frequency-held flag. The flag is set by a standby entered from LOCKED and is kept until LOCKED returns, so a standby during the relock that follows such a wake still counts as held.

| Standby entered from | Wake |
|---|---|
| LOCKED | TRACK with gear_i at 0 (×1) and gear_p from 5 down the ladder with the relock W |
| TRACK with the frequency-held flag set | the same as from LOCKED |
| TRACK without the flag | TRACK with the whole acquisition ladder from (5, 7) |
| any other state | BAND |

Three events override the table and send the wake through BAND:

- a standby longer than 2500 reference cycles (100 µs), because leakage may have moved the held frequency across an alias zero,
- a valid TARGET write during standby,
- a recalibrate request during standby.

Without the last two, a wake into TRACK would lock at the old frequency (for example 650 MHz held while TARGET reads 775 MHz, which share swap and div2), and nothing counts the frequency there.

A relock ladder with W = 4 reaches (×1, ×1) no sooner than 22 cycles (0.88 µs) after the wake edge, and the lock count follows. Until gear_p reaches ×1 in the relock ladder, pi_en is low in each cycle that follows a wide one. A ring that restarts far from its phase gives wide pulses for several cycles, and the ×1 integral pump would otherwise carry them into vint, away from the frequency that standby held.

## Reference loss

ref_lost comes from the detector's RC timer, which trips when fs stops and clk_ref stops with it. While ref_lost is high, pp_en, pi_en and locked are forced low without a clock, and STATUS.ref_lost is set asynchronously. The logic keeps the pumps off until it has acted on the loss after clk_ref returns. A loss in BAND or STEP restarts at BAND, because the count windows were stretched. A loss in TRACK or LOCKED runs the acquisition ladder again with the confirming count, as after a loss of lock, and a loss in LOCKED also sets STATUS.lost.

The reference-loss flags are cleared by rst_n on a clk_ref edge, so hold reset for at least two reference cycles with fs running. A loss that begins while reset is held is not recorded in STATUS.

## Counter hand-over

The counter is two counters of 10 bits, one on the rising and one on the falling edge of clk_pre, and a reading is their sum in half-counts. A gate made on clk_ref passes two rising-edge flops into the first and two falling-edge flops into the second, and each counts its edges while its own synchronised gate is high. The same delay applies to both ends of each gate, so each window is 32 or 128 reference cycles to within one edge of its own. The two windows are offset by half a clk_pre period, so together they count every edge of a grid of half periods, and the sum is within one half-count of the ring's frequency. Note that a falling-edge counter gated by the rising-edge flops would see exactly as many edges as the rising one and add nothing. After the gate closes the counts stay stable, and a done flag rises one rising edge after the last increment. The falling-edge counter stops within one and a half clk_pre periods of that, which is well inside the two clk_ref flops that the done flag then passes before the sequencer reads the sum. Each counter saturates at 1023. If the done flag never falls during a window, no clk_pre edge arrived, and the count reads as 0, which sends the band search upward.

## Checks

`rtl/lint.sh` runs Yosys with read_slang and `proc` on the RTL. It fails on any latch cell, on `check -assert`, and on any warning, including warnings about latches or multiple drivers. `benches/logic_reset.py` compiles tests/logic/reset_tb.sv with Icarus. The testbench holds rst_n low for 10 reference cycles with both clocks running and every input driven, then counts unknown output bits just after release and 5 cycles later. It prints `unknown_bits`, which must be 0. Both run under `python3 -m pytest -q tests/test_rtl.py`, which also checks that the lint fails on a latch and on a second driver, and that the reset test counts an output left unassigned after reset. The closed-loop cases around the model are in the logic bench.
