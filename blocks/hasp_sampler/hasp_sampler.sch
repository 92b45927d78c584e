v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hasp_sampler: fs-clocked sense amplifier on tap0 and tap4, NAND RS latch, alias output} -400 -520 0 0 0.4 0.4 {}
T {The inputs come from the output buffers' taps, never from the ring, so the kick of the clocked latch passes two buffer stages before it reaches a ring node.} -400 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=fs}
C {devices/ipin.sym} -400 -160 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 -60 0 0 {name=p6 lab=alias}
T {fs buffer} -60 -260 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -60 -140 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -60 140 0 0 {name=l2 sig_type=std_logic lab=vss}
N -60 -140 280 -140 {lab=vdda}
N -60 140 280 140 {lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=fs}
N -60 0 -20 0 {lab=fs}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MC1P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MC1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MC1P: 2:1 p/n} -20 -190 0 0 0.15 0.15 {}
T {MC1N: small load on fs line} -20 165 0 0 0.15 0.15 {}
N 20 -140 20 -90 {lab=vdda}
N 20 -60 50 -60 {lab=vdda}
N 50 -60 50 -140 {lab=vdda}
N -20 -60 -20 60 {lab=fs}
N 20 -30 20 30 {lab=fsb}
N 20 60 50 60 {lab=vss}
N 50 60 50 140 {lab=vss}
N 20 90 20 140 {lab=vss}
N 20 0 180 0 {lab=fsb}
C {devices/lab_wire.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=fsb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MC2P L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MC2N L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MC2P: 2:1 p/n} 180 -210 0 0 0.15 0.15 {}
T {MC2N: drives 1 tail and 4 precharge gates} 180 185 0 0 0.15 0.15 {}
N 220 -140 220 -90 {lab=vdda}
N 220 -60 250 -60 {lab=vdda}
N 250 -60 250 -140 {lab=vdda}
N 180 -60 180 60 {lab=fsb}
N 220 -30 220 30 {lab=clk}
N 220 60 250 60 {lab=vss}
N 250 60 250 140 {lab=vss}
N 220 90 220 140 {lab=vss}
N 220 0 300 0 {lab=clk}
C {devices/lab_pin.sym} 300 0 0 1 {name=l5 sig_type=std_logic lab=clk}
T {sense amplifier, evaluates while clk is high} 440 -420 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 440 -320 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 300 0 0 {name=l7 sig_type=std_logic lab=vss}
N 440 -320 1060 -320 {lab=vdda}
N 440 300 1060 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -240 0 0 {name=MRP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MRP: precharge in 4 ns: small} 470 -215 0 1 0.12 0.12 {}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l8 sig_type=std_logic lab=clk}
N 520 -320 520 -270 {lab=vdda}
N 520 -240 550 -240 {lab=vdda}
N 550 -240 550 -270 {lab=vdda}
N 550 -270 520 -270 {lab=vdda}
N 520 -210 520 -180 {lab=outp}
N 520 -180 640 -180 {lab=outp}
C {devices/lab_wire.sym} 580 -180 0 0 {name=l9 sig_type=std_logic lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 660 -240 0 1 {name=MLPP L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 640 -320 640 -270 {lab=vdda}
N 640 -240 610 -240 {lab=vdda}
N 610 -240 610 -270 {lab=vdda}
N 610 -270 640 -270 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 860 -240 0 0 {name=MLPN L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MLPP, MLPN: latch p 2 um: lower offset} 690 -300 0 0 0.12 0.12 {}
N 880 -320 880 -270 {lab=vdda}
N 880 -240 910 -240 {lab=vdda}
N 910 -240 910 -270 {lab=vdda}
N 910 -270 880 -270 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -240 0 1 {name=MRN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MRN: precharge in 4 ns: small} 1070 -215 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1040 -240 0 1 {name=l10 sig_type=std_logic lab=clk}
N 1000 -320 1000 -270 {lab=vdda}
N 1000 -240 970 -240 {lab=vdda}
N 970 -240 970 -270 {lab=vdda}
N 970 -270 1000 -270 {lab=vdda}
N 1000 -210 1000 -180 {lab=outn}
N 1000 -180 880 -180 {lab=outn}
C {devices/lab_wire.sym} 940 -180 0 0 {name=l11 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 660 -80 0 1 {name=MLNP L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 -80 0 0 {name=MLNN L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MLNP, MLNN: latch n 2 um: lower offset} 690 -30 0 0 0.12 0.12 {}
N 640 -210 640 -110 {lab=outp}
N 880 -210 880 -110 {lab=outn}
N 680 -240 680 -80 {lab=outn}
N 840 -240 840 -80 {lab=outp}
N 640 -150 840 -150 {lab=outp}
N 680 -130 880 -130 {lab=outn}
N 640 -80 610 -80 {lab=vss}
C {devices/lab_pin.sym} 610 -80 0 0 {name=l12 sig_type=std_logic lab=vss}
N 880 -80 910 -80 {lab=vss}
C {devices/lab_pin.sym} 910 -80 0 1 {name=l13 sig_type=std_logic lab=vss}
N 640 -50 640 90 {lab=xp}
N 880 -50 880 90 {lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 520 20 0 0 {name=MRXP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MRXP: clears xp, no memory} 490 35 0 1 0.12 0.12 {}
C {devices/lab_pin.sym} 500 20 0 0 {name=l14 sig_type=std_logic lab=clk}
N 540 -10 540 -30 {lab=vdda}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l15 sig_type=std_logic lab=vdda}
N 540 20 570 20 {lab=vdda}
N 570 20 570 -10 {lab=vdda}
N 570 -10 540 -10 {lab=vdda}
N 540 50 640 50 {lab=xp}
C {devices/lab_wire.sym} 600 50 0 0 {name=l16 sig_type=std_logic lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} 980 20 0 1 {name=MRXN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MRXN: clears xn, no memory} 1030 35 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1000 20 0 1 {name=l17 sig_type=std_logic lab=clk}
N 960 -10 960 -30 {lab=vdda}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l18 sig_type=std_logic lab=vdda}
N 960 20 930 20 {lab=vdda}
N 930 20 930 -10 {lab=vdda}
N 930 -10 960 -10 {lab=vdda}
N 960 50 880 50 {lab=xn}
C {devices/lab_wire.sym} 920 50 0 0 {name=l19 sig_type=std_logic lab=xn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 120 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 120 0 1 {name=MIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MIP, MIN: 2 um: offset, a tap drives each} 690 60 0 0 0.12 0.12 {}
N 570 120 600 120 {lab=inp}
C {devices/lab_pin.sym} 570 120 0 0 {name=l20 sig_type=std_logic lab=inp}
N 640 120 670 120 {lab=vss}
C {devices/lab_pin.sym} 670 120 0 1 {name=l21 sig_type=std_logic lab=vss}
N 920 120 950 120 {lab=inn}
C {devices/lab_pin.sym} 950 120 0 1 {name=l22 sig_type=std_logic lab=inn}
N 880 120 850 120 {lab=vss}
C {devices/lab_pin.sym} 850 120 0 0 {name=l23 sig_type=std_logic lab=vss}
N 640 150 640 180 {lab=tail}
N 640 180 880 180 {lab=tail}
N 880 150 880 180 {lab=tail}
C {devices/lab_wire.sym} 700 180 0 0 {name=l24 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 740 210 0 0 {name=MT L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MT: 2x pair width: fast tail pull-down} 810 225 0 0 0.12 0.12 {}
N 690 210 720 210 {lab=clk}
C {devices/lab_pin.sym} 690 210 0 0 {name=l25 sig_type=std_logic lab=clk}
N 760 240 760 300 {lab=vss}
N 760 210 790 210 {lab=vss}
N 790 210 790 240 {lab=vss}
N 790 240 760 240 {lab=vss}
T {NAND RS latch and output inverters} 1220 -450 0 0 0.25 0.25 {}
T {The NAND input devices sit at the vss end of the n stacks, so outp and outn see the same load whatever the last decision was.
The pull-ups are weak so that q and qb stay put until the sense amplifier has resolved. A stronger pull-up lets the node that
is about to change rise while outp and outn still fall together, and its Miller charge favours the previous decision.} 1220 -410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l27 sig_type=std_logic lab=vss}
N 1220 -320 1880 -320 {lab=vdda}
N 1220 40 1880 40 {lab=vss}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l28 sig_type=std_logic lab=outp}
N 1230 -200 1260 -200 {lab=outp}
N 1260 -240 1260 -30 {lab=outp}
N 1260 -240 1300 -240 {lab=outp}
N 1260 -30 1300 -30 {lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -240 0 0 {name=MSP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -240 0 1 {name=MSP2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -120 0 1 {name=MSN2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -30 0 0 {name=MSN1 L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MSP1: 0.42 um: weak, low NAND threshold} 1230 -362 0 0 0.12 0.12 {}
T {MSP2: 0.5 um: holds q high, light load on qb} 1230 -346 0 0 0.12 0.12 {}
T {MSN2: 1 um: light load on qb} 1230 46 0 0 0.12 0.12 {}
T {MSN1: 2.1 um at vss: with MSP1 the gate load of a 1.68/0.84 inverter} 1230 60 0 0 0.12 0.12 {}
N 1340 -320 1340 -270 {lab=vdda}
N 1340 -240 1370 -240 {lab=vdda}
N 1370 -240 1370 -270 {lab=vdda}
N 1370 -270 1340 -270 {lab=vdda}
N 1420 -320 1420 -270 {lab=vdda}
N 1420 -240 1390 -240 {lab=vdda}
N 1390 -240 1390 -270 {lab=vdda}
N 1390 -270 1420 -270 {lab=vdda}
N 1340 -210 1340 -150 {lab=q}
N 1420 -210 1420 -180 {lab=q}
N 1340 -180 1520 -180 {lab=q}
N 1340 -120 1310 -120 {lab=vss}
C {devices/lab_pin.sym} 1310 -120 0 0 {name=l29 sig_type=std_logic lab=vss}
N 1340 -90 1340 -60 {lab=sq}
C {devices/lab_wire.sym} 1340 -75 0 0 {name=l30 sig_type=std_logic lab=sq}
N 1340 -30 1370 -30 {lab=vss}
N 1370 -30 1370 0 {lab=vss}
N 1370 0 1340 0 {lab=vss}
N 1340 0 1340 40 {lab=vss}
N 1460 -240 1480 -240 {lab=qb}
N 1380 -120 1480 -120 {lab=qb}
N 1480 -240 1480 220 {lab=qb}
N 1520 -180 1520 280 {lab=q}
N 1520 -90 1760 -90 {lab=q}
C {devices/lab_wire.sym} 1620 -90 0 0 {name=l31 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -150 0 0 {name=MOBP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -30 0 0 {name=MOBN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MOBP, MOBN: balances latch load} 1850 -220 0 0 0.12 0.12 {}
N 1800 -320 1800 -180 {lab=vdda}
N 1800 -150 1830 -150 {lab=vdda}
N 1830 -150 1830 -320 {lab=vdda}
N 1760 -150 1760 -30 {lab=q}
N 1800 -120 1800 -60 {lab=aliasb}
N 1800 -30 1830 -30 {lab=vss}
N 1830 -30 1830 40 {lab=vss}
N 1800 0 1800 40 {lab=vss}
N 1800 -90 1880 -90 {lab=aliasb}
C {devices/lab_pin.sym} 1880 -90 0 1 {name=l32 sig_type=std_logic lab=aliasb}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l34 sig_type=std_logic lab=vss}
N 1220 80 1880 80 {lab=vdda}
N 1220 440 1880 440 {lab=vss}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l35 sig_type=std_logic lab=outn}
N 1230 200 1260 200 {lab=outn}
N 1260 160 1260 370 {lab=outn}
N 1260 160 1300 160 {lab=outn}
N 1260 370 1300 370 {lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 1320 160 0 0 {name=MRP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 160 0 1 {name=MRP2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 280 0 1 {name=MRN2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 370 0 0 {name=MRN1 L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MRP1, MRP2, MRN2, MRN1: mirror of the q side} 1230 450 0 0 0.12 0.12 {}
N 1340 80 1340 130 {lab=vdda}
N 1340 160 1370 160 {lab=vdda}
N 1370 160 1370 130 {lab=vdda}
N 1370 130 1340 130 {lab=vdda}
N 1420 80 1420 130 {lab=vdda}
N 1420 160 1390 160 {lab=vdda}
N 1390 160 1390 130 {lab=vdda}
N 1390 130 1420 130 {lab=vdda}
N 1340 190 1340 250 {lab=qb}
N 1420 190 1420 220 {lab=qb}
N 1340 220 1700 220 {lab=qb}
N 1340 280 1310 280 {lab=vss}
C {devices/lab_pin.sym} 1310 280 0 0 {name=l36 sig_type=std_logic lab=vss}
N 1340 310 1340 340 {lab=sqb}
C {devices/lab_wire.sym} 1340 325 0 0 {name=l37 sig_type=std_logic lab=sqb}
N 1340 370 1370 370 {lab=vss}
N 1370 370 1370 400 {lab=vss}
N 1370 400 1340 400 {lab=vss}
N 1340 400 1340 440 {lab=vss}
N 1460 160 1520 160 {lab=q}
N 1380 280 1520 280 {lab=q}
N 1700 220 1700 310 {lab=qb}
N 1700 310 1760 310 {lab=qb}
C {devices/lab_wire.sym} 1620 220 0 0 {name=l38 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 1780 250 0 0 {name=MOP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 370 0 0 {name=MON L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MOP: 2:1 p/n} 1850 180 0 0 0.12 0.12 {}
T {MON: drives 5 fF flip-flop input} 1850 380 0 0 0.12 0.12 {}
N 1800 80 1800 220 {lab=vdda}
N 1800 250 1830 250 {lab=vdda}
N 1830 250 1830 80 {lab=vdda}
N 1760 250 1760 370 {lab=qb}
N 1800 280 1800 340 {lab=alias}
N 1800 370 1830 370 {lab=vss}
N 1830 370 1830 440 {lab=vss}
N 1800 400 1800 440 {lab=vss}
N 1800 310 1880 310 {lab=alias}
C {devices/lab_pin.sym} 1880 310 0 1 {name=l39 sig_type=std_logic lab=alias}
T {wire loads from the floorplan sketch, removed once the block is drawn} -60 540 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -60 660 0 0 {name=l40 sig_type=std_logic lab=vss}
N -60 660 1500 660 {lab=vss}
C {devices/capa.sym} 0 630 0 0 {name=Cw_inp value=0.5f}
C {devices/lab_pin.sym} 0 600 0 0 {name=l41 sig_type=std_logic lab=inp}
T {4 um from pin} 5 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 100 630 0 0 {name=Cw_inn value=0.5f}
C {devices/lab_pin.sym} 100 600 0 0 {name=l42 sig_type=std_logic lab=inn}
T {4 um from pin} 105 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 200 630 0 0 {name=Cw_fs value=1f}
C {devices/lab_pin.sym} 200 600 0 0 {name=l43 sig_type=std_logic lab=fs}
T {6 um from pin} 205 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 630 0 0 {name=Cw_fsb value=0.3f}
C {devices/lab_pin.sym} 300 600 0 0 {name=l44 sig_type=std_logic lab=fsb}
T {2 um} 305 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 630 0 0 {name=Cw_clk value=1f}
C {devices/lab_pin.sym} 400 600 0 0 {name=l45 sig_type=std_logic lab=clk}
T {8 um to tail and precharge} 405 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 500 630 0 0 {name=Cw_tail value=0.3f}
C {devices/lab_pin.sym} 500 600 0 0 {name=l46 sig_type=std_logic lab=tail}
T {2 um} 505 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 630 0 0 {name=Cw_xp value=0.5f}
C {devices/lab_pin.sym} 600 600 0 0 {name=l47 sig_type=std_logic lab=xp}
T {2 um} 605 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 700 630 0 0 {name=Cw_xn value=0.5f}
C {devices/lab_pin.sym} 700 600 0 0 {name=l48 sig_type=std_logic lab=xn}
T {2 um} 705 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 630 0 0 {name=Cw_outp value=1f}
C {devices/lab_pin.sym} 800 600 0 0 {name=l49 sig_type=std_logic lab=outp}
T {3 um to latch} 805 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 630 0 0 {name=Cw_outn value=1f}
C {devices/lab_pin.sym} 900 600 0 0 {name=l50 sig_type=std_logic lab=outn}
T {3 um to latch} 905 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 1000 630 0 0 {name=Cw_q value=0.8f}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l51 sig_type=std_logic lab=q}
T {5 um} 1005 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 1100 630 0 0 {name=Cw_qb value=0.8f}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l52 sig_type=std_logic lab=qb}
T {5 um} 1105 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 1200 630 0 0 {name=Cw_sq value=0.1f}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l53 sig_type=std_logic lab=sq}
T {diffusion} 1205 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 1300 630 0 0 {name=Cw_sqb value=0.1f}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l54 sig_type=std_logic lab=sqb}
T {diffusion} 1305 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 1400 630 0 0 {name=Cw_alias value=2f}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l55 sig_type=std_logic lab=alias}
T {12 um to pin} 1405 680 0 0 0.12 0.12 {}
C {devices/capa.sym} 1500 630 0 0 {name=Cw_aliasb value=0.3f}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l56 sig_type=std_logic lab=aliasb}
T {stub} 1505 680 0 0 0.12 0.12 {}
