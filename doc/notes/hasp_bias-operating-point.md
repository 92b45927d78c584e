# The operating point is not the running point

## What was seen

At the fast corner the loop bench's band probes started the whole deck from an operating point with pg at 0.36 V and the ring reference's follower off. The transient then walked pg to its running value over more than 40 ns, and the ring ran at up to twice its final frequency meanwhile. The pump mirrors' gate filter (58 kΩ and 3.7 pF on pgf, about 215 ns) also outlasted the 140 ns that the loop bench leaves out of its fits.

## Cause

The wrong state is not a DC solution of the bias block. With pg forced from 0 V to vdda in 2 mV steps and every other node solved, the current that the block returns to pg crosses zero exactly once at each corner, whether the sweep runs up or down (schematic, bias block with diode loads on its outputs). Away from the crossing the start-up (M5 to M7) keeps at least 0.2 uA flowing into the core, so the start-up acts in DC as well as on a ramp.

| Corner | pg at the crossing (V) | Least residual away from it (uA) |
|---|---|---|
| typical | 1.016 | 0.24 |
| slow | 0.948 | 0.21 |
| fast | 1.092 | 0.26 |

The operating point of the whole block was also computed at 16 temperatures from -40 to 105 C at each process, and every one of the 48 points is the running point.

The wrong state came from the solver. The loop bench then asked ngspice for KLU (`.options klu`). With KLU the whole deck's operating point at fast converges, after true gmin stepping, to a state that draws 102 mA from vdda and 134 mA from vddd, with pg at 0.364 V. The same deck with the default Sparse solver gives pg = 1.094 V and 1.36 mA from vdda, which is the running point. The .nodeset on pg makes no difference under either solver, and the bias block alone is right under both (ngspice-45, fast, schematic).

## Fix

Run every deck that needs the running point with the default solver. The startpoint bench below does so, and the loop bench no longer sets `klu` or a `.nodeset` on pg.

The pump mirrors no longer hang on pg behind a filter, so nothing on their gates settles slower than the core. R7, C3 and pgf are gone. The pump currents now come from the ctat and pg lines that feed ib_ring (see the note on the pump reference).

Note that the xhigh_po resistor model turns its resistance negative above about 28 V across the body. Newton can find absurd solutions there (for example nr at 6e8 V), and a cascoded core with a 27k xhigh_po resistor between the cascode gates did so at 4 of 48 temperature and process points. The core therefore stays as it was (see the note on supply pushing).

## Check

The startpoint bench (benches/startpoint.sp) runs the whole deck from ngspice's operating point with no .nodeset and no .ic on the bias, pumps idle and vint at vmid. It compares the ring's frequency over 16 cycles from 20 ns with its settled frequency over 32 cycles from 50 ns. When the figures below were taken, the settled window started at 150 ns (see the note on the settling of the kickback and startpoint benches). The row startpoint_error allows 0.1 %. The figures below are from `signoff sim` on the schematics of every block as they stood on the day of the change.

| Corner | Band | From 20 ns (MHz) | Settled (MHz) | Error (%) |
|---|---|---|---|---|
| typical | 7 | 805.48 | 805.48 | 0.00005 |
| slow | 9 | 787.85 | 787.85 | 0.00025 |
| fast | 5 | 767.23 | 767.23 | 0.00019 |
