# hasp_ring: wide starvers bend the band curve

The first ring used starvers eight times wider than the final ones (64 um NMOS, 128 um PMOS per node) to keep them saturated at band 15. Their drain junctions load the virtual rails (vp<k>, vn<k>) so heavily that the rails act as reservoirs. The inverters then draw their switching charge from the rail capacitance, the rails sag further apart at low current and the swing shrinks, so the ring runs fast for its current at the bottom of the range and the frequency against control current becomes strongly concave. With a linear band DAC, 800 MHz landed in band 5 instead of band 8.

The starvers were narrowed to 24 um NMOS and 48 um PMOS at a mirror ratio of 8. This keeps the frequency nearly proportional to the control current up to about 800 MHz. The remaining bend above 800 MHz comes from starver headroom. It is absorbed by placing band 0 low (about 170 MHz), so 800 MHz falls at band 8 and band 15 still clears 1200 MHz at typical.

The price is a band step larger than the 53 MHz of the range plan. At typical it is 68 MHz around 800 MHz and falls from about 90 MHz at band 3 to 49 MHz at band 15. With Kvco_i at 147 MHz/V the 0.7 V integral window spans 103 MHz, so adjacent bands near 800 MHz still overlap by about a third of the window.
