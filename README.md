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

@@RESULTS@@

## The transistor loop

The loop bench (benches/loop.py, bench `loop`) runs the specification's two-run form at every corner, because the whole transistor deck costs about 10 to 14 ms a time step and a closed run that settles and then holds 16 reference cycles takes 45 to 60 minutes a corner.

- **settle**: the ring, div5 and alias divider are behavioural views fitted at the same corner to the bench's own transistor runs (band, Kvco_i and Kvco_p, tap shape and delay, divider delays), as B-sources with capacitors. Bias, sampler, detector and both pumps are transistors. The run starts from preset codes and vint with about 40 ps of phase error and is judged over its last 16 reference cycles by the lock criterion: no detector pulse over 8 ns, frequency within 50 ppm of 800 MHz, ring edges within ±25 ps of the fitted grid.
- **check**: every block is transistors, with 50 fF on every output and fs from 50 Ω with 150 ps edges. The band comes from the bench's ring runs, and vint from two short open-loop runs of the whole deck interpolated with the measured Kvco_i to within 20 kHz. The sampler's aperture is swept on transistors in a run of its own, and the same aperture aligns fs for about 10 ps of initial error and judges the run. Over ten reference cycles the run must show one feedback edge a cycle at the right place, pulses and vprop - vpref that move against the error, and at least five cycles from the first reversal.

`locked` is 1 only when both runs pass. `dither_pp_ps` and `power_mw` come from the check cycles from the first reversal on, and `settle_ns` from the settle run. Every run is limited by counts of steps and cycles, uses `.options method=trap bypass=0` and one thread, and prints its CPU time.

@@LOOP@@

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
