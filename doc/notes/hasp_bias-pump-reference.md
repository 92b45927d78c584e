# hasp_bias: pump currents from the ring reference

## Design

ib_pp and ib_pi are each the sum of two shares taken from the gate lines of the ring reference. M9 and M10 (4.3 um by 2 um) sit on ctat, the gate line of M14 and M15, and give about 4.7 uA that falls with temperature like the ring's band current. M18 and M19 (4.2 um by 2 um) sit on pg, like the PTAT share M8 of ib_ring, and give about 5.3 uA. The pump mirror's own diode (M17 on pgp) and its NMOS feed M16 are gone. The core, its start-up, the ring reference and the dividers are unchanged.

The proportional step is the product of pump_p's x1 pulse area (ib_pp through its 1 kOhm res_high_po resistor to vpref) and the ring's Kvco_p. The weight of the two shares was chosen so that this product holds over the corners, as the next sections explain. ib_pi uses the same pair of shares, so the integral and proportional pumps keep the same ratio.

## What was seen

With ib_pp and ib_pi from the core's own pump diode, the gains bench (schematic, hasp_bias feeding pump_p) measured a x1 pulse area of 33.84, 39.91 and 29.75 mV ns at typical, slow and fast. The core current holds over the corners, so the area followed pump_p's resistor. At typical the steps were 2.03 to 2.10 ps. Scaled by the area, slow comes to about 2.21 to 2.39 ps and fast to about 1.76 to 1.85 ps, both outside the ±8% that the rows prop_step_low and prop_step_high allow about 2.0 ps (design review findings R15 and R18).

## Cause

The first fix took each pump current as exactly half of ib_ring (one M14 finger on ctat and half of M8 on pg). This assumed that Kvco_p falls in proportion as ib_ring rises. It falls less than that, so the step moved the other way. The figures below are from `signoff sim` of the gains bench at each corner on schematics.

| Corner | ib_pp (uA) | Area up (mV ns) | Kvco_p 575 (MHz/V) | Kvco_p 800 (MHz/V) | Steps (ps) |
|---|---|---|---|---|---|
| typical | 9.80 | 32.65 | 32.93 | 48.92 | 1.961 to 2.029 |
| slow | 7.87 | 30.83 | 36.26 | 44.22 | 1.708 to 1.849 |
| fast | 12.26 | 34.94 | 30.85 | 47.70 | 2.065 to 2.172 |

ib_pp is the current into a diode like pump_p's input, from a DC operating point at each corner. The core current alone overshoots at slow and undershoots at fast, and half of ib_ring does the reverse, so a weighted sum of the two shares can hold the step. Note that ib_ring itself was left alone because it also sets the drift from -40 to 105 C.

## Fix

The two shares were fitted to the measured step per microampere at each corner, with the widths checked in a DC run at each corner. The weights put about 47 % of the current on ctat and 53 % on pg at typical.

## Results

The figures below are from `signoff sim` on schematics with the kept sizes. The currents are the bias bench's, into its own diode loads. Kvco_p is the same as in the table above, because the ring runs of the gains bench do not use ib_pp.

| Corner | ib_ring (uA) | ib_pp, ib_pi (uA) | Area up (mV ns) | Steps (ps) | prop_sign |
|---|---|---|---|---|---|
| typical | 19.63 | 10.05 | 33.15 | 1.992 to 2.060 | 1 |
| slow | 15.85 | 8.93 | 34.38 | 1.907 to 2.062 | 1 |
| fast | 24.46 | 11.67 | 33.08 | 1.962 to 2.055 | 1 |

The steps span 1.907 to 2.062 ps, which is -4.6 % to +3.1 % of 2.0 ps. The bias bench starts at every corner (started = 1), and vmid and vpref stay within 0.03 % of vdda/2. The startpoint bench at typical gives an error of 0.00005 %, and the pushing bench at typical gives +15.1 MHz/V, as before the change. The kept pump currents move about 12 %/V with the supply at every corner (DC, 1.75 to 1.85 V, into a diode like pump_p's input), against 24 to 28 %/V with the pump diode and 8 %/V for ib_ring. The pg share brings the core's own sensitivity with it.

Because M9 and M10 now hang on ctat, a kick on their drains could reach ib_ring. In the gains bench's pulse deck at typical, one x1 UP and one DOWN pulse moved neither ctat nor the ib_pp node by 1 uV, and ib_ring by less than 10 pA. pump_p's input diode does not see its switches. The kicks of pump_i's gear and calibration switches on ib_pi were not checked here.
