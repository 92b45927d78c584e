v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 190 0 0 {name=p3 lab=alias}
C {devices/ipin.sym} 2060 830 0 0 {name=p4 lab=div2}
C {devices/opin.sym} 3260 190 0 0 {name=p5 lab=fb}
T {hasp_aliasdiv: the sampled alias divided by 1 (div2 = 0) or 2 (div2 = 1) into fb} -300 -320 0 0 0.5 0.5 {}
T {Wire loads are estimated from the cell's floorplan sketch. Every transistor carries the kit's junction areas.} -300 -260 0 0 0.25 0.25 {}
T {alias buffer, also the flip-flop clock} -60 -120 0 0 0.35 0.35 {}
N -60 -30 260 -30 {}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=vddd}
N -60 430 260 430 {}
C {devices/lab_pin.sym} -60 430 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 0 -20 400 {}
N 20 30 20 370 {}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2x nmos: mobility} 30 25 0 0 0.2 0.2 {}
T {min input load} 30 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 0 180 400 {}
N 220 30 220 370 {}
C {devices/lab_pin.sym} 220 0 0 1 {name=l5 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l6 sig_type=std_logic lab=vss}
T {2x: clock and follow path} 230 25 0 0 0.2 0.2 {}
T {2x: clock and follow path} 230 320 0 0 0.2 0.2 {}
N -100 190 -20 190 {}
N 20 190 180 190 {}
N 100 190 100 280 {}
C {devices/lab_pin.sym} 100 280 3 0 {name=l7 sig_type=std_logic lab=alias_b}
N 220 190 320 190 {}
C {devices/lab_pin.sym} 320 190 0 1 {name=l8 sig_type=std_logic lab=clk}
T {toggle flip-flop, d = qb} 820 -120 0 0 0.35 0.35 {}
N 820 -30 1700 -30 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=vddd}
N 820 430 1700 430 {}
C {devices/lab_pin.sym} 820 430 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 3 1 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 1 1 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 870 140 870 240 {}
N 930 140 930 240 {}
C {devices/lab_pin.sym} 900 100 1 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 900 140 3 0 {name=l12 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 900 240 1 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 280 3 0 {name=l14 sig_type=std_logic lab=alias_b}
T {min pass gate} 940 95 0 0 0.2 0.2 {}
T {min pass gate} 940 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 0 1120 400 {}
N 1160 30 1160 370 {}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l15 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {min, storage node} 1170 25 0 0 0.2 0.2 {}
T {min, storage node} 1170 320 0 0 0.2 0.2 {}
N 930 190 1120 190 {}
C {devices/lab_wire.sym} 1060 190 0 0 {name=l17 sig_type=std_logic lab=t_m}
C {sky130_fd_pr/pfet_01v8.sym} 1380 120 3 1 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 260 1 1 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1350 140 1350 240 {}
N 1410 140 1410 240 {}
C {devices/lab_pin.sym} 1380 100 1 0 {name=l18 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 1380 140 3 0 {name=l19 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1380 240 1 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 280 3 0 {name=l21 sig_type=std_logic lab=clk}
T {min pass gate} 1420 95 0 0 0.2 0.2 {}
T {min pass gate} 1420 265 0 0 0.2 0.2 {}
N 1160 190 1350 190 {}
C {devices/lab_wire.sym} 1210 190 0 0 {name=l22 sig_type=std_logic lab=t_mb}
N 1280 190 1280 640 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 0 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 0 1600 400 {}
N 1640 30 1640 370 {}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l23 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {min, storage node} 1650 25 0 0 0.2 0.2 {}
T {min, storage node} 1650 320 0 0 0.2 0.2 {}
N 1410 190 1600 190 {}
C {devices/lab_wire.sym} 1540 190 0 0 {name=l25 sig_type=std_logic lab=t_s}
N 1640 190 1800 190 {}
N 1760 190 1760 640 {}
N 940 610 1800 610 {}
C {devices/lab_pin.sym} 940 610 0 0 {name=l26 sig_type=std_logic lab=vddd}
N 940 1070 1800 1070 {}
C {devices/lab_pin.sym} 940 1070 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 1 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1280 640 1280 1040 {}
N 1240 670 1240 1010 {}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l28 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l29 sig_type=std_logic lab=vss}
T {min keeper} 1290 665 0 0 0.2 0.2 {}
T {min keeper} 1290 960 0 0 0.2 0.2 {}
N 1240 830 1050 830 {}
C {devices/lab_wire.sym} 1150 830 0 0 {name=l30 sig_type=std_logic lab=t_mk}
C {sky130_fd_pr/pfet_01v8.sym} 1020 760 1 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 900 3 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 990 780 990 880 {}
N 1050 780 1050 880 {}
C {devices/lab_pin.sym} 1020 740 1 0 {name=l31 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 1020 780 3 0 {name=l32 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1020 880 1 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 920 3 0 {name=l34 sig_type=std_logic lab=clk}
T {min keeper gate} 1060 735 0 0 0.2 0.2 {}
T {min keeper gate} 1060 905 0 0 0.2 0.2 {}
N 990 780 990 190 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 640 0 1 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1040 0 1 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1760 640 1760 1040 {}
N 1720 670 1720 1010 {}
C {devices/lab_pin.sym} 1720 640 0 0 {name=l35 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1720 1040 0 0 {name=l36 sig_type=std_logic lab=vss}
T {min keeper} 1770 665 0 0 0.2 0.2 {}
T {min keeper} 1770 960 0 0 0.2 0.2 {}
N 1720 830 1530 830 {}
C {devices/lab_wire.sym} 1630 830 0 0 {name=l37 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 1500 760 1 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 3 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1470 780 1470 880 {}
N 1530 780 1530 880 {}
C {devices/lab_pin.sym} 1500 740 1 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1500 780 3 0 {name=l39 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1500 880 1 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 920 3 0 {name=l41 sig_type=std_logic lab=alias_b}
T {min keeper gate} 1540 735 0 0 0.2 0.2 {}
T {min keeper gate} 1540 905 0 0 0.2 0.2 {}
N 1470 780 1470 190 {}
N 1800 190 1900 190 {}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l42 sig_type=std_logic lab=q}
N 1600 830 1600 1140 {}
N 1600 1140 840 1140 {}
N 840 1140 840 190 {}
N 840 190 870 190 {}
T {follow path, two stages so that fb follows alias with the delay of the flip-flop path} 1040 1160 0 0 0.3 0.3 {}
N 1040 1250 1460 1250 {}
C {devices/lab_pin.sym} 1040 1250 0 0 {name=l43 sig_type=std_logic lab=vddd}
N 1040 1710 1460 1710 {}
C {devices/lab_pin.sym} 1040 1710 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1280 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1680 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 1280 1120 1680 {}
N 1160 1310 1160 1650 {}
C {devices/lab_pin.sym} 1160 1280 0 1 {name=l45 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1160 1680 0 1 {name=l46 sig_type=std_logic lab=vss}
T {min: delay match} 1170 1305 0 0 0.2 0.2 {}
T {min: delay match} 1170 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1280 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1680 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1360 1280 1360 1680 {}
N 1400 1310 1400 1650 {}
C {devices/lab_pin.sym} 1400 1280 0 1 {name=l47 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1400 1680 0 1 {name=l48 sig_type=std_logic lab=vss}
T {min: delay match} 1410 1305 0 0 0.2 0.2 {}
T {min: delay match} 1410 1600 0 0 0.2 0.2 {}
N 1040 1470 1120 1470 {}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l49 sig_type=std_logic lab=clk}
N 1160 1470 1360 1470 {}
C {devices/lab_wire.sym} 1260 1470 0 0 {name=l50 sig_type=std_logic lab=follow_b}
N 1400 1470 1500 1470 {}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l51 sig_type=std_logic lab=follow}
T {select, fb = alias / 2 when div2 = 1, else alias} 2100 -120 0 0 0.35 0.35 {}
N 2380 -30 2760 -30 {}
C {devices/lab_pin.sym} 2380 -30 0 0 {name=l52 sig_type=std_logic lab=vddd}
N 2380 430 2760 430 {}
C {devices/lab_pin.sym} 2380 430 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l54 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 2530 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 0 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l55 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 2690 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 320 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2x: series pair} 2530 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l57 sig_type=std_logic lab=vss}
T {2x: series pair} 2530 440 0 0 0.2 0.2 {}
N 2480 0 2480 320 {}
N 2400 160 2480 160 {}
C {devices/lab_pin.sym} 2400 160 0 0 {name=l58 sig_type=std_logic lab=div2}
N 2400 240 2600 240 {}
N 2600 240 2600 0 {}
N 2600 0 2640 0 {}
N 2440 240 2440 400 {}
N 2440 400 2480 400 {}
C {devices/lab_pin.sym} 2400 240 0 0 {name=l59 sig_type=std_logic lab=q}
N 2520 30 2520 290 {}
N 2680 30 2680 190 {}
N 2520 190 2680 190 {}
N 2520 350 2520 370 {}
C {devices/lab_wire.sym} 2520 360 0 0 {name=l60 sig_type=std_logic lab=pick_div_n}
N 2680 190 2800 190 {}
N 2800 190 2800 160 {}
N 2800 160 2860 160 {}
C {devices/lab_wire.sym} 2740 190 0 0 {name=l61 sig_type=std_logic lab=pick_div}
N 2100 610 2760 610 {}
C {devices/lab_pin.sym} 2100 610 0 0 {name=l62 sig_type=std_logic lab=vddd}
N 2100 1070 2760 1070 {}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 640 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1040 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2140 640 2140 1040 {}
N 2180 670 2180 1010 {}
C {devices/lab_pin.sym} 2180 640 0 1 {name=l64 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2180 1040 0 1 {name=l65 sig_type=std_logic lab=vss}
T {min, static select} 2190 665 0 0 0.2 0.2 {}
T {min, static select} 2190 960 0 0 0.2 0.2 {}
N 2060 830 2140 830 {}
N 2180 830 2300 830 {}
N 2300 830 2300 800 {}
N 2300 800 2400 800 {}
C {devices/lab_wire.sym} 2240 830 0 0 {name=l66 sig_type=std_logic lab=div2_b}
C {sky130_fd_pr/pfet_01v8.sym} 2500 640 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 640 0 1 {name=l67 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 2530 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 640 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 640 0 1 {name=l68 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 2690 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 960 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 960 0 1 {name=l69 sig_type=std_logic lab=vss}
T {2x: series pair} 2530 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1040 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1040 0 1 {name=l70 sig_type=std_logic lab=vss}
T {2x: series pair} 2530 1080 0 0 0.2 0.2 {}
N 2480 640 2480 960 {}
N 2400 800 2480 800 {}
N 2400 880 2600 880 {}
N 2600 880 2600 640 {}
N 2600 640 2640 640 {}
N 2440 880 2440 1040 {}
N 2440 1040 2480 1040 {}
C {devices/lab_pin.sym} 2400 880 0 0 {name=l71 sig_type=std_logic lab=follow}
N 2520 670 2520 930 {}
N 2680 670 2680 830 {}
N 2520 830 2680 830 {}
N 2520 990 2520 1010 {}
C {devices/lab_wire.sym} 2520 1000 0 0 {name=l72 sig_type=std_logic lab=pick_one_n}
N 2680 830 2830 830 {}
N 2830 830 2830 240 {}
N 2830 240 2860 240 {}
C {devices/lab_wire.sym} 2740 830 0 0 {name=l73 sig_type=std_logic lab=pick_one}
N 2840 -30 3220 -30 {}
C {devices/lab_pin.sym} 2840 -30 0 0 {name=l74 sig_type=std_logic lab=vddd}
N 2840 430 3220 430 {}
C {devices/lab_pin.sym} 2840 430 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2960 0 0 0 {name=M35 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 0 0 1 {name=l76 sig_type=std_logic lab=vddd}
T {4x: drives detector and logic} 2990 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 0 0 0 {name=M36 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l77 sig_type=std_logic lab=vddd}
T {4x: drives detector and logic} 3150 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 320 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 320 0 1 {name=l78 sig_type=std_logic lab=vss}
T {4x: drives detector and logic} 2990 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 400 0 0 {name=M38 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 400 0 1 {name=l79 sig_type=std_logic lab=vss}
T {4x: drives detector and logic} 2990 440 0 0 0.2 0.2 {}
N 2940 0 2940 320 {}
N 2860 160 2940 160 {}
N 2860 240 3060 240 {}
N 3060 240 3060 0 {}
N 3060 0 3100 0 {}
N 2900 240 2900 400 {}
N 2900 400 2940 400 {}
N 2980 30 2980 290 {}
N 3140 30 3140 190 {}
N 2980 190 3140 190 {}
N 2980 350 2980 370 {}
C {devices/lab_wire.sym} 2980 360 0 0 {name=l80 sig_type=std_logic lab=fb_n}
N 3140 190 3260 190 {}
T {estimated wire loads from the floorplan sketch, removed once the cell is drawn and extracted} -60 1900 0 0 0.35 0.35 {}
N -60 2190 1600 2190 {}
C {devices/lab_pin.sym} -60 2190 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2160 0 0 {name=Cw_clk value=2f}
C {devices/lab_pin.sym} 0 2130 1 0 {name=l82 sig_type=std_logic lab=clk}
T {buffer to flip-flop and follow path, 12 um} 25 2200 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2160 0 0 {name=Cw_alias_b value=2f}
C {devices/lab_pin.sym} 200 2130 1 0 {name=l83 sig_type=std_logic lab=alias_b}
T {buffer to flip-flop and follow path, 12 um} 225 2200 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 2160 0 0 {name=Cw_q value=1f}
C {devices/lab_pin.sym} 400 2130 1 0 {name=l84 sig_type=std_logic lab=q}
T {flip-flop to select and back, 7 um} 425 2200 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 2160 0 0 {name=Cw_qb value=1f}
C {devices/lab_pin.sym} 600 2130 1 0 {name=l85 sig_type=std_logic lab=qb}
T {flip-flop to select and back, 7 um} 625 2200 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 2160 0 0 {name=Cw_follow value=1f}
C {devices/lab_pin.sym} 800 2130 1 0 {name=l86 sig_type=std_logic lab=follow}
T {follow path to select, 7 um} 825 2200 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 2160 0 0 {name=Cw_pick_div value=0.5f}
C {devices/lab_pin.sym} 1000 2130 1 0 {name=l87 sig_type=std_logic lab=pick_div}
T {into the output NAND, 3 um} 1025 2200 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 2160 0 0 {name=Cw_pick_one value=0.5f}
C {devices/lab_pin.sym} 1200 2130 1 0 {name=l88 sig_type=std_logic lab=pick_one}
T {into the output NAND, 3 um} 1225 2200 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 2160 0 0 {name=Cw_fb value=4f}
C {devices/lab_pin.sym} 1400 2130 1 0 {name=l89 sig_type=std_logic lab=fb}
T {to the cell edge, 25 um} 1425 2200 0 0 0.15 0.15 {}
