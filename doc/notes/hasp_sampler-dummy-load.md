# Sampler dummy load on the phases

The first dummies on ph1 ph2 ph3 ph5 ph6 ph7 copied only the input devices, their clocked tail and the drain precharge. The sampler bench compares the rms current that each phase source delivers, and those phases drew 2.5 % (slow) to 6 % (fast) more than ph0 and ph4. The active pair's drains carry the latch and the output nodes while they discharge, so they fall more slowly and the input devices spend less of the evaluation in triode, where the gate sees its whole channel. The dummy drains had none of that load.

Each dummy pair is now a whole copy of the sense amplifier, including the latch, the precharge devices and the two buffer inverters, and the dummy outputs go no further. The six dummy phases then match ph0 within 0.2 % at every corner. The cost is about 25 uW from vdda.

The dummy copies have since been removed. They matched the load on every phase but moved every phase at the fs rate, and the sampler now reads the ring through the output buffers' taps (see the note "Sampler kickback on the ring").
