# hasp_detector: up and upb skew

In the first version up was made by an inverter after the NAND that drives upb, so upb fell about 100 ps before up rose at typical. Against a 0.66 ns minimum pulse this shifts the proportional and integral switches by a sixth of the pulse. The NAND output now drives the inverter for up and, in parallel, an always-on transmission gate (nfet 0.84 µm, pfet 1.68 µm) for upb, and the same is done for dn and dnb. The skew at typical is now 20 ps with 20 fF on every output.
