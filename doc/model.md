# Loop model

The loop model is not built yet. It will be a sampled z-domain loop in Python, L(z) = [Kp + Ki z/(z - 1)]/(z - 1), with aliasing, the detector's quantisation, both paths and pump mismatch, fitted at each corner to the block benches that CI runs at that corner. Its rows are the jitter-transfer bandwidth and peaking, relock, cold start and integrated jitter.

## Gain at low targets

A 4 ns pulse moves the ring by a fixed fraction of a cycle (0.0016 cycle at x1), so its step in picoseconds grows as the target falls: 2.0 ps at 800 MHz but 2.8 ps at 575 MHz. At the same decision jitter Kp rises from 0.36 to 0.50 and the sampled loop reaches about 3.1 MHz, over the 2.5 MHz limit. Both pump currents must therefore scale with the target code so that the step in picoseconds stays constant, and the model must report the worst bandwidth and peaking of 575 and 800 MHz, not 800 MHz alone.
