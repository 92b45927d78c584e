v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 190 0 0 {name=p3 lab=fs}
C {devices/opin.sym} 4780 830 0 0 {name=p4 lab=ref}
C {devices/opin.sym} 4780 190 0 0 {name=p5 lab=strobe_early}
C {devices/opin.sym} 4780 1470 0 0 {name=p6 lab=strobe_late}
T {hasp_div5: fs divided by 5 into ref, with strobes one fs period either side} -300 -320 0 0 0.5 0.5 {}
T {Wire loads are estimated from the cell's floorplan sketch. Every transistor carries the kit's junction areas.} -300 -260 0 0 0.25 0.25 {}
T {clock buffer} -60 -120 0 0 0.35 0.35 {}
T {The flip-flops are clocked by fsb, so they capture on the falling fs edge.} -60 -80 0 0 0.2 0.2 {}
N -60 -30 260 -30 {}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=vddd}
N -60 430 260 430 {}
C {devices/lab_pin.sym} -60 430 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 0 -20 400 {}
N 20 30 20 370 {}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2x: drives 12 pass gates} 30 25 0 0 0.2 0.2 {}
T {2x: drives 12 pass gates} 30 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 0 180 400 {}
N 220 30 220 370 {}
C {devices/lab_pin.sym} 220 0 0 1 {name=l5 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l6 sig_type=std_logic lab=vss}
T {2x: drives 12 pass gates} 230 25 0 0 0.2 0.2 {}
T {2x: drives 12 pass gates} 230 320 0 0 0.2 0.2 {}
N -100 190 -20 190 {}
N 20 190 180 190 {}
N 100 190 100 280 {}
C {devices/lab_pin.sym} 100 280 3 0 {name=l7 sig_type=std_logic lab=fsb}
N 220 190 320 190 {}
C {devices/lab_pin.sym} 320 190 0 1 {name=l8 sig_type=std_logic lab=fsi}
T {next state, d0 = nor(q1, q2)} 420 -120 0 0 0.35 0.35 {}
N 420 -30 740 -30 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=vddd}
N 420 430 740 430 {}
C {devices/lab_pin.sym} 420 430 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 0 0 1 {name=l11 sig_type=std_logic lab=vddd}
T {2x stack of 0.84} 550 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 100 0 1 {name=l12 sig_type=std_logic lab=vddd}
T {2x stack of 0.84} 550 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 400 0 1 {name=l13 sig_type=std_logic lab=vss}
T {min, feeds one pass gate} 550 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 400 0 1 {name=l14 sig_type=std_logic lab=vss}
T {min, feeds one pass gate} 710 470 0 0 0.2 0.2 {}
N 540 30 540 70 {}
C {devices/lab_wire.sym} 540 50 0 0 {name=l15 sig_type=std_logic lab=d0_p}
N 540 130 540 370 {}
N 540 190 700 190 {}
N 700 190 700 370 {}
N 700 190 870 190 {}
C {devices/lab_wire.sym} 790 190 0 0 {name=l16 sig_type=std_logic lab=d0}
N 460 0 500 0 {}
N 460 0 460 400 {}
N 460 400 500 400 {}
N 400 160 460 160 {}
C {devices/lab_pin.sym} 400 160 0 0 {name=l17 sig_type=std_logic lab=q1}
N 480 100 500 100 {}
N 480 100 480 300 {}
N 480 300 640 300 {}
N 640 300 640 400 {}
N 640 400 660 400 {}
N 400 220 480 220 {}
C {devices/lab_pin.sym} 400 220 0 0 {name=l18 sig_type=std_logic lab=q2}
T {counter q0 q1 q2: 000 100 110 011 001} 820 -200 0 0 0.35 0.35 {}
T {flip-flop q0} 820 -120 0 0 0.35 0.35 {}
N 820 -30 1700 -30 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=vddd}
N 820 430 1700 430 {}
C {devices/lab_pin.sym} 820 430 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 3 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 1 1 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 870 140 870 240 {}
N 930 140 930 240 {}
C {devices/lab_pin.sym} 900 100 1 0 {name=l21 sig_type=std_logic lab=fsb}
C {devices/lab_pin.sym} 900 140 3 0 {name=l22 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 900 240 1 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 280 3 0 {name=l24 sig_type=std_logic lab=fsi}
T {min pass gate} 940 95 0 0 0.2 0.2 {}
T {min pass gate} 940 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 0 1120 400 {}
N 1160 30 1160 370 {}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l25 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l26 sig_type=std_logic lab=vss}
T {min, storage node} 1170 25 0 0 0.2 0.2 {}
T {min, storage node} 1170 320 0 0 0.2 0.2 {}
N 930 190 1120 190 {}
C {devices/lab_wire.sym} 1060 190 0 0 {name=l27 sig_type=std_logic lab=f0_m}
C {sky130_fd_pr/pfet_01v8.sym} 1380 120 3 1 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 260 1 1 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1350 140 1350 240 {}
N 1410 140 1410 240 {}
C {devices/lab_pin.sym} 1380 100 1 0 {name=l28 sig_type=std_logic lab=fsi}
C {devices/lab_pin.sym} 1380 140 3 0 {name=l29 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1380 240 1 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 280 3 0 {name=l31 sig_type=std_logic lab=fsb}
T {min pass gate} 1420 95 0 0 0.2 0.2 {}
T {min pass gate} 1420 265 0 0 0.2 0.2 {}
N 1160 190 1350 190 {}
C {devices/lab_wire.sym} 1210 190 0 0 {name=l32 sig_type=std_logic lab=f0_mb}
N 1280 190 1280 640 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 0 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 400 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 0 1600 400 {}
N 1640 30 1640 370 {}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l33 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l34 sig_type=std_logic lab=vss}
T {min, storage node} 1650 25 0 0 0.2 0.2 {}
T {min, storage node} 1650 320 0 0 0.2 0.2 {}
N 1410 190 1600 190 {}
C {devices/lab_wire.sym} 1540 190 0 0 {name=l35 sig_type=std_logic lab=f0_s}
N 1640 190 1800 190 {}
N 1760 190 1760 640 {}
N 940 610 1800 610 {}
C {devices/lab_pin.sym} 940 610 0 0 {name=l36 sig_type=std_logic lab=vddd}
N 940 1070 1800 1070 {}
C {devices/lab_pin.sym} 940 1070 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 1 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 1 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1280 640 1280 1040 {}
N 1240 670 1240 1010 {}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l38 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l39 sig_type=std_logic lab=vss}
T {min keeper} 1290 665 0 0 0.2 0.2 {}
T {min keeper} 1290 960 0 0 0.2 0.2 {}
N 1240 830 1050 830 {}
C {devices/lab_wire.sym} 1150 830 0 0 {name=l40 sig_type=std_logic lab=f0_mk}
C {sky130_fd_pr/pfet_01v8.sym} 1020 760 1 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 900 3 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 990 780 990 880 {}
N 1050 780 1050 880 {}
C {devices/lab_pin.sym} 1020 740 1 0 {name=l41 sig_type=std_logic lab=fsi}
C {devices/lab_pin.sym} 1020 780 3 0 {name=l42 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1020 880 1 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 920 3 0 {name=l44 sig_type=std_logic lab=fsb}
T {min keeper gate} 1060 735 0 0 0.2 0.2 {}
T {min keeper gate} 1060 905 0 0 0.2 0.2 {}
N 990 780 990 190 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 640 0 1 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1040 0 1 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1760 640 1760 1040 {}
N 1720 670 1720 1010 {}
C {devices/lab_pin.sym} 1720 640 0 0 {name=l45 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1720 1040 0 0 {name=l46 sig_type=std_logic lab=vss}
T {min keeper} 1770 665 0 0 0.2 0.2 {}
T {min keeper} 1770 960 0 0 0.2 0.2 {}
N 1720 830 1530 830 {}
C {devices/lab_wire.sym} 1630 830 0 0 {name=l47 sig_type=std_logic lab=q0b}
C {sky130_fd_pr/pfet_01v8.sym} 1500 760 1 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 3 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1470 780 1470 880 {}
N 1530 780 1530 880 {}
C {devices/lab_pin.sym} 1500 740 1 0 {name=l48 sig_type=std_logic lab=fsb}
C {devices/lab_pin.sym} 1500 780 3 0 {name=l49 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1500 880 1 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 920 3 0 {name=l51 sig_type=std_logic lab=fsi}
T {min keeper gate} 1540 735 0 0 0.2 0.2 {}
T {min keeper gate} 1540 905 0 0 0.2 0.2 {}
N 1470 780 1470 190 {}
N 1800 190 1950 190 {}
N 1900 190 1900 300 {}
C {devices/lab_pin.sym} 1900 300 3 0 {name=l52 sig_type=std_logic lab=q0}
T {flip-flop q1} 1900 -120 0 0 0.35 0.35 {}
N 1900 -30 2780 -30 {}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l53 sig_type=std_logic lab=vddd}
N 1900 430 2780 430 {}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1980 120 3 1 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 260 1 1 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1950 140 1950 240 {}
N 2010 140 2010 240 {}
C {devices/lab_pin.sym} 1980 100 1 0 {name=l55 sig_type=std_logic lab=fsb}
C {devices/lab_pin.sym} 1980 140 3 0 {name=l56 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1980 240 1 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 280 3 0 {name=l58 sig_type=std_logic lab=fsi}
T {min pass gate} 2020 95 0 0 0.2 0.2 {}
T {min pass gate} 2020 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 0 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 400 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2200 0 2200 400 {}
N 2240 30 2240 370 {}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l59 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2240 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {min, storage node} 2250 25 0 0 0.2 0.2 {}
T {min, storage node} 2250 320 0 0 0.2 0.2 {}
N 2010 190 2200 190 {}
C {devices/lab_wire.sym} 2140 190 0 0 {name=l61 sig_type=std_logic lab=f1_m}
C {sky130_fd_pr/pfet_01v8.sym} 2460 120 3 1 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 260 1 1 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2430 140 2430 240 {}
N 2490 140 2490 240 {}
C {devices/lab_pin.sym} 2460 100 1 0 {name=l62 sig_type=std_logic lab=fsi}
C {devices/lab_pin.sym} 2460 140 3 0 {name=l63 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2460 240 1 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 280 3 0 {name=l65 sig_type=std_logic lab=fsb}
T {min pass gate} 2500 95 0 0 0.2 0.2 {}
T {min pass gate} 2500 265 0 0 0.2 0.2 {}
N 2240 190 2430 190 {}
C {devices/lab_wire.sym} 2290 190 0 0 {name=l66 sig_type=std_logic lab=f1_mb}
N 2360 190 2360 640 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2680 0 2680 400 {}
N 2720 30 2720 370 {}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l67 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {min, storage node} 2730 25 0 0 0.2 0.2 {}
T {min, storage node} 2730 320 0 0 0.2 0.2 {}
N 2490 190 2680 190 {}
C {devices/lab_wire.sym} 2620 190 0 0 {name=l69 sig_type=std_logic lab=f1_s}
N 2720 190 2880 190 {}
N 2840 190 2840 640 {}
N 2020 610 2880 610 {}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l70 sig_type=std_logic lab=vddd}
N 2020 1070 2880 1070 {}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 640 0 1 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1040 0 1 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2360 640 2360 1040 {}
N 2320 670 2320 1010 {}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l72 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2320 1040 0 0 {name=l73 sig_type=std_logic lab=vss}
T {min keeper} 2370 665 0 0 0.2 0.2 {}
T {min keeper} 2370 960 0 0 0.2 0.2 {}
N 2320 830 2130 830 {}
C {devices/lab_wire.sym} 2230 830 0 0 {name=l74 sig_type=std_logic lab=f1_mk}
C {sky130_fd_pr/pfet_01v8.sym} 2100 760 1 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 3 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2070 780 2070 880 {}
N 2130 780 2130 880 {}
C {devices/lab_pin.sym} 2100 740 1 0 {name=l75 sig_type=std_logic lab=fsi}
C {devices/lab_pin.sym} 2100 780 3 0 {name=l76 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2100 880 1 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 920 3 0 {name=l78 sig_type=std_logic lab=fsb}
T {min keeper gate} 2140 735 0 0 0.2 0.2 {}
T {min keeper gate} 2140 905 0 0 0.2 0.2 {}
N 2070 780 2070 190 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 640 0 1 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1040 0 1 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2840 640 2840 1040 {}
N 2800 670 2800 1010 {}
C {devices/lab_pin.sym} 2800 640 0 0 {name=l79 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2800 1040 0 0 {name=l80 sig_type=std_logic lab=vss}
T {min keeper} 2850 665 0 0 0.2 0.2 {}
T {min keeper} 2850 960 0 0 0.2 0.2 {}
N 2800 830 2610 830 {}
C {devices/lab_wire.sym} 2710 830 0 0 {name=l81 sig_type=std_logic lab=q1b}
C {sky130_fd_pr/pfet_01v8.sym} 2580 760 1 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 900 3 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2550 780 2550 880 {}
N 2610 780 2610 880 {}
C {devices/lab_pin.sym} 2580 740 1 0 {name=l82 sig_type=std_logic lab=fsb}
C {devices/lab_pin.sym} 2580 780 3 0 {name=l83 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2580 880 1 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 920 3 0 {name=l85 sig_type=std_logic lab=fsi}
T {min keeper gate} 2620 735 0 0 0.2 0.2 {}
T {min keeper gate} 2620 905 0 0 0.2 0.2 {}
N 2550 780 2550 190 {}
N 2880 190 3030 190 {}
N 2980 190 2980 300 {}
C {devices/lab_pin.sym} 2980 300 3 0 {name=l86 sig_type=std_logic lab=q1}
N 2760 830 2760 960 {}
C {devices/lab_pin.sym} 2760 960 3 0 {name=l87 sig_type=std_logic lab=q1b}
T {flip-flop q2} 2980 -120 0 0 0.35 0.35 {}
N 2980 -30 3860 -30 {}
C {devices/lab_pin.sym} 2980 -30 0 0 {name=l88 sig_type=std_logic lab=vddd}
N 2980 430 3860 430 {}
C {devices/lab_pin.sym} 2980 430 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3060 120 3 1 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3060 260 1 1 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3030 140 3030 240 {}
N 3090 140 3090 240 {}
C {devices/lab_pin.sym} 3060 100 1 0 {name=l90 sig_type=std_logic lab=fsb}
C {devices/lab_pin.sym} 3060 140 3 0 {name=l91 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 3060 240 1 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 280 3 0 {name=l93 sig_type=std_logic lab=fsi}
T {min pass gate} 3100 95 0 0 0.2 0.2 {}
T {min pass gate} 3100 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 400 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3280 0 3280 400 {}
N 3320 30 3320 370 {}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l94 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 3320 400 0 1 {name=l95 sig_type=std_logic lab=vss}
T {min, storage node} 3330 25 0 0 0.2 0.2 {}
T {min, storage node} 3330 320 0 0 0.2 0.2 {}
N 3090 190 3280 190 {}
C {devices/lab_wire.sym} 3220 190 0 0 {name=l96 sig_type=std_logic lab=f2_m}
C {sky130_fd_pr/pfet_01v8.sym} 3540 120 3 1 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3540 260 1 1 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3510 140 3510 240 {}
N 3570 140 3570 240 {}
C {devices/lab_pin.sym} 3540 100 1 0 {name=l97 sig_type=std_logic lab=fsi}
C {devices/lab_pin.sym} 3540 140 3 0 {name=l98 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 3540 240 1 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 280 3 0 {name=l100 sig_type=std_logic lab=fsb}
T {min pass gate} 3580 95 0 0 0.2 0.2 {}
T {min pass gate} 3580 265 0 0 0.2 0.2 {}
N 3320 190 3510 190 {}
C {devices/lab_wire.sym} 3370 190 0 0 {name=l101 sig_type=std_logic lab=f2_mb}
N 3440 190 3440 640 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 0 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3780 400 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3760 0 3760 400 {}
N 3800 30 3800 370 {}
C {devices/lab_pin.sym} 3800 0 0 1 {name=l102 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 3800 400 0 1 {name=l103 sig_type=std_logic lab=vss}
T {min, storage node} 3810 25 0 0 0.2 0.2 {}
T {min, storage node} 3810 320 0 0 0.2 0.2 {}
N 3570 190 3760 190 {}
C {devices/lab_wire.sym} 3700 190 0 0 {name=l104 sig_type=std_logic lab=f2_s}
N 3800 190 3960 190 {}
N 3920 190 3920 640 {}
N 3100 610 3960 610 {}
C {devices/lab_pin.sym} 3100 610 0 0 {name=l105 sig_type=std_logic lab=vddd}
N 3100 1070 3960 1070 {}
C {devices/lab_pin.sym} 3100 1070 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3420 640 0 1 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 1040 0 1 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3440 640 3440 1040 {}
N 3400 670 3400 1010 {}
C {devices/lab_pin.sym} 3400 640 0 0 {name=l107 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 3400 1040 0 0 {name=l108 sig_type=std_logic lab=vss}
T {min keeper} 3450 665 0 0 0.2 0.2 {}
T {min keeper} 3450 960 0 0 0.2 0.2 {}
N 3400 830 3210 830 {}
C {devices/lab_wire.sym} 3310 830 0 0 {name=l109 sig_type=std_logic lab=f2_mk}
C {sky130_fd_pr/pfet_01v8.sym} 3180 760 1 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3180 900 3 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3150 780 3150 880 {}
N 3210 780 3210 880 {}
C {devices/lab_pin.sym} 3180 740 1 0 {name=l110 sig_type=std_logic lab=fsi}
C {devices/lab_pin.sym} 3180 780 3 0 {name=l111 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 3180 880 1 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 920 3 0 {name=l113 sig_type=std_logic lab=fsb}
T {min keeper gate} 3220 735 0 0 0.2 0.2 {}
T {min keeper gate} 3220 905 0 0 0.2 0.2 {}
N 3150 780 3150 190 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 640 0 1 {name=M53 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1040 0 1 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3920 640 3920 1040 {}
N 3880 670 3880 1010 {}
C {devices/lab_pin.sym} 3880 640 0 0 {name=l114 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 3880 1040 0 0 {name=l115 sig_type=std_logic lab=vss}
T {min keeper} 3930 665 0 0 0.2 0.2 {}
T {min keeper} 3930 960 0 0 0.2 0.2 {}
N 3880 830 3690 830 {}
C {devices/lab_wire.sym} 3790 830 0 0 {name=l116 sig_type=std_logic lab=q2b}
C {sky130_fd_pr/pfet_01v8.sym} 3660 760 1 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3660 900 3 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3630 780 3630 880 {}
N 3690 780 3690 880 {}
C {devices/lab_pin.sym} 3660 740 1 0 {name=l117 sig_type=std_logic lab=fsb}
C {devices/lab_pin.sym} 3660 780 3 0 {name=l118 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 3660 880 1 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3660 920 3 0 {name=l120 sig_type=std_logic lab=fsi}
T {min keeper gate} 3700 735 0 0 0.2 0.2 {}
T {min keeper gate} 3700 905 0 0 0.2 0.2 {}
N 3630 780 3630 190 {}
N 3960 190 4020 190 {}
C {devices/lab_pin.sym} 4020 190 0 1 {name=l121 sig_type=std_logic lab=q2}
T {decode, the same gate pair on every output to match the delays} 4180 -200 0 0 0.35 0.35 {}
T {strobe_early, state 100} 4180 -120 0 0 0.3 0.3 {}
N 4180 -30 4720 -30 {}
C {devices/lab_pin.sym} 4180 -30 0 0 {name=l122 sig_type=std_logic lab=vddd}
N 4180 430 4720 430 {}
C {devices/lab_pin.sym} 4180 430 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 0 0 0 {name=M57 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l124 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 4330 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 0 0 0 {name=M58 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 0 0 1 {name=l125 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 4490 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 320 0 0 {name=M59 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 320 0 1 {name=l126 sig_type=std_logic lab=vss}
T {2x: series pair} 4330 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 400 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 400 0 1 {name=l127 sig_type=std_logic lab=vss}
T {2x: series pair} 4330 440 0 0 0.2 0.2 {}
N 4280 0 4280 320 {}
N 4200 160 4280 160 {}
C {devices/lab_pin.sym} 4200 160 0 0 {name=l128 sig_type=std_logic lab=q0}
N 4200 240 4400 240 {}
N 4400 240 4400 0 {}
N 4400 0 4440 0 {}
N 4240 240 4240 400 {}
N 4240 400 4280 400 {}
C {devices/lab_pin.sym} 4200 240 0 0 {name=l129 sig_type=std_logic lab=q1b}
N 4320 30 4320 290 {}
N 4480 30 4480 190 {}
N 4320 190 4480 190 {}
N 4320 350 4320 370 {}
C {devices/lab_wire.sym} 4320 360 0 0 {name=l130 sig_type=std_logic lab=strobe_early_n}
N 4480 190 4620 190 {}
C {devices/lab_wire.sym} 4550 190 0 0 {name=l131 sig_type=std_logic lab=strobe_early_b}
C {sky130_fd_pr/pfet_01v8.sym} 4640 0 0 0 {name=M61 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4640 400 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4620 0 4620 400 {}
N 4660 30 4660 370 {}
C {devices/lab_pin.sym} 4660 0 0 1 {name=l132 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 4660 400 0 1 {name=l133 sig_type=std_logic lab=vss}
T {2x: 20 fF wire and gates} 4670 25 0 0 0.2 0.2 {}
T {2x: 20 fF wire and gates} 4670 320 0 0 0.2 0.2 {}
N 4660 190 4780 190 {}
T {ref, state 110} 4180 520 0 0 0.3 0.3 {}
N 4180 610 4720 610 {}
C {devices/lab_pin.sym} 4180 610 0 0 {name=l134 sig_type=std_logic lab=vddd}
N 4180 1070 4720 1070 {}
C {devices/lab_pin.sym} 4180 1070 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 640 0 0 {name=M63 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 640 0 1 {name=l136 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 4330 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 640 0 0 {name=M64 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 640 0 1 {name=l137 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 4490 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 960 0 0 {name=M65 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 960 0 1 {name=l138 sig_type=std_logic lab=vss}
T {2x: series pair} 4330 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1040 0 0 {name=M66 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1040 0 1 {name=l139 sig_type=std_logic lab=vss}
T {2x: series pair} 4330 1080 0 0 0.2 0.2 {}
N 4280 640 4280 960 {}
N 4200 800 4280 800 {}
C {devices/lab_pin.sym} 4200 800 0 0 {name=l140 sig_type=std_logic lab=q0}
N 4200 880 4400 880 {}
N 4400 880 4400 640 {}
N 4400 640 4440 640 {}
N 4240 880 4240 1040 {}
N 4240 1040 4280 1040 {}
C {devices/lab_pin.sym} 4200 880 0 0 {name=l141 sig_type=std_logic lab=q1}
N 4320 670 4320 930 {}
N 4480 670 4480 830 {}
N 4320 830 4480 830 {}
N 4320 990 4320 1010 {}
C {devices/lab_wire.sym} 4320 1000 0 0 {name=l142 sig_type=std_logic lab=ref_n}
N 4480 830 4620 830 {}
C {devices/lab_wire.sym} 4550 830 0 0 {name=l143 sig_type=std_logic lab=ref_b}
C {sky130_fd_pr/pfet_01v8.sym} 4640 640 0 0 {name=M67 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4640 1040 0 0 {name=M68 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4620 640 4620 1040 {}
N 4660 670 4660 1010 {}
C {devices/lab_pin.sym} 4660 640 0 1 {name=l144 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 4660 1040 0 1 {name=l145 sig_type=std_logic lab=vss}
T {3x: detector and logic clock} 4670 665 0 0 0.2 0.2 {}
T {3x: detector and logic clock} 4670 960 0 0 0.2 0.2 {}
N 4660 830 4780 830 {}
T {strobe_late, state 011} 4180 1160 0 0 0.3 0.3 {}
N 4180 1250 4720 1250 {}
C {devices/lab_pin.sym} 4180 1250 0 0 {name=l146 sig_type=std_logic lab=vddd}
N 4180 1710 4720 1710 {}
C {devices/lab_pin.sym} 4180 1710 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1280 0 0 {name=M69 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1280 0 1 {name=l148 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 4330 1305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 1280 0 0 {name=M70 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 1280 0 1 {name=l149 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 4490 1305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1600 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1600 0 1 {name=l150 sig_type=std_logic lab=vss}
T {2x: series pair} 4330 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1680 0 0 {name=M72 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1680 0 1 {name=l151 sig_type=std_logic lab=vss}
T {2x: series pair} 4330 1720 0 0 0.2 0.2 {}
N 4280 1280 4280 1600 {}
N 4200 1440 4280 1440 {}
C {devices/lab_pin.sym} 4200 1440 0 0 {name=l152 sig_type=std_logic lab=q1}
N 4200 1520 4400 1520 {}
N 4400 1520 4400 1280 {}
N 4400 1280 4440 1280 {}
N 4240 1520 4240 1680 {}
N 4240 1680 4280 1680 {}
C {devices/lab_pin.sym} 4200 1520 0 0 {name=l153 sig_type=std_logic lab=q2}
N 4320 1310 4320 1570 {}
N 4480 1310 4480 1470 {}
N 4320 1470 4480 1470 {}
N 4320 1630 4320 1650 {}
C {devices/lab_wire.sym} 4320 1640 0 0 {name=l154 sig_type=std_logic lab=strobe_late_n}
N 4480 1470 4620 1470 {}
C {devices/lab_wire.sym} 4550 1470 0 0 {name=l155 sig_type=std_logic lab=strobe_late_b}
C {sky130_fd_pr/pfet_01v8.sym} 4640 1280 0 0 {name=M73 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4640 1680 0 0 {name=M74 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4620 1280 4620 1680 {}
N 4660 1310 4660 1650 {}
C {devices/lab_pin.sym} 4660 1280 0 1 {name=l156 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 4660 1680 0 1 {name=l157 sig_type=std_logic lab=vss}
T {2x: 20 fF wire and gates} 4670 1305 0 0 0.2 0.2 {}
T {2x: 20 fF wire and gates} 4670 1600 0 0 0.2 0.2 {}
N 4660 1470 4780 1470 {}
T {estimated wire loads from the floorplan sketch, removed once the cell is drawn and extracted} -60 1300 0 0 0.35 0.35 {}
N -60 1590 2000 1590 {}
C {devices/lab_pin.sym} -60 1590 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1560 0 0 {name=Cw_fsb value=3f}
C {devices/lab_pin.sym} 0 1530 1 0 {name=l159 sig_type=std_logic lab=fsb}
T {clock trunk, 20 um} 25 1600 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1560 0 0 {name=Cw_fsi value=3f}
C {devices/lab_pin.sym} 200 1530 1 0 {name=l160 sig_type=std_logic lab=fsi}
T {clock trunk, 20 um} 225 1600 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1560 0 0 {name=Cw_d0 value=0.5f}
C {devices/lab_pin.sym} 400 1530 1 0 {name=l161 sig_type=std_logic lab=d0}
T {NOR to flip-flop, 3 um} 425 1600 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1560 0 0 {name=Cw_q0 value=1.5f}
C {devices/lab_pin.sym} 600 1530 1 0 {name=l162 sig_type=std_logic lab=q0}
T {next flip-flop and decode, 10 um} 625 1600 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1560 0 0 {name=Cw_q1 value=2f}
C {devices/lab_pin.sym} 800 1530 1 0 {name=l163 sig_type=std_logic lab=q1}
T {flip-flop, NOR and decode, 13 um} 825 1600 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1560 0 0 {name=Cw_q2 value=1.5f}
C {devices/lab_pin.sym} 1000 1530 1 0 {name=l164 sig_type=std_logic lab=q2}
T {next flip-flop and decode, 10 um} 1025 1600 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1560 0 0 {name=Cw_q1b value=1f}
C {devices/lab_pin.sym} 1200 1530 1 0 {name=l165 sig_type=std_logic lab=q1b}
T {to the strobe_early gate, 7 um} 1225 1600 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 1560 0 0 {name=Cw_strobe_early value=4f}
C {devices/lab_pin.sym} 1400 1530 1 0 {name=l166 sig_type=std_logic lab=strobe_early}
T {to the cell edge, 25 um} 1425 1600 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1560 0 0 {name=Cw_ref value=4f}
C {devices/lab_pin.sym} 1600 1530 1 0 {name=l167 sig_type=std_logic lab=ref}
T {to the cell edge, 25 um} 1625 1600 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 1560 0 0 {name=Cw_strobe_late value=4f}
C {devices/lab_pin.sym} 1800 1530 1 0 {name=l168 sig_type=std_logic lab=strobe_late}
T {to the cell edge, 25 um} 1825 1600 0 0 0.15 0.15 {}
