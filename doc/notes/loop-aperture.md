# Sampler aperture for the loop bench

The loop bench measures phase error against the sampler's decision boundary, so it needs the sampler's aperture: the ring phase, relative to the rising crossing of ph0 - ph4 at an fs edge, at which the decision changes. It fits the aperture to the sampler's decisions, and the same aperture aligns and judges both runs.

## Open loop at 800 MHz

In a settle run at typical (fitted ring and dividers, sampler and the rest on transistors), the aperture was first fitted from the undelayed open-loop run of the same deck: 1177.5 ps after the fs crossing, with a duty of 0.405. The run was aimed at +40 ps and started there by that measure, but its pulses then drove the error up to +79 ps, where they began to alternate. The lock point was 77 to 79 ps from the fitted boundary, the same size as the 80 ps miss of the first build's loop bench (design review finding R23).

With the ring within a few kilohertz of 800 MHz, each fs edge sees the ring 6.4 cycles later than the one before, so an open-loop run samples only five phases, 0.2 cycle (250 ps) apart. Every aperture within that gap fits the decisions equally well, and the fit takes the middle of the gap.

The bench therefore sweeps the decisions across the cycle in a run of its own, with the ring 400 kHz above 800 MHz, so that each fs edge sees the ring 0.0032 cycle (4 ps) later than five edges before, over 64 fs cycles.

## Fitted taps against transistor buffers

The sweep was first made on the settle deck, whose ring view drives the sampler's inputs from B-sources. At typical it gave 3.8 ps after the fs crossing (duty 0.490, no misfit decision), and the settle run then dithered within 3 ps of that boundary. The check run on the whole transistor deck, aligned with the same aperture, started at +10.04 ps against an aim of 10 ps, but its pulses drove the error up and dithered about +14.5 ps. Its first cycles therefore had DOWN pulses against a positive error, and the check failed on sign.

The sampler's sense amplifier kicks its inputs at each fs edge. The isolation buffers' taps have a finite output impedance and move with the kick, while a B-source does not, so the boundary moves. The sweep now runs on transistors: bias, ring, the eight buffers, sampler and prescaler, with the sampler clocked and the ring detuned by vint. At typical it gives 15.0 ps (duty 0.495, no misfit decision), 11 ps later than the fitted taps, and it serves both runs. The settle run's fitted taps then start it about 11 ps off its aim, which its 40 ps of initial error absorbs.
