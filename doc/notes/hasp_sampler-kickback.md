# Sampler kickback on the ring

## What was seen

In the first build the sense amplifier sat directly on ph0 and ph4, and whole clocked copies of it sat on the other six phases so that every phase carried the same load. Design review finding R22 reports the result: in the closed transistor loop at typical the ring's edge residual repeats every 8 ns with ±11 ps, and bias, ring and sampler alone at typical give 50.3 ps peak to peak with fs running against 0.2 ps with fs held, with the ring 16 MHz slower while fs runs.

The kickback bench reproduces the fault on the schematic. With the first build's sampler and output buffers in place of the present ones (typical, band 7, the bench's deck run outside the configuration):

| fs | Residual (ps pp) | Ring (MHz) |
|---|---|---|
| running at 125 MHz | 39.3 | 763.6 |
| held low | 0.013 | 772.7 |

## Cause

Every clocked latch on a ring node kicks it at the fs rate. When the tail turns on, the input devices' sources fall and their channels form, so each gate draws a burst of charge from its phase. When the latch resolves and the precharge devices pull the drains back up, a second burst follows through the gate-drain overlap. The dummy copies made that charge the same on every phase, but they did not remove it, so all eight ring nodes were modulated together at 125 MHz. Because the ring's phase is the integral of its delay, a kick that repeats every 8 ns gives a residual that repeats every 8 ns, and the mean extra load slows the ring.

## Fix

The architecture's Blocks section now has the sampler and the prescaler read the ring through isolation buffers. Each phase drives exactly one input, the first inverter of its own hasp_outbuf, so every phase still carries the same load and no clocked device hangs on the ring. Each buffer gives a small tap, in phase with its input, from a 0.64/1.28 um inverter on the first stage's output. A kick on a tap passes the tap inverter and the first stage, each through its gate-drain overlap into a node held by a driven inverter, before it reaches a ring node.

The sampler reads tap0 and tap4 and has no dummy copies, so its clock buffer now drives one tail and four precharge gates and was reduced to 1.0/2.0 um. The prescaler reads tap2 through a single input inverter. The top level loads tap0, tap2 and tap4 with 4 fF of route and the other taps with 0.5 fF.

## Result

Kickback bench (bias, ring on the band nearest 800 MHz at vint = vmid and vprop = vpref, eight buffers with 50 fF, sampler on tap0/tap4 clocked at 125 MHz through 50 ohm with 150 ps edges), schematic, residual over twelve fs cycles after 200 ns:

| Corner | Band | Ring, fs running (MHz) | Ring, fs held (MHz) | fs running (ps pp) | fs held (ps pp) |
|---|---|---|---|---|---|
| typical | 7 | 805.878 | 805.881 | 0.053 | 0.025 |
| slow | 9 | 788.241 | 788.242 | 0.042 | 0.037 |
| fast | 5 | 767.401 | 767.401 | 0.201 | 0.039 |

The ring now moves by at most 3 kHz when fs starts, against 9.2 MHz before. The bench also checks that the sense amplifier resolves on every fs edge while fs runs and that nothing switches while fs is held, so a sampler that stopped would fail the row rather than pass it. The row (kickback) allows at most 5 ps at every corner.

Because the taps trail their phases by two inverter delays (about 150 ps at typical), the sampler's decision instant moves by that much against the ring. This is a fixed phase offset that the loop absorbs at lock.
