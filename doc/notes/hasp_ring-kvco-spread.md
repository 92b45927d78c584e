# hasp_ring: V-to-I gain spreads over corners

Both V-to-I inputs are source-degenerated PMOS pairs whose transconductance is set mainly by the poly resistor between the sources. The resistor spread and the change of the ring's own gain (MHz per uA of control current) add up, so the gains at band 8 move by a factor of two between the slow and fast corners with a fixed 20 uA on ib_ring.

| Corner | Kvco_i (MHz/V) | Kvco_p (MHz/V) |
|---|---|---|
| slow | 104 | 35 |
| typical | 147 | 50 |
| fast | 204 | 69 |

This is outside the ±8% that the loop budget allows for the proportional step. To fix it, you can derive the pair tails and the degeneration from the bias block's own resistor type so that the transconductance follows its current, or scale the V-to-I output with the band current so that it tracks the ring's gain. The bias current that rises with temperature will narrow the slow figure somewhat, which the ring bench does not show because it drives ib_ring from an ideal source.
