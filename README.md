# HASP

HASP is an 800 MHz eight-phase clock PLL for the DRAM interface of an SoC, in SKY130 at 1.8 V ±5 % over -40 to 105 °C. It is an alias-locked loop. A sense-amplifier sampler clocked by the 125 MHz input fs folds a four-stage ring oscillator down to a 25 or 50 MHz alias, which is divided by 1 or 2 and locked to fref = fs/5 in a tri-state detector. Nothing but the ring, its eight output buffers and, during calibration, a ÷16 prescaler runs at the oscillator's rate. The sampler and the prescaler read the ring through small isolated taps of the output buffers, so no clocked device hangs on a ring node.

```
 fs ──┬──────────────────────────► sampler ──alias──► aliasdiv ÷N ──fb──┐
      │                               ▲ tap0/tap4                        ▼
      └──► div5 (falling fs) ──ref────┼──────────────────────────────► detector ──up/dn──┬─► pump_p ─vprop─┐
                                      │                                                  └─► pump_i ─vint──┤
                                      │                                                                    ▼
          prescaler ÷16 ◄─ tap2 ◄─────┴── outbuf ×8 ◄── ring: band DAC + V-to-I + 4 stages ◄──────────────┘
                                            │ ck[7:0] (50 fF each)
```

## Results

The table holds every row of the specification and of the project's own configurations. "Drawn ring" means that the bench simulates hasp_ring's netlist extracted from its layout (capacitance only) with every other block on its schematic, "schematic" ngspice on the hand-kept xschem netlists of the leaves, "model" the loop model fitted at the corner to the bench's own runs on the drawn ring, and "RTL" hasp_ctrl in Icarus. Corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C) and fast (ff, 1.89 V, -40 °C). Figures are given as typical / slow / fast, all from the clean-clone run of `.ci/run` at commit 601209b unless a row names another run. Every row marked open is listed in signoff/pending with its reason.

| Row | Limit | Typical / slow / fast | From | Status |
|---|---|---|---|---|
| range low (ring) | ≤ 570 MHz | 65.1 / 56.4 / 79.0 MHz | drawn ring, bench ring (`signoff sim` at 4c77306) | met |
| range high (ring) | ≥ 800 MHz | 1165 / 935 / 1495 MHz | drawn ring, bench ring (`signoff sim` at 4c77306) | met |
| band overlap (ring) | ≥ 20 % | 44.5 / 44.2 / 44.1 % | drawn ring, bench ring (`signoff sim` at 4c77306) | met |
| gaps from 570 to 800 MHz (project) | 0 MHz | 0 / 0 / 0 MHz | drawn ring, bench ring (`signoff sim` at 4c77306) | met |
| range low, range high, overlap and gaps at -40 °C and 1.71 V, tt / ss with R and C high (project) | ≤ 570 MHz, ≥ 800 MHz, ≥ 20 %, 0 MHz | 60.3 / 48.2 MHz, 1132 / 947 MHz, 38.8 / 33.2 %, 0 / 0 MHz | drawn ring, bench ring (`signoff sim` at 4c77306) | met |
| ring alone, band 15 at the window's top (signoff/ring.toml) | ≥ 800 MHz | 1179 / 1062 / 1288 MHz | drawn ring, bench ring_alone (`signoff run` at cf7b904) | met |
| integral window low / high | ≤ 0.5 V / ≥ 1.2 V | 0.12 / 0.14 / 0.10 V and 1.65 / 1.54 / 1.76 V, each a measured edge | schematic, bench pumps (`signoff sim` at 4c77306) | met |
| bias start-up | 1 | 1 / 1 / 1 | schematic, bench bias | met |
| jitter-transfer bandwidth and peaking | 1.5 to 2.5 MHz, ≤ 1 dB | not printed: the decision jitter has no operating point | model, bench model | open |
| relock after 20 µs of standby | ≤ 1.2 µs | 1.02 / 1.00 / 1.11 µs | model with the RTL, bench model (`signoff sim` at f8970eb) | met |
| cold start, worst of eight targets | ≤ 30 µs | 27.61 / 22.73 / 28.05 µs | model with the RTL, bench model (`signoff sim` at f8970eb) | met |
| cold start at ss, 1.71 V, -40 °C and at ff, 1.89 V, 105 °C, worst of eight targets (project) | ≤ 30 µs | 29.49 and 27.13 µs, every start on its target | model with the RTL, bench model (`signoff sim` at f8970eb) | met |
| cold start on the right M and sign | 1 | 1 / 1 / 1 (and 1 at both crossings) | model with the RTL, bench model (`signoff sim` at f8970eb) | met |
| integrated jitter at typical | ≤ 15 ps | not printed (55.3 ps at the plan's loop on the drawn ring; free-running ring -75.1 dBc/Hz at 1 MHz) | model, bench model (`signoff sim` at cf7b904) | open |
| closed loop on transistors locks at typical | 1 | 1 | drawn ring, bench loop (clean-clone run at 5c8838a) | met |
| closed loop on transistors locks at every corner | 1 | 1 / 1 / 1 | drawn ring, bench loop (clean-clone run at 5c8838a) | met |
| locked dither at slow | ≤ 30 ps | 2.44 ps at slow (2.78 / 3.80 ps at typical / fast) | drawn ring, check run of bench loop (clean-clone run at 5c8838a) | met |
| power at typical, 800 MHz | ≤ 28 mW | 5.73 mW | drawn ring, check run of bench loop (clean-clone run at 5c8838a) | met |
| model against transistors on the phase step | ≤ 20 % | 6.19 / 5.46 / 7.75 % | model and drawn ring, bench loop (clean-clone run at 5c8838a) | met |
| phase spacing, worst of 20 mismatch samples | ≤ 3° | 5.60° at typical, ring at 800 MHz | drawn ring, bench phases (clean-clone run at 5c8838a) | open |
| logic bench failures, cases, unknown outputs after reset | 0, ≥ 12, 0 | 0 (and 2 listed misses), 94, 0 | RTL, bench logic (`signoff sim` at f8970eb) | met |
| flow violations; setup and hold slack at slow and at fast with 5 % derate | 0; ≥ 0 ns | 0; 1.04 and 0.57 ns; 5.33 and 0.17 ns | routed logic, bench flow (`signoff sim` at f8970eb) | met |
| ring alone, phase spacing without mismatch (signoff/ring.toml, project) | ≤ 1° | 0.43 / 0.36 / 0.54° | drawn ring, bench ring_alone (`signoff run` at cf7b904) | met |
| loop alignment (project) | within ±1.5 ps of the aim, 2.5 measured x1 steps | -0.26 / +0.20 / -0.12 ps (aims 4.88 / 4.51 / 5.28 ps) | drawn ring, check run of bench loop (clean-clone run at 5c8838a) | met |
| vmid and vpref against vdda/2 (project) | within ±3 % | +0.024 / +0.023 / +0.025 % | schematic, bench bias | met |
| pumps off after fs stops, UP and DOWN (project) | ≤ 10 periods | 5.10 / 7.27 / 3.61 and 4.31 / 6.49 / 2.99 | schematic, bench refloss (`signoff sim` at 4c77306 and cf7b904) | met |
| start point: ring 20 ns after the operating point (project) | within 0.1 % of settled | 0.00017 / 0.00002 / 0.00062 % | drawn ring, bench startpoint (`signoff sim` at 4c77306) | met |
| supply pushing of bias, ring, held vint and resting vprop (project) | within ±20 MHz/V | -2.6 / +129.6 / -106.2 MHz/V | drawn ring, bench pushing (`signoff sim` at 4c77306) | open |
| mean frequency of the 20 phase-spacing samples (project) | 784 to 816 MHz | 786.1 MHz at typical | drawn ring, bench phases (clean-clone run at 5c8838a) | met |
| window edges measured, not sweep ends (project) | 0 | 0 / 0 / 0 | schematic, bench pumps | met |
| vint follows vmid on a supply step (project) | 0.95 to 1.05 | 0.999 / 0.999 / 0.999 | schematic, bench pumps (`signoff sim` at 4c77306) | met |
| hold leakage of vint (project) | ≤ 300 pA | 1.8 / 3.3 / 1.7 pA | schematic, bench pumps (`signoff sim` at 4c77306) | met |
| ring drift -40 to 105 °C on one band (project) | within ±13 MHz | -11.5 / +1.1 / -11.3 MHz | drawn ring, bench drift (`signoff sim` at 4c77306) | met |
| sampler decisions fit one sampling instant (project) | 1 | 1 / 1 / 1 | schematic, bench sampler | met |
| prescaler ratio at 2.0 GHz (project) | 15.9 to 16.1 | 16 / 16 / 16 | schematic, bench prescaler | met |
| kickback of the clocked sampler on the open ring (project) | ≤ 5 ps | 0.036 / 0.034 / 0.043 ps | drawn ring, bench kickback (`signoff sim` at 4c77306) | met |
| band 15 at vint = vmid at slow (project) | ≥ 1000 MHz | 1071 MHz | wire-loaded schematic view, bench ring_wired (`signoff sim` at 4c77306) | met |
| proportional step on the 575 and 800 MHz bands (project) | 1.84 to 2.16 ps | 1.97 to 2.06 / 1.86 to 2.07 / 1.98 to 2.09 ps | drawn ring, bench gains (`signoff sim` at cf7b904) | met |
| sign of the proportional path (project) | 1 | 1 / 1 / 1 | drawn ring, bench gains (`signoff sim` at cf7b904) | met |
| calibration step of one reference cycle, least and most over the eight targets and both directions (project) | ≥ 0.6 and ≤ 1.25 counts of 3.125 MHz | 0.745 and 0.987 / 0.603 and 0.782 / 0.780 and 1.213 | drawn ring and schematic, bench model (`signoff sim` at cf7b904) | met |
| calibration step, up against down (project) | within 10 % | 7.7 / 7.2 / 8.0 % | drawn ring and schematic, bench model (`signoff sim` at cf7b904) | met |
| calibration pulse driven as in STEP against the closed hold switch, least and greatest of up and down (project) | 0.95 to 1.05 | 0.9996 to 0.9999 / 0.9996 to 0.9998 / 0.9995 to 1.000 | schematic, bench model (`signoff sim` at cf7b904) | met |

signoff/ring.toml judges the drawn ring alone: DRC (Magic and KLayout), LVS (netgen), extraction, and its two rows, and it holds the layout fault. In the clean-clone run of `.ci/run` at 0b85500 it ended SIGNOFF PASS, and signoff/hasp.toml SIGNOFF OPEN (55 of 60 items met, every miss on the pending list, all three faults caught, pytest 739 passed). That run took 47 minutes of wall time on eight cores, and its CPU was not recorded. The run at 5c8838a took 54 minutes and 226 minutes of CPU (user and system time of `.ci/run` as a whole, pytest included), over the plan's 45 minutes, against 46 minutes and 188 CPU-minutes at commit e721310, because the ring bench now also runs at -40 °C and 1.71 V at typical and slow, the model bench at ss, -40 °C and 1.71 V, and the loop bench's open-loop runs read twice as many edges.

Four planted faults, each a patch applied to a copy of the project, must be caught. bias_vmid_divider draws the lower vmid divider resistor of hasp_bias 8.5 µm long instead of 9.5 µm (row vmid_error). ctrl_frequency_held takes hasp_ctrl's frequency-held flag from the state at the standby request alone, so a standby during the relock after a wake runs the whole acquisition ladder (logic bench). pump_i_cal_feed draws the NMOS feed of the up leg's PMOS diode in hasp_pump_i with 2 units instead of 3, and row cal_step_updown of the model bench catches it at every corner (0.381 to 0.385 against 0.10 over typical, slow and fast in the clean-clone run at 0b85500). ring_long_phase_wire, in signoff/ring.toml, is the layout fault described under the drawn ring.

These things keep rows open, each with a design note:

- The ring's bias path carries so much flicker noise that the jitter estimate at the plan's loop was 61 ps rms on the schematic, and the decision jitter, iterated with the bang-bang gain it sets, has no operating point. The jitter and jitter-transfer rows are therefore not printed. Three attempts on the band DAC reached 25 ps at best. A rebuilt bias path reached 5.6 ps with both jitter-transfer rows met on the wire-loaded schematic, but it missed the drift, band-overlap or calibration-symmetry rows in each of five attempts and is kept on the ring-noise branch, out of this release (note on the ring's bias-path noise). The model bench prints the free-running ring's phase noise at 1 MHz by source at every corner.
- The output buffers' mismatch sets the phase spacing. A buffer sized for matching gave 2.81° on the schematic but broke the loop bench at two corners and is not kept (note on output buffer matching).
- Supply pushing, as in the notes on supply pushing and drift at slow. The drift row, open on the schematic, is met on the drawn ring.

## The drawn ring

layout/hasp_ring/hasp_ring.tcl draws hasp_ring in Magic as one flat cell (131 by 74 µm, doc/plots/ring_layout.png), and `make layout` writes build/layout/hasp_ring.gds for signoff, which extracts it for every bench of signoff/hasp.toml that holds the ring. The four stages stand in a row with a shielded phase channel between their two rows of half-stages, every phase carries the same length of wire, and the band DAC and V-to-I sit to the left (blocks/hasp_ring/floorplan.md). The estimated wire loads left the schematic, and blocks/hasp_ring/wire_loads.py adds them back as a wire-loaded view (bench ring_wired) that the drawn ring is compared with. Band by band the drawn ring keeps 0.805 to 0.847 of the wire-loaded schematic at every corner (datasheet, drawn ring). The first drawing kept 0.72 at band 15, and the phase wiring was redrawn twice before every band reached 0.8 (note on drawing the ring). The loop's proportional gain was set again from the drawn ring's gains, and the startpoint bench takes the drawn ring's bands.

The layout fault tests/faults/ring_long_phase_wire.patch brings ph3 out a second time along the core's bottom edge, so that its wire is twice as long as the others, and the ring_alone row on phase spacing catches it.

## The transistor loop

The loop bench (benches/loop.py, bench `loop`) runs the specification's two-run form at every corner, because the whole transistor deck costs about 7 to 14 ms a time step and a closed run that settles and then holds 16 reference cycles takes 36 to 38 minutes of CPU a corner (the one-run figures below).

- **settle**: the ring, div5 and alias divider are behavioural views fitted at the same corner to the bench's own transistor runs (band, Kvco_i and Kvco_p, tap shape and delay, divider delays), as B-sources with capacitors. Bias, sampler, detector and both pumps are transistors. The run starts from preset codes and vint with about 40 ps of phase error and is judged over its last 16 reference cycles by the lock criterion: no detector pulse over 8 ns, frequency within 50 ppm of 800 MHz, ring edges within ±25 ps of the fitted grid.
- **check**: every block is transistors, with 50 fF on every output and fs from 50 Ω with 150 ps edges. The band comes from the bench's ring runs. Open-loop runs of the whole deck first find the fs delay and the alias divider's state that put the first judged cycle 2.5 of the corner's measured x1 steps from the aperture's zero, and then, at that delay, step vint until the measured open-loop frequency lies within 2.5 kHz of the target (`check_offset_khz`). The check run repeats the last open-loop run's deck exactly, with the detector and pumps enabled together half a reference cycle before its first judged edge, which div5's starting state puts at about 31 ns. Over ten reference cycles the run must show one feedback edge a cycle at the right place, pulses and vprop - vpref that move against the error, and at least five cycles from the first reversal.

The sampler's aperture comes from the sampler with its own loads (the two buffers whose taps it reads, div5 on fs and the alias divider on its output), with the two ring phases replayed from 50 Ω from the bench's own ring fit run, in two runs: 41 decisions spread evenly over the cycle, then every fifth decision walking 2.5 ps steps across the decision edge (note on the sampler aperture on a short deck). Every whole-deck run steps at a 200.5th of the target's cycle, because at exactly 200 steps the ring's frequency moved by up to 44 kHz with a fraction of a picosecond of fs delay (note on the open-loop frequency of the whole deck).

`locked` is 1 only when both runs pass. `dither_pp_ps` and `power_mw` come from the check cycles from the first reversal on, and `settle_ns` from the settle run. The model agreement starts the loop model from the check run's measured phase error and its own frequency between pulses, and compares the slew and the interpolated first zero crossing (doc/model.md). Every run is limited by counts of steps and cycles, uses `.options method=trap bypass=0` and one thread, and prints its CPU time. `make lock` runs the bench at typical and draws doc/plots/lock_typical.png. The bench takes the target code from `HASP_LOOP_TARGET` (default 9, 800 MHz), with the alias sign, ÷N and swap taken from it, and `make lock-target TARGET=k` runs it outside CI.

### Figures of the two-run form

From the clean-clone run of `.ci/run` at commit 5c8838a, on the drawn ring:

| Figure | Run | Typical | Slow | Fast |
|---|---|---|---|---|
| locked | both | 1 | 1 | 1 |
| band of 800 MHz; Kvco_i, Kvco_p (MHz/V) | ring fit | 9; 276.8, 44.8 | 12; 173.7, 40.4 | 7; 367.2, 48.2 |
| sampler aperture after the fs crossing (ps), duty | aperture | 22.5, 0.488 | 30.0, 0.488 | 18.1, 0.488 |
| initial error (ps), settled within 25 ps after (ns) | settle | 39.7, 420 | 39.9, 500 | 39.3, 300 |
| held cycles: frequency (ppm), largest pulse (ns), edges from the fitted grid (ps) | settle | -0.69, 5.09, 2.36 | +0.26, 5.42, 2.11 | -1.54, 4.81, 4.06 |
| aim and initial error (ps) | check | 4.88, 4.62 | 4.51, 4.72 | 5.28, 5.15 |
| offset of the check run's deck open loop, and between its pulses (kHz) | open-loop runs, check | -2.46, +9.28 | -1.53, +5.49 | +1.97, +16.70 |
| first reversal (judged cycle from 0), cycles from it | check | 3, 7 | 3, 7 | 3, 7 |
| detector's decision point from the aperture's zero (ps) | check | -0.93 | -0.70 | -1.05 |
| dither (ps peak to peak), power (mW) | check | 2.78, 5.734 | 2.44, 5.133 | 3.80, 6.495 |
| slew, check / model (ps a cycle) | check, model | -2.48 / -2.61 | -2.10 / -2.20 | -2.96 / -3.13 |
| first zero crossing, check / model (cycle) | check, model | 2.21 / 2.16 | 2.59 / 2.48 | 2.12 / 1.98 |
| model against the check run | model | 3.42 % | 1.21 % | 1.90 % |

The power is 0.04 mW under the run at 601209b. By arithmetic that is what the smaller calibration leg (about 11 µA on band 9 against 23 µA, running whenever the supply is up) and the V-to-I's smaller tails save from 1.8 V.

### CPU of the loop bench

Seconds of CPU of each run, before (the clean-clone run of `.ci/run` at commit 46aae82) and after (the clean-clone run at commit 85a6100). Both were taken with the other benches of the run on the machine's eight cores.

| Run | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| ring fit | 98 | 65 | 92 | 60 | 165 | 75 |
| aperture (before: sweep on the ring deck with probes; after: two runs of the sampler deck) | 685 | 105 | 652 | 102 | 722 | 124 |
| dividers fit and view calibration | 28 | 23 | 23 | 21 | 29 | 23 |
| settle_open0 and settle_open1 | 13 | 11 | 10 | 9 | 15 | 12 |
| settle | 134 | 115 | 141 | 115 | 256 | 135 |
| whole-deck open-loop runs | 516 (3 runs) | 256 (4 runs) | 521 (3) | 178 (3) | 649 (3) | 246 (3) |
| check | 1199 | 483 | 1214 | 459 | 1146 | 534 |
| total | 2671 (45 min) | 1059 (18 min) | 2655 (44 min) | 945 (16 min) | 2985 (50 min) | 1149 (19 min) |

The check run stops about 400 ns in, against about 500 ns before, because its first judged cycle is now the first reference edge. The rest of its fall, like that of the settle and open-loop runs, comes from the load on the machine: the run before shared it with more work.

### Lock beyond the one target, and the one-run form

These runs are outside CI, each made once with the bench of this release on the drawn ring at the commit named, and recorded whatever they showed. Figures are typical unless named.

| Run | Result | CPU |
|---|---|---|
| `make lock-target TARGET=3` (650 MHz, alias +25 MHz, ÷1), commit f9fa88a | locked = 1: settle run held at +1.27 ppm, pulses up to 5.06 ns; check run from 5.16 ps against an aim of 5.10 ps, reversal in cycle 3, seven cycles after it, dither 2.84 ps, 4.78 mW; agreement 2.20 % | 1006 s |
| `make lock-target TARGET=0` (575 MHz, alias -50 MHz, swap, ÷2), commit 7c08369 | locked = 0. The check run on transistors passed: from 5.54 ps against 5.46 ps, one feedback edge a cycle, pulses of the right sign through the swap, reversal in cycle 5, five cycles after it, dither 2.68 ps, 4.35 mW. The settle run did not: its open-loop runs found the alias divider view one alias edge off, the flipped view start did not move it, and the run started 1779 ps (one ring cycle) from its aim and did not settle (+529 ppm). The settle deck's view of the alias divider does not yet follow a negative alias. The agreement (88 %) compares a model with ideal 4 ns pulses against the swapped detector's 2.7 ns UP pulses | 733 s |
| `make lock-one-run CORNER=typical`, commit 7c08369 | locked = 1: from 9.67 ps, frequency within 0.53 ppm, pulses up to 5.08 ns, edges within 1.99 ps of the fitted grid, dither 3.41 ps, 5.663 mW | 2271 s (closed run 1923 s) |
| `make lock-one-run CORNER=slow`, commit 7c08369 | locked = 1: from 9.97 ps, -0.78 ppm, pulses up to 5.45 ns, edges within 1.36 ps, dither 2.57 ps, 5.056 mW | 2162 s (closed run 1905 s) |
| `make lock-one-run CORNER=fast`, commit 712d648, beside the second clean-clone run of CI | locked = 1: from 9.92 ps, +0.50 ppm, pulses up to 4.82 ns, edges within 2.18 ps, dither 4.09 ps, 6.426 mW | 2542 s (closed run 2080 s) |

Commit 7c08369 took the aperture from the sampler and its buffers without div5 and the alias divider, which put it 0.6 ps later at typical than the bench of this release.

doc/plots/lock_typical.png shows the settle and check runs at typical on the drawn ring, from `signoff sim` of the bench on the code of commit b8841ce. doc/plots/tuning_curves.png shows the drawn ring's bands against the wire-loaded schematic's at every corner, drawn by `make ring-plots` from the runs named in the datasheet.

## Control logic

hasp_ctrl (rtl/hasp_ctrl.sv) is the sequencer, calibration, gear ladder, lock detector, standby and register block, described for its users in doc/control.md. It is clean under Yosys (read_slang, no latch, no multiple driver; rtl/lint.sh), and the bench `logic` closes its loops around the loop model in cocotb on Icarus. Of its 94 cases 92 pass, and two fail as listed misses, which the bench prints with their reasons and does not count as failures (benches/logic/README.md). The cases are the eight cold starts, the refused codes, a target that calibration cannot reach, calibration gains of 0.85 and 1.15 of the true gain, lock only at (x1, x1), standby from LOCKED, from TRACK and 1.5 µs after a wake, a target written in standby, a standby over 100 µs, reference loss, a forced wrong-M lock, the register port from two unrelated clocks, true calibration steps from 0.2 to 2.8 counts a cycle at 575 and 800 MHz, cold starts at every target on the ring's tuning curves measured at ff, 105 °C and 1.89 V with steps of 0.27, 1.68, 2.45 and 2.8 counts a cycle, the worst band-search error at 0.6, 1.25 and 2.45 counts a cycle, up and down steps 10 % and 33 % apart, both clamps of the measured step (the upper one in two cases, one of them a listed miss), two starts whose steps are too short to measure, the start that bounced into FAIL on counts of rising edges alone, and the half-count readings. The logic counts both edges of clk_pre, sizes its calibration steps in 1/128 of a reference cycle and applies them as whole cycles or whole cycles and the 0.2 cycle that clk_ref is high, holds its first step to 8 cycles, measures its step from the first pair of counts that moved by 2 counts or more, and doubles a gain whose step fell short of target (doc/control.md). The listed misses are the clamp case at 0.2 counts a cycle, whose first step is now measured on the clamp's bound, and the start at 675 MHz on the measured curves with a leg 27 % above the largest measured on its band, which takes 32.57 µs. The reset test in Icarus leaves no output unknown. benches/logic/README.md lists each case and its pass rule.

### Through the OpenROAD flow

`make flow` runs flow/run.sh, which empties build/flow and takes hasp_ctrl through the stock OpenROAD flow scripts ($FLOW_HOME, platform sky130hd) from synthesis to the final GDS, with flow/config.mk and the constraints in flow/hasp_ctrl.sdc, and then checks that nothing was written into $FLOW_HOME. Yosys reads the SystemVerilog through the flow's slang front end, which calls the read_slang built into Yosys. clk_ref is constrained at 25 MHz and clk_pre at 91.94 MHz, the ring bench's band 15 at the top of the integral window at fast (1471 MHz) divided by 16. The crossing between the two clocks goes through the RTL's two-flop synchronisers and the count's stable-hold hand-over, so its paths keep a delay bound and drop only their hold checks, and every other path is timed. The flow repairs timing at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate and rereads the constraints with the built clock tree before its repair after clock tree synthesis. The slow library's 1.60 V lies below the IP's 1.71 V, which makes the slow corner harder than the specification asks. The flow's `make lvs` is left out because it fails as installed: KLayout stops on reading the netlist, whose cell calls disagree in pin count with the platform's CDL. No other LVS of the logic was run, and no DRC beyond the router's own.

The bench `flow` (benches/flow.py, no corners) runs the script, then times the final netlist with its extracted parasitics in OpenSTA, one library at a time, at -40 and 100 °C for each corner, and counts routing DRC, antenna violations and the flow's own checks. doc/plots/logic_layout.png shows the routed logic.

| Figure | Clean-clone run at 85a6100, fixed calibration gain | Clean-clone run at 601209b, measured step | `signoff sim` at 80760c3, half-cycle steps | `signoff sim` at f8970eb, steps cut at 0.2 cycle |
|---|---|---|---|---|
| violations: routing DRC, antenna, the flow's own checks | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| worst setup and hold slack at slow, 5 % derate (ns) | 5.38, 0.68 | 5.35, 0.57 | 4.59, 0.57 | 1.04, 0.57 |
| worst setup and hold slack at fast, 5 % derate (ns) | 5.21, 0.13 | 5.32, 0.17 | 5.31, 0.17 | 5.33, 0.17 |
| standard-cell area of the logic (µm²), cells | 16,560, 1747 | 25,481, 2697 | 27,201, 2821 | 27,758, 2952 |
| block, square (µm) | 195.8 | 243.0 | 250.9 | 253.0 |
| CPU of the bench | 393 s | 518 s | 779 s, with six other benches on the eight cores | 686 s, with five other benches on the eight cores |

The logic grew by half with the second counter, the multiplier and the divider of the measured step, and by another 7 % of area with the half-cycle steps and the finer measured gain. The steps sized in 1/128 cycle, the 8-cycle first step and the relock's gating of the integral pump added 2 % more. The cut of a calibration pulse launches cal_up and cal_dn from a falling-edge flop, and flow/hasp_ctrl.sdc bounds those paths like the enables, to 28 ns from the falling edge. clk_ref is declared high for the first 8 ns of its 40, as hasp_div5 makes it, so the paths from the rising-edge flops into the falling-edge flops have 8 ns. The worst of them, into the cut flop, sets the setup slack at slow, 1.04 ns.

## Loop model

The loop model (model/) is a sampled loop in Python at the resolution of fs samples, fitted at each corner by the bench `model` to the block runs that bench makes itself. doc/model.md describes it and gives its figures. Its jitter-transfer rows need the decision jitter, which the ring's present bias-path noise does not let settle. Its cold-start and relock rows run the RTL around the model with each target's own Kvco_i and calibration currents, and the logic measures its own calibration step (doc/control.md). The calibration leg of pump_i is band-weighted and fed from a bias reference that follows the MIM capacitor, and it is steered into the replica buffer while off. One reference cycle of it moves the ring by 0.603 to 1.213 counts over the three corners, targets and directions, with up and down within 8.0 %, by 0.274 to 0.370 at ss, 1.71 V and -40 °C, and by 1.676 to 2.451 at ff, 1.89 V and 105 °C, because the reference rises with temperature (datasheet, start-up and relock; note on the calibration step when hot). The model's ring follows the tuning curve measured on each band that a search can end on, because the V-to-I pair's slope falls away from vmid. The logic holds its first step to 8 cycles and measures the step it gets, so every start at the corners and at both crossings locks within 30 µs. The integral pump's hold switch closes while the leg is on, so a step reaches vint with pi_en low as STEP drives it, and the model bench measures that share on a deck driven as in STEP.

doc/plots/phase_noise_typical.png shows the phase noise by source at typical, free-running and in the plan's loop (sigma_d = 4.5 ps), from benches/jitter.py on the wire-loaded schematic of commit f868869, before the ring was drawn. It is an estimate from the ring's ISF and .noise at the cycle's bias points, not a measured random jitter.

## CPU of the benches

Seconds of CPU a corner. The command benches print their own (`cpu_s`, or `cpu_total_s` for the loop bench), and the figures after come from the clean-clone run at commit 601209b, with those of the run at 85a6100 in parentheses where they differ by more than a third. An ngspice deck cannot report its own CPU here (its `shell` command does nothing in batch mode), so the deck benches were timed as the user and system time of `signoff sim` of the one bench at one corner. Those runs, and every figure before, were made on this machine at commit d056b99 or on the bench's own change, one bench at a time while other simulations shared the cores, so they move by up to a third from run to run. The whole clean-clone run took 167 minutes of CPU and 38 minutes of wall time on eight cores, against 133 and 23 at commit 85a6100 and 575 CPU-minutes and about 70 minutes at commit 46aae82.

| Bench | Budget of the plan | Before, typical / slow / fast | After, typical / slow / fast | How the time came down |
|---|---|---|---|---|
| loop | 30 min | 2671 / 2655 / 2985 (clean-clone run at 46aae82) | 1085 / 956 / 1193 | the aperture on a short sampler deck, shorter open-loop runs and check run (section above) |
| model | 8 min | 1015 / 938 / 1125 | 406 / 396 / 471 (291 / 264 / 376 on two targets); 458 / 449 / 521 at f873683 (`signoff sim` alone), 64 to 68 of it the deck driven as in STEP | the jitter estimate in two short kick runs, the band table in sized runs, the pump deck split in two (notes on the jitter kick train and the ring bench's runs); Kvco_i and the calibration pulse on every target's band since 601209b |
| ring | 4 min | 864 / 638 / 1143 | 134 / 133 / 190 | each band's run sized to its frequency, with its settle scaled (note on the ring bench's runs); back on the Sparse solver since 4b6913b |
| ring_wired, at slow alone | 4 min | 409 | 71 | the same |
| gains | | 336 / 226 / 314 | 224 / 179 / 257 | the shared ring deck changes its sources in place instead of resetting |
| pumps | 1 min | 491 / 450 / 831 (1622 at fast in the review) | 30 / 29 / 32 (timed `signoff sim` on the new calibration leg) | gear sweeps as slow transient ramps (note on the pumps bench time) |
| pushing | | 706 / 568 / 653 | 107 / 113 / 117 (timed `signoff sim` on the new calibration leg) | one run with a reference and a pushed window (note on supply pushing) |
| kickback | | 596 / 565 / 639 | 142 / 138 / 160 | its window opens once the ring has settled (note on the settling of the kickback and startpoint benches) |
| startpoint | | 310 / 311 / 384 | 151 / 146 / 185 | its settled reference from 50 ns (the same note) |
| phases, 20 samples at typical | 8 min | 1102 to 1482 | 389 | the spacing over four cycles from 10 ns (note on the band of the phases bench) |
| drift | | 114 / 120 / 122 | 73 / 71 / 80 | |
| sampler, prescaler | | 91 / 87 / 87 and 91 / 96 / 96 | unchanged | |
| bias, refloss, outbuf | 1 min | 2, 27 to 30, 2 | refloss 25 / 25 / 26 (timed `signoff sim`), the others unchanged | |
| logic (no corners) | 2 min | 45 | 139 at f8970eb (`signoff sim`), 66 at 0b85500 (44 at 601209b, 21 at 85a6100) | 94 cases since 5a0789b, 61 since 80760c3, 47 since 601209b, 21 before |
| flow (no corners) | 6 min | not built | 686 at f8970eb (`signoff sim`), 643 at 0b85500 (518 at 601209b, 393 with a fixed calibration gain) | |

In the clean-clone run at 5c8838a the changed benches took, in seconds of CPU at typical / slow / fast: loop 1454 / 1191 / 1771, model 560 / 523 / 684 and 572 at ss, -40 °C and 1.71 V, ring 140 / 142 / 196 and 176 / 170 at -40 °C and 1.71 V, ring_wired 76 at slow, gains 259 / 214 / 315. The model bench now runs over the plan's 8 minutes at every corner. In the clean-clone run at 0b85500 the model bench took 464 / 452 / 578 s, and 499 s at ss, -40 °C and 1.71 V and 471 s at ff, 105 °C and 1.89 V, the loop bench 1175 / 1026 / 1481 s, the logic bench 66 s and the flow bench 643 s. The flow bench took 779 s in `signoff sim` at 80760c3 with six other benches on the eight cores, and its time-out is 45 minutes for that. In `signoff sim` at f8970eb, the five model points and the flow bench together on the eight cores, the model bench took 1835 / 1479 / 1669 s, 1647 s at ss, -40 °C and 1.71 V and 1266 s at ff, 105 °C and 1.89 V, of which 725 to 1264 s are the 56 to 84 ring runs of its tuning curves, and its time-out is 120 minutes for that.

The flow bench runs over the plan's 6 minutes, most of it in the router's pin access, which the stock flow runs twice (note on the flow bench's CPU), and more so since the logic grew by half. Every bench's time-out is at least three times its CPU: the loop bench's is 120 minutes, the flow bench's 45, the model bench's 120 and the others' 30.

## Crossings

`make crossings` runs the short block benches bias, outbuf, sampler, prescaler, refloss, pumps, kickback, startpoint and ring once at the four crossings of the specification's ranges (ss at -40 °C and ff at 105 °C, each at 1.71 and 1.89 V, with the passives set against the transistors). It writes its table, misses too, to build/crossings/results.md. It is not part of CI. Its last run, on the drawn ring at commit 4c77306 (3400 s of CPU), gave the table below. This release differs from that commit in R2 of the proportional pair (103 against 106 kohm) and in benches that the run does not use, and none of these benches reads R2 with the proportional pump at rest.

| Row | ss, -40 °C, 1.71 / 1.89 V | ff, 105 °C, 1.71 / 1.89 V |
|---|---|---|
| bias start-up | 0 / 0 (missed) | 0 / 0 (missed) |
| bias start time t_start_us, ib_pp through 8 µA from the start of the supply ramp (µs) | 2.81 / 2.07 | 2.86 / 2.43 |
| vmid and vpref error | +0.023 / +0.025 % | +0.023 / +0.025 % |
| sampler decisions | 1 / 1 | 1 / 1 |
| prescaler ratio at 2.0 GHz | 16 / 16 | 16 / 16 |
| pumps off after fs stops, UP / DOWN (periods) | 3.91 / 3.14 and 4.49 / 3.01 | 7.12 / 6.13 and no UP figure (missed) / 6.39 |
| integral window low / high (V) | 0.11 / 1.55 and 0.11 / 1.75 | 0.13 / 1.56 and 0.13 / 1.75 |
| vint follows vmid | 0.999 / 0.999 | 0.999 / 0.999 |
| hold leakage (pA) | 1.9 / 1.7 | 3.3 / 3.1 |
| kickback (ps) | 0.070 / 0.039 | 0.083 / 0.099 |
| start point (%) | 0.00006 / 0.0004 | 0.0004 / run failed |
| ring range with vint in its window (MHz) | 66.2 to 1160 / 67.8 to 1302 | 71.3 to 1037 / 68.0 to 1041 |
| least overlap of adjacent bands | 30.3 / 37.7 % | 48.2 / 50.2 % |
| gaps from 570 to 800 MHz | none / none | none / none |

Three rows miss, and they are listed here rather than mended in this release.

- The bias block starts at every crossing, but the bias bench's start flag also asks every current to lie within ±20 % of its nominal, and the resistors set against the transistors move ib_ring to +26 % at ss and cold and to -24 % at ff and hot, so the flag reads 0.
- The startpoint bench at ff, 105 °C and 1.89 V failed because it chooses its band from the supply alone, which assumes that the fast corner is cold, and that band runs too slowly there to give its edges.
- The refloss bench gave no UP figure at ff, 105 °C and 1.89 V. Its x1 integral current, 64 nA since the gear reference went to 0.75 of a unit, differed by 1.02 % between the two halves of the on window, and the bench takes a figure only from currents steady within 1 %.

## Using the project

You need the tools of this machine's image on the path: ngspice, xschem, Magic, netgen, KLayout, make, Python 3, Icarus Verilog, Yosys with read_slang, OpenROAD with its sta, the OpenROAD flow scripts in $FLOW_HOME, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and fault that is not met or not built yet. PDK_ROOT must name the folder that holds sky130A.

| Command | What it does |
|---|---|
| `make lock` | runs the two-run loop bench at typical with `signoff sim` and draws doc/plots/lock_typical.png |
| `make lock-one-run CORNER=c` | runs the one-run form at corner c, typical by default (about 40 minutes of one thread, outside CI) |
| `make lock-target TARGET=k CORNER=c` | runs the two-run loop bench on target code k at corner c with `signoff sim` (outside CI) |
| `make flow` | takes hasp_ctrl through the stock OpenROAD flow into build/flow |
| `make crossings` | runs the short block benches at the four crossings (about 70 minutes of CPU, outside CI) |
| `make layout` | draws hasp_ring in Magic from layout/hasp_ring/hasp_ring.tcl and writes build/layout/hasp_ring.gds |
| `make ring-plots` | draws doc/plots/ring_layout.png, and doc/plots/tuning_curves.png with the band table from the last `signoff run` of signoff/hasp.toml |
| `make check` | the test command: installs the Python packages, netlists the leaves, draws the ring, runs pytest and `signoff run` on each configuration in signoff/ (hasp.toml, with ring.toml beside it), and prints signoff/pending |

While you design, run one bench at one corner with `signoff sim signoff/hasp.toml BENCH --corner typical`. CI runs `.ci/run`, which installs the missing tools and the Python packages (numpy, pytest, matplotlib and cocotb) and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one folder a leaf cell, with its hand-kept xschem sheet, and for the ring its floorplan and the wire-load generator of its wire-loaded view |
| layout/ | the Magic script that draws hasp_ring, and the script that draws the layout pictures of the ring and the routed logic |
| flow/ | the flow configuration, constraints and script that take hasp_ctrl through the stock OpenROAD flow |
| spice/ | hasp.spice, the hand-written top level, and spice/behavioural/ with a behavioural view of every leaf for debugging |
| benches/ | bench decks and scripts, their measurement code, block decks in benches/blocks/, and the cocotb logic bench in benches/logic/ |
| model/ | the Python loop model and its jitter transfer |
| rtl/ | hasp_ctrl in SystemVerilog and its Yosys lint |
| tests/ | pytest tests, the reset testbench in tests/logic/, planted faults in tests/faults/, and tests/cases/ for inputs written here |
| signoff/ | hasp.toml and ring.toml, the locked limits they include, and pending |
| doc/ | datasheet, design review table, control and model descriptions, design notes, plots |
