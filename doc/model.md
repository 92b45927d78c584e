# Loop model

The loop model is not built yet. It will be a sampled z-domain loop in Python, L(z) = [Kp + Ki z/(z - 1)]/(z - 1), with aliasing, the detector's quantisation, both paths and pump mismatch, fitted at each corner to the block benches that CI runs at that corner. Its rows are the jitter-transfer bandwidth and peaking, relock, cold start and integrated jitter.

## Gain at low targets

A 4 ns pulse moves the ring by a fixed fraction of a cycle for a fixed Kvco, so with a fixed V-to-I gain the step in picoseconds would grow as the target falls (2.0 ps at 800 MHz against 2.8 ps at 575 MHz) and the sampled loop would reach about 3.1 MHz at 575 MHz. The ring therefore makes its proportional gain follow the band current, and the pump currents stay fixed. The gains bench holds the x1 step between 1.91 and 2.06 ps on the 575 and 800 MHz bands at every corner. Only the proportional path is compensated, so the integral step in picoseconds is about 1.4 times larger at 575 MHz than at 800 MHz, and the model must report the worst bandwidth and peaking of 575 and 800 MHz, not 800 MHz alone.
