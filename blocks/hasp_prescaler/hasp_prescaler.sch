v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hasp_prescaler: TSPC divide-by-16 of tap2 behind a header switch, clk_pre held low with cal = 0} -400 -560 0 0 0.4 0.4 {}
T {The input inverter stays on vddd ahead of the header, so the tap sees the same load with cal at 0 or 1. The TSPC PMOS bodies stay on vddd while vsw is switched.} -400 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=vddd}
C {devices/iopin.sym} -400 -360 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -260 0 0 {name=p4 lab=cal}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=clk_pre}
T {input inverter} -60 -220 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -60 -140 0 0 {name=l1 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} -60 140 0 0 {name=l2 sig_type=std_logic lab=vss}
N -60 -140 80 -140 {lab=vddd}
N -60 140 80 140 {lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=in}
N -60 0 -20 0 {lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MIP: small load on the tap} -20 -190 0 0 0.15 0.15 {}
T {MIN: small load on the tap} -20 165 0 0 0.15 0.15 {}
N 20 -140 20 -90 {lab=vddd}
N 20 -60 50 -60 {lab=vddd}
N 50 -60 50 -140 {lab=vddd}
N -20 -60 -20 60 {lab=in}
N 20 -30 20 30 {lab=ck0}
N 20 60 50 60 {lab=vss}
N 50 60 50 140 {lab=vss}
N 20 90 20 140 {lab=vss}
N 20 0 120 0 {lab=ck0}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=ck0}
T {header and its control} -60 220 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -60 260 0 0 {name=l5 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} -60 540 0 0 {name=l6 sig_type=std_logic lab=vss}
N -60 260 280 260 {lab=vddd}
N -60 540 280 540 {lab=vss}
C {devices/lab_pin.sym} -60 400 0 0 {name=l7 sig_type=std_logic lab=cal}
N -60 400 -20 400 {lab=cal}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MCP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MCP: static control: minimum} -20 230 0 0 0.15 0.15 {}
T {MCN: static control: minimum} -20 565 0 0 0.15 0.15 {}
N 20 260 20 310 {lab=vddd}
N 20 340 50 340 {lab=vddd}
N 50 340 50 260 {lab=vddd}
N -20 340 -20 460 {lab=cal}
N 20 370 20 430 {lab=calb}
N 20 460 50 460 {lab=vss}
N 50 460 50 540 {lab=vss}
N 20 490 20 540 {lab=vss}
N 20 400 180 400 {lab=calb}
C {devices/lab_wire.sym} 120 400 0 0 {name=l8 sig_type=std_logic lab=calb}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=MH L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MHD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MH: header, dips under 0.1 V at slow} 180 210 0 0 0.15 0.15 {}
T {MHD: holds the switched rail at 0 when off} 180 585 0 0 0.15 0.15 {}
N 220 260 220 310 {lab=vddd}
N 220 340 250 340 {lab=vddd}
N 250 340 250 260 {lab=vddd}
N 180 340 180 460 {lab=calb}
N 220 370 220 430 {lab=vsw}
N 220 460 250 460 {lab=vss}
N 250 460 250 540 {lab=vss}
N 220 490 220 540 {lab=vss}
N 220 400 320 400 {lab=vsw}
C {devices/lab_pin.sym} 320 400 0 1 {name=l9 sig_type=std_logic lab=vsw}
T {TSPC divide-by-2 stages, each clocked by the one before} 540 -420 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 540 -320 0 0 {name=l10 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 540 240 0 0 {name=l11 sig_type=std_logic lab=vss}
N 540 -320 2560 -320 {lab=vsw}
N 540 240 2560 240 {lab=vss}
T {stage 1} 580 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=M1P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M1P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1N1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -240 0 0 {name=M1P3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M1N2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=M1N3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -240 0 0 {name=M1P4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 1 {name=M1N4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 120 0 0 {name=M1N5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M1P1 to M1N5: TSPC, divides the top of band 15 at fast} 580 290 0 0 0.15 0.15 {}
N 620 -320 620 -270 {lab=vsw}
N 620 -240 650 -240 {lab=vddd}
C {devices/lab_pin.sym} 650 -240 0 1 {name=l12 sig_type=std_logic lab=vddd}
N 560 -240 580 -240 {lab=q1}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l13 sig_type=std_logic lab=q1}
N 620 -210 620 -180 {lab=s1a}
C {devices/lab_wire.sym} 620 -195 0 0 {name=l14 sig_type=std_logic lab=s1a}
N 620 -150 650 -150 {lab=vddd}
C {devices/lab_pin.sym} 650 -150 0 1 {name=l15 sig_type=std_logic lab=vddd}
N 560 -150 580 -150 {lab=ck0}
C {devices/lab_pin.sym} 560 -150 0 0 {name=l16 sig_type=std_logic lab=ck0}
N 620 -120 620 -30 {lab=a1}
N 560 0 580 0 {lab=q1}
C {devices/lab_pin.sym} 560 0 0 0 {name=l17 sig_type=std_logic lab=q1}
N 620 0 650 0 {lab=vss}
N 650 0 650 30 {lab=vss}
N 650 30 620 30 {lab=vss}
N 620 30 620 240 {lab=vss}
N 620 -60 700 -60 {lab=a1}
C {devices/lab_wire.sym} 670 -60 0 0 {name=l18 sig_type=std_logic lab=a1}
N 700 -60 700 0 {lab=a1}
N 700 0 740 0 {lab=a1}
N 780 -320 780 -270 {lab=vsw}
N 780 -240 810 -240 {lab=vddd}
C {devices/lab_pin.sym} 810 -240 0 1 {name=l19 sig_type=std_logic lab=vddd}
N 710 -240 740 -240 {lab=ck0}
C {devices/lab_pin.sym} 710 -240 0 0 {name=l20 sig_type=std_logic lab=ck0}
N 780 -210 780 -30 {lab=b1}
N 780 0 810 0 {lab=vss}
C {devices/lab_pin.sym} 810 0 0 1 {name=l21 sig_type=std_logic lab=vss}
N 780 30 780 90 {lab=s1b}
C {devices/lab_wire.sym} 780 60 0 0 {name=l22 sig_type=std_logic lab=s1b}
N 710 120 740 120 {lab=ck0}
C {devices/lab_pin.sym} 710 120 0 0 {name=l23 sig_type=std_logic lab=ck0}
N 780 120 810 120 {lab=vss}
N 810 120 810 150 {lab=vss}
N 810 150 780 150 {lab=vss}
N 780 150 780 240 {lab=vss}
N 780 -120 860 -120 {lab=b1}
C {devices/lab_wire.sym} 830 -120 0 0 {name=l24 sig_type=std_logic lab=b1}
N 860 -240 860 120 {lab=b1}
N 860 -240 900 -240 {lab=b1}
N 860 120 900 120 {lab=b1}
N 940 -320 940 -270 {lab=vsw}
N 940 -240 970 -240 {lab=vddd}
C {devices/lab_pin.sym} 970 -240 0 1 {name=l25 sig_type=std_logic lab=vddd}
N 940 -210 940 -30 {lab=q1}
N 940 0 910 0 {lab=vss}
C {devices/lab_pin.sym} 910 0 0 0 {name=l26 sig_type=std_logic lab=vss}
N 980 0 1010 0 {lab=ck0}
C {devices/lab_pin.sym} 1010 0 0 1 {name=l27 sig_type=std_logic lab=ck0}
N 940 30 940 90 {lab=s1c}
C {devices/lab_wire.sym} 940 60 0 0 {name=l28 sig_type=std_logic lab=s1c}
N 940 120 970 120 {lab=vss}
N 970 120 970 150 {lab=vss}
N 970 150 940 150 {lab=vss}
N 940 150 940 240 {lab=vss}
N 940 -120 1020 -120 {lab=q1}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l29 sig_type=std_logic lab=q1}
T {stage 2} 1100 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -240 0 0 {name=M2P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -150 0 0 {name=M2P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M2N1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -240 0 0 {name=M2P3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M2N2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 120 0 0 {name=M2N3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -240 0 0 {name=M2P4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 1 {name=M2N4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 0 {name=M2N5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2P1 to M2N5: as stage 1} 1100 290 0 0 0.15 0.15 {}
N 1140 -320 1140 -270 {lab=vsw}
N 1140 -240 1170 -240 {lab=vddd}
C {devices/lab_pin.sym} 1170 -240 0 1 {name=l30 sig_type=std_logic lab=vddd}
N 1080 -240 1100 -240 {lab=q2}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l31 sig_type=std_logic lab=q2}
N 1140 -210 1140 -180 {lab=s2a}
C {devices/lab_wire.sym} 1140 -195 0 0 {name=l32 sig_type=std_logic lab=s2a}
N 1140 -150 1170 -150 {lab=vddd}
C {devices/lab_pin.sym} 1170 -150 0 1 {name=l33 sig_type=std_logic lab=vddd}
N 1080 -150 1100 -150 {lab=q1}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l34 sig_type=std_logic lab=q1}
N 1140 -120 1140 -30 {lab=a2}
N 1080 0 1100 0 {lab=q2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l35 sig_type=std_logic lab=q2}
N 1140 0 1170 0 {lab=vss}
N 1170 0 1170 30 {lab=vss}
N 1170 30 1140 30 {lab=vss}
N 1140 30 1140 240 {lab=vss}
N 1140 -60 1220 -60 {lab=a2}
C {devices/lab_wire.sym} 1190 -60 0 0 {name=l36 sig_type=std_logic lab=a2}
N 1220 -60 1220 0 {lab=a2}
N 1220 0 1260 0 {lab=a2}
N 1300 -320 1300 -270 {lab=vsw}
N 1300 -240 1330 -240 {lab=vddd}
C {devices/lab_pin.sym} 1330 -240 0 1 {name=l37 sig_type=std_logic lab=vddd}
N 1230 -240 1260 -240 {lab=q1}
C {devices/lab_pin.sym} 1230 -240 0 0 {name=l38 sig_type=std_logic lab=q1}
N 1300 -210 1300 -30 {lab=b2}
N 1300 0 1330 0 {lab=vss}
C {devices/lab_pin.sym} 1330 0 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1300 30 1300 90 {lab=s2b}
C {devices/lab_wire.sym} 1300 60 0 0 {name=l40 sig_type=std_logic lab=s2b}
N 1230 120 1260 120 {lab=q1}
C {devices/lab_pin.sym} 1230 120 0 0 {name=l41 sig_type=std_logic lab=q1}
N 1300 120 1330 120 {lab=vss}
N 1330 120 1330 150 {lab=vss}
N 1330 150 1300 150 {lab=vss}
N 1300 150 1300 240 {lab=vss}
N 1300 -120 1380 -120 {lab=b2}
C {devices/lab_wire.sym} 1350 -120 0 0 {name=l42 sig_type=std_logic lab=b2}
N 1380 -240 1380 120 {lab=b2}
N 1380 -240 1420 -240 {lab=b2}
N 1380 120 1420 120 {lab=b2}
N 1460 -320 1460 -270 {lab=vsw}
N 1460 -240 1490 -240 {lab=vddd}
C {devices/lab_pin.sym} 1490 -240 0 1 {name=l43 sig_type=std_logic lab=vddd}
N 1460 -210 1460 -30 {lab=q2}
N 1460 0 1430 0 {lab=vss}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l44 sig_type=std_logic lab=vss}
N 1500 0 1530 0 {lab=q1}
C {devices/lab_pin.sym} 1530 0 0 1 {name=l45 sig_type=std_logic lab=q1}
N 1460 30 1460 90 {lab=s2c}
C {devices/lab_wire.sym} 1460 60 0 0 {name=l46 sig_type=std_logic lab=s2c}
N 1460 120 1490 120 {lab=vss}
N 1490 120 1490 150 {lab=vss}
N 1490 150 1460 150 {lab=vss}
N 1460 150 1460 240 {lab=vss}
N 1460 -120 1540 -120 {lab=q2}
C {devices/lab_pin.sym} 1540 -120 0 1 {name=l47 sig_type=std_logic lab=q2}
T {stage 3} 1620 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -240 0 0 {name=M3P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -150 0 0 {name=M3P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=M3N1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -240 0 0 {name=M3P3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M3N2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=M3N3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -240 0 0 {name=M3P4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 1 {name=M3N4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 120 0 0 {name=M3N5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M3P1 to M3N5: as stage 1} 1620 290 0 0 0.15 0.15 {}
N 1660 -320 1660 -270 {lab=vsw}
N 1660 -240 1690 -240 {lab=vddd}
C {devices/lab_pin.sym} 1690 -240 0 1 {name=l48 sig_type=std_logic lab=vddd}
N 1600 -240 1620 -240 {lab=q3}
C {devices/lab_pin.sym} 1600 -240 0 0 {name=l49 sig_type=std_logic lab=q3}
N 1660 -210 1660 -180 {lab=s3a}
C {devices/lab_wire.sym} 1660 -195 0 0 {name=l50 sig_type=std_logic lab=s3a}
N 1660 -150 1690 -150 {lab=vddd}
C {devices/lab_pin.sym} 1690 -150 0 1 {name=l51 sig_type=std_logic lab=vddd}
N 1600 -150 1620 -150 {lab=q2}
C {devices/lab_pin.sym} 1600 -150 0 0 {name=l52 sig_type=std_logic lab=q2}
N 1660 -120 1660 -30 {lab=a3}
N 1600 0 1620 0 {lab=q3}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l53 sig_type=std_logic lab=q3}
N 1660 0 1690 0 {lab=vss}
N 1690 0 1690 30 {lab=vss}
N 1690 30 1660 30 {lab=vss}
N 1660 30 1660 240 {lab=vss}
N 1660 -60 1740 -60 {lab=a3}
C {devices/lab_wire.sym} 1710 -60 0 0 {name=l54 sig_type=std_logic lab=a3}
N 1740 -60 1740 0 {lab=a3}
N 1740 0 1780 0 {lab=a3}
N 1820 -320 1820 -270 {lab=vsw}
N 1820 -240 1850 -240 {lab=vddd}
C {devices/lab_pin.sym} 1850 -240 0 1 {name=l55 sig_type=std_logic lab=vddd}
N 1750 -240 1780 -240 {lab=q2}
C {devices/lab_pin.sym} 1750 -240 0 0 {name=l56 sig_type=std_logic lab=q2}
N 1820 -210 1820 -30 {lab=b3}
N 1820 0 1850 0 {lab=vss}
C {devices/lab_pin.sym} 1850 0 0 1 {name=l57 sig_type=std_logic lab=vss}
N 1820 30 1820 90 {lab=s3b}
C {devices/lab_wire.sym} 1820 60 0 0 {name=l58 sig_type=std_logic lab=s3b}
N 1750 120 1780 120 {lab=q2}
C {devices/lab_pin.sym} 1750 120 0 0 {name=l59 sig_type=std_logic lab=q2}
N 1820 120 1850 120 {lab=vss}
N 1850 120 1850 150 {lab=vss}
N 1850 150 1820 150 {lab=vss}
N 1820 150 1820 240 {lab=vss}
N 1820 -120 1900 -120 {lab=b3}
C {devices/lab_wire.sym} 1870 -120 0 0 {name=l60 sig_type=std_logic lab=b3}
N 1900 -240 1900 120 {lab=b3}
N 1900 -240 1940 -240 {lab=b3}
N 1900 120 1940 120 {lab=b3}
N 1980 -320 1980 -270 {lab=vsw}
N 1980 -240 2010 -240 {lab=vddd}
C {devices/lab_pin.sym} 2010 -240 0 1 {name=l61 sig_type=std_logic lab=vddd}
N 1980 -210 1980 -30 {lab=q3}
N 1980 0 1950 0 {lab=vss}
C {devices/lab_pin.sym} 1950 0 0 0 {name=l62 sig_type=std_logic lab=vss}
N 2020 0 2050 0 {lab=q2}
C {devices/lab_pin.sym} 2050 0 0 1 {name=l63 sig_type=std_logic lab=q2}
N 1980 30 1980 90 {lab=s3c}
C {devices/lab_wire.sym} 1980 60 0 0 {name=l64 sig_type=std_logic lab=s3c}
N 1980 120 2010 120 {lab=vss}
N 2010 120 2010 150 {lab=vss}
N 2010 150 1980 150 {lab=vss}
N 1980 150 1980 240 {lab=vss}
N 1980 -120 2060 -120 {lab=q3}
C {devices/lab_pin.sym} 2060 -120 0 1 {name=l65 sig_type=std_logic lab=q3}
T {stage 4} 2140 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -240 0 0 {name=M4P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -150 0 0 {name=M4P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M4N1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -240 0 0 {name=M4P3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2320 0 0 0 {name=M4N2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2320 120 0 0 {name=M4N3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -240 0 0 {name=M4P4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 1 {name=M4N4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 120 0 0 {name=M4N5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M4P1 to M4N5: as stage 1} 2140 290 0 0 0.15 0.15 {}
N 2180 -320 2180 -270 {lab=vsw}
N 2180 -240 2210 -240 {lab=vddd}
C {devices/lab_pin.sym} 2210 -240 0 1 {name=l66 sig_type=std_logic lab=vddd}
N 2120 -240 2140 -240 {lab=q4}
C {devices/lab_pin.sym} 2120 -240 0 0 {name=l67 sig_type=std_logic lab=q4}
N 2180 -210 2180 -180 {lab=s4a}
C {devices/lab_wire.sym} 2180 -195 0 0 {name=l68 sig_type=std_logic lab=s4a}
N 2180 -150 2210 -150 {lab=vddd}
C {devices/lab_pin.sym} 2210 -150 0 1 {name=l69 sig_type=std_logic lab=vddd}
N 2120 -150 2140 -150 {lab=q3}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l70 sig_type=std_logic lab=q3}
N 2180 -120 2180 -30 {lab=a4}
N 2120 0 2140 0 {lab=q4}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l71 sig_type=std_logic lab=q4}
N 2180 0 2210 0 {lab=vss}
N 2210 0 2210 30 {lab=vss}
N 2210 30 2180 30 {lab=vss}
N 2180 30 2180 240 {lab=vss}
N 2180 -60 2260 -60 {lab=a4}
C {devices/lab_wire.sym} 2230 -60 0 0 {name=l72 sig_type=std_logic lab=a4}
N 2260 -60 2260 0 {lab=a4}
N 2260 0 2300 0 {lab=a4}
N 2340 -320 2340 -270 {lab=vsw}
N 2340 -240 2370 -240 {lab=vddd}
C {devices/lab_pin.sym} 2370 -240 0 1 {name=l73 sig_type=std_logic lab=vddd}
N 2270 -240 2300 -240 {lab=q3}
C {devices/lab_pin.sym} 2270 -240 0 0 {name=l74 sig_type=std_logic lab=q3}
N 2340 -210 2340 -30 {lab=b4}
N 2340 0 2370 0 {lab=vss}
C {devices/lab_pin.sym} 2370 0 0 1 {name=l75 sig_type=std_logic lab=vss}
N 2340 30 2340 90 {lab=s4b}
C {devices/lab_wire.sym} 2340 60 0 0 {name=l76 sig_type=std_logic lab=s4b}
N 2270 120 2300 120 {lab=q3}
C {devices/lab_pin.sym} 2270 120 0 0 {name=l77 sig_type=std_logic lab=q3}
N 2340 120 2370 120 {lab=vss}
N 2370 120 2370 150 {lab=vss}
N 2370 150 2340 150 {lab=vss}
N 2340 150 2340 240 {lab=vss}
N 2340 -120 2420 -120 {lab=b4}
C {devices/lab_wire.sym} 2390 -120 0 0 {name=l78 sig_type=std_logic lab=b4}
N 2420 -240 2420 120 {lab=b4}
N 2420 -240 2460 -240 {lab=b4}
N 2420 120 2460 120 {lab=b4}
N 2500 -320 2500 -270 {lab=vsw}
N 2500 -240 2530 -240 {lab=vddd}
C {devices/lab_pin.sym} 2530 -240 0 1 {name=l79 sig_type=std_logic lab=vddd}
N 2500 -210 2500 -30 {lab=q4}
N 2500 0 2470 0 {lab=vss}
C {devices/lab_pin.sym} 2470 0 0 0 {name=l80 sig_type=std_logic lab=vss}
N 2540 0 2570 0 {lab=q3}
C {devices/lab_pin.sym} 2570 0 0 1 {name=l81 sig_type=std_logic lab=q3}
N 2500 30 2500 90 {lab=s4c}
C {devices/lab_wire.sym} 2500 60 0 0 {name=l82 sig_type=std_logic lab=s4c}
N 2500 120 2530 120 {lab=vss}
N 2530 120 2530 150 {lab=vss}
N 2530 150 2500 150 {lab=vss}
N 2500 150 2500 240 {lab=vss}
N 2500 -120 2580 -120 {lab=q4}
C {devices/lab_pin.sym} 2580 -120 0 1 {name=l83 sig_type=std_logic lab=q4}
T {output gate on vddd, clk_pre = cal and not q4} 2680 -220 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2680 -120 0 0 {name=l84 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2680 240 0 0 {name=l85 sig_type=std_logic lab=vss}
N 2680 -120 2980 -120 {lab=vddd}
N 2680 240 2980 240 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -40 0 0 {name=MOP1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2780 50 0 1 {name=MOP2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 170 0 0 {name=MON1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 170 0 1 {name=MON2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MOP1, MOP2: series pair: 2x} 2820 -80 0 0 0.15 0.15 {}
T {MON1: holds clk_pre low with cal = 0} 2680 265 0 0 0.15 0.15 {}
T {MON2: 10 fF load in 100 ps} 2680 290 0 0 0.15 0.15 {}
N 2760 -120 2760 -70 {lab=vddd}
N 2760 -40 2790 -40 {lab=vddd}
N 2790 -40 2790 -70 {lab=vddd}
N 2790 -70 2760 -70 {lab=vddd}
N 2760 -10 2760 20 {lab=so}
C {devices/lab_wire.sym} 2760 5 0 0 {name=l86 sig_type=std_logic lab=so}
N 2760 50 2790 50 {lab=vddd}
N 2790 50 2790 -40 {lab=vddd}
N 2800 50 2830 50 {lab=q4}
C {devices/lab_pin.sym} 2830 50 0 1 {name=l87 sig_type=std_logic lab=q4}
N 2690 110 2720 110 {lab=calb}
C {devices/lab_pin.sym} 2690 110 0 0 {name=l88 sig_type=std_logic lab=calb}
N 2720 -40 2720 170 {lab=calb}
N 2760 80 2760 140 {lab=clk_pre}
N 2760 170 2790 170 {lab=vss}
N 2790 170 2790 200 {lab=vss}
N 2790 200 2760 200 {lab=vss}
N 2760 200 2760 240 {lab=vss}
N 2880 140 2880 110 {lab=clk_pre}
N 2880 170 2850 170 {lab=vss}
N 2850 170 2850 200 {lab=vss}
N 2850 200 2880 200 {lab=vss}
N 2880 200 2880 240 {lab=vss}
N 2920 170 2950 170 {lab=q4}
C {devices/lab_pin.sym} 2950 170 0 1 {name=l89 sig_type=std_logic lab=q4}
N 2760 110 2980 110 {lab=clk_pre}
C {devices/lab_pin.sym} 2980 110 0 1 {name=l90 sig_type=std_logic lab=clk_pre}
T {wire loads from the floorplan sketch, removed once the block is drawn} 540 400 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 540 520 0 0 {name=l91 sig_type=std_logic lab=vss}
N 540 520 3700 520 {lab=vss}
C {devices/capa.sym} 600 490 0 0 {name=Cw_in value=0.5f}
C {devices/lab_pin.sym} 600 460 0 0 {name=l92 sig_type=std_logic lab=in}
T {4 um from pin} 605 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 700 490 0 0 {name=Cw_ck0 value=1f}
C {devices/lab_pin.sym} 700 460 0 0 {name=l93 sig_type=std_logic lab=ck0}
T {8 um to first stage} 705 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 490 0 0 {name=Cw_cal value=1f}
C {devices/lab_pin.sym} 800 460 0 0 {name=l94 sig_type=std_logic lab=cal}
T {6 um from pin} 805 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 490 0 0 {name=Cw_calb value=1.5f}
C {devices/lab_pin.sym} 900 460 0 0 {name=l95 sig_type=std_logic lab=calb}
T {10 um to header and output gate} 905 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1000 490 0 0 {name=Cw_vsw value=4f}
C {devices/lab_pin.sym} 1000 460 0 0 {name=l96 sig_type=std_logic lab=vsw}
T {30 um switched rail} 1005 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1100 490 0 0 {name=Cw_a1 value=0.2f}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l97 sig_type=std_logic lab=a1}
T {inside stage} 1105 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1200 490 0 0 {name=Cw_b1 value=0.2f}
C {devices/lab_pin.sym} 1200 460 0 0 {name=l98 sig_type=std_logic lab=b1}
T {inside stage} 1205 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1300 490 0 0 {name=Cw_q1 value=0.8f}
C {devices/lab_pin.sym} 1300 460 0 0 {name=l99 sig_type=std_logic lab=q1}
T {to next stage} 1305 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1400 490 0 0 {name=Cw_s1a value=0.1f}
C {devices/lab_pin.sym} 1400 460 0 0 {name=l100 sig_type=std_logic lab=s1a}
T {diffusion} 1405 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1500 490 0 0 {name=Cw_s1b value=0.1f}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l101 sig_type=std_logic lab=s1b}
T {diffusion} 1505 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1600 490 0 0 {name=Cw_s1c value=0.1f}
C {devices/lab_pin.sym} 1600 460 0 0 {name=l102 sig_type=std_logic lab=s1c}
T {diffusion} 1605 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1700 490 0 0 {name=Cw_a2 value=0.2f}
C {devices/lab_pin.sym} 1700 460 0 0 {name=l103 sig_type=std_logic lab=a2}
T {inside stage} 1705 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1800 490 0 0 {name=Cw_b2 value=0.2f}
C {devices/lab_pin.sym} 1800 460 0 0 {name=l104 sig_type=std_logic lab=b2}
T {inside stage} 1805 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1900 490 0 0 {name=Cw_q2 value=0.8f}
C {devices/lab_pin.sym} 1900 460 0 0 {name=l105 sig_type=std_logic lab=q2}
T {to next stage} 1905 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 2000 490 0 0 {name=Cw_s2a value=0.1f}
C {devices/lab_pin.sym} 2000 460 0 0 {name=l106 sig_type=std_logic lab=s2a}
T {diffusion} 2005 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 2100 490 0 0 {name=Cw_s2b value=0.1f}
C {devices/lab_pin.sym} 2100 460 0 0 {name=l107 sig_type=std_logic lab=s2b}
T {diffusion} 2105 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 2200 490 0 0 {name=Cw_s2c value=0.1f}
C {devices/lab_pin.sym} 2200 460 0 0 {name=l108 sig_type=std_logic lab=s2c}
T {diffusion} 2205 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 2300 490 0 0 {name=Cw_a3 value=0.2f}
C {devices/lab_pin.sym} 2300 460 0 0 {name=l109 sig_type=std_logic lab=a3}
T {inside stage} 2305 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 2400 490 0 0 {name=Cw_b3 value=0.2f}
C {devices/lab_pin.sym} 2400 460 0 0 {name=l110 sig_type=std_logic lab=b3}
T {inside stage} 2405 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 2500 490 0 0 {name=Cw_q3 value=0.8f}
C {devices/lab_pin.sym} 2500 460 0 0 {name=l111 sig_type=std_logic lab=q3}
T {to next stage} 2505 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 2600 490 0 0 {name=Cw_s3a value=0.1f}
C {devices/lab_pin.sym} 2600 460 0 0 {name=l112 sig_type=std_logic lab=s3a}
T {diffusion} 2605 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 2700 490 0 0 {name=Cw_s3b value=0.1f}
C {devices/lab_pin.sym} 2700 460 0 0 {name=l113 sig_type=std_logic lab=s3b}
T {diffusion} 2705 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 2800 490 0 0 {name=Cw_s3c value=0.1f}
C {devices/lab_pin.sym} 2800 460 0 0 {name=l114 sig_type=std_logic lab=s3c}
T {diffusion} 2805 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 2900 490 0 0 {name=Cw_a4 value=0.2f}
C {devices/lab_pin.sym} 2900 460 0 0 {name=l115 sig_type=std_logic lab=a4}
T {inside stage} 2905 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 3000 490 0 0 {name=Cw_b4 value=0.2f}
C {devices/lab_pin.sym} 3000 460 0 0 {name=l116 sig_type=std_logic lab=b4}
T {inside stage} 3005 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 3100 490 0 0 {name=Cw_q4 value=0.8f}
C {devices/lab_pin.sym} 3100 460 0 0 {name=l117 sig_type=std_logic lab=q4}
T {to the output gate} 3105 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 3200 490 0 0 {name=Cw_s4a value=0.1f}
C {devices/lab_pin.sym} 3200 460 0 0 {name=l118 sig_type=std_logic lab=s4a}
T {diffusion} 3205 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 3300 490 0 0 {name=Cw_s4b value=0.1f}
C {devices/lab_pin.sym} 3300 460 0 0 {name=l119 sig_type=std_logic lab=s4b}
T {diffusion} 3305 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 3400 490 0 0 {name=Cw_s4c value=0.1f}
C {devices/lab_pin.sym} 3400 460 0 0 {name=l120 sig_type=std_logic lab=s4c}
T {diffusion} 3405 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 3500 490 0 0 {name=Cw_so value=0.1f}
C {devices/lab_pin.sym} 3500 460 0 0 {name=l121 sig_type=std_logic lab=so}
T {diffusion} 3505 540 0 0 0.12 0.12 {}
C {devices/capa.sym} 3600 490 0 0 {name=Cw_clk_pre value=2f}
C {devices/lab_pin.sym} 3600 460 0 0 {name=l122 sig_type=std_logic lab=clk_pre}
T {12 um to pin} 3605 540 0 0 0.12 0.12 {}
