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

ib_ring now has its own reference. M11 copies one 10 uA PTAT unit into M12, a wide low-threshold NMOS in weak inversion whose Vgs falls 0.67 mV/K. The follower M13 places that Vgs across R6, a res_high_po resistor whose positive tempco adds to the fall. M14 and M15 mirror the current of about 16.7 uA out to ib_ring. M8, reduced to 0.3 of a unit (3 uA), adds a PTAT share. The share bends the current enough to offset most of the ring's own curvature, and because the PTAT current falls with the high resistor corner it also makes the slow corner a little more negative. ib_pp, ib_pi, vmid, vpref and the start-up are unchanged. The pump mirrors later moved to their own diode, as the note on the shared gate line describes, and M8 was cut from 2.66 to 2.4 um to balance the corners (see the note on the drift at the slow corner).

The resulting ib_ring is 21.2, 19.5 and 18.0 uA at -40, 27 and 105 C at the typical process (bias block alone into a diode like the ring's input, with M8 at 2.4 um).

## Results

benches/drift.py finds the band nearest 800 MHz at 27 C and measures it at -40 and 105 C with the bias block feeding the ring. The figures below are from `signoff sim` on schematics, with M8 at 2.4 um and the pump mirrors on their own diode.

| Corner | Band | -40 C (MHz) | 105 C (MHz) | Drift (MHz) |
|---|---|---|---|---|
| typical | 8 | 824.38 | 816.64 | -7.7 |
| slow | 10 | 778.27 | 796.22 | +18.0 |
| fast | 6 | 832.09 | 821.85 | -10.2 |

The first build of this reference gave -3.3, +17.0 and -1.6 MHz with the ring of that day. The slow corner is still short. Its ring has the steepest tempco of the three, and a Vgs over a resistor falls by a smaller fraction when the threshold is high, so the reference cannot follow it. The attempts to close it are in the note on the drift at the slow corner.

## Problems met

The first follower was a standard-threshold NMOS of 2 um by 1 um. Its Vgs, raised by body effect, stacked on the Vgs of M12 and put vgs_d at 1.73 V, so M11 left saturation even at 1.8 V. A low-threshold follower of 8 um by 1 um brings vgs_d down to 1.20 V at the slow corner at -40 C, which leaves about 0.5 V across M11 at 1.71 V.

Because ib_ring now falls with temperature, the fast corner (which runs cold) puts it about 24 % above 20 uA. The bias start-up bench therefore judges ib_ring against its nominal law at the run's temperature (20 uA less 0.02 uA/K above 27 C), with the same 20 % as ib_pp and ib_pi.

A bias current that no longer rises with temperature also removes the help that the ring's V-to-I gain spread was expected to get at the slow corner. The V-to-I pair tails are fed from ib_ring, so Kvco_i and Kvco_p no longer rise with temperature. They have not been measured again with the new reference.
