# The operating point is not the running point

ngspice's operating point of the whole deck puts the beta multiplier in a state that it does not run in. At fast, pg sits at 0.36 V with the ring reference's follower off, and the transient then walks pg towards about 0.8 V over more than 40 ns, slowed by the decoupling on pg. During that walk the ring runs up to twice its final frequency. At typical the operating point is close, and the remaining walk is the 1.4 MHz settling in the first 150 ns. A .nodeset on pg did not move the operating point.

The loop bench therefore leaves the first 140 ns out of every frequency fit and aligns the phase after it. That serves at typical. At fast the band probes still see the walk, so the band choice there is not yet trustworthy. The fix belongs in the bias core, which must have a single operating point or a start-up that ngspice's operating point also honours.
