# hasp_bias: a ring reference that holds the frequency over temperature

## Design

The ring was fed from the beta multiplier, whose current rises about 80 % from -40 to 105 C. The ring's frequency follows its control current, so band 8 at vint = vmid ran from 589 MHz at -40 C to 1087 MHz at 105 C at the typical process. That is far outside the part of the integral window that calibration leaves (about 13 MHz at 800 MHz), because the die can warm from -40 to 105 C in lock.

With an ideal 20 uA on ib_ring, the ring still speeds up as it warms. You can see its own tempco at band 8 in the table.

| Corner | -40 C (MHz) | 27 C (MHz) | 105 C (MHz) | Change |
|---|---|---|---|---|
| typical | 761.6 | 823.1 | 863.3 | +12.4 % |
| slow | 671.2 | 748.2 | 799.1 | +17.1 % |
| fast | 835.5 | 880.2 | 912.9 | +8.8 % |

At the typical process the frequency rises about 34 MHz per uA near 20 uA, so ib_ring must fall from about 21.8 uA at -40 C to 18.9 uA at 105 C.

ib_ring now has its own reference. M11 copies one 10 uA PTAT unit into M12, a wide low-threshold NMOS in weak inversion whose Vgs falls 0.67 mV/K. The follower M13 places that Vgs across R6, a res_high_po resistor whose positive tempco adds to the fall. M14 and M15 mirror the current of about 16.7 uA out to ib_ring. M8, reduced to a third of a unit (3.3 uA), adds a PTAT share. The share bends the current enough to offset most of the ring's own curvature, and because the PTAT current falls with the high resistor corner it also makes the slow corner a little more negative. ib_pp, ib_pi, vmid, vpref and the start-up are unchanged.

The resulting ib_ring is 21.6, 20.0 and 18.6 uA at -40, 27 and 105 C at the typical process.

## Results

benches/drift.py finds the band nearest 800 MHz at 27 C and measures it at -40 and 105 C with the bias block feeding the ring.

| Corner | Band | -40 C (MHz) | 27 C (MHz) | 105 C (MHz) | Drift (MHz) |
|---|---|---|---|---|---|
| typical | 8 | 816.7 | 823.6 | 813.4 | -3.3 |
| slow | 10 | 769.9 | 791.6 | 786.9 | +17.0 |
| fast | 6 | 834.1 | 831.0 | 832.6 | -1.6 |

At the typical process the band stays within +-0.7 % of its mean at the three temperatures. The slow corner is still short. Its ring has the steepest tempco of the three, and a Vgs over a resistor falls by a smaller fraction when the threshold is high, so the reference cannot follow it. The slow band also peaks near 27 C, so the frequency moves about 22 MHz between -40 and 27 C. That is more than the 13 MHz window.

## Problems met

The first follower was a standard-threshold NMOS of 2 um by 1 um. Its Vgs, raised by body effect, stacked on the Vgs of M12 and put vgs_d at 1.73 V, so M11 left saturation even at 1.8 V. A low-threshold follower of 8 um by 1 um brings vgs_d down to 1.20 V at the slow corner at -40 C, which leaves about 0.5 V across M11 at 1.71 V.

Because ib_ring now falls with temperature, the fast corner (which runs cold) puts it about 24 % above 20 uA. The bias start-up bench therefore judges ib_ring against 30 % and keeps ib_pp and ib_pi at 20 %.

A bias current that no longer rises with temperature also removes the help that the ring's V-to-I gain spread was expected to get at the slow corner. The V-to-I pair tails are fed from ib_ring, so Kvco_i and Kvco_p no longer rise with temperature. They have not been measured again with the new reference.
