# First calibration step on the ring's curve

## Failure

The loop model took the ring as a straight line in vint: the band's frequency at vmid plus Kvco_i times (vint - vmid), with Kvco_i the secant over vmid ± 0.175 V. A gain that the logic measured over one calibration step then held for the next step, however far the first step went. The logic bench's forced starts used the same line, and its harness drove clk_ref high for half its period, where hasp_div5 makes it high for one fs period, 8 ns of 40.

The model bench now measures the tuning curve of every band that a search can end on, the bands either side of each target, at vmid ± 0.05, 0.12, 0.18, 0.26, 0.31 and 0.36 V inside the window and at the window's two ends, and the model interpolates it. On that bench (`signoff sim signoff/hasp.toml model --corner fast --at temp=105 --at vdd=1.89`, the logic of 0e8f94a), the cold start at ff, 105 °C, 1.89 V took 32.61 µs at 600 MHz and 32.53 µs at 775 MHz, against 30 µs. Every start ended on its target.

## Cause

At that crossing the leg moves the ring by 1.68 to 2.45 counts a reference cycle, because ib_cal rises with temperature (note on the calibration step when hot). The first step, sized from TUNING_GAIN at one cycle a count, ran 15.5 cycles at 600 MHz and carried vint about 0.23 V above vmid. The ring's slope falls away from vmid: on band 7, 366 MHz/V over the first 0.05 V below vmid, 202 MHz/V from 0.18 to 0.26 V below, and 66 MHz/V from 0.31 to 0.36 V below. The gain measured over the long first step is a mean that the flat part pulls down, so the step back, which starts in the flat part, fell short of the ±3 half-count window, and a third step and a fourth count followed.

An odd half-cycle was cut on the falling clk_ref edge, 8 ns into the cycle, so it ran 0.3 of a cycle short of its size.

## Attempts

1. First step held to 16 or 18 half-cycles, with the half-cycle pulse as it was. On the fit at ff, 105 °C the worst start came to 27.05 and 27.09 µs. Rerun from the same fit with the ring's frequency moved by ±0.3 % or the leg by ±10 % (scratch runs of the starts alone, from the pickled fits), one or two starts took 32.1 to 32.4 µs. In those, the second step was sized at 3.5 cycles and ran 3.2.
2. Steps sized in 1/128 cycle and applied as whole cycles, or whole cycles and the 0.2 cycle of clk_ref's high time; the gain measured from the length applied; the first step held to 8 cycles. Reruns as above: at ff, 105 °C the worst start was 27.13 µs on the fit and 27.49 µs at most over the four moves; at ss, -40 °C, 1.71 V 29.49 µs on the fit. With the first step held to 9 or 10 cycles, two of the six moves at ff, 105 °C went over 32 µs again.
3. As 2, and a first step held to 8 cycles that moves the ring by under 2 counts sets the gain to 4 times TUNING_GAIN at once, since it shows a gain of over 4 cycles a count. The logic bench's cold start at 0.27 counts a cycle on the measured curves at code 8 came from 33.97 to 27.93 µs, and its start at 0.2 counts a cycle at code 9 from 34.17 to 28.69 µs.

Attempt 3 is in the release.

## Fix

- hasp_ctrl sizes each step in 1/128 of a reference cycle. A length whose fraction of a cycle is under 13/128 ends on the rising edge before it, one from 13/128 to 77/128 is cut on the falling edge, 0.2 of a cycle in, and one from 77/128 up runs to the next rising edge. The measured gain divides the applied length, a cut cycle counting 26/128.
- The first step runs for at most 8 cycles. At 20.9 µA on 35.5 pF, the largest leg current, that keeps vint within 0.19 V of vmid. At 0.27 counts a cycle, the least, it still moves the ring by about the 2 counts that a measurement needs.
- flow/hasp_ctrl.sdc declares clk_ref high for the first 8 ns of 40, and bounds the cut of cal_up and cal_dn to 28 ns from the falling edge.
- The model bench measures the tuning curves, and the model follows them. The logic bench's harness drives clk_ref high for 8 ns, and the bench runs cold starts on the measured curves at ff, 105 °C at 0.27, 1.68, 2.45 and 2.8 counts a cycle.

## What stays open

The first-step limit trades the two ends of the leg's spread against each other. On the scratch reruns, the fit at ss, -40 °C with the leg 10 % low took 33.05 µs at 725 MHz, where the first 8 cycles moved the ring by about 2 counts and the coarse measurement that followed needed a third step; without the limit that fit took 30.29 µs at 675 MHz. Two of the logic bench's cases fail and are listed misses: clamp_0.2_from_-20_at_tuning_1_k9, whose 8-cycle first step is measured on the clamp's bound and not flagged clamped, and hot_curve_step_2.45_k4, where a leg 27 % above the largest measured on band 5 leaves the second step 3.5 half-counts short.
