# Loop model

The loop model (model/) runs the alias-locked loop one reference period at a time. Within a period it steps at the fs half-periods: the ring's phase is integrated from its band frequency at vint, on the band's measured tuning curve where the fit has one and as Kvco_i times vint - vmid elsewhere, and the proportional excursion of each pump_p pulse, the sampler takes the ring's phase at each rising fs edge, and the alias divider, the tri-state detector with its swap and wide flag, and both pumps with their gears follow. The integral pump takes separate UP and DOWN currents, so pump mismatch is in, and vint holds with the measured leakage while the ring is stopped. model/README.md describes the interface.

The linear view (model/transfer.py) is the sampled loop L(z) = [Kp + Ki z/(z - 1)]/(z - 1), with the bang-bang detector's gain linearised at the decision jitter as sqrt(2/pi)/sigma_d. Kp is the x1 proportional step over sigma_d, and Ki the phase that one x1 integral pulse adds in a reference period over sigma_d. With the plan's figures (2.0 ps, 1.5 kHz, sigma_d = 4.5 ps) it gives 1.98 MHz and 0.67 dB at 800 MHz. tests/test_model.py checks the transfer against the continuous-time second-order loop at small gains, the detector's 4 ns plus 8 ns quantisation, and the sign of the alias at each target.

## Fitting at a corner

The bench `model` (benches/model_bench.py) measures every figure that the model takes at the corner it runs at, through the corner's header and netlist, and keeps nothing between runs.

| Figure | Run |
|---|---|
| band table at vint = vmid | bias, ring and buffers, all 16 bands |
| Kvco_i and Kvco_p on the 575 and 800 MHz bands | the same deck with vint at vmid ± 0.175 V and vprop about vpref |
| Kvco_i on the band of each of the eight targets, above and below vmid | the same deck with vint at vmid and vmid ± 0.175 V |
| x1 proportional step | pump_p driven by one x1 pulse, with the ring's Kvco_p |
| x1 integral currents, hold leakage, integral capacitance | bias feeding pump_i, DC sweeps, and a four-cycle pulse into a held and a floating vint on band 8 |
| calibration current up and down on each target's band | the same pulse deck with one held pump_i on each band |
| tuning curve of each band just below and just above a target at vmid, which the band search ends on | bias, ring and buffers with vint at vmid ± 0.05, 0.12, 0.18, 0.26, 0.31 and 0.36 V inside the window and at the window's two ends, with the ± 0.175 V points and the band table at vmid; the model interpolates it and extends its end segments |
| share of each calibration current that reaches vint while pi_en is low | a deck of bias, div5, detector and both pumps joined as the top level joins them and driven as hasp_ctrl drives STEP, pulsed as the floating vint on band 8 |
| decision jitter | the ring's ISF from charge kicks and .noise at the cycle's bias points (benches/jitter.py), iterated with the loop's gain |
| cold start, relock | the RTL in Icarus driving the model through cocotb (benches/logic/starts.py), each target code with its own band's Kvco_i and calibration currents, the tuning curves, and the proportional step of the nearer of the 575 and 800 MHz fits |

The jitter-transfer bandwidth is the one of the two bands that lies farther from 2.0 MHz, and the peaking the larger. Integrated jitter is printed at typical only.

The jitter estimate follows the ISF method of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators"): charge kicks of 2 fC give the ISF, .noise with the nodes held at four points of the cycle gives the current noise into them, and the two combine into the free-running phase noise. A first transient kicks pctl and then nctl once each, far enough apart for each tail to settle, and its fit places the kicks of a second transient on the ring's own grid. There 32 kicks land at (k + 0.5)/32 of the cycle of node k mod 8, two cycles apart, and each shift is read from the edges one to two cycles after its kick. Both transients run at 200 steps a cycle and fit only the edges from 25 ns on, after the start-up has settled. The ring and bias-path noise is shaped by |1 - H|^2 and the fs input by |H|^2, the noiseless bang-bang dither is added, and the sum is integrated from 10 kHz to 12.5 MHz. The decision jitter takes the same sources without the loop above fref/2 and is iterated with the gain 0.8/sigma_d it sets.

## Results

On the drawn ring (the model's Kvco_i, Kvco_p and band table come from its extracted netlist), from `signoff sim signoff/hasp.toml model --corner CORNER` at commit cf7b904, and the cold starts and relocks, with the ring on its measured tuning curves, on the logic of commit f8970eb from the same bench at that commit. The block figures are the same in both runs.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| band of 575 / 800 MHz | 6 / 9 | 7 / 12 | 4 / 7 |
| Kvco_i on the 575 / 800 MHz band (MHz/V) | 283 / 243 | 207 / 154 | 396 / 359 |
| Kvco_p on the 575 / 800 MHz band (MHz/V) | 34.4 / 44.4 | 31.4 / 40.4 | 29.9 / 48.2 |
| x1 proportional step, 575 / 800 MHz (ps) | 2.05 / 1.98 | 2.06 / 1.87 | 1.99 / 2.08 |
| x1 integral current UP / DOWN (nA) | 72.4 / 72.2 | 62.5 / 62.1 | 87.4 / 87.2 |
| calibration step, least and most over the eight targets and both directions (counts a reference cycle) | 0.745 / 0.987 | 0.603 / 0.782 | 0.780 / 1.213 |
| calibration step, largest up / down difference | 7.7 % | 7.2 % | 8.0 % |
| integral capacitance (pF) | 40.1 | 45.0 | 35.5 |
| hold leakage (pA) | -1.9 | -3.3 | -2.0 |
| decision jitter | no operating point | no operating point | no operating point |
| jitter-transfer bandwidth and peaking | not printed | not printed | not printed |
| calibration pulse driven as in STEP against the closed hold switch, least and greatest of up and down | 0.9996 / 0.9999 | 0.9996 / 0.9998 | 0.9995 / 1.0000 |
| cold start, worst of eight targets (µs) | 27.61 (700 MHz) | 22.73 (700 MHz) | 28.05 (575 MHz) |
| every cold start on its target | yes | yes | yes |
| relock after 20 µs of standby, worst of four (µs) | 1.022 | 1.001 | 1.106 |

At ss, 1.71 V and -40 °C (row cold_start_cold) the calibration step is 0.274 to 0.370 counts a cycle, every start locks on its target, and the worst takes 29.49 µs at 575 MHz. At ff, 1.89 V and 105 °C with the fast corner's low R and C (row cold_start_hot) the step is 1.676 to 2.451 counts a cycle, every start locks on its target, and the worst takes 27.13 µs at 700 MHz (notes on the calibration step when hot and on the first calibration step on the ring's curve).

The calibration step of a target is the leg's mean current over a four-cycle pulse on that target's band, times 40 ns, over the integral capacitance, times the band's Kvco_i secant above vmid for an up step and below it for a down step, in 3.125 MHz counts. It lies within 0.6 to 1.25 counts a cycle at every corner and target, because the leg is band-weighted and its reference follows the MIM capacitor (note on the calibration step gain). The reference rises with temperature, so at the two crossings the step runs from 0.274 to 2.451. The step is measured through the closed hold switch, and the model passes it to vint whole while pi_en is high and scaled by the measured share while pi_en is low, as in STEP (model/README.md). The logic holds its first step to 8 cycles, measures the step it gets and sizes its later steps from that (doc/control.md), so the step's spread sets only the first step and the start time. The ring's slope falls away from vmid, to about half at 0.2 V out on the measured curves, so a gain measured over a step that carried vint far out would be a mean over the flat part; the 8-cycle limit keeps the first step within 0.19 V of vmid at the largest leg current.

The slowest cold start of all, 29.49 µs at ss, 1.71 V and -40 °C, takes two calibration steps, so three 128-cycle counts, then the gear ladder down to (x1, x1) and the 32-cycle lock count, where the low gears wait for the integral path to pull in the hand-over error.

The ring's bias path carries so much flicker noise that the decision jitter has no operating point: for 4.5 ps in, the noise estimate gives 56 to 62 ps out, the detector's gain falls, and the iteration passes one alias sample (note on the ring's bias-path noise). The jitter and jitter-transfer rows are therefore not printed.

## Agreement with the transistors

The loop bench starts the model from the check run's measured initial phase error and its measured frequency, with the corner's ring fit and the proportional gain of its own settle run. The frequency is the check run's own between pulses: one period fitted to the ring's edges from 25 to 35 ns after each reference edge up to the first zero crossing, each window with an intercept of its own, because the proportional node's reply and the solver's step pattern make it differ from the open-loop runs' figure (note on the open-loop frequency of the whole deck). The check run's zero is taken where its detector turns between UP and DOWN. Both sides slew to their first zero crossing, interpolated between reference edges, and the figure is the larger of the slew difference times the check run's crossing time and the crossing-time difference times the check run's slew, over the initial error. A whole-cycle reversal count would flip between 4 and 5 for a 2 % change of step. The model's pulses are ideal 4 ns, while the transistor detector gives about 4.6 ns UP and 3.0 ns DOWN pulses.

The loop bench does not run the integral pump, so the model it starts takes the x1 integral current (75 nA) at its design value, not a measured one, and the plan's 20 µA for the calibration leg, which is idle there. The model bench measures 62 to 87 nA for the x1 current over corners. Over the few one-sided cycles before the first zero crossing the integral path adds well under a picosecond, so the agreement rests on the measured proportional path.

## Gain at low targets

A 4 ns pulse moves the ring by a fixed fraction of a cycle for a fixed Kvco, so with a fixed V-to-I gain the step in picoseconds would grow as the target falls (2.0 ps at 800 MHz against 2.8 ps at 575 MHz). The ring therefore makes its proportional gain follow the band current, and the pump currents stay fixed. Only the proportional path is compensated, so the integral step in picoseconds is about 1.4 times larger at 575 MHz than at 800 MHz, and the model reports the worst bandwidth and peaking of the two.
