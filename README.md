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

The table holds every row of the specification and of the project's own configurations. "Drawn ring" means that the bench simulates hasp_ring's netlist extracted from its layout (capacitance only) with every other block on its schematic, "schematic" ngspice on the hand-kept xschem netlists of the leaves, "model" the loop model fitted at the corner to the bench's own runs on the drawn ring, and "RTL" hasp_ctrl in Icarus. Corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C) and fast (ff, 1.89 V, -40 °C). Figures are given as typical / slow / fast, all from the clean-clone run of `.ci/run` at commit 46aae82. Every row marked open is listed in signoff/pending with its reason.

| Row | Limit | Typical / slow / fast | From | Status |
|---|---|---|---|---|
| range low (ring) | ≤ 570 MHz | 67.5 / 58.1 / 82.3 MHz | drawn ring, bench ring | met |
| range high (ring) | ≥ 800 MHz | 1145 / 919 / 1471 MHz | drawn ring, bench ring | met |
| band overlap (ring) | ≥ 20 % | 25.8 / 25.4 / 27.5 % | drawn ring, bench ring | met |
| ring alone, band 15 at the window's top (signoff/ring.toml) | ≥ 800 MHz | 1158 / 1043 / 1271 MHz | drawn ring, bench ring_alone | met |
| integral window low / high | ≤ 0.5 V / ≥ 1.2 V | 0.14 / 0.18 / 0.12 V and 1.62 / 1.49 / 1.73 V, each a measured edge | schematic, bench pumps | met |
| bias start-up | 1 | 1 / 1 / 1 | schematic, bench bias | met |
| jitter-transfer bandwidth and peaking | 1.5 to 2.5 MHz, ≤ 1 dB | not printed: the decision jitter has no operating point | model, bench model | open |
| relock after 20 µs of standby | ≤ 1.2 µs | 0.82 / 0.84 µs / not reached | model with the RTL, bench model | met at typical and slow, open at fast |
| cold start, worst of eight targets | ≤ 30 µs | no lock / 29.3 µs / no lock | model with the RTL, bench model | met at slow, open at typical and fast |
| cold start on the right M and sign | 1 | 0 / 1 / 0 | model with the RTL, bench model | met at slow, open at typical and fast |
| integrated jitter at typical | ≤ 15 ps | not printed (61 ps at the plan's loop on the schematic) | model, bench model | open |
| closed loop on transistors locks at typical | 1 | 1 | drawn ring, bench loop | met |
| closed loop on transistors locks at every corner | 1 | 1 / 0 / 1 | drawn ring, bench loop | open at slow |
| locked dither at slow | ≤ 30 ps | not printed at slow (1.65 / 3.28 ps at typical / fast) | drawn ring, check run of bench loop | open |
| power at typical, 800 MHz | ≤ 28 mW | 5.66 mW | drawn ring, check run of bench loop | met |
| model against transistors on the phase step | ≤ 20 % | 14.33 / 7.40 / 32.52 % | model and drawn ring, bench loop | open at fast |
| phase spacing, worst of 20 mismatch samples | ≤ 3° | 7.62° at typical, ring at 800 MHz | drawn ring, bench phases | open |
| logic bench failures, cases, unknown outputs after reset | 0, ≥ 12, 0 | 0, 21, 0 | RTL, bench logic | met |
| flow violations and slack | 0, ≥ 0 ns | not measured | the logic has no flow run yet | open |
| ring alone, phase spacing without mismatch (signoff/ring.toml, project) | ≤ 1° | 0.47 / 0.36 / 0.52° | drawn ring, bench ring_alone | met |
| loop alignment (project) | within ±5 ps of the 10 ps aim | -1.31 / +0.25 / -1.00 ps | drawn ring, check run of bench loop | met |
| vmid and vpref against vdda/2 (project) | within ±3 % | +0.024 / +0.023 / +0.025 % | schematic, bench bias | met |
| pumps off after fs stops, UP and DOWN (project) | ≤ 10 periods | 5.13 / 7.39 / 3.62 and 4.32 / 6.55 / 2.82 | schematic, bench refloss | met |
| start point: ring 20 ns after the operating point (project) | within 0.1 % of settled | 0.00005 / 0.00029 / 0.00015 % | drawn ring, bench startpoint | met |
| supply pushing of bias, ring, held vint and resting vprop (project) | within ±20 MHz/V | -30.9 / +62.3 / -117.7 MHz/V | drawn ring, bench pushing | open |
| window edges measured, not sweep ends (project) | 0 | 0 / 0 / 0 | schematic, bench pumps | met |
| vint follows vmid on a supply step (project) | 0.95 to 1.05 | 0.999 / 0.999 / 0.999 | schematic, bench pumps | met |
| hold leakage of vint (project) | ≤ 300 pA | 1.8 / 3.3 / 1.7 pA | schematic, bench pumps | met |
| ring drift -40 to 105 °C on one band (project) | within ±13 MHz | -5.4 / +10.9 / -5.3 MHz | drawn ring, bench drift | met |
| sampler decisions fit one sampling instant (project) | 1 | 1 / 1 / 1 | schematic, bench sampler | met |
| prescaler ratio at 2.0 GHz (project) | 15.9 to 16.1 | 16 / 16 / 16 | schematic, bench prescaler | met |
| kickback of the clocked sampler on the open ring (project) | ≤ 5 ps | 0.055 / 0.045 / 0.113 ps | drawn ring, bench kickback | met |
| band 15 at vint = vmid at slow (project) | ≥ 1000 MHz | 1061 MHz | wire-loaded schematic view, bench ring_wired | met |
| proportional step on the 575 and 800 MHz bands (project) | 1.84 to 2.16 ps | 2.01 to 2.12 / 1.86 to 2.07 / 2.11 to 2.14 ps | drawn ring, bench gains | met |
| sign of the proportional path (project) | 1 | 1 / 1 / 1 | drawn ring, bench gains | met |

signoff/ring.toml judges the drawn ring alone: DRC (Magic and KLayout), LVS (netgen), extraction, and its two rows, and it holds the layout fault. It ended SIGNOFF PASS in the run above.

These things keep rows open, each with a design note:

- The ring's bias path carries so much flicker noise that the jitter estimate at the plan's loop was 61 ps rms on the schematic, and the decision jitter, iterated with the bang-bang gain it sets, has no operating point. The jitter and jitter-transfer rows are therefore not printed. Three attempts on the band DAC reached 25 ps at best (note on the ring's bias-path noise).
- The calibration step spreads from 0.70 to 2.67 counts a reference cycle over corners against the TUNING gain of 1.0, so cold starts at typical and fast overshoot and end in FAIL (note on the calibration step gain).
- On the drawn ring the 800 MHz point falls on band 12 at slow, where the x1 step is at the low end of its row, and the check run's reversal comes one cycle too late for lock at slow (note on the check run at slow on the drawn ring). At fast the model slews 20 % slower than the check run.
- The output buffers' mismatch sets the phase spacing. A buffer sized for matching gave 2.81° on the schematic but broke the loop bench at two corners and is not kept (note on output buffer matching).
- Supply pushing, as in the notes on supply pushing and drift at slow. The drift row, open on the schematic, is met on the drawn ring.

## The drawn ring

layout/hasp_ring/hasp_ring.tcl draws hasp_ring in Magic as one flat cell (131 by 74 µm, doc/plots/ring_layout.png), and `make layout` writes build/layout/hasp_ring.gds for signoff, which extracts it for every bench of signoff/hasp.toml that holds the ring. The four stages stand in a row with a shielded phase channel between their two rows of half-stages, every phase carries the same length of wire, and the band DAC and V-to-I sit to the left (blocks/hasp_ring/floorplan.md). The estimated wire loads left the schematic, and blocks/hasp_ring/wire_loads.py adds them back as a wire-loaded view (bench ring_wired) that the drawn ring is compared with. Band by band the drawn ring keeps 0.806 to 0.847 of the wire-loaded schematic at every corner (datasheet, drawn ring). The first drawing kept 0.72 at band 15, and the phase wiring was redrawn twice before every band reached 0.8 (note on drawing the ring). The loop's proportional gain was set again from the drawn ring's gains, and the startpoint bench takes the drawn ring's bands.

The layout fault tests/faults/ring_long_phase_wire.patch brings ph3 out a second time along the core's bottom edge, so that its wire is twice as long as the others, and the ring_alone row on phase spacing catches it.

## The transistor loop

The loop bench (benches/loop.py, bench `loop`) runs the specification's two-run form at every corner, because the whole transistor deck costs about 10 to 14 ms a time step and a closed run that settles and then holds 16 reference cycles takes 45 to 60 minutes a corner.

- **settle**: the ring, div5 and alias divider are behavioural views fitted at the same corner to the bench's own transistor runs (band, Kvco_i and Kvco_p, tap shape and delay, divider delays), as B-sources with capacitors. Bias, sampler, detector and both pumps are transistors. The run starts from preset codes and vint with about 40 ps of phase error and is judged over its last 16 reference cycles by the lock criterion: no detector pulse over 8 ns, frequency within 50 ppm of 800 MHz, ring edges within ±25 ps of the fitted grid.
- **check**: every block is transistors, with 50 fF on every output and fs from 50 Ω with 150 ps edges. The band comes from the bench's ring runs, and vint from two short open-loop runs of the whole deck interpolated with the measured Kvco_i to within 20 kHz. A third open-loop run at the check run's own settings corrects the fs delay. The dividers start from the settled state of the bench's own dividers run. The sampler's aperture is swept on transistors in a run of its own, and the same aperture aligns fs for 10 ps of initial error and judges the run. Over ten reference cycles the run must show one feedback edge a cycle at the right place, pulses and vprop - vpref that move against the error, and at least five cycles from the first reversal.

`locked` is 1 only when both runs pass. `dither_pp_ps` and `power_mw` come from the check cycles from the first reversal on, and `settle_ns` from the settle run. Every run is limited by counts of steps and cycles, uses `.options method=trap bypass=0` and one thread, and prints its CPU time.

### Figures of the two-run form

From the clean-clone run of `.ci/run` at commit 46aae82, on the drawn ring:

| Figure | Run | Typical | Slow | Fast |
|---|---|---|---|
| ring fit (3 to 6 runs) | 98 | 92 | 165 |
| aperture, with its probes | 685 | 652 | 722 |
| dividers fit | 28 | 23 | 29 |
| settle_open0 and settle_open1 | 13 | 10 | 15 |
| settle | 134 | 141 | 256 |
| open0, open1, open2 | 154, 177, 185 | 152, 183, 186 | 209, 231, 209 |
| check | 1199 | 1214 | 1146 |
| total | 2671 (45 min) | 2655 (44 min) | 2985 (50 min) |

The loop bench therefore goes over the 30 minutes aimed at. The other benches cost, a corner, model about 660 to 860 s, ring about 400 s, phases about 19 s a sample (389 s for its 20 samples at typical), and the rest under 300 s. Run one at a time with `signoff sim` on a shared machine, kickback took 163 to 177 s and startpoint 146 to 185 s, against 538 to 623 s and 259 to 328 s before their windows moved earlier (note on the settling of the kickback and startpoint benches).

Since that run the ring bench sizes each band's run to its expected frequency (note on the ring bench runs). In `signoff sim` runs on this machine, two at a time beside other work, ring took 100 to 148 s of CPU a corner and ring_wired 58 to 91 s, against 638 to 1143 s and 409 to 749 s before, and the model bench at typical 529 s against 1030 s. The clean-clone run has not been repeated.

### The one-run form

`make lock-one-run` closes the whole transistor deck from about 10 ps of error and runs 40 reference cycles, then judges the last 16 with the lock criterion. It was run once at typical, on the netlists of commit cada2f2 (before the pump currents moved to the ring reference and the sampler got its NAND latch), and it locked: locked = 1, -0.75 ppm, pulses up to 4.90 ns, edges within 1.86 ps of the fitted grid, dither 3.69 ps, 5.421 mW, from an initial error of 11.75 ps. The closed run took 269,289 time points and 2405 s of CPU, and the whole form 2815 s (47 minutes), so it stays a make target outside CI.

doc/plots/lock_typical.png shows the settle and check runs at typical from the clean-clone run at commit 5b56873, on the schematic, before the third open-loop run was added. doc/plots/tuning_curves.png shows the drawn ring's bands against the wire-loaded schematic's at every corner, drawn by `make ring-plots` from the runs named in the datasheet.

## Control logic

hasp_ctrl (rtl/hasp_ctrl.sv) is the sequencer, calibration, gear ladder, lock detector, standby and register block, described for its users in doc/control.md. It is clean under Yosys (read_slang, no latch, no multiple driver; rtl/lint.sh), and the bench `logic` closes its loops around the loop model in cocotb on Icarus. Its 21 cases all pass: the eight cold starts, the refused codes, a target that calibration cannot reach, calibration gains of 0.85 and 1.15 of the true gain, lock only at (x1, x1), standby from LOCKED, from TRACK and 1.5 µs after a wake, a target written in standby, a standby over 100 µs, reference loss, a forced wrong-M lock, and the register port from two unrelated clocks. The reset test in Icarus leaves no output unknown. benches/logic/README.md lists each case and its pass rule. The logic has no run through the OpenROAD flow yet.

## Loop model

The loop model (model/) is a sampled loop in Python at the resolution of fs samples, fitted at each corner by the bench `model` to the block runs that bench makes itself. doc/model.md describes it and gives its figures. Its jitter-transfer rows need the decision jitter, which the ring's present bias-path noise does not let settle, and its cold-start rows need a calibration step within ±15 % of the TUNING gain, which holds at slow only.

doc/plots/phase_noise_typical.png shows the phase noise by source at typical, free-running and in the plan's loop (sigma_d = 4.5 ps), from benches/jitter.py on the wire-loaded schematic of commit f868869, before the ring was drawn. It is an estimate from the ring's ISF and .noise at the cycle's bias points, not a measured random jitter.

## Crossings

`make crossings` runs the short block benches bias, outbuf, sampler, prescaler, refloss, pumps, kickback and startpoint once at the four crossings of the specification's ranges (ss at -40 °C and ff at 105 °C, each at 1.71 and 1.89 V, with the passives set against the transistors). It writes its table, misses too, to build/crossings/results.md. It is not part of CI. Its one run, on the netlists of this release (4119 s of CPU), gave:

| Row | ss, -40 °C, 1.71 / 1.89 V | ff, 105 °C, 1.71 / 1.89 V |
|---|---|---|
| bias start-up | 0 / 0 (missed) | 0 / 0 (missed) |
| vmid and vpref error | +0.023 / +0.025 % | +0.023 / +0.025 % |
| sampler decisions | 1 / 1 | 1 / 1 |
| prescaler ratio at 2.0 GHz | 16 / 16 | 16 / 16 |
| pumps off after fs stops, UP / DOWN (periods) | 3.92 / 3.15 and 4.55 / 3.01 | 7.10 / 6.20 and 7.23 / 5.97 |
| integral window low / high (V) | 0.13 / 1.49 and 0.13 / 1.70 | 0.15 / 1.53 and 0.15 / 1.72 |
| vint follows vmid | 0.999 / 0.999 | 0.999 / 0.999 |
| hold leakage (pA) | 1.9 / 1.7 | 3.3 / 3.2 |
| kickback (ps) | 0.048 / 0.081 | 0.031 / 0.064 |
| start point (%) | 0.0007 / 0.00004 | 0.0015 / run failed |

The bias block starts at every crossing (2.1 to 2.9 µs), but the bias bench's start flag also asks every current to lie within ±20 % of its nominal, and the resistors set against the transistors move ib_ring to +26 % at ss and cold and to -24 % at ff and hot, so the flag reads 0. The startpoint bench at ff, 105 °C and 1.89 V failed because it chooses its band from the supply alone, which assumes that the fast corner is cold, and that band runs too slowly there to give its edges. Both are listed here and not mended in this release.

## Using the project

You need the tools of this machine's image on the path: ngspice, xschem, Magic, netgen, KLayout, make, Python 3, Icarus Verilog, Yosys with read_slang and `signoff`, the project's sign-off command. `signoff` judges every row of the specification, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and fault that is not met or not built yet. PDK_ROOT must name the folder that holds sky130A.

| Command | What it does |
|---|---|
| `make lock` | runs the two-run loop bench at typical with `signoff sim` and draws doc/plots/lock_typical.png |
| `make lock-one-run` | runs the one-run form at typical (about an hour of one thread, outside CI) |
| `make crossings` | runs the short block benches at the four crossings (about 70 minutes of CPU, outside CI) |
| `make layout` | draws hasp_ring in Magic from layout/hasp_ring/hasp_ring.tcl and writes build/layout/hasp_ring.gds |
| `make ring-plots` | draws doc/plots/ring_layout.png, and doc/plots/tuning_curves.png with the band table from the last `signoff run` of signoff/hasp.toml |
| `make check` | the test command: installs the Python packages, netlists the leaves, draws the ring, runs pytest and `signoff run` on each configuration in signoff/ (hasp.toml and ring.toml), and prints signoff/pending |

While you design, run one bench at one corner with `signoff sim signoff/hasp.toml BENCH --corner typical`. CI runs `.ci/run`, which installs the missing tools and the Python packages (numpy, pytest, matplotlib and cocotb) and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one folder a leaf cell, with its hand-kept xschem sheet, and for the ring its floorplan and the wire-load generator of its wire-loaded view |
| layout/ | the Magic script that draws hasp_ring, and the script that draws its picture |
| spice/ | hasp.spice, the hand-written top level, and spice/behavioural/ with a behavioural view of every leaf for debugging |
| benches/ | bench decks and scripts, their measurement code, block decks in benches/blocks/, and the cocotb logic bench in benches/logic/ |
| model/ | the Python loop model and its jitter transfer |
| rtl/ | hasp_ctrl in SystemVerilog and its Yosys lint |
| tests/ | pytest tests, the reset testbench in tests/logic/, planted faults in tests/faults/, and tests/cases/ for inputs written here |
| signoff/ | hasp.toml and ring.toml, the locked limits they include, and pending |
| doc/ | datasheet, design review table, control and model descriptions, design notes, plots |
