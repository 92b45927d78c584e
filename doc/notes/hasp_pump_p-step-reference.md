# hasp_pump_p: x1 pulse area over corners

## What was seen

The area of vprop − vpref under one 4 ns UP pulse at x1 sets the proportional step together with the ring's Kvco_p. The gains bench (schematic, hasp_bias feeding pump_p) measures it at each corner:

| Corner | Up (mV ns) | Down (mV ns) | R1 (ohm) |
|---|---|---|---|
| typical | 33.84 | −33.45 | 1015 |
| slow | 39.91 | −39.49 | 1186 |
| fast | 29.75 | −29.45 | 857 |

R1 is the resistance of the filter resistor at each corner, read from the pump_p bench's idle offset. The x1 current stayed within 8.3 to 8.6 uA at every corner in the pump_p bench, so the area follows R1: +18% at slow and −12% at fast.

## Cause

ib_pp comes from the bias block's beta multiplier, whose current happens to hold at these corners (the high resistor corner comes with 105 °C and the low one with −40 °C, and the mobility change cancels the resistor change). The ring's proportional gain per volt is set by a high_po resistor and by the band current, which comes from ib_ring, so the resistor corner cancels only if the pump current follows the same reference as the band current.

## Fix

No change was made in pump_p, which has no second reference to draw on. The pump currents (ib_pp, and ib_pi for the integral step) must come from the same reference as ib_ring. A one-off run of the gains bench's pulse deck with pump_p fed from half of ib_ring (on the bias netlist before its latest change) gave 32.6, 31.4 and 34.2 mV ns at typical, slow and fast, so the area then moves by −4% and +5% instead of +18% and −12%.

## Trim on the drawn ring

With the drawn ring, 800 MHz falls on a higher band at every corner (12 instead of 9 at slow), where Kvco_p is a smaller part of the frequency, and the x1 step on the 800 MHz band fell to 1.74 ps at slow in the model bench, under the 1.84 ps row. The loop's proportional gain was set again from the extracted ring's gains: the input diode trim went from 1.07 to 0.99, which raises the x1 pulse area by 8 % (37.2 mV·ns at slow). The gains bench at slow then gives 1.87 to 2.08 ps, the same trim at 1.03 gave 1.80 ps.
