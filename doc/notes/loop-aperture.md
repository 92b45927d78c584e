# Sampler aperture for the loop bench

The loop bench measures phase error against the sampler's decision boundary, so it needs the sampler's aperture: the ring phase, relative to the rising crossing of ph0 - ph4 at an fs edge, at which the decision changes. It fits the aperture to the sampler's decisions, and the same aperture aligns and judges both runs.

## Open loop at 800 MHz

In a settle run at typical (fitted ring and dividers, sampler and the rest on transistors), the aperture was first fitted from the undelayed open-loop run of the same deck: 1177.5 ps after the fs crossing, with a duty of 0.405. The run was aimed at +40 ps and started there by that measure, but its pulses then drove the error up to +79 ps, where they began to alternate. The lock point was 77 to 79 ps from the fitted boundary, the same size as the 80 ps miss of the first build's loop bench (design review finding R23).

With the ring within a few kilohertz of 800 MHz, each fs edge sees the ring 6.4 cycles later than the one before, so an open-loop run samples only five phases, 0.2 cycle (250 ps) apart. Every aperture within that gap fits the decisions equally well, and the fit takes the middle of the gap.

The bench therefore sweeps the decisions across the cycle in a run of its own, with the ring 400 kHz above 800 MHz, so that each fs edge sees the ring 0.0032 cycle (4 ps) later than five edges before, over 64 fs cycles.

## Fitted taps against transistor buffers

The sweep was first made on the settle deck, whose ring view drives the sampler's inputs from B-sources. At typical it gave 3.8 ps after the fs crossing (duty 0.490, no misfit decision), and the settle run then dithered within 3 ps of that boundary. The check run on the whole transistor deck, aligned with the same aperture, started at +10.04 ps against an aim of 10 ps, but its pulses drove the error up and dithered about +14.5 ps. Its first cycles therefore had DOWN pulses against a positive error, and the check failed on sign.

The sampler's sense amplifier kicks its inputs at each fs edge. The isolation buffers' taps have a finite output impedance and move with the kick, while a B-source does not, so the boundary moves. The sweep now runs on transistors: bias, ring, the eight buffers, sampler and prescaler, with the sampler clocked and the ring detuned by vint. At typical it gives 15.0 ps (duty 0.495, no misfit decision), 11 ps later than the fitted taps, and it serves both runs. The settle run's fitted taps then start it about 11 ps off its aim, which its 40 ps of initial error absorbs.

## Resolution and detune on the drawn ring

Over 64 fs cycles the sweep's decisions fall about 1/64 cycle (20 ps) apart, so the fit places the aperture within about 10 ps. On the schematic the check run's detector then turned 1.2 to 8.7 ps from the aperture zero. On the drawn ring at slow it turned at +10.97 ps, 0.6 ps from the check run's start of +10.34 ps, so its first pulses opposed the error and the sign test failed.

The sweep also took its vint from the preset plus 400 kHz over Kvco_i at vmid. The drawn ring's band nearest 800 MHz lies 25 MHz above it at typical, so the preset sits 0.22 V below vmid, where the slope is far from Kvco_i at vmid. The sweep ran 98 kHz above 800 MHz, its decisions fell in five clusters 0.05 cycle wide, and every duty from 0.30 up fitted them with no misfit. The fit returned 1124 ps with a duty of 0.300, and the settle run, judged against it, failed.

The sweep now takes 160 decisions (the aperture within about 4 ps), short probes of the same deck measure its detune and move vint until it is within 25 % of 400 kHz, and the fit refuses phases that leave a gap over 0.05 cycle.
