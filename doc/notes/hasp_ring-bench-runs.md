# hasp_ring: ring bench runs

The ring bench measured every band at both ends of the integral window, and band 15 at vint = vmid, in 33 runs of 90 ns at a fixed 20 ps step. Before each run it reset the deck, which made ngspice read the kit's models again (about 1.35 s a run). On the drawn ring the bench took 864, 638 and 1143 s of CPU at typical, slow and fast, and ring_wired 572, 409 and 749 s, against the 4 minutes a corner of the plan (design review finding R35).

## What a run needs

From the start the bench always used, ph0 low and ph4 high, the ring runs 2 to 5 % fast and then settles with a time constant of 3 to 5 ns, longest at slow and on the low bands, while the starvers' bias (pctl) moves from its operating point to its running average. The fixed runs counted edges after 15 ns. From a start with ph0 and ph4 50 mV either side of half the supply the first cycle is a few percent off, but from the second on the drawn ring is within 0.1 % of its frequency after 8 ns at typical, 10 ns at slow and 6 ns at fast. Band 0 is the exception, because from that start it runs up to 1.4 % slow for its first cycles.

ngspice's own truncation control takes about 50 steps a cycle on the top bands and 140 on band 0 whatever the step limit, and each accepted step costs five to seven Newton iterations with its rejected attempts. The cost of a run therefore follows the simulated cycles more than the step. The operating point of every run also needs gmin stepping (about 600 iterations).

## Sized runs

| Item | Fixed runs | Sized runs |
|---|---|---|
| order | 32 window runs, then band 15 at vmid | band 0 at the window's bottom and band 15 at its top, then the other 31 runs |
| start | ph0 low, ph4 high | the same below 300 MHz, ph0 and ph4 50 mV either side of half the supply at and above it |
| settle | 15 ns | 15 ns below 300 MHz, otherwise 8 ns divided by the ring's speed against the expected table, within 6 to 15 ns |
| stop | 90 ns | settle plus four cycles at 15 % under the expected frequency |
| step | 20 ps | 100 a cycle at 15 % over the expected frequency, but not under 20 ps |
| between runs | alterparam and reset | alter, with no reset |
| solver | Sparse | Sparse |

The expected frequency of each run comes from the drawn ring's band table at typical (benches/ring.py), log-scaled so that its two ends match the two runs measured first. A run whose frequency falls outside 15 % of its expected value is run once more, planned about the frequency it showed, and a second miss fails the bench, as does a ring with fewer than three edges. Every run still counts at least four rising edges of ph0 - ph4 after its settle.

The top bands keep the 20 ps of the fixed runs, which is 28 to 50 steps a cycle above 1 GHz. With 50 steps a cycle there, the band frequencies moved by about 0.1 % band by band against the fixed runs and the least overlap at fast by 0.4 points.

The model bench measures its band table at vint = vmid with the same sized runs, scaled from bands 0 and 15, but all from the low-high start with 15 ns, because from the split start bands 3 to 6 at vmid rise for more than 10 ns (band 4 read 0.7 % low after 8 ns). In the ring bench a split-start run whose later cycles run more than 0.3 % off its earlier ones is run again from the low-high start. The gain runs of the model bench, and the runs of the gains and jitter benches, keep the fixed 20 ps step, their stops and their start, and they take the same deck without the reset, which gives the same frequencies to the last printed digit.

## Results

`signoff sim` of each bench at each corner, on the drawn ring (ring) and on the wire-loaded schematic (ring_wired). CPU is user and system time from `/usr/bin/time`, with the machine's other work running (load 4 to 11 on 8 cores, the heavier load during the fixed runs). A repeat can differ by a third, so the CPU after is the range over the runs of the final benches (a direct run of the bench's script at fast took 194 s). The differences are against the fixed runs' figures, and the worst band end is the largest of the 32.

| Bench | Corner | CPU before (s) | CPU after (s) | Worst band end | low_mhz | high_mhz | band15_vmid_mhz | overlap_pct (points) |
|---|---|---|---|---|---|---|---|---|
| ring | typical | 864 | 102 to 126 | 0.115 % | +0.024 % | +0.016 % | +0.020 % | -0.01 |
| ring | slow | 638 | 100 to 117 | 0.163 % | -0.040 % | +0.064 % | +0.042 % | -0.05 |
| ring | fast | 1143 | 142 to 148 | 0.097 % | -0.100 % | -0.011 % | -0.043 % | +0.02 |
| ring_wired | typical | 572 | 59 to 71 | 0.131 % | -0.026 % | +0.014 % | -0.001 % | -0.14 |
| ring_wired | slow | 409 | 58 to 66 | 0.205 % | -0.032 % | +0.072 % | +0.061 % | +0.07 |
| ring_wired | fast | 749 | 91 | 0.089 % | -0.083 % | -0.010 % | -0.043 % | -0.33 |

The largest differences lie on bands 0 to 5 at slow, where the four cycles after the settle hold more of the settling than the fixed runs' 75 ns did. Band 0 at the window's bottom is still unsettled after 15 ns, as it was in the fixed runs. At slow its last cycles run 0.34 to 0.36 % slower than the figure that both kinds of run print.

At typical the model bench's band table moved by 0.004 to 0.039 %, its Kvco_i, Kvco_p and calibration gains stayed the same to the last digit, and its steps moved by 0.02 and 0.04 %. Its runs of the loop model from those figures are far more sensitive. The worst relock went from 0.821 to 1.005 us, and with the 575 MHz gains the cold start from code 4 no longer locked, beside code 5, which did not lock before either. The rows judged at typical kept their verdicts. The model bench took 1030 s of CPU before and 529 s after, of which its band table took 267 and 67 s.

The gains bench prints the same figures as before and now also cpu_s, and took 226 s of CPU at typical against 296 s.

If you rerun a deck by hand, give ngspice the `.spiceinit` that `signoff sim` writes (SPICE_USERINIT_DIR set to the run's spice folder). Without its `ngbehavior=hsa` the same deck ran the ring about 200 ppm slower.

The sized runs first used the KLU solver. The ring bench's deck holds the bias block, whose running point the whole deck lost under KLU at fast (note on the bias operating point), so the bench went back to Sparse: at typical, slow and fast every printed figure stayed within 0.003 % and the CPU rose by 6 to 24 s a corner (118, 115 and 168 s of `cpu_s` in `signoff sim` runs at commit 7b66701 plus this change).
