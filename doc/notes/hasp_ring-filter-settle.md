# hasp_ring: the filtered band-DAC line settles late after power-up

The rebuilt ring filters the gate line of its band DAC (ib_f) with 2 Mohm and about 9 pF, and a transmission gate across the resistor is closed while cal is high or run is low. The bias bench now loads ib_ring with the ring, held in reset on band 7, and the row filter_settle asks that ib_f be within 0.1 % of its final value 2 us after the supply crosses 90 % of vdd, so that the line does not make cold start wait.

## What was seen

The drawn ring in this project does not have the cal port or the ib_f node yet, so the bias deck was run by hand with ngspice at each corner, on the header and cells that `signoff sim` builds for the loop bench, with the ring's subcircuit replaced by the wire-loaded schematic view of the rebuilt ring. The supply crosses 90 % at 1.00 us at every corner. The columns for the bias core and ib_ring come from 40 us runs of the same deck that wrote the waveforms.

| Corner | ib_pp at 8 uA after the rise (us) | ib_ring node within 0.1 % (us) | filter_settle_us | Tail time constant (ns) | ib_f (V) |
|---|---|---|---|---|---|
| typical | 1.27 | 3.75 | 3.93 | 437 | 1.355 |
| slow | 1.92 | 4.63 | 4.86 | 516 | 1.291 |
| fast | 0.75 | 2.96 | 3.11 | 366 | 1.413 |

The row misses by 1.1 to 2.9 us at every corner.

## Cause

Two delays add up. The bias core reaches its operating point 0.75 to 1.9 us after the rise, before ib_ring carries any current. After that, while the switch is closed, the line's capacitance (MC1 and the gates of the legs) hangs on the ib_ring diode (M1 with its 20 kohm source resistor), so the node settles with a time constant of 0.37 to 0.52 us, and 0.1 % takes about seven of them. The switch itself adds only 0.14 to 0.23 us, because ib_f follows the ib_ring node closely. As a trial only, MC1 was removed from the reference netlist, and the figure became 2.14, 2.80 and 1.53 us at typical, slow and fast, so the diode's time constant and the core's start-up are both needed to explain the miss.

## Fix

The gate capacitor MC1 was taken off the line, so the line carries only the gates of the legs and of the tail reference (about 2 pF), and its corner with the 2 Mohm resistor rises from about 8 kHz to about 40 kHz. That still keeps the noise of M1 and of the bias block 28 dB down at 1 MHz, and the pctl line's noise at 1 MHz rose by 0.6 dB (-153.8 to -153.2 dB/Hz relative to its current, .noise on the wire-loaded schematic at typical on band 7). In the bias core, the decoupling on pg went from two 30 x 30 um plates to one (3.7 to 1.85 pF), and the start-up pull-up M5 from L = 10 to L = 4 (about 1 to 2.5 uA, still well under the 10 uA of M6 that turns the kick off), so the core leaves its zero state sooner. In hand runs of the bias deck on the wire-loaded schematic the line settles 1.06, 1.37 and 0.79 us after the rise at typical, slow and fast, with st back under 0.06 V once the core runs. Removing MC1 alone gave 2.14, 2.80 and 1.53 us, and the larger kick transistor M7 tried beside it (W = 2 and 4) moved the figures by under 0.15 us, so it was not kept.

## Load on ib_ring

With the ring in place of the former consumer diode, the ring's input sits at 1.29 to 1.41 V, and ib_ring reads 18.94, 15.25 and 23.64 uA at typical, slow and fast against 19.63, 15.85 and 24.46 uA with the diode (hand runs of the deck before the change). The start-up flag stays 1 at every corner. At slow, ib_ring is 17 % below its nominal of 18.44 uA, inside the flag's 20 %.
