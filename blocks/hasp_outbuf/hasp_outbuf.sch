v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hasp_outbuf: ring phase to 50 fF clock output, with an isolated tap} -140 -300 0 0 0.4 0.4 {}
T {The first stage is the only load on the ring phase. The tap inverter hangs on n1, so a kick from the sampler or prescaler passes two stages before it reaches the ring.} -140 -260 0 0 0.2 0.2 {}
T {Wire loads Cw_ from the floorplan sketch, removed once the block is drawn} -140 600 0 0 0.2 0.2 {}
C {devices/iopin.sym} -140 -140 0 1 {name=p1 lab=vddd}
C {devices/iopin.sym} -140 140 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 900 0 0 0 {name=p4 lab=out}
C {devices/opin.sym} 420 360 0 0 {name=p5 lab=tap}
N -140 -140 860 -140 {lab=vddd}
N -140 140 860 140 {lab=vss}
N -120 0 -20 0 {lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2: equal-load rule input size} -20 -190 0 0 0.15 0.15 {}
T {M1: equal-load rule input size} -20 165 0 0 0.15 0.15 {}
N 20 -140 20 -90 {lab=vddd}
N 20 -60 50 -60 {lab=vddd}
N 50 -60 50 -140 {lab=vddd}
N -20 -60 -20 60 {lab=in}
N 20 -30 20 30 {lab=n1}
N 20 60 50 60 {lab=vss}
N 50 60 50 140 {lab=vss}
N 20 90 20 140 {lab=vss}
N 20 0 240 0 {lab=n1}
C {devices/lab_wire.sym} 190 0 0 0 {name=l3 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 260 -60 0 0 {name=M4 L=0.15 W=3.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=M3 L=0.15 W=1.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M4: taper x2.3, narrow p: delay balance} 240 -190 0 0 0.15 0.15 {}
T {M3: taper x2.3, wide n: rise/fall delay balance} 240 165 0 0 0.15 0.15 {}
N 280 -140 280 -90 {lab=vddd}
N 280 -60 310 -60 {lab=vddd}
N 310 -60 310 -140 {lab=vddd}
N 240 -60 240 60 {lab=n1}
N 280 -30 280 30 {lab=n2}
N 280 60 310 60 {lab=vss}
N 310 60 310 140 {lab=vss}
N 280 90 280 140 {lab=vss}
N 280 0 500 0 {lab=n2}
C {devices/lab_wire.sym} 450 0 0 0 {name=l4 sig_type=std_logic lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 0 {name=M6 L=0.15 W=7.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=M5 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M6: taper x2.3, wide p: delay balance} 500 -210 0 0 0.15 0.15 {}
T {M5: taper x2.3, narrow n: delay balance} 500 185 0 0 0.15 0.15 {}
N 540 -140 540 -90 {lab=vddd}
N 540 -60 570 -60 {lab=vddd}
N 570 -60 570 -140 {lab=vddd}
N 500 -60 500 60 {lab=n2}
N 540 -30 540 30 {lab=n3}
N 540 60 570 60 {lab=vss}
N 570 60 570 140 {lab=vss}
N 540 90 540 140 {lab=vss}
N 540 0 760 0 {lab=n3}
C {devices/lab_wire.sym} 710 0 0 0 {name=l5 sig_type=std_logic lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 780 -60 0 0 {name=M8 L=0.15 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=M7 L=0.15 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M8: 50 ps rise into 50 fF} 760 -190 0 0 0.15 0.15 {}
T {M7: 50 ps fall into 50 fF} 760 165 0 0 0.15 0.15 {}
N 800 -140 800 -90 {lab=vddd}
N 800 -60 830 -60 {lab=vddd}
N 830 -60 830 -140 {lab=vddd}
N 760 -60 760 60 {lab=n3}
N 800 -30 800 30 {lab=out}
N 800 60 830 60 {lab=vss}
N 830 60 830 140 {lab=vss}
N 800 90 800 140 {lab=vss}
N 800 0 900 0 {lab=out}
N 140 0 140 360 {lab=n1}
N 140 360 240 360 {lab=n1}
C {devices/lab_pin.sym} 200 220 0 0 {name=l1 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 200 500 0 0 {name=l2 sig_type=std_logic lab=vss}
N 200 220 440 220 {lab=vddd}
N 200 500 440 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=MTP L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 420 0 0 {name=MTN L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MTP: 2:1 p/n} 340 260 0 0 0.15 0.15 {}
T {MTN: sampler pair and 5 fF in 40 ps} 340 440 0 0 0.15 0.15 {}
N 280 220 280 270 {lab=vddd}
N 280 300 310 300 {lab=vddd}
N 310 300 310 220 {lab=vddd}
N 240 300 240 420 {lab=n1}
N 280 330 280 390 {lab=tap}
N 280 420 310 420 {lab=vss}
N 310 420 310 500 {lab=vss}
N 280 450 280 500 {lab=vss}
N 280 360 420 360 {lab=tap}
C {devices/capa.sym} -70 30 0 0 {name=Cw_in value=0.5f}
N -70 60 -70 140 {lab=vss}
T {2 um pin stub} -110 75 0 1 0.15 0.15 {}
C {devices/capa.sym} 100 30 0 0 {name=Cw_n1 value=0.6f}
N 100 60 100 140 {lab=vss}
T {4 um M1 to stage 2 and tap} 105 110 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 30 0 0 {name=Cw_n2 value=0.8f}
N 400 60 400 140 {lab=vss}
T {5 um M1} 405 110 0 0 0.15 0.15 {}
C {devices/capa.sym} 660 30 0 0 {name=Cw_n3 value=1.2f}
N 660 60 660 140 {lab=vss}
T {8 um M1} 665 110 0 0 0.15 0.15 {}
C {devices/capa.sym} 860 30 0 0 {name=Cw_out value=2f}
N 860 60 860 140 {lab=vss}
T {12 um M2 to pin} 865 110 0 0 0.15 0.15 {}
C {devices/capa.sym} 380 390 0 0 {name=Cw_tap value=0.5f}
N 380 420 380 500 {lab=vss}
T {3 um to pin} 385 470 0 0 0.15 0.15 {}
