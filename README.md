# HASP

HASP is an 800 MHz eight-phase clock PLL for the DRAM interface of an SoC, in SKY130 at 1.8 V ±5 % over -40 to 105 °C. It is an alias-locked loop. A sense-amplifier sampler clocked by the 125 MHz input fs folds a four-stage ring oscillator down to a 25 or 50 MHz alias, which is divided by 1 or 2 and locked to fref = fs/5 in a tri-state detector. Nothing but the ring, its eight output buffers and, during calibration, a ÷16 prescaler runs at the oscillator's rate.

```
 fs ──┬──────────────────────────► sampler ──alias──► aliasdiv ÷N ──fb──┐
      │                               ▲ ph0/ph4                          ▼
      └──► div5 (falling fs) ──ref────┼──────────────────────────────► detector ──up/dn──┬─► pump_p ─vprop─┐
                                      │                                                  └─► pump_i ─vint──┤
                                      │                                                                    ▼
          prescaler ÷16 ◄─ ph2 ◄──────┴────── ring: band DAC + V-to-I + 4 stages ◄─────────────────────────┘
                                                │ ph[7:0]
                                                └──► outbuf ×8 ──► ck[7:0] (50 fF each)
```

## Results

The table holds every row of the specification with the figure of this release. "Schematic" means ngspice on the xschem netlists of the leaves with estimated wire loads, run by `signoff run signoff/hasp.toml` (CI) at the three corners: typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C) and fast (ff, 1.89 V, -40 °C). A row marked open is listed in signoff/pending with its reason.

| Row | Limit | Figure | From | Status |
|---|---|---|---|---|
| closed loop on transistors locks at typical | 1 | not shown yet | | open |
| closed loop on transistors locks at every corner | 1 | not shown yet | | open |
| power at typical, 800 MHz | ≤ 28 mW | 5.4 mW in an unlocked closed run of an earlier netlist | schematic, benches/loop.py | open |
| bias start-up | 1 | 1 at every corner | schematic, bench bias | met |
| integral window low / high | ≤ 0.5 V / ≥ 1.2 V | 0.30 V / 1.49 V at slow (ends of the sweep) | schematic, bench pumps | met |
| pumps off after fs stops (project's own rows) | ≤ 10 periods | 7.33 (UP) and 6.53 (DOWN) at slow, the worst corner | schematic, bench refloss | met |
| ring drift -40 to 105 °C on one band (project's own row) | within ±13 MHz | -3.4 typical, +17.3 slow, -2.1 fast | schematic, bench drift | open at slow |
| range low / high, band overlap | ≤ 570 MHz, ≥ 800 MHz, ≥ 20 % | band bench not built | | open |
| jitter-transfer bandwidth and peaking | 1.5 to 2.5 MHz, ≤ 1 dB | model not built | | open |
| relock, cold start, cold start target | ≤ 1.2 µs, ≤ 30 µs, 1 | model and logic not built | | open |
| integrated jitter at typical | ≤ 15 ps | model not built | | open |
| dither at slow | ≤ 30 ps | needs the extracted ring | | open |
| model agreement | ≤ 20 % | model not built | | open |
| phase spacing | ≤ 3° | mismatch bench not built | | open |
| logic bench, cases, reset; flow violations and slack | 0, ≥ 12, 0; 0, ≥ 0 ns | hasp_ctrl not built | | open |

## The transistor loop

benches/loop.py is the loop bench. On the whole transistor deck it chooses the band by a binary search at vint = vmid, finds the preset vint for 800 MHz (k = 9) open loop at 200 steps a cycle to within 20 kHz, fits the sampler's aperture from the open-loop decisions, and delays fs so that the loop starts within a few picoseconds of its lock point. It then closes the loop with every code static and the pumps at x1 and judges the last 16 reference cycles (no detector pulse over 8 ns, frequency within 50 ppm of 800 MHz, ring edges within ±25 ps of the fitted grid). It prints locked, power_mw, dither_pp_ps, settle_ns and the CPU seconds of the closed run. `make lock` runs it at typical.

The loop was first closed with every leaf as its behavioural view, and it locked at typical with 4.4 ps of dither (a run of benches/loop.py with --allow-views, not part of CI). On transistors it has not locked yet. In the one whole closed run at typical, on netlists older than this release, the ring's frequency wandered by ±12 MHz, which the x1 loop cannot follow. The cause was the pumps kicking the bias block's shared gate line, and the fix (a filtered gate for the pump mirrors and decoupling on the core) cut the open-loop wander to about 1.4 MHz, most of it the bias settling from ngspice's operating point in the first 150 ns. The bench leaves those 150 ns out of its fits, and the closed run with this release's netlists has not been run to its end.

The loop takes too long for CI in its one-run form. With three corners in parallel on this machine a 300 ns preset run of 48,000 steps took 700 to 730 s, so a corner (band search, three or four preset runs and a closed run of 230,400 steps) takes about 100 minutes, and the closed run alone about an hour. Alone on the machine, with this release's netlists, a preset run took 549 s (about 11 ms a step), against about 5 ms a step before the sampler got whole dummy copies of its latch, which are the likely cost. The loop bench is therefore not in signoff/hasp.toml yet, and its rows are open. The two-run form comes next: the settling run with behavioural oscillator and dividers fitted to their benches at each corner, and ten reference cycles on transistors alone, started in lock.

Figures marked "schematic" come from ngspice on the xschem netlists with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the loop model is not built yet.

## Using the project

You need the tools of this machine's image on the path: ngspice, xschem, make, Python 3 and `signoff`, the project's sign-off command. `signoff` judges every row of the specification; only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and fault that is not met or not built yet.

| Command | What it does |
|---|---|
| `make lock` | netlists the leaves and runs the transistor loop at typical, printing its figures and drawing doc/plots/lock_typical.png |
| `make check` | the test command: installs the Python packages, netlists, runs pytest and `signoff run` on each configuration in signoff/, and prints signoff/pending |

CI runs `.ci/run`, which checks for the tools and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one folder a leaf cell, with its xschem schematic and floorplan sketch |
| spice/ | hasp.spice, the hand-written top level, and spice/behavioural/ with a behavioural view of every leaf for debugging |
| benches/ | the loop bench, its measurement code, and block decks in benches/blocks/ |
| tests/ | pytest tests, with tests/cases/ for inputs written here |
| signoff/ | hasp.toml, the locked limits it includes, and pending |
| doc/ | datasheet, design review table, control and model descriptions, design notes, plots |
