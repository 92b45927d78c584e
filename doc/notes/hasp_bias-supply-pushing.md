# Supply pushing of the oscillator path

## Bench

The pushing bench (benches/pushing.sp) runs bias, ring, pump_i and pump_p on transistors, with the ring on the band nearest 800 MHz and every phase loaded as in the drift bench. vint is preset to vmid and then released at 5 ns, so that pump_i holds it on its integral capacitor with its pumps idle, and vprop rests on pump_p's resistor to vpref. One run of 710 ns at 29 ps (50 steps a ring cycle) holds a reference window from 170 ns, a 10 mV ramp on both supplies from 235 to 245 ns and a pushed window from 645 ns. A window's frequency is the mean of eight overlapping 32-cycle counts. The bench prints the frequency change per volt from the pushed window, and the same figure from a window at 445 ns (middle_mhz_per_v) so that you can see how far the step has settled. The row supply_pushing allows ±20 MHz/V.

### Window timing

Two slow settlings set the windows. The preset switch's gate edge pulls vmid down by about 0.2 mV, and the vmid divider takes it back with a time constant of 55 ns at typical and 72 ns at slow, so the reference window waits until 170 ns. After the step the bias core settles with a time constant of about 150 ns, and the figure first overshoots by about 2 MHz/V at typical. From 400 ns after the ramp it lies within about 1 MHz/V of a window 600 ns after the ramp.

The bench first ran twice for 1000 ns at 20 ps, a reference run and a run with the step at 300 ns, and took 64 cycles from 900 ns in both. The table compares the two forms with `signoff sim signoff/hasp.toml pushing --corner CORNER` on the drawn ring, CPU as user and system seconds of the whole command on one thread. The one-run form was run twice at each corner with the same figures, and its CPU moved with the machine's load.

| Corner | Two runs (MHz/V) | One run (MHz/V) | Two runs (s) | One run (s) |
|---|---|---|---|---|
| typical | -30.88 | -31.71 | 706 | 155 and 170 |
| slow | +62.22 | +61.18 | 568 | 176 and 143 |
| fast | -117.74 | -117.57 | 653 | 168 and 183 |

vint is released by the same preset edge as before, 15 ns earlier. vint - vmid reads -12 / -4 / -19 uV (typical / slow / fast) in the reference window against -18 / -16 / -22 uV at 900 ns, since vmid has not fully recovered from the preset edge, and -24 / -12 / -30 uV in the pushed window against -26 / -22 / -30 uV. vprop - vpref stays within 0.02 uV in both forms. At 29 ps the ring runs about 0.1 % slower than at 20 ps (685.4 against 686.1 MHz at typical), which moves the figure, a difference of two windows at the same step, far less. The two-run form held its step until 300 ns because an earlier breakpoint had once stopped a run with too small a time step. At 29 ps the step at 235 ns ran at every corner.

### Operating point

Once the integral pump's hold switch gained its calibration inputs, the bench at slow stopped with "window 0 runs past" in the clean-clone run of `.ci/run` at commit af0a69b. Its operating point had vmid at 370 V and the divider resistors' inner nodes at about ±370 V, and the ring ran at 608 MHz on band 10 instead of 666 MHz. The kit's xhigh_po model multiplies the body resistance by 1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2), which turns negative above about 77 V on the 9.5 um divider resistors, so the DC equations have a second root far outside the supply. ngspice needs gmin stepping for this deck at every corner, and the hold gate's two extra devices changed its path enough to end on that root. The deck now gives vmid and vpref a .nodeset at half the supply. With it the bench gives -31.75, +61.15 and -117.60 MHz/V at typical, slow and fast, the figures of the commit before the hold gate changed (`signoff sim signoff/hasp.toml pushing --corner CORNER`).

## What was seen

The figures below come from the bench on schematics, with every other block as it stood on the day of the change. The first three rows used an earlier timing of the same bench (step at 300 ns, frequency from 500 ns).

| Bias block | Typical (MHz/V) | Slow (MHz/V) | Fast (MHz/V) |
|---|---|---|---|
| transistor bias as first built | +3.0 | +114 | -122 |
| behavioural bias (ideal currents, vdda/2 dividers) | -44.0 | +182 | -207 |
| behavioural bias, vdda stepped alone | -25.6 | +200 | not run |
| cascoded core and cascoded ring mirror (not kept) | -35.5 | +86 | not run |
| kept design (`signoff sim`, bench as it stands) | +15.2 | +131.1 | -114.3 |

With ideal bias currents the ring alone moves by -44, +182 and -207 MHz/V, and the sign changes between slow and fast. The ring's own supply sensitivity is therefore what misses the row, and no bias current can cancel it at every corner. vint follows vmid now that the integral capacitor is split between vdda and vss: across the 10 mV step, vint - vmid moves by less than 0.01 mV in the kept design's runs, which is worth about 1 kHz. vprop - vpref stays within 0.1 uV.

## Bias currents

The DC supply sensitivity of the bias currents was measured on the bias block alone with diode loads like the consumers' inputs.

| Current | As first built (%/V) | Cascoded core (%/V) |
|---|---|---|
| core (M3) | +14 | +1.3 |
| ib_ring, plain ring mirror | +8.2 | +5.2 |
| ib_ring, cascoded ring mirror | | +1.2 |
| ib_pp and ib_pi | +18 | +6.7 |
| ib_pp and ib_pi, own pump diode (kept) | +26 | |

A cascoded core (M3 and M4 with PMOS cascodes biased through a resistor between their gates, M1 and M2 with wide low-threshold cascodes on ng) rejects the supply ten times better, within the 1.71 V headroom at slow. It was not kept, for three reasons:

- With a 27k xhigh_po resistor between the cascode gates, ngspice's operating point landed on absurd solutions at 4 of 48 temperature and process points (pg near -2e9 V, nr near 5e8 V), because the xhigh_po model's resistance turns negative above about 28 V across it. A clamp on nr did not cure it.
- With linear res_high_po resistors in the core the operating point was right at all 48 points, but the core's PTAT tempco changed, and the drift from -40 to 105 C spread to -40 MHz at typical against -2.5 MHz at slow. No PTAT share brought all three corners within ±13 MHz.
- A bias that rejects the supply makes the row worse at typical, where the ring alone pushes -44 MHz/V and the first bias's +47 MHz/V happened to cancel it.

## Status

The kept bias block has the core and ring reference as first built, so ib_ring still rises about 8 %/V with the supply. With the pump currents taken from the ctat and pg lines, ib_pp and ib_pi rise about 12 %/V (DC runs from 1.75 to 1.85 V at typical). The row supply_pushing is met at typical (+15.2 MHz/V, and +13.3 MHz/V from 600 ns, so the last 2 MHz/V is still settling) and missed at slow (+131.1 MHz/V) and fast (-114.3 MHz/V), by the ring's own sensitivity. The fix belongs in the ring, whose frequency at fixed bias currents must move by less than about 20 MHz/V at every corner. Once the ring meets that, a cascoded core with linear resistors (and a fresh balance of the drift) is the bias change to make.
