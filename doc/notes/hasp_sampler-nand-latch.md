# Sampler NAND RS latch

## Design

The sense amplifier's outputs outp and outn are both precharged high while clk is low, and the one on the side of the higher input falls while clk is high. They drive a NAND RS latch directly as its active-low set and reset, so q = NAND(outp, qb) and qb = NAND(outn, q). When inp is above inn at the sampling instant, outp falls, q goes high and qb low, and the output inverter (MOP, MON) drives alias high from qb. While both outputs are precharged the latch holds as two cross-coupled inverters. The inverter on q (MOBP, MOBN) drives only the aliasb stub and gives q the same load as qb.

| Devices | W (um) | Role |
|---|---|---|
| MSP1, MRP1 | 0.42 | pull-up from outp or outn |
| MSN1, MRN1 | 2.1 | pull-down from outp or outn, at the vss end of the stack |
| MSN2, MRN2 | 1.0 | pull-down from the other latch node |
| MSP2, MRP2 | 0.5 | pull-up from the other latch node, holds the high node |

Each input carries 2.52 um of gate, the same as a 1.68/0.84 um inverter, and outp and outn are loaded alike. The input device sits at the vss end of its stack because with the order reversed its source floats up in one stored state, which gave the 28 mV hysteresis described in the note "Sampler hysteresis from the RS latch".

## Hysteresis with a strong pull-up

The first sizing gave the inputs 1.68 um p and 0.84 um n gates, with 1.68 um feedback n and 1.0 um feedback p devices. The offset run of the sampler bench (`signoff sim signoff/hasp.toml sampler --corner typical`, schematic, differential ramp of 0.2 mV a sample) put the decision threshold at +1.42 mV going up and -1.60 mV coming down, a hysteresis of 3.02 mV. The decisions of the walk run were unaffected.

During evaluation outp and outn first fall together before the sense amplifier's own latch separates them. The NAND that is about to change state has its other input high and its output low, so it acts as an inverter on its set input. With a strong pull-up its threshold is high, and its output starts to rise during that common fall. The rising output couples back onto the falling input through both input devices, the n device through the stack node, which follows the output while the feedback device conducts. The NAND that keeps its state already has its output high and does not move. The input that would change the decision therefore carries more charge than the other one, which favours the previous decision.

The same deck run outside the configuration with the sizes changed in its netlist (typical, schematic) shows that the pull-up sets the effect, while the feedback devices set only the delay:

| MSP1 (um) | MSN1 (um) | MSN2 (um) | MSP2 (um) | Hysteresis (mV) | fs to alias, mean (ps) |
|---|---|---|---|---|---|
| 1.68 | 0.84 | 1.68 | 1.0 | 3.02 | 317 |
| 0.84 | 1.68 | 1.68 | 1.0 | 1.23 | 381 |
| 0.84 | 1.68 | 3.36 | 1.0 | 1.23 | 433 |
| 0.42 | 2.1 | 2.1 | 1.0 | 0.033 | 539 |
| 0.42 | 2.1 | 1.0 | 0.5 | 0.033 | 459 |

The pull-ups are now 0.42 um, the smallest width, so q and qb stay put until the sense amplifier has resolved. The feedback devices are kept small because they load the other latch node, which the weak pull-up has to charge. Note that the ramp moves 0.2 mV a sample, so any hysteresis below that step reads as about 0.03 mV.

## Results

Sampler bench (`signoff sim signoff/hasp.toml sampler --corner typical`) and kickback bench (`signoff sim signoff/hasp.toml kickback --corner typical`, band 7), schematic, for the former sampler with two inverters and a NOR RS latch and for the NAND latch. The former kickback figures are those of the note "Sampler kickback on the ring".

| Figure | Inverters and NOR latch | NAND latch |
|---|---|---|
| decisions explained by one sampling instant | 125 of 125, 75 ps after clk, 2 ps window | 125 of 125, 75 ps after clk, 2 ps window |
| fs to alias delay, mean (ps) | 352 | 459 |
| fs to alias delay, worst (ps) | 1056 | 749 |
| fs to alias delay at the threshold, rising and falling (ps) | 617, 764 | 797, 756 |
| decision offset (mV) | 0.012 | 0.012 |
| hysteresis (mV) | 0.033 | 0.033 |
| vdda power (uW) | 27.2 | 23.5 |
| kickback with fs running (ps pp) | 0.053 | 0.059 |
| residual with fs held (ps pp) | 0.025 | 0.022 |
| ring with fs running and held (MHz) | 805.878, 805.881 | 805.878, 805.881 |

The walk run counts 101 alias changes against 102 before because the latch powers up with alias low, which the first decision matches. The decisions themselves are the same. The mean delay grows because the weak pull-up raises q or qb more slowly.

The sampler bench at the other corners (schematic) keeps the hysteresis within the ramp step:

| Corner | Decisions | Sampling after clk (ps) | fs to alias, mean (ps) | fs to alias, worst (ps) | Hysteresis (mV) |
|---|---|---|---|---|---|
| slow | 125 of 125 | 104 | 605 | 1071 | 0.034 |
| typical | 125 of 125 | 75 | 459 | 749 | 0.033 |
| fast | 125 of 125 | 41 | 347 | 413 | 0.032 |
