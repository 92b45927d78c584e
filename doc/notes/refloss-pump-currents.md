# Reference-loss bench: pump currents on the transistor pumps

The reference-loss bench measures, from the last fs edge, how long both pumps take to fall below 1 % of their on current with ref_lost set. With the transistor pumps it first printed no figure, and three causes were found.

The bench started from the power-up state, in which the loss timer is charged and ref_lost is asserted. ref_lost clamps the bias gates of both pumps, and after the first ref edge released them, the proportional pump needed 0.5 to 1 µs to deliver current again and the integral pump far more than 2 µs, because its 25 nA reference recharges the gates of the 128-unit output devices. Within the 100 ns before fs stopped neither pump had recovered. The bench now starts the timer discharged with an initial condition on the timer node, as in a loop that has had a reference for some time. The pumps were later changed so that ref_lost acts on their switches only and the mirrors stay biased (see the notes on pump wake), so they now deliver full charge on the first pulse after ref_lost clears.

The on current was averaged over 6 ns in the middle of an 11.5 ns UP or DOWN pulse, so it depended on the switching edges. It is now taken from the long UP or DOWN that follows the fs stop, in two 30 ns halves of the window that ends 20 ns before ref_lost trips. The two halves must agree within 1 %, and the held signal must stay high throughout.

vprop and vint were held by ideal sources through 0 V ammeters. A capacitor held by an ideal source keeps any trapezoidal ringing forever, so after the trip both ammeters alternated by about 0.1 to 0.5 µA from one step to the next, while the true current was a few tens of picoamperes. A 10 Ω resistor in series with each ammeter damps this within a few steps. vprop is held at vpref instead of vdd/2, so the 1 kΩ filter resistor takes only 1 % of the proportional pump current, and this share cancels in the 1 % test.

Note that the figure is set by the integral pump at typical. When ref_lost opens its hold switch, the replica buffer settles over about 60 ns, and the current it couples into vint stays near 1 nA, which is 1 % of the x1 current, for about 85 ns after the trip. The proportional pump is below 1 % within 5 ns of the trip.
