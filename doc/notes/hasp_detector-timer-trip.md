# hasp_detector: reference-loss trip time

The first timer used a 51 µm xhigh poly resistor (about 290 kΩ) with the 1 pF MIM capacitor, sized for a trip at vddd/2 after 200 ns. The simulated trip at typical was 260 ns, because the trip inverter and the passives do not match the hand estimate. The resistor was shortened in proportion to 39 µm, which gives 199 ns at typical. While ref runs the timer node peaks at about 0.41 V, well below the trip point.

Note that the timer capacitor is charged at power-up, so ref_lost is asserted until the first rising ref edge.
