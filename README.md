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

RESULTS_TABLE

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
