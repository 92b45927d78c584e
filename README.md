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

The table holds every row of the specification and of the project's own configuration, with the figure of this release. "Schematic" means ngspice on the hand-kept xschem netlists of the leaves with estimated wire loads. Corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C) and fast (ff, 1.89 V, -40 °C). Figures are given as typical / slow / fast. Every row marked open is listed in signoff/pending with its reason. No figure comes from an extracted layout, and none from the loop model, which is not built yet.

| Row | Limit | Typical / slow / fast | From | Status |
|---|---|---|---|---|
| range low (ring) | ≤ 570 MHz | 76.8 / 66.0 / 94.1 MHz | schematic, bench ring | met on the schematic; the extracted ring is not drawn yet |
| range high (ring) | ≥ 800 MHz | 1356 / 1084 / 1746 MHz | schematic, bench ring | met on the schematic |
| band overlap (ring) | ≥ 20 % | 25.8 / 25.3 / 27.7 % | schematic, bench ring | met on the schematic |
| integral window low / high | ≤ 0.5 V / ≥ 1.2 V | 0.14 / 0.18 / 0.12 V and 1.62 / 1.49 / 1.73 V, each a measured edge | schematic, bench pumps | met |
| bias start-up | 1 | 1 / 1 / 1 | schematic, bench bias | met |
| closed loop on transistors locks at typical | 1 | 1 | schematic, bench loop (two-run form), final runs | met |
| closed loop on transistors locks at every corner | 1 | 1 / 0 / 1 | schematic, bench loop (two-run form), final runs | open at slow |
| locked dither at slow | ≤ 30 ps | not printed (four check cycles after the first reversal, five needed) | schematic, check run of bench loop, final runs | open; 2.70 ps in the clean-clone run, and the extracted ring is not drawn yet |
| power at typical, 800 MHz | ≤ 28 mW | 5.40 mW | schematic, check run of bench loop, final runs | met |
| jitter-transfer bandwidth and peaking | 1.5 to 2.5 MHz, ≤ 1 dB | not measured | model not built | open |
| relock, cold start, cold start target | ≤ 1.2 µs, ≤ 30 µs, 1 | not measured | model and logic not built | open |
| integrated jitter at typical | ≤ 15 ps | not measured | model not built | open |
| model agreement | ≤ 20 % | not measured | model not built | open |
| phase spacing | ≤ 3° | not measured | phases bench not built | open |
| logic bench, cases, reset; flow violations and slack | 0, ≥ 12, 0; 0, ≥ 0 ns | not measured | hasp_ctrl not written | open |
| loop alignment (project) | within ±5 ps of the 10 ps aim | -1.14 / +1.76 / +3.76 ps | schematic, check run of bench loop, final runs | met |
| vmid and vpref against vdda/2 (project) | within ±3 % | +0.024 / +0.023 / +0.025 % | schematic, bench bias | met |
| pumps off after fs stops, UP and DOWN (project) | ≤ 10 periods | 5.13 / 7.39 / 3.62 and 4.36 / 6.55 / 2.82 | schematic, bench refloss | met |
| start point: ring 20 ns after the operating point (project) | within 0.1 % of settled | 0.00005 / 0.00025 / 0.00014 % | schematic, bench startpoint | met |
| supply pushing of bias, ring, held vint and resting vprop (project) | within ±20 MHz/V | +15.1 / +131.1 / -114.7 MHz/V | schematic, bench pushing | open at slow and fast |
| window edges measured, not sweep ends (project) | 0 | 0 / 0 / 0 | schematic, bench pumps | met |
| vint follows vmid on a supply step (project) | 0.95 to 1.05 | 0.999 / 0.999 / 0.999 | schematic, bench pumps | met |
| hold leakage of vint (project) | ≤ 300 pA | 1.8 / 3.3 / 1.7 pA | schematic, bench pumps | met |
| ring drift -40 to 105 °C on one band (project) | within ±13 MHz | +0.3 / +28.0 / +1.1 MHz | schematic, bench drift | open at slow |
| sampler decisions fit one sampling instant (project) | 1 | 1 / 1 / 1 | schematic, bench sampler | met |
| prescaler ratio at 2.0 GHz (project) | 15.9 to 16.1 | 16 / 16 / 16 | schematic, bench prescaler | met |
| kickback of the clocked sampler on the open ring (project) | ≤ 5 ps | 0.059 / 0.049 / 0.217 ps | schematic, bench kickback | met |
| band 15 at vint = vmid at slow (project) | ≥ 1000 MHz | 1061 MHz | schematic, bench ring | met |
| proportional step on the 575 and 800 MHz bands (project) | 1.84 to 2.16 ps | 1.99 to 2.06 / 1.91 to 2.06 / 1.96 to 2.06 ps | schematic, bench gains | met |
| sign of the proportional path (project) | 1 | 1 / 1 / 1 | schematic, bench gains | met |

The loop rows marked "final runs" come from `signoff sim signoff/hasp.toml loop` at each corner on the released bench and netlists. Every other figure comes from the clean-clone run of `.ci/run` at commit 5b56873, which ended SIGNOFF FAIL only because two rows of signoff/pending (lock_corners and loop_alignment) had been met and had to be removed. After that run the loop bench was changed twice (see the next section), and the command benches drift, kickback and gains were moved onto one shared corner module and run again at every corner with the same figures.

## The transistor loop

The loop bench (benches/loop.py, bench `loop`) runs the specification's two-run form at every corner, because the whole transistor deck costs about 10 to 14 ms a time step and a closed run that settles and then holds 16 reference cycles takes 45 to 60 minutes a corner.

- **settle**: the ring, div5 and alias divider are behavioural views fitted at the same corner to the bench's own transistor runs (band, Kvco_i and Kvco_p, tap shape and delay, divider delays), as B-sources with capacitors. Bias, sampler, detector and both pumps are transistors. The run starts from preset codes and vint with about 40 ps of phase error and is judged over its last 16 reference cycles by the lock criterion: no detector pulse over 8 ns, frequency within 50 ppm of 800 MHz, ring edges within ±25 ps of the fitted grid.
- **check**: every block is transistors, with 50 fF on every output and fs from 50 Ω with 150 ps edges. The band comes from the bench's ring runs, and vint from two short open-loop runs of the whole deck interpolated with the measured Kvco_i to within 20 kHz. The dividers start from the settled state of the bench's own dividers run. The sampler's aperture is swept on transistors in a run of its own, and the same aperture aligns fs for 10 ps of initial error and judges the run. Over ten reference cycles the run must show one feedback edge a cycle at the right place, pulses and vprop - vpref that move against the error, and at least five cycles from the first reversal.

`locked` is 1 only when both runs pass. `dither_pp_ps` and `power_mw` come from the check cycles from the first reversal on, and `settle_ns` from the settle run. Every run is limited by counts of steps and cycles, uses `.options method=trap bypass=0` and one thread, and prints its CPU time.

### Figures of the two-run form

From the final runs, `signoff sim signoff/hasp.toml loop --corner CORNER` on the released bench and netlists (schematic):

| Figure | Run | Typical | Slow | Fast |
|---|---|---|---|---|
| locked | both | 1 | 0 | 1 |
| settle_ns | settle | 380 | 500 | 140 |
| initial error and aim (ps) | settle | 39.65 / 40 | 39.93 / 40 | 39.53 / 40 |
| frequency, largest pulse, edge residual | settle | -2.17 ppm, 5.09 ns, 2.30 ps | -0.92 ppm, 5.42 ns, 1.88 ps | +1.03 ppm, 4.81 ns, 2.97 ps |
| initial error and aim (ps) | check | 8.86 / 10 | 11.76 / 10 | 13.76 / 10 |
| first reversal, cycles from it | check | 3, 7 | 6, 4 | 3, 7 |
| dither_pp_ps | check | 3.06 | not printed | 2.45 |
| power_mw | check | 5.397 | not printed | 6.116 |
| band, Kvco_i, Kvco_p (MHz/V) | ring fit | 7, 162.5, 48.9 | 9, 113.6, 44.1 | 5, 234.0, 49.6 |
| sampler aperture after the fs crossing (ps) | aperture | 15.0 | 26.3 | 7.5 |

The settle run locks at every corner. At slow the check run shows the right count and sign but reverses at cycle 6, which leaves four judged cycles after the first reversal against the five required, so it prints locked = 0 and no dither or power. The x1 step is 1.9 to 2.1 ps, so 10 ps of initial error takes five or six one-sided cycles to cross, and slow has no margin. In the clean-clone run at commit 5b56873, before the change below, slow started at 10.19 ps, reversed at cycle 5 and locked, with 2.70 ps of dither. Starting the check run nearer its lock point would pass, but it would ease the check, so the row stays open at slow.

The change after the clean-clone run: at fast, ngspice's operating point leaves every div5 and alias-divider flop node at half the supply, so the state the dividers start in is a numerical accident, and an earlier fast run started one ring cycle from its aim. The bench now reads the dividers' settled state from its own dividers run and sets it with .ic in every whole-deck run (note on the fast start).

### CPU time a corner

CPU seconds of one thread in the clean-clone run, with every bench of the configuration sharing the 8 cores:

| Run | Typical | Slow | Fast |
|---|---|---|---|
| ring fit (3 to 6 runs) | 65 | 62 | 136 |
| aperture | 154 | 143 | 172 |
| dividers fit | 29 | 27 | 31 |
| view calibration | 2 | 2 | 2 |
| settle_open0 and settle_open1 | 13 | 14 | 14 |
| settle | 153 | 149 | 161 |
| open0 | 114 | 108 | 118 |
| open1 | 105 | 106 | 114 |
| check | 731 | 685 | 804 |
| total | 1366 (23 min) | 1296 (22 min) | 1550 (26 min) |

The whole deck cost 9 to 14.5 ms a time point there, and the check run takes about 75,000 points. On the same machine at other times the same decks cost up to 17 ms a point, and a corner took up to 35 minutes, so the 30 minutes aimed at is met only when the machine runs at its usual speed. The whole sign-off run of the configuration took 38 minutes of wall time on 8 cores, the three loop corners in parallel.

### The one-run form

`make lock-one-run` closes the whole transistor deck from about 10 ps of error and runs 40 reference cycles, then judges the last 16 with the lock criterion. It was run once at typical, on the netlists of commit cada2f2 (before the pump currents moved to the ring reference and the sampler got its NAND latch), and it locked: locked = 1, -0.75 ppm, pulses up to 4.90 ns, edges within 1.86 ps of the fitted grid, dither 3.69 ps, 5.421 mW, from an initial error of 11.75 ps. The closed run took 269,289 time points and 2405 s of CPU, and the whole form 2815 s (47 minutes), so it stays a make target outside CI.

doc/plots/lock_typical.png shows the settle and check runs at typical from the clean-clone run.

## Using the project

You need the tools of this machine's image on the path: ngspice, xschem, make, Python 3 and `signoff`, the project's sign-off command. `signoff` judges every row of the specification, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and fault that is not met or not built yet. PDK_ROOT must name the folder that holds sky130A.

| Command | What it does |
|---|---|
| `make lock` | runs the two-run loop bench at typical with `signoff sim` and draws doc/plots/lock_typical.png |
| `make lock-one-run` | runs the one-run form at typical (about an hour of one thread, outside CI) |
| `make check` | the test command: installs the Python packages, netlists the leaves, runs pytest and `signoff run` on each configuration in signoff/, and prints signoff/pending |

While you design, run one bench at one corner with `signoff sim signoff/hasp.toml BENCH --corner typical`. CI runs `.ci/run`, which installs the missing tools and the Python packages and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one folder a leaf cell, with its hand-kept xschem sheet and floorplan sketch |
| spice/ | hasp.spice, the hand-written top level, and spice/behavioural/ with a behavioural view of every leaf for debugging |
| benches/ | bench decks and scripts, their measurement code, and block decks in benches/blocks/ |
| tests/ | pytest tests, with tests/cases/ for inputs written here |
| signoff/ | hasp.toml, the locked limits it includes, and pending |
| doc/ | datasheet, design review table, control and model descriptions, design notes, plots |
